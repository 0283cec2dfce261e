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
.ends ring16
