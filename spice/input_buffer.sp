* ============================================================================
* input_buffer.sp   Start and Stop capture, one-shot and run enable
* ============================================================================
.subckt input_buffer start stop reference start_window stop_window calibrating
+ arm clear start_pulse start_pulse_b started started_b stopped run_enable vdd vss

* ----------------------------------------------------------------------------
* Start channel
* ----------------------------------------------------------------------------
* Both channels are the same gates up to the flip-flop output, so they match.

* Source select, pin or reference AND window
xstart_cal_p  start_cal_b   calibrating   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static select
xstart_cal_n  start_cal_b   calibrating   vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static select
xstart_pin_pa start_pin_n   start         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ one gate of load on the pin
xstart_pin_pb start_pin_n   start_cal_b   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as pa
xstart_pin_na start_pin_n   start         start_pin_m  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two in series
xstart_pin_nb start_pin_m   start_cal_b   vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as na
xstart_ref_pa start_ref_n   reference     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ matches the pin NAND rise
xstart_ref_pb start_ref_n   start_window  vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as pa
xstart_ref_pc start_ref_n   calibrating   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as pa
xstart_ref_na start_ref_n   reference     start_ref_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ three in series
xstart_ref_nb start_ref_m1  start_window  start_ref_m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ same as na
xstart_ref_nc start_ref_m2  calibrating   vss          vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ same as na
xstart_mux_pa start_edge    start_pin_n   vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ drives the clock buffer
xstart_mux_pb start_edge    start_ref_n   vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ same as pa
xstart_mux_na start_edge    start_pin_n   start_mux_m  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two in series
xstart_mux_nb start_mux_m   start_ref_n   vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as na

* Clock buffer
xstart_ckb_p  start_clock_b start_edge    vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ sharpens a 1 ns pin edge
xstart_ckb_n  start_clock_b start_edge    vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ P/N 2
xstart_ck_p   start_clock   start_clock_b vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ four gates of the flip-flop
xstart_ck_n   start_clock   start_clock_b vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ P/N 2
xstart_clr_p  start_clear_b clear         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static
xstart_clr_n  start_clear_b clear         vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static

* Data, arm OR Q, so an edge after arm falls cannot clear a capture
xstart_hold_pa start_hold_m  arm           vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static, two in series
xstart_hold_pb start_hold_b  started       start_hold_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as pa
xstart_hold_na start_hold_b  arm           vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static
xstart_hold_nb start_hold_b  started       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static
xstart_data_p start_data    start_hold_b  vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static
xstart_data_n start_data    start_hold_b  vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static

* Master latch, open while the clock is low
xstart_md_n   start_data    start_clock_b start_m1     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, data settles long before the edge
xstart_md_p   start_data    start_clock   start_m1     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as the NMOS
xstart_m2_pa  start_m2      start_m1      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ clear forces m2 high
xstart_m2_pb  start_m2      start_clear_b vdd          vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ same as pa
xstart_m2_na  start_m2      start_m1      start_m2_m   vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ drives the slave gate
xstart_m2_nb  start_m2_m    start_clear_b vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ same as na
xstart_m3_p   start_m3      start_m2      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xstart_m3_n   start_m3      start_m2      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xstart_mk_n   start_m3      start_clock   start_m1     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xstart_mk_p   start_m3      start_clock_b start_m1     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as the NMOS

* Slave latch, open while the clock is high
xstart_sd_n   start_m2      start_clock   start_s1     vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ clock-to-Q path
xstart_sd_p   start_m2      start_clock_b start_s1     vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ same as the NMOS
xstart_s2_pa  start_s2      start_s1      start_s2_m   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ two in series, clock-to-Q rise
xstart_s2_pb  start_s2_m    clear         vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ same as pa
xstart_s2_na  start_s2      start_s1      vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ clear forces Q low
xstart_s2_nb  start_s2      clear         vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ same as na
xstart_s3_p   start_s3      start_s2      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xstart_s3_n   start_s3      start_s2      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xstart_sk_n   start_s3      start_clock_b start_s1     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xstart_sk_p   start_s3      start_clock   start_s1     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as the NMOS

