* ============================================================================
* ring16.sp   Ring of 16 NORA elements, feedback k = 3
* ============================================================================
.subckt ring16 start_pulse start_pulse_b precharge precharge_b enable enable_b
+ static static_b phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 vdd vss

* Elements, input from i-1, feedback from i+3; en_n and en_p are brought out
* to ring nets so that benches can probe them in the extracted ring too
xe0  n15 p15 n0  p0  nb0  pb0  phase0  static nb3  pb3  en_n0  en_p0  precharge precharge_b enable enable_b
+ start_pulse start_pulse_b vdd vss nora_initial
xe1  n0  p0  n1  p1  nb1  pb1  phase1  static nb4  pb4  en_n1  en_p1  precharge precharge_b enable enable_b vdd vss nora_element
xe2  n1  p1  n2  p2  nb2  pb2  phase2  static nb5  pb5  en_n2  en_p2  precharge precharge_b enable enable_b vdd vss nora_element
xe3  n2  p2  n3  p3  nb3  pb3  phase3  static nb6  pb6  en_n3  en_p3  precharge precharge_b enable enable_b vdd vss nora_element
xe4  n3  p3  n4  p4  nb4  pb4  phase4  static nb7  pb7  en_n4  en_p4  precharge precharge_b enable enable_b vdd vss nora_element
xe5  n4  p4  n5  p5  nb5  pb5  phase5  static nb8  pb8  en_n5  en_p5  precharge precharge_b enable enable_b vdd vss nora_element
xe6  n5  p5  n6  p6  nb6  pb6  phase6  static nb9  pb9  en_n6  en_p6  precharge precharge_b enable enable_b vdd vss nora_element
xe7  n6  p6  n7  p7  nb7  pb7  phase7  vdd    nb10 pb10 en_n7  en_p7  precharge precharge_b enable enable_b vdd vss nora_element
xe8  n7  p7  n8  p8  nb8  pb8  phase8  static nb11 pb11 en_n8  en_p8  precharge precharge_b enable enable_b vdd vss nora_element
xe9  n8  p8  n9  p9  nb9  pb9  phase9  static nb12 pb12 en_n9  en_p9  precharge precharge_b enable enable_b vdd vss nora_element
xe10 n9  p9  n10 p10 nb10 pb10 phase10 static nb13 pb13 en_n10 en_p10 precharge precharge_b enable enable_b vdd vss nora_element
xe11 n10 p10 n11 p11 nb11 pb11 phase11 static nb14 pb14 en_n11 en_p11 precharge precharge_b enable enable_b vdd vss nora_element
xe12 n11 p11 n12 p12 nb12 pb12 phase12 static nb15 pb15 en_n12 en_p12 precharge precharge_b enable enable_b vdd vss nora_element
xe13 n12 p12 n13 p13 nb13 pb13 phase13 static nb0  pb0  en_n13 en_p13 precharge precharge_b enable enable_b vdd vss nora_element
xe14 n13 p13 n14 p14 nb14 pb14 phase14 static nb1  pb1  en_n14 en_p14 precharge precharge_b enable enable_b vdd vss nora_element
xe15 n14 p14 n15 p15 nb15 pb15 phase15 vdd    nb2  pb2  en_n15 en_p15 precharge precharge_b enable enable_b vdd vss nora_element

* Sync-and-static latches
xl0  n0  p0  static static_b vdd vss sync_latch
xl1  n1  p1  static static_b vdd vss sync_latch
xl2  n2  p2  static static_b vdd vss sync_latch
xl3  n3  p3  static static_b vdd vss sync_latch
xl4  n4  p4  static static_b vdd vss sync_latch
xl5  n5  p5  static static_b vdd vss sync_latch
xl6  n6  p6  static static_b vdd vss sync_latch
xl7  n7  p7  static static_b vdd vss sync_latch
xl8  n8  p8  static static_b vdd vss sync_latch
xl9  n9  p9  static static_b vdd vss sync_latch
xl10 n10 p10 static static_b vdd vss sync_latch
xl11 n11 p11 static static_b vdd vss sync_latch
xl12 n12 p12 static static_b vdd vss sync_latch
xl13 n13 p13 static static_b vdd vss sync_latch
xl14 n14 p14 static static_b vdd vss sync_latch
xl15 n15 p15 static static_b vdd vss sync_latch

* Wire estimates until drawn: links one pitch, feedback three pitches
cw_n0  n0   vss 2f
cw_p0  p0   vss 2f
cw_nb0  nb0  vss 5f
cw_pb0  pb0  vss 5f
cw_n1  n1   vss 2f
cw_p1  p1   vss 2f
cw_nb1  nb1  vss 5f
cw_pb1  pb1  vss 5f
cw_n2  n2   vss 2f
cw_p2  p2   vss 2f
cw_nb2  nb2  vss 5f
cw_pb2  pb2  vss 5f
cw_n3  n3   vss 2f
cw_p3  p3   vss 2f
cw_nb3  nb3  vss 5f
cw_pb3  pb3  vss 5f
cw_n4  n4   vss 2f
cw_p4  p4   vss 2f
cw_nb4  nb4  vss 5f
cw_pb4  pb4  vss 5f
cw_n5  n5   vss 2f
cw_p5  p5   vss 2f
cw_nb5  nb5  vss 5f
cw_pb5  pb5  vss 5f
cw_n6  n6   vss 2f
cw_p6  p6   vss 2f
cw_nb6  nb6  vss 5f
cw_pb6  pb6  vss 5f
cw_n7  n7   vss 2f
cw_p7  p7   vss 2f
cw_nb7  nb7  vss 5f
cw_pb7  pb7  vss 5f
cw_n8  n8   vss 2f
cw_p8  p8   vss 2f
cw_nb8  nb8  vss 5f
cw_pb8  pb8  vss 5f
cw_n9  n9   vss 2f
cw_p9  p9   vss 2f
cw_nb9  nb9  vss 5f
cw_pb9  pb9  vss 5f
cw_n10 n10  vss 2f
cw_p10 p10  vss 2f
cw_nb10 nb10 vss 5f
cw_pb10 pb10 vss 5f
cw_n11 n11  vss 2f
cw_p11 p11  vss 2f
cw_nb11 nb11 vss 5f
cw_pb11 pb11 vss 5f
cw_n12 n12  vss 2f
cw_p12 p12  vss 2f
cw_nb12 nb12 vss 5f
cw_pb12 pb12 vss 5f
cw_n13 n13  vss 2f
cw_p13 p13  vss 2f
cw_nb13 nb13 vss 5f
cw_pb13 pb13 vss 5f
cw_n14 n14  vss 2f
cw_p14 p14  vss 2f
cw_nb14 nb14 vss 5f
cw_pb14 pb14 vss 5f
cw_n15 n15  vss 2f
cw_p15 p15  vss 2f
cw_nb15 nb15 vss 5f
cw_pb15 pb15 vss 5f

* Wire estimates until drawn: buses along both rows
cw_precharge   precharge   vss 20f
cw_precharge_b precharge_b vss 20f
cw_enable      enable      vss 20f
cw_enable_b    enable_b    vss 20f
cw_static      static      vss 20f
cw_static_b    static_b    vss 20f
.ends ring16
