# ============================================================================
# Makefile   SNIPT build, simulation and tests
# ============================================================================
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
BUILD   := build
COSIM   := $(BUILD)/snipt_cosim.vvp
RTL     := rtl/snipt_counter.sv rtl/snipt_sequencer.sv rtl/snipt_run_logic.sv rtl/snipt_decoder.sv \
           rtl/snipt_datapath.sv rtl/snipt_logic.sv
# Functional models of the kit's cells, for the clock gate in the RTL
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_SPICE  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LIB_TT      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RUN_RTL     := rtl/snipt_counter.sv rtl/snipt_sequencer.sv rtl/snipt_run_logic.sv
POWER_LOGIC := $(BUILD)/power/snipt_run_logic.sp
QUIET_RTL   := rtl/snipt_decoder.sv rtl/snipt_datapath.sv
QUIET_LEAKAGE := $(BUILD)/power/snipt_datapath_leakage.txt
CELL_FLAGS  := -DFUNCTIONAL -DUNIT_DELAY=\#0 $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
BLOCK_BENCHES := ring_alone_tb input_buffer_tb tspc_div8_tb element_chain_tb initial_chain_tb latch_hold_tb
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim blocks crossings mismatch range plots layout layout-png test clean

# Everything the benches read: the logic for d_cosim, the drawn core and the
# Run-time logic on kit cells
all: $(COSIM) layout $(POWER_LOGIC) $(QUIET_LEAKAGE)

# ----------------------------------------------------------------------------
# Logic for ngspice d_cosim
# ----------------------------------------------------------------------------
$(COSIM): $(RTL) benches/snipt_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s snipt_cosim -o $@ $(RTL) benches/snipt_cosim.sv $(CELL_FLAGS)

# ----------------------------------------------------------------------------
# Run-time logic on kit cells for the power bench
# ----------------------------------------------------------------------------
# Counter, sequencer, clock gate and input registers, synthesised at tt and
# written as a subcircuit of the kit's cells.
$(POWER_LOGIC): $(RUN_RTL) snipt/cell_netlist.py
	mkdir -p $(BUILD)/power
	TMPDIR=/tmp yosys -q -l $(BUILD)/power/synth.log -p "read_liberty -lib $(LIB_TT); \
	  read_slang $(RUN_RTL) --top snipt_run_logic; synth -top snipt_run_logic -flatten; \
	  dfflibmap -liberty $(LIB_TT) -dont_use *lpflow*; abc -liberty $(LIB_TT) -dont_use *lpflow*; \
	  opt_clean -purge; write_json $(BUILD)/power/snipt_run_logic.json"
	$(PYTHON) -m snipt.cell_netlist $(BUILD)/power/snipt_run_logic.json snipt_run_logic $(CELL_SPICE) $@

# The datapath is quiet in Run: only its Liberty leakage at tt is stated
$(QUIET_LEAKAGE): $(QUIET_RTL) snipt/leakage.py
	mkdir -p $(BUILD)/power
	TMPDIR=/tmp yosys -q -l $(BUILD)/power/synth_datapath.log -p "read_liberty -lib $(LIB_TT); \
	  read_slang $(QUIET_RTL) --top snipt_datapath; synth -top snipt_datapath -flatten; \
	  dfflibmap -liberty $(LIB_TT) -dont_use *lpflow*; abc -liberty $(LIB_TT) -dont_use *lpflow*; \
	  opt_clean -purge; write_json $(BUILD)/power/snipt_datapath.json"
	$(PYTHON) -m snipt.leakage $(BUILD)/power/snipt_datapath.json snipt_datapath $(LIB_TT) > $@.partial
	mv $@.partial $@

# ----------------------------------------------------------------------------
# Whole circuit at tt
# ----------------------------------------------------------------------------
sim: all
	signoff sim signoff/snipt.toml whole --corner tt
	grep -h '^snipt ' $(BUILD)/signoff/snipt.sim.whole/spec/whole/tt/run.log

# ----------------------------------------------------------------------------
# Block benches at every corner, outside CI
# ----------------------------------------------------------------------------
blocks:
	signoff sim signoff/snipt.toml $(BLOCK_BENCHES) --corner tt,ss,ff,sf,fs

# ----------------------------------------------------------------------------
# Crossings of the corners with the supply and temperature ranges, outside CI
# ----------------------------------------------------------------------------
# Each point is process/vdd/temp. The passive crossings (resistors and
# capacitors at the other end from the corner's own) are corners of
# benches/crossings.toml, run beside the plain ss and ff corners while the
# points run. A failed run is kept in the table; make still returns an error
# after the table is written.
CROSSINGS        := ss/1.62/85 ss/1.98/-40 ff/1.98/-40 ff/1.62/85 tt/1.8/-40 tt/1.8/85 \
                    sf/1.8/-40 sf/1.8/85 fs/1.8/-40 fs/1.8/85
