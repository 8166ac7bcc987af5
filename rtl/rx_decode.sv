// =============================================================================
// rx_decode.sv                Code decoders for the analog blocks
// =============================================================================

`timescale 1ns / 1ps

module rx_decode (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  dcdl_coarse,
  input  logic [3:0]  dcdl_fine,
  input  logic [7:0]  segment_coarse,
  input  logic [15:0] segment_fine,
  input  logic [5:0]  vref_code,
  output logic [31:0] dcdl_sel,
  output logic [14:0] dcdl_fine_load,
  output logic [15:0] segment_sel,
  output logic [59:0] segment_fine_load,
  output logic [63:0] vref_sel
);

  function automatic logic [14:0] thermometer(input logic [3:0] code);
    for (int i = 0; i < 15; i++) thermometer[i] = 4'(i) < code;
  endfunction

  // The selects drive the analog blocks straight from flip-flops, so a code
  // change never shows a decoder glitch on a one-hot line.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dcdl_sel          <= 32'd1;
      dcdl_fine_load    <= '0;
      segment_sel       <= {4{4'd1}};
      segment_fine_load <= '0;
      vref_sel          <= 64'd1;
    end else begin
      dcdl_sel       <= 32'd1 << dcdl_coarse;
      dcdl_fine_load <= thermometer(dcdl_fine);
      for (int k = 0; k < 4; k++) begin
        segment_sel[4*k +: 4]        <= 4'd1 << segment_coarse[2*k +: 2];
        segment_fine_load[15*k +: 15] <= thermometer(segment_fine[4*k +: 4]);
      end
      vref_sel <= 64'd1 << vref_code;
    end
  end

endmodule
