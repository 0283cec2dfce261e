===============
SNIPT datasheet
===============

1. Description
==============

SNIPT is a self-calibrating time-to-digital converter for the time-of-flight
receiver of a LiDAR ranging chip on SKY130. A free-running ring of 16
pseudo-differential NORA delay elements with self-charging interpolates below
one element delay, which is the LSB. Element i is precharged when element i+3
fires and enabled again when element i+3 is precharged, so no global clock
paces the ring. A true-single-phase-clock divide-by-eight of element 15's tap
and a 10-bit counter extend a reading to 17 bits (131072 LSB). After reset a
sequencer measures a zero interval (N0) and two periods of the 40 MHz
reference (N50), derives picoseconds per LSB, and scales every reading to
picoseconds. The technique follows N. Petra et al., "NORA based TDC in 90 nm
CMOS", Microelectronics Journal, 2013.

The analog core is SPICE of kit devices. The delay element, the initial
element, the sync latch and the ring of 16 are drawn and extracted (C only).
The input buffer, the divider and the three bus drivers are schematics. The
logic is SystemVerilog, synthesised onto the kit's sky130_fd_sc_hd cells.

The block diagram below shows the signal flow.

::

   start ─┐  input_buffer                                     ring16
   stop  ─┤  pin or reference select, Start and Stop  ─ start_pulse ─► element 0 (nora_initial)
   ref   ─┘  flip-flops, one-shot, run enable                        elements 1..15 (nora_element)
     ▲   │                                                            sync_latch on every element
     │   └─ run_enable ─► bus_driver x3 (precharge, enable, static) ─► feedback bus i+3 → i
     │                                                            │ phase[15:0]    │ tap (15), tap_half (7)
     │ windows, arm, calibrating, precharge, static, hold         │                ▼
   ┌─┴──── snipt_run_logic (reference, divided) ──────────┐      │            tspc_div8
   │ sequencer, counter on divided, clock gate,            │◄─────┴── q[2:0], q_half, divided
   │ input registers loaded in Read                        │◄──────── started, stopped
   ├──── snipt_datapath (gated clock) ─────────────────────┤
   │ decoder with parity correction, serial divider, scaler│──► result_ps, raw_code, lsb_q, flags
   └───────────────────────────────────────────────────────┘

Every figure below says whether it comes from the model, the schematic or the
extracted layout, and names the run that made it.

2. Pins
=======

SNIPT's pins are listed in the following table. Every pin is at the core
supply, 1.62 to 1.98 V.

.. list-table:: Pins
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - Core and logic supply
   * - start, stop
     - input
     - Rising edges of 100 ps to 1 ns from a 50 ohm source; only the first
       edge of each after ``ready`` counts
   * - reference
     - input
     - 40 MHz reference clock; its rising edges time the calibration
   * - reset_n
     - input
     - Asynchronous reset, active low; calibration follows its release
   * - enable
     - input, static
     - High enables the ring; low holds it precharged and ``ready`` low
   * - calibrate
     - input
     - A rising edge requests a new calibration after the current reading.
       It is needed whenever the supply or the temperature has moved
       (section 4).
   * - ready
     - output
     - Armed: the next Start and Stop edges make a reading
   * - valid
     - output
     - The outputs below hold a reading; cleared when the next reading
       starts
   * - calibrated
     - output
     - ``lsb_q`` and ``offset_code`` hold a calibration
   * - overrange
     - output
     - No Stop within 160 reference cycles (4.0 us), or the counter wrapped
   * - underrange
     - output
     - Stop came before Start, or the code is below N0
   * - result_ps[25:0]
     - output
     - Reading in ps, (code - N0) x lsb_q / 4096
   * - raw_code[16:0]
     - output
     - Code before calibration, 16 x C + fine code
   * - lsb_q[19:0]
     - output
     - Picoseconds per LSB, unsigned Q8.12
   * - offset_code[9:0]
     - output
     - N0, the Start/Stop offset in codes (saturates at 1023)

3. Operation
============

A reading runs through six phases, which the sequencer steps on the rising
edges of the reference. Only the Start and Stop edges are asynchronous. The
phases are listed in the following table.

