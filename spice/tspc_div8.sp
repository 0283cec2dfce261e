* ============================================================================
* tspc_div8.sp   Ripple TSPC divide-by-8 with output latches
* ============================================================================
.subckt tspc_div8 tap tap_half clear hold q0 q1 q2 q_half divided vdd vss

* ----------------------------------------------------------------------------
* Clock and control buffers
* ----------------------------------------------------------------------------

xtap_b_p        tap_b         tap           vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ one small gate on the ring tap
xtap_b_n        tap_b         tap           vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one small gate on the ring tap
xtap_c_p        clock0        tap_b         vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ four clock gates
xtap_c_n        clock0        tap_b         vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ P/N 2
xhalf_b_p       tap_half_b    tap_half      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ one small gate on the ring tap
xhalf_b_n       tap_half_b    tap_half      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one small gate on the ring tap
xhalf_c_p       clock_half    tap_half_b    vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ four clock gates
xhalf_c_n       clock_half    tap_half_b    vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ P/N 2
xclear_p        clear_b       clear         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static
xclear_n        clear_b       clear         vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static
xhold_p         hold_b        hold          vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static
xhold_n         hold_b        hold          vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static

* ----------------------------------------------------------------------------
* Bit 0, toggles on the rising tap
* ----------------------------------------------------------------------------

* Input stage, x = NOT qb while the clock is low
xbit0_p1        bit0_xm       bit0_qb       vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ pulls x up past its keeper at ss
xbit0_p2        bit0_x        clock0        bit0_xm      vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ pulls x up past its keeper at ss
xbit0_n1        bit0_x        bit0_qb       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* Precharged stage, y evaluates on the rising clock
xbit0_p3        bit0_y        clock0        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ precharge in the low time
xbit0_n2        bit0_y        bit0_x        bit0_ym      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ evaluates within 150 ps of high time at ff
xbit0_n3        bit0_ym       clock0        vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ evaluates within 150 ps of high time at ff

* Output stage, qb = NOT y while the clock is high
xbit0_p4        bit0_qb       bit0_y        vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ lifts qb past its keeper at ss
xbit0_n4        bit0_qb       clock0        bit0_qm      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two in series
xbit0_n5        bit0_qm       bit0_y        vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two in series
xbit0_q_p       bit0_q        bit0_qb       vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ latch, keepers and the next clock
xbit0_q_n       bit0_q        bit0_qb       vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ P/N 2

* Keepers
* Every dynamic node is kept, so the count survives a stopped tap at either level.
xbit0_kqp       bit0_qb       bit0_q        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds qb while the clock is low
xbit0_kqn       bit0_qb       bit0_q        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds qb while the clock is low
xbit0_kyp       bit0_y        bit0_qb       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds y high
xbit0_kyn       bit0_y        bit0_qb       bit0_ym      vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds y low through n3
xbit0_xi_p      bit0_xb       bit0_x        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sense for the x keeper
xbit0_xi_n      bit0_xb       bit0_x        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sense for the x keeper
xbit0_kx        bit0_x        bit0_xb       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weakest keeper, x is a small node

* Clear to q = 0 at either clock level
xbit0_rq        bit0_qb       clear_b       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ beats the qb keeper
xbit0_ry        bit0_y        clear         bit0_ym      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, only with the clock high

* Next clock rises when bit 0 falls
xclock1_p       clock1        bit0_q        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ P/N 2
xclock1_n       clock1        bit0_q        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* ----------------------------------------------------------------------------
* Bit 1, toggles on the falling bit 0
* ----------------------------------------------------------------------------

* Input stage, x = NOT qb while the clock is low
xbit1_p1        bit1_xm       bit1_qb       vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ pulls x up past its keeper at ss
xbit1_p2        bit1_x        clock1        bit1_xm      vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ pulls x up past its keeper at ss
xbit1_n1        bit1_x        bit1_qb       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* Precharged stage, y evaluates on the rising clock
xbit1_p3        bit1_y        clock1        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ precharge in the low time
xbit1_n2        bit1_y        bit1_x        bit1_ym      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ evaluates within 150 ps of high time at ff
xbit1_n3        bit1_ym       clock1        vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ evaluates within 150 ps of high time at ff

* Output stage, qb = NOT y while the clock is high
xbit1_p4        bit1_qb       bit1_y        vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ lifts qb past its keeper at ss
xbit1_n4        bit1_qb       clock1        bit1_qm      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two in series
xbit1_n5        bit1_qm       bit1_y        vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two in series
xbit1_q_p       bit1_q        bit1_qb       vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ latch, keepers and the next clock
xbit1_q_n       bit1_q        bit1_qb       vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ P/N 2

