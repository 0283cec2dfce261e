* ============================================================================
* sync_latch.sp   Sync-and-static latch on one element's outputs
* ============================================================================
.subckt sync_latch out_n out_p static static_b vdd vss

* Sync pair, always on
xsync_n out_n out_p    vss   vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ pulls the two halves into step, costs t_pre
xsync_p out_p out_n    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ pulls the two halves into step, costs t_pre

* Static half, on only with static high
xhold_p1 hold_p static_b vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_p2 out_n  out_p  hold_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drain on out_n kept minimum
xhold_n1 hold_n static   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_n2 out_p  out_n  hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drain on out_p kept minimum
.ends sync_latch
