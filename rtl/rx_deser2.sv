// =============================================================================
// rx_deser2.sv                2:1 word stage with bit slip
// =============================================================================

`timescale 1ns / 1ps

module rx_deser2 (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [3:0]  slip,
  input  logic [3:0]  d_even,
  input  logic [3:0]  d_odd,
  output logic [15:0] word,
  output logic        word_valid
);

  logic [7:0]  group;
  logic [23:0] window;
  logic [23:0] window_next;
  logic [5:0]  fill;
  logic [5:0]  fill_next;
  logic        complete;
  logic [4:0]  start;

  // group bits in time order
  always_comb begin
    for (int i = 0; i < 4; i++) begin
      group[2*i]     = d_even[i];
      group[2*i + 1] = d_odd[i];
    end
  end

  // Bit 0 of the window is the oldest of the last three groups. fill counts the
  // stream bits not yet given to a word, including the slip bits, so a word is
  // complete once fill reaches 16 + slip.
  assign window_next = {group, window[23:8]};
  assign fill_next   = fill + 6'd8;
  assign complete    = fill_next >= 6'd16 + 6'(slip);
  assign start       = 5'(6'd24 + 6'(slip) - fill_next);

  // stream window and fill
  // run is the gate's open flag. It has fallen before the wclk edge of the last
  // group of a burst and rises again only in the next gap, so a group seen with
  // run low ends the burst and the next group starts a new count.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      window <= '0;
      fill   <= '0;
    end else begin
      window <= window_next;
      if (!run)
        fill <= '0;
      else
        fill <= complete ? fill_next - 6'd16 : fill_next;
    end
  end

  // word and toggle
  // word_valid toggles once per word, because a pulse could not be cleared
  // after the last group of a burst.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      word       <= '0;
      word_valid <= 1'b0;
    end else if (complete) begin
      word       <= window_next[start +: 16];
      word_valid <= ~word_valid;
    end
  end

endmodule
