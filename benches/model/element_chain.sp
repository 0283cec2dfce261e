* ============================================================================
* element_chain.sp   Running-ring delays of every element, one wavefront
* ============================================================================
* snipt.model runs this deck after the header, the cells, t_end and the wire
* of every link and feedback net, which it takes from the extracted ring.
*
* Slot s holds ring element (s + 13) mod 16. Slots 0 and 1 (elements 13 and
* 14) carry the feedback loads of elements 0 and 1 and bring the two halves
* of the wavefront into step; slot 2 is the predecessor, loaded as element
* 15; slots 3 to 18 are elements 0 to 15, whose delays are measured; slots
* 19 to 24 (elements 0 to 5) precharge and re-enable the last of them.
* Element 0 is nora_initial with Start held off, so it fires through its ring
* inputs as in every revolution after the first.

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Buses from 50 ohm sources through the ring's bus drivers
* ----------------------------------------------------------------------------
vpre  pre_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
ven   en_src  0 pwl(0 0 1.2n 0 1.3n {vdd})
vst   st_src  0 0
rpre  pre_src pre_in 50
ren   en_src  en_in  50
rst   st_src  st_in  50
xpre  pre_in precharge precharge_b vdd 0 bus_driver
xen   en_in  enable    enable_b    vdd 0 bus_driver
xst   st_in  static    static_b    vdd 0 bus_driver

* Start devices of both nora_initial slots held off
vsp   sp_src  0 0
vspb  spb_src 0 {vdd}
rsp   sp_src  start_pulse   50
rspb  spb_src start_pulse_b 50

* ----------------------------------------------------------------------------
* Wavefront into slot 0, both halves at once
* ----------------------------------------------------------------------------
vfire_p fire_p 0 pwl(0 0 2n 0 2.06n {vdd})
vfire_n fire_n 0 pwl(0 {vdd} 2n {vdd} 2.06n 0)
rfire_p fire_p src_p 50
rfire_n fire_n src_n 50

* ----------------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------------
xs0  src_n src_p n0   p0   nb0   pb0   phase0   static nb3   pb3   en_n0   en_p0
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs1  n0    p0    n1   p1   nb1   pb1   phase1   static nb4   pb4   en_n1   en_p1
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs2  n1    p1    n2   p2   nb2   pb2   phase2   vdd    nb5   pb5   en_n2   en_p2
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs3  n2    p2    n3   p3   nb3   pb3   phase3   static nb6   pb6   en_n3   en_p3
+ precharge precharge_b enable enable_b start_pulse start_pulse_b vdd 0 nora_initial
xs4  n3    p3    n4   p4   nb4   pb4   phase4   static nb7   pb7   en_n4   en_p4
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs5  n4    p4    n5   p5   nb5   pb5   phase5   static nb8   pb8   en_n5   en_p5
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs6  n5    p5    n6   p6   nb6   pb6   phase6   static nb9   pb9   en_n6   en_p6
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs7  n6    p6    n7   p7   nb7   pb7   phase7   static nb10  pb10  en_n7   en_p7
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs8  n7    p7    n8   p8   nb8   pb8   phase8   static nb11  pb11  en_n8   en_p8
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs9  n8    p8    n9   p9   nb9   pb9   phase9   static nb12  pb12  en_n9   en_p9
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs10 n9    p9    n10  p10  nb10  pb10  phase10  vdd    nb13  pb13  en_n10  en_p10
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs11 n10   p10   n11  p11  nb11  pb11  phase11  static nb14  pb14  en_n11  en_p11
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs12 n11   p11   n12  p12  nb12  pb12  phase12  static nb15  pb15  en_n12  en_p12
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs13 n12   p12   n13  p13  nb13  pb13  phase13  static nb16  pb16  en_n13  en_p13
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs14 n13   p13   n14  p14  nb14  pb14  phase14  static nb17  pb17  en_n14  en_p14
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs15 n14   p14   n15  p15  nb15  pb15  phase15  static nb18  pb18  en_n15  en_p15
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs16 n15   p15   n16  p16  nb16  pb16  phase16  static nb19  pb19  en_n16  en_p16
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs17 n16   p16   n17  p17  nb17  pb17  phase17  static nb20  pb20  en_n17  en_p17
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs18 n17   p17   n18  p18  nb18  pb18  phase18  vdd    nb21  pb21  en_n18  en_p18
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs19 n18   p18   n19  p19  nb19  pb19  phase19  static nb22  pb22  en_n19  en_p19
+ precharge precharge_b enable enable_b start_pulse start_pulse_b vdd 0 nora_initial
xs20 n19   p19   n20  p20  nb20  pb20  phase20  static nb23  pb23  en_n20  en_p20
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs21 n20   p20   n21  p21  nb21  pb21  phase21  static nb24  pb24  en_n21  en_p21
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs22 n21   p21   n22  p22  nb22  pb22  phase22  static 0     vdd   en_n22  en_p22
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs23 n22   p22   n23  p23  nb23  pb23  phase23  static 0     vdd   en_n23  en_p23
+ precharge precharge_b enable enable_b vdd 0 nora_element
xs24 n23   p23   n24  p24  nb24  pb24  phase24  static 0     vdd   en_n24  en_p24
+ precharge precharge_b enable enable_b vdd 0 nora_element

