tspc_div8_tb
* ============================================================================
* tspc_div8_tb.sp   Divider on ring taps and on bench taps
* ============================================================================
.include spice/ring16.sp

vdd  vdd  0 {vdd}
vdiv vdiv 0 {vdd}

* ----------------------------------------------------------------------------
* Ring controls through kit buffers
* ----------------------------------------------------------------------------
* The ring runs from 3 ns to 33 ns. Hold rises 100 ns after the stop.
* Static, hold and then clear return at 415 ns to 420 ns for a second clear.
vpre  pre_src  0 pwl(0 {vdd} 2n {vdd} 2.1n 0 420n 0 420.1n {vdd})
ven   en_src   0 pwl(0 0 2.2n 0 2.3n {vdd} 33n {vdd} 33.1n 0)
vst   st_src   0 pwl(0 0 34n 0 34.1n {vdd} 415n {vdd} 415.1n 0)
vhold hold_src 0 pwl(0 0 133n 0 133.1n {vdd} 418n {vdd} 418.1n 0)
vsp   sp_src   0 pwl(0 0 3n 0 3.05n {vdd} 3.3n {vdd} 3.35n 0)
vspb  spb_src  0 pwl(0 {vdd} 3n {vdd} 3.05n 0 3.3n 0 3.35n {vdd})
xbpre  pre_src  0 0 vdd vdd clear         sky130_fd_sc_hd__buf_2
xben   en_src   0 0 vdd vdd en_in         sky130_fd_sc_hd__buf_2
xbst   st_src   0 0 vdd vdd st_in         sky130_fd_sc_hd__buf_2
xbhold hold_src 0 0 vdd vdd hold          sky130_fd_sc_hd__buf_2
xbsp   sp_src   0 0 vdd vdd start_pulse   sky130_fd_sc_hd__buf_2
xbspb  spb_src  0 0 vdd vdd start_pulse_b sky130_fd_sc_hd__buf_2

xpre clear precharge precharge_b vdd 0 bus_driver
xen  en_in enable    enable_b    vdd 0 bus_driver
xst  st_in static    static_b    vdd 0 bus_driver

xr start_pulse start_pulse_b precharge precharge_b enable enable_b static static_b
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd 0 ring16