* Keepers
* Every dynamic node is kept, so the count survives a stopped tap at either level.
xbit1_kqp       bit1_qb       bit1_q        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds qb while the clock is low
xbit1_kqn       bit1_qb       bit1_q        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds qb while the clock is low
xbit1_kyp       bit1_y        bit1_qb       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds y high
xbit1_kyn       bit1_y        bit1_qb       bit1_ym      vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds y low through n3
xbit1_xi_p      bit1_xb       bit1_x        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sense for the x keeper
xbit1_xi_n      bit1_xb       bit1_x        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sense for the x keeper
xbit1_kx        bit1_x        bit1_xb       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weakest keeper, x is a small node

* Clear to q = 0 at either clock level
xbit1_rq        bit1_qb       clear_b       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ beats the qb keeper
xbit1_ry        bit1_y        clear         bit1_ym      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, only with the clock high

* Next clock rises when bit 1 falls
xclock2_p       clock2        bit1_q        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ P/N 2
xclock2_n       clock2        bit1_q        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* ----------------------------------------------------------------------------
* Bit 2, toggles on the falling bit 1
* ----------------------------------------------------------------------------

* Input stage, x = NOT qb while the clock is low
xbit2_p1        bit2_xm       bit2_qb       vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ pulls x up past its keeper at ss
xbit2_p2        bit2_x        clock2        bit2_xm      vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ pulls x up past its keeper at ss
xbit2_n1        bit2_x        bit2_qb       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* Precharged stage, y evaluates on the rising clock
xbit2_p3        bit2_y        clock2        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ precharge in the low time
xbit2_n2        bit2_y        bit2_x        bit2_ym      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ evaluates within 150 ps of high time at ff
xbit2_n3        bit2_ym       clock2        vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ evaluates within 150 ps of high time at ff

* Output stage, qb = NOT y while the clock is high
xbit2_p4        bit2_qb       bit2_y        vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ lifts qb past its keeper at ss
xbit2_n4        bit2_qb       clock2        bit2_qm      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two in series
xbit2_n5        bit2_qm       bit2_y        vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two in series
xbit2_q_p       bit2_q        bit2_qb       vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ latch, keepers and the next clock
xbit2_q_n       bit2_q        bit2_qb       vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ P/N 2

* Keepers
* Every dynamic node is kept, so the count survives a stopped tap at either level.
xbit2_kqp       bit2_qb       bit2_q        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds qb while the clock is low
xbit2_kqn       bit2_qb       bit2_q        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds qb while the clock is low
xbit2_kyp       bit2_y        bit2_qb       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds y high
xbit2_kyn       bit2_y        bit2_qb       bit2_ym      vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds y low through n3
xbit2_xi_p      bit2_xb       bit2_x        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sense for the x keeper
xbit2_xi_n      bit2_xb       bit2_x        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sense for the x keeper
xbit2_kx        bit2_x        bit2_xb       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weakest keeper, x is a small node

* Clear to q = 0 at either clock level
xbit2_rq        bit2_qb       clear_b       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ beats the qb keeper
xbit2_ry        bit2_y        clear         bit2_ym      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, only with the clock high

* ----------------------------------------------------------------------------
* Half bit, toggles on the rising half tap
* ----------------------------------------------------------------------------

* Input stage, x = NOT qb while the clock is low
xhalf_p1        half_xm       half_qb       vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ pulls x up past its keeper at ss
xhalf_p2        half_x        clock_half    half_xm      vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ pulls x up past its keeper at ss
xhalf_n1        half_x        half_qb       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* Precharged stage, y evaluates on the rising clock
xhalf_p3        half_y        clock_half    vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ precharge in the low time
xhalf_n2        half_y        half_x        half_ym      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ evaluates within 150 ps of high time at ff
xhalf_n3        half_ym       clock_half    vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ evaluates within 150 ps of high time at ff

* Output stage, qb = NOT y while the clock is high
xhalf_p4        half_qb       half_y        vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ lifts qb past its keeper at ss
xhalf_n4        half_qb       clock_half    half_qm      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two in series
xhalf_n5        half_qm       half_y        vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two in series
xhalf_q_p       half_q        half_qb       vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ latch, keepers and the next clock
xhalf_q_n       half_q        half_qb       vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ P/N 2

* Keepers
* Every dynamic node is kept, so the count survives a stopped tap at either level.
xhalf_kqp       half_qb       half_q        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds qb while the clock is low
xhalf_kqn       half_qb       half_q        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds qb while the clock is low
xhalf_kyp       half_y        half_qb       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds y high
xhalf_kyn       half_y        half_qb       half_ym      vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds y low through n3
xhalf_xi_p      half_xb       half_x        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sense for the x keeper
xhalf_xi_n      half_xb       half_x        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sense for the x keeper
xhalf_kx        half_x        half_xb       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weakest keeper, x is a small node

