# Logic bench of the controller and the model

.PHONY: logic

logic:
	@echo "logic: controller and model bench in Icarus, run folder build/logic"
	scripts/logic_bench.sh
