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
       until the first is scaled. At tt it takes 271 s on the stock ngspice
       that CI runs and 48 s on this machine's session build
       (``signoff sim signoff/snipt.toml whole --corner tt``).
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
       to 0.2 activity; an estimate), so the ring's 6.13 mW (ring bench, tt,
       schematic, CI sign-off run) becomes about 7.5 to 7.8 mW, close to the
       8 mW limit.
