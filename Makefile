VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy scikit-rf pytest matplotlib
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists rtl venv test main signoff results clean
all: netlists rtl layout

netlists: build/notrap/elbalun_pa.sp

# the netlist without the trap branch comes from the same source
build/notrap/elbalun_pa.sp: spice/elbalun_pa.sp
	mkdir -p $(dir $@)
	sed '/^xtrap /d' $< > $@
	! grep -q pa_trap $@

-include mk/*.mk

venv: $(VENV)/installed
$(VENV)/installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

test: all venv
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

main: all
	signoff sim signoff/elbalun_pa.toml main --corner tt --samples 0

signoff: all venv
	signoff run signoff/elbalun_pa.toml

# tables and curves of the README and datasheet, all from one sign-off run
RUNS ?= build/signoff
results: venv
	$(PYTHON) doc/results.py --run "$(RUN)" --values $(RUNS)/elbalun_pa/spec/values.csv --reports $(RUNS)
	$(PYTHON) doc/curves.py --runs $(RUNS)/elbalun_pa/spec

clean:
	rm -rf build
