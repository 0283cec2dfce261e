* ============================================================================
* core_bridged.sp   Core with kit buffers and bridges to the logic
* ============================================================================
* Included by the decks that run the logic in d_cosim. The deck holds the
* d_cosim instance itself, between the digital nets d_* that this file
* bridges: inputs d_reference .. d_phase0, outputs d_precharge .. d_underrange.
.include ../spice/tdc_core.sp

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
xcore start stop reference precharge arm static hold start_window stop_window calibrating
+ started stopped divided q0 q1 q2 q_half
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ vdd_core 0 tdc_core

* ----------------------------------------------------------------------------
* Core to logic: kit buffers, then bridges at mid-supply
* ----------------------------------------------------------------------------
xl_reference reference 0 0 vdd_bench vdd_bench reference_l sky130_fd_sc_hd__buf_2
xl_started   started   0 0 vdd_bench vdd_bench started_l   sky130_fd_sc_hd__buf_2
xl_stopped   stopped   0 0 vdd_bench vdd_bench stopped_l   sky130_fd_sc_hd__buf_2
xl_divided   divided   0 0 vdd_bench vdd_bench divided_l   sky130_fd_sc_hd__buf_2
xl_q_half    q_half    0 0 vdd_bench vdd_bench q_half_l    sky130_fd_sc_hd__buf_2
xl_q2        q2        0 0 vdd_bench vdd_bench q2_l        sky130_fd_sc_hd__buf_2
xl_q1        q1        0 0 vdd_bench vdd_bench q1_l        sky130_fd_sc_hd__buf_2
xl_q0        q0        0 0 vdd_bench vdd_bench q0_l        sky130_fd_sc_hd__buf_2
xl_phase15   phase15   0 0 vdd_bench vdd_bench phase15_l   sky130_fd_sc_hd__buf_2
xl_phase14   phase14   0 0 vdd_bench vdd_bench phase14_l   sky130_fd_sc_hd__buf_2
xl_phase13   phase13   0 0 vdd_bench vdd_bench phase13_l   sky130_fd_sc_hd__buf_2
xl_phase12   phase12   0 0 vdd_bench vdd_bench phase12_l   sky130_fd_sc_hd__buf_2
xl_phase11   phase11   0 0 vdd_bench vdd_bench phase11_l   sky130_fd_sc_hd__buf_2
xl_phase10   phase10   0 0 vdd_bench vdd_bench phase10_l   sky130_fd_sc_hd__buf_2
xl_phase9    phase9    0 0 vdd_bench vdd_bench phase9_l    sky130_fd_sc_hd__buf_2
xl_phase8    phase8    0 0 vdd_bench vdd_bench phase8_l    sky130_fd_sc_hd__buf_2
xl_phase7    phase7    0 0 vdd_bench vdd_bench phase7_l    sky130_fd_sc_hd__buf_2
xl_phase6    phase6    0 0 vdd_bench vdd_bench phase6_l    sky130_fd_sc_hd__buf_2
xl_phase5    phase5    0 0 vdd_bench vdd_bench phase5_l    sky130_fd_sc_hd__buf_2
xl_phase4    phase4    0 0 vdd_bench vdd_bench phase4_l    sky130_fd_sc_hd__buf_2
xl_phase3    phase3    0 0 vdd_bench vdd_bench phase3_l    sky130_fd_sc_hd__buf_2
xl_phase2    phase2    0 0 vdd_bench vdd_bench phase2_l    sky130_fd_sc_hd__buf_2
xl_phase1    phase1    0 0 vdd_bench vdd_bench phase1_l    sky130_fd_sc_hd__buf_2
xl_phase0    phase0    0 0 vdd_bench vdd_bench phase0_l    sky130_fd_sc_hd__buf_2

aadc [reference_l reset_n enable calibrate started_l stopped_l divided_l q_half_l q2_l q1_l q0_l
+ phase15_l phase14_l phase13_l phase12_l phase11_l phase10_l phase9_l phase8_l
+ phase7_l phase6_l phase5_l phase4_l phase3_l phase2_l phase1_l phase0_l]
+ [d_reference d_reset_n d_enable d_calibrate d_started d_stopped d_divided d_q_half d_q2 d_q1 d_q0
+ d_phase15 d_phase14 d_phase13 d_phase12 d_phase11 d_phase10 d_phase9 d_phase8
+ d_phase7 d_phase6 d_phase5 d_phase4 d_phase3 d_phase2 d_phase1 d_phase0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* Logic to core: bridges with 50 ps edges, then kit buffers
* ----------------------------------------------------------------------------
adac [d_precharge d_arm d_static d_hold d_start_window d_stop_window d_calibrating
+ d_ready d_valid d_calibrated d_overrange d_underrange]
+ [precharge_d arm_d static_d hold_d start_window_d stop_window_d calibrating_d
+ ready valid calibrated overrange underrange] to_core
.model to_core dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
xb_precharge    precharge_d    0 0 vdd_bench vdd_bench precharge    sky130_fd_sc_hd__buf_2
xb_arm          arm_d          0 0 vdd_bench vdd_bench arm          sky130_fd_sc_hd__buf_2
xb_static       static_d       0 0 vdd_bench vdd_bench static       sky130_fd_sc_hd__buf_2
xb_hold         hold_d         0 0 vdd_bench vdd_bench hold         sky130_fd_sc_hd__buf_2
xb_start_window start_window_d 0 0 vdd_bench vdd_bench start_window sky130_fd_sc_hd__buf_2
xb_stop_window  stop_window_d  0 0 vdd_bench vdd_bench stop_window  sky130_fd_sc_hd__buf_2
xb_calibrating  calibrating_d  0 0 vdd_bench vdd_bench calibrating  sky130_fd_sc_hd__buf_2
