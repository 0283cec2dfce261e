// ============================================================================
// reading_activity_tb.sv   Switching activity of the routed logic in Run
// ============================================================================
`timescale 1ns/1ps

module reading_activity_tb;

  localparam realtime REFERENCE_HALF = 12.5;
  localparam realtime RESET_RELEASE  = 100.0;
  localparam realtime START_PATH     = 0.150;
  localparam realtime STOP_PATH      = 0.300;
  localparam int      RUN_CYCLES     = 10;
  localparam int      READY_CYCLES   = 200;

  // Mean element delay of the extracted ring at tt. A tap stays high for
  // about 3 tp + t_pre, taken here as 4 tp.
  localparam realtime ELEMENT_DELAY  = 0.0731;
  localparam int      TAP_ELEMENTS   = 4;

  // --------------------------------------------------------------------------
  // Pins and routed netlist
  // --------------------------------------------------------------------------
  logic        reference = 1'b0;
  logic        reset_n   = 1'b0;
  logic        enable    = 1'b1;
  logic        calibrate = 1'b0;
  logic        started   = 1'b0;
  logic        stopped   = 1'b0;
  logic        divided   = 1'b0;
  logic        q_half    = 1'b0;
  logic [2:0]  q         = '0;
  logic [15:0] phase     = '0;

  wire         precharge, arm, static_mode, hold, start_window, stop_window;
  wire         calibrating, ready, valid, calibrated, overrange, underrange;
  wire  [25:0] result_ps;
  wire  [16:0] raw_code;
  wire  [19:0] lsb_q;
  wire  [9:0]  offset_code;

  always #(REFERENCE_HALF) reference = ~reference;

  snipt_logic dut (.*);

  // --------------------------------------------------------------------------
  // Start and Stop edge flip-flops
  // --------------------------------------------------------------------------
  logic pin_start = 1'b0;
  logic pin_stop  = 1'b0;
  wire  start_source, stop_source, start_clock, stop_clock;

  assign start_source = calibrating ? reference && start_window : pin_start;
  assign stop_source  = calibrating ? reference && stop_window  : pin_stop;

  assign #(START_PATH) start_clock = start_source;
  assign #(STOP_PATH)  stop_clock  = stop_source;

  always @(posedge start_clock or posedge precharge)
    if (precharge) started <= 1'b0;
    else           started <= arm;

  always @(posedge stop_clock or posedge precharge)
    if (precharge) stopped <= 1'b0;
    else           stopped <= arm;

  // --------------------------------------------------------------------------
  // Ring taps, divider and half-revolution toggle
  // --------------------------------------------------------------------------
  // Only the taps of elements 7 and 15 move on the phase lines in Run. The
  // other lines are written once the ring is frozen.
  integer fired;
  integer tap_firings;
  integer half_firings;

  always @(posedge precharge) begin
    phase        = '0;
    q            = '0;
    q_half       = 1'b0;
    divided      = 1'b0;
    tap_firings  = 0;
    half_firings = 0;
  end

  always @(posedge started) begin
    fired = 0;
    while (arm && !stopped && !precharge) begin
      case (fired % 16)
        7: begin
          phase[7] = 1'b1;
          half_firings++;
          q_half = half_firings[0];
        end
        15: begin
          phase[15] = 1'b1;
          tap_firings++;
          q = tap_firings[2:0];
          if (q == 3'd0) divided = 1'b1;
          if (q == 3'd4) divided = 1'b0;
        end
        (7 + TAP_ELEMENTS) % 16:  phase[7]  = 1'b0;
        (15 + TAP_ELEMENTS) % 16: phase[15] = 1'b0;
        default: ;
      endcase
      fired++;
      #(ELEMENT_DELAY);
    end

    if (!precharge) begin
      phase = '0;
      for (int back = 1; back <= 3; back++)
        if (fired >= back)
          phase[(fired - back) % 16] = 1'b1;
    end
  end

  // --------------------------------------------------------------------------
  // Calibration, then one pin reading
  // --------------------------------------------------------------------------
  // The dump covers whole reference cycles of Run, from just after the Start
  // edge to the Stop edge, so it holds the activity of one reading alone.
  initial begin
    #(RESET_RELEASE) reset_n = 1'b1;

    for (int cycle = 0; cycle < READY_CYCLES && !(ready && calibrated); cycle++)
      @(posedge reference);
    if (!(ready && calibrated)) begin
      $display("reading_activity_tb: not ready after %0d reference cycles", READY_CYCLES);
      $fatal(1);
    end

    @(posedge reference);
    #1.0 pin_start = 1'b1;
    #(START_PATH + 0.01);
    if (!started) begin
      $display("reading_activity_tb: Start edge not captured");
      $fatal(1);
    end

    // The power tool matches cell pins, which sit one level below the top.
    $dumpfile("reading_activity.vcd");
    $dumpvars(2, dut);
    #(RUN_CYCLES * 2 * REFERENCE_HALF);
    pin_stop = 1'b1;
    $dumpflush;
    $display("reading_activity_tb: Run from %0.3f to %0.3f ns, %0d firings of element 15",
             $realtime - RUN_CYCLES * 2 * REFERENCE_HALF, $realtime, tap_firings);

    // A ring stopped early by the sequencer would leave a quiet dump
    if (tap_firings < RUN_CYCLES * 2 * REFERENCE_HALF / (16 * ELEMENT_DELAY) - 2) begin
      $display("reading_activity_tb: the ring stopped during the dump");
      $fatal(1);
    end
    $finish;
  end

endmodule
