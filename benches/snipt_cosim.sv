// ============================================================================
// snipt_cosim.sv   d_cosim wrapper around snipt_logic for ngspice
// ============================================================================
`timescale 1ns/1ps

module snipt_cosim (
  input  wire [26:0] din,
  output wire [11:0] dout
);

  // --------------------------------------------------------------------------
  // Input levels
  // --------------------------------------------------------------------------
  // adc_bridge reports an unknown level while a node is between its
  // thresholds. Each bit keeps its last known level instead, so a slow edge
  // clocks the logic once and a synchroniser never captures X. The held
  // value starts at 0, which holds the logic in reset until ngspice drives it.
  logic [26:0] din_known;

  initial din_known = '0;

  always @(din) begin
    for (int bit_index = 0; bit_index < 27; bit_index++)
      if (din[bit_index] === 1'b0 || din[bit_index] === 1'b1)
        din_known[bit_index] = din[bit_index];
  end

  // --------------------------------------------------------------------------
  // Logic under test
  // --------------------------------------------------------------------------
  logic        reference, reset_n, enable, calibrate, started, stopped, divided, q_half;
  logic [2:0]  q;
  logic [15:0] phase;

  logic        precharge, arm, static_mode, hold, start_window, stop_window;
  logic        calibrating, ready, valid, calibrated, overrange, underrange;
  logic [25:0] result_ps;
  logic [16:0] raw_code;
  logic [19:0] lsb_q;
  logic [9:0]  offset_code;

  assign reference = din_known[26];
  assign reset_n   = din_known[25];
  assign enable    = din_known[24];
  assign calibrate = din_known[23];
  assign started   = din_known[22];
  assign stopped   = din_known[21];
  assign divided   = din_known[20];
  assign q_half    = din_known[19];
  assign q         = din_known[18:16];
  assign phase     = din_known[15:0];

  snipt_logic u_logic (
    .reference    (reference),
    .reset_n      (reset_n),
    .enable       (enable),
    .calibrate    (calibrate),
    .started      (started),
    .stopped      (stopped),
    .divided      (divided),
    .q            (q),
    .q_half       (q_half),
    .phase        (phase),
    .precharge    (precharge),
    .arm          (arm),
    .static_mode  (static_mode),
    .hold         (hold),
    .start_window (start_window),
    .stop_window  (stop_window),
    .calibrating  (calibrating),
    .ready        (ready),
    .valid        (valid),
    .calibrated   (calibrated),
    .overrange    (overrange),
    .underrange   (underrange),
    .result_ps    (result_ps),
    .raw_code     (raw_code),
    .lsb_q        (lsb_q),
    .offset_code  (offset_code)
  );

  assign dout = {precharge, arm, static_mode, hold, start_window, stop_window,
                 calibrating, ready, valid, calibrated, overrange, underrange};

  // --------------------------------------------------------------------------
  // Readings log
  // --------------------------------------------------------------------------
  // The sample line runs on the same edge that stores the reading, so it sees
  // the held decoder inputs and the decoder output from before that edge.
  string mode_name;

  always @(posedge reference) begin
    if (u_logic.sample) begin
      mode_name = u_logic.reading_n0 ? "cal_n0" : (u_logic.reading_n50 ? "cal_n50" : "pin");
      $display("snipt sample time_ns=%0.3f mode=%s phase=%04h q=%0d q_half=%0d count=%0d f=%0d code=%0d",
               $realtime, mode_name, u_logic.phase_held, u_logic.q_held, u_logic.q_half_held,
               u_logic.count_held, u_logic.u_datapath.wavefront, u_logic.u_datapath.code);
    end
  end

  // The #0 lets the registers written on the same edge settle first.
  always @(posedge calibrated) begin
    #0;
    $display("snipt calibrated time_ns=%0.3f n0=%0d n50=%0d lsb_q=%0d",
             $realtime, u_logic.u_datapath.n0, u_logic.u_datapath.n0 + u_logic.u_datapath.span, lsb_q);
  end

  always @(posedge valid) begin
    #0;
    $display("snipt reading time_ns=%0.3f raw_code=%0d result_ps=%0d lsb_q=%0d offset_code=%0d overrange=%0d underrange=%0d",
             $realtime, raw_code, result_ps, lsb_q, offset_code, overrange, underrange);
  end

endmodule
