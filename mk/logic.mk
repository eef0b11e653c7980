# Logic: d_cosim library, testbenches and synthesis check

LOGIC_RTL     := rtl/comtaf_logic.sv
LOGIC_COSIM   := $(LOGIC_RTL) rtl/comtaf_logic_cosim.sv
LOGIC_TB      := tb/comtaf_logic_tb.sv
LOGIC_RESET   := tb/comtaf_logic_reset_tb.sv
LOGIC_OUT     := build/tb
COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/comtaf_logic.so
COSIM_SMOKE   := tests/cases/cosim_smoke.sp

.PHONY: cosim cosim-smoke logic-lint logic-bench logic-bench-icarus logic-reset logic-synth logic-check

cosim: $(COSIM_LIB)

# vlnggen names its output after a .v source and finds none among .sv files,
# so it writes a bare ".so". It also exits 0 when Verilator fails, so we
# build in an empty folder of our own and insist on exactly one library there.
# The folder carries the shell's PID because two makes in one tree would
# otherwise wipe each other's build.
$(COSIM_LIB): $(LOGIC_COSIM)
	@mkdir -p $(COSIM_DIR)
	@work=$(COSIM_DIR)/work.$$$$; rm -rf $$work; mkdir -p $$work; \
	echo "vlnggen in $$work"; \
	( cd $$work && ngspice vlnggen -- -Wall --top-module comtaf_logic_cosim \
		$(addprefix $(CURDIR)/,$(LOGIC_COSIM)) > vlnggen.log 2>&1 ); \
	libs=$$(find $$work -maxdepth 1 -name '*.so'); \
	if [ "$$(printf '%s\n' $$libs | grep -c .)" -ne 1 ]; then \
		tail -30 $$work/vlnggen.log; \
		echo "cosim: vlnggen left no single library in $$work"; exit 1; \
	fi; \
	mv "$$libs" $@ && rm -rf $$work

# Smoke deck: calibration against a B-source converter
cosim-smoke: $(COSIM_LIB)
	mkdir -p $(LOGIC_OUT)
	ngspice -b $(COSIM_SMOKE) > $(LOGIC_OUT)/cosim_smoke.log 2>&1
	@grep -E '^(done_cycle|offset_trim|tail_trim|cal_error_end|clk_to_trim_ps) ' $(LOGIC_OUT)/cosim_smoke.log
	@awk '/^done_cycle /{d=$$3} /^offset_trim /{o=$$3} /^tail_trim /{t=$$3} /^cal_error_end /{e=$$3} \
		END {ok = d == 89 && o == 21 && t == 21 && e == 0; \
		print ok ? "cosim-smoke: pass" : "cosim-smoke: FAIL"; exit !ok}' $(LOGIC_OUT)/cosim_smoke.log

logic-lint:
	verilator --lint-only -Wall --top-module comtaf_logic_cosim $(LOGIC_COSIM)

# Verilator bench, the one that signoff runs
$(LOGIC_OUT)/logic_bench/comtaf_logic_tb: $(LOGIC_RTL) $(LOGIC_TB)
	rm -rf $(LOGIC_OUT)/logic_bench
	verilator --binary --timing --timescale 1ns/1ps -Wno-WIDTHEXPAND --build-jobs 1 \
		--top-module comtaf_logic_tb -Mdir $(LOGIC_OUT)/logic_bench -o comtaf_logic_tb \
		$(LOGIC_RTL) $(LOGIC_TB) > $(LOGIC_OUT)/logic_bench.build.log 2>&1 \
		|| { tail -30 $(LOGIC_OUT)/logic_bench.build.log; exit 1; }

logic-bench: $(LOGIC_OUT)/logic_bench/comtaf_logic_tb
	$<

# The same bench under Icarus, a second simulator that builds in a second
logic-bench-icarus:
	mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -o $(LOGIC_OUT)/comtaf_logic_tb.vvp $(LOGIC_TB) $(LOGIC_RTL)
	vvp -n $(LOGIC_OUT)/comtaf_logic_tb.vvp

logic-reset:
	mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_OUT)/comtaf_logic_reset.vvp $(LOGIC_RESET) $(LOGIC_RTL)
	vvp -n $(LOGIC_OUT)/comtaf_logic_reset.vvp

logic-synth:
	mkdir -p $(LOGIC_OUT)
	yosys -q -l $(LOGIC_OUT)/logic_synth.log \
		-p 'read_slang $(LOGIC_RTL); synth -top comtaf_logic; check -assert; stat'
	@grep -E '^ +[0-9]+ +cells$$' $(LOGIC_OUT)/logic_synth.log | tail -1

logic-check: logic-lint logic-synth logic-reset logic-bench cosim-smoke
