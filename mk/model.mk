CORNER ?= tt

.PHONY: twotone
# transistor two-tone with and without the trap beside the model's, run by hand outside CI
twotone: all venv
	signoff sim benches/hand.toml twotone --corner $(CORNER) --samples 0 --out build/twotone/$(CORNER)
