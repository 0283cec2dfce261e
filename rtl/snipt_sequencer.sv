// ============================================================================
// snipt_sequencer.sv   Phase sequencer and calibration control
// ============================================================================
`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// Two-flop synchroniser
// ----------------------------------------------------------------------------
module snipt_synchroniser #(
  parameter logic RESET_VALUE = 1'b0
) (
  input  logic clock,
  input  logic reset_n,
  input  logic data,
  output logic synchronised
);

  logic metastable;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      metastable   <= RESET_VALUE;
      synchronised <= RESET_VALUE;
    end else begin
      metastable   <= data;
      synchronised <= metastable;
    end
  end

endmodule

// ----------------------------------------------------------------------------
// Sequencer
// ----------------------------------------------------------------------------
module snipt_sequencer #(
  parameter int TIMEOUT_CYCLES   = 160,
  parameter int PRECHARGE_CYCLES = 2,
  parameter int FREEZE_CYCLES    = 2,
  parameter int READ_CYCLES      = 2
) (
  input  logic reference,
  input  logic reset_n,
  input  logic enable,
  input  logic calibrate,
  input  logic started,
  input  logic stopped,
  input  logic reading_fault,
  input  logic scaler_busy,
  input  logic divider_busy,
  input  logic scale_done,

  output logic precharge,
  output logic arm,
  output logic static_mode,
  output logic hold,
  output logic start_window,
  output logic stop_window,
  output logic calibrating,
  output logic ready,
  output logic valid,

  output logic capture,
  output logic sample,
  output logic reading_n0,
  output logic reading_n50,
  output logic timed_out,
  output logic stop_first,
  output logic pin_begin,
  output logic calibration_begin,
  output logic calibration_accept
);

  typedef enum logic [2:0] {
    PRECHARGE,
    ARM,
    RUN,
    FREEZE,
    STATIC,
    READ
  } state_t;

  typedef enum logic [1:0] {
    MODE_PIN,
    MODE_N0,
    MODE_N50
  } mode_t;

  state_t     state, state_next;
  mode_t      mode, mode_next;
  logic [7:0] cycles;
  logic       request_pending;
  logic       between_readings;

  // --------------------------------------------------------------------------
  // Synchronisers
  // --------------------------------------------------------------------------
  logic enable_sync, started_sync, stopped_sync, calibrate_sync, calibrate_last;
  logic calibrate_rise;

  snipt_synchroniser u_enable_sync (
    .clock(reference), .reset_n(reset_n), .data(enable), .synchronised(enable_sync)
  );

  snipt_synchroniser u_started_sync (
    .clock(reference), .reset_n(reset_n), .data(started), .synchronised(started_sync)
  );

  snipt_synchroniser u_stopped_sync (
    .clock(reference), .reset_n(reset_n), .data(stopped), .synchronised(stopped_sync)
  );

  // Reset high so that a calibrate pin held high through reset does not
  // request a second calibration on top of the one that follows reset.
  snipt_synchroniser #(.RESET_VALUE(1'b1)) u_calibrate_sync (
    .clock(reference), .reset_n(reset_n), .data(calibrate), .synchronised(calibrate_sync)
  );

  always_ff @(posedge reference or negedge reset_n) begin
    if (!reset_n)
      calibrate_last <= 1'b1;
    else
      calibrate_last <= calibrate_sync;
  end

  assign calibrate_rise = calibrate_sync && !calibrate_last;

  // --------------------------------------------------------------------------
  // Next phase
  // --------------------------------------------------------------------------
  // A calibration request is taken between readings only, and never while a
  // pin reading is still being scaled, so lsb_q cannot change under the
  // scaler and valid is announced before it is cleared again.
  assign between_readings = (state == PRECHARGE)
                         || (state == ARM && !started_sync && !stopped_sync)
                         || (state == READ && mode != MODE_PIN);

  assign calibration_begin = request_pending && !scaler_busy && between_readings;

  always_comb begin
    state_next = state;
    mode_next  = mode;

    if (calibration_begin) begin
      state_next = PRECHARGE;
      mode_next  = MODE_N0;
    end else begin
      case (state)
        // Precharge must last at least as long as the Start and Stop
        // synchronisers, or the flags of the last reading would still be
        // seen in the next Arm. It also waits for the serial division, so
        // no division runs while a pin reading is measured.
        PRECHARGE:
          if (cycles >= 8'(PRECHARGE_CYCLES - 1) && enable_sync && !scaler_busy && !divider_busy)
            state_next = ARM;

        ARM:
          if (stopped_sync)
            state_next = FREEZE;
          else if (started_sync)
            state_next = RUN;
          else if (!enable_sync)
            state_next = PRECHARGE;
          else if (mode != MODE_PIN && cycles == 8'(TIMEOUT_CYCLES - 1)) begin
            state_next = PRECHARGE;
            mode_next  = MODE_N0;
          end

        RUN:
          if (stopped_sync)
            state_next = FREEZE;
          else if (cycles == 8'(TIMEOUT_CYCLES - 1))
            state_next = STATIC;

        FREEZE:
          if (cycles == 8'(FREEZE_CYCLES - 1))
            state_next = STATIC;

        STATIC:
          state_next = READ;

        // The first Read cycle loads the datapath's input registers, the
        // second decodes and stores the reading.
        READ:
          if (cycles == 8'(READ_CYCLES - 1)) begin
            state_next = PRECHARGE;
            if (mode != MODE_PIN && reading_fault)
              mode_next = MODE_N0;
            else if (mode == MODE_N0)
              mode_next = MODE_N50;
            else if (mode == MODE_N50)
              mode_next = MODE_PIN;
          end

        default:
          state_next = PRECHARGE;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Phase registers
  // --------------------------------------------------------------------------
  // Reset is released without a synchroniser. Until enable has passed its own
  // synchroniser the next state equals the reset state, so a release close to
  // a reference edge cannot upset the sequence.
  always_ff @(posedge reference or negedge reset_n) begin
    if (!reset_n) begin
      state           <= PRECHARGE;
      mode            <= MODE_N0;
      cycles          <= '0;
      request_pending <= 1'b0;
      timed_out       <= 1'b0;
      stop_first      <= 1'b0;
      precharge       <= 1'b1;
      arm             <= 1'b0;
      static_mode     <= 1'b0;
      hold            <= 1'b0;
      calibrating     <= 1'b1;
      ready           <= 1'b0;
      valid           <= 1'b0;
    end else begin
      state <= state_next;
      mode  <= mode_next;

      if (state_next != state || calibration_begin)
        cycles <= '0;
      else if (cycles != 8'hff)
        cycles <= cycles + 8'd1;

      // Priority form, so that an unknown calibrate pin gives no request in
      // simulation rather than an unknown request for good
      if (calibrate_rise)
        request_pending <= 1'b1;
      else if (calibration_begin)
        request_pending <= 1'b0;

      if (state_next == ARM && state != ARM) begin
        timed_out  <= 1'b0;
        stop_first <= 1'b0;
      end else begin
        if (state == RUN && state_next == STATIC)
          timed_out <= 1'b1;
        if (state == ARM && state_next == FREEZE && !started_sync)
          stop_first <= 1'b1;
      end

      precharge   <= state_next == PRECHARGE;
      arm         <= state_next == ARM || state_next == RUN || state_next == FREEZE;
      static_mode <= state_next == STATIC || state_next == READ;
      hold        <= state_next == READ;
      calibrating <= mode_next != MODE_PIN;
      ready       <= state_next == ARM && mode_next == MODE_PIN;

      if (scale_done)
        valid <= 1'b1;
      else if (calibration_begin || pin_begin)
        valid <= 1'b0;
    end
  end

  // --------------------------------------------------------------------------
  // Reference windows
  // --------------------------------------------------------------------------
  // Both windows open one cycle into Arm for N0. For N50 the Stop window
  // opens two cycles after the Start window, so the interval is 50 ns.
  logic start_request, stop_request;

  assign start_request = state == ARM && mode != MODE_PIN && cycles == 8'd1;
  assign stop_request  = state == ARM && ((mode == MODE_N0  && cycles == 8'd1)
                                       || (mode == MODE_N50 && cycles == 8'd3));

  // Launched on the falling edge, so the reference is low whenever a window
  // changes and the gated reference carries no runt pulse.
  always_ff @(negedge reference or negedge reset_n) begin
    if (!reset_n) begin
      start_window <= 1'b0;
      stop_window  <= 1'b0;
    end else begin
      start_window <= start_request;
      stop_window  <= stop_request;
    end
  end

  // --------------------------------------------------------------------------
  // Status to the datapath
  // --------------------------------------------------------------------------
  assign capture            = state == READ && cycles == 8'd0;
  assign sample             = state == READ && cycles == 8'(READ_CYCLES - 1);
  assign reading_n0         = mode == MODE_N0;
  assign reading_n50        = mode == MODE_N50;
  assign pin_begin          = state == ARM && mode == MODE_PIN && (started_sync || stopped_sync);
  assign calibration_accept = sample && mode == MODE_N50 && !reading_fault && !calibration_begin;

endmodule