* Outputs
xstart_qb_p   started_b     start_s2      vdd          vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ one-shot gates and logic
xstart_qb_n   started_b     start_s2      vss          vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ P/N 2
xstart_q_p    started       started_b     vdd          vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ one-shot gates and logic
xstart_q_n    started       started_b     vss          vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ P/N 2

* ----------------------------------------------------------------------------
* Stop channel
* ----------------------------------------------------------------------------

* Source select, pin or reference AND window
xstop_cal_p   stop_cal_b    calibrating   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static select
xstop_cal_n   stop_cal_b    calibrating   vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static select
xstop_pin_pa  stop_pin_n    stop          vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ one gate of load on the pin
xstop_pin_pb  stop_pin_n    stop_cal_b    vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as pa
xstop_pin_na  stop_pin_n    stop          stop_pin_m   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two in series
xstop_pin_nb  stop_pin_m    stop_cal_b    vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as na
xstop_ref_pa  stop_ref_n    reference     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ matches the pin NAND rise
xstop_ref_pb  stop_ref_n    stop_window   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as pa
xstop_ref_pc  stop_ref_n    calibrating   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as pa
xstop_ref_na  stop_ref_n    reference     stop_ref_m1  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ three in series
xstop_ref_nb  stop_ref_m1   stop_window   stop_ref_m2  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ same as na
xstop_ref_nc  stop_ref_m2   calibrating   vss          vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ same as na
xstop_mux_pa  stop_edge     stop_pin_n    vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ drives the clock buffer
xstop_mux_pb  stop_edge     stop_ref_n    vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ same as pa
xstop_mux_na  stop_edge     stop_pin_n    stop_mux_m   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two in series
xstop_mux_nb  stop_mux_m    stop_ref_n    vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as na

* Clock buffer
xstop_ckb_p   stop_clock_b  stop_edge     vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ sharpens a 1 ns pin edge
xstop_ckb_n   stop_clock_b  stop_edge     vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ P/N 2
xstop_ck_p    stop_clock    stop_clock_b  vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ four gates of the flip-flop
xstop_ck_n    stop_clock    stop_clock_b  vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ P/N 2
xstop_clr_p   stop_clear_b  clear         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static
xstop_clr_n   stop_clear_b  clear         vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static

* Data, arm OR Q, so an edge after arm falls cannot clear a capture
xstop_hold_pa stop_hold_m   arm           vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static, two in series
xstop_hold_pb stop_hold_b   stopped       stop_hold_m  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as pa
xstop_hold_na stop_hold_b   arm           vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static
xstop_hold_nb stop_hold_b   stopped       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static
xstop_data_p  stop_data     stop_hold_b   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static
xstop_data_n  stop_data     stop_hold_b   vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static

* Master latch, open while the clock is low
xstop_md_n    stop_data     stop_clock_b  stop_m1      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, data settles long before the edge
xstop_md_p    stop_data     stop_clock    stop_m1      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as the NMOS
xstop_m2_pa   stop_m2       stop_m1       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ clear forces m2 high
xstop_m2_pb   stop_m2       stop_clear_b  vdd          vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ same as pa
xstop_m2_na   stop_m2       stop_m1       stop_m2_m    vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ drives the slave gate
xstop_m2_nb   stop_m2_m     stop_clear_b  vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ same as na
xstop_m3_p    stop_m3       stop_m2       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xstop_m3_n    stop_m3       stop_m2       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xstop_mk_n    stop_m3       stop_clock    stop_m1      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xstop_mk_p    stop_m3       stop_clock_b  stop_m1      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as the NMOS

