# Controller: synthesis and the SPICE subcircuit on kit cells

CONTROLLER_CELLS := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONTROLLER_PORTS := clk en range_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 \
  pd prepare run hi code0 code1 code2 code3 code4 code5

.PHONY: controller

controller netlists: build/netlist/controller.spice

build/controller/controller.v: rtl/controller.sv scripts/synth_controller.tcl
	@mkdir -p $(@D)
	yosys -q -l build/controller/synth.log -c scripts/synth_controller.tcl

build/netlist/controller.spice: build/controller/controller.v scripts/verilog_to_spice.py
	@mkdir -p $(@D)
	python3 scripts/verilog_to_spice.py --ports "$(CONTROLLER_PORTS)" $< $(CONTROLLER_CELLS) $@
