* ============================================================================
* one_shot.sp   First firing of element 0 from the real one-shot
* ============================================================================
* snipt.model runs this deck after the header, the cells, t_end and the wire
* of elements 0 to 3 at their places in the extracted ring. Element 0 is
* started by the input buffer's one-shot, as after a Start pin edge; its ring
* inputs rest as element 15 leaves them, precharged. The same run gives the
* Start and Stop paths of the input buffer.

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Timeline
* ----------------------------------------------------------------------------
.param t_clear = 1n
.param t_arm   = 1.2n
.param t_start = 2n
.param t_stop  = 3.5n
.param edge    = 200p

* ----------------------------------------------------------------------------
* Pins and controls from 50 ohm sources
* ----------------------------------------------------------------------------
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+edge} {vdd})
vstop  stop_src  0 pwl(0 0 {t_stop} 0 {t_stop+edge} {vdd})
vclear clear_src 0 pwl(0 {vdd} {t_clear} {vdd} {t_clear+100p} 0)
varm   arm_src   0 pwl(0 0 {t_arm} 0 {t_arm+100p} {vdd})
vlow   low_src   0 0
rstart start_src start        50
rstop  stop_src  stop         50
rclear clear_src clear        50
rarm   arm_src   arm          50
rref   low_src   reference    50
rswin  low_src   start_window 50
rpwin  low_src   stop_window  50
rcal   low_src   calibrating  50
rst    low_src   st_in        50

* ----------------------------------------------------------------------------
* Input buffer and bus drivers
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

* ----------------------------------------------------------------------------
* Element 0 and its next three, ring inputs precharged
* ----------------------------------------------------------------------------
vring_n ring_n_src 0 {vdd}
vring_p ring_p_src 0 0
rring_n ring_n_src n15 50
rring_p ring_p_src p15 50

xe0 n15 p15 n0 p0 nb0 pb0 phase0 static nb3 pb3 en_n0 en_p0
+ precharge precharge_b enable enable_b start_pulse start_pulse_b vdd 0 nora_initial
xe1 n0  p0  n1 p1 nb1 pb1 phase1 static 0   vdd en_n1 en_p1
+ precharge precharge_b enable enable_b vdd 0 nora_element
xe2 n1  p1  n2 p2 nb2 pb2 phase2 static 0   vdd en_n2 en_p2
+ precharge precharge_b enable enable_b vdd 0 nora_element
xe3 n2  p2  n3 p3 nb3 pb3 phase3 static 0   vdd en_n3 en_p3
+ precharge precharge_b enable enable_b vdd 0 nora_element
xl0 n0 p0 static static_b vdd 0 sync_latch
xl1 n1 p1 static static_b vdd 0 sync_latch
xl2 n2 p2 static static_b vdd 0 sync_latch
xl3 n3 p3 static static_b vdd 0 sync_latch

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.save v(start) v(stop) v(arm) v(started) v(stopped) v(enable) v(n0) v(p0)
.options trtol=1 klu
.tran 1p {t_end} 0 10p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata one_shot.dat start stop arm started stopped enable n0 p0
.endc
