// ============================================================================
// snipt_logic_tb.sv   Smoke testbench with a behavioural analog stand-in
// ============================================================================
`timescale 1ns/1ps

module snipt_logic_tb;

  localparam realtime REFERENCE_HALF = 12.5;
  localparam realtime RESET_RELEASE  = 100.0;
  localparam realtime ELEMENT_DELAY  = 0.055;
  localparam realtime START_PATH     = 0.150;
  localparam realtime STOP_PATH      = 0.300;
  localparam realtime PULSE_WIDTH    = 5.0;
  localparam int      LSB_TOLERANCE  = 3;

  // --------------------------------------------------------------------------
  // Stimulus and wrapper
  // --------------------------------------------------------------------------
  logic reference = 1'b0;
  logic reset_n   = 1'b0;
  logic enable    = 1'b1;
  logic calibrate = 1'b0;
  logic pin_start = 1'b0;
  logic pin_stop  = 1'b0;

  logic        started = 1'b0;
  logic        stopped = 1'b0;
  logic        divided = 1'b0;
  logic        q_half  = 1'b0;
  logic [2:0]  q       = '0;
  logic [15:0] phase   = '0;

  wire  [11:0] dout;
  wire         precharge, arm, static_mode, hold, start_window, stop_window;
  wire         calibrating, ready, valid, calibrated, overrange, underrange;

  always #(REFERENCE_HALF) reference = ~reference;

  snipt_cosim dut (
    .din  ({reference, reset_n, enable, calibrate, started, stopped, divided, q_half, q, phase}),
    .dout (dout)
  );

  assign {precharge, arm, static_mode, hold, start_window, stop_window,
          calibrating, ready, valid, calibrated, overrange, underrange} = dout;

  // --------------------------------------------------------------------------
  // Analog stand-in: input buffer and edge flip-flops
  // --------------------------------------------------------------------------
  logic start_source, stop_source;
  wire  start_clock, stop_clock;
  logic block_reference_start = 1'b0;
  logic block_reference_stop  = 1'b0;

  assign start_source = calibrating ? (reference && start_window && !block_reference_start) : pin_start;
  assign stop_source  = calibrating ? (reference && stop_window  && !block_reference_stop)  : pin_stop;

  assign #(START_PATH) start_clock = start_source;
  assign #(STOP_PATH)  stop_clock  = stop_source;

  always @(posedge start_clock or posedge precharge)
    if (precharge) started <= 1'b0;
    else           started <= arm;

  always @(posedge stop_clock or posedge precharge)
    if (precharge) stopped <= 1'b0;
    else           stopped <= arm;

  // --------------------------------------------------------------------------
  // Analog stand-in: ring, divider and half-revolution toggle
  // --------------------------------------------------------------------------
  integer fired;
  integer element15_firings;
  integer element7_firings;
  logic   ring_running = 1'b0;

  // The element states are only read in Read, so phase is written once the
  // ring has stopped. Updating it on every firing makes the decoder the
  // bulk of the simulation time.
  task automatic fire_element(input integer element);
    if (element == 7) begin
      element7_firings++;
      q_half = element7_firings[0];
    end
    if (element == 15) begin
      element15_firings++;
      q = element15_firings[2:0];
      if (q == 3'd0) divided = 1'b1;
      if (q == 3'd4) divided = 1'b0;
    end
  endtask

  task automatic freeze_ring;
    phase = '0;
    for (int back = 1; back <= 3; back++)
      if (fired - back >= 0)
        phase[(fired - back) % 16] = 1'b1;
  endtask

  always @(posedge precharge) begin
    ring_running      = 1'b0;
    fired             = 0;
    element15_firings = 0;
    element7_firings  = 0;
    phase             = '0;
    q                 = '0;
    q_half            = 1'b0;
    divided           = 1'b0;
  end

  always @(posedge started) begin
    if (!stopped && arm) begin
      ring_running = 1'b1;
      fired        = 0;
      while (ring_running) begin
        fire_element(fired % 16);
        fired++;
        #(ELEMENT_DELAY);
        if (stopped || !arm || precharge)
          ring_running = 1'b0;
      end
      if (!precharge)
        freeze_ring();
    end
  end

  // --------------------------------------------------------------------------
  // Timeline log
  // --------------------------------------------------------------------------
  integer cycle = 0;

  always @(posedge reference)
    if (reset_n) cycle++;

  always @(dut.u_logic.u_run.u_sequencer.state or dut.u_logic.u_run.u_sequencer.mode)
    if ($realtime > 0)
      $display("tb phase time_ns=%0.3f cycle=%0d state=%s mode=%s", $realtime, cycle,
               dut.u_logic.u_run.u_sequencer.state.name(), dut.u_logic.u_run.u_sequencer.mode.name());

  always @(start_window or stop_window or calibrating or ready or valid or calibrated or started or stopped)
    if ($realtime > 0)
      $display("tb signal time_ns=%0.3f cycle=%0d start_window=%b stop_window=%b calibrating=%b ready=%b valid=%b calibrated=%b started=%b stopped=%b",
               $realtime, cycle, start_window, stop_window, calibrating, ready, valid, calibrated, started, stopped);

  // --------------------------------------------------------------------------
  // Output checks
  // --------------------------------------------------------------------------
  integer errors = 0;

  task automatic fail(input string message);
    errors++;
    $display("ERROR: time_ns=%0.3f %s", $realtime, message);
  endtask

  // Every output bit must be known once reset has been asserted at time 0.
  wire [94:0] all_outputs = {dout, dut.result_ps, dut.raw_code, dut.lsb_q, dut.offset_code};

  always @(all_outputs)
    if ($realtime > 0 && $isunknown(all_outputs))
      fail($sformatf("unknown output bits %b", all_outputs));

  // Calibration readings never raise valid.
  always @(posedge valid)
    if (calibrating)
      fail("valid rose during calibration");

  // --------------------------------------------------------------------------
  // Decoder vectors
  // --------------------------------------------------------------------------
  logic [15:0] vector_phase;
  logic [2:0]  vector_q;
  logic        vector_q_half;
  logic [9:0]  vector_count;
  logic [3:0]  vector_wavefront;
  logic [16:0] vector_code;

  snipt_decoder u_decoder (
    .phase     (vector_phase),
    .q         (vector_q),
    .q_half    (vector_q_half),
    .count     (vector_count),
    .wavefront (vector_wavefront),
    .code      (vector_code)
  );

  task automatic check_decoder(input logic [15:0] phase_value, input integer coarse,
                               input logic q_half_value, input integer wavefront_expected,
                               input integer code_expected);
    vector_phase  = phase_value;
    vector_count  = 10'(coarse / 8);
    vector_q      = 3'(coarse % 8);
    vector_q_half = q_half_value;
    #1;
    if (vector_wavefront !== 4'(wavefront_expected) || vector_code !== 17'(code_expected))
      fail($sformatf("decoder phase=%04h C=%0d q_half=%0d gave f=%0d code=%0d, expected f=%0d code=%0d",
                     phase_value, coarse, q_half_value, vector_wavefront, vector_code,
                     wavefront_expected, code_expected));
  endtask

  initial begin
    check_decoder(16'h0007, 0,  1'b0, 2,  3);
    check_decoder(16'h0000, 10, 1'b0, 15, 160);
    check_decoder(16'h0307, 0,  1'b0, 2,  3);
    check_decoder(16'h0303, 0,  1'b0, 1,  2);
    check_decoder(16'h8001, 4,  1'b0, 0,  65);
    check_decoder(16'h0038, 10, 1'b1, 5,  166);
    check_decoder(16'h3800, 10, 1'b0, 13, 158);
    check_decoder(16'h7000, 10, 1'b0, 14, 159);
    check_decoder(16'h7000, 10, 1'b1, 14, 175);
    check_decoder(16'hE000, 10, 1'b1, 15, 176);
    check_decoder(16'h8003, 10, 1'b1, 1,  178);
    check_decoder(16'h8003, 11, 1'b1, 1,  178);
  end

  // --------------------------------------------------------------------------
  // Scenario
  // --------------------------------------------------------------------------
  function automatic logic level_of(input string name);
    if (name == "ready")       return ready;
    if (name == "valid")       return valid;
    if (name == "calibrated")  return calibrated;
    if (name == "calibrating") return calibrating;
    return 1'bx;
  endfunction

  task automatic wait_cycles_for(input string name, input logic level, input integer limit);
    integer waited;
    waited = 0;
    while (level_of(name) !== level && waited < limit) begin
      @(posedge reference);
      waited++;
    end
    if (level_of(name) !== level)
      fail($sformatf("%s did not go %b within %0d cycles", name, level, limit));
  endtask

  task automatic pin_reading(input realtime lead, input realtime interval,
                             input logic start_first, input logic send_stop,
                             input logic valid_before);
    wait_cycles_for("ready", 1'b1, 100);
    if (valid !== valid_before)
      fail($sformatf("valid is %b while armed, expected %b", valid, valid_before));
    #(lead);
    if (start_first) begin
      pin_start = 1'b1;
      if (send_stop) begin
        #(interval);
        pin_stop = 1'b1;
      end
    end else begin
      pin_stop = 1'b1;
      #(interval);
      pin_start = 1'b1;
    end
    #(PULSE_WIDTH);
    pin_start = 1'b0;
    pin_stop  = 1'b0;
    wait_cycles_for("valid", 1'b0, 10);
    wait_cycles_for("valid", 1'b1, 400);
    #1;
    check_scaling();
  endtask

  // Exact reference for the scaler
  task automatic check_scaling;
    longint expected;
    if (dut.raw_code < dut.u_logic.u_datapath.n0 || underrange)
      expected = 0;
    else
      expected = (longint'(dut.raw_code - dut.u_logic.u_datapath.n0) * longint'(dut.lsb_q)) >>> 12;
    if (dut.result_ps !== 26'(expected))
      fail($sformatf("result_ps=%0d for raw_code=%0d, expected %0d", dut.result_ps, dut.raw_code, expected));
  endtask

  // Run timeout, from Start seen (ready falls) to the fall of arm
  integer ready_fall_cycle, arm_fall_cycle;

  always @(negedge ready) ready_fall_cycle = cycle;
  always @(negedge arm)   arm_fall_cycle   = cycle;

  // Calibration attempts
  integer windows_opened = 0;

  always @(posedge start_window) windows_opened++;

  integer lsb_first, result_short, result_long, result_repeat;

  initial begin
    #(RESET_RELEASE / 2);
    if (!(precharge === 1'b1 && calibrating === 1'b1 && dout[10:6] === '0 && dout[4:0] === '0
          && dut.result_ps === '0 && dut.raw_code === '0 && dut.lsb_q === '0 && dut.offset_code === '0))
      fail($sformatf("outputs in reset are %b", dout));

    #(RESET_RELEASE / 2);
    reset_n = 1'b1;

    // Calibration after reset; ready waits for the division
    wait_cycles_for("ready", 1'b1, 100);
    if (calibrating || !calibrated)
      fail("ready before the calibration readings or the division ended");

    pin_reading(7.3, 10.0, 1'b1, 1'b1, 1'b0);
    result_short = dut.result_ps;
    if (overrange || underrange)
      fail("flags set on the 10 ns reading");
    if (!calibrated)
      fail("valid rose before calibrated");

    lsb_first = dut.lsb_q;
    $display("tb calibration n0=%0d span=%0d lsb_q=%0d offset_code=%0d",
             dut.u_logic.u_datapath.n0, dut.u_logic.u_datapath.span, dut.lsb_q, dut.offset_code);
    if (dut.u_logic.u_datapath.span < 909 - 2 || dut.u_logic.u_datapath.span > 909 + 2)
      fail($sformatf("N50 - N0 = %0d, expected 909 +/- 2", dut.u_logic.u_datapath.span));
    if (dut.offset_code !== 10'(dut.u_logic.u_datapath.n0))
      fail("offset_code differs from N0");
    if (dut.lsb_q !== 20'((50000 * 4096) / dut.u_logic.u_datapath.span))
      fail("lsb_q is not floor(50000 * 4096 / (N50 - N0))");

    pin_reading(7.3, 20.0, 1'b1, 1'b1, 1'b1);
    result_long = dut.result_ps;
    if (overrange || underrange)
      fail("flags set on the 20 ns reading");

    $display("tb pin readings short_ps=%0d long_ps=%0d difference_ps=%0d",
             result_short, result_long, result_long - result_short);
    if ((result_long - result_short - 10000) * 4096 > LSB_TOLERANCE * lsb_first
        || (10000 - result_long + result_short) * 4096 > LSB_TOLERANCE * lsb_first)
      fail("20 ns and 10 ns readings do not differ by 10000 ps");

    // No Stop
    pin_reading(7.3, 0.0, 1'b1, 1'b0, 1'b1);
    if (overrange !== 1'b1)
      fail("no overrange without Stop");
    if (arm_fall_cycle - ready_fall_cycle != 160)
      fail($sformatf("arm fell %0d cycles after Start was seen, expected 160",
                     arm_fall_cycle - ready_fall_cycle));

    // Stop before Start
    pin_reading(7.3, 60.0, 1'b0, 1'b1, 1'b1);
    if (underrange !== 1'b1 || dut.result_ps !== '0)
      fail("no underrange with Stop before Start");

    // Recalibration keeps lsb_q and lowers calibrated until done. The first
    // N0 attempt gets no reference edges and times out in Arm, the second
    // gets Stop only and is rejected, the third succeeds.
    wait_cycles_for("ready", 1'b1, 100);
    block_reference_start = 1'b1;
    block_reference_stop  = 1'b1;
    calibrate = 1'b1;
    wait_cycles_for("calibrating", 1'b1, 10);
    if (calibrated || valid || dut.lsb_q !== lsb_first)
      fail("recalibration did not clear calibrated and valid or lost lsb_q");
    windows_opened = 0;

    @(negedge start_window);
    block_reference_stop = 1'b0;
    @(negedge start_window);
    block_reference_start = 1'b0;

    wait_cycles_for("calibrated", 1'b1, 400);
    calibrate = 1'b0;
    #1;
    if (dut.lsb_q !== lsb_first)
      fail("lsb_q changed on recalibration");
    if (windows_opened != 4)
      fail($sformatf("recalibration opened the Start window %0d times, expected 4", windows_opened));

    pin_reading(7.3, 10.0, 1'b1, 1'b1, 1'b0);
    result_repeat = dut.result_ps;
    if (result_repeat != result_short)
      fail($sformatf("10 ns reading after recalibration gave %0d ps, before %0d ps", result_repeat, result_short));

    #100;
    $display("tb finished failures=%0d", errors);
    if (errors == 0)
      $display("PASS");
    $finish;
  end

  // Hard stop counted in simulated time
  initial begin
    #100000;
    fail("scenario did not finish");
    $finish;
  end

endmodule
