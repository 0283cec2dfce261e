SNIPT range bench: calibration, then a 10 ns and a 1 us reading
* ============================================================================
* range.sp   Whole circuit reading 1 us, outside CI
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vcore  vdd_core  0 {vdd}
vbench vdd_bench 0 {vdd}

* ----------------------------------------------------------------------------
* Timeline
* ----------------------------------------------------------------------------
* As in the whole bench up to the first reading. The second reading runs
* the ring for 1 us, and its result is valid near 3642.5 ns.
.param t_reset  = 100n
.param t_start1 = 1319.8n
.param t_stop1  = {t_start1 + 10n}
.param t_start2 = 1995.8n
.param t_stop2  = {t_start2 + 1000n}
.param t_end    = 3650n
.param edge     = 200p

* ----------------------------------------------------------------------------
* Pins from 50 ohm with real edges
* ----------------------------------------------------------------------------
vstart start_source 0 pwl(0 0 {t_start1} 0 {t_start1+edge} {vdd} {t_start1+5n} {vdd} {t_start1+5n+edge} 0
+ {t_start2} 0 {t_start2+edge} {vdd} {t_start2+5n} {vdd} {t_start2+5n+edge} 0)
rstart start_source start 50
vstop  stop_source 0 pwl(0 0 {t_stop1} 0 {t_stop1+edge} {vdd} {t_stop1+5n} {vdd} {t_stop1+5n+edge} 0
+ {t_stop2} 0 {t_stop2+edge} {vdd} {t_stop2+5n} {vdd} {t_stop2+5n+edge} 0)
rstop  stop_source stop 50
vref   reference_source 0 pulse(0 {vdd} {12.5n-edge/2} {edge} {edge} {12.5n-edge} 25n)
rref   reference_source reference 50

* Static pins of the logic
vreset     reset_n   0 pwl(0 0 {t_reset} 0 {t_reset+edge} {vdd})
venable    enable    0 {vdd}
vcalibrate calibrate 0 0

* ----------------------------------------------------------------------------
* Core, kit buffers and bridges
* ----------------------------------------------------------------------------
.include core_bridged.sp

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
* 11.5 ns, and the 1 ns step cuts the idle time points by a factor of five.
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/snipt_cosim.vvp"] delay=1n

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

* Interval between the two readings, which snipt.range compares them with,
* and the time the 1 us reading is valid
.meas tran interval_ps param='(t_stop2-t_start2-t_stop1+t_start1)*1e12'
.meas tran second_valid_at when v(valid)=0.9 rise=2
.end