* ----------------------------------------------------------------------------
* Bench taps, 1.6 GHz and 190 ps high, 1.4 ns at the slow corner
* ----------------------------------------------------------------------------
* Twelve edges ending high (count 12, bits 100) and eleven ending low (count 11, bits 011).
* The first edge comes about 450 ps after clear falls.
.param tap_period = {vdd < 1.7 ? 1.4n : 0.625n}
.param tap_flat   = {vdd < 1.7 ? 0.5n : 0.16n}
vtap_high high_src 0 pwl(0 0 {2.6n+0*tap_period} 0 {2.6n+0*tap_period+30p} {vdd} {2.6n+0*tap_period+30p+tap_flat} {vdd}
+ {2.6n+0*tap_period+60p+tap_flat} 0 {2.6n+1*tap_period} 0 {2.6n+1*tap_period+30p} {vdd} {2.6n+1*tap_period+30p+tap_flat} {vdd}
+ {2.6n+1*tap_period+60p+tap_flat} 0 {2.6n+2*tap_period} 0 {2.6n+2*tap_period+30p} {vdd} {2.6n+2*tap_period+30p+tap_flat} {vdd}
+ {2.6n+2*tap_period+60p+tap_flat} 0 {2.6n+3*tap_period} 0 {2.6n+3*tap_period+30p} {vdd} {2.6n+3*tap_period+30p+tap_flat} {vdd}
+ {2.6n+3*tap_period+60p+tap_flat} 0 {2.6n+4*tap_period} 0 {2.6n+4*tap_period+30p} {vdd} {2.6n+4*tap_period+30p+tap_flat} {vdd}
+ {2.6n+4*tap_period+60p+tap_flat} 0 {2.6n+5*tap_period} 0 {2.6n+5*tap_period+30p} {vdd} {2.6n+5*tap_period+30p+tap_flat} {vdd}
+ {2.6n+5*tap_period+60p+tap_flat} 0 {2.6n+6*tap_period} 0 {2.6n+6*tap_period+30p} {vdd} {2.6n+6*tap_period+30p+tap_flat} {vdd}
+ {2.6n+6*tap_period+60p+tap_flat} 0 {2.6n+7*tap_period} 0 {2.6n+7*tap_period+30p} {vdd} {2.6n+7*tap_period+30p+tap_flat} {vdd}
+ {2.6n+7*tap_period+60p+tap_flat} 0 {2.6n+8*tap_period} 0 {2.6n+8*tap_period+30p} {vdd} {2.6n+8*tap_period+30p+tap_flat} {vdd}
+ {2.6n+8*tap_period+60p+tap_flat} 0 {2.6n+9*tap_period} 0 {2.6n+9*tap_period+30p} {vdd} {2.6n+9*tap_period+30p+tap_flat} {vdd}
+ {2.6n+9*tap_period+60p+tap_flat} 0 {2.6n+10*tap_period} 0 {2.6n+10*tap_period+30p} {vdd} {2.6n+10*tap_period+30p+tap_flat} {vdd}
+ {2.6n+10*tap_period+60p+tap_flat} 0 {2.6n+11*tap_period} 0 {2.6n+11*tap_period+30p} {vdd})
vtap_low  low_src  0 pwl(0 0 {2.6n+0*tap_period} 0 {2.6n+0*tap_period+30p} {vdd} {2.6n+0*tap_period+30p+tap_flat} {vdd}
+ {2.6n+0*tap_period+60p+tap_flat} 0 {2.6n+1*tap_period} 0 {2.6n+1*tap_period+30p} {vdd} {2.6n+1*tap_period+30p+tap_flat} {vdd}
+ {2.6n+1*tap_period+60p+tap_flat} 0 {2.6n+2*tap_period} 0 {2.6n+2*tap_period+30p} {vdd} {2.6n+2*tap_period+30p+tap_flat} {vdd}
+ {2.6n+2*tap_period+60p+tap_flat} 0 {2.6n+3*tap_period} 0 {2.6n+3*tap_period+30p} {vdd} {2.6n+3*tap_period+30p+tap_flat} {vdd}
+ {2.6n+3*tap_period+60p+tap_flat} 0 {2.6n+4*tap_period} 0 {2.6n+4*tap_period+30p} {vdd} {2.6n+4*tap_period+30p+tap_flat} {vdd}
+ {2.6n+4*tap_period+60p+tap_flat} 0 {2.6n+5*tap_period} 0 {2.6n+5*tap_period+30p} {vdd} {2.6n+5*tap_period+30p+tap_flat} {vdd}
+ {2.6n+5*tap_period+60p+tap_flat} 0 {2.6n+6*tap_period} 0 {2.6n+6*tap_period+30p} {vdd} {2.6n+6*tap_period+30p+tap_flat} {vdd}
+ {2.6n+6*tap_period+60p+tap_flat} 0 {2.6n+7*tap_period} 0 {2.6n+7*tap_period+30p} {vdd} {2.6n+7*tap_period+30p+tap_flat} {vdd}
+ {2.6n+7*tap_period+60p+tap_flat} 0 {2.6n+8*tap_period} 0 {2.6n+8*tap_period+30p} {vdd} {2.6n+8*tap_period+30p+tap_flat} {vdd}
+ {2.6n+8*tap_period+60p+tap_flat} 0 {2.6n+9*tap_period} 0 {2.6n+9*tap_period+30p} {vdd} {2.6n+9*tap_period+30p+tap_flat} {vdd}
+ {2.6n+9*tap_period+60p+tap_flat} 0 {2.6n+10*tap_period} 0 {2.6n+10*tap_period+30p} {vdd} {2.6n+10*tap_period+30p+tap_flat} {vdd}
+ {2.6n+10*tap_period+60p+tap_flat} 0)
xbhigh high_src 0 0 vdd vdd tap_high sky130_fd_sc_hd__buf_2
xblow  low_src  0 0 vdd vdd tap_low  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Dividers
* ----------------------------------------------------------------------------
xring ph15     ph7      clear hold ring_q0 ring_q1 ring_q2 ring_qh ring_div vdiv 0 tspc_div8
xhigh tap_high tap_high clear hold high_q0 high_q1 high_q2 high_qh high_div vdd  0 tspc_div8
xlow  tap_low  tap_low  clear hold low_q0  low_q1  low_q2  low_qh  low_div  vdd  0 tspc_div8
cw_ring ring_div 0 10f
cw_high high_div 0 10f
cw_low  low_div  0 10f

.tran 2p 440n 0 20p

* ----------------------------------------------------------------------------
* Ring taps, reference count
* ----------------------------------------------------------------------------
.meas tran supply           find v(vdd) at=1n
.meas tran tap_first        when v(ph15)={vdd/2} rise=1
.meas tran tap_rev2         when v(ph15)={vdd/2} rise=2
.meas tran tap_rev6         when v(ph15)={vdd/2} rise=6
.meas tran tap_last         when v(ph15)={vdd/2} rise=last
.meas tran tap_period       param='(tap_rev6-tap_rev2)/4'
.meas tran tap_high_time    trig v(ph15) val={vdd/2} rise=3 targ v(ph15) val={vdd/2} fall=3
.meas tran tap_edges        param='floor((tap_last-tap_first)/tap_period+0.5)+1'
.meas tran half_first       when v(ph7)={vdd/2} rise=1
.meas tran half_last        when v(ph7)={vdd/2} rise=last
.meas tran half_edges       param='floor((half_last-half_first)/tap_period+0.5)+1'

