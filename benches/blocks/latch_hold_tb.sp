latch_hold_tb
* ============================================================================
* latch_hold_tb.sp   Sync latch holding a fired and an idle element
* ============================================================================
.include spice/nora_element.sp
.include spice/bus_driver.sp

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Sequence of a reading through kit buffers and the ring's bus drivers
* ----------------------------------------------------------------------------
* Precharge to 1 ns, Arm, element a fired at 2 ns, Freeze at 3 ns, then
* Static from 4 ns for four reference cycles, longer than Static and Read.
vpre  pre_src  0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
ven   en_src   0 pwl(0 0 1.2n 0 1.3n {vdd} 3n {vdd} 3.1n 0)
vst   st_src   0 pwl(0 0 4n 0 4.1n {vdd})
xbpre pre_src  0 0 vdd vdd pre_in    sky130_fd_sc_hd__buf_2
xben  en_src   0 0 vdd vdd en_in     sky130_fd_sc_hd__buf_2
xbst  st_src   0 0 vdd vdd static_in sky130_fd_sc_hd__buf_2
xpre  pre_in    precharge precharge_b vdd 0 bus_driver
xen   en_in     enable    enable_b    vdd 0 bus_driver
xst   static_in static    static_b    vdd 0 bus_driver

vfire fire_src 0 pwl(0 0 2n 0 2.1n {vdd})
xbin  fire_src 0 0 vdd vdd in_p sky130_fd_sc_hd__buf_2
xiin  fire_src 0 0 vdd vdd in_n sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Element a fires, element b stays precharged
* ----------------------------------------------------------------------------
xa in_n in_p na pa nba pba phase_a static 0 vdd en_na en_pa
+ precharge precharge_b enable enable_b vdd 0 nora_element
xb vdd 0 nb pb nbb pbb phase_b static 0 vdd en_nb en_pb
+ precharge precharge_b enable enable_b vdd 0 nora_element
xla na pa static static_b vdd 0 sync_latch
xlb nb pb static static_b vdd 0 sync_latch

.options trtol=1 klu
.tran 100p 104n 0 1n

* ----------------------------------------------------------------------------
* Worst level of each node during Static, as a share of half the supply
* ----------------------------------------------------------------------------
.meas tran na_max max v(na) from=4n to=104n
.meas tran pa_min min v(pa) from=4n to=104n
.meas tran nb_min min v(nb) from=4n to=104n
.meas tran pb_max max v(pb) from=4n to=104n
.meas tran held_pct param='100*min(min(vdd/2-na_max, pa_min-vdd/2), min(nb_min-vdd/2, vdd/2-pb_max))/(vdd/2)'
.end