PASSIVES         := ss,ss_rc_low,ff,ff_rc_high
CROSSING_BENCHES := $(BLOCK_BENCHES) ring whole
# Runs at once, and cores for each run's benches
CROSSING_JOBS    ?= 4
CROSSING_CORES   ?= 2

crossings: $(COSIM) layout
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	status=0; \
	signoff sim benches/crossings.toml ring ring_alone_tb -j $(CROSSING_CORES) --corner $(PASSIVES) \
	  --out $(BUILD)/crossings/passives > $(BUILD)/crossings/passives.log 2>&1 & passives=$$!; \
	printf '%s\n' $(CROSSINGS) | xargs -P $(CROSSING_JOBS) -I @ sh -c ' \
	  set -- $$(echo @ | tr / " "); \
	  name=$$1_$$(echo $$2 | tr . v)V_$$(echo $$3 | tr - m)C; \
	  signoff sim signoff/snipt.toml $(CROSSING_BENCHES) -j $(CROSSING_CORES) \
	    --corner $$1 --at vdd=$$2 --at temp=$$3 \
	    --out $(BUILD)/crossings/$$name > $(BUILD)/crossings/$$name.log 2>&1' || status=1; \
	wait $$passives || status=1; \
	$(PYTHON) -m snipt.crossings $(BUILD)/crossings > doc/crossings.rst || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Whole circuit under mismatch at tt, outside CI
# ----------------------------------------------------------------------------
mismatch: $(COSIM) layout
	mkdir -p $(BUILD)
	signoff sim signoff/snipt.toml whole --corner tt --samples 5 --out $(BUILD)/mismatch \
	  > $(BUILD)/mismatch.log 2>&1; status=$$?; cat $(BUILD)/mismatch.log; exit $$status

# ----------------------------------------------------------------------------
# Model bench as CI runs it: every corner, and 10 mismatch samples at tt
# ----------------------------------------------------------------------------
# signoff sim draws a row's samples at every corner it is given, so the
# samples run at tt alone.
.PHONY: model
model: layout
	mkdir -p $(BUILD)/model
	status=0; \
	signoff sim signoff/snipt.toml model --corner tt --samples 10 -j 2 --out $(BUILD)/model/tt \
	  > $(BUILD)/model/tt.log 2>&1 || status=1; \
	signoff sim signoff/snipt.toml model --corner ss,ff,sf,fs --samples 0 -j 2 --out $(BUILD)/model/corners \
	  > $(BUILD)/model/corners.log 2>&1 || status=1; \
	cat $(BUILD)/model/tt.log $(BUILD)/model/corners.log; exit $$status

# ----------------------------------------------------------------------------
# A 1 us reading on transistors at tt, outside CI (a few hours on one core)
# ----------------------------------------------------------------------------
range: all
	mkdir -p $(BUILD)
	signoff sim signoff/snipt.toml range --corner tt --out $(BUILD)/range \
	  > $(BUILD)/range.log 2>&1; status=$$?; cat $(BUILD)/range.log; exit $$status

# ----------------------------------------------------------------------------
# Logic testbench around the core model, logs in build/logic/bench
# ----------------------------------------------------------------------------
.PHONY: logic
logic:
	$(PYTHON) -m snipt.logic $(BUILD)/logic/bench

# ----------------------------------------------------------------------------
# Stock OpenROAD flow of the logic, reports in build/flow/run
# ----------------------------------------------------------------------------
.PHONY: flow
flow:
	sh flow/run_flow.sh

# ----------------------------------------------------------------------------
# Datasheet plots from the last signoff run of signoff/snipt.toml
# ----------------------------------------------------------------------------
PLOT_RUN ?= $(BUILD)/signoff/snipt/spec
plots:
	$(PYTHON) -m snipt.plots $(PLOT_RUN)/ring/tt/ring.dat $(PLOT_RUN)/model/tt_sample_1/codes.txt \
	  $(PLOT_RUN)/values.csv doc "Model at tt, mismatch sample 1"

# ----------------------------------------------------------------------------
# Layout of the ring core, GDS in build/layout
# ----------------------------------------------------------------------------
layout:
	$(PYTHON_EXE) layout/draw_core.py

# Picture of the ring for the documents, doc/ring16_layout.png
layout-png: layout
	$(PYTHON_EXE) layout/render_png.py

# ----------------------------------------------------------------------------
# Tests, sign-off and the open items
# ----------------------------------------------------------------------------
# Every configuration runs even after a failure, and the open items are
# printed last, so a failing run still shows what stands open.
test: all
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "==== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
