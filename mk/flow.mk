.PHONY: flow
flow:
	bash benches/flow.sh
