# Real-number model: smoke test in Icarus

MODEL_SOURCES := model/mahsi_model.sv rtl/controller.sv
MODEL_KIT_MODELS := $(addprefix $(KIT)/libs.ref/sg13g2_stdcell/verilog/,sg13g2_udp.v sg13g2_stdcell.v)

.PHONY: model

model: build/model/model_smoke.vvp
	@echo "model: smoke test, steps at codes 8, 32 and 63 in both ranges"
	vvp -n build/model/model_smoke.vvp

# The kit models trip Icarus on their specify blocks, which are ignored, so the
# compiler's messages go to a log that is shown only when it fails.
build/model/model_smoke.vvp: tests/cases/model_smoke.sv $(MODEL_SOURCES)
	@echo "model: compiling the model and its smoke test"
	@mkdir -p $(@D)
	@iverilog -g2012 -gno-specify -s model_smoke -o $@ $^ $(MODEL_KIT_MODELS) \
	  > build/model/iverilog.log 2>&1 || { cat build/model/iverilog.log; rm -f $@; exit 1; }
