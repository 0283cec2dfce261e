SNIPT ring bench: start-up after a 10 us Arm, self-charging, LSB, spacing, freeze margin, power
* ============================================================================
* ring.sp   Ring start-up, self-charging and power bench
* ============================================================================
.include spice/tdc_core.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vcore  vdd_core  0 {vdd}
vbench vdd_bench 0 {vdd}

* ----------------------------------------------------------------------------
* Timeline
* ----------------------------------------------------------------------------
.param t_arm   = 5n
.param t_start = 10.005u
* Each edge of the 40 MHz reference costs about 14 time points, and over the
* whole Arm they made nine tenths of the run. The reference therefore starts
* 95 ns before Start, on the same phase to Start as a free-running one.
.param t_ref   = {t_start - 95n}
.param t_again = {t_start + 3n}
* The Stop path is over 20 tp longer than the Start path, so the ring runs
* at least 9 ns + 20 tp from its first firing to the freeze. Up to an LSB of
* 145 ps, beyond the extracted ring at any corner or crossing, that holds the
* five whole revolutions that snipt.ring needs and the two LSB it leaves out
* before the freeze. snipt.ring fails on a slower ring rather than measure
* fewer.
.param t_stop  = {t_start + 9n}
.param t_end   = {t_stop + 50n}
.param edge    = 200p

* ----------------------------------------------------------------------------
* Pins from 50 ohm with real edges
* ----------------------------------------------------------------------------
* A second Start edge lands during Run and must change nothing.
vstart start_source 0 pwl(0 0 {t_start} 0 {t_start+edge} {vdd} {t_start+1.5n} {vdd}
+ {t_start+1.5n+edge} 0 {t_again} 0 {t_again+edge} {vdd})
rstart start_source start 50
vstop  stop_source  0 pwl(0 0 {t_stop} 0 {t_stop+edge} {vdd})
rstop  stop_source  stop 50
vref   reference_source 0 pulse(0 {vdd} {t_ref} {edge} {edge} {12.5n-edge} 25n)
rref   reference_source reference 50

* ----------------------------------------------------------------------------
* Sequence signals through kit buffers
* ----------------------------------------------------------------------------
vprecharge precharge_in 0 pwl(0 {vdd} {t_arm} {vdd} {t_arm+edge} 0)
varm       arm_in       0 pwl(0 0 {t_arm} 0 {t_arm+edge} {vdd} {t_stop+20n} {vdd} {t_stop+20n+edge} 0)
vstatic    static_in    0 pwl(0 0 {t_stop+20n} 0 {t_stop+20n+edge} {vdd})
vhold      hold_in      0 pwl(0 0 {t_stop+45n} 0 {t_stop+45n+edge} {vdd})
vlow       low_in       0 0
xb_precharge precharge_in 0 0 vdd_bench vdd_bench precharge    sky130_fd_sc_hd__buf_2
xb_arm       arm_in       0 0 vdd_bench vdd_bench arm          sky130_fd_sc_hd__buf_2
xb_static    static_in    0 0 vdd_bench vdd_bench static       sky130_fd_sc_hd__buf_2
xb_hold      hold_in      0 0 vdd_bench vdd_bench hold         sky130_fd_sc_hd__buf_2
xb_start_w   low_in       0 0 vdd_bench vdd_bench start_window sky130_fd_sc_hd__buf_2
xb_stop_w    low_in       0 0 vdd_bench vdd_bench stop_window  sky130_fd_sc_hd__buf_2
xb_cal       low_in       0 0 vdd_bench vdd_bench calibrating  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
xcore start stop reference precharge arm static hold start_window stop_window calibrating
+ started stopped divided q0 q1 q2 q_half
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ vdd_core 0 tdc_core

