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
     - Small step only while the ring runs; corners of the whole bench start
       first.
     - The whole bench runs 2.35 us, because the second pin reading waits
       until the first is scaled. It takes 5.2 CPU minutes at tt
       (``signoff sim signoff/snipt.toml whole --corner tt``), and the whole
       CI sign-off run about 10 minutes on 8 cores.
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
