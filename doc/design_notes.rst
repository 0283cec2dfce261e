==================
SNIPT design notes
==================

Each note records a failure met while the first transistor cut was built,
with its cause and its fix. Figures come from the schematic (no layout is
drawn yet) and name the bench and corner that gave them.

1. Self-charge slack of 1.8 tp
==============================

The first sizing of the element gave a least self-charge slack of 96 ps
(1.8 tp) at tt in the ring bench, against the design target of 4 tp. The
path from element i+6 firing to element i being enabled again took 376 ps
(7.2 tp): 73 ps in the output inverter of i+6, 32 ps in the precharge NOR of
i+3, 127 ps to precharge out_n of i+3 against its sync pull-down, 80 ps in its
output inverter and 65 ps in the enable NOR of i. The output inverters
(1.26/0.64 um) and precharge devices (1.0/0.65 um) had been sized for their
load alone.

The output inverters were raised to 2.0/1.0 um, the precharge devices to
2.0/1.3 um and the enable gating pairs to 2.0 and 1.3 um. The evaluation
devices were raised by 10% to hold tp near 55 ps. With the later readout gate
("The tap did not reach the divider at ss") the ring bench in the CI sign-off
run gives 4.1 tp at tt and 3.9 tp at ff.

2. Element 0 did not start at ss
================================

With start devices of 0.42/0.84 um the ring bench at ss counted 48 faults:
no element fired after Start. The p-half start PMOS, in series with the head
device, could not lift out_p of element 0 past the keeper at 1.62 V and
-40 C, and out_p stalled near 0.6 V. The start devices of element 0 were then
made half the input devices (0.84/1.65 um), and the dummies of the other
elements follow them so that every element carries the same load. They are
now 0.6/2.5 um ("Start-up skew of the first revolution").

3. A late edge cleared a capture
================================

The Start and Stop flip-flops took arm as data. An edge that came after arm
fell (the next shot during Static or Read) clocked a zero in, cleared
`started`, and with it cleared the divider before hold had latched its bits.
The data input is now arm OR Q, so only Precharge clears a capture. The input
buffer block bench drives both pins after arm falls, and started and stopped
stay high at all five corners (``make blocks``). The whole bench puts a second
Start and Stop edge in Static and again in Read of its first reading; the
project rows late_edges and late_edge_phases hold it at every corner, and the
CI sign-off run loses no capture.

4. The tap did not reach the divider at ss
==========================================

At ss and sf the whole bench calibrated to nonsense (N50 of 7 and 11 codes)
although the ring ran through the whole 50 ns window. Element 15's readout
gate, a minimum NAND, drives the tap wire, the divider input and the logic's
buffer, and at ss its output rose to only 1.07 V of 1.62 V within the tap's
high time, so the divider never counted. Every readout gate is now 1.26 um
(the same in every element, so the loads stay equal), the tap swings to the
rail, and the divider counts every element-15 firing at all five corners
(tspc_div8 block bench, ``make blocks``).

5. Slow first revolution taken for a fault
==========================================

The first revolution after Start is slower than the steady ring (element 0
is fired by its start devices and the two halves of the ring take a
revolution to pull into step). Revolution windows placed from the mean LSB
cut off element 15 of the first revolution, and the ring bench counted a
false fault. The windows now start at element 0's own firings.

6. A broken ring stopped the measurement
========================================

With the feedback taken from element i+6 (the planted fault), the ring kept
running but slowly and partly out of order, and the measurement stopped with
an error instead of counting faults. The LSB is now taken from every firing
in time order, and a firing ahead of the element before it counts as a
fault. At ss the broken ring was also too slow for three revolutions to fit
before Stop, which again stopped the measurement. The run then lasted 12 ns,
three and a half revolutions at the largest LSB of the specification (200 ps),
and a ring slower than that owes the firings the bench cannot see, which count
as missed. The Run is now 7.5 ns ("Readings ended in the first revolution").
With the fault patch applied, the ring bench in the CI sign-off run gives 44
faults and a slack of -0.99 tp at tt, 45 and -0.82 tp at ss, 46 and -1.03 tp
at ff, 41 and -0.96 tp at sf, and 47 and -1.01 tp at fs.

7. Time reversal in the logic co-simulation
===========================================

The first whole-bench run printed "time reversal in Icarus Shim VPI", which
voids a run. d_cosim cuts back an analog step when the logic answers sooner
than its output delay, and ngspice could then retreat behind the time that
Icarus had already reached. The logic's output delay is now 200 ps, no less
than the largest analog step of the bench, so no step is ever cut back.

8. Ring bench too slow to finish
================================

