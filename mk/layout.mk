LAYOUTS := pa_output pa_trap pa_bias pa_driver pa_match

.PHONY: layout
layout: $(LAYOUTS:%=build/layout/%.gds)

# drawn from layers by klayout.db, which only the kit's python has here
build/layout/%.gds: layout/%.py layout/drawing.py
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE names no python with the klayout module"; exit 1; }
	mkdir -p $(dir $@)
	$(PYTHON_EXE) $< $@

# the blocks drawn by the scripts of XOR_BASE against those of the working tree, layer by layer
XOR_BASE ?= c58830f
XOR_BLOCKS ?= pa_output pa_trap pa_bias

.PHONY: layout-xor
layout-xor: $(XOR_BLOCKS:%=build/layout/%.gds) layout/xor.py
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE names no python with the klayout module"; exit 1; }
	rm -rf build/xor/before
	mkdir -p build/xor/before
	git archive -o build/xor/before.tar $(XOR_BASE) layout
	tar -xf build/xor/before.tar -C build/xor/before
	for block in $(XOR_BLOCKS); do \
		$(PYTHON_EXE) build/xor/before/layout/$$block.py build/xor/before/$$block.gds || exit 1; \
	done
	$(PYTHON_EXE) layout/xor.py build/xor/before build/layout $(XOR_BLOCKS)

# the committed plots of the drawn blocks, remade by hand after a layout change
.PHONY: plots
plots: $(LAYOUTS:%=doc/plots/%.png)
doc/plots/%.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
