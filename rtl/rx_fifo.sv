// =============================================================================
// rx_fifo.sv                  Strobe-domain words into the word clock
// =============================================================================

`timescale 1ns / 1ps

module rx_fifo #(
  parameter int WIDTH      = 128,
  parameter int DEPTH_BITS = 2
) (
  // strobe domain
  input  logic             wclk,
  input  logic             wrst_n,
  input  logic [WIDTH-1:0] in_data,
  input  logic             in_toggle,

  // word clock
  input  logic             clk,
  input  logic             rst_n,
  input  logic             quiet,
  output logic [WIDTH-1:0] out_data,
  output logic             out_valid
);

  // Depth
  // A BL16 burst gives one 16-bit word per DQ, and seamless bursts give one
  // every 10 ns at 1.6 Gb/s, the rate at which the 100 MHz word clock reads.
  // A word is read at most 30 ns after its commit (two synchroniser stages
  // and the read edge), and a slot is written again four words, or 40 ns,
  // later. Three slots would be overwritten as the last read samples them,
  // so four is the smallest depth, and the width is one word of every DQ.
  // At 2.0 Gb/s the words come faster than the word clock reads them, so a
  // long seamless stream would overrun any depth.
  localparam int DEPTH = 1 << DEPTH_BITS;

  logic [WIDTH-1:0]    memory [DEPTH];
  logic [DEPTH_BITS:0] write_binary;
  logic [DEPTH_BITS:0] write_gray;
  logic                written;
  logic                write_reset_n;

  logic [DEPTH_BITS:0] write_gray_meta;
  logic [DEPTH_BITS:0] write_gray_sync;
  logic [DEPTH_BITS:0] write_sync;
  logic [1:0]          toggle_meta;
  logic [1:0]          toggle_sync;
  logic [DEPTH_BITS:0] read_binary;
  logic                ahead;
  logic                pending;

  // -------------------------------------------------------------------------
  // Write side
  // -------------------------------------------------------------------------

  // reset
  // always_comb runs once at time zero, so a reset held from time zero with
  // wclk stopped still reaches the write side.
  always_comb write_reset_n = wrst_n;

  // commit
  // A word is committed on the wclk edge after the one that completed it,
  // while the source still holds it. The last word of a burst has no such
  // edge and is read live by the word clock.
  always_ff @(posedge wclk or negedge write_reset_n) begin
    if (!write_reset_n) begin
      write_binary <= '0;
      write_gray   <= '0;
      written      <= 1'b0;
    end else if (in_toggle != written) begin
      write_binary <= write_binary + 1'b1;
      write_gray   <= (write_binary + 1'b1) ^ ((write_binary + 1'b1) >> 1);
      written      <= in_toggle;
    end
  end

  always_ff @(posedge wclk) begin
    if (in_toggle != written) memory[write_binary[DEPTH_BITS-1:0]] <= in_data;
  end

  // -------------------------------------------------------------------------
  // Synchronisers
  // -------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      toggle_meta     <= '0;
      toggle_sync     <= '0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      toggle_meta     <= {written, in_toggle};
      toggle_sync     <= toggle_meta;
    end
  end

  always_comb begin
    write_sync[DEPTH_BITS] = write_gray_sync[DEPTH_BITS];
    for (int i = DEPTH_BITS - 1; i >= 0; i--) write_sync[i] = write_sync[i+1] ^ write_gray_sync[i];
  end

  // -------------------------------------------------------------------------
  // Read side
  // -------------------------------------------------------------------------

  // quiet means the gate has been closed with arm low for some cycles, so
  // no wclk edge can come and the uncommitted word is stable. It is taken
  // live, and its later commit at the next burst's first edge is skipped.
  assign pending = toggle_sync[0] != toggle_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_binary <= '0;
      ahead       <= 1'b0;
      out_data    <= '0;
      out_valid   <= 1'b0;
    end else begin
      out_valid <= 1'b0;
      if (write_sync != read_binary) begin
        read_binary <= read_binary + 1'b1;
        if (ahead) begin
          ahead <= 1'b0;
        end else begin
          out_data  <= memory[read_binary[DEPTH_BITS-1:0]];
          out_valid <= 1'b1;
        end
      end else if (quiet && pending && !ahead) begin
        out_data  <= in_data;
        out_valid <= 1'b1;
        ahead     <= 1'b1;
      end
    end
  end

endmodule
