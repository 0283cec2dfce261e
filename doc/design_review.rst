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
       logic smoke test. Logic bench cases with each parity outcome and a
       ring run with Stop on element 15: pending.
   * - R2
     - Windows registered on the rising edge give a runt or a second edge, so
       element 0 is refired and the ring carries two wavefronts.
     - Serious
     - Windows launched on the falling reference edge; identical Start and
       Stop flip-flops with arm as data, cleared in Precharge.
     - Ring bench (a second Start edge during Run, zero faults); whole bench
       N50 at every corner; input buffer block bench (edges after arm falls).
       Logic bench case of a second Start: pending.
   * - R3
     - A shot with no echo leaves the sequencer in Run for ever.
     - Serious
     - Timeout after 160 reference cycles drops arm and flags overrange;
       counter carry sets it too.
     - Logic smoke test (no Stop). Logic bench case: pending.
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
     - Whole bench at every corner (interval_error). Model INL: pending.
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
     - Model bench time in the CI log: pending.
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
     - The whole bench runs 2.35 us, because the second pin reading waits
       until the first is scaled. On the extracted ring it took 764 to 968 s
       a corner in the CI run of section 3 (two cores, 71 CPU minutes over
       the five corners); on the schematic it took 271 s at tt on the stock
       build of ngspice 45 (SNIPT design notes, "Benches too slow for the
       stock ngspice").
   * - R10
     - Model delays taken from the ring reproduce its LSB by construction.
     - Minor
     - Element bench of four elements feeds the model.
     - model_agreement and the planted half-width element: pending.
   * - R11
     - The power row left out the counter.
     - Minor
     - Synthesised counter on transistors in the ring bench.
     - Pending until the flow exists.
   * - R12
     - A Start across the Precharge to Arm edge gives a short reading.
     - Minor
     - The Start flip-flop takes arm as data, so such a Start is missed.
     - Logic bench case of a Start just before Arm: pending.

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
       reading inside interval_error. Logic bench cases: pending.
   * - S2
     - The power row leaves out the reference-clock logic (sequencer,
       decoder, scaler, serial divider), which runs while measuring, so a
       ring at 7.8 mW would pass while SNIPT draws more than 8 mW.
     - Serious
     - Budget line for the logic and the counter; their routed power during
       Run at typical is to be added to the ring bench figure.
     - Pending (logic_power) until the flow exists. A Yosys netlist of the
       logic on the kit's cells, unrouted, draws 1.40 to 1.63 mW at tt in
       OpenSTA (report_power, 40 MHz reference, 138 MHz counter clock, 0.1
       to 0.2 activity; an estimate), so the ring's 6.26 mW (ring bench, tt,
       extracted ring, CI run of section 3) becomes about 7.7 to 7.9 mW,
       close to the 8 mW limit.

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
     - Pending: fault_initial_slip and the model bench (model_bench,
       snipt:spec:dnl) come with the behavioural model.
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
       tt, extracted. The power bench and the clock gating are pending
       (snipt:spec:power, logic_power).
   * - T5
     - Extraction, mismatch rows and four more configurations would take CI
       past 75 minutes on two cores.
     - Serious
     - The extracted benches were timed before they landed; benches step by
       the truncation error; the budget is 75 minutes on two cores.
     - CI run: 3457 s (57.6 minutes) on two cores. Each bench's CPU minutes
       are in the README.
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
     - Pending with the model bench (model_bench).
   * - T9
     - The flow bench could not read the logic bench's activity.
     - Minor
     - The flow's routed power is a reported cross-check whose activity the
       flow makes itself; the gated figure is the power bench's.
     - Pending with the flow (flow, snipt:spec:counter_slack).
   * - T10
     - nora_initial and sync_latch were drawn but had no configuration.
     - Minor
     - nora_element, nora_initial, sync_latch and ring16 each have a
       configuration of kind analog with DRC, LVS, C-only extraction, the
       five corners and one row on the block alone.
     - CI run: all four end SIGNOFF PASS. Extracted, tt to fs: element
       delay 41.5 to 95.9 ps, initial element 39.7 to 90.4 ps, latch hold
       98.1 to 98.8%, ring-alone LSB 53.7 to 120.6 ps.
