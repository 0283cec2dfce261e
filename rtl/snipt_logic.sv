// ============================================================================
// snipt_logic.sv   Converter logic top with decoder, divider and scaler
// ============================================================================
`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// Decoder
// ----------------------------------------------------------------------------
module snipt_decoder (
  input  logic [15:0] phase,
  input  logic [2:0]  q,
  input  logic        q_half,
  input  logic [9:0]  count,
  output logic [3:0]  wavefront,
  output logic [16:0] code
);

  // Wavefront search
  // Each candidate carries its run of ones as a thermometer code, so a
  // longer run is a plain AND-OR test and the 16 candidates are reduced in a
  // four-level tree. The lower index wins a tie, which gives the lowest
  // index among the longest runs.
  function automatic logic [19:0] longer_run(input logic [19:0] low, input logic [19:0] high);
    return |(high[19:4] & ~low[19:4]) ? high : low;
  endfunction

  logic [19:0] level0 [16];
  logic [19:0] level1 [8];
  logic [19:0] level2 [4];
  logic [19:0] level3 [2];
  logic [19:0] winner;

  for (genvar index = 0; index < 16; index++) begin : g_run
    logic [15:0] ones;

    assign ones[0] = phase[index] && !phase[(index + 1) % 16];
    for (genvar back = 1; back < 16; back++) begin : g_back
      assign ones[back] = ones[back - 1] && phase[(index - back + 16) % 16];
    end

    assign level0[index] = {ones, 4'(index)};
  end

  for (genvar pair = 0; pair < 8; pair++) begin : g_level1
    assign level1[pair] = longer_run(level0[2 * pair], level0[2 * pair + 1]);
  end

  for (genvar pair = 0; pair < 4; pair++) begin : g_level2
    assign level2[pair] = longer_run(level1[2 * pair], level1[2 * pair + 1]);
  end

  for (genvar pair = 0; pair < 2; pair++) begin : g_level3
    assign level3[pair] = longer_run(level2[2 * pair], level2[2 * pair + 1]);
  end

  assign winner    = longer_run(level3[0], level3[1]);
  assign wavefront = winner[4] ? winner[3:0] : 4'd15;

  // Parity correction
  // Element 7 toggles q_half, so C and q_half agree in parity for a wavefront
  // in 15, 0..6 and disagree in 7..14. Near element 15 a mismatch means the
  // divider or counter was caught one firing early or late.
  logic [12:0] coarse, coarse_fixed;
  logic        parity_expected;
  logic        near_wrap;
  logic        parity_mismatch;

  assign coarse          = {count, q};
  assign parity_expected = (wavefront >= 4'd7 && wavefront <= 4'd14) ? !q_half : q_half;
  assign near_wrap       = wavefront >= 4'd13 || wavefront <= 4'd2;
  assign parity_mismatch = near_wrap && coarse[0] != parity_expected;

  always_comb begin
    coarse_fixed = coarse;
    if (parity_mismatch) begin
      if (wavefront == 4'd13 || wavefront == 4'd14)
        coarse_fixed = coarse - 13'd1;
      else
        coarse_fixed = coarse + 13'd1;
    end
  end

  assign code = {coarse_fixed, wavefront + 4'd1};

endmodule

// ----------------------------------------------------------------------------
// Top
// ----------------------------------------------------------------------------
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

  // 50 ns calibration interval in ps, scaled by 2^12 for the Q8.12 quotient
  localparam logic [27:0] DIVIDEND       = 28'd204800000;
  localparam logic [16:0] DIVIDEND_HIGH  = 17'(DIVIDEND[27:20]);
  localparam int          QUOTIENT_BITS  = 20;
  localparam int          MULTIPLY_STEPS = 17;

  // --------------------------------------------------------------------------
  // Counter, sequencer, decoder
  // --------------------------------------------------------------------------
  logic [9:0]  count;
  logic        carry;
  logic [3:0]  wavefront;
  logic [16:0] code;

  logic sample, reading_n0, reading_n50, timed_out, stop_first;
  logic pin_begin, calibration_begin, calibration_accept;
  logic reading_fault, reading_overrange;
  logic scaler_busy;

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
    .precharge          (precharge),
    .arm                (arm),
    .static_mode        (static_mode),
    .hold               (hold),
    .start_window       (start_window),
    .stop_window        (stop_window),
    .calibrating        (calibrating),
    .ready              (ready),
    .sample             (sample),
    .reading_n0         (reading_n0),
    .reading_n50        (reading_n50),
    .timed_out          (timed_out),
    .stop_first         (stop_first),
    .pin_begin          (pin_begin),
    .calibration_begin  (calibration_begin),
    .calibration_accept (calibration_accept)
  );

  snipt_decoder u_decoder (
    .phase     (phase),
    .q         (q),
    .q_half    (q_half),
    .count     (count),
    .wavefront (wavefront),
    .code      (code)
  );

  // --------------------------------------------------------------------------
  // Calibration readings
  // --------------------------------------------------------------------------
  logic [16:0] n0_measured;
  logic [16:0] n0;
  logic [16:0] span;

  assign reading_overrange = timed_out || carry;
  assign reading_fault     = calibrating && (reading_overrange || stop_first
                                             || (reading_n50 && code <= n0_measured));

  always_ff @(posedge reference or negedge reset_n) begin
    if (!reset_n)
      n0_measured <= '0;
    else if (sample && reading_n0 && !reading_fault)
      n0_measured <= code;
  end

  // --------------------------------------------------------------------------
  // Divider
  // --------------------------------------------------------------------------
  // Restoring division, one quotient bit per cycle. The remainder register
  // starts with the dividend bits above the quotient, and the quotient
  // register is preloaded with the low dividend bits and shifts them out as
  // quotient bits shift in.
  logic        divider_busy;
  logic        divider_saturate;
  logic [4:0]  divider_steps;
  logic [16:0] divider_remainder;
  logic [19:0] divider_quotient;
  logic [17:0] divider_partial;
  logic        divider_bit;
  logic [16:0] span_next;

  assign span_next       = code - n0_measured;

  assign divider_partial = {divider_remainder, divider_quotient[19]};
  assign divider_bit     = divider_partial >= {1'b0, span};

  always_ff @(posedge reference or negedge reset_n) begin
    if (!reset_n) begin
      divider_busy      <= 1'b0;
      divider_saturate  <= 1'b0;
      divider_steps     <= '0;
      divider_remainder <= '0;
      divider_quotient  <= '0;
      span              <= '0;
      n0                <= '0;
      lsb_q             <= '0;
      offset_code       <= '0;
      calibrated        <= 1'b0;
    end else if (calibration_begin) begin
      divider_busy <= 1'b0;
      calibrated   <= 1'b0;
    end else if (calibration_accept) begin
      span              <= span_next;
      divider_saturate  <= span_next <= DIVIDEND_HIGH;
      divider_remainder <= DIVIDEND_HIGH;
      divider_quotient  <= DIVIDEND[19:0];
      divider_steps     <= 5'(QUOTIENT_BITS);
      divider_busy      <= 1'b1;
    end else if (divider_busy) begin
      divider_remainder <= divider_bit ? 17'(divider_partial - {1'b0, span}) : divider_partial[16:0];
      divider_quotient  <= {divider_quotient[18:0], divider_bit};
      divider_steps     <= divider_steps - 5'd1;

      if (divider_steps == 5'd1) begin
        divider_busy <= 1'b0;
        lsb_q        <= divider_saturate ? '1 : {divider_quotient[18:0], divider_bit};
        n0           <= n0_measured;
        offset_code  <= |n0_measured[16:10] ? '1 : n0_measured[9:0];
        calibrated   <= 1'b1;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Scaler
  // --------------------------------------------------------------------------
  // Shift-and-add over the 17 bits of (code - N0), low bit first. The product
  // is {accumulator, multiplier} once every bit has been shifted out.
  logic        scale_pending;
  logic        scale_active;
  logic        scale_underrange;
  logic [4:0]  scale_steps;
  logic [16:0] pin_code;
  logic        pin_overrange;
  logic        pin_stop_first;
  logic [19:0] multiplicand;
  logic [19:0] accumulator;
  logic [16:0] multiplier;
  logic [20:0] partial_sum;
  logic        scale_start;
  logic        pin_underrange;

  assign scaler_busy    = scale_pending || scale_active;
  assign scale_start    = scale_pending && !scale_active && !divider_busy;
  assign pin_underrange = pin_stop_first || pin_code < n0;
  assign partial_sum    = {1'b0, accumulator} + (multiplier[0] ? {1'b0, multiplicand} : 21'd0);

  always_ff @(posedge reference or negedge reset_n) begin
    if (!reset_n) begin
      scale_pending    <= 1'b0;
      scale_active     <= 1'b0;
      scale_underrange <= 1'b0;
      scale_steps      <= '0;
      pin_code         <= '0;
      pin_overrange    <= 1'b0;
      pin_stop_first   <= 1'b0;
      multiplicand     <= '0;
      accumulator      <= '0;
      multiplier       <= '0;
      result_ps        <= '0;
      raw_code         <= '0;
      overrange        <= 1'b0;
      underrange       <= 1'b0;
    end else begin
      if (sample && !calibrating) begin
        pin_code       <= code;
        pin_overrange  <= reading_overrange;
        pin_stop_first <= stop_first;
        scale_pending  <= 1'b1;
      end

      if (scale_start) begin
        scale_pending    <= 1'b0;
        scale_active     <= 1'b1;
        scale_underrange <= pin_underrange;
        scale_steps      <= 5'(MULTIPLY_STEPS);
        multiplicand     <= lsb_q;
        accumulator      <= '0;
        multiplier       <= pin_underrange ? '0 : pin_code - n0;
      end

      if (scale_active) begin
        accumulator <= partial_sum[20:1];
        multiplier  <= {partial_sum[0], multiplier[16:1]};
        scale_steps <= scale_steps - 5'd1;

        if (scale_steps == 5'd1) begin
          scale_active <= 1'b0;
          result_ps    <= {1'b0, partial_sum[20:1], partial_sum[0], multiplier[16:13]};
          raw_code     <= pin_code;
          overrange    <= pin_overrange;
          underrange   <= scale_underrange;
        end
      end
    end
  end

  // --------------------------------------------------------------------------
  // Valid flag
  // --------------------------------------------------------------------------
  always_ff @(posedge reference or negedge reset_n) begin
    if (!reset_n)
      valid <= 1'b0;
    else if (scale_active && scale_steps == 5'd1)
      valid <= 1'b1;
    else if (calibration_begin || pin_begin)
      valid <= 1'b0;
  end

endmodule
