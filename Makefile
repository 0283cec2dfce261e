# ============================================================================
# Makefile   SNIPT build, simulation and tests
# ============================================================================
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
BUILD   := build
COSIM   := $(BUILD)/snipt_cosim.vvp
RTL     := rtl/snipt_counter.sv rtl/snipt_sequencer.sv rtl/snipt_logic.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim blocks layout layout-png test clean

all: $(COSIM)

# ----------------------------------------------------------------------------
# Logic for ngspice d_cosim
# ----------------------------------------------------------------------------
$(COSIM): $(RTL) benches/snipt_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $(RTL) benches/snipt_cosim.sv

# ----------------------------------------------------------------------------
# Whole circuit at tt
# ----------------------------------------------------------------------------
sim: $(COSIM)
	signoff sim signoff/snipt.toml whole --corner tt
	grep -h '^snipt ' $(BUILD)/signoff/snipt.sim.whole/spec/whole/tt/run.log

# ----------------------------------------------------------------------------
# Block benches at every corner, outside CI
# ----------------------------------------------------------------------------
blocks:
	signoff sim signoff/snipt.toml bus_driver_tb input_buffer_tb tspc_div8_tb --corner tt,ss,ff,sf,fs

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
test: $(COSIM) layout
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "==== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
