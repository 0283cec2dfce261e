input_buffer_tb
* ============================================================================
* input_buffer_tb.sp   Start and Stop capture driving the ring
* ============================================================================
.include spice/ring16.sp

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Pins from 50 ohm sources
* ----------------------------------------------------------------------------
* Pin run with 100 ps edges, an early Stop while arm is low, a second Start,
* and Start and Stop edges after arm falls, which must not clear the captures.
* Second pin run with 1 ns edges. Calibration run on reference edges at 27 ns and 52 ns.
vstart start_src 0 pwl(0 0 4n 0 4.1n {vdd} 5n {vdd} 5.1n 0 6.5n 0 6.6n {vdd} 7n {vdd} 7.1n 0
+ 12.15n 0 12.25n {vdd} 12.35n {vdd} 12.4n 0 16n 0 17n {vdd} 18n {vdd} 18.1n 0)
vstop  stop_src  0 pwl(0 0 2.3n 0 2.4n {vdd} 2.8n {vdd} 2.9n 0 8n 0 8.1n {vdd} 9n {vdd} 9.1n 0
+ 12.15n 0 12.25n {vdd} 12.35n {vdd} 12.4n 0 18n 0 19n {vdd} 20n {vdd} 20.1n 0)
vref   ref_src   0 pulse(0 {vdd} 27n 200p 200p 12.3n 25n)
rstart start_src start     50
rstop  stop_src  stop      50
rref   ref_src   reference 50

* ----------------------------------------------------------------------------
* Controls through kit buffers
* ----------------------------------------------------------------------------
vclear clear_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 12.5n 0 12.6n {vdd} 14n {vdd} 14.1n 0
+ 23.5n 0 23.6n {vdd} 25n {vdd} 25.1n 0)
varm   arm_src   0 pwl(0 0 3n 0 3.1n {vdd} 12n {vdd} 12.1n 0 15n 0 15.1n {vdd} 23n {vdd} 23.1n 0
+ 26n 0 26.1n {vdd})
vstat  stat_src  0 pwl(0 0 11.5n 0 11.6n {vdd} 12.2n {vdd} 12.3n 0 22n 0 22.1n {vdd} 23.2n {vdd} 23.3n 0
+ 53n 0 53.1n {vdd})
vcal   cal_src   0 pwl(0 0 24n 0 24.1n {vdd})
vswin  swin_src  0 pwl(0 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0)
vpwin  pwin_src  0 pwl(0 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0)
xbclear clear_src 0 0 vdd vdd clear        sky130_fd_sc_hd__buf_2
xbarm   arm_src   0 0 vdd vdd arm          sky130_fd_sc_hd__buf_2
xbstat  stat_src  0 0 vdd vdd static_in    sky130_fd_sc_hd__buf_2
xbcal   cal_src   0 0 vdd vdd calibrating  sky130_fd_sc_hd__buf_2
xbswin  swin_src  0 0 vdd vdd start_window sky130_fd_sc_hd__buf_2
xbpwin  pwin_src  0 0 vdd vdd stop_window  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Device under test, bus drivers and ring
* ----------------------------------------------------------------------------
xdut start stop reference start_window stop_window calibrating arm clear
+ start_pulse start_pulse_b started started_b stopped run_enable vdd 0 input_buffer

xpre clear      precharge precharge_b vdd 0 bus_driver
xen  run_enable enable    enable_b    vdd 0 bus_driver
xst  static_in  static    static_b    vdd 0 bus_driver

xr start_pulse start_pulse_b precharge precharge_b enable enable_b static static_b
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd 0 ring16

* Wire and logic loads
cw_started   started       0 5f
cw_started_b started_b     0 5f
cw_stopped   stopped       0 5f
cw_pulse     start_pulse   0 5f
cw_pulse_b   start_pulse_b 0 5f

* The step follows the truncation error, as in the ring bench; against a 1 ps
* step the paths move by under 3 ps at tt.
.options trtol=1 klu
.tran 10p 56n

