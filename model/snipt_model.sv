// ============================================================================
// snipt_model.sv   Real-number behavioural model of the SNIPT core
// ============================================================================
`timescale 1ns/1fs

// Delays are read at time 0 from the file named by +snipt_delays=FILE, one
// entry a line, times in ps. A '#' starts a comment. Entries that the file
// leaves out keep the built-in values (the element bench at tt), and an
// unknown or unreadable entry stops the simulation.
//
//   Entry                Meaning
//   n_edge       I  T    element I, input to out_n falling
//   p_edge       I  T    element I, input to out_p rising
//   precharge    I  T    element I+3 fired to element I precharged
//   enable       I  T    element I+3 precharged to element I enabled
//   start_n_edge    T    started rising to out_n of element 0 falling (first firing)
//   start_p_edge    T    started rising to out_p of element 0 rising (first firing)
//   start_path      T    Start edge (pin, or reference AND window) to started
//   stop_path       T    Stop edge to stopped
//   freeze_path     T    stopped rising to the enable bus falling at the elements
//   arm_path        T    arm to the enable bus at the elements
//   latch_lag       T    input of an element to the last freeze that its sync latch
//                        still resolves as fired
//   divider_lag     T    input of element 15 (7) to the last freeze that the
//                        divider's (half) toggle stage still counts
//
// An element's input time is the mid-time of its predecessor's out_n fall and
// out_p rise, and its firing time is the mid-time of its own two edges. The
// sync latches hold the two halves in step, so the ring advances by the mean
// of the two edge delays and the halves never drift apart.

module snipt_core_model (
  input  logic        start, stop, reference,
  input  logic        precharge, arm, static_mode, hold,
  input  logic        start_window, stop_window, calibrating,
  output logic        started, stopped, divided,
  output logic [2:0]  q,
  output logic        q_half,
  output logic [15:0] phase
);

  localparam int ELEMENTS = 16;
  localparam int FEEDBACK = 3;
  localparam int TAP      = 15;
  localparam int TAP_HALF = 7;
  localparam real PS      = 1.0e-3;

  // --------------------------------------------------------------------------
  // Delays, ns
  // --------------------------------------------------------------------------
  real n_edge         [ELEMENTS];
  real p_edge         [ELEMENTS];
  real precharge_time [ELEMENTS];
  real enable_time    [ELEMENTS];
  real start_n_edge, start_p_edge;
  real start_path, stop_path, freeze_path, arm_path;
  real latch_lag, divider_lag;

  // Element bench at tt on the extracted cells, with the ring's wire
  initial begin
    for (int element = 0; element < ELEMENTS; element++) begin
      n_edge[element]         = 67.6 * PS;
      p_edge[element]         = 76.4 * PS;
      precharge_time[element] = 204.6 * PS;
      enable_time[element]    = 161.8 * PS;
    end
    start_n_edge = 115.5 * PS;
    start_p_edge = 144.8 * PS;
    start_path   = 369.8 * PS;
    stop_path    = 345.7 * PS;
    freeze_path  = 1761.6 * PS;
    arm_path     = 248.8 * PS;
    latch_lag    = 3.0 * PS;
    divider_lag  = 3.0 * PS;
    read_delays();
  end

  task automatic read_delays();
    string file_name, name, rest;
    int    file, element, found;
    real   value;

    if (!$value$plusargs("snipt_delays=%s", file_name))
      return;
    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "snipt_core_model: cannot open %s", file_name);

    while (!$feof(file)) begin
      found = $fscanf(file, " %s", name);
      if (found != 1)
        break;
      if (name.substr(0, 0) == "#") begin
        found = $fgets(rest, file);
        continue;
      end

      if (name == "n_edge" || name == "p_edge" || name == "precharge" || name == "enable") begin
        found = $fscanf(file, " %d %f", element, value);
        if (found != 2 || element < 0 || element >= ELEMENTS || value <= 0.0)
          $fatal(1, "snipt_core_model: %s: bad %s entry", file_name, name);
        if (name == "n_edge")         n_edge[element]         = value * PS;
        else if (name == "p_edge")    p_edge[element]         = value * PS;
        else if (name == "precharge") precharge_time[element] = value * PS;
        else                          enable_time[element]    = value * PS;
      end else begin
        found = $fscanf(file, " %f", value);
        if (found != 1 || value < 0.0 || (value == 0.0 && name != "latch_lag" && name != "divider_lag"))
          $fatal(1, "snipt_core_model: %s: bad %s entry", file_name, name);
        if (name == "start_n_edge")      start_n_edge = value * PS;
        else if (name == "start_p_edge") start_p_edge = value * PS;
        else if (name == "start_path")   start_path   = value * PS;
        else if (name == "stop_path")    stop_path    = value * PS;
        else if (name == "freeze_path")  freeze_path  = value * PS;
        else if (name == "arm_path")     arm_path     = value * PS;
        else if (name == "latch_lag")    latch_lag    = value * PS;
        else if (name == "divider_lag")  divider_lag  = value * PS;
        else $fatal(1, "snipt_core_model: %s: unknown entry %s", file_name, name);
      end
    end
    $fclose(file);
  endtask

  // --------------------------------------------------------------------------
  // Start and Stop channels
  // --------------------------------------------------------------------------
  // The flip-flops take arm OR Q as data and are cleared by precharge, so only
  // the first edge after Arm is seen and an edge before Arm is missed.
  logic start_edge, stop_edge;
  logic stop_late = 1'b0;
  logic arm_late  = 1'b0;
  logic run_enable;

  assign start_edge = calibrating ? reference && start_window : start;
  assign stop_edge  = calibrating ? reference && stop_window  : stop;

  initial begin
    started = 1'b0;
    stopped = 1'b0;
  end

  always @(posedge start_edge) begin
    if (arm || started) begin
      #(start_path);
      if (!precharge)
        started = 1'b1;
    end
  end

  always @(posedge stop_edge) begin
    if (arm || stopped) begin
      #(stop_path);
      if (!precharge)
        stopped = 1'b1;
    end
  end

  always @(posedge precharge) begin
    started = 1'b0;
    stopped = 1'b0;
  end

  always @(stopped) stop_late <= #(freeze_path) stopped;
  always @(arm)     arm_late  <= #(arm_path) arm;

  assign run_enable = arm_late && !stop_late;

  // --------------------------------------------------------------------------
  // Ring
  // --------------------------------------------------------------------------
  // fired and precharged toggle at the mid-time of each firing and of each
  // precharge; input_time holds the input time of each element's last firing.
  logic [ELEMENTS-1:0] out_n          = '1;
  logic [ELEMENTS-1:0] out_p          = '0;
  logic [ELEMENTS-1:0] enabled        = '1;
  logic [ELEMENTS-1:0] fired          = '0;
  logic [ELEMENTS-1:0] precharged     = '0;
  logic                tap_count      = 1'b0;
  logic                tap_half_count = 1'b0;
  real                 input_time [ELEMENTS];

  always @(posedge precharge) begin
    out_n   = '1;
    out_p   = '0;
    enabled = '1;
  end

  // One firing: wait for the sync latch's decision, then for the local
  // enable, then switch both halves. Elements 7 and 15 also tell their toggle
  // stage, which decides on its own lag.
  task automatic evaluate(input int element, input real first_n_edge, input real first_p_edge);
    real begun, base;
    bit  early, late, kept, counted;

    begun               = $realtime;
    input_time[element] = begun;

    // Decisions at the smaller and the larger lag
    if (latch_lag < divider_lag) begin
      #(latch_lag);
      early = run_enable && !precharge;
      #(divider_lag - latch_lag);
    end else begin
      #(divider_lag);
      early = run_enable && !precharge;
      #(latch_lag - divider_lag);
    end
    late    = run_enable && !precharge && early;
    kept    = latch_lag <= divider_lag ? early : late;
    counted = latch_lag <= divider_lag ? late : early;

    base = begun;
    if (kept && !enabled[element]) begin
      wait (enabled[element] || precharge);
      base = $realtime;
      kept = !precharge;
    end

    if (element == TAP && counted)
      tap_count <= #(base + first_p_edge - $realtime) !tap_count;
    if (element == TAP_HALF && counted)
      tap_half_count <= #(base + first_p_edge - $realtime) !tap_half_count;

    if (kept) begin
      out_n[element] <= #(base + first_n_edge - $realtime) 1'b0;
      out_p[element] <= #(base + first_p_edge - $realtime) 1'b1;
      fired[element] <= #(base + (first_n_edge + first_p_edge) / 2 - $realtime) !fired[element];
    end
  endtask

  for (genvar element = 0; element < ELEMENTS; element++) begin : g_element
    localparam int PREVIOUS = (element + ELEMENTS - 1) % ELEMENTS;
    localparam int DRIVER   = (element + FEEDBACK) % ELEMENTS;

    // Ring input, the mid-time of the predecessor's firing
    always @(fired[PREVIOUS])
      evaluate(element, n_edge[element], p_edge[element]);

    // Precharge and disable when element i+3 fires
    always @(fired[DRIVER]) begin
      enabled[element]    = 1'b0;
      out_n[element]     <= #(precharge_time[element]) 1'b1;
      out_p[element]     <= #(precharge_time[element]) 1'b0;
      precharged[element] <= #(precharge_time[element]) !precharged[element];
    end

    // Enable when element i+3 is precharged
    always @(precharged[DRIVER])
      enabled[element] <= #(enable_time[element]) 1'b1;
  end

  // Element 0 fired by the one-shot on started
  always @(posedge started)
    evaluate(0, start_n_edge, start_p_edge);

  // --------------------------------------------------------------------------
  // Divider and half-revolution toggle
  // --------------------------------------------------------------------------
  // Cleared until started. divided is NOT bit 2 masked until bit 2 has first
  // risen, so it rises on every eighth count and not when the clear lifts.
  logic [2:0] bits = '0;
  logic       half = 1'b0;
  logic       flag = 1'b0;

  always @(tap_count) begin
    if (started) begin
      bits[0] = !bits[0];
      if (!bits[0]) begin
        bits[1] = !bits[1];
        if (!bits[1])
          bits[2] = !bits[2];
      end
      if (bits[2])
        flag = 1'b1;
    end
  end

  always @(tap_half_count)
    if (started)
      half = !half;

  always @(negedge started) begin
    bits = '0;
    half = 1'b0;
    flag = 1'b0;
  end

  assign divided = flag && !bits[2];

  // Output latches, open while hold is low
  always @(hold or bits or half) begin
    if (!hold) begin
      q      = bits;
      q_half = half;
    end
  end

  // --------------------------------------------------------------------------
  // Readout
  // --------------------------------------------------------------------------
  // phase = NAND(outb_p, phase_enable) = out_p where enabled. The gates of the
  // two taps are enabled for good; the rest read 1 until static rises.
  for (genvar element = 0; element < ELEMENTS; element++) begin : g_phase
    if (element == TAP || element == TAP_HALF) begin : g_tap
      assign phase[element] = out_p[element];
    end else begin : g_gated
      assign phase[element] = !static_mode || out_p[element];
    end
  end

endmodule