.. list-table:: Phases of a reading
   :header-rows: 1
   :widths: 14 12 74

   * - Phase
     - Cycles
     - What happens
   * - Precharge
     - 2 or more
     - Every element precharged; divider, counter and both edge flip-flops
       cleared. Waits for the scaling and the division to finish.
   * - Arm
     - until Start
     - Every element enabled and held by its keepers; ``ready`` high
   * - Run
     - until Stop
     - The first Start edge fires element 0; the ring runs and the divider
       and counter count element 15's firings
   * - Freeze
     - 2
     - The first Stop edge drops the enable bus, so no element can evaluate
   * - Static
     - 1
     - Every sync latch holds its element's state
   * - Read
     - 2
     - The divider bits are held; the first cycle loads the phases, divider
       bits and count into the datapath's registers, the second decodes and
       stores the reading

The Start and Stop edge flip-flops take ``arm`` as data and are cleared only
in Precharge, so a second Start or Stop edge in a reading changes nothing and
a Start before Arm is missed. If no Stop arrives within 160 reference cycles,
the sequencer drops ``arm`` itself and the reading ends with ``overrange``.

The frozen ring shows a run of evaluated elements that ends at the wavefront
f. With C the number of element-15 firings held by divider and counter, the
code is 16 x C + ((f + 1) mod 16). A Stop that freezes element 15 part-way can
leave the divider and the sync latch one firing apart. Element 7's tap toggles
``q_half``, whose parity against C tells which, and the decoder corrects C by
one for f within three elements of element 15.

While the ring runs, only the counter (on the divided tap) and the sequencer
(its phase registers, timeout counter and synchronisers, on the reference)
are clocked. The decoder, divider, scaler and output registers run on a clock
gated by the kit's sky130_fd_sc_hd__dlclkp_1 cell, from the first Read cycle
until their work is done. The taps of elements 7 and 15, ``q_half`` and the
divider bits toggle in Run, so they enter the logic only through registers
loaded in Read.

4. Calibration and reading timing
=================================

Calibration runs after reset is released and after every rising edge of
``calibrate``. It takes two readings with the channels on the reference
(``calibrating`` high): N0, a zero interval with both windows opened on the
same reference edge, and N50, with Start on one rising reference edge and
Stop two rising edges later. A serial divider then forms
lsb_q = floor(50000 x 4096 / (N50 - N0)) in Q8.12, one quotient bit per
reference cycle, and ``ready`` rises only when the division is done. A
reading is result_ps = ((code - N0) x lsb_q) >> 12, and ``underrange`` is set
where the code is below N0. A calibration whose N50 reading is not above N0,
or which overranges, is repeated from N0. A calibration holds only at the
supply and temperature where it ran. Nothing tracks the ring's delay between
calibrations, and a reading taken after the supply or the temperature has
moved misses the 3 LSB of the interval error, so ``calibrate`` must be raised
again after either moves.

The times below come from the whole bench at tt in the CI run (section 15),
in which reset is released at 100 ns. They are set by reference cycles, so
they are the same at every corner to within the Start and Stop paths.

.. list-table:: Calibration and reading times, 40 MHz reference
   :header-rows: 1
   :widths: 52 16 16 16

   * - Interval
     - Time
     - Cycles
     - Source
   * - Reset released to N0 read
     - 312.5 ns
     - 12.5
     - whole, tt
   * - N0 read to N50 read
     - 350 ns
     - 14
     - whole, tt
   * - N50 read to division done (``calibrated``)
     - 500 ns
     - 20
     - whole, tt
   * - Reset released to ``ready`` (one cycle after ``calibrated``)
     - 1187.5 ns
     - 47.5
     - whole, tt
   * - Stop edge to reading decoded (second Read cycle)
     - 183 ns
     - 7.3
     - whole, tt
   * - Reading decoded to ``valid`` (scaling)
     - 450 ns
     - 18
     - whole, tt
   * - ``valid`` to ``ready`` again
     - 25 ns
     - 1
     - whole, tt

A reading therefore takes the interval itself plus about 0.65 us before
``valid``, and the next reading can start 25 ns after that.

5. LSB, interval error and offset
=================================

The mean LSB before calibration comes from the ring bench, which holds Arm for
10 us, fires element 0 from Start and measures five revolutions. The interval
error is the calibrated reading of a 20 ns interval minus that of a 10 ns
interval, against 10 ns, in the whole bench after its own calibration. The
offset is the 10 ns reading minus 10 ns; calibration removes it from the
difference of two readings. Each interval error and offset of this datasheet
comes from one pair of readings, whose codes the whole bench's step control
can move by up to two (schematic runs at the five corners against a step held
near 5 ps, SNIPT design notes, "Benches too slow for the stock ngspice"), so
each holds only to within two LSB. All figures below come from the CI run on
the extracted ring (the input buffer, divider and bus drivers are schematics).

