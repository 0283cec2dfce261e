* ============================================================================
* tdc_core.sp   SNIPT analog core
* ============================================================================
.include ring16.sp

.subckt tdc_core start stop reference
+ precharge arm static hold start_window stop_window calibrating
+ started stopped divided q0 q1 q2 q_half
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ vdd vss

* Start/Stop channels
xinput start stop reference start_window stop_window calibrating arm precharge
+ start_pulse start_pulse_b started started_b stopped run_enable vdd vss input_buffer

* Control buses
xbus_precharge precharge  precharge_bus precharge_bus_b vdd vss bus_driver
xbus_enable    run_enable enable_bus    enable_bus_b    vdd vss bus_driver
xbus_static    static     static_bus    static_bus_b    vdd vss bus_driver

* Ring
xring start_pulse start_pulse_b precharge_bus precharge_bus_b enable_bus enable_bus_b
+ static_bus static_bus_b phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 vdd vss ring16

* Divider, cleared until Start is seen
xdivider phase15 phase7 started_b hold q0 q1 q2 q_half divided vdd vss tspc_div8

* Wire estimates until drawn: taps to the divider, phases to the logic edge
cw_tap      phase15 vss 10f
cw_tap_half phase7  vss 10f
cw_phase0   phase0  vss 6f
cw_phase1   phase1  vss 6f
cw_phase2   phase2  vss 6f
cw_phase3   phase3  vss 6f
cw_phase4   phase4  vss 6f
cw_phase5   phase5  vss 6f
cw_phase6   phase6  vss 6f
cw_phase8   phase8  vss 6f
cw_phase9   phase9  vss 6f
cw_phase10  phase10 vss 6f
cw_phase11  phase11 vss 6f
cw_phase12  phase12 vss 6f
cw_phase13  phase13 vss 6f
cw_phase14  phase14 vss 6f
cw_start    start_pulse   vss 8f
cw_start_b  start_pulse_b vss 8f
cw_enable   run_enable    vss 8f
.ends tdc_core
