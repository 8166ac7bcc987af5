// =============================================================================
// rx_pd_vote.sv               Burst votes of both phase detectors
// =============================================================================

`timescale 1ns / 1ps

module rx_pd_vote #(
  parameter int TAG_BITS = 3
) (
  input  logic                wclk,
  input  logic                rst_n,
  input  logic                open,
  input  logic                pd1,
  input  logic                pd2,
  input  logic [TAG_BITS-1:0] stage1_count,
  input  logic [TAG_BITS-1:0] stage2_count,
  output logic [1:0]          pd1_ones,
  output logic [1:0]          pd2_ones,
  output logic [TAG_BITS-1:0] stage1_tag,
  output logic [TAG_BITS-1:0] stage2_tag,
  output logic                vote_toggle
);

  logic                reset_n;
  logic                second;
  logic                pd1_first;
  logic                pd2_first;
  logic [TAG_BITS-1:0] stage1_start;
  logic [TAG_BITS-1:0] stage2_start;

  // reset
  // always_comb runs once at time zero, so a reset held from time zero with
  // wclk stopped still takes effect.
  always_comb reset_n = rst_n;

  // window phase
  // open has fallen before the wclk edge of a burst's last group, so that
  // edge still ends its window, and the next burst starts a new one.
  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) second <= 1'b0;
    else        second <= !second && open;
  end

  // first sample and the update counts at the window start
  // The counts are Gray coded in the word clock, so a capture that meets a
  // change takes the old or the new count and never a mix.
  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      pd1_first    <= 1'b0;
      pd2_first    <= 1'b0;
      stage1_start <= '0;
      stage2_start <= '0;
    end else if (!second) begin
      pd1_first    <= pd1;
      pd2_first    <= pd2;
      stage1_start <= stage1_count;
      stage2_start <= stage2_count;
    end
  end

  // vote and toggle at the window end
  // The PD outputs change near wclk edges, so a sample may take either of two
  // neighbouring decisions. Each is a valid one, and the vote is read at least
  // a word cycle later, after any metastability has settled.
  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      pd1_ones    <= '0;
      pd2_ones    <= '0;
      stage1_tag  <= '0;
      stage2_tag  <= '0;
      vote_toggle <= 1'b0;
    end else if (second) begin
      pd1_ones    <= 2'(pd1_first) + 2'(pd1);
      pd2_ones    <= 2'(pd2_first) + 2'(pd2);
      stage1_tag  <= stage1_start;
      stage2_tag  <= stage2_start;
      vote_toggle <= ~vote_toggle;
    end
  end

endmodule
