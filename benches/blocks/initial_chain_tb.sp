initial_chain_tb
* ============================================================================
* initial_chain_tb.sp   Delay of the initial element in an open chain
* ============================================================================
.include benches/blocks/chain_fixture.sp
.include spice/nora_initial.sp

* Start devices held off, as in the ring once element 0 has been started
vstart_low start_low 0 0
xbsp  start_low 0 0 vdd vdd start_pulse sky130_fd_sc_hd__buf_2
xbspb start_low 0 0 vdd vdd start_pulse_b sky130_fd_sc_hd__inv_2

xe2 n1 p1 n2 p2 nb2 pb2 phase2 static nb5 pb5 en_n2 en_p2
+ precharge precharge_b enable enable_b start_pulse start_pulse_b vdd 0 nora_initial

.end