.. list-table:: LSB, interval error and offset at each corner (extracted ring, CI run)
   :header-rows: 1
   :widths: 34 12 12 12 12 12 6

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - Mean LSB, ring bench (ps)
     - 73.1
     - 120.7
     - 53.7
     - 77.3
     - 70.8
     - 30 to 200
   * - Interval error (LSB)
     - 0.60
     - 0.20
     - 0.20
     - 0.40
     - 0.00
     - at most 3
   * - Start/Stop offset (ps)
     - 29
     - -97
     - -11
     - 46
     - -1
     - reported
   * - N0 (codes)
     - 24
     - 22
     - 25
     - 22
     - 26
     -
   * - N50 - N0 (codes)
     - 683
     - 414
     - 931
     - 647
     - 705
     -
   * - Self-charge slack (ps)
     - 267
     - 491
     - 179
     - 290
     - 245
     - at least 0
   * - Adjacent spacing mismatch (%)
     -
     -
     -
     - 13.2
     - 7.7
     - at most 20
   * - Start-up faults
     - 0
     - 0
     - 0
     - 0
     - 0
     - none

The stretch aim of 60 ps for the mean LSB at tt is missed: the extracted ring
runs at 73.1 ps against 52.2 ps for its schematic, because each fF of wire on
the out nets costs about 3.9 ps (SNIPT design notes, "Extracted ring twice as
slow as its schematic").

6. Error across the range
=========================

Calibration measures 50 ns to one code in N50 - N0, so the gain is known to
1 / (N50 - N0). At tt that is 1/683, or 0.146%, which at 1 us (13,680 LSB at
73.1 ps) is 20 LSB. The INL at N0 and N50 moves the span too: at the design
target of 0.5 LSB at each, the span can be one more code off, and the error
at 1 us grows to 40 LSB. At ss (414 codes) the first term is 20 LSB at 1 us
as well, because the LSB is longer in the same proportion. The 3 LSB row
holds a 10 ns difference, where the same gain error is 0.2 LSB for each code.

The model gives the worst calibrated error of any reading up to 1 us, with
the calibration done as the logic does it, on its element delays from the
element bench at each corner (model bench, CI run).

.. list-table:: Worst calibrated reading error up to 1 us (model, CI run)
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - range_error_lsb, nominal
     - 3.4
     - 16.8
     - 9.7
     - 15.9
     - 11.6
   * - Model N50 - N0 (codes)
     - 694
     - 417
     - 950
     - 656
     - 717

One reading of 1 us on transistors stands beside it as one sample:
``make range`` at tt, on the extracted ring, calibrates, reads 10 ns and then
1 us, and the difference of the two readings is 9.6 LSB (701 ps) off 990 ns
(range run, section 15). It lies inside the 20 LSB bound of the calibration
arithmetic.

7. Linearity
============

The DNL and INL before calibration come from the model: one model run per
mismatch sample records every firing over 1.1 us, and the code of every Stop
time on a grid of 1/32 LSB over 1 us is decoded by the logic's own decoder.
The element delays come from the element bench, a chain of the extracted
initial element and 15 extracted elements with their latches, fired by a
predecessor as in the running ring, with each link and feedback net loaded as
in the extracted ring. The INL is end-point. The table below gives the worst
over the codes of 1 us (model bench, CI run).

.. list-table:: DNL and INL before calibration (model, CI run)
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - DNL (LSB)
     - INL (LSB)
   * - tt, ss, ff, sf, fs, nominal
     - 0.031 to 0.063
     - 0.031 to 0.063
   * - tt, 10 fixed-seed mismatch samples
     - 0.031 to 0.063
     - 0.031 to 0.094
   * - Limit
     - 0.5
     - 1

The grid of 1/32 LSB sets the resolution of both figures. The mean LSB of the
model agrees with the extracted ring within 0.7 to 2.0% at the five corners
(model_agreement, limit 5%). With the planted slip in the initial element's
ring input (p-half input at 0.84 um against 4.4 um), the DNL reads 0.50 to
0.56 LSB over the ten samples and fails its row.

8. Single-shot spread
=====================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the single-shot spread is an estimate from ``.noise`` (noise
bench). The n-NORA half of the extracted element is held in evaluation with
out_n at mid-supply, ``.noise`` gives the drain noise current that
discharges the node, and over one element delay it gives the jitter of one
element. The jitter of the elements adds in quadrature over a 20 ns reading,
which is the figure given. It is an estimate, not a measured spread.

.. list-table:: Single-shot spread of a 20 ns reading, an estimate from .noise (extracted element, CI run)
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - single_shot_ps, rms
     - 1.00
     - 1.09
     - 0.93
     - 0.97
     - 1.02

9. Supply power
===============

The power row reads the power bench at tt (1.8 V, 27 C): the core with its
drawn ring extracted, and the logic that is clocked or driven during Run
(counter, sequencer, clock gate and input registers, 246 kit cells)
synthesised at tt and simulated as transistors, with the 40 MHz reference
running. The power is taken over two whole reference cycles of the N50
calibration reading's Run. The datapath, which is quiet in Run, is left out;
its leakage at tt from the kit's Liberty is 5.5 nW. The synthesised netlist
has no wire or clock tree, so the stock flow's routed netlist is given beside
it as a cross-check, with activity from a gate-level run of one pin reading.

.. list-table:: Supply power while measuring at tt (CI run)
   :header-rows: 1
   :widths: 58 14 28

   * - Part
     - mW
     - Source
   * - Core: ring, divider, input buffer, bus drivers
     - 6.24
     - power bench, extracted ring
   * - Run-time logic, 246 kit cells, no wire
     - 0.06
     - power bench, transistors
   * - Total (power row, limit 8 mW)
     - 6.30
     - power bench
   * - Quiet datapath, leakage
     - 0.0000055
     - Liberty, tt
   * - Routed logic during a reading (cross-check)
     - 0.51
     - stock flow, OpenSTA
   * - Core with routed logic, estimate
     - 6.75
     - sum of the two

The core's supply in the ring bench, which runs the same core with the
sequence signals from kit buffers, is given at each corner below. The power
row is held at tt only, as the specification states it.

.. list-table:: Core supply of the ring bench while the ring runs (extracted ring, CI run)
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - power_mw
     - 6.26
     - 3.02
     - 10.74
     - 5.87
     - 6.52

10. Supply and temperature ranges
=================================

SNIPT works from 1.62 to 1.98 V and from -40 to 85 C. Every figure of this
datasheet holds at the supply and temperature of the last calibration
(section 4). The five corners of the limits reach both ends: ss at 1.62 V and
-40 C with resistors and capacitors high, ff at 1.98 V and 85 C with them low,
and tt, sf and fs at 1.8 V and 27 C. ``make crossings`` runs the block
benches, the ring bench and the whole bench once more at the crossings of
process, supply and temperature that the ranges allow, outside CI; its table
is doc/crossings.rst, and its run is listed in section 15. The table below
gives the range of each main figure over the ten points, on the extracted
ring, with five mismatch samples at each point for the ring bench.

.. list-table:: Figures over the ten crossings (extracted ring, crossings run)
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - Range
     - Limit
   * - Mean LSB, ring bench (ps)
     - 54.2 to 104.9
     - 30 to 200
   * - Start-up faults, with mismatch
     - 0
     - none
   * - Self-charge slack, with mismatch (ps)
     - 187 to 388
     - at least 0
   * - Adjacent spacing mismatch, with mismatch (%)
     - 5.7 to 17.5
     - at most 20
   * - Interval error, whole bench (LSB)
     - 0 to 0.60
     - at most 3
   * - Start/Stop offset, whole bench (ps)
     - -85 to 29
     - reported

The passive crossings (ss with resistors and capacitors low, ff with them
high) give the same figures as ss and ff, because SNIPT has no kit resistor
or capacitor and the extraction does not follow that setting, so they are
recorded as not applicable.

11. Mismatch
============

Mismatch samples are drawn at tt with fixed seeds. The ring bench runs five
in CI, and the model bench ten. ``make mismatch`` runs the whole bench under
five samples outside CI (doc/mismatch.rst).

.. list-table:: Figures under mismatch at tt
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Range
     - Limit
     - Run
   * - Start-up faults
     - 0
     - none
     - ring bench, 5 samples, CI run
   * - Self-charge slack (ps)
     - 259 to 268
     - at least 0
     - ring bench, 5 samples, CI run
   * - Adjacent spacing mismatch (%)
     - 8.4 to 13.2
     - at most 20
     - ring bench, 5 samples, CI run
   * - DNL (LSB)
     - 0.031 to 0.063
     - at most 0.5
     - model, 10 samples, CI run
   * - INL (LSB)
     - 0.031 to 0.094
     - at most 1
     - model, 10 samples, CI run
   * - Worst reading error up to 1 us (LSB)
     - 1.6 to 14.7
     - reported
     - model, 10 samples, CI run
   * - Interval error (LSB)
     - 0 to 0.80
     - at most 3
     - whole bench, 5 samples, mismatch run
   * - Start/Stop offset (ps)
     - -44 to 43
     - reported
     - whole bench, 5 samples, mismatch run

12. Logic implementation
========================

The logic goes through the kit's stock OpenROAD flow for sky130hd with the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5%
derate. The counter is timed at 3.8 ns on the divided tap, and the sequencer
and the rest of the logic at 25 ns on the reference. The routed design has no
routing or design-rule violation. The figures below come from the flow bench
of the CI run.

.. list-table:: Stock flow, routed logic (CI run)
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Limit
   * - Counter slack, worst of setup and hold (ns)
     - 0.27 (hold, fast)
     - at least 0
   * - Sequencer slack, worst of setup and hold (ns)
     - 0.19 (hold, fast)
     - at least 0
   * - Routing and design-rule violations
     - 0
     - 0
   * - Standard-cell area (um2)
     - 21,841
     - reported
   * - Die area (um2)
     - 47,541
     - reported

The logic bench runs the RTL around the model of the core in Icarus, with 42
cases over five sets of model delays (calibration, odd intervals up to 1 us,
both parity outcomes near element 15, second edges in Run, Static and Read, a
Start before Arm, the timeout, the counter's carry and wrap, Stop before
Start, a reset during a reading, enable low, and a quiet datapath clock in
Run), and none fails in the CI run. The logic bench models the core, so these
figures come from the model and the RTL. With every input that reset does
not define held at X, no output bit is unknown after reset. The planted
wrong-sign parity correction fails six cases (faults check, CI run).

13. Area
========

Area is reported only. The drawn ring core (ring16, with its 16 elements,
latches and four dummy slices) measures 113.60 x 45.32 um (5,148 um2), as
``make layout`` prints it at commit 893deee. The
input buffer, the divider and the bus drivers are not drawn. The logic's
standard cells cover 21,841 um2 in a die of 47,541 um2 at the flow's 40%
target utilisation (flow bench, CI run).

14. Plots
=========

The plots below are made by ``make plots`` (snipt/plots.py) from the CI
run's output: the ring bench at tt, the model bench's first mismatch sample
at tt, and the run's table of figures.

.. figure:: ring_firing.png

   out_n of the 16 elements after Start, ring bench, tt, extracted ring.

.. figure:: code_density.png

   DNL of the codes after the first revolution and INL over 1 us, model,
   tt, mismatch sample 1.

.. figure:: corners.png

   Mean LSB (ring bench) and calibrated interval error (whole bench) at the
   five corners, extracted ring.

.. figure:: ring16_layout.png

   The drawn ring core.

15. Runs
========

Every figure above names its run. The runs are listed in the following table.

.. list-table:: Runs behind the figures
   :header-rows: 1
   :widths: 22 78

   * - Name
     - Run
   * - CI run
     - ``.ci/run`` on a clean clone of commit 8be444c with an empty HOME and
       CI=true, held to two cores (``taskset -c 0,1``); passed in 2890 s,
       every configuration SIGNOFF PASS. The ring and whole benches simulate
       ring16 extracted from its drawing (C only); the input buffer, divider
       and bus drivers are schematics, so signoff labels those rows "on the
       schematic".
   * - Range run
     - ``make range`` at tt, outside CI, on the tree of commit 44fd111, whose
       circuits, benches, layout and logic are those of commit 8be444c;
       ring16 extracted. It took 52 minutes on one core. The readings were
       10,029 ps and 1,000,730 ps, with N0 = 24 and N50 = 707.
   * - Mismatch run
     - ``make mismatch`` on the tree of commit 8be444c, outside CI: the
       whole bench under five fixed-seed samples at tt (doc/mismatch.rst).
   * - Crossings run
     - ``make crossings`` on the tree of commit 8be444c, outside CI; every
       figure of doc/crossings.rst. Only its whole-bench figures differ from
       the earlier run of the table, because only the logic and the whole
       bench changed.
