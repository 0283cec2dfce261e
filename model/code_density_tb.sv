// ============================================================================
// code_density_tb.sv   Code of every Stop time from one model run
// ============================================================================
`timescale 1ns/1fs

// The ring runs once from Start with no Stop, and every firing is recorded.
// A Stop at time T freezes the ring at F = T + stop_path + freeze_path, so the
// firings kept are those whose input came latch_lag or more before F, the
// toggle stages count the firings of elements 15 and 7 whose input came
// divider_lag or more before F, and the last three kept firings are the
// evaluated elements. Those inputs go through the RTL decoder for every Stop
// time on a grid of 1/32 LSB over the range.
//
// Plusargs: +snipt_delays=FILE (read by the model), +codes=FILE (output).
// The output holds 'grid_ps G', 'lsb_ps L', then one 'CODE POINTS' line for
// each run of equal codes, in Stop time order.

module code_density_tb;

  localparam int  ELEMENTS      = 16;
  localparam int  FEEDBACK      = 3;
  localparam int  TAP           = 15;
  localparam int  TAP_HALF      = 7;
  localparam int  MAX_FIRINGS   = 65536;
  localparam int  GRID          = 32;
  localparam real PRECHARGE_END = 5.0;
  localparam real ARM_AT        = 6.0;
  localparam real START_AT      = 10.0;
  localparam real RANGE         = 1000.0;
  localparam real RUN           = 1100.0;

  logic        start = 1'b0, stop = 1'b0, reference = 1'b0;
  logic        precharge = 1'b1, arm = 1'b0, static_mode = 1'b0, hold = 1'b0;
  logic        start_window = 1'b0, stop_window = 1'b0, calibrating = 1'b0;
  logic        started, stopped, divided;
  logic [2:0]  q;
  logic        q_half;
  logic [15:0] phase;

  snipt_core_model dut (.*);

  // --------------------------------------------------------------------------
  // Decoder of the RTL
  // --------------------------------------------------------------------------
  logic [15:0] frozen_phase;
  logic [2:0]  frozen_q;
  logic        frozen_q_half;
  logic [9:0]  frozen_count;
  logic [3:0]  wavefront;
  logic [16:0] code;

  snipt_decoder decoder (
    .phase     (frozen_phase),
    .q         (frozen_q),
    .q_half    (frozen_q_half),
    .count     (frozen_count),
    .wavefront (wavefront),
    .code      (code)
  );

  // --------------------------------------------------------------------------
  // Firing record
  // --------------------------------------------------------------------------
  int  firings = 0;
  int  record_element [MAX_FIRINGS];
  real record_input   [MAX_FIRINGS];

  task automatic note(input int element);
    if (firings == MAX_FIRINGS)
      $fatal(1, "code_density_tb: more than %0d firings", MAX_FIRINGS);
    record_element[firings] = element;
    record_input[firings]   = dut.input_time[element];
    firings++;
  endtask

  bit recording = 1'b1;

  for (genvar element = 0; element < ELEMENTS; element++) begin : g_note
    always @(dut.fired[element])
      if (recording)
        note(element);
  end

  // --------------------------------------------------------------------------
  // Run and sweep
  // --------------------------------------------------------------------------
  string codes_name;
  int    codes_file;

  initial begin
    real lsb, step, stop_time, freeze;
    int  points, kept, counted, counted_half, run_points;
    int  seen;
    logic [16:0] last_code;
    logic [15:0] phase_now;
    logic [2:0]  q_now;
    logic        q_half_now;
    logic [9:0]  count_now;
    bit          first;

    if (!$value$plusargs("codes=%s", codes_name))
      $fatal(1, "code_density_tb: no +codes=FILE");
    codes_file = $fopen(codes_name, "w");
    if (codes_file == 0)
      $fatal(1, "code_density_tb: cannot write %s", codes_name);

    #(PRECHARGE_END) precharge = 1'b0;
    #(ARM_AT - PRECHARGE_END) arm = 1'b1;
    #(START_AT - ARM_AT) start = 1'b1;
    #(RUN);

    // Freeze the ring, so the sweep below runs without it
    recording = 1'b0;
    arm       = 1'b0;

    if (firings < 2 * ELEMENTS)
      $fatal(1, "code_density_tb: the ring fired %0d times", firings);
    if (record_element[0] != 0)
      $fatal(1, "code_density_tb: element %0d fired first", record_element[0]);

    lsb = 0.0;
    for (int element = 0; element < ELEMENTS; element++)
      lsb += (dut.n_edge[element] + dut.p_edge[element]) / 2.0;
    lsb  = lsb / ELEMENTS;
    step = lsb / GRID;
    points = $rtoi(RANGE / step) + 1;
    $fdisplay(codes_file, "grid_ps %.6f", step * 1000.0);
    $fdisplay(codes_file, "lsb_ps %.6f", lsb * 1000.0);

    kept         = 0;
    seen         = 0;
    counted      = 0;
    counted_half = 0;
    first        = 1'b1;
    run_points   = 0;
    frozen_phase = '0;
    for (int point = 0; point < points; point++) begin
      stop_time = START_AT + point * step;
      freeze    = stop_time + dut.stop_path + dut.freeze_path;

      while (kept < firings && record_input[kept] + dut.latch_lag < freeze)
        kept++;
      if (kept >= firings - ELEMENTS)
        $fatal(1, "code_density_tb: Stop at %.3f ns is past the recorded run", stop_time);

      // Toggle stages: every firing up to the first one not kept may count
      while (seen <= kept && record_input[seen] + dut.divider_lag < freeze) begin
        if (record_element[seen] == TAP)      counted++;
        if (record_element[seen] == TAP_HALF) counted_half++;
        seen++;
      end

      phase_now = '0;
      for (int index = (kept > FEEDBACK ? kept - FEEDBACK : 0); index < kept; index++)
        phase_now[record_element[index]] = 1'b1;
      q_now      = counted[2:0];
      count_now  = counted[12:3];
      q_half_now = counted_half[0];

      if (first || phase_now != frozen_phase || q_now != frozen_q
          || q_half_now != frozen_q_half || count_now != frozen_count) begin
        frozen_phase  = phase_now;
        frozen_q      = q_now;
        frozen_q_half = q_half_now;
        frozen_count  = count_now;
        #(0.001);
        if (!first && code != last_code) begin
          $fdisplay(codes_file, "%0d %0d", last_code, run_points);
          run_points = 0;
        end
        last_code = code;
        first     = 1'b0;
      end
      run_points++;
    end
    $fdisplay(codes_file, "%0d %0d", last_code, run_points);
    $fclose(codes_file);
    $finish;
  end

endmodule
