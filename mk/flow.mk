# Controller: stock OpenROAD flow

.PHONY: flow

flow:
	@echo "flow: controller through OpenROAD-flow-scripts"
	scripts/flow_controller.sh