* Slave latch, open while the clock is high
xstop_sd_n    stop_m2       stop_clock    stop_s1      vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ clock-to-Q path
xstop_sd_p    stop_m2       stop_clock_b  stop_s1      vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ same as the NMOS
xstop_s2_pa   stop_s2       stop_s1       stop_s2_m    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ two in series, clock-to-Q rise
xstop_s2_pb   stop_s2_m     clear         vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ same as pa
xstop_s2_na   stop_s2       stop_s1       vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ clear forces Q low
xstop_s2_nb   stop_s2       clear         vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ same as na
xstop_s3_p    stop_s3       stop_s2       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xstop_s3_n    stop_s3       stop_s2       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xstop_sk_n    stop_s3       stop_clock_b  stop_s1      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback only
xstop_sk_p    stop_s3       stop_clock    stop_s1      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as the NMOS

* Outputs
xstop_qb_p    stopped_b     stop_s2       vdd          vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ one-shot gates and logic
xstop_qb_n    stopped_b     stop_s2       vss          vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ P/N 2
xstop_q_p     stopped       stopped_b     vdd          vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ one-shot gates and logic
xstop_q_n     stopped       stopped_b     vss          vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ P/N 2

* ----------------------------------------------------------------------------
* Start one-shot
* ----------------------------------------------------------------------------
* The pulse lasts about 4.5 tp, well inside the 2 to 7 tp that element 0 accepts.

xpulse_d1_p1  pulse_d1_hp   started       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xpulse_d1_p2  pulse_d1      started       pulse_d1_hp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xpulse_d1_n1  pulse_d1      started       pulse_d1_fn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xpulse_d1_n2  pulse_d1_fn   started       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xpulse_d2_p   pulse_late    pulse_d1      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ weak rise into the NOR sets the pulse end
xpulse_d2_n   pulse_late    pulse_d1      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xpulse_lb_p   pulse_late_b  pulse_late    vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ drives the NAND
xpulse_lb_n   pulse_late_b  pulse_late    vss          vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ P/N 2
xpulse_pa     start_pulse   started_b     pulse_m      vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ two in series, sharp rise into element 0
xpulse_pb     pulse_m       pulse_late    vdd          vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ same as pa
xpulse_na     start_pulse   started_b     vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ sharp fall
xpulse_nb     start_pulse   pulse_late    vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ same as na
xpulse_b_pa   start_pulse_b started       vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ sharp rise
xpulse_b_pb   start_pulse_b pulse_late_b  vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ same as pa
xpulse_b_na   start_pulse_b started       pulse_b_m    vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ two in series, sharp fall into element 0
xpulse_b_nb   pulse_b_m     pulse_late_b  vss          vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ same as na

* ----------------------------------------------------------------------------
* Run enable
* ----------------------------------------------------------------------------
* A zero interval must freeze the ring a few tp after the end of its first
* revolution, so that N0 and every reading end after the start-up skew of
* element 0 has settled. Seventeen stacked stages and a plain one hold the
* Stop path 21 to 24 extracted tp behind the Start path at the five
* corners; the drawn ring runs a quarter slower than its schematic, which four
* of the stages pay for. Only the fall of stopped_b is timed; the chain
* recovers in Precharge, long before Arm.

