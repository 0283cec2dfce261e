// ============================================================================
// snipt_datapath.sv   Decoder, calibration, serial divider and scaler
// ============================================================================
`timescale 1ns/1ps

module snipt_datapath (
  input  logic        datapath_clock,
  input  logic        reset_n,

  input  logic        sample,
  input  logic        reading_n0,
  input  logic        reading_n50,
  input  logic        timed_out,
  input  logic        stop_first,
  input  logic        calibrating,
  input  logic        calibration_begin,
  input  logic        calibration_accept,

  input  logic [15:0] phase_held,
  input  logic [2:0]  q_held,
  input  logic        q_half_held,
  input  logic [9:0]  count_held,
  input  logic        carry_held,

  output logic        reading_fault,
  output logic        scaler_busy,
  output logic        divider_busy,
  output logic        scale_done,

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

  logic [3:0]  wavefront;
  logic [16:0] code;
  logic        reading_overrange;

  // --------------------------------------------------------------------------
  // Decoder
  // --------------------------------------------------------------------------
  snipt_decoder u_decoder (
    .phase     (phase_held),
    .q         (q_held),
    .q_half    (q_half_held),
    .count     (count_held),
    .wavefront (wavefront),
    .code      (code)
  );

  // --------------------------------------------------------------------------
  // Calibration readings
  // --------------------------------------------------------------------------
  logic [16:0] n0_measured;
  logic [16:0] n0;
  logic [16:0] span;

  assign reading_overrange = timed_out || carry_held;
  assign reading_fault     = calibrating && (reading_overrange || stop_first
                                             || (reading_n50 && code <= n0_measured));

  always_ff @(posedge datapath_clock or negedge reset_n) begin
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

  always_ff @(posedge datapath_clock or negedge reset_n) begin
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
  assign scale_done     = scale_active && scale_steps == 5'd1;
  assign scale_start    = scale_pending && !scale_active && !divider_busy;
  assign pin_underrange = pin_stop_first || pin_code < n0;
  assign partial_sum    = {1'b0, accumulator} + (multiplier[0] ? {1'b0, multiplicand} : 21'd0);

  always_ff @(posedge datapath_clock or negedge reset_n) begin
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

endmodule
