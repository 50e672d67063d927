LAYOUTS := pa_output pa_trap pa_bias

.PHONY: layout
layout: $(LAYOUTS:%=build/layout/%.gds)

# drawn from layers by klayout.db, which only the kit's python has here
build/layout/%.gds: layout/%.py
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE names no python with the klayout module"; exit 1; }
	mkdir -p $(dir $@)
	$(PYTHON_EXE) $< $@

# the committed plots of the drawn blocks, remade by hand after a layout change
.PHONY: plots
plots: $(LAYOUTS:%=doc/plots/%.png)
doc/plots/%.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
