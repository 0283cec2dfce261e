// ============================================================================
// snipt_logic_bench.sv   Self-checking logic testbench around the core model
// ============================================================================
`timescale 1ns/1fs

module snipt_logic_bench;

  localparam realtime REFERENCE_HALF = 12.5;
  localparam realtime PULSE_WIDTH    = 2.0;
  localparam realtime WATCHDOG       = 100000.0;
  localparam longint  DIVIDEND       = 50000 * 4096;
  localparam longint  LSB_FULL_SCALE = (1 << 20) - 1;
  localparam longint  CODE_SPAN      = 1 << 17;
  localparam longint  OFFSET_FULL    = (1 << 10) - 1;
  localparam int      OUTPUT_BITS    = 85;

  // --------------------------------------------------------------------------
  // Pins, logic and core model
  // --------------------------------------------------------------------------
  logic reference = 1'b0;
  logic reset_n;
  logic enable    = 1'b1;
  logic calibrate = 1'b0;
  logic pin_start = 1'b0;
  logic pin_stop  = 1'b0;
  logic unknown_inputs = 1'b0;

  wire         precharge, arm, static_mode, hold, start_window, stop_window, calibrating;
  wire         ready, valid, calibrated, overrange, underrange;
  wire  [25:0] result_ps;
  wire  [16:0] raw_code;
  wire  [19:0] lsb_q;
  wire  [9:0]  offset_code;

  wire         core_started, core_stopped, core_divided, core_q_half;
  wire  [2:0]  core_q;
  wire  [15:0] core_phase;

  always #(REFERENCE_HALF) reference = ~reference;

  snipt_core_model u_model (
    .start        (pin_start),
    .stop         (pin_stop),
    .reference    (reference),
    .precharge    (precharge),
    .arm          (arm),
    .static_mode  (static_mode),
    .hold         (hold),
    .start_window (start_window),
    .stop_window  (stop_window),
    .calibrating  (calibrating),
    .started      (core_started),
    .stopped      (core_stopped),
    .divided      (core_divided),
    .q            (core_q),
    .q_half       (core_q_half),
    .phase        (core_phase)
  );

  // The reset scenario drives X on every input that reset does not define
  snipt_logic u_logic (
    .reference   (reference),
    .reset_n     (reset_n),
    .enable      (unknown_inputs ? 1'bx  : enable),
    .calibrate   (unknown_inputs ? 1'bx  : calibrate),
    .started     (unknown_inputs ? 1'bx  : core_started),
    .stopped     (unknown_inputs ? 1'bx  : core_stopped),
    .divided     (unknown_inputs ? 1'bx  : core_divided),
    .q           (unknown_inputs ? 3'bx  : core_q),
    .q_half      (unknown_inputs ? 1'bx  : core_q_half),
    .phase       (unknown_inputs ? 16'bx : core_phase),
    .precharge   (precharge),
    .arm         (arm),
    .static_mode (static_mode),
    .hold        (hold),
    .start_window(start_window),
    .stop_window (stop_window),
    .calibrating (calibrating),
    .ready       (ready),
    .valid       (valid),
    .calibrated  (calibrated),
    .overrange   (overrange),
    .underrange  (underrange),
    .result_ps   (result_ps),
    .raw_code    (raw_code),
    .lsb_q       (lsb_q),
    .offset_code (offset_code)
  );

  // --------------------------------------------------------------------------
  // Case bookkeeping
  // --------------------------------------------------------------------------
  string scenario;
  string case_name = "setup";
  int    case_misses;
  int    cases_run    = 0;
  int    cases_failed = 0;

  task automatic begin_case(input string name);
    case_name   = name;
    case_misses = 0;
  endtask

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      case_misses++;
      $display("logic check scenario=%s case=%s time_ns=%0.3f %s", scenario, case_name, $realtime, message);
    end
  endtask

  task automatic check_value(input string name, input logic [63:0] value, input longint expected);
    check(value === 64'(expected), $sformatf("%s is %0d, expected %0d", name, value, expected));
  endtask

  task automatic end_case;
    cases_run++;
    if (case_misses != 0)
      cases_failed++;
    $display("logic case scenario=%s name=%s result=%s", scenario, case_name, case_misses ? "fail" : "pass");
  endtask

  // --------------------------------------------------------------------------
  // Firing record of the core model
  // --------------------------------------------------------------------------
  // firings counts every element firing since Arm or Start, which is the
  // true code of the reading. The first 32 firing times give the ring period
  // for placing Stop edges.
  longint  firings           = 0;
  longint  element15_firings = 0;
  longint  tap_counts        = 0;
  realtime fire_time [32];

  for (genvar element = 0; element < 16; element++) begin : g_firing
    always @(u_model.fired[element]) begin
      if (firings < 32)
        fire_time[firings] = $realtime;
      if (element == 15)
        element15_firings++;
      firings++;
    end
  end

  always @(u_model.tap_count)
    tap_counts++;

  always @(posedge arm or posedge core_started) begin
    firings           = 0;
    element15_firings = 0;
    tap_counts        = 0;
  end

  function automatic realtime ring_period();
    return fire_time[31] - fire_time[15];
  endfunction

  // Input time of a firing, from the second revolution. The model ring has
  // no drift, so the extrapolation is exact.
  function automatic realtime input_time(input longint index);
    longint previous;
    previous = index - 1;
    return fire_time[16 + previous % 16] + (previous / 16 - 1) * ring_period();
  endfunction

  task automatic wait_firings(input longint count, input int limit_steps);
    int steps;
    steps = 0;
    while (firings < count && steps < limit_steps) begin
      #0.1;
      steps++;
    end
    check(firings >= count, $sformatf("ring fired %0d times, %0d are needed to place Stop", firings, count));
  endtask

  // --------------------------------------------------------------------------
  // Edge and phase record
  // --------------------------------------------------------------------------
  wire start_source = calibrating ? reference && start_window : pin_start;
  wire stop_source  = calibrating ? reference && stop_window  : pin_stop;

  bit      start_seen, stop_seen, started_in_reading;
  realtime start_edge_time, stop_edge_time;
  logic    arm_at_start;
  string   state_at_start, state_at_stop;
  int      cycle = 0;
  int      ready_fall_cycle, arm_fall_cycle;

  always @(posedge reference)
    cycle++;

  always @(posedge arm) begin
    start_seen         = 1'b0;
    stop_seen          = 1'b0;
    started_in_reading = 1'b0;
  end

  always @(posedge start_source) begin
    arm_at_start   = arm;
    state_at_start = u_logic.u_run.u_sequencer.state.name();
    if (arm && !start_seen) begin
      start_seen      = 1'b1;
      start_edge_time = $realtime;
    end
  end

  always @(posedge stop_source) begin
    state_at_stop = u_logic.u_run.u_sequencer.state.name();
    if (arm && !stop_seen) begin
      stop_seen      = 1'b1;
      stop_edge_time = $realtime;
    end
  end

  always @(posedge core_started) started_in_reading = 1'b1;
  always @(negedge ready)        ready_fall_cycle   = cycle;
  always @(negedge arm)          arm_fall_cycle     = cycle;

  // --------------------------------------------------------------------------
  // Calibration readings
  // --------------------------------------------------------------------------
  // A calibration reading is N0 when its Start and Stop edges coincide and
  // N50 when Stop follows by two reference periods.
  longint  held_firings;
  longint  n0_reading, n50_reading;
  bit      n0_taken, n50_taken;
  realtime edge_interval;

  always @(posedge hold) begin
    held_firings = firings;
    if (calibrating && start_seen && stop_seen) begin
      edge_interval = stop_edge_time - start_edge_time;
      if (edge_interval > -1.0 && edge_interval < 1.0) begin
        n0_reading = firings;
        n0_taken   = 1'b1;
        n50_taken  = 1'b0;
      end else if (edge_interval > 49.0 && edge_interval < 51.0) begin
        n50_reading = firings;
        n50_taken   = 1'b1;
      end
    end
  end

  always @(negedge calibrated) begin
    n0_taken  = 1'b0;
    n50_taken = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Datapath activity in Run
  // --------------------------------------------------------------------------
  // From the first of Start reaching the ring and the Run entry until Static,
  // the gated datapath clock must not pulse and the input registers must
  // hold.
  bit quiet_window      = 1'b0;
  int quiet_windows     = 0;
  int datapath_edges    = 0;
  int input_register_changes = 0;

  task automatic open_quiet_window;
    if (!quiet_window) begin
      quiet_window = 1'b1;
      quiet_windows++;
    end
  endtask

  always @(posedge core_started)
    open_quiet_window();

  always @(u_logic.u_run.u_sequencer.state)
    if (u_logic.u_run.u_sequencer.state.name() == "RUN")
      open_quiet_window();

  always @(posedge static_mode or posedge precharge)
    quiet_window = 1'b0;

  always @(posedge u_logic.u_run.datapath_clock)
    if (quiet_window)
      datapath_edges++;

  always @(u_logic.u_run.phase_held or u_logic.u_run.q_held or u_logic.u_run.q_half_held
           or u_logic.u_run.count_held or u_logic.u_run.carry_held)
    if (quiet_window)
      input_register_changes++;

  // --------------------------------------------------------------------------
  // Unknown outputs
  // --------------------------------------------------------------------------
  wire [OUTPUT_BITS-1:0] all_outputs = {precharge, arm, static_mode, hold, start_window, stop_window,
                                        calibrating, ready, valid, calibrated, overrange, underrange,
                                        result_ps, raw_code, lsb_q, offset_code};

  logic [OUTPUT_BITS-1:0] unknown_mask = '0;
  bit                     watching     = 1'b0;
  int                     unknown_samples = 0;

  always @(all_outputs or negedge reference)
    if (watching) begin
      unknown_samples++;
      for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
        if ($isunknown(all_outputs[bit_index]))
          unknown_mask[bit_index] = 1'b1;
    end

  // --------------------------------------------------------------------------
  // Waits
  // --------------------------------------------------------------------------
  // Levels are polled at falling reference edges, half a period after the
  // registered outputs move.
  function automatic logic level_of(input string name);
    if (name == "ready")       return ready;
    if (name == "valid")       return valid;
    if (name == "calibrated")  return calibrated;
    if (name == "calibrating") return calibrating;
    if (name == "precharge")   return precharge;
    if (name == "arm")         return arm;
    if (name == "static")      return static_mode && !hold;
    if (name == "hold")        return hold;
    return 1'bx;
  endfunction

  task automatic wait_for(input string name, input logic level, input int limit);
    int waited;
    waited = 0;
    while (level_of(name) !== level && waited < limit) begin
      @(negedge reference);
      waited++;
    end
    check(level_of(name) === level, $sformatf("%s did not go %b within %0d cycles", name, level, limit));
  endtask

  task automatic wait_arm_entry(input int limit);
    int waited;
    waited = 0;
    while (!(u_logic.u_run.u_sequencer.state.name() == "PRECHARGE"
             && u_logic.u_run.u_sequencer.state_next.name() == "ARM") && waited < limit) begin
      @(negedge reference);
      waited++;
    end
    check(waited < limit, $sformatf("no Precharge to Arm edge within %0d cycles", limit));
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  task automatic pulse_start(input realtime delay);
    pin_start <= #(delay) 1'b1;
    pin_start <= #(delay + PULSE_WIDTH) 1'b0;
  endtask

  task automatic pulse_stop(input realtime delay);
    pin_stop <= #(delay) 1'b1;
    pin_stop <= #(delay + PULSE_WIDTH) 1'b0;
  endtask

  // Stop edge that brings the freeze (run enable falling at the elements)
  // to the given time
  task automatic stop_for_freeze(input realtime freeze_at);
    realtime stop_at;
    stop_at = freeze_at - u_model.stop_path - u_model.freeze_path;
    check(stop_at > $realtime + 0.01, $sformatf("Stop for a freeze at %0.3f ns would be in the past", freeze_at));
    if (stop_at > $realtime + 0.01)
      pulse_stop(stop_at - $realtime);
  endtask

  // Freeze between the decisions on firing last and on the next one, so the
  // reading ends with exactly last + 1 firings
  task automatic freeze_after(input longint last);
    realtime latest, earliest;
    wait_firings(32, 400);
    latest   = u_model.latch_lag > u_model.divider_lag ? u_model.latch_lag : u_model.divider_lag;
    earliest = u_model.latch_lag < u_model.divider_lag ? u_model.latch_lag : u_model.divider_lag;
    stop_for_freeze((input_time(last) + latest + input_time(last + 1) + earliest) / 2.0);
  endtask

  // Freeze between the latch's and the divider's decisions on one firing
  task automatic freeze_between_lags(input longint index);
    wait_firings(32, 400);
    stop_for_freeze(input_time(index) + (u_model.latch_lag + u_model.divider_lag) / 2.0);
  endtask

  // --------------------------------------------------------------------------
  // Expected results
  // --------------------------------------------------------------------------
  longint n0_expected  = 0;
  longint lsb_expected = 0;

  task automatic check_reading(input bit overrange_expected, input bit stop_first);
    longint code, result;
    bit     underrange_expected;

    code                = firings % CODE_SPAN;
    underrange_expected = stop_first || code < n0_expected;
    result              = underrange_expected ? 0 : ((code - n0_expected) * lsb_expected) >> 12;

    check_value("raw_code",    raw_code,    code);
    check_value("result_ps",   result_ps,   result);
    check_value("lsb_q",       lsb_q,       lsb_expected);
    check_value("offset_code", offset_code, n0_expected > OFFSET_FULL ? OFFSET_FULL : n0_expected);
    check_value("valid",       valid,       1);
    check_value("calibrated",  calibrated,  1);
    check_value("overrange",   overrange,   overrange_expected);
    check_value("underrange",  underrange,  underrange_expected);
    check_value("ready",       ready,       0);
    check_value("firings since Read", firings, held_firings);
  endtask

  task automatic finish_reading(input bit overrange_expected, input bit stop_first, input bit wait_ready);
    wait_for("valid", 1'b0, 20);
    wait_for("valid", 1'b1, 400);
    check_reading(overrange_expected, stop_first);
    if (wait_ready)
      wait_for("ready", 1'b1, 6);
  endtask

  // Waits for calibrated and checks the new lsb_q and offset against the
  // latest N0 and N50 readings. Outputs of the last pin reading must stay.
  task automatic check_calibration(input logic [63:0] raw_before, input logic [63:0] result_before,
                                   input logic over_before, input logic under_before);
    longint  span;
    realtime element_step;

    wait_for("calibrated", 1'b1, 600);
    check(n0_taken && n50_taken, "calibrated rose without an N0 and an N50 reading");
    span         = n50_reading - n0_reading;
    element_step = ring_period() / 16.0;
    check(span > 0, $sformatf("N50 %0d is not above N0 %0d", n50_reading, n0_reading));
    check(span * element_step > 50.0 - 1.5 * element_step && span * element_step < 50.0 + 1.5 * element_step,
          $sformatf("N50 - N0 = %0d firings is not 50 ns at %0.4f ns a firing", span, element_step));

    n0_expected  = n0_reading;
    lsb_expected = span > 0 ? DIVIDEND / span : LSB_FULL_SCALE;
    if (lsb_expected > LSB_FULL_SCALE)
      lsb_expected = LSB_FULL_SCALE;

    check_value("lsb_q",       lsb_q,       lsb_expected);
    check_value("offset_code", offset_code, n0_expected > OFFSET_FULL ? OFFSET_FULL : n0_expected);
    check_value("calibrated",  calibrated,  1);
    check_value("calibrating", calibrating, 0);
    check_value("valid",       valid,       0);
    check_value("ready",       ready,       0);
    check_value("raw_code",    raw_code,    raw_before);
    check_value("result_ps",   result_ps,   result_before);
    check_value("overrange",   overrange,   over_before);
    check_value("underrange",  underrange,  under_before);
    wait_for("ready", 1'b1, 6);
    check_value("calibrating with ready", calibrating, 0);
  endtask

  // --------------------------------------------------------------------------
  // Readings
  // --------------------------------------------------------------------------
  // Start lead ns after ready and Stop interval ns after Start, or ahead of
  // it for a negative interval
  task automatic interval_edges(input realtime lead, input realtime interval);
    if (interval >= 0.0) begin
      pulse_start(lead);
      pulse_stop(lead + interval);
    end else begin
      pulse_stop(lead);
      pulse_start(lead - interval);
    end
  endtask

  task automatic interval_reading(input string name, input realtime lead, input realtime interval);
    begin_case(name);
    wait_for("ready", 1'b1, 200);
    interval_edges(lead, interval);
    finish_reading(1'b0, interval < 0.0, 1'b1);
    end_case();
  endtask

  // Reading that ends with exactly last + 1 firings
  task automatic placed_reading(input string name, input longint last);
    begin_case(name);
    wait_for("ready", 1'b1, 200);
    pulse_start(3.3);
    #3.3;
    freeze_after(last);
    finish_reading(1'b0, 1'b0, 1'b0);
    check_value("firings (placement)", firings, last + 1);
    check_value("divider counts", tap_counts, element15_firings);
    wait_for("ready", 1'b1, 6);
    end_case();
  endtask

  // Freeze inside element 15's firing. With the divider deciding first it
  // counts a firing that the sync latch drops; with the latch first the
  // element fires uncounted.
  task automatic parity_reading(input string name, input int revolution);
    longint index;
    bit     divider_first;

    index         = 16 * revolution + 15;
    divider_first = u_model.divider_lag < u_model.latch_lag;
    begin_case(name);
    wait_for("ready", 1'b1, 200);
    pulse_start(4.1);
    #4.1;
    freeze_between_lags(index);
    finish_reading(1'b0, 1'b0, 1'b0);
    check_value("firings (placement)", firings, divider_first ? index : index + 1);
    check_value("divider counts", tap_counts, divider_first ? element15_firings + 1 : element15_firings - 1);
    wait_for("ready", 1'b1, 6);
    end_case();
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------
  task automatic power_on;
    #1.0 reset_n = 1'b0;
    #0.001 watching = 1'b1;
    repeat (4) @(negedge reference);
    #3.1 reset_n = 1'b1;
  endtask

  task automatic calibration_after_reset(input string name);
    begin_case(name);
    check_calibration(0, 0, 1'b0, 1'b0);
    end_case();
  endtask

  task automatic second_edges(input string name, input string phase_name);
    realtime begun;

    begin_case(name);
    wait_for("ready", 1'b1, 200);
    begun = $realtime;
    pulse_start(2.9);
    if (phase_name == "RUN") begin
      pulse_stop(2.9 + 95.37);
      wait_for("ready", 1'b0, 10);
      pulse_start(1.0);
      #(begun + 2.9 + 95.37 + 4.0 - $realtime);
      pulse_stop(0.0);
      #0.001;
    end else begin
      pulse_stop(2.9 + 71.03);
      wait_for(phase_name == "STATIC" ? "static" : "hold", 1'b1, 20);
      pulse_start(1.0);
      pulse_stop(4.0);
      #4.001;
    end
    check(state_at_start == phase_name, $sformatf("second Start came in %s", state_at_start));
    check(state_at_stop == phase_name, $sformatf("second Stop came in %s", state_at_stop));
    finish_reading(1'b0, 1'b0, 1'b1);
    end_case();
  endtask

  task automatic start_before_arm;
    begin_case("start_before_arm");
    wait_for("ready", 1'b1, 200);
    interval_edges(6.1, 37.9);
    finish_reading(1'b0, 1'b0, 1'b0);
    wait_arm_entry(10);
    pulse_start(REFERENCE_HALF - 0.5);
    pulse_stop(REFERENCE_HALF - 0.5 + 30.0);
    #(REFERENCE_HALF + 0.5);
    check(arm_at_start === 1'b0 && arm === 1'b1, "Start did not fall just before the Arm edge");
    check(state_at_start == "PRECHARGE", $sformatf("Start came in %s", state_at_start));
    finish_reading(1'b0, 1'b1, 1'b0);
    check(!started_in_reading, "a Start before Arm reached the ring");
    check_value("firings", firings, 0);
    wait_for("ready", 1'b1, 6);
    end_case();
  endtask

  task automatic no_stop_timeout;
    begin_case("no_stop_timeout");
    wait_for("ready", 1'b1, 200);
    pulse_start(5.7);
    wait_for("ready", 1'b0, 10);
    wait_for("arm", 1'b0, 200);
    check_value("cycles from Run to the fall of arm", arm_fall_cycle - ready_fall_cycle, 160);
    finish_reading(1'b1, 1'b0, 1'b1);
    end_case();
  endtask

  task automatic stop_just_before_start;
    begin_case("stop_just_before_start");
    wait_for("ready", 1'b1, 200);
    interval_edges(8.3, -0.25);
    finish_reading(1'b0, 1'b1, 1'b0);
    check(firings < n0_expected, $sformatf("%0d firings is not below N0 %0d", firings, n0_expected));
    wait_for("ready", 1'b1, 6);
    end_case();
  endtask

  task automatic calibrate_while_armed;
    logic [63:0] raw_before, result_before;
    logic        over_before, under_before;

    begin_case("calibrate_while_armed");
    wait_for("ready", 1'b1, 200);
    raw_before    = raw_code;
    result_before = result_ps;
    over_before   = overrange;
    under_before  = underrange;
    #7.77 calibrate = 1'b1;
    wait_for("calibrating", 1'b1, 6);
    check_value("calibrated on request", calibrated, 0);
    check_value("valid on request", valid, 0);
    check_calibration(raw_before, result_before, over_before, under_before);
    calibrate = 1'b0;
    end_case();
  endtask

  task automatic calibrate_during_reading;
    begin_case("calibrate_during_reading");
    wait_for("ready", 1'b1, 200);
    pulse_start(4.4);
    pulse_stop(4.4 + 161.7);
    wait_for("ready", 1'b0, 10);
    #3.3 calibrate = 1'b1;
    finish_reading(1'b0, 1'b0, 1'b0);
    wait_for("calibrating", 1'b1, 6);
    check_value("calibrated on request", calibrated, 0);
    check_value("valid on request", valid, 0);
    check_calibration(raw_code, result_ps, overrange, underrange);
    calibrate = 1'b0;
    end_case();
  endtask

  task automatic enable_low;
    logic [63:0] raw_before;
    logic        valid_before;
    int          waited;
    bit          armed_while_low;

    begin_case("enable_low");
    wait_for("ready", 1'b1, 200);
    raw_before   = raw_code;
    valid_before = valid;
    #5.2 enable = 1'b0;
    wait_for("precharge", 1'b1, 5);
    check_value("ready with enable low", ready, 0);
    started_in_reading = 1'b0;
    pulse_start(10.0);
    pulse_stop(40.0);

    armed_while_low = 1'b0;
    for (waited = 0; waited < 20; waited++) begin
      @(negedge reference);
      if (!precharge || arm || ready)
        armed_while_low = 1'b1;
    end
    check(!armed_while_low, "the ring left Precharge with enable low");
    check(!started_in_reading && !core_started, "Start reached the ring with enable low");
    check_value("valid with enable low", valid, valid_before);
    check_value("raw_code with enable low", raw_code, raw_before);

    enable = 1'b1;
    wait_for("ready", 1'b1, 6);
    interval_edges(2.2, 53.31);
    finish_reading(1'b0, 1'b0, 1'b1);
    end_case();
  endtask

  task automatic reset_in_reading;
    logic [OUTPUT_BITS-1:0] reset_outputs;

    begin_case("reset_in_reading");
    wait_for("ready", 1'b1, 200);
    pulse_start(3.3);
    #(3.3 + 80.0);
    check(core_started && arm && u_logic.u_run.u_sequencer.state.name() == "RUN", "the ring is not in Run");
    reset_n = 1'b0;
    #0.01;
    reset_outputs = {1'b1, 5'b0, 1'b1, 5'b0, 73'b0};
    check(all_outputs === reset_outputs,
          $sformatf("outputs in reset are %h, expected %h", all_outputs, reset_outputs));
    repeat (3) @(negedge reference);
    #5.3 reset_n = 1'b1;
    check_calibration(0, 0, 1'b0, 1'b0);
    interval_edges(2.6, 41.3);
    finish_reading(1'b0, 1'b0, 1'b1);
    end_case();
  endtask

  task automatic datapath_quiet;
    begin_case("datapath_quiet_in_run");
    check(quiet_windows > 0, "no Run was seen");
    check_value("datapath clock edges in Run", datapath_edges, 0);
    check_value("input register changes in Run", input_register_changes, 0);
    end_case();
  endtask

  // --------------------------------------------------------------------------
  // Scenarios
  // --------------------------------------------------------------------------
  task automatic main_scenario;
    calibration_after_reset("calibration_after_reset");

    interval_reading("interval_7913ps",   3.1, 7.913);
    interval_reading("interval_23417ps",  7.7, 23.417);
    interval_reading("interval_131290ps", 1.9, 131.29);
    interval_reading("interval_517770ps", 5.3, 517.77);
    interval_reading("interval_998613ps", 2.4, 998.613);

    placed_reading("wavefront_13", 16 * 4 + 13);
    placed_reading("wavefront_14", 16 * 5 + 14);
    placed_reading("wavefront_15", 16 * 7 + 15);
    placed_reading("wavefront_0",  16 * 8 + 0);
    placed_reading("wavefront_1",  16 * 9 + 1);
    placed_reading("wavefront_2",  16 * 10 + 2);

    second_edges("second_edges_in_run",    "RUN");
    second_edges("second_edges_in_static", "STATIC");
    second_edges("second_edges_in_read",   "READ");

    start_before_arm();
    no_stop_timeout();
    interval_reading("stop_before_start", 4.9, -30.13);

    // The count passes 255 to 256, a carry through eight count bits
    placed_reading("count_carry_255_to_256", 256 * 128 + 36);

    stop_just_before_start();
    calibrate_while_armed();
    calibrate_during_reading();
    enable_low();
    reset_in_reading();
  endtask

  task automatic parity_scenario(input string kind);
    calibration_after_reset("calibration_after_reset");
    parity_reading({"parity_", kind, "_rev4"}, 4);
    parity_reading({"parity_", kind, "_rev5"}, 5);
    parity_reading({"parity_", kind, "_rev7"}, 7);
  endtask

  // The fast ring wraps the 10-bit counter before the timeout
  task automatic carry_scenario;
    calibration_after_reset("calibration_after_reset");

    begin_case("carry_just_below");
    wait_for("ready", 1'b1, 200);
    pulse_start(3.3);
    #3.3;
    freeze_after(CODE_SPAN - 101);
    finish_reading(1'b0, 1'b0, 1'b0);
    check_value("firings (placement)", firings, CODE_SPAN - 100);
    wait_for("ready", 1'b1, 6);
    end_case();

    begin_case("carry_overrange");
    wait_for("ready", 1'b1, 200);
    pulse_start(3.3);
    #3.3;
    freeze_after(CODE_SPAN + 899);
    finish_reading(1'b1, 1'b0, 1'b0);
    check_value("firings (placement)", firings, CODE_SPAN + 900);
    wait_for("ready", 1'b1, 6);
    end_case();
  endtask

  // X on every input that reset leaves undefined, through reset and four
  // reference cycles after its release
  task automatic reset_scenario;
    calibration_after_reset("calibration_after_unknown_inputs");
    interval_reading("reading_after_unknown_inputs", 6.6, 29.71);
  endtask

  initial begin
    if (!$value$plusargs("scenario=%s", scenario))
      scenario = "main";
    unknown_inputs = scenario == "reset";

    power_on();
    if (scenario == "reset") begin
      repeat (4) @(posedge reference);
      #2.0 unknown_inputs = 1'b0;
    end

    if (scenario == "main")
      main_scenario();
    else if (scenario == "divider_first")
      parity_scenario("counted");
    else if (scenario == "latch_first")
      parity_scenario("latched");
    else if (scenario == "carry")
      carry_scenario();
    else if (scenario == "reset")
      reset_scenario();
    else
      $display("logic unknown scenario=%s", scenario);

    datapath_quiet();

    #100.0;
    $display("logic unknowns scenario=%s bits=%0d mask=%h samples=%0d",
             scenario, $countones(unknown_mask), unknown_mask, unknown_samples);
    $display("logic done scenario=%s cases=%0d failed=%0d", scenario, cases_run, cases_failed);
    $finish;
  end

  // Hard stop in simulated time
  initial begin
    #(WATCHDOG);
    $display("logic watchdog scenario=%s time_ns=%0.3f case=%s", scenario, $realtime, case_name);
    $finish;
  end

endmodule
