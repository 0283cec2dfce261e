// ============================================================================
// freeze_tb.sv   Model readings with a real Stop, one per line
// ============================================================================
`timescale 1ns/1fs

// Each Stop offset (ns after Start, one a line in +stops=FILE) gets a whole
// reading: Precharge, Arm, Start, Stop, Static, Hold. The counter is the
// RTL's, on divided, and the decoder the RTL's on the held outputs.
// Printed: 'reading STOP_NS PHASE Q Q_HALF COUNT CODE'.

module freeze_tb;

  localparam real PRECHARGE = 5.0;
  localparam real ARM_LEAD  = 1.0;
  localparam real START_AT  = 4.0;
  localparam real SETTLE    = 5.0;
  localparam real STEP      = 2.0;

  logic        start = 1'b0, stop = 1'b0, reference = 1'b0;
  logic        precharge = 1'b0, arm = 1'b0, static_mode = 1'b0, hold = 1'b0;
  logic        start_window = 1'b0, stop_window = 1'b0, calibrating = 1'b0;
  logic        started, stopped, divided;
  logic [2:0]  q;
  logic        q_half;
  logic [15:0] phase;
  logic [9:0]  count;
  logic        carry;
  logic [3:0]  wavefront;
  logic [16:0] code;

  snipt_core_model dut (.*);

  snipt_counter counter (
    .divided (divided),
    .clear   (precharge),
    .count   (count),
    .carry   (carry)
  );

  snipt_decoder decoder (
    .phase     (phase),
    .q         (q),
    .q_half    (q_half),
    .count     (count),
    .wavefront (wavefront),
    .code      (code)
  );

  initial begin
    string stops_name;
    int    stops_file, found;
    real   offset;

    if (!$value$plusargs("stops=%s", stops_name))
      $fatal(1, "freeze_tb: no +stops=FILE");
    stops_file = $fopen(stops_name, "r");
    if (stops_file == 0)
      $fatal(1, "freeze_tb: cannot open %s", stops_name);

    // A rising edge clears the counter
    precharge = 1'b1;

    while (1) begin
      found = $fscanf(stops_file, " %f", offset);
      if (found != 1)
        break;

      // Reading
      #(PRECHARGE) precharge = 1'b0;
      #(ARM_LEAD) arm = 1'b1;
      #(START_AT - ARM_LEAD) start = 1'b1;
      #(offset) stop = 1'b1;
      #(SETTLE) arm = 1'b0;
      #(STEP) static_mode = 1'b1;
      #(STEP) hold = 1'b1;
      #(STEP) $display("reading %.6f %04h %0d %0d %0d %0d", offset, phase, q, q_half, count, code);

      // Back to Precharge
      start       = 1'b0;
      stop        = 1'b0;
      hold        = 1'b0;
      static_mode = 1'b0;
      precharge   = 1'b1;
    end
    $fclose(stops_file);
    $finish;
  end

endmodule
