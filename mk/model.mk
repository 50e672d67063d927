.PHONY: twotone
# transistor two-tone at tt on the schematic beside the model's, run by hand outside CI
twotone: venv
	env PYTHONPATH=python $(PYTHON) benches/model.py --twotone build/twotone