A 2 ps maximum step over the 10 us Arm of the ring bench would have taken
hours. The step is now free outside Run, and a train of breakpoints holds it
near 5 ps while the ring runs. The 12 ns ring bench then took 1.3 CPU
minutes at tt (``signoff sim signoff/snipt.toml ring --corner tt``). The
train was later replaced ("Benches too slow for the stock ngspice").

9. Start-up skew of the first revolution
========================================

With start devices of 0.84/1.65 um the n-half of element 0 fired 51 ps (tt)
to 99 ps (ss) ahead of its p-half. The element spacings then alternated (25 ps
and 86 ps at tt) for about one revolution before the sync latches pulled the
n and p chains into step, so the first revolution alone had a spacing
mismatch of 151% at sf and 94% at fs, while the steady ring was uniform to
0.1 ps. The n start device is now 0.6 um and the p start device 2.5 um (the
dummies follow), which brings the two halves within 18 ps at tt. The ring
bench in the CI sign-off run (schematic) now gives a first-revolution
mismatch of 14% (tt), 13% (ss), 16% (ff), 23% (sf) and 48% (fs), and an
overall mismatch of 1.9% at sf and 3.3% at fs.
Readings shorter than one revolution still carried the fs figure into their
INL until the freeze was moved past the first revolution ("Readings ended in
the first revolution").

10. Benches too slow for the stock ngspice
==========================================

CI runs the stock build of ngspice 45, and this machine's sessions run a
faster build of the same version. A clean-clone ``.ci/run`` on the stock
build, held to two cores of this machine as CI has them, ran the whole bench
for 2671 s at tt and 2523 s at ss, against its 45-minute time-out and 325 s
on the session build. CI on that design failed after 3345 s. The part of its
output on record ends at make's error and names no check, so a whole-bench
run at or over its time-out is the likely cause, not a shown one. Three
things made the benches slow:

- The trains of breakpoints that held the step near 5 ps while the ring ran
  also cut the step after every breakpoint: the whole bench took 212,045
  time points and the ring bench 48,653.
- The sparse solver (SPARSE 1.3) was in use; KLU is faster on both builds.
- The ring bench's largest step of 1 ns made 10,000 points of its 10 us Arm.

The trains are gone. The step now follows the truncation error at trtol = 1
(ngspice sets that value for XSPICE devices in the whole bench anyway), both
benches use KLU, and the ring bench's largest step is 10 ns. The noise bench
keeps the sparse solver, which its .noise analysis needs.

Two faults of the whole bench met on the way: a measure of v(vdd_core), a
node the deck did not save, failed; and with .meas lines in the deck, its
.control block made ngspice run the analysis a second time, with the
co-simulation already ended, so every probe was printed twice, the second
time with the logic dead. The node is saved, the .control block is gone (the
deck runs its .tran in batch), and the post script now fails on a probe
printed more than once.

Without the trains and at the default trtol of 7, the ring bench's
spacing_mismatch at tt read 9.5% against 1.0%, so trtol = 1 is needed, not
just convenient. Against the runs with the trains (CI sign-off run of the
same circuit before this change), ``signoff sim`` of the schematic at all
five corners on the session build gives:

- ring bench: lsb_ps 0.2 to 0.4% higher, selfcharge_slack_ps within 0.5 ps,
  spacing_mismatch_pct within 0.3 points, power_mw within 0.3%;
- whole bench: raw codes within two, N50 within 0.4%, interval_error_lsb
  0 to 0.79 LSB against 0.20 to 0.41 LSB.

At tt (``signoff sim``, one run on one core each) the whole bench now takes
271 s on the stock build and 48 s on the session build (21,070 points), and
the ring bench 131 s and 23 s (12,819 points). The figures of the CI
sign-off run on the stock build equal those of the session build.


11. Readings ended in the first revolution
==========================================

The ring bench averaged each link over every revolution of its 12 ns Run, so
spacing_mismatch read 1.9% at sf and 3.3% at fs in the CI sign-off run. Taken
one revolution at a time, the first revolution after Start is far less even
than the rest, and readings could end in it. The run-enable chain held the
Stop path only 5.0 to 6.0 tp behind the Start path, so a zero interval froze
the ring 9.9 to 11.1 tp before element 0 fired a second time, and N0 and every
reading shorter than about one revolution ended in the first revolution. The
previous design in the ring bench, measured as described below (``signoff sim
signoff/snipt.toml ring --corner C``, schematic), gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Start path (ps)
     - Stop path (ps)
     - freeze_margin (ps)
     - freeze_margin (tp)
     - First revolution mismatch (%)
   * - tt
     - 493
     - 810
     - -586
     - -10.4
     - 13.9
   * - ss
     - 743
     - 1207
     - -1031
     - -11.1
     - 12.5
   * - ff
     - 375
     - 624
     - -413
     - -9.9
     - 16.4
   * - sf
     - 505
     - 814
     - -636
     - -10.7
     - 22.7
   * - fs
     - 492
     - 823
     - -550
     - -10.0
     - 48.4

Every later revolution in the same runs reads at most 1.6%. The cause is the
start-up skew of element 0 ("Start-up skew of the first revolution"): its two
halves fire apart, and the interleaved n and p chains take about a revolution
to be pulled into step by the sync latches.

The fix moves the freeze, not the skew. The run-enable chain of the input
buffer has eleven more stacked stages of the kind it already had (thirteen in
all, then one plain inverter), so it tracks tp. The Stop path is now 21 to 24
tp longer than the Start path, and a zero interval ends 5.2 to 8.3 tp after
the first revolution. N0 grows by about one revolution (22 to 26 codes in the
whole bench), and calibration subtracts it from every reading as before. A
mended skew would have to hold at every corner and under mismatch, where the
first revolution reads 12.5 to 48.4% over the corners and 20.1 to 24.3% over
three mismatch samples at tt. With the freeze moved, no reading depends on the
first revolution.

The ring bench measures both paths from its own waveforms: the Start path from
the Start pin to element 0's first firing, and the Stop path from the Stop pin
to the fall of the enable bus. A zero interval ends (Stop path - Start path)
after element 0's first firing, and freeze_margin_ps is that point minus
element 0's second firing. The project row freeze_margin holds it at 0 or more
at every corner. spacing_mismatch_pct is now the worst adjacent pair of any
whole revolution in which a reading can end, and first_revolution_mismatch_pct
is the first revolution's own figure.

The measurement ends two LSB before the freeze, which can slow the last
firings. It needs the first revolution, the revolution that holds the earliest
reading end, and three whole revolutions after that one, and it stops with an
error when a ring without faults is too slow to give them. A ring that already
shows faults is counted as before. The Run is 7.5 ns, which covers an LSB of
110 ps. The 40 MHz reference had run through the whole 10 us Arm, and its
edges made 11,600 of the bench's 12,800 time points at tt. It now starts 95 ns
before Start, on the same phase, which leaves every figure as it was and cuts
the bench at tt to 2,091 points (``signoff sim`` took 1.1 minutes against 5.8
before, on a shared machine).

After the change the ring bench (``signoff sim signoff/snipt.toml ring
--corner C``, schematic) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Start path (ps)
     - Stop path (ps)
     - freeze_margin (ps)
     - freeze_margin (tp)
     - spacing_mismatch (%)
   * - tt
     - 493
     - 1772
     - 376
     - 6.7
     - 1.5
   * - ss
     - 743
     - 2722
     - 485
     - 5.2
     - 1.1
   * - ff
     - 375
     - 1340
     - 303
     - 7.2
     - 1.6
   * - sf
     - 505
     - 1773
     - 322
     - 5.4
     - 0.9
   * - fs
     - 492
     - 1829
     - 456
     - 8.3
     - 1.1

The other figures of the ring bench are unchanged, and the planted feedback
fault still gives 44, 45, 46, 41 and 47 faults at tt, ss, ff, sf and fs. A
second planted fault taps the chain after its third stage. freeze_margin then
reads -829 (ss) to -325 ps (ff) and fails at every corner, and
spacing_mismatch counts the first revolution again (22.7% at sf, 48.4% at fs).

Over three mismatch samples at tt (seeds 1 to 3 of ``signoff sim`` on a copy
of the configuration with ``samples = 3`` on freeze_margin) freeze_margin is
366 to 389 ps (6.5 to 6.9 tp). In those samples the worst later revolution
reads 11.6 to 13.8%, against 1.5% without mismatch: the element delays differ
from sample to sample, and averaging over revolutions never removed that part.
The input buffer block bench (``signoff sim signoff/snipt.toml
input_buffer_tb --corner C``) gives a margin of 5.0 (ss) to 8.0 tp (fs) with
100 ps pin edges and 3.8 to 7.3 tp with 1 ns edges.

The whole bench (``signoff sim signoff/snipt.toml whole --corner C``) gives an
interval_error of 0 to 0.41 LSB, an offset of -33 to 16 ps and no lost or
misplaced late edge at the five corners. Copies of the whole bench with the
first Stop edge moved give, at tt, readings within 28 ps (half an LSB) of
the interval:

.. list-table::
   :header-rows: 1

   * - Stop after Start
     - Raw code
     - Result (ps)
   * - 0.6 ns
     - 35
     - 621
   * - 3.7 ns
     - 90
     - 3728
   * - 10.023 ns
     - 201
     - 9999
   * - 10.041 ns
     - 202
     - 10056

With the Stop edge 400 ps ahead of Start, the ring still runs until the
delayed freeze, and the raw code of 17 lies below N0 (24), so the reading is
flagged underrange.
