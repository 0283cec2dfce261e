=============================
SNIPT design review findings
=============================

1. Findings
===========

The plan was reviewed before design by readers who had only the specification
and the plan. Each finding below was shown with a failing case and is fixed in
the design. The figures in the failing cases are the reviewers' hand
estimates, not simulation results. The last column names the test or run that
covers the finding, or says that the covering test is still to come (it then
stands in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The enable bus falls while element 15 is half evaluated; the tap and
       the sync latch disagree and the code is 16 LSB off in about 1% of
       readings.
     - Serious
     - Half-revolution toggle on element 7 (q_half) and a parity correction
       of C in the decoder; divider bits latch one cycle after static.
     - Decoder vectors with both parity outcomes near element 15 in the
       logic smoke test. Logic bench (CI run of section 4): Stops with the
       wavefront at 13, 14, 15, 0, 1 and 2, and with the model's divider and
       latch set apart so that each disagrees with the other in both
       directions, every code equal to the true firing count; the planted
       wrong-sign correction (parity_sign) fails six cases. No ring run on
       transistors with the Stop stepped across element 15 is in the
       project.
   * - R2
     - Windows registered on the rising edge give a runt or a second edge, so
       element 0 is refired and the ring carries two wavefronts.
     - Serious
     - Windows launched on the falling reference edge; identical Start and
       Stop flip-flops with arm as data, cleared in Precharge.
     - Ring bench (a second Start edge during Run, zero faults); whole bench
       N50 at every corner; input buffer block bench (edges after arm falls).
       Logic bench cases of second Start and Stop edges in Run, Static and
       Read (CI run of section 4).
   * - R3
     - A shot with no echo leaves the sequencer in Run for ever.
     - Serious
     - Timeout after 160 reference cycles drops arm and flags overrange;
       counter carry sets it too.
     - Logic smoke test (no Stop). Logic bench case no_stop_timeout: arm
       falls 160 cycles into Run and the reading carries overrange (CI run
       of section 5).
   * - R4
     - At ff, 1.98 V, 85 C a precharged node leaks past threshold in about
       400 ns and the ring fires before Start.
     - Serious
     - Weak keepers on out_n and out_p; the divider stays cleared until
       Start is seen.
     - Ring bench, 10 us Arm before Start at every corner.
   * - R5
     - Quantisation, INL of two codes and calibration error add to 4 LSB,
       above the 3 LSB row.
     - Serious
     - Ring designed for INL of 0.5 LSB; budget closes at 2.8 LSB.
     - Whole bench at every corner (interval_error). Model INL 0.031 to
       0.094 LSB over ten mismatch samples at tt (CI run of section 4).
   * - R6
     - Nothing drove the calibration select, so calibration never ended.
     - Serious
     - The sequencer's calibrating output drives the select; the pin is an
       edge request.
     - Whole bench, calibration with calibrate held low.
   * - R7
     - A full model run per Stop time takes hours for the code-density test.
     - Serious
     - One model run per sample, codes derived from its firing record.
     - The model bench records one run of 1.1 us per sample and decodes
       every Stop time from it; its fifteen runs (five corners, ten samples)
       took 6.5 CPU minutes in the CI run of section 4.
   * - R8
     - The ring power was under-budgeted at 1.2 GHz.
     - Serious
     - Quiet NAND readout gates, tp of 55 ps, budget net by net.
     - Ring bench power at tt (core supply, ring, divider, input buffer and
       bus drivers).
   * - R9
     - The whole bench needed 1.5 us, not 600 ns.
     - Minor
     - Small step only while the ring runs, set by the truncation error at
       trtol = 1 rather than by a maximum step (SNIPT design notes, "Benches
       too slow for the stock ngspice").
     - The whole bench runs 2.675 us, because calibration ends with the
       division and the second pin reading waits until the first is scaled.
       On the extracted ring it took 40.4 CPU minutes over the five corners
       in the CI run of section 4 (764 to 968 s a corner for the shorter
       bench in the CI run of section 3); on the schematic it took 271 s at
       tt on the stock build of ngspice 45 (SNIPT design notes, "Benches too
       slow for the stock ngspice").
   * - R10
     - Model delays taken from the ring reproduce its LSB by construction.
     - Minor
     - Element bench of four elements feeds the model.
     - model_agreement 0.7 to 2.0% at the five corners, the model's delays
       from the element bench and the comparison with the extracted ring
       (CI run of section 4). The planted slip is initial_ring_input_slip
       (T2).
   * - R11
     - The power row left out the counter.
     - Minor
     - Synthesised counter on transistors in the ring bench.
     - The power bench holds the counter, the sequencer, the clock gate and
       the input registers on transistors beside the extracted core: 6.30 mW
       at tt (CI run of section 4).
   * - R12
     - A Start across the Precharge to Arm edge gives a short reading.
     - Minor
     - The Start flip-flop takes arm as data, so such a Start is missed.
     - Logic bench case start_before_arm: the Start is missed and the
       reading behaves as one with no Start (CI run of section 4).

2. Second review
================

A second reading of the plan and the specification raised two more cases,
again without simulation. Both held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A second Start edge in Static, after arm has fallen and before hold
       rises, clocks arm = 0 into the Start flip-flop; started falls, the
       divider clears and the reading is short by several revolutions with
       no flag.
     - Serious
     - Both capture flip-flops take arm OR their own output as data, so only
       Precharge clears them (SNIPT design notes, "A late edge cleared a
       capture").
     - Input buffer block bench (edges after arm falls; both captures still
       high at all five corners in ``make blocks`` on the session build).
       Whole bench at every corner: a second Start and Stop edge in
       Static and again in Read, rows late_edges (captures lost) and
       late_edge_phases (each edge in the phase it aims at), with the first
       reading inside interval_error. Logic bench cases second_edges_in_static
       and second_edges_in_read (CI run of section 4).
   * - S2
     - The power row leaves out the reference-clock logic (sequencer,
       decoder, scaler, serial divider), which runs while measuring, so a
       ring at 7.8 mW would pass while SNIPT draws more than 8 mW.
     - Serious
     - Budget line for the logic and the counter; their routed power during
       Run at typical is to be added to the ring bench figure.
     - The datapath is clock-gated in Run (T4), and the power bench holds the
       logic that moves in Run on transistors: 6.30 mW in all at tt, of which
       0.06 mW is the logic without wire. The stock flow's routed logic
       draws 0.51 mW in a gate-level reading, which with the core's 6.24 mW
       gives about 6.75 mW (CI run of section 4).

3. Second round, after the first transistor cut
===============================================

A reader who had the specification, the plan, the tool notes and the landed
project hunted for faults between them. Each finding below was checked
against signoff's help and the landed benches before it was fixed. "The CI
run" below is one ``.ci/run`` on a clean clone of commit af103a7 with an
empty HOME, held to two cores of the design machine with ``taskset -c 0,1``,
with the ngspice 45 on its PATH; it passed in 3457 s. In that run the ring
and whole benches simulate ring16 extracted from its drawing (C only); the
input buffer, divider and bus drivers, which are not drawn, are schematics,
and signoff's table labels the rows "on the schematic" for that reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With ring16 drawn, a feedback fault that patches only ring16.sp leaves
       the drawn ring at k = 3 (or voids the run in LVS), so the fault check
       reads no faults.
     - Serious
     - The feedback-from-i+6 fault patches ring16.sp and draw_core.py
       together with ``build = "make layout"``. A second fault draws one
       feedback link to the wrong element in draw_core.py alone.
     - CI run: feedback_from_i6 caught by startup_faults, 31 to 33 faults
       over the five corners (33 at tt); feedback_link_misdrawn caught by
       LVS in ``signoff run signoff/ring16.toml``.
   * - T2
     - Elements 1 to 15 are one cell, so a half-width device slows all of
       them alike and cannot move the model's DNL.
     - Serious
     - The model's element bench is an open chain of nora_initial and 15
       nora_element; the planted slip goes into nora_initial's evaluation
       path, schematic and drawing together, aimed at the dnl row.
     - CI run of section 4: initial_ring_input_slip (the p-half ring input
       of nora_initial at 0.84 um against 4.4 um, deck and drawing, LVS
       matching) is caught by dnl, 0.50 to 0.56 LSB over the ten samples
       against 0.031 to 0.063 LSB without it.
   * - T3
     - The spacing row averaged each link over all revolutions, so the
       first revolution's 22.6% (sf) and 48.7% (fs) read as 1.9% and 3.3%.
     - Serious
     - spacing_mismatch_pct is the worst adjacent pair of any one
       revolution in which a reading can end, the first included, and the
       ring bench also prints the first revolution alone. The Stop path
       freezes the ring no earlier than the end of the first revolution at
       every corner (project row freeze_margin), so N0 lies past it.
     - CI run, extracted ring: spacing_mismatch 13.2% (sf) and 7.7% (fs);
       freeze_margin 380 to 591 ps over the five corners; mismatch_spacing
       8.4 to 13.2% under 5 fixed-seed samples at tt; the planted
       short_stop_path fault caught by freeze_margin (-1288 to -514 ps).
       ``make crossings``: spacing 7.8 to 15.5% over its ten points
       (doc/crossings.rst).
   * - T4
     - 6.3 mW for the ring and 1.63 mW of unrouted logic leave nothing for
       routing, and a Liberty estimate is not a transistor figure.
     - Serious
     - Only the counter and the sequencer are to be clocked during Run; the
       power row reads a power bench with the extracted core and that logic
       on transistors; the extracted ring bench is designed for at most
       7.0 mW at tt.
     - CI run: ring_power (project stretch row, at most 7.0 mW) 6.26 mW at
       tt, extracted. CI run of section 4: the power row reads the power
       bench, 6.30 mW at tt; the logic bench's datapath_quiet_in_run case
       finds no edge of the gated clock in Run.
   * - T5
     - Extraction, mismatch rows and four more configurations would take CI
       past 75 minutes on two cores.
     - Serious
     - The extracted benches were timed before they landed; benches step by
       the truncation error; the budget is 75 minutes on two cores.
     - CI run: 3457 s (57.6 minutes) on two cores. CI run of section 4, with
       the model, logic, flow and power benches: 2890 s (48.2 minutes) on
       two cores. Each bench's CPU minutes are in the README.
   * - T6
     - A drawn block loses its wire estimates, so the LSB before extraction
       is the bare schematic.
     - Minor
     - The README gives the schematic and the extracted LSB at every corner,
       each from one named run, and keeps the figure with wire estimates
       from its named run.
     - README, "Results": ``signoff sim signoff/snipt.toml ring --schematic``
       at five corners, the CI run (extracted), and the run with wire
       estimates at commit 8c28ca6.
   * - T7
     - SNIPT has no kit resistor or capacitor, so ss with resistors and
       capacitors low equals ss unless the extraction follows the corner.
     - Minor
     - The passive crossings run on the extracted ring; where they equal
       the plain corner they are recorded as not applicable.
     - ``make crossings`` (doc/crossings.rst, "Passive crossings"): ring and
       ring-alone benches at ss_rc_low and ff_rc_high equal ss and ff in
       every figure, with and without mismatch samples; not applicable.
   * - T8
     - The model's start skew had no source.
     - Minor
     - T2's chain, whose element 0 is fired by the real one-shot.
     - The model bench's one-shot run of nora_initial gives element 0's
       start skew at each corner and sample (CI run of section 4).
   * - T9
     - The flow bench could not read the logic bench's activity.
     - Minor
     - The flow's routed power is a reported cross-check whose activity the
       flow makes itself; the gated figure is the power bench's.
     - The flow bench runs its own gate-level reading for activity and
       reports routed_logic_power, 0.51 mW at tt (CI run of section 4).
   * - T10
     - nora_initial and sync_latch were drawn but had no configuration.
     - Minor
     - nora_element, nora_initial, sync_latch and ring16 each have a
       configuration of kind analog with DRC, LVS, C-only extraction, the
       five corners and one row on the block alone.
     - CI run: all four end SIGNOFF PASS. Extracted, tt to fs: element
       delay 41.5 to 95.9 ps, initial element 39.7 to 90.4 ps, latch hold
       98.1 to 98.8%, ring-alone LSB 53.7 to 120.6 ps.

4. Third round, before the model, logic, flow and power work
==============================================================

A reader who had the specification, the plan, the tool notes, the landed
project with its drawn ring and the draft of the next work hunted for faults
between them. Each finding below was checked against the landed netlists,
RTL and figures before it was fixed; the figures in the failing cases are
the reader's estimates. "The CI run" in this section is one
``.ci/run`` on a clean clone of commit 8be444c with an empty HOME and
CI=true, held to two cores with ``taskset -c 0,1``; it passed in 2890 s with
every configuration SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - An open chain fired by the start devices measures the first wavefront
       only, whose spacing is 12 to 48%; a slip in the ring-input devices
       moves nothing, and the last elements get no precharge or enable time.
     - Serious
     - The element bench fires its chain from a predecessor loaded as
       element 15, with Start held off, and six trailing loaded elements;
       element 0's start skew alone comes from a one-shot run. The model's
       fault is a slip in nora_initial's ring-input devices.
     - CI run: model.dnl_lsb 0.031 to 0.063 LSB over ten samples, and 0.50
       to 0.56 LSB with initial_ring_input_slip, which is caught.
   * - U2
     - The taps of elements 7 and 15, q0 and q_half toggle every revolution
       into the decoder's logic, about 1.4 mW that a power bench holding
       only clocked cells would miss.
     - Serious
     - Those inputs enter the logic through registers loaded in the first
       Read cycle (snipt_run_logic), and the power bench holds every cell of
       the Run-time logic.
     - CI run: logic bench case datapath_quiet_in_run (no edge of the gated
       clock in Run, input registers unchanged); power 6.30 mW at tt.
   * - U3
     - Finishing the division before ready moves ready past the whole
       bench's first reading, so its edges fall in Precharge.
     - Serious
     - The same commit re-timed benches/whole.sp: first Start at 1319.8 ns,
       late edges at 1445 and 1470 ns, end at 2675 ns (SNIPT design notes,
       "The second whole-bench reading ended after the run").
     - CI run: function_typical, interval_error, offset, late_edges and
       late_edge_phases measured and met at every corner.
   * - U4
     - Loading the chain with the ring's whole net capacitance counts the
       cells' own capacitance twice and slows the model by 20%.
     - Minor
     - Each link and feedback net of the chain carries the ring's extracted
       wire at that position less what the extracted cells hold, with the
       couplings kept as couplings (SNIPT design notes, "Model agreement lost
       to wire taken to ground").
     - CI run: model_agreement 0.69 to 1.95% at the five corners.
   * - U5
     - The error across the range was understated: one code in N50 - N0 is
       0.15% of gain, 20 LSB at 1 us, and up to 40 LSB with the INL at N0 and
       N50.
     - Minor
     - The datasheet gives the bound from the calibration arithmetic, the
       model's worst error up to 1 us, and one transistor reading of 1 us.
     - CI run: model.range_error_lsb 3.4 to 16.8 LSB over the five corners.
       ``make range``: the 1 us reading is 9.6 LSB off at tt (datasheet,
       "Error across the range").

