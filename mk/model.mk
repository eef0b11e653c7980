# Real-number model: the harness in Icarus and Verilator, and a sine at example parameters

MODEL_RTL      := model/comtaf_adc_model.sv rtl/comtaf_logic.sv
MODEL_TB       := tb/comtaf_model_tb.sv
MODEL_OUT      := build/model
MODEL_VVP      := $(MODEL_OUT)/comtaf_model_tb.vvp
MODEL_BIN      := $(MODEL_OUT)/verilator/comtaf_model_tb
MODEL_EXAMPLE  := $(MODEL_OUT)/example_parameters.txt
MODEL_SINE     := +period_ps=8000 +seed=1 +noise=1 +sine_cycles=1801 +samples=4096 +amplitude=0.199

.PHONY: model-icarus model-verilator model-parameters-example model-example model-example-verilator

model-icarus: $(MODEL_VVP)
model-verilator: $(MODEL_BIN)
model-parameters-example: $(MODEL_EXAMPLE)

$(MODEL_VVP): $(MODEL_RTL) $(MODEL_TB) mk/model.mk
	mkdir -p $(MODEL_OUT)
	iverilog -g2012 -Wall -Wno-timescale -s comtaf_model_tb -o $@ $(MODEL_TB) $(MODEL_RTL)

$(MODEL_BIN): $(MODEL_RTL) $(MODEL_TB) mk/model.mk
	rm -rf $(MODEL_OUT)/verilator
	mkdir -p $(MODEL_OUT)
	verilator --binary --timing --timescale 1ns/1ps -Wno-WIDTHEXPAND -Wno-ZERODLY --build-jobs 1 \
		--top-module comtaf_model_tb -Mdir $(MODEL_OUT)/verilator -o comtaf_model_tb \
		$(MODEL_TB) $(MODEL_RTL) > $(MODEL_OUT)/verilator.build.log 2>&1 \
		|| { tail -30 $(MODEL_OUT)/verilator.build.log; exit 1; }

$(MODEL_EXAMPLE): model/example_parameters.py
	$(PYTHON) model/example_parameters.py $@

# $(call model_enob,CODES) prints the ENOB of a 1801-cycle coherent record
model_enob = $(PYTHON) -c 'import sys, numpy as np; from measure.spectrum import enob_fft; \
	codes = np.loadtxt(sys.argv[1], dtype=int, ndmin=2)[:, 1]; \
	print(f"enob = {enob_fft(codes, 1801).enob:.3f} from {codes.size} samples")' $(1)

model-example: $(MODEL_VVP) $(MODEL_EXAMPLE)
	vvp -n $(MODEL_VVP) +parameters=$(MODEL_EXAMPLE) +codes=$(MODEL_OUT)/example_codes.txt $(MODEL_SINE) \
		> $(MODEL_OUT)/example.log 2>&1 || { cat $(MODEL_OUT)/example.log; exit 1; }
	@grep -E '^[a-z_]+ = ' $(MODEL_OUT)/example.log
	@$(call model_enob,$(MODEL_OUT)/example_codes.txt)

# The same run in Verilator, which must write the same codes
model-example-verilator: $(MODEL_BIN) model-example
	$(MODEL_BIN) +parameters=$(MODEL_EXAMPLE) +codes=$(MODEL_OUT)/example_codes_verilator.txt $(MODEL_SINE) \
		> $(MODEL_OUT)/example_verilator.log 2>&1 || { cat $(MODEL_OUT)/example_verilator.log; exit 1; }
	@grep -E '^[a-z_]+ = ' $(MODEL_OUT)/example_verilator.log
	cmp $(MODEL_OUT)/example_codes.txt $(MODEL_OUT)/example_codes_verilator.txt
