SNIPT whole-circuit bench: calibration, then 10 ns and 20 ns readings
* ============================================================================
* whole.sp   Whole circuit with the logic in d_cosim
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
* Reset is released at 100 ns. Calibration then takes the reference edges at
* 212.5 ns (N0) and 512.5 ns to 562.5 ns (N50), the serial division ends at
* 1262.5 ns, and ready rises at 1287.5 ns. The second pin reading waits until
* the first one is scaled (ready again at 1987.5 ns), and its result is valid
* at 2637.5 ns.
* After the first Stop the sequencer holds Freeze to 1437.5 ns, Static (arm
* low, hold low) to 1462.5 ns and Read (hold high) to 1512.5 ns, when
* Precharge clears the captures. A second Start and Stop edge in Static and
* again in Read must leave both captures and the first reading as they were.
.param t_reset  = 100n
.param t_start1 = 1319.8n
.param t_stop1  = {t_start1 + 10n}
.param t_static = 1445n
.param t_read   = 1470n
.param t_start2 = 1995.8n
.param t_stop2  = {t_start2 + 20n}
.param t_end    = 2650n
.param edge     = 200p

* ----------------------------------------------------------------------------
* Pins from 50 ohm with real edges
* ----------------------------------------------------------------------------
vstart start_source 0 pwl(0 0 {t_start1} 0 {t_start1+edge} {vdd} {t_start1+5n} {vdd} {t_start1+5n+edge} 0
+ {t_static} 0 {t_static+edge} {vdd} {t_static+2n} {vdd} {t_static+2n+edge} 0
+ {t_read} 0 {t_read+edge} {vdd} {t_read+2n} {vdd} {t_read+2n+edge} 0
+ {t_start2} 0 {t_start2+edge} {vdd} {t_start2+5n} {vdd} {t_start2+5n+edge} 0)
rstart start_source start 50
vstop  stop_source 0 pwl(0 0 {t_stop1} 0 {t_stop1+edge} {vdd} {t_stop1+5n} {vdd} {t_stop1+5n+edge} 0
+ {t_static+5n} 0 {t_static+5n+edge} {vdd} {t_static+7n} {vdd} {t_static+7n+edge} 0
+ {t_read+5n} 0 {t_read+5n+edge} {vdd} {t_read+7n} {vdd} {t_read+7n+edge} 0
+ {t_stop2} 0 {t_stop2+edge} {vdd} {t_stop2+5n} {vdd} {t_stop2+5n+edge} 0)
rstop  stop_source stop 50
vref   reference_source 0 pulse(0 {vdd} {12.5n-edge/2} {edge} {edge} {12.5n-edge} 25n)
rref   reference_source reference 50

* Static pins of the logic
vreset     reset_n   0 pwl(0 0 {t_reset} 0 {t_reset+edge} {vdd})
venable    enable    0 {vdd}
vcalibrate calibrate 0 0

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
xcore start stop reference precharge arm static hold start_window stop_window calibrating
+ started stopped divided q0 q1 q2 q_half
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ vdd_core 0 tdc_core

* ----------------------------------------------------------------------------
* Core to logic: kit buffers, then bridges at mid-supply
* ----------------------------------------------------------------------------
xl_reference reference 0 0 vdd_bench vdd_bench reference_l sky130_fd_sc_hd__buf_2
xl_started   started   0 0 vdd_bench vdd_bench started_l   sky130_fd_sc_hd__buf_2
xl_stopped   stopped   0 0 vdd_bench vdd_bench stopped_l   sky130_fd_sc_hd__buf_2
xl_divided   divided   0 0 vdd_bench vdd_bench divided_l   sky130_fd_sc_hd__buf_2
xl_q_half    q_half    0 0 vdd_bench vdd_bench q_half_l    sky130_fd_sc_hd__buf_2
xl_q2        q2        0 0 vdd_bench vdd_bench q2_l        sky130_fd_sc_hd__buf_2
xl_q1        q1        0 0 vdd_bench vdd_bench q1_l        sky130_fd_sc_hd__buf_2
xl_q0        q0        0 0 vdd_bench vdd_bench q0_l        sky130_fd_sc_hd__buf_2
xl_phase15   phase15   0 0 vdd_bench vdd_bench phase15_l   sky130_fd_sc_hd__buf_2
xl_phase14   phase14   0 0 vdd_bench vdd_bench phase14_l   sky130_fd_sc_hd__buf_2
xl_phase13   phase13   0 0 vdd_bench vdd_bench phase13_l   sky130_fd_sc_hd__buf_2
xl_phase12   phase12   0 0 vdd_bench vdd_bench phase12_l   sky130_fd_sc_hd__buf_2
xl_phase11   phase11   0 0 vdd_bench vdd_bench phase11_l   sky130_fd_sc_hd__buf_2
xl_phase10   phase10   0 0 vdd_bench vdd_bench phase10_l   sky130_fd_sc_hd__buf_2
xl_phase9    phase9    0 0 vdd_bench vdd_bench phase9_l    sky130_fd_sc_hd__buf_2
xl_phase8    phase8    0 0 vdd_bench vdd_bench phase8_l    sky130_fd_sc_hd__buf_2
xl_phase7    phase7    0 0 vdd_bench vdd_bench phase7_l    sky130_fd_sc_hd__buf_2
xl_phase6    phase6    0 0 vdd_bench vdd_bench phase6_l    sky130_fd_sc_hd__buf_2
xl_phase5    phase5    0 0 vdd_bench vdd_bench phase5_l    sky130_fd_sc_hd__buf_2
xl_phase4    phase4    0 0 vdd_bench vdd_bench phase4_l    sky130_fd_sc_hd__buf_2
xl_phase3    phase3    0 0 vdd_bench vdd_bench phase3_l    sky130_fd_sc_hd__buf_2
xl_phase2    phase2    0 0 vdd_bench vdd_bench phase2_l    sky130_fd_sc_hd__buf_2
xl_phase1    phase1    0 0 vdd_bench vdd_bench phase1_l    sky130_fd_sc_hd__buf_2
xl_phase0    phase0    0 0 vdd_bench vdd_bench phase0_l    sky130_fd_sc_hd__buf_2

