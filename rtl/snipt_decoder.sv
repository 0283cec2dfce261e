// ============================================================================
// snipt_decoder.sv   Wavefront search and parity correction of a reading
// ============================================================================
`timescale 1ns/1ps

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
