.PHONY: budget
# stage budget of a pcomp record, LOW_POWER=1 for a pcomp_lp record, LEVELS=a,b,c for another grid
budget: venv
	@test -n "$(RECORD)" || { echo "budget: name the record, make budget RECORD=path/to/pcomp.txt" >&2; exit 1; }
	@test -f "$(RECORD)" || { echo "budget: no record at $(RECORD)" >&2; exit 1; }
	PYTHONPATH=python $(PYTHON) benches/budget.py "$(RECORD)" $(if $(filter 1,$(LOW_POWER)),--low-power) $(if $(LEVELS),--levels=$(LEVELS))
