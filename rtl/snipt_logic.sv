// ============================================================================
// snipt_logic.sv   Converter logic top
// ============================================================================
`timescale 1ns/1ps

module snipt_logic (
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

  output logic        precharge,
  output logic        arm,
  output logic        static_mode,
  output logic        hold,
  output logic        start_window,
  output logic        stop_window,
  output logic        calibrating,
  output logic        ready,
  output logic        valid,
  output logic        calibrated,
  output logic        overrange,
  output logic        underrange,
  output logic [25:0] result_ps,
  output logic [16:0] raw_code,
  output logic [19:0] lsb_q,
  output logic [9:0]  offset_code
);

  logic        datapath_clock;
  logic        sample, reading_n0, reading_n50, timed_out, stop_first;
  logic        pin_begin, calibration_begin, calibration_accept;
  logic        reading_fault, scaler_busy, divider_busy, scale_done;
  logic [15:0] phase_held;
  logic [2:0]  q_held;
  logic        q_half_held;
  logic [9:0]  count_held;
  logic        carry_held;

  // --------------------------------------------------------------------------
  // Run-time logic: counter, sequencer, clock gate, input registers
  // --------------------------------------------------------------------------
  snipt_run_logic u_run (
    .reference          (reference),
    .reset_n            (reset_n),
    .enable             (enable),
    .calibrate          (calibrate),
    .started            (started),
    .stopped            (stopped),
    .divided            (divided),
    .q                  (q),
    .q_half             (q_half),
    .phase              (phase),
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
    .datapath_clock     (datapath_clock),
    .sample             (sample),
    .reading_n0         (reading_n0),
    .reading_n50        (reading_n50),
    .timed_out          (timed_out),
    .stop_first         (stop_first),
    .pin_begin          (pin_begin),
    .calibration_begin  (calibration_begin),
    .calibration_accept (calibration_accept),
    .phase_held         (phase_held),
    .q_held             (q_held),
    .q_half_held        (q_half_held),
    .count_held         (count_held),
    .carry_held         (carry_held)
  );

  // --------------------------------------------------------------------------
  // Datapath on the gated clock
  // --------------------------------------------------------------------------
  snipt_datapath u_datapath (
    .datapath_clock     (datapath_clock),
    .reset_n            (reset_n),
    .sample             (sample),
    .reading_n0         (reading_n0),
    .reading_n50        (reading_n50),
    .timed_out          (timed_out),
    .stop_first         (stop_first),
    .calibrating        (calibrating),
    .calibration_begin  (calibration_begin),
    .calibration_accept (calibration_accept),
    .phase_held         (phase_held),
    .q_held             (q_held),
    .q_half_held        (q_half_held),
    .count_held         (count_held),
    .carry_held         (carry_held),
    .reading_fault      (reading_fault),
    .scaler_busy        (scaler_busy),
    .divider_busy       (divider_busy),
    .scale_done         (scale_done),
    .calibrated         (calibrated),
    .overrange          (overrange),
    .underrange         (underrange),
    .result_ps          (result_ps),
    .raw_code           (raw_code),
    .lsb_q              (lsb_q),
    .offset_code        (offset_code)
  );

endmodule
