SNIPT power bench: supply while measuring, core and Run-time logic on transistors
* ============================================================================
* power.sp   Supply power of the core and Run-time logic during Run
* ============================================================================
.include spice/tdc_core.sp
.include $ROOT/build/power/snipt_run_logic.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vcore  vdd_core  0 {vdd}
vlogic vdd_logic 0 {vdd}
vbench vdd_bench 0 {vdd}

* ----------------------------------------------------------------------------
* Timeline
* ----------------------------------------------------------------------------
* The power is taken over two whole reference cycles of Run in the N50
* calibration reading, whose Start and Stop edges are the reference's rising
* edges at 512.5 ns and 562.5 ns, passed by the input buffer's select. The
* window opens 0.7 ns late, after started has risen (512.9 ns at tt), and
* closes before the ring freezes (564.6 ns at tt). A pin reading can only
* follow calibration, and its Run would double the time that the ring runs
* under the transistor logic. The pins are driven low from 50 ohm throughout.
.param t_reset   = 100n
.param t_window0 = 513.2n
.param t_window1 = 563.2n
.param t_end     = 566n
.param edge      = 200p

* ----------------------------------------------------------------------------
* Pins from 50 ohm with real edges
* ----------------------------------------------------------------------------
vstart start_source 0 0
rstart start_source start 50
vstop  stop_source  0 0
rstop  stop_source  stop 50
vref   reference_source 0 pulse(0 {vdd} {12.5n-edge/2} {edge} {edge} {12.5n-edge} 25n)
rref   reference_source reference 50

* Static pins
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
* Run-time logic on kit cells
* ----------------------------------------------------------------------------
* The reference enters the logic through a kit buffer on the logic's own
* supply, which then carries the clock load of every register. The datapath
* is quiet in Run and left out, so its fault and busy lines are held low.
xl_reference reference 0 0 vdd_logic vdd_logic reference_l sky130_fd_sc_hd__buf_2

xlogic reference_l reset_n enable calibrate started stopped divided q0 q1 q2 q_half
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ 0 0 0 0
+ precharge arm static hold start_window stop_window calibrating ready valid
+ datapath_clock sample reading_n0 reading_n50 timed_out stop_first pin_begin
+ calibration_begin calibration_accept
+ phase_held0 phase_held1 phase_held2 phase_held3 phase_held4 phase_held5 phase_held6 phase_held7
+ phase_held8 phase_held9 phase_held10 phase_held11 phase_held12 phase_held13 phase_held14 phase_held15
+ q_held0 q_held1 q_held2 q_half_held
+ count_held0 count_held1 count_held2 count_held3 count_held4
+ count_held5 count_held6 count_held7 count_held8 count_held9 carry_held
+ vdd_logic 0 snipt_run_logic

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.save v(reference) v(precharge) v(arm) v(static) v(hold) v(calibrating) v(started)
+ v(stopped) v(divided) v(datapath_clock) v(phase15) v(xcore.enable_bus) i(vcore) i(vlogic)
.options trtol=1 klu
.tran 100p {t_end} 0 1n

* Charge from both supplies over the window, and the probes that snipt.power
* uses to check that the ring runs through the whole window of the N50 Run
.meas tran core_charge    integ i(vcore)  from={t_window0} to={t_window1}
.meas tran logic_charge   integ i(vlogic) from={t_window0} to={t_window1}
.meas tran window_from    param='t_window0'
.meas tran window_to      param='t_window1'
.meas tran supply_v       param='vdd'
.meas tran started_at     when v(started)=0.9 rise=2
.meas tran window_cal     find v(calibrating) at={t_window0}
.meas tran window_enable  find v(xcore.enable_bus) at={t_window1}
.meas tran frozen_at      when v(xcore.enable_bus)=0.9 fall=2
.end
