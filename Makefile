# ---------------------------------------------------------------------------
# Makefile  Views, benches and checks of the sensor pair
# ---------------------------------------------------------------------------

BUILD    ?= build
CONFIG   := signoff/tbics.toml
CONFIGS  := signoff/tbics.toml signoff/sense.toml
CORNER   ?= tt_1v80_27c
FIXTURE_CELLS := dfxtp_1 nand2_1 nor2_1 inv_2 a21oi_1 mux2_1 xnor2_1 clkbuf_4 inv_1
FIXTURE_FILES := monitored_block.sp block_cells.sp block_transistors.sp
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export PDK_ROOT

.PHONY: all views tools fixture fixture-check layout layout-png detect detect-schematic thresholds crossings restart-crossings inject-noise window-hold datasheet-plots test script-test \
        signoff pending clean

all: views detect

include mk/cosim.mk

# ---------------------------------------------------------------------------
# Tools and kit
# ---------------------------------------------------------------------------

tools:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "no sky130A kit under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@for tool in ngspice magic tclsh verilator iverilog yosys signoff; do \
		command -v $$tool >/dev/null 2>&1 || { echo "$$tool is not installed or not on PATH" >&2; exit 1; }; \
	done

views: tools cosim fixture-check layout

# ---------------------------------------------------------------------------
# Monitored-block fixture
# ---------------------------------------------------------------------------

# The committed fixture is rebuilt from the kit's layouts and must match.
$(BUILD)/fixture/monitored_block.sp: benches/include/extract_cells.tcl benches/include/make_block.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	rm -rf $(BUILD)/fixture
	mkdir -p $(BUILD)/fixture/cells
	FIXTURE_OUT=$(abspath $(BUILD)/fixture/cells) FIXTURE_CELLS="$(FIXTURE_CELLS)" \
		magic -dnull -noconsole -rcfile $(MAGICRC) benches/include/extract_cells.tcl \
		> $(BUILD)/fixture/extract.log 2>&1 || { cat $(BUILD)/fixture/extract.log; exit 1; }
	tclsh benches/include/make_block.tcl $(BUILD)/fixture/cells $(BUILD)/fixture

fixture: $(BUILD)/fixture/monitored_block.sp
	cp $(addprefix $(BUILD)/fixture/,$(FIXTURE_FILES)) benches/include/

fixture-check: $(BUILD)/fixture/monitored_block.sp
	@for file in $(FIXTURE_FILES); do \
		cmp -s $(BUILD)/fixture/$$file benches/include/$$file || \
		{ echo "benches/include/$$file differs from the one rebuilt in $(BUILD)/fixture: run make fixture" >&2; exit 1; }; \
	done
	@echo "fixture matches its rebuild"

# ---------------------------------------------------------------------------
# Drawn sensors
# ---------------------------------------------------------------------------

LAYOUT_CELLS := sense_n sense_p

layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

# One script draws both sensors.
$(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds) &: layout/sense.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(BUILD)/layout
	LAYOUT_OUT=$(abspath $(BUILD)/layout) magic -dnull -noconsole -rcfile $(MAGICRC) layout/sense.tcl \
		> $(BUILD)/layout/sense.log 2>&1 || { tail -40 $(BUILD)/layout/sense.log; exit 1; }
	@for f in $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds); do \
		test -s $$f || { echo "$$f was not written, see $(BUILD)/layout/sense.log" >&2; exit 1; }; done

# Small PNGs of the drawn sensors for the documents (committed in doc/).
layout-png: layout
	LAYOUT_OUT=$(abspath $(BUILD)/layout) PLOT_OUT=$(abspath doc) LAYOUT_CELLS="$(LAYOUT_CELLS)" \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/plot.tcl > $(BUILD)/layout/plot.log 2>&1 \
		|| { tail -40 $(BUILD)/layout/plot.log; exit 1; }

# ---------------------------------------------------------------------------
# Benches while designing
# ---------------------------------------------------------------------------

detect: views
	signoff sim $(CONFIG) detect --corner $(CORNER)

# The detect bench with the schematics of the drawn cells, outside CI
detect-schematic: views
	sed '/^layout *= *"build\/layout\//d' $(CONFIG) > $(BUILD)/schematic.toml
	signoff sim $(BUILD)/schematic.toml detect --corner $(CORNER) -j 3 --out $(BUILD)/detect_schematic

# Trip point at every code, outside CI
thresholds: tools
	signoff sim $(CONFIG) thresholds --corner $(CORNER)

# Each block's shortest bench at the corner crossings, outside CI
CROSSINGS := ss_1v62_105c,ff_1v98_m40c,ff_1v62_105c,sf_1v80_m40c,sf_1v80_105c,fs_1v80_m40c,fs_1v80_105c,ss_1v62_m40c_rc_low,ff_1v98_105c_rc_high
crossings: views
	signoff sim benches/extended/extended.toml startup inject keeper detect \
		--corner $(CROSSINGS) -j 4 --out $(BUILD)/crossings

# Restart benches at the crossings and at the supply and temperature ends of
# tt, ss and ff, outside CI
SUPPLY_ENDS := tt_1v62_m40c,tt_1v62_105c,tt_1v98_m40c,tt_1v98_105c,ss_1v98_m40c,ss_1v98_105c,ff_1v62_m40c
restart-crossings: views
	signoff sim benches/extended/extended.toml restart restart_search \
		--corner $(PLOT_CORNERS),$(CROSSINGS),$(SUPPLY_ENDS) -j 7 \
		--out $(BUILD)/restart_crossings

# Output noise of the injector reference, outside CI
inject-noise: tools
	signoff sim benches/extended/extended.toml inject_noise --corner $(PLOT_CORNERS) -j 3 \
		--out $(BUILD)/inject_noise

# Hold with the codes of 16 mismatch samples, outside CI
window-hold: views
	signoff sim benches/extended/extended.toml hold_window --corner tt_1v80_27c \
		--samples 16 -j 4 --out $(BUILD)/window_hold

# Curves of the datasheet (committed in doc/), from their own runs, outside CI
PLOT_CORNERS := tt_1v80_27c,ss_1v62_m40c,ff_1v98_105c
datasheet-plots: views
	signoff sim benches/extended/extended.toml detect thresholds --corner $(PLOT_CORNERS) \
		-j 4 --out $(BUILD)/plots
	signoff sim benches/extended/extended.toml waveform --corner tt_1v80_27c --out $(BUILD)/plots_wave
	tclsh benches/extended/datasheet_plots.tcl $(BUILD)/plots $(BUILD)/plots_wave doc

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

script-test:
	tclsh tests/run_tests.tcl

test: views logic-test synth-check script-test signoff

# Every configuration is run whole, even after one fails.
signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------------------
# Logic flow
# ---------------------------------------------------------------------------

FLOW_ODB := build/flow/results/sky130hd/trim_search/base/6_final.odb

.PHONY: flow flow-png

# Stock OpenROAD flow of the trim search, routed and timed at slow and fast
flow:
	tclsh flow/trim_search.tcl

$(FLOW_ODB):
	tclsh flow/trim_search.tcl

# Picture of the routed layout for the documents (committed in doc/)
flow-png: $(FLOW_ODB)
	QT_QPA_PLATFORM=offscreen openroad -no_init -threads 2 -exit flow/plot.tcl > build/flow/plot.log 2>&1 \
		|| { tail -20 build/flow/plot.log; exit 1; }
