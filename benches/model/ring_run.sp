* ============================================================================
* ring_run.sp   Extracted ring for a few revolutions after Start
* ============================================================================
* snipt.model runs this deck after the header, the cells and t_end, in the
* nominal run of each corner only. The ring is started through the input
* buffer's one-shot, as in the analog core.

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Timeline
* ----------------------------------------------------------------------------
.param t_clear = 1n
.param t_arm   = 1.2n
.param t_start = 2n
.param edge    = 200p

* ----------------------------------------------------------------------------
* Pins and controls from 50 ohm sources
* ----------------------------------------------------------------------------
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+edge} {vdd})
vclear clear_src 0 pwl(0 {vdd} {t_clear} {vdd} {t_clear+100p} 0)
varm   arm_src   0 pwl(0 0 {t_arm} 0 {t_arm+100p} {vdd})
vlow   low_src   0 0
rstart start_src start        50
rclear clear_src clear        50
rarm   arm_src   arm          50
rstop  low_src   stop         50
rref   low_src   reference    50
rswin  low_src   start_window 50
rpwin  low_src   stop_window  50
rcal   low_src   calibrating  50
rst    low_src   st_in        50

* ----------------------------------------------------------------------------
* Input buffer, bus drivers and ring
* ----------------------------------------------------------------------------
xinput start stop reference start_window stop_window calibrating arm clear
+ start_pulse start_pulse_b started started_b stopped run_enable vdd 0 input_buffer

xpre clear      precharge precharge_b vdd 0 bus_driver
xen  run_enable enable    enable_b    vdd 0 bus_driver
xst  st_in      static    static_b    vdd 0 bus_driver

* Wire estimates of the analog core and the logic inputs
cw_start   start_pulse   0 8f
cw_start_b start_pulse_b 0 8f
cw_enable  run_enable    0 8f
cw_started started       0 5f
cw_stopped stopped       0 5f

xr start_pulse start_pulse_b precharge precharge_b enable enable_b static static_b
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd 0 ring16

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.save v(xr.p0) v(xr.p1) v(xr.p2) v(xr.p3) v(xr.p4) v(xr.p5) v(xr.p6) v(xr.p7)
+ v(xr.p8) v(xr.p9) v(xr.p10) v(xr.p11) v(xr.p12) v(xr.p13) v(xr.p14) v(xr.p15)
.options trtol=1 klu
.tran 1p {t_end} 0 10p

.control
run
let index = 0
while index < 16
  let p{$&index} = v(xr.p{$&index})
  let index = index + 1
end
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ring_run.dat p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
.endc