* ----------------------------------------------------------------------------
* Ring taps, divider count
* ----------------------------------------------------------------------------
.meas tran div_first        when v(ring_div)={vdd/2} rise=1
.meas tran div_last         when v(ring_div)={vdd/2} rise=last
.meas tran div_edges        param='floor((div_last-div_first)/(8*tap_period)+0.5)+1'
.meas tran ring_v0          find v(ring_q0) at=35n
.meas tran ring_v1          find v(ring_q1) at=35n
.meas tran ring_v2          find v(ring_q2) at=35n
.meas tran ring_vh          find v(ring_qh) at=35n
.meas tran ring_count       param='8*div_edges+4*floor(ring_v2/supply+0.5)+2*floor(ring_v1/supply+0.5)+floor(ring_v0/supply+0.5)'
.meas tran count_error      param='ring_count-tap_edges'
.meas tran half_error       param='floor(ring_vh/supply+0.5)-(half_edges-2*floor(half_edges/2))'
.meas tran i_div            avg i(vdiv) from=5n to=32n
.meas tran power_mw         param='-i_div*supply*1e3'

* ----------------------------------------------------------------------------
* Ring taps, hold after the stop
* ----------------------------------------------------------------------------
.meas tran ring_v0_hold     find v(ring_q0) at=333n
.meas tran ring_v1_hold     find v(ring_q1) at=333n
.meas tran ring_v2_hold     find v(ring_q2) at=333n
.meas tran ring_vh_hold     find v(ring_qh) at=333n
.meas tran ring_hold_error  param='abs(ring_v0_hold-ring_v0)+abs(ring_v1_hold-ring_v1)+abs(ring_v2_hold-ring_v2)+abs(ring_vh_hold-ring_vh)'
.meas tran ring_div_swing   pp v(ring_div) from=36n to=415n
.meas tran ring_stage_swing pp v(xring.bit0_q) from=36n to=333n

* ----------------------------------------------------------------------------
* Bench taps, count and hold
* ----------------------------------------------------------------------------
.meas tran clear_to_tap     trig v(clear) val={vdd/2} fall=1 targ v(tap_high) val={vdd/2} rise=1
.meas tran high_div_first   when v(high_div)={vdd/2} rise=1
.meas tran high_v0          find v(high_q0) at=25n
.meas tran high_v1          find v(high_q1) at=25n
.meas tran high_v2          find v(high_q2) at=25n
.meas tran high_vh          find v(high_qh) at=25n
.meas tran high_vd          find v(high_div) at=25n
.meas tran high_count       param='4*floor(high_v2/supply+0.5)+2*floor(high_v1/supply+0.5)+floor(high_v0/supply+0.5)'
.meas tran high_count_error param='floor(high_count+0.5)-4'
.meas tran low_v0           find v(low_q0) at=25n
.meas tran low_v1           find v(low_q1) at=25n
.meas tran low_v2           find v(low_q2) at=25n
.meas tran low_vh           find v(low_qh) at=25n
.meas tran low_vd           find v(low_div) at=25n
.meas tran low_count        param='4*floor(low_v2/supply+0.5)+2*floor(low_v1/supply+0.5)+floor(low_v0/supply+0.5)'
.meas tran low_count_error  param='floor(low_count+0.5)-3'
.meas tran high_v0_hold     find v(high_q0) at=320n
.meas tran high_v1_hold     find v(high_q1) at=320n
.meas tran high_v2_hold     find v(high_q2) at=320n
.meas tran high_vh_hold     find v(high_qh) at=320n
.meas tran low_v0_hold      find v(low_q0) at=320n
.meas tran low_v1_hold      find v(low_q1) at=320n
.meas tran low_v2_hold      find v(low_q2) at=320n
.meas tran low_vh_hold      find v(low_qh) at=320n
.meas tran high_hold_error  param='abs(high_v0_hold-high_v0)+abs(high_v1_hold-high_v1)+abs(high_v2_hold-high_v2)+abs(high_vh_hold-high_vh)'
.meas tran low_hold_error   param='abs(low_v0_hold-low_v0)+abs(low_v1_hold-low_v1)+abs(low_v2_hold-low_v2)+abs(low_vh_hold-low_vh)'
.meas tran high_stage_swing pp v(xhigh.bit0_qb) from=25n to=320n
.meas tran low_stage_swing  pp v(xlow.bit0_qb) from=25n to=320n

* ----------------------------------------------------------------------------
* Second clear with taps stopped high and low
* ----------------------------------------------------------------------------
.meas tran ring_q_max       max v(ring_q0) from=430n to=440n
.meas tran high_q_max       max v(high_q0) from=430n to=440n
.meas tran low_q_max        max v(low_q0) from=430n to=440n
.meas tran high_qh_max      max v(high_qh) from=430n to=440n
.meas tran low_qh_max       max v(low_qh) from=430n to=440n
.meas tran high_q1_max      max v(high_q1) from=430n to=440n
.meas tran low_q1_max       max v(low_q1) from=430n to=440n
.meas tran high_q2_max      max v(high_q2) from=430n to=440n
.meas tran low_q2_max       max v(low_q2) from=430n to=440n
.meas tran ring_div_max     max v(ring_div) from=430n to=440n
.meas tran high_div_max     max v(high_div) from=430n to=440n
.meas tran low_div_max      max v(low_div) from=430n to=440n

.end
