SNIPT whole-circuit bench: calibration, then 10 ns and 20 ns readings
* ============================================================================
* whole.sp   Whole circuit with the logic in d_cosim
* ============================================================================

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
* at 2662.5 ns.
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
.param t_end    = 2675n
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
* 11.5 ns, and the 1 ns step cuts the idle time points of the 2.68 us run
* by a factor of five.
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

* Interval between the two readings, which snipt.whole compares them with
.meas tran interval_ps param='(t_stop2-t_start2-t_stop1+t_start1)*1e12'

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