* Sync latches
xl0  n0   p0   static static_b vdd 0 sync_latch
xl1  n1   p1   static static_b vdd 0 sync_latch
xl2  n2   p2   static static_b vdd 0 sync_latch
xl3  n3   p3   static static_b vdd 0 sync_latch
xl4  n4   p4   static static_b vdd 0 sync_latch
xl5  n5   p5   static static_b vdd 0 sync_latch
xl6  n6   p6   static static_b vdd 0 sync_latch
xl7  n7   p7   static static_b vdd 0 sync_latch
xl8  n8   p8   static static_b vdd 0 sync_latch
xl9  n9   p9   static static_b vdd 0 sync_latch
xl10 n10  p10  static static_b vdd 0 sync_latch
xl11 n11  p11  static static_b vdd 0 sync_latch
xl12 n12  p12  static static_b vdd 0 sync_latch
xl13 n13  p13  static static_b vdd 0 sync_latch
xl14 n14  p14  static static_b vdd 0 sync_latch
xl15 n15  p15  static static_b vdd 0 sync_latch
xl16 n16  p16  static static_b vdd 0 sync_latch
xl17 n17  p17  static static_b vdd 0 sync_latch
xl18 n18  p18  static static_b vdd 0 sync_latch
xl19 n19  p19  static static_b vdd 0 sync_latch
xl20 n20  p20  static static_b vdd 0 sync_latch
xl21 n21  p21  static static_b vdd 0 sync_latch
xl22 n22  p22  static static_b vdd 0 sync_latch
xl23 n23  p23  static static_b vdd 0 sync_latch
xl24 n24  p24  static static_b vdd 0 sync_latch

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* A 10 ps largest step keeps every delay within 0.2 ps of a 5 ps step at tt,
* at half the time.
.save v(n0) v(p0) v(en_n0) v(en_p0) v(n1) v(p1) v(en_n1) v(en_p1) v(n2) v(p2) v(en_n2) v(en_p2) v(n3)
+ v(p3) v(en_n3) v(en_p3) v(n4) v(p4) v(en_n4) v(en_p4) v(n5) v(p5) v(en_n5) v(en_p5) v(n6) v(p6)
+ v(en_n6) v(en_p6) v(n7) v(p7) v(en_n7) v(en_p7) v(n8) v(p8) v(en_n8) v(en_p8) v(n9) v(p9) v(en_n9)
+ v(en_p9) v(n10) v(p10) v(en_n10) v(en_p10) v(n11) v(p11) v(en_n11) v(en_p11) v(n12) v(p12) v(en_n12)
+ v(en_p12) v(n13) v(p13) v(en_n13) v(en_p13) v(n14) v(p14) v(en_n14) v(en_p14) v(n15) v(p15)
+ v(en_n15) v(en_p15) v(n16) v(p16) v(en_n16) v(en_p16) v(n17) v(p17) v(en_n17) v(en_p17) v(n18)
+ v(p18) v(en_n18) v(en_p18) v(n19) v(p19) v(en_n19) v(en_p19) v(n20) v(p20) v(en_n20) v(en_p20)
+ v(n21) v(p21) v(en_n21) v(en_p21) v(n22) v(p22) v(en_n22) v(en_p22) v(n23) v(p23) v(en_n23)
+ v(en_p23) v(n24) v(p24) v(en_n24) v(en_p24)
.options trtol=1 klu
.tran 1p {t_end} 0 10p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata chain.dat n0 p0 en_n0 en_p0 n1 p1 en_n1 en_p1 n2 p2 en_n2 en_p2 n3 p3 en_n3 en_p3 n4 p4 en_n4 en_p4 n5 p5 en_n5 en_p5 n6 p6 en_n6 en_p6 n7 p7 en_n7 en_p7 n8 p8 en_n8 en_p8 n9 p9 en_n9 en_p9 n10 p10 en_n10 en_p10 n11 p11 en_n11 en_p11 n12 p12 en_n12 en_p12 n13 p13 en_n13 en_p13 n14 p14 en_n14 en_p14 n15 p15 en_n15 en_p15 n16 p16 en_n16 en_p16 n17 p17 en_n17 en_p17 n18 p18 en_n18 en_p18 n19 p19 en_n19 en_p19 n20 p20 en_n20 en_p20 n21 p21 en_n21 en_p21 n22 p22 en_n22 en_p22 n23 p23 en_n23 en_p23 n24 p24 en_n24 en_p24
.endc
