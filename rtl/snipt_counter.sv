// ============================================================================
// snipt_counter.sv   Ten-bit counter on the divided ring tap
// ============================================================================
`timescale 1ns/1ps

module snipt_counter (
  input  logic       divided,
  input  logic       clear,
  output logic [9:0] count,
  output logic       carry
);

  always_ff @(posedge divided or posedge clear) begin
    if (clear) begin
      count <= '0;
      carry <= 1'b0;
    end else begin
      count <= count + 10'd1;
      if (&count)
        carry <= 1'b1;
    end
  end

endmodule
