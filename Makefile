# ============================================================================
# Makefile -- build, test and sign off orgringbridge
# ============================================================================

SHELL       := /bin/bash
BUILD       := build
RTL         := $(sort $(wildcard rtl/*.sv))
LOGIC       := $(filter-out rtl/cosim_top.sv,$(RTL))
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS_V     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELLS_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
TESTS       := $(BUILD)/tests/logic
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all cosim logic layout flow plots test tools-test logic-test signoff window inl_baseline bias_states crossings inl_numerics model_steps clean

all: cosim logic layout

# ----------------------------------------------------------------------------
# Logic: d_cosim library and standard-cell netlist
# ----------------------------------------------------------------------------

cosim: $(BUILD)/cosim/cosim_top.so

# vlnggen names its library after the first .v file and exits 0 when
# Verilator fails, so the sources go in as one .v file and the library is
# looked for afterwards.
$(BUILD)/cosim/cosim_top.so: $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cat $(RTL) > $(BUILD)/cosim/cosim_top.v
	cd $(BUILD)/cosim && ngspice -b -- vlnggen --no-timing -Wno-ASSIGNDLY \
	    --top-module cosim_top cosim_top.v > vlnggen.log 2>&1
	test -f $@ || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }

logic: $(BUILD)/logic/channel_logic.spice $(BUILD)/logic/ring_side.spice

$(BUILD)/logic/channel_logic.spice: $(LOGIC) flow/synth.tcl tools/verilog_spice.tcl
	mkdir -p $(BUILD)/logic
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic/synth.log -c flow/synth.tcl

# ring-rate cells for the power deck
$(BUILD)/logic/ring_side.spice: $(BUILD)/logic/channel_logic.spice tools/ring_side.tcl
	tclsh tools/ring_side.tcl $< $(CELLS_SPICE) $@

# ----------------------------------------------------------------------------
# OpenROAD flow of the logic, timed at the slow and fast corners
# ----------------------------------------------------------------------------

flow:
	tclsh flow/flow.tcl $(BUILD)/flow

# ----------------------------------------------------------------------------
# Layout of the core
# ----------------------------------------------------------------------------

layout: $(BUILD)/layout/core.gds

# Magic reports a failing command and goes on reading its input, so it reads
# no terminal here, and the drawing is looked for afterwards.
$(BUILD)/layout/core.gds: layout/core.tcl
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/core.tcl < /dev/null > magic.log 2>&1
	test -f $@ || { cat $(BUILD)/layout/magic.log; exit 1; }

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# The Tcl tests run beside the build, and the logic tests beside the
# sign-off, whose output waits in files until its end.
test:
	$(MAKE) -j4 all tools-test
	$(MAKE) -j2 logic-test signoff

tools-test:
	tclsh tests/all.tcl

logic-test: all
	mkdir -p $(TESTS)
	iverilog -g2012 -s channel_logic_tb -o $(TESTS)/channel_logic_tb.vvp \
	    $(LOGIC) tests/logic/channel_logic_tb.sv
	vvp -n $(TESTS)/channel_logic_tb.vvp
	iverilog -g2012 -s fine_decoder_tb -o $(TESTS)/fine_decoder_tb.vvp \
	    rtl/fine_decoder.sv tests/logic/fine_decoder_tb.sv
	vvp -n $(TESTS)/fine_decoder_tb.vvp
	iverilog -g2012 -gspecify -DGATE_LEVEL -s channel_logic_tb -o $(TESTS)/channel_logic_gate.vvp \
	    $(CELLS_V)/sg13g2_stdcell.v $(CELLS_V)/sg13g2_udp.v $(BUILD)/logic/channel_logic.v \
	    tests/logic/channel_logic_tb.sv 2> $(TESTS)/gate_iverilog.log
	vvp -n $(TESTS)/channel_logic_gate.vvp
	ngspice -b tests/logic/cosim_smoke.sp
	tclsh tb/logic.tcl -out $(TESTS)/bench > $(TESTS)/bench.log || { cat $(TESTS)/bench.log; exit 1; }
	cat $(TESTS)/bench.log
	grep -qx 'failures = 0' $(TESTS)/bench.log && grep -qx 'unknown_outputs = 0' $(TESTS)/bench.log

# The channel's configuration starts first, on every core. Its planted fault
# reruns the model on four cores and leaves the others idle, so the other
# configurations wait until it starts (or until the channel ends) and then
# run in turn. Each configuration prints to its own file, and the files are
# printed in order at the end.
MAIN_CONFIG := signoff/orgringbridge.toml
MAIN_OUT    := $(BUILD)/signoff/$(basename $(notdir $(MAIN_CONFIG)))
SIGNOFF_OUT := $(BUILD)/signoff-out

signoff: all
	@echo "== signoff/pending =="
	@cat signoff/pending
	@rm -rf $(SIGNOFF_OUT) && mkdir -p $(SIGNOFF_OUT)
	@run() { \
	    name=$$(basename $$1 .toml); status=0; \
	    signoff run $$1 > $(SIGNOFF_OUT)/$$name.log 2>&1 || status=$$?; \
	    echo $$status > $(SIGNOFF_OUT)/$$name.status; \
	}; \
	rm -rf $(MAIN_OUT); run $(MAIN_CONFIG) & main=$$!; \
	while kill -0 $$main 2>/dev/null && [ ! -d $(MAIN_OUT)/faults ]; do sleep 5; done; \
	for config in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do run $$config; done; \
	wait
	@failed=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config =="; \
	    cat $(SIGNOFF_OUT)/$$name.log; \
	    table=$(BUILD)/signoff/$$name/spec/table.md; \
	    if [ -f $$table ]; then echo "== $$table =="; cat $$table; fi; \
	    for log in $(BUILD)/signoff/$$name/faults/*/run.log; do \
	        [ -f $$log ] || continue; echo "== $$log =="; \
	        grep -E '^(PASS|FAIL|ERROR|OPEN) |^ +(fail|error) [a-z_0-9]+:' $$log || true; \
	    done; \
	    status=$$(cat $(SIGNOFF_OUT)/$$name.status 2>/dev/null); \
	    [ "$$status" = 0 ] || { echo "== signoff run $$config exited with '$$status' =="; failed=1; }; \
	done; \
	exit $$failed

# ----------------------------------------------------------------------------
# Design studies (not gates)
# ----------------------------------------------------------------------------

# Stepped runs of the whole core for each candidate (level select, leg
# ratio, top weight) at the four corners, the chosen one at the crossings and
# with mismatch on one group of devices at a time, the control node and power
# decks at tt, and the tables of doc/window_study.rst
JOBS        ?= 2
WINDOW_GRID := 0.5,0.75,0.5 0.525,0.625,0.5 0.55,0.5,0.5 0.55,0.625,0.5 \
               0.575,0.5,0.5 0.6,0.375,0.5 0.6,0.5,0.5 0.575,0.5,0.667 0.525,0.625,0.667
WINDOW_PICK := 0.575,0.5,0.5
CROSSINGS   := ss_hot_lv ff_cold_lv ff_hot_lv ss_cold_hv ss_hot_hv ss_cold_bcs ff_cold_wcs
STUDY       := tclsh study/run.tcl -jobs $(JOBS) -out $(BUILD)/window

window:
	$(STUDY) $(addprefix -core ,$(WINDOW_GRID)) tt ss_cold ff_hot ff_cold
	$(STUDY) -core $(WINDOW_PICK) $(CROSSINGS)
	$(STUDY) -mismatch "ladder starve stage phase" -seeds "1 2 3" -core $(WINDOW_PICK) tt
	$(STUDY) -deck kick.sp tt
	$(STUDY) -deck ring_power.sp tt
	grep -h -E '^(CASE|ring_mw|phase_mw|ring_mhz)' $(BUILD)/window/kick_tt/kick.log \
	    $(BUILD)/window/ring_power_tt/ring_power.log
	tclsh tools/window.tcl $(BUILD)/window -pick $(WINDOW_PICK)

# Unlinearised baseline, every stage driven by the input, one corner at a time
# (doc/inl_baseline.rst)
BASELINE_CORNERS := tt ss_cold ff_hot ff_cold

inl_baseline:
	@for corner in $(BASELINE_CORNERS); do \
	    signoff sim benches/studies.toml inl_baseline --corner $$corner --samples 0 \
	        --out $(BUILD)/inl_baseline/$$corner || exit 1; \
	done

# Bias current with both supplies swept slowly up and down, at every corner
# (doc/design_review.rst, RV5)
bias_states:
	signoff sim benches/studies.toml bias_states --samples 0 --out $(BUILD)/bias_states

# Block benches at the crossings of the operating range, drawn core, with
# slow and fast devices and then with typical ones (doc/crossings.rst)
SLOW_FAST_CROSSINGS := ss_hot_lv,ff_cold_lv,ff_hot_lv,ss_cold_hv,ss_hot_hv,ss_cold_bcs,ff_hot_wcs,ff_cold_wcs
TYPICAL_CROSSINGS   := tt_cold_hv,tt_cold_lv,tt_hot_hv,tt_hot_lv
CROSSING_CORNERS    := $(SLOW_FAST_CROSSINGS),$(TYPICAL_CROSSINGS)

crossings: layout
	signoff sim study/crossings.toml loop startup inl --corner $(CROSSING_CORNERS) \
	    --samples 0 -j $(JOBS) --out $(BUILD)/crossings

# Step and tolerance study of the INL deck on the extracted core: the
# reference by halving the step at each corner, then the candidate settings
# at every corner (doc/window_study.rst, section 12)
NUMERICS_JOBS ?= 5

inl_numerics: layout
	tclsh study/numerics.tcl -jobs $(NUMERICS_JOBS) -out $(BUILD)/numerics

# The model bench's stepped run against the same run with the steps in its
# measuring windows halved until they settle, at the four corners, and its
# two rows judged (datasheet, section 4.1). A corner's bench starts the
# deck's stepped runs and those of two halvings at once, one ngspice
# thread each, and any further halving after them.
MODEL_STEPS_JOBS ?= 2

model_steps: layout
	signoff run study/model_steps.toml --only spec -j $(MODEL_STEPS_JOBS) --out $(BUILD)/model_steps

# Datasheet plots from the last signoff run of the channel and the layout
# picture (doc/datasheet.rst)
plots: layout
	tclsh tools/plot.tcl transfer $(BUILD)/signoff/orgringbridge doc/transfer.png
	tclsh tools/plot.tcl spectrum $(BUILD)/signoff/orgringbridge doc/spectrum.png
	klayout -zz -r layout/picture.py -rd gds=$(BUILD)/layout/core.gds -rd png=doc/core_layout.png

clean:
	rm -rf $(BUILD)
