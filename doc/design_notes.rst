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
run gives 4.1 tp at tt and 3.9 tp at ff. The precharge devices, the enable
gating, the inputs and the head and foot were resized later ("Spacing set by
element mismatch", "Ring power against LSB").

2. Element 0 did not start at ss
================================

With start devices of 0.42/0.84 um the ring bench at ss counted 48 faults:
no element fired after Start. The p-half start PMOS, in series with the head
device, could not lift out_p of element 0 past the keeper at 1.62 V and
-40 C, and out_p stalled near 0.6 V. The start devices of element 0 were then
made half the input devices (0.84/1.65 um), and the dummies of the other
elements follow them so that every element carries the same load. They
became 0.6/2.5 um ("Start-up skew of the first revolution"), and the n start
device then 1.1/0.3 um ("Spacing set by element mismatch").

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
0.1 ps. The n start device was made 0.6 um and the p start device 2.5 um (the
dummies follow), which brought the two halves within 18 ps at tt. The ring
bench in the CI sign-off run (schematic) then gave a first-revolution
mismatch of 14% (tt), 13% (ss), 16% (ff), 23% (sf) and 48% (fs), and an
overall mismatch of 1.9% at sf and 3.3% at fs. The n start device is now
1.1/0.3 um ("Spacing set by element mismatch").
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

The logic's output delay in the whole bench was later raised from 200 ps to
1 ns, and the largest step with it. Every logic output moves on a reference
edge and is not needed for 11.5 ns, so nothing changes but the idle steps:
at tt the run took 12,718 points against 21,070 and gave the same codes
(``signoff sim signoff/snipt.toml whole --corner tt``, schematic). Raising
trtol to 2 or 3 changes nothing, since ngspice holds it at 1 with XSPICE
devices in the deck (same bench on the extracted ring at tt and ss, equal
points and codes).


11. Spacing set by element mismatch
===================================

Every row was met at the five corners, but under device mismatch the spacing
row had little margin. The ring bench at tt with the kit's mismatch and fixed
seeds 1 to 5 (``signoff sim signoff/snipt.toml ring --corner tt --samples 5``,
schematic) gave an adjacent spacing mismatch of 17.6, 18.7, 14.2, 15.2 and
12.7% against 20%, and the first revolution alone reached 16.7, 19.9, 11.6,
24.8 and 38.6%. The LSB (56.2 to 56.9 ps), the slack (225 to 232 ps) and the
faults (none) hardly moved, and without mismatch the spacing was 1.3%.

The ring is two chains of half elements (p0, n1, p2 and so on, and n0, p1,
n2), which only the sync latches join. A slow half delays its own chain
against the other, and the latches pull the chains back into step over
several elements, so one error leaves spacings that alternate long and short
and decay by about 0.75 per element. The devices were ranked in a copy of
the ring bench (tt, schematic, 30 ns Arm and 7 ns Run) in which one device
of element 8 at a time had a DC source in series with its gate of three times
its threshold sigma. The sigma follows the kit's matching constants
(3.356 mV um for the NMOS with its short-channel factors, 5.856 mV um for the
PMOS). A device's share is the sum of squares of the change it makes to
every adjacent step, per sigma, over the sum for all 40 devices of the
element and its latch. The devices above 1% were:

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Sigma of Vt (mV)
     - Share (%)
   * - xn_in
     - 1.65/0.15
     - 13.1
     - 45.4
   * - xp_in
     - 3.3/0.15
     - 8.3
     - 39.3
   * - xp_keep
     - 0.42/0.5
     - 16.1
     - 3.1
   * - xsync_n
     - 0.42/0.15
     - 55.4
     - 3.0
   * - xp_outn
     - 1.0/0.15
     - 20.4
     - 2.3
   * - xsync_p
     - 0.42/0.15
     - 23.3
     - 2.1
   * - xp_head
     - 6.6/0.15
     - 5.9
     - 1.3

The other 33 devices share 3.6%. Together they predict a sigma of 4.1 ps
(7.2% of the LSB) for one adjacent step, which puts the largest of 16 steps
near the 16% that the samples showed. The first revolution adds the start
skew of element 0. In the same bench on intermediate sizes, a one-sigma
offset (35 mV) on the 0.6/0.15 um n start device moved the first-revolution
figure by 9 points.

The inputs were given more area and the devices around them were resized to
keep tp, t_pre and t_en:

.. list-table::
   :header-rows: 1

   * - Devices
     - Were (um)
     - Are (um)
     - Reason
   * - xn_in, xp_in
     - 1.65, 3.3
     - 2.2, 4.4
     - Sigma of Vt 10.4 and 7.2 mV (were 13.1 and 8.3)
   * - xn_foot, xp_head
     - 3.3, 6.6
     - 2.2, 4.4
     - Equal to the inputs ("Ring power against LSB")
   * - xsync_n, xsync_p
     - 0.42
     - 0.64
     - Holds the pull-in rate against the stronger inputs
   * - xn_keep, xp_keep
     - 0.42/0.5
     - 0.42/1.0
     - Sigma of the p keeper 9.6 mV (was 16.1), and a weaker fight with the
       evaluation
   * - xn_pre, xp_pre
     - 2.0, 1.3
     - 2.5, 1.6
     - Precharge against the wider sync pair
   * - xpre_n_n2, xpre_p_p2
     - 0.65, 0.84
     - 1.0, 1.4
     - Shorter t_pre, so the slack stays above 4 tp
   * - xn_start, xn_dummy
     - 0.6/0.15
     - 1.1/0.3
     - Sigma of Vt 9.8 mV (was 35), with both halves of element 0 firing
       together at tt

On the final sizes the same bench predicts 2.7 ps (4.7% of the LSB) for one
adjacent step from the seven devices of the table, against 4.0 ps (7.1%)
before. The inputs still hold 90% of it and the sync pair 6%, and the chains
pull in by about 0.72 per element. A sync pair of
0.84 um pulls them in by 0.65 per element. On intermediate sizes with the
earlier precharge gating it gave a spacing of 7.3 to 11.5% and a first
revolution of 5.9 to 9.8% under the same five samples, at 59.2 ps and
5.99 mW, and 0.64 um was kept for the LSB and the power.

The ring bench at tt under the five samples (the command above, schematic)
now gives:

.. list-table::
   :header-rows: 1

   * - Sample
     - Spacing (%)
     - First revolution (%)
     - LSB (ps)
     - Slack (ps)
     - Power (mW)
   * - 1
     - 11.0
     - 12.9
     - 58.8
     - 247
     - 5.94
   * - 2
     - 12.8
     - 12.0
     - 59.0
     - 250
     - 5.92
   * - 3
     - 9.6
     - 12.3
     - 58.4
     - 247
     - 5.99
   * - 4
     - 8.7
     - 8.7
     - 58.6
     - 250
     - 5.95
   * - 5
     - 8.1
     - 8.1
     - 58.5
     - 248
     - 5.98

No sample has a fault. The project rows mismatch_faults, mismatch_slack and
mismatch_spacing hold these five samples. At the five corners without
mismatch (``signoff sim signoff/snipt.toml ring --corner tt,ss,ff,sf,fs
--samples 0``, schematic) the ring bench gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - LSB (ps)
     - Faults
     - Slack (ps)
     - Slack (tp)
     - Spacing (%)
     - First revolution (%)
     - Power (mW)
   * - tt
     - 58.7
     - 0
     - 251
     - 4.27
     - 0.8
     - 8.5
     - 5.95
   * - ss
     - 95.1
     - 0
     - 444
     - 4.67
     - 4.0
     - 31.8
     - 2.90
   * - ff
     - 42.8
     - 0
     - 168
     - 3.93
     - 0.8
     - 8.5
     - 10.28
   * - sf
     - 61.2
     - 0
     - 271
     - 4.43
     - 1.6
     - 17.4
     - 5.65
   * - fs
     - 57.3
     - 0
     - 236
     - 4.12
     - 1.0
     - 13.5
     - 6.14

The first revolution improved at tt, ff, sf and fs (from 14, 16, 23 and 48%)
but grew at ss (from 13%). The right start skew follows half the difference
of the n and p half delays, which changes sign between the skewed corners. In
the sensitivity bench an n start device of 0.9/0.3 um brought ss to 16% but
raised tt to 27% and fs to 43%, so 1.1/0.3 um was kept. The whole bench
(``signoff sim signoff/snipt.toml whole --corner tt,ss``, schematic) gives an
interval error of 0.80 LSB at tt and 0.20 LSB at ss, and no late edge loses
a capture.

12. Ring power against LSB
==========================

The ring bench drew 6.13 mW at tt on the schematic (CI sign-off run), against
7.0 mW for the extracted ring, which keeps the logic clocked during a reading
under the 8 mW power row. Extraction adds wire to every net and the matching
fix above adds gate area, so 0.87 mW of margin was too little.

One element fires every LSB, so the ring's power is the energy of one firing
over the LSB: 346 fJ at 56.5 ps in the first cut. Over 45 sizings tried in
the sensitivity bench of "Spacing set by element mismatch" that energy stayed
between 333 and 391 fJ while the LSB ranged from 44 to 76 ps. Every change
that makes the ring faster therefore raises the power nearly in proportion,
and at 350 fJ a firing the power meets 6.0 mW only at an LSB of 58 ps or
more. The single changes from the first cut below show the trade (sensitivity
bench, tt, schematic, no mismatch):

.. list-table::
   :header-rows: 1

   * - Change from the first cut
     - LSB (ps)
     - Power (mW)
     - Energy a firing (fJ)
     - Slack (tp)
   * - None
     - 56.5
     - 6.13
     - 346
     - 4.09
   * - Inputs doubled (3.3 and 6.6 um)
     - 43.9
     - 8.92
     - 391
     - 2.09
   * - Head and foot halved to the inputs (1.65 and 3.3 um)
     - 75.9
     - 4.39
     - 333
     - 5.27
   * - Output inverters 1.5/0.75 um
     - 53.5
     - 6.32
     - 338
     - 3.23
   * - Sync pair 0.84 um
     - 57.5
     - 6.32
     - 363
     - 4.05
   * - All final sizes
     - 58.7
     - 5.94
     - 349
     - 4.27

The supply of element 8 was split by the PMOS that charges each net, with a
zero-volt source in each source lead (same bench). Per firing, the first cut
spent 37 fJ on en_p and 22 fJ on en_n, which drive only the head and the
foot, against 64 fJ on out_n and 61 fJ on out_p. Head and foot twice the
inputs buy little speed for that energy, and the output inverters, which were
raised for the slack ("Self-charge slack of 1.8 tp"), are still needed for it:
at 1.5/0.75 um t_pre + t_en grew by 32 ps.

The head and foot are now equal to the inputs (2.2/4.4 um, were 3.3/6.6 um)
and the enable gating that drives them is halved (series pairs of 1.0 and
0.65 um, were 2.0 and 1.3 um). Halving the enable gating cost 7 ps of slack,
which the wider precharge gating (xpre_n_n2, xpre_p_p2) won back. The output
inverters stay at 2.0/1.0 um.
Per firing, en_p now takes 23 fJ and en_n 14 fJ, and the 23 fJ saved pays for
the wider inputs and sync pair (out_n 78 fJ, out_p 64 fJ). The ring bench at
tt (schematic, the corner run of "Spacing set by element mismatch") draws
5.95 mW at an LSB of 58.7 ps, which meets the 60 ps of lsb_fine on the
schematic with 1.3 ps to spare.

With the wire estimates of ring16.sp doubled on the link and feedback nets
(2 to 4 fF on the 32 link nets and 5 to 10 fF on the 32 feedback nets,
224 fF in all; the tt deck of the ring bench with only those capacitors
changed, schematic) the ring bench gives:

.. list-table::
   :header-rows: 1

   * - Wire
     - LSB (ps)
     - Slack (tp)
     - Power (mW)
   * - Estimates of ring16.sp
     - 58.7
     - 4.27
     - 5.95
   * - Link and feedback doubled
     - 65.1
     - 4.05
     - 6.10

Added link and feedback wire costs 0.66 uW per fF, because the ring slows as
its energy a firing grows. The 1.05 mW left under 7.0 mW covers about
1.6 pF of it, so the extracted ring will meet the power budget. The LSB grows
by 0.029 ps per fF and reaches 60 ps after about 45 fF, so lsb_fine is the
row that extraction threatens, not the power.

13. Readings ended in the first revolution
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

14. Extracted ring twice as slow as its schematic
=================================================

The first drawing of the element placed every PMOS in one row and every NMOS
in another, with a routing channel between them in which each net was a
track across the cell, and the sync latch stood in a slice of its own beside
the element. The ring passed DRC and LVS, but the ring bench on the extracted
ring (``signoff sim`` at tt with ring16 listed by its layout) gave an LSB of
124 ps against 49 ps for the same schematic without wire estimates, and one
start-up fault each at sf and fs. Removing groups of parasitic capacitors
from the extracted netlist put nearly all of the loss on the dynamic nodes:
with the wire of out_n and out_p removed the LSB was 53.8 ps, and each fF on
them cost about 4.6 ps. They carried 14.3 and 17.6 fF of wire, from the
channel tracks, the 16 um run to the latch and 3.6 fF of coupling between
out_n and out_p, which counts twice because the two switch in opposite
directions. The schematic's estimate had been 2 fF.

The element is now drawn as two half-rows that share the n-well. Each half
is laid out like a domino gate in a standard cell: the precharge device and
keeper over the evaluation stack with the out drains at one x, the output
inverter on one poly, and the NOR or NAND gates beside it, with local wiring
on li1. The latch cell sits over the end of the slice with one part beside
each out drain, and the slice pitch fell from 20.75 to 10.72 um. The out nets
now carry 5.8 to 7.2 fF of wire and 0.32 fF of coupling, and the ring bench
on the extracted ring gives 73.1 ps and 6.26 mW at tt with no fault at any
corner (``signoff sim signoff/snipt.toml ring --corner tt,ss,ff,sf,fs
--samples 0``). The stretch row lsb_fine (60 ps) is missed by 13 ps. With the
out-net wire taken out of the extracted netlist the ring-alone bench gives
50.3 ps, so closing that gap needs a floorplan with the latch built into the
out drains and lower half-rows, not more tuning of this one.

15. Failures met while drawing the ring core
============================================

Each failure below was found by the kit's KLayout deck, Magic's rules or LVS
(``signoff run signoff/CELL.toml --only drc,lvs``) and is mended in
layout/draw_core.py.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure
     - Cause and fix
   * - met2 notch on a channel track
     - Two via pads on one track 120 nm apart. Pads closer than 670 nm are
       bridged.
   * - licon.7 and diff/tap.10 at the cell sides
     - Taps reached the cell edge. Taps are inset 0.2 um, contacts 0.12 um
       inside the tap, and taps end 200 nm inside the slice.
   * - Stubs of two channels met in the latch (met1.2)
     - Channels one track pitch apart. They are now 0.48 um apart.
   * - Stack gate poly short of its pad (poly spacing, open gate)
     - The endcap stopped the poly. Contacted gates now run into the pad row.
   * - Open pre_n and pre_p in LVS
     - The chain placer left the precharge gate far from its drain. A
       pull-back step keeps paired gates together.
   * - vss of the upper half-row reached only through the substrate
     - LVS saw two grounds. Each cell draws a met3 vss strap.
   * - met3 below minimum area at via stacks, met2 notches at via2 pads
     - Cells draw only the met2 jog and pad; the ring draws via2, and every
       stack carries a minimum-area met3 pad.
   * - Tap contacts overlapping where slices abut mirrored
     - Contacts sit on a grid symmetric about the slice centre, on a 10 nm
       slice width.
   * - precharge shorted to precharge_b, enable to static_b
     - Bus trunk stacks landed on met3 drops. Trunks keep clear of them, at
       a 1.1 um pitch that also clears the via4 pads.
   * - Contacts of cross-gate pads open in LVS
     - The pads beside the vdd rail had no nitride poly cut. An npc box is
       drawn over them.
   * - Open en_n after the resize of the element
     - xn_pre no longer fitted one finger and the NOR outputs fell short of
       their met1 tracks. The rows are deeper, stack fingers are set, and
       li1 reaches the tracks.
   * - The i+6 planted fault shorted feedback into the rows
     - It needs 22 band tracks. A channel opens between the rows when more
       than six are needed.
   * - Feedback padding ran 10 um outside the ring
     - Padding goes forward only to the power straps and the rest backward.

16. Freeze margin lost on the drawn ring
========================================

The Stop path was set on the schematic to freeze the ring 5 to 8 tp after the
end of its first revolution ("Readings ended in the first revolution"). The
drawn ring runs about a quarter slower than its schematic, while the
run-enable chain of the input buffer is not drawn and kept its delay, so on
the extracted ring the margin fell to 1.43 tp at tt, 0.22 tp at ss and 0.30 tp
at sf (``signoff sim signoff/snipt.toml ring --corner tt,ss,ff,sf,fs
--samples 0``). Four more stacked stages of the same kind (seventeen in all)
bring it to 6.3 (tt), 4.9 (ss), 7.1 (ff), 4.9 (sf) and 8.2 tp (fs) in the
same run on the extracted ring, and 6.2 to 6.7 tp over the five mismatch
samples at tt. The planted fault that taps the chain after its third stage
now cuts about 20 tp.

17. A repeated time point in the ring bench at ff
=================================================

The first ring bench on the extracted ring at ff stopped with "time does not
increase at 1.001e-05 s". ngspice had placed two time points a few
femtoseconds apart at a breakpoint of the reference, and with nine digits
wrdata printed both as 1.001000000e-05 with different values, which the
reader rightly refuses. The bench now writes twelve digits.

18. Block benches held to 1 ps steps
====================================

The ring-alone bench took 13,556 time points and over five minutes a corner
on the extracted ring, because its ``.tran 1p 13.5n`` makes ngspice take
1 ps as the largest step as well. With ``.tran 100p 13.5n 0 100p`` the step
follows the truncation error at trtol = 1, as in the ring bench, and the run
takes 767 points and 41 s at tt. The LSB moved from 72.94 to 73.15 ps and the
bus delays and skews by under 1.3 ps. The chain and latch benches got the same
change (the element delay moved by 0.5%, the latch level not at all).

19. Links of the drawn ring not matched in layers
=================================================

Every link and every feedback link was to have the same length and layers.
The lengths are within 10% (links 16.16 um, turns 17.05 to 17.70 um, feedback
42.9 to 46.9 um, as ``make layout`` prints them), but the layers are not the
same. The two row-end turns (p7 and n15) climb two half-rows and cross the
other lane's met2 on a 0.70 um met3 hop that the straight links do not have.
The feedback links reach from row to row or along a row on met3 drops and met4
tracks, so their met3 share runs from 6.0 to 22.7 um and their met4 share from
20.1 to 38.6 um.

The extracted ring shows a systematic spacing pattern. In the ring bench at tt
of the CI run on commit 460e5cf, the mean delay into each element over the
revolutions after the first is 76.9 ps for element 7 and 77.0 ps for element
15 against a mean of 73.15 ps. The other elements of row A alternate between
69.7 to 71.2 ps (even) and 74.2 to 75.9 ps (odd), and the rest of row B lies
within 71.6 to 73.9 ps. Elements 7 and 15 drive both the turns and the divider
taps, and their out nets carry 0.94 and 1.10 fF of coupling between out_n and
out_p against 0.32 fF in every other element (``signoff extract
signoff/ring16.toml ring16`` on the same commit), so that run does not tell
the turns and the taps apart. The cause of the row A alternation was not
found. The spacing row is still met (13.2% at sf in the same run).

A redraw with both turns on one pattern was begun and stopped before it passed
LVS, so it is not part of the design. The fix still open is a floorplan in
which the turns cross no other lane and every feedback link takes the same
drops and tracks, with its length made up on one layer. The item stands in the
pending list as layout_link_matching.

20. The co-simulation found a top module without ports
======================================================

With the kit's clock-gate cell in the RTL, the Icarus image for d_cosim was
compiled with the kit's functional cell models, and every cell of that
library became a root module. The whole bench then stopped at its first
time point with "Top module has no ports!" and an assertion in vpi_scan,
because the d_cosim shim took one of those roots for the logic. The image is
now compiled with ``-s snipt_cosim``, so the wrapper is the only root.

21. A calibration request left unknown
======================================

The logic bench's reset scenario holds every input that reset does not define
at X through reset and for four reference cycles after it. The sequencer's
calibration request was written as ``(request AND NOT begin) OR rise``, so an
unknown rise of the calibrate pin kept the request unknown for good. The
clock gate's enable and the calibration accept then stayed unknown, no
division followed N50, and ready rose with calibrated low and lsb_q zero,
while every output bit was known. The request is now written in priority
form (a rise sets it, otherwise the start of a calibration clears it), which
is the same logic for known inputs, and the scenario passes
(``signoff sim signoff/snipt.toml logic``).

22. The second whole-bench reading ended after the run
======================================================

Waiting for the division before ready and the second Read cycle moved the
whole bench's first reading by 525 ns and its second by 325 ns. The second
reading's result then came at 2662.6 ns, after the run's end at 2650 ns, and
the post script found one reading where two are needed. The run now ends at
2675 ns, and the deck's timeline comment gives the sequencer's times. The
1 us range bench, made from the same deck without the late-edge measures,
first stopped with "no simulations run", because ngspice in batch mode runs
nothing when the only measure is a parameter; it now also measures the time
its second reading becomes valid.

23. Power bench too slow for CI
===============================

The first power bench measured three reference cycles of a pin reading's Run,
after reset and calibration, with the Run-time logic (245 kit cells, about
4,600 transistors) beside the extracted core. It had not finished after 30
minutes at tt. Two cut-down runs of the same deck in plain ngspice with
``acct``, ended at 30 ns and at 230 ns, showed why: setting up the circuit
took about 6 minutes, and through N0's short Run each time point cost about
60 ms, so every nanosecond of a running ring (about 270 time points) cost
about 16 s. The ring runs about 3 ns in N0, 50 ns in N50 and at least
70 ns in a pin reading. The bench now takes the power over the two whole
reference cycles of the N50 reading's Run, which the sequencer reaches from
reset on its own, and ends 3 ns after them; at tt it took 10.5 minutes under
``signoff sim``. Its first window opened at 512.8 ns, before ``started`` had
risen (512.9 ns at tt), and snipt.power refused the run as it should; the
window now opens at 513.2 ns and closes at 563.2 ns, before the freeze at
564.6 ns.

24. Model agreement lost to wire taken to ground
================================================

The first element bench loaded each link and feedback net with the ring's
extracted wire as a capacitance to ground, and the model ran 1.8 to 3.0%
faster than the extracted ring. The extracted ring holds part of that wire as
coupling between link and feedback nets, and the two row-end turns carry
0.6 fF more between the halves of their element, which is why elements 7 and
15 run slower. The element bench now keeps those couplings as couplings, and
the model agrees within 0.7 to 2.0% at the five corners
(``signoff sim signoff/snipt.toml model``).

25. A one-sided slip hidden by the sync latch
=============================================

The model's planted fault was first a narrow n-half input device in the
initial element. The sync latch pulls the slow half along with the fast one,
so element 0 slowed by too little, and the DNL stayed at 0.28 to 0.375 LSB
against the 0.5 LSB row. Longer gate lengths broke the drawing (an LVS short
and a met2 spacing error in draw_core.py). The planted slip is now the p-half
ring input at two minimum fingers (0.84 um against 4.4 um), which slows
element 0 to about 113 ps against a 74 ps mean at tt and moves the DNL to
0.50 to 0.63 LSB.

26. Counter slack lost to a ripple chain
========================================

In the stock flow's default synthesis, Yosys's early abc pass flattened the
counter's carry tree before the kit's half adders were extracted, and the
ten half adders that resulted missed 3.8 ns by 0.44 ns at the slow corner.
The flow now synthesises with ``SYNTH_ARGS = -noabc``, and the counter
closes with 1.14 ns of setup slack at the slow corner.
