.PHONY: stress
# device stress into a 3:1 load at the fast corners, run by hand outside CI
stress: all venv
	signoff sim benches/hand.toml stress --corner ff_cold,x_ff_hot --samples 0 --out build/stress
