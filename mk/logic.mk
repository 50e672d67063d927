.PHONY: logic
logic:
	bash benches/logic.sh
