// =============================================================================
// rx_prbs.sv                  PRBS7 generator and word checker
// =============================================================================

`timescale 1ns / 1ps

module rx_prbs #(
  parameter int DQ_COUNT = 8
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     clear,
  input  logic                     enable,

  // generator
  input  logic [6:0]               seed,
  input  logic                     generate_load,
  input  logic                     generate_step,
  output logic [15:0]              generate_word,

  // checker
  input  logic                     word_valid,
  input  logic [DQ_COUNT*16-1:0]   words,
  output logic [DQ_COUNT-1:0]      locked,
  output logic                     checked,
  output logic [7:0]               word_errors,
  output logic [31:0]              errors,
  output logic [47:0]              bits,
  output logic [DQ_COUNT*16-1:0]   dq_errors
);

  // x^7 + x^6 + 1 with the newest bit in bit 0 of the state, bit 0 of a
  // word first in time
  function automatic logic [15:0] prbs7_word(input logic [6:0] state);
    logic [6:0] next;
    next = state;
    for (int i = 0; i < 16; i++) begin
      prbs7_word[i] = next[6] ^ next[5];
      next          = {next[5:0], prbs7_word[i]};
    end
  endfunction

  function automatic logic [6:0] prbs7_next(input logic [6:0] state);
    logic [15:0] word;
    word = prbs7_word(state);
    for (int k = 0; k < 7; k++) prbs7_next[k] = word[15-k];
  endfunction

  function automatic logic [6:0] last_bits(input logic [15:0] word);
    for (int k = 0; k < 7; k++) last_bits[k] = word[15-k];
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] word);
    ones = '0;
    for (int i = 0; i < 16; i++) ones = ones + 5'(word[i]);
  endfunction

  logic [6:0]                generator_state;
  logic [6:0]                checker_state [DQ_COUNT];
  logic [DQ_COUNT*5-1:0]     mismatches;
  logic [7:0]                mismatch_total;
  logic [DQ_COUNT*17-1:0]    dq_sums;
  logic [32:0]               error_sum;
  logic [43:0]               checked_words;

  // -------------------------------------------------------------------------
  // Generator
  // -------------------------------------------------------------------------

  assign generate_word = prbs7_word(generator_state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)             generator_state <= 7'h7f;
    else if (generate_load) generator_state <= (seed == '0) ? 7'h7f : seed;
    else if (generate_step) generator_state <= prbs7_next(generator_state);
  end

  // -------------------------------------------------------------------------
  // Checkers
  // -------------------------------------------------------------------------

  // The first word after a clear seeds each DQ's checker and is not counted.
  // The expected sequence then runs on by itself, so one wrong bit counts once.
  // A seed of seven zeros is refused, because PRBS7 never leaves state 0, so
  // a DQ stuck low stays unlocked and shows in PRBS_LOCKED.
  always_comb begin
    mismatch_total = '0;
    for (int d = 0; d < DQ_COUNT; d++) begin
      mismatches[5*d +: 5] = locked[d] ? ones(words[16*d +: 16] ^ prbs7_word(checker_state[d])) : 5'd0;
      mismatch_total       = mismatch_total + 8'(mismatches[5*d +: 5]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked <= '0;
      for (int d = 0; d < DQ_COUNT; d++) checker_state[d] <= 7'h7f;
    end else if (clear) begin
      locked <= '0;
    end else if (enable && word_valid) begin
      for (int d = 0; d < DQ_COUNT; d++) begin
        locked[d]        <= locked[d] || (last_bits(words[16*d +: 16]) != '0);
        checker_state[d] <= locked[d] ? prbs7_next(checker_state[d]) : last_bits(words[16*d +: 16]);
      end
    end
  end

  // -------------------------------------------------------------------------
  // Counters
  // -------------------------------------------------------------------------

  // The saturating counters test the carry out of one add, so no second
  // compare stands in the path from the word to the count. A DQ that is not
  // locked adds a count of zero.
  always_comb begin
    for (int d = 0; d < DQ_COUNT; d++)
      dq_sums[17*d +: 17] = {1'b0, dq_errors[16*d +: 16]} + 17'(mismatches[5*d +: 5]);
    error_sum = {1'b0, errors} + 33'(mismatch_total);
  end

  // Every count of checked bits is a multiple of 16, so its four low bits
  // are not stored.
  assign bits = {checked_words, 4'd0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      checked       <= 1'b0;
      word_errors   <= '0;
      errors        <= '0;
      checked_words <= '0;
      dq_errors     <= '0;
    end else if (clear) begin
      checked       <= 1'b0;
      word_errors   <= '0;
      errors        <= '0;
      checked_words <= '0;
      dq_errors     <= '0;
    end else begin
      checked     <= enable && word_valid && (locked != '0);
      word_errors <= mismatch_total;
      if (enable && word_valid) begin
        for (int d = 0; d < DQ_COUNT; d++)
          dq_errors[16*d +: 16] <= dq_sums[17*d +: 16] | {16{dq_sums[17*d + 16]}};
        errors        <= error_sum[31:0] | {32{error_sum[32]}};
        checked_words <= checked_words + 44'(ones(16'(locked)));
      end
    end
  end

endmodule
