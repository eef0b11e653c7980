# Logic: d_cosim library, testbenches and synthesis check

LOGIC_RTL     := rtl/comtaf_logic.sv
LOGIC_COSIM   := $(LOGIC_RTL) rtl/comtaf_logic_cosim.sv
LOGIC_TB      := tb/comtaf_logic_tb.sv
LOGIC_MODEL   := model/comtaf_adc_model.sv
LOGIC_RESET   := tb/comtaf_logic_reset_tb.sv
LOGIC_OUT     := build/tb
COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/comtaf_logic.so
COSIM_SMOKE   := tests/cases/cosim_smoke.sp

.PHONY: cosim cosim-smoke logic-lint logic-bench logic-bench-run logic-bench-icarus logic-reset logic-reset-run \
	logic-synth logic-check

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

# Smoke deck: calibration against a B-source converter. Its comment derives
# the expected figures. The trim delay must lie within the edge's own cycle.
cosim-smoke: $(COSIM_LIB)
	mkdir -p $(LOGIC_OUT)
	ngspice -b $(COSIM_SMOKE) > $(LOGIC_OUT)/cosim_smoke.log 2>&1 \
		|| { tail -30 $(LOGIC_OUT)/cosim_smoke.log; echo "cosim-smoke: ngspice failed"; exit 1; }
	@grep -E '^(done_cycle|offset_first|offset_trim|tail_trim|code_end|cal_error_end|clk_to_trim_ps) ' \
		$(LOGIC_OUT)/cosim_smoke.log || true
	@awk '/^done_cycle /{d=$$3} /^offset_first /{f=$$3} /^offset_trim /{o=$$3} /^tail_trim /{t=$$3} \
		/^code_end /{c=$$3} /^cal_error_end /{e=$$3} /^clk_to_trim_ps /{p=$$3} \
		END {ok = d != "" && f != "" && o != "" && t != "" && c != "" && e != "" && p != ""; \
		ok = ok && d == 76 && f == 39 && o == 41 && t == 21 && c == 7 && e == 0 && p > 0 && p < 2000; \
		print ok ? "cosim-smoke: pass" : "cosim-smoke: FAIL"; exit !ok}' $(LOGIC_OUT)/cosim_smoke.log

logic-lint:
	verilator --lint-only -Wall --top-module comtaf_logic_cosim $(LOGIC_COSIM)

# $(call logic_run,COMMAND,LOG) runs a simulation into LOG and shows it.
# $(call logic_figure,LOG,NAME) needs the figure NAME in LOG, and
# $(call logic_zero,LOG,NAME) needs it to read 0.
logic_run = $(1) > $(2) 2>&1; status=$$?; cat $(2); \
	if [ $$status -ne 0 ]; then echo "$(2): the simulation exited with $$status"; exit 1; fi
logic_figure = grep -Eq '^$(2) = [0-9]+$$' $(1) || { echo "$(1): no figure $(2)"; exit 1; }
logic_zero = grep -Eq '^$(2) = 0$$' $(1) || { echo "$(1): $(2) is not 0"; exit 1; }

LOGIC_BENCH_BIN := $(LOGIC_OUT)/logic_bench/comtaf_logic_tb

# Model parameters at tt, read by the bench at run time
LOGIC_PARAMETERS ?= tests/cases/model_parameters_tt.txt

# Verilator bench, the one that signoff runs
$(LOGIC_BENCH_BIN): $(LOGIC_RTL) $(LOGIC_MODEL) $(LOGIC_TB) mk/logic.mk
	rm -rf $(LOGIC_OUT)/logic_bench
	mkdir -p $(LOGIC_OUT)
	verilator --binary --timing --timescale 1ns/1ps -Wno-WIDTHEXPAND --build-jobs 1 \
		--top-module comtaf_logic_tb -Mdir $(LOGIC_OUT)/logic_bench -o comtaf_logic_tb \
		$(LOGIC_RTL) $(LOGIC_MODEL) $(LOGIC_TB) > $(LOGIC_OUT)/logic_bench.build.log 2>&1 \
		|| { tail -30 $(LOGIC_OUT)/logic_bench.build.log; exit 1; }

# The runs that benches/logic.sh reads. They fail when a build or a simulation
# fails or a figure is missing, but leave the figures to signoff, because a
# planted fault must show as a failed row rather than a bench that cannot run.
logic-bench-run: $(LOGIC_BENCH_BIN)
	@$(call logic_run,$(LOGIC_BENCH_BIN) +parameters=$(LOGIC_PARAMETERS),$(LOGIC_OUT)/logic_bench.log)
	@$(call logic_figure,$(LOGIC_OUT)/logic_bench.log,logic_bench_failures)
	@$(call logic_figure,$(LOGIC_OUT)/logic_bench.log,logic_bench_listed_misses)

logic-reset-run:
	mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_OUT)/comtaf_logic_reset.vvp $(LOGIC_RESET) $(LOGIC_RTL)
	@$(call logic_run,vvp -n $(LOGIC_OUT)/comtaf_logic_reset.vvp,$(LOGIC_OUT)/logic_reset.log)
	@$(call logic_figure,$(LOGIC_OUT)/logic_reset.log,logic_reset_unknown_bits)

# The same runs, judged
logic-bench: logic-bench-run
	@$(call logic_zero,$(LOGIC_OUT)/logic_bench.log,logic_bench_failures)

logic-reset: logic-reset-run
	@$(call logic_zero,$(LOGIC_OUT)/logic_reset.log,logic_reset_unknown_bits)

# The same bench under Icarus, as a second simulator
logic-bench-icarus:
	mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -o $(LOGIC_OUT)/comtaf_logic_tb.vvp $(LOGIC_TB) $(LOGIC_MODEL) $(LOGIC_RTL)
	@$(call logic_run,vvp -n $(LOGIC_OUT)/comtaf_logic_tb.vvp +parameters=$(LOGIC_PARAMETERS),$(LOGIC_OUT)/logic_bench_icarus.log)
	@$(call logic_figure,$(LOGIC_OUT)/logic_bench_icarus.log,logic_bench_failures)
	@$(call logic_zero,$(LOGIC_OUT)/logic_bench_icarus.log,logic_bench_failures)

logic-synth:
	mkdir -p $(LOGIC_OUT)
	yosys -q -l $(LOGIC_OUT)/logic_synth.log \
		-p 'read_slang $(LOGIC_RTL); synth -top comtaf_logic; check -assert; stat'
	@grep -E '^ +[0-9]+ +cells$$' $(LOGIC_OUT)/logic_synth.log | tail -1

logic-check: logic-lint logic-synth logic-reset logic-bench cosim-smoke
