ring_alone_tb
* ============================================================================
* ring_alone_tb.sp   Ring alone with its bus drivers
* ============================================================================
.include spice/ring16.sp
.include spice/bus_driver.sp

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Bus inputs through kit buffers
* ----------------------------------------------------------------------------
vpre  pre_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 12.5n 0 12.6n {vdd})
ven   en_src  0 pwl(0 0 2.2n 0 2.3n {vdd} 10.5n {vdd} 10.6n 0)
vst   st_src  0 pwl(0 0 11n 0 11.1n {vdd} 12n {vdd} 12.1n 0)
xbpre pre_src 0 0 vdd vdd pre_in sky130_fd_sc_hd__buf_2
xben  en_src  0 0 vdd vdd en_in  sky130_fd_sc_hd__buf_2
xbst  st_src  0 0 vdd vdd st_in  sky130_fd_sc_hd__buf_2

xpre  pre_in precharge precharge_b vdd 0 bus_driver
xen   en_in  enable    enable_b    vdd 0 bus_driver
xst   st_in  static    static_b    vdd 0 bus_driver

* ----------------------------------------------------------------------------
* Start pulse, 200 ps
* ----------------------------------------------------------------------------
vsp   sp_src  0 pwl(0 0 3n 0 3.05n {vdd} 3.25n {vdd} 3.3n 0)
vspb  spb_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 3.25n 0 3.3n {vdd})
xbsp  sp_src  0 0 vdd vdd start_pulse   sky130_fd_sc_hd__buf_2
xbspb spb_src 0 0 vdd vdd start_pulse_b sky130_fd_sc_hd__buf_2

xr start_pulse start_pulse_b precharge precharge_b enable enable_b static static_b
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd 0 ring16

.options trtol=1 klu
.tran 100p 13.5n 0 100p

* ----------------------------------------------------------------------------
* Precharge bus, falls at 2 ns and rises at 12.5 ns
* ----------------------------------------------------------------------------
.meas tran pre_delay  trig v(pre_in) val={vdd/2} fall=1 targ v(precharge) val={vdd/2} fall=1
.meas tran preb_delay trig v(pre_in) val={vdd/2} fall=1 targ v(precharge_b) val={vdd/2} rise=1
.meas tran pre_fall   trig v(precharge) val={0.9*vdd} fall=1 targ v(precharge) val={0.1*vdd} fall=1
.meas tran preb_rise  trig v(precharge_b) val={0.1*vdd} rise=1 targ v(precharge_b) val={0.9*vdd} rise=1
.meas tran pre_skew_f trig v(precharge) val={vdd/2} fall=1 targ v(precharge_b) val={vdd/2} rise=1
.meas tran pre_rise   trig v(precharge) val={0.1*vdd} rise=1 targ v(precharge) val={0.9*vdd} rise=1
.meas tran preb_fall  trig v(precharge_b) val={0.9*vdd} fall=1 targ v(precharge_b) val={0.1*vdd} fall=1
.meas tran pre_skew_r trig v(precharge) val={vdd/2} rise=1 targ v(precharge_b) val={vdd/2} fall=1

* ----------------------------------------------------------------------------
* Enable bus, rises at 2.3 ns and falls at 10.5 ns
* ----------------------------------------------------------------------------
.meas tran en_delay   trig v(en_in) val={vdd/2} fall=1 targ v(enable) val={vdd/2} fall=1
.meas tran enb_delay  trig v(en_in) val={vdd/2} fall=1 targ v(enable_b) val={vdd/2} rise=1
.meas tran en_rise    trig v(enable) val={0.1*vdd} rise=1 targ v(enable) val={0.9*vdd} rise=1
.meas tran enb_fall   trig v(enable_b) val={0.9*vdd} fall=1 targ v(enable_b) val={0.1*vdd} fall=1
.meas tran en_skew_r  trig v(enable) val={vdd/2} rise=1 targ v(enable_b) val={vdd/2} fall=1
.meas tran en_fall    trig v(enable) val={0.9*vdd} fall=1 targ v(enable) val={0.1*vdd} fall=1
.meas tran enb_rise   trig v(enable_b) val={0.1*vdd} rise=1 targ v(enable_b) val={0.9*vdd} rise=1
.meas tran en_skew_f  trig v(enable) val={vdd/2} fall=1 targ v(enable_b) val={vdd/2} rise=1

* ----------------------------------------------------------------------------
* Static bus, rises at 11 ns and falls at 12 ns
* ----------------------------------------------------------------------------
.meas tran st_rise    trig v(static) val={0.1*vdd} rise=1 targ v(static) val={0.9*vdd} rise=1
.meas tran stb_fall   trig v(static_b) val={0.9*vdd} fall=1 targ v(static_b) val={0.1*vdd} fall=1
.meas tran st_skew_r  trig v(static) val={vdd/2} rise=1 targ v(static_b) val={vdd/2} fall=1
.meas tran st_fall    trig v(static) val={0.9*vdd} fall=1 targ v(static) val={0.1*vdd} fall=1
.meas tran stb_rise   trig v(static_b) val={0.1*vdd} rise=1 targ v(static_b) val={0.9*vdd} rise=1
.meas tran st_skew_f  trig v(static) val={vdd/2} fall=1 targ v(static_b) val={vdd/2} rise=1

* ----------------------------------------------------------------------------
* Ring period with the buses driven
* ----------------------------------------------------------------------------
.meas tran t_rev2     when v(xr.p0)={vdd/2} rise=2
.meas tran t_rev4     when v(xr.p0)={vdd/2} rise=4
.meas tran tp         param='(t_rev4-t_rev2)/32'
.meas tran lsb_ps     param='1e12*tp'

.end