* ----------------------------------------------------------------------------
* Pin run, 100 ps edges
* ----------------------------------------------------------------------------
.meas tran early_stopped_max  max v(stopped) from=2.2n to=3.5n
.meas tran start_ff_delay     trig v(start) val={vdd/2} rise=1 targ v(xdut.start_s2) val={vdd/2} rise=1
.meas tran stop_ff_delay      trig v(stop) val={vdd/2} rise=2 targ v(xdut.stop_s2) val={vdd/2} rise=1
.meas tran channel_skew       param='stop_ff_delay-start_ff_delay'
.meas tran start_delay        trig v(start) val={vdd/2} rise=1 targ v(started) val={vdd/2} rise=1
.meas tran stop_delay         trig v(stop) val={vdd/2} rise=2 targ v(stopped) val={vdd/2} rise=1
.meas tran pulse_width        trig v(start_pulse) val={vdd/2} rise=1 targ v(start_pulse) val={vdd/2} fall=1
.meas tran pulse_b_width      trig v(start_pulse_b) val={vdd/2} fall=1 targ v(start_pulse_b) val={vdd/2} rise=1
.meas tran second_pulse_max   max v(start_pulse) from=6.4n to=8n
.meas tran started_after      find v(started) at=8n
.meas tran ring_rev1          when v(xr.p0)={vdd/2} rise=1
.meas tran ring_rev2          when v(xr.p0)={vdd/2} rise=2
.meas tran ring_rev4          when v(xr.p0)={vdd/2} rise=4
.meas tran tp                 param='(ring_rev4-ring_rev2)/32'
.meas tran start_path         trig v(start) val={vdd/2} rise=1 targ v(xr.p0) val={vdd/2} rise=1
.meas tran stop_path          trig v(stop) val={vdd/2} rise=2 targ v(enable) val={vdd/2} fall=1
.meas tran stop_path_b        trig v(stop) val={vdd/2} rise=2 targ v(enable_b) val={vdd/2} rise=1
.meas tran margin             param='stop_path-start_path'
.meas tran margin_tp          param='margin/tp'
.meas tran first_revolution   param='ring_rev2-ring_rev1'
.meas tran freeze_margin_tp   param='(margin-first_revolution)/tp'
.meas tran pulse_tp           param='pulse_width/tp'
.meas tran frozen_swing       pp v(xr.p0) from=11.5n to=12n
.meas tran late_started       find v(started) at=12.45n
.meas tran late_stopped       find v(stopped) at=12.45n

* ----------------------------------------------------------------------------
* Pin run, 1 ns edges
* ----------------------------------------------------------------------------
.meas tran slow_start_delay   trig v(start) val={vdd/2} rise=1 td=15n targ v(started) val={vdd/2} rise=1 td=15n
.meas tran slow_stop_delay    trig v(stop) val={vdd/2} rise=1 td=17.5n targ v(stopped) val={vdd/2} rise=1 td=17.5n
.meas tran slow_pulse_width   trig v(start_pulse) val={vdd/2} rise=1 td=15n targ v(start_pulse) val={vdd/2} fall=1 td=15n
.meas tran slow_start_path    trig v(start) val={vdd/2} rise=1 td=15n targ v(xr.p0) val={vdd/2} rise=1 td=15n
.meas tran slow_stop_path     trig v(stop) val={vdd/2} rise=1 td=17.5n targ v(enable) val={vdd/2} fall=1 td=17.5n
.meas tran slow_margin        param='slow_stop_path-slow_start_path'
.meas tran slow_margin_tp     param='slow_margin/tp'
.meas tran slow_ring_rev1     when v(xr.p0)={vdd/2} rise=1 td=15n
.meas tran slow_ring_rev2     when v(xr.p0)={vdd/2} rise=2 td=15n
.meas tran slow_freeze_margin_tp param='(slow_margin-slow_ring_rev2+slow_ring_rev1)/tp'

* ----------------------------------------------------------------------------
* Calibration run on reference edges
* ----------------------------------------------------------------------------
.meas tran cal_start_ff_delay trig v(reference) val={vdd/2} rise=1 targ v(xdut.start_s2) val={vdd/2} rise=1 td=26n
.meas tran cal_stop_ff_delay  trig v(reference) val={vdd/2} rise=2 targ v(xdut.stop_s2) val={vdd/2} rise=1 td=50n
.meas tran cal_start_delay    trig v(reference) val={vdd/2} rise=1 targ v(started) val={vdd/2} rise=1 td=26n
.meas tran cal_stop_delay     trig v(reference) val={vdd/2} rise=2 targ v(stopped) val={vdd/2} rise=1 td=50n
.meas tran cal_interval       trig v(started) val={vdd/2} rise=1 td=26n targ v(stopped) val={vdd/2} rise=1 td=50n
.meas tran cal_pulse_width    trig v(start_pulse) val={vdd/2} rise=1 td=26n targ v(start_pulse) val={vdd/2} fall=1 td=26n
.meas tran cal_stopped_end    find v(stopped) at=55.9n
.meas tran cal_run_enable_end find v(run_enable) at=55.9n

.end
