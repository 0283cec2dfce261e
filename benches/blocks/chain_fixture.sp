* ============================================================================
* chain_fixture.sp   Open chain of NORA elements around a device under test
* ============================================================================
.include spice/nora_element.sp
.include spice/sync_latch.sp
.include spice/bus_driver.sp

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Buses through kit buffers and the ring's bus drivers
* ----------------------------------------------------------------------------
vpre  pre_src  0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
ven   en_src   0 pwl(0 0 1.2n 0 1.3n {vdd})
vlow  low_src  0 0
xbpre pre_src  0 0 vdd vdd pre_in    sky130_fd_sc_hd__buf_2
xben  en_src   0 0 vdd vdd en_in     sky130_fd_sc_hd__buf_2
xbst  low_src  0 0 vdd vdd static_in sky130_fd_sc_hd__buf_2
xpre  pre_in    precharge precharge_b vdd 0 bus_driver
xen   en_in     enable    enable_b    vdd 0 bus_driver
xst   static_in static    static_b    vdd 0 bus_driver

* ----------------------------------------------------------------------------
* First element fired by kit gates, as if its predecessor had fired
* ----------------------------------------------------------------------------
vfire fire_src 0 pwl(0 0 2n 0 2.1n {vdd})
xbin  fire_src 0 0 vdd vdd in_p sky130_fd_sc_hd__buf_4
xiin  fire_src 0 0 vdd vdd in_n sky130_fd_sc_hd__inv_4

* ----------------------------------------------------------------------------
* Chain, feedback from i+3 where the chain has it
* ----------------------------------------------------------------------------
* Element 2 is the device under test, placed by the deck that includes this.
* Elements 4 to 6 keep their feedback inputs idle, so no element is
* precharged again during the run.
xe0 in_n in_p n0 p0 nb0 pb0 phase0 static nb3 pb3 en_n0 en_p0
+ precharge precharge_b enable enable_b vdd 0 nora_element
xe1 n0 p0 n1 p1 nb1 pb1 phase1 static nb4 pb4 en_n1 en_p1
+ precharge precharge_b enable enable_b vdd 0 nora_element
xe3 n2 p2 n3 p3 nb3 pb3 phase3 static nb6 pb6 en_n3 en_p3
+ precharge precharge_b enable enable_b vdd 0 nora_element
xe4 n3 p3 n4 p4 nb4 pb4 phase4 static 0 vdd en_n4 en_p4
+ precharge precharge_b enable enable_b vdd 0 nora_element
xe5 n4 p4 n5 p5 nb5 pb5 phase5 static 0 vdd en_n5 en_p5
+ precharge precharge_b enable enable_b vdd 0 nora_element
xe6 n5 p5 n6 p6 nb6 pb6 phase6 static 0 vdd en_n6 en_p6
+ precharge precharge_b enable enable_b vdd 0 nora_element
xl0 n0 p0 static static_b vdd 0 sync_latch
xl1 n1 p1 static static_b vdd 0 sync_latch
xl2 n2 p2 static static_b vdd 0 sync_latch
xl3 n3 p3 static static_b vdd 0 sync_latch
xl4 n4 p4 static static_b vdd 0 sync_latch
xl5 n5 p5 static static_b vdd 0 sync_latch
xl6 n6 p6 static static_b vdd 0 sync_latch

.options trtol=1 klu
.tran 100p 4n 0 20p

* ----------------------------------------------------------------------------
* Delay of element 2, each half from the other half of element 1
* ----------------------------------------------------------------------------
.meas tran n1_fall when v(n1)={vdd/2} fall=1
.meas tran p1_rise when v(p1)={vdd/2} rise=1
.meas tran n2_fall when v(n2)={vdd/2} fall=1
.meas tran p2_rise when v(p2)={vdd/2} rise=1
.meas tran n5_fall when v(n5)={vdd/2} fall=1
.meas tran p5_rise when v(p5)={vdd/2} rise=1
.meas tran delay_ps       param='1e12*((n2_fall-p1_rise)+(p2_rise-n1_fall))/2'
.meas tran chain_delay_ps param='1e12*((n5_fall-n1_fall)+(p5_rise-p1_rise))/8'
