// ============================================================================
// snipt_run_logic.sv   Logic that is clocked or driven during Run
// ============================================================================
`timescale 1ns/1ps

module snipt_run_logic (
  input  logic        reference,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        calibrate,
  input  logic        started,
  input  logic        stopped,
  input  logic        divided,
  input  logic [2:0]  q,
  input  logic        q_half,
  input  logic [15:0] phase,

  input  logic        reading_fault,
  input  logic        scaler_busy,
  input  logic        divider_busy,
  input  logic        scale_done,

  output logic        precharge,
  output logic        arm,
  output logic        static_mode,
  output logic        hold,
  output logic        start_window,
  output logic        stop_window,
  output logic        calibrating,
  output logic        ready,
  output logic        valid,

  output logic        datapath_clock,
  output logic        sample,
  output logic        reading_n0,
  output logic        reading_n50,
  output logic        timed_out,
  output logic        stop_first,
  output logic        pin_begin,
  output logic        calibration_begin,
  output logic        calibration_accept,

  output logic [15:0] phase_held,
  output logic [2:0]  q_held,
  output logic        q_half_held,
  output logic [9:0]  count_held,
  output logic        carry_held
);

  logic [9:0] count;
  logic       carry;
  logic       capture;
  logic       datapath_enable;

  // --------------------------------------------------------------------------
  // Counter and sequencer
  // --------------------------------------------------------------------------
  snipt_counter u_counter (
    .divided (divided),
    .clear   (precharge),
    .count   (count),
    .carry   (carry)
  );

  snipt_sequencer u_sequencer (
    .reference          (reference),
    .reset_n            (reset_n),
    .enable             (enable),
    .calibrate          (calibrate),
    .started            (started),
    .stopped            (stopped),
    .reading_fault      (reading_fault),
    .scaler_busy        (scaler_busy),
    .divider_busy       (divider_busy),
    .scale_done         (scale_done),
    .precharge          (precharge),
    .arm                (arm),
    .static_mode        (static_mode),
    .hold               (hold),
    .start_window       (start_window),
    .stop_window        (stop_window),
    .calibrating        (calibrating),
    .ready              (ready),
    .valid              (valid),
    .capture            (capture),
    .sample             (sample),
    .reading_n0         (reading_n0),
    .reading_n50        (reading_n50),
    .timed_out          (timed_out),
    .stop_first         (stop_first),
    .pin_begin          (pin_begin),
    .calibration_begin  (calibration_begin),
    .calibration_accept (calibration_accept)
  );

  // --------------------------------------------------------------------------
  // Datapath clock gate
  // --------------------------------------------------------------------------
  // The datapath is clocked only from the first Read cycle until its
  // division or scaling is done, so nothing but the counter and the
  // sequencer is clocked while the ring runs.
  assign datapath_enable = capture || sample || calibration_begin || divider_busy || scaler_busy;

  sky130_fd_sc_hd__dlclkp_1 u_datapath_gate (
    .CLK  (reference),
    .GATE (datapath_enable),
    .GCLK (datapath_clock)
  );

  // --------------------------------------------------------------------------
  // Input registers
  // --------------------------------------------------------------------------
  // The taps of elements 7 and 15, the divider bits and the count move
  // throughout Run. They are loaded here once the ring is frozen and the
  // divider bits are held, so no logic after these registers moves in Run.
  always_ff @(posedge datapath_clock or negedge reset_n) begin
    if (!reset_n) begin
      phase_held  <= '0;
      q_held      <= '0;
      q_half_held <= 1'b0;
      count_held  <= '0;
      carry_held  <= 1'b0;
    end else if (capture) begin
      phase_held  <= phase;
      q_held      <= q;
      q_half_held <= q_half;
      count_held  <= count;
      carry_held  <= carry;
    end
  end

endmodule