xstop_d1_p1   stop_d1_hp    stopped_b     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d1_p2   stop_d1       stopped_b     stop_d1_hp   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d1_n1   stop_d1       stopped_b     stop_d1_fn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d1_n2   stop_d1_fn    stopped_b     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d2_p1   stop_d2_hp    stop_d1       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d2_p2   stop_d2       stop_d1       stop_d2_hp   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d2_n1   stop_d2       stop_d1       stop_d2_fn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d2_n2   stop_d2_fn    stop_d1       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d3_p1   stop_d3_hp    stop_d2       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d3_p2   stop_d3       stop_d2       stop_d3_hp   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d3_n1   stop_d3       stop_d2       stop_d3_fn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d3_n2   stop_d3_fn    stop_d2       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d4_p1   stop_d4_hp    stop_d3       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d4_p2   stop_d4       stop_d3       stop_d4_hp   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d4_n1   stop_d4       stop_d3       stop_d4_fn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d4_n2   stop_d4_fn    stop_d3       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d5_p1   stop_d5_hp    stop_d4       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d5_p2   stop_d5       stop_d4       stop_d5_hp   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d5_n1   stop_d5       stop_d4       stop_d5_fn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d5_n2   stop_d5_fn    stop_d4       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d6_p1   stop_d6_hp    stop_d5       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d6_p2   stop_d6       stop_d5       stop_d6_hp   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d6_n1   stop_d6       stop_d5       stop_d6_fn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d6_n2   stop_d6_fn    stop_d5       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d7_p1   stop_d7_hp    stop_d6       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d7_p2   stop_d7       stop_d6       stop_d7_hp   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d7_n1   stop_d7       stop_d6       stop_d7_fn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d7_n2   stop_d7_fn    stop_d6       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d8_p1   stop_d8_hp    stop_d7       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d8_p2   stop_d8       stop_d7       stop_d8_hp   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d8_n1   stop_d8       stop_d7       stop_d8_fn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d8_n2   stop_d8_fn    stop_d7       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d9_p1   stop_d9_hp    stop_d8       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d9_p2   stop_d9       stop_d8       stop_d9_hp   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d9_n1   stop_d9       stop_d8       stop_d9_fn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d9_n2   stop_d9_fn    stop_d8       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d10_p1  stop_d10_hp   stop_d9       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d10_p2  stop_d10      stop_d9       stop_d10_hp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d10_n1  stop_d10      stop_d9       stop_d10_fn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d10_n2  stop_d10_fn   stop_d9       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d11_p1  stop_d11_hp   stop_d10      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d11_p2  stop_d11      stop_d10      stop_d11_hp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d11_n1  stop_d11      stop_d10      stop_d11_fn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d11_n2  stop_d11_fn   stop_d10      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d12_p1  stop_d12_hp   stop_d11      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d12_p2  stop_d12      stop_d11      stop_d12_hp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d12_n1  stop_d12      stop_d11      stop_d12_fn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d12_n2  stop_d12_fn   stop_d11      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d13_p1  stop_d13_hp   stop_d12      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d13_p2  stop_d13      stop_d12      stop_d13_hp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d13_n1  stop_d13      stop_d12      stop_d13_fn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d13_n2  stop_d13_fn   stop_d12      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d14_p1  stop_d14_hp   stop_d13      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d14_p2  stop_d14      stop_d13      stop_d14_hp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d14_n1  stop_d14      stop_d13      stop_d14_fn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d14_n2  stop_d14_fn   stop_d13      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d15_p1  stop_d15_hp   stop_d14      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d15_p2  stop_d15      stop_d14      stop_d15_hp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d15_n1  stop_d15      stop_d14      stop_d15_fn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d15_n2  stop_d15_fn   stop_d14      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d16_p1  stop_d16_hp   stop_d15      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d16_p2  stop_d16      stop_d15      stop_d16_hp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d16_n1  stop_d16      stop_d15      stop_d16_fn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d16_n2  stop_d16_fn   stop_d15      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d17_p1  stop_d17_hp   stop_d16      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack like the element foot, tracks tp
xstop_d17_p2  stop_d17      stop_d16      stop_d17_hp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as p1
xstop_d17_n1  stop_d17      stop_d16      stop_d17_fn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of p1
xstop_d17_n2  stop_d17_fn   stop_d16      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as n1
xstop_d18_p   stop_late_b   stop_d17      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fine step of the Stop path
xstop_d18_n   stop_late_b   stop_d17      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xrun_b_pa     run_enable_b  arm           vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ drives the output inverter
xrun_b_pb     run_enable_b  stop_late_b   vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ same as pa
xrun_b_na     run_enable_b  arm           run_b_m      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two in series
xrun_b_nb     run_b_m       stop_late_b   vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as na
xrun_p        run_enable    run_enable_b  vdd          vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ bus_driver input, 6 um of gate
xrun_n        run_enable    run_enable_b  vss          vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ P/N 2.4
.ends input_buffer
