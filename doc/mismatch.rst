Whole circuit under mismatch
============================

``make mismatch`` runs the whole bench under the kit's device mismatch, five
fixed-seed samples at tt, outside CI. The figures below come from one such
run on the tree of commit 8be444c (``signoff sim signoff/snipt.toml whole
--corner tt --samples 5``), with ring16 extracted from its drawing and the
input buffer, divider and bus drivers as schematics. Each sample calibrates and then reads
10 ns and 20 ns; the interval error is the calibrated 20 ns minus 10 ns
reading error, held by the specification to at most 3 LSB.

.. list-table:: Whole bench, tt, mismatch samples
   :header-rows: 1

   * - Sample
     - interval_error_lsb
     - offset_ps
     - lsb_ps
     - n0
   * - 1
     - 0.80
     - -15
     - 73.42
     - 24
   * - 2
     - 0.40
     - -44
     - 73.21
     - 24
   * - 3
     - 0.00
     - -1
     - 72.99
     - 24
   * - 4
     - 0.40
     - 43
     - 73.31
     - 23
   * - 5
     - 0.21
     - -15
     - 72.89
     - 24

Every sample reads without a lost or misplaced late edge (late_captures_lost
and late_edges_misplaced 0 in each).