aadc [reference_l reset_n enable calibrate started_l stopped_l divided_l q_half_l q2_l q1_l q0_l
+ phase15_l phase14_l phase13_l phase12_l phase11_l phase10_l phase9_l phase8_l
+ phase7_l phase6_l phase5_l phase4_l phase3_l phase2_l phase1_l phase0_l]
+ [d_reference d_reset_n d_enable d_calibrate d_started d_stopped d_divided d_q_half d_q2 d_q1 d_q0
+ d_phase15 d_phase14 d_phase13 d_phase12 d_phase11 d_phase10 d_phase9 d_phase8
+ d_phase7 d_phase6 d_phase5 d_phase4 d_phase3 d_phase2 d_phase1 d_phase0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
alogic [d_reference d_reset_n d_enable d_calibrate d_started d_stopped d_divided d_q_half d_q2 d_q1 d_q0
+ d_phase15 d_phase14 d_phase13 d_phase12 d_phase11 d_phase10 d_phase9 d_phase8
+ d_phase7 d_phase6 d_phase5 d_phase4 d_phase3 d_phase2 d_phase1 d_phase0]
+ [d_precharge d_arm d_static d_hold d_start_window d_stop_window d_calibrating
+ d_ready d_valid d_calibrated d_overrange d_underrange] null logic
* Outputs leave the logic 1 ns after its inputs, no less than the largest
* time step, so ngspice never has to cut back a step that Icarus has already
* run. Every logic output moves on a reference edge and is not needed for
* 11.5 ns, and the 1 ns step cuts the idle time points of the 2.65 us run
* by a factor of five.
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/snipt_cosim.vvp"] delay=1n

* ----------------------------------------------------------------------------
* Logic to core: bridges with 50 ps edges, then kit buffers
* ----------------------------------------------------------------------------
adac [d_precharge d_arm d_static d_hold d_start_window d_stop_window d_calibrating
+ d_ready d_valid d_calibrated d_overrange d_underrange]
+ [precharge_d arm_d static_d hold_d start_window_d stop_window_d calibrating_d
+ ready valid calibrated overrange underrange] to_core
.model to_core dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
xb_precharge    precharge_d    0 0 vdd_bench vdd_bench precharge    sky130_fd_sc_hd__buf_2
xb_arm          arm_d          0 0 vdd_bench vdd_bench arm          sky130_fd_sc_hd__buf_2
xb_static       static_d       0 0 vdd_bench vdd_bench static       sky130_fd_sc_hd__buf_2
xb_hold         hold_d         0 0 vdd_bench vdd_bench hold         sky130_fd_sc_hd__buf_2
xb_start_window start_window_d 0 0 vdd_bench vdd_bench start_window sky130_fd_sc_hd__buf_2
xb_stop_window  stop_window_d  0 0 vdd_bench vdd_bench stop_window  sky130_fd_sc_hd__buf_2
xb_calibrating  calibrating_d  0 0 vdd_bench vdd_bench calibrating  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.save v(start) v(stop) v(reference) v(precharge) v(arm) v(static) v(hold) v(start_window)
+ v(stop_window) v(calibrating) v(started) v(stopped) v(divided) v(q0) v(q1) v(q2) v(q_half)
+ v(phase0) v(phase7) v(phase15) v(xcore.xring.p0) v(xcore.xring.p8) v(xcore.xring.p15)
+ v(xcore.enable_bus) v(xcore.start_pulse) v(ready) v(valid) v(calibrated) v(vdd_core) i(vcore)
* The step follows the truncation error at trtol = 1 (which ngspice also sets
* for XSPICE devices) while the ring runs; the largest step is the logic's
* output delay. Against runs with the step held under 5 ps while the ring
* ran, the raw codes move by two at most and N50 by 0.4% over the five
* corners (SNIPT design notes, "Benches too slow for the stock ngspice").
.options trtol=1 klu
.tran 100p {t_end} 0 1n

* Late edges of the first reading: the phase each edge falls in, and the
* captures just before Precharge (snipt.whole counts the misplaced and the lost)
.meas tran late_static_arm     find v(arm)     at={t_static}
.meas tran late_static_static  find v(static)  at={t_static}
.meas tran late_static_hold    find v(hold)    at={t_static+7n}
.meas tran late_read_hold      find v(hold)    at={t_read}
.meas tran late_read_precharge find v(precharge) at={t_read+7n+edge}
.meas tran late_started        find v(started) at=1510n
.meas tran late_vdd            find v(vdd_core) at=1510n
.meas tran late_stopped        find v(stopped) at=1510n
.end
