# ---------------------------------------------------------------------------
# cosim.mk  Trim search library, logic benches and synthesis check
# ---------------------------------------------------------------------------

BUILD ?= build

TRIM_RTL     := rtl/trim_search.sv
TRIM_WRAPPER := cosim/trim_search_cosim.sv
TRIM_TB      := tests/logic/trim_search_tb.sv
COSIM_DIR    := $(BUILD)/cosim
COSIM_LIB    := $(COSIM_DIR)/trim_search_cosim.so
LOGIC_DIR    := $(BUILD)/logic

require_tool = @command -v $(1) >/dev/null 2>&1 || \
	{ echo "$@: $(1) is not installed or not on PATH" >&2; exit 1; }

.PHONY: cosim logic-test logic-bench reset-test synth-check

# ---------------------------------------------------------------------------
# Verilator library for d_cosim
# ---------------------------------------------------------------------------

cosim: $(COSIM_LIB)

# vlnggen names the library after the first source ending in .v, so the
# wrapper is linked in under that name. Verilator still reads it as
# SystemVerilog. vlnggen exits 0 on a failed build, so the library is
# removed first and looked for afterwards.
$(COSIM_LIB): $(TRIM_RTL) $(TRIM_WRAPPER)
	$(call require_tool,verilator)
	$(call require_tool,ngspice)
	rm -rf $(COSIM_LIB) $(COSIM_DIR)/trim_search_cosim_obj_dir $(COSIM_DIR)/trim_search_cosim.v
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath $(TRIM_WRAPPER)) $(COSIM_DIR)/trim_search_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -j 2 -Wall --top-module trim_search_cosim \
		$(abspath $(TRIM_RTL)) trim_search_cosim.v > vlnggen.log 2>&1 || true
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; \
		echo "cosim: vlnggen did not build $@" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Icarus testbench
# ---------------------------------------------------------------------------

logic-test:
	$(call require_tool,iverilog)
	$(call require_tool,vvp)
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/trim_search_tb.vvp $(TRIM_RTL) $(TRIM_TB)
	cd $(LOGIC_DIR) && vvp -n trim_search_tb.vvp > trim_search_tb.log 2>&1; \
		status=$$?; cat trim_search_tb.log; \
		grep -q '^[0-9]* passed, 0 failed$$' trim_search_tb.log && test $$status -eq 0 || \
		{ echo "logic-test: trim_search testbench failed" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Logic bench around the model, and reset test
# ---------------------------------------------------------------------------

# The runner fails only when a run cannot be made, so the figures are judged here.
logic-bench:
	$(call require_tool,tclsh)
	tclsh tests/logic/run_logic.tcl bench $(LOGIC_DIR)
	@grep -q '^failures = 0$$' $(LOGIC_DIR)/logic_bench.log || \
		{ echo "logic-bench: cases failed, see $(LOGIC_DIR)/logic_bench.log" >&2; exit 1; }

reset-test:
	$(call require_tool,tclsh)
	tclsh tests/logic/run_logic.tcl reset $(LOGIC_DIR)
	@grep -q '^unknown_outputs = 0$$' $(LOGIC_DIR)/reset_test.log || \
		{ echo "reset-test: outputs unknown after reset, see $(LOGIC_DIR)/reset_test.log" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Generic synthesis
# ---------------------------------------------------------------------------

SYNTH_SCRIPT := read_slang $(TRIM_RTL); synth -top trim_search -flatten; check -assert; \
	select -assert-none t:*latch* t:*LATCH*; tee -q -o $(LOGIC_DIR)/trim_search_cells.txt stat

synth-check:
	$(call require_tool,yosys)
	mkdir -p $(LOGIC_DIR)
	yosys -q -l $(LOGIC_DIR)/trim_search_synth.log -p '$(SYNTH_SCRIPT)' || \
		{ echo "synth-check: trim_search failed synthesis or holds a latch," \
		  "see $(LOGIC_DIR)/trim_search_synth.log" >&2; exit 1; }
	@grep -E 'cells|\$$_' $(LOGIC_DIR)/trim_search_cells.txt
