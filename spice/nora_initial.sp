* ============================================================================
* nora_initial.sp   Initial NORA element gated by Start
* ============================================================================
.subckt nora_initial in_n in_p out_n out_p outb_n outb_p phase phase_enable
+ fb_n fb_p en_n en_p precharge precharge_b enable enable_b start_pulse start_pulse_b vdd vss

* n-NORA inverter
xn_pre     out_n  pre_n  vdd    vdd         sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ precharge inside t_pre against the sync pull-down
xn_in      out_n  in_p   foot_n vss         sky130_fd_pr__nfet_01v8 w=2.2  l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ area for matching, sets tp against the next p input
xn_start   out_n start_pulse foot_n vss     sky130_fd_pr__nfet_01v8 w=1.1  l=0.3  ad=0.319 as=0.319 pd=2.78 ps=2.78 $ long for matching, fires with the p start at tt
xn_foot    foot_n en_n   vss    vss         sky130_fd_pr__nfet_01v8 w=2.2  l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ equal to the input, wider costs power

* p-NORA inverter
xp_pre     out_p  pre_p  vss    vss         sky130_fd_pr__nfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ precharge inside t_pre against the sync pull-up
xp_in      out_p  in_n   head_p vdd         sky130_fd_pr__pfet_01v8 w=4.4  l=0.15 ad=1.28  as=1.28  pd=9.38 ps=9.38 $ twice the n input for hole mobility
xp_start   out_p start_pulse_b head_p vdd   sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matched to the n start, both halves fire together
xp_head    head_p en_p   vdd    vdd         sky130_fd_pr__pfet_01v8 w=4.4  l=0.15 ad=1.28  as=1.28  pd=9.38 ps=9.38 $ equal to the input, wider costs power

* Keepers
xn_keep    out_n  outb_n vdd    vdd         sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds 10 us at ff 85 C, long so tp barely sees it
xp_keep    out_p  outb_p vss    vss         sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds 10 us at ff 85 C, long so tp barely sees it

* Output inverters
xn_outp    outb_n out_n  vdd    vdd         sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ feedback wire and four gates inside t_pre
xn_outn    outb_n out_n  vss    vss         sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half the PMOS, feedback edge inside t_en
xp_outp    outb_p out_p  vdd    vdd         sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ feedback wire, four gates and readout inside t_en
xp_outn    outb_p out_p  vss    vss         sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half the PMOS, feedback edge inside t_pre

* Precharge gating, pre_n = NOR(precharge, fb_n)
xpre_n_p1  pre_n_m precharge   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ release edge only, not timed
xpre_n_p2  pre_n   fb_n        pre_n_m vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ release edge only, not timed
xpre_n_n1  pre_n   precharge   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ global precharge is slow and static
xpre_n_n2  pre_n   fb_n        vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ t_pre edge into the precharge PMOS

* Enable gating, en_n = NOR(enable_b, fb_n)
xen_n_p1   en_n_m  enable_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ series pair drives the foot inside t_en
xen_n_p2   en_n    fb_n        en_n_m  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ series pair drives the foot inside t_en
xen_n_n1   en_n    enable_b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ freeze edge within 0.25 LSB of skew
xen_n_n2   en_n    fb_n        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ disable before element i+1 ends

* Precharge gating, pre_p = NAND(precharge_b, fb_p)
xpre_p_p1  pre_p   precharge_b vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ global precharge is slow and static
xpre_p_p2  pre_p   fb_p        vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ t_pre edge into the precharge NMOS
xpre_p_n1  pre_p   precharge_b pre_p_m vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ release edge only, not timed
xpre_p_n2  pre_p_m fb_p        vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ release edge only, not timed

* Enable gating, en_p = NAND(enable, fb_p)
xen_p_p1   en_p    enable      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.56 l=0.15 ad=0.162 as=0.162 pd=1.7  ps=1.7  $ freeze edge within 0.25 LSB of skew
xen_p_p2   en_p    fb_p        vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ disable before element i+1 ends
xen_p_n1   en_p    enable      en_p_m  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ series pair drives the head inside t_en
xen_p_n2   en_p_m  fb_p        vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ series pair drives the head inside t_en

* Readout, phase = NAND(outb_p, phase_enable)
xrd_p1     phase   outb_p       vdd   vdd   sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ full tap swing into divider and logic at ss
xrd_p2     phase   phase_enable vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ least load on the static bus
xrd_n1     phase   outb_p       rd_m  vss   sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ full tap swing into divider and logic at ss
xrd_n2     rd_m    phase_enable vss   vss   sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ series with n1, static bus edge is not timed
.ends nora_initial