* ----------------------------------------------------------------------------
* Logic inputs as loads
* ----------------------------------------------------------------------------
xl_started started 0 0 vdd_bench vdd_bench started_l sky130_fd_sc_hd__buf_2
xl_stopped stopped 0 0 vdd_bench vdd_bench stopped_l sky130_fd_sc_hd__buf_2
xl_divided divided 0 0 vdd_bench vdd_bench divided_l sky130_fd_sc_hd__buf_2
xl_q0      q0      0 0 vdd_bench vdd_bench q0_l      sky130_fd_sc_hd__buf_2
xl_q1      q1      0 0 vdd_bench vdd_bench q1_l      sky130_fd_sc_hd__buf_2
xl_q2      q2      0 0 vdd_bench vdd_bench q2_l      sky130_fd_sc_hd__buf_2
xl_q_half  q_half  0 0 vdd_bench vdd_bench q_half_l  sky130_fd_sc_hd__buf_2
xl_phase0  phase0  0 0 vdd_bench vdd_bench phase0_l  sky130_fd_sc_hd__buf_2
xl_phase1  phase1  0 0 vdd_bench vdd_bench phase1_l  sky130_fd_sc_hd__buf_2
xl_phase2  phase2  0 0 vdd_bench vdd_bench phase2_l  sky130_fd_sc_hd__buf_2
xl_phase3  phase3  0 0 vdd_bench vdd_bench phase3_l  sky130_fd_sc_hd__buf_2
xl_phase4  phase4  0 0 vdd_bench vdd_bench phase4_l  sky130_fd_sc_hd__buf_2
xl_phase5  phase5  0 0 vdd_bench vdd_bench phase5_l  sky130_fd_sc_hd__buf_2
xl_phase6  phase6  0 0 vdd_bench vdd_bench phase6_l  sky130_fd_sc_hd__buf_2
xl_phase7  phase7  0 0 vdd_bench vdd_bench phase7_l  sky130_fd_sc_hd__buf_2
xl_phase8  phase8  0 0 vdd_bench vdd_bench phase8_l  sky130_fd_sc_hd__buf_2
xl_phase9  phase9  0 0 vdd_bench vdd_bench phase9_l  sky130_fd_sc_hd__buf_2
xl_phase10 phase10 0 0 vdd_bench vdd_bench phase10_l sky130_fd_sc_hd__buf_2
xl_phase11 phase11 0 0 vdd_bench vdd_bench phase11_l sky130_fd_sc_hd__buf_2
xl_phase12 phase12 0 0 vdd_bench vdd_bench phase12_l sky130_fd_sc_hd__buf_2
xl_phase13 phase13 0 0 vdd_bench vdd_bench phase13_l sky130_fd_sc_hd__buf_2
xl_phase14 phase14 0 0 vdd_bench vdd_bench phase14_l sky130_fd_sc_hd__buf_2
xl_phase15 phase15 0 0 vdd_bench vdd_bench phase15_l sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Only the nets that the measurement reads are kept, so the 10 us run stays small.
.save v(start) v(stop) v(vdd_core) i(vcore)
+ v(xcore.xring.p0) v(xcore.xring.p1) v(xcore.xring.p2) v(xcore.xring.p3)
+ v(xcore.xring.p4) v(xcore.xring.p5) v(xcore.xring.p6) v(xcore.xring.p7)
+ v(xcore.xring.p8) v(xcore.xring.p9) v(xcore.xring.p10) v(xcore.xring.p11)
+ v(xcore.xring.p12) v(xcore.xring.p13) v(xcore.xring.p14) v(xcore.xring.p15)
+ v(xcore.xring.n0) v(xcore.xring.n1) v(xcore.xring.n2) v(xcore.xring.n3)
+ v(xcore.xring.n4) v(xcore.xring.n5) v(xcore.xring.n6) v(xcore.xring.n7)
+ v(xcore.xring.n8) v(xcore.xring.n9) v(xcore.xring.n10) v(xcore.xring.n11)
+ v(xcore.xring.n12) v(xcore.xring.n13) v(xcore.xring.n14) v(xcore.xring.n15)
+ v(xcore.xring.en_n0) v(xcore.xring.en_n1) v(xcore.xring.en_n2) v(xcore.xring.en_n3)
+ v(xcore.xring.en_n4) v(xcore.xring.en_n5) v(xcore.xring.en_n6) v(xcore.xring.en_n7)
+ v(xcore.xring.en_n8) v(xcore.xring.en_n9) v(xcore.xring.en_n10) v(xcore.xring.en_n11)
+ v(xcore.xring.en_n12) v(xcore.xring.en_n13) v(xcore.xring.en_n14) v(xcore.xring.en_n15)
+ v(xcore.xring.en_p0) v(xcore.xring.en_p1) v(xcore.xring.en_p2) v(xcore.xring.en_p3)
+ v(xcore.xring.en_p4) v(xcore.xring.en_p5) v(xcore.xring.en_p6) v(xcore.xring.en_p7)
+ v(xcore.xring.en_p8) v(xcore.xring.en_p9) v(xcore.xring.en_p10) v(xcore.xring.en_p11)
+ v(xcore.xring.en_p12) v(xcore.xring.en_p13) v(xcore.xring.en_p14) v(xcore.xring.en_p15)
+ v(q0) v(q1) v(q2) v(q_half) v(divided) v(started) v(stopped) v(xcore.enable_bus)

* The step follows the truncation error at trtol = 1, which keeps every edge
* to about 1 ps while the ring runs and lets it grow to 10 ns in the Arm.
* Against runs with the step held under 5 ps these settings move lsb_ps by
* 0.2 to 0.4%, selfcharge_slack_ps by under 1 ps and spacing_mismatch_pct by
* 0.3 points at most over the five corners (SNIPT design notes, "Benches too
* slow for the stock ngspice").
.options trtol=1 klu
.tran 100p {t_end} 0 10n

.control
run
let start = v(start)
let stop = v(stop)
let vdd = v(vdd_core)
let ivdd = -i(vcore)
let enable = v(xcore.enable_bus)
let index = 0
while index < 16
  let p{$&index} = v(xcore.xring.p{$&index})
  let n{$&index} = v(xcore.xring.n{$&index})
  let en_n{$&index} = v(xcore.xring.en_n{$&index})
  let en_p{$&index} = v(xcore.xring.en_p{$&index})
  let index = index + 1
end
set wr_singlescale
set wr_vecnames
* Twelve digits keep two time points near 10 us that lie femtoseconds apart
* (a breakpoint of the reference) from printing as the same time.
option numdgt=12
wrdata ring.dat start stop vdd ivdd enable
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ en_n0 en_n1 en_n2 en_n3 en_n4 en_n5 en_n6 en_n7 en_n8 en_n9 en_n10 en_n11 en_n12 en_n13 en_n14 en_n15
+ en_p0 en_p1 en_p2 en_p3 en_p4 en_p5 en_p6 en_p7 en_p8 en_p9 en_p10 en_p11 en_p12 en_p13 en_p14 en_p15
.endc
.end