* Clear to q = 0 at either clock level
xhalf_rq        half_qb       clear_b       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ beats the qb keeper
xhalf_ry        half_y        clear         half_ym      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, only with the clock high

* ----------------------------------------------------------------------------
* Divided clock
* ----------------------------------------------------------------------------
* divided = NOT bit 2, masked until bit 2 has first risen. It is low under clear
* and rises on every fall of bit 2, but not when clear falls.

xflag_b_pa      flag_b        bit2_q        flag_b_m     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static, two in series
xflag_b_pb      flag_b_m      flag          vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as pa
xflag_b_na      flag_b        bit2_q        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static
xflag_b_nb      flag_b        flag          vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as na
xflag_pa        flag          clear         flag_m       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static, two in series
xflag_pb        flag_m        flag_b        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as pa
xflag_na        flag          clear         vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static
xflag_nb        flag          flag_b        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as na
xdiv_n_pa       divided_n     bit2_q        div_n_m      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two in series
xdiv_n_pb       div_n_m       flag_b        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as pa
xdiv_n_na       divided_n     bit2_q        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xdiv_n_nb       divided_n     flag_b        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as na
xdiv_b_p        divided_b     divided_n     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ P/N 2
xdiv_b_n        divided_b     divided_n     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xdiv_p          divided       divided_b     vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ counter clock wire
xdiv_n          divided       divided_b     vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ P/N 2

* ----------------------------------------------------------------------------
* Output latches, open while hold is low
* ----------------------------------------------------------------------------

* Bit 0
xlatch0_d_n     bit0_q        hold_b        latch0_l     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, opens while hold is low
xlatch0_d_p     bit0_q        hold          latch0_l     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as the NMOS
xlatch0_i_p     latch0_lb     latch0_l      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ P/N 2
xlatch0_i_n     latch0_lb     latch0_l      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xlatch0_f_p     latch0_f      latch0_lb     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xlatch0_f_n     latch0_f      latch0_lb     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xlatch0_k_n     latch0_f      hold          latch0_l     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xlatch0_k_p     latch0_f      hold_b        latch0_l     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as the NMOS
xlatch0_o_p     q0            latch0_lb     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ logic input and wire
xlatch0_o_n     q0            latch0_lb     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ P/N 2

* Bit 1
xlatch1_d_n     bit1_q        hold_b        latch1_l     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, opens while hold is low
xlatch1_d_p     bit1_q        hold          latch1_l     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as the NMOS
xlatch1_i_p     latch1_lb     latch1_l      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ P/N 2
xlatch1_i_n     latch1_lb     latch1_l      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xlatch1_f_p     latch1_f      latch1_lb     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xlatch1_f_n     latch1_f      latch1_lb     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xlatch1_k_n     latch1_f      hold          latch1_l     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xlatch1_k_p     latch1_f      hold_b        latch1_l     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as the NMOS
xlatch1_o_p     q1            latch1_lb     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ logic input and wire
xlatch1_o_n     q1            latch1_lb     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ P/N 2

* Bit 2
xlatch2_d_n     bit2_q        hold_b        latch2_l     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, opens while hold is low
xlatch2_d_p     bit2_q        hold          latch2_l     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as the NMOS
xlatch2_i_p     latch2_lb     latch2_l      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ P/N 2
xlatch2_i_n     latch2_lb     latch2_l      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xlatch2_f_p     latch2_f      latch2_lb     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xlatch2_f_n     latch2_f      latch2_lb     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xlatch2_k_n     latch2_f      hold          latch2_l     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xlatch2_k_p     latch2_f      hold_b        latch2_l     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as the NMOS
xlatch2_o_p     q2            latch2_lb     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ logic input and wire
xlatch2_o_n     q2            latch2_lb     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ P/N 2

* Half bit
xlatch_half_d_n half_q        hold_b        latch_half_l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, opens while hold is low
xlatch_half_d_p half_q        hold          latch_half_l vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as the NMOS
xlatch_half_i_p latch_half_lb latch_half_l  vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ P/N 2
xlatch_half_i_n latch_half_lb latch_half_l  vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xlatch_half_f_p latch_half_f  latch_half_lb vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xlatch_half_f_n latch_half_f  latch_half_lb vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xlatch_half_k_n latch_half_f  hold          latch_half_l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xlatch_half_k_p latch_half_f  hold_b        latch_half_l vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as the NMOS
xlatch_half_o_p q_half        latch_half_lb vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ logic input and wire
xlatch_half_o_n q_half        latch_half_lb vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ P/N 2
.ends tspc_div8
