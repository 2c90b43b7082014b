# Controller: synthesis, transistor view and Icarus view

CONTROLLER_CELLS := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONTROLLER_MODELS := $(addprefix $(KIT)/libs.ref/sg13g2_stdcell/verilog/,sg13g2_udp.v sg13g2_stdcell.v)

# port bits in subcircuit order, named as in the synthesised netlist
# Both views take their ports from these lists, so a new controller port is added
# here, in the xcontrol lines of spice/mahsi.spice and, for an output, with its
# edges in spice/controller_cosim.spice.
CONTROLLER_INPUTS := clk en clear_n range_in $(foreach bit,0 1 2 3 4 5,code_in[$(bit)])
CONTROLLER_OUTPUTS := prepare run hi $(foreach bit,0 1 2 3 4 5,code[$(bit)])
CONTROLLER_CLOCK := clk

spice_names = $(subst [,,$(subst ],,$(1)))
comma := ,
empty :=
space := $(empty) $(empty)
verilog_list = $(subst $(space),$(space)$(comma)$(space),$(strip $(addprefix \,$(1))))

CONTROLLER_PORTS := $(call spice_names,$(CONTROLLER_INPUTS) $(CONTROLLER_OUTPUTS))

.PHONY: controller

controller netlists: build/netlist/controller.spice build/controller/controller_cosim.vvp \
  build/controller/controller_cosim.spice

build/controller/controller.v: rtl/controller.sv scripts/synth_controller.tcl
	@echo "controller: synthesis"
	@mkdir -p $(@D)
	yosys -q -l build/controller/synth.log -c scripts/synth_controller.tcl

build/netlist/controller.spice: build/controller/controller.v scripts/verilog_to_spice.py
	@echo "controller: transistor view"
	@mkdir -p $(@D)
	python3 scripts/verilog_to_spice.py --ports "$(CONTROLLER_PORTS)" $< $(CONTROLLER_CELLS) $@

# port lists for the wrapper
build/controller/controller_ports.svh: mk/controller.mk
	@echo "controller: wrapper ports"
	@mkdir -p $(@D)
	@printf '%s\n' \
	  '// Controller port bits from mk/controller.mk' \
	  '`define CONTROLLER_INPUTS $(call verilog_list,$(CONTROLLER_INPUTS))' \
	  '`define CONTROLLER_OUTPUTS $(call verilog_list,$(CONTROLLER_OUTPUTS))' \
	  '`define CONTROLLER_INPUT_BITS $(words $(CONTROLLER_INPUTS))' \
	  '`define CONTROLLER_OUTPUT_BITS $(words $(CONTROLLER_OUTPUTS))' > $@

# gate-level netlist on the kit's cell models, for d_cosim
# The kit models trip Icarus on their specify blocks, which are ignored, so the
# compiler's messages go to a log that is shown only when it fails.
build/controller/controller_cosim.vvp: rtl/controller_cosim.sv build/controller/controller_ports.svh \
  build/controller/controller.v
	@echo "controller: Icarus model"
	@iverilog -g2012 -gno-specify -I build/controller -s controller_cosim -o $@ \
	  rtl/controller_cosim.sv build/controller/controller.v $(CONTROLLER_MODELS) \
	  > build/controller/iverilog.log 2>&1 || { cat build/controller/iverilog.log; rm -f $@; exit 1; }

# d_cosim view: bridges around the Icarus model
# The bridge models are in spice/controller_cosim.spice, one for each output, and
# the d_cosim model is in each deck, which reaches the .vvp through $ROOT.
CONTROLLER_DATA := $(call spice_names,$(filter-out $(CONTROLLER_CLOCK),$(CONTROLLER_INPUTS)))

build/controller/controller_cosim.spice: mk/controller.mk
	@echo "controller: d_cosim view"
	@mkdir -p $(@D)
	@printf '%s\n' \
	  '* Controller in Icarus, ports from mk/controller.mk' \
	  '.subckt controller_cosim VDD VSS $(CONTROLLER_PORTS)' \
	  'aclock [$(CONTROLLER_CLOCK)] [$(CONTROLLER_CLOCK:%=%_d)] controller_adc_clock' \
	  'ainputs [$(CONTROLLER_DATA)] [$(CONTROLLER_DATA:%=%_d)] controller_adc' \
	  'acontrol [$(call spice_names,$(CONTROLLER_INPUTS:%=%_d))] [$(call spice_names,$(CONTROLLER_OUTPUTS:%=%_d))] controller_vvp' \
	  $(foreach port,$(call spice_names,$(CONTROLLER_OUTPUTS)),'aout_$(port) [$(port)_d] [$(port)] controller_dac_$(port)') \
	  '.ends controller_cosim' > $@
