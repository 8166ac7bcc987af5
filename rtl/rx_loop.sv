// =============================================================================
// rx_loop.sv                  Strobe loop filter for both stages
// =============================================================================

`timescale 1ns / 1ps

module rx_loop #(
  parameter int TAG_BITS      = 3,
  parameter int CYCLES_PER_US = 100,
  parameter int CARRY_CYCLES  = 2
) (
  input  logic                clk,
  input  logic                rst_n,

  // votes
  input  logic                stage1_enable,
  input  logic                stage2_enable,
  input  logic                falling,
  input  logic                vote_valid,
  input  logic [1:0]          pd1_ones,
  input  logic [1:0]          pd2_ones,
  input  logic [TAG_BITS-1:0] stage1_tag,
  input  logic [TAG_BITS-1:0] stage2_tag,

  // loads from training and overrides
  input  logic                stage1_load,
  input  logic [8:0]          stage1_value,
  input  logic                stage2_load,
  input  logic [5:0]          stage2_value,
  input  logic signed [4:0]   split,

  // read path state
  input  logic                read_arm,
  input  logic                arm,
  input  logic                open_sync,
  input  logic                requests_enable,

  // codes
  output logic [4:0]          dcdl_coarse,
  output logic [3:0]          dcdl_fine,
  output logic [7:0]          segment_coarse,
  output logic [15:0]         segment_fine,
  output logic [8:0]          stage1_position,
  output logic [5:0]          stage2_base,
  output logic [1:0]          stage2_turn,
  output logic                stage2_below,
  output logic signed [2:0]   stage2_last,
  output logic [TAG_BITS-1:0] stage1_count,
  output logic [TAG_BITS-1:0] stage2_count,

  // events and requests
  output logic                stage1_fresh,
  output logic                stage2_fresh,
  output logic                stage1_moved,
  output logic                stage1_up,
  output logic                stage2_moved,
  output logic                stage2_up,
  output logic                carry_pending,
  output logic                quiet,
  output logic                gap,
  output logic                keepalive_request,
  output logic                gap_request
);

  localparam int WAIT_BITS = $clog2(CYCLES_PER_US + 1);

  logic [2:0]           idle;
  logic [WAIT_BITS-1:0] idle_wait;
  logic [WAIT_BITS-1:0] carry_wait;
  logic                 cell_end1;
  logic                 end_served;
  logic                 stage1_rising;

  logic [1:0]           recent1;
  logic [1:0]           recent2;
  logic                 use1;
  logic                 use2;
  logic                 unanimous1;
  logic                 unanimous2;
  logic                 want_up1;
  logic                 want_up2;
  logic [2:0]           run1;
  logic                 last_up1;
  logic                 double1;

  logic [TAG_BITS-1:0]  count1_binary;
  logic [TAG_BITS-1:0]  count2_binary;

  logic signed [10:0]   window_low1;
  logic signed [10:0]   window_high1;
  logic signed [10:0]   target1;
  logic [8:0]           next_position1;
  logic signed [10:0]   offset1;
  logic [4:0]           next_coarse1;
  logic [3:0]           next_fine1;
  logic                 carry1;

  logic [5:0]           last_level;
  logic [5:0]           base_up;
  logic [1:0]           turn_up;
  logic [5:0]           base_down;
  logic [1:0]           turn_down;
  logic [5:0]           segment_position [4];
  logic [7:0]           next_segment_coarse;
  logic [15:0]          next_segment_fine;
  logic                 carry2;
  logic                 carry_group;
  logic                 carry_last;
  logic [1:0]           last_up_cell;
  logic [1:0]           last_down_cell;
  logic                 last_up_ok;
  logic                 last_down_ok;
  logic [1:0]           group_up_index;
  logic [1:0]           group_down_index;
  logic [1:0]           group_up_cell;
  logic [1:0]           group_down_cell;
  logic                 group_up_inside;
  logic                 group_down_inside;
  logic                 group_up_ok;
  logic                 group_down_ok;
  logic                 move2;
  logic signed [6:0]    last_offset;
  logic signed [6:0]    leader_offset;
  logic                 below_up;
  logic                 below_down;
  logic signed [6:0]    lead_last;
  logic                 group_up_first;
  logic                 group_down_first;

  // -------------------------------------------------------------------------
  // Read path idle and gap
  // -------------------------------------------------------------------------

  // A gap needs arm and the gate closed for several cycles, so a burst
  // already on its way cannot meet a coarse change, and the FIFO has taken
  // the last word of the burst before the codes move.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                             idle <= '0;
    else if (read_arm || arm || open_sync)  idle <= '0;
    else if (idle != 3'd7)                  idle <= idle + 1'b1;
  end

  // read_arm closes the gap at once, because the decoder adds a cycle and
  // the preamble may follow the arm by two.
  assign quiet = idle >= 3'd3;
  assign gap   = idle >= 3'd5 && !read_arm;

  // -------------------------------------------------------------------------
  // Vote selection
  // -------------------------------------------------------------------------

  // A stage's count follows its position by two cycles (decoder, then Gray
  // count), so a vote in those cycles still carries the old count and is
  // dropped as stale. In a stream a vote comes every cycle.
  assign stage1_fresh = vote_valid && stage1_tag == stage1_count && recent1 == '0;
  assign stage2_fresh = vote_valid && stage2_tag == stage2_count && recent2 == '0;

  // A vote moves both stages, and only when it is fresh for each enabled
  // stage. PD2 compares two edges of the same dqs_edge, so a stage 1 update
  // inside its window could still upset one PD2 sample.
  assign use1 = stage1_enable && stage1_fresh && (!stage2_enable || stage2_fresh);
  assign use2 = stage2_enable && stage2_fresh && (!stage1_enable || stage1_fresh);

  // PD1 reads high behind a rising crossing, so a high vote is late there,
  // and early where the lock point is a falling crossing.
  assign unanimous1 = pd1_ones == 2'd0 || pd1_ones == 2'd2;
  assign unanimous2 = pd2_ones == 2'd0 || pd2_ones == 2'd2;
  assign want_up1   = (pd1_ones == 2'd2) == falling;
  assign want_up2   = pd2_ones == 2'd2;
  assign double1    = want_up1 == last_up1 && run1 >= 3'd4;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run1     <= '0;
      last_up1 <= 1'b0;
    end else if (stage1_load || !stage1_enable) begin
      run1 <= '0;
    end else if (use1 && unanimous1) begin
      run1     <= (want_up1 != last_up1) ? 3'd1 : (run1 == 3'd4) ? run1 : run1 + 1'b1;
      last_up1 <= want_up1;
    end
  end

  // -------------------------------------------------------------------------
  // Stage 1
  // -------------------------------------------------------------------------

  // The wanted position may lead the line by one step past the coarse cell
  // in use. The coarse select follows in the next gap.
  assign window_low1  = 11'(signed'({2'b00, dcdl_coarse, 4'b0000})) - 11'sd1;
  assign window_high1 = 11'(signed'({2'b00, dcdl_coarse, 4'b0000})) + 11'sd16;

  always_comb begin
    target1 = 11'(signed'({2'b00, stage1_position}));
    if (use1 && unanimous1 && want_up1) begin
      target1 = target1 + (double1 ? 11'sd2 : 11'sd1);
      if (target1 > window_high1) target1 = window_high1;
      if (target1 > 11'sd511)     target1 = 11'sd511;
    end
    if (use1 && unanimous1 && !want_up1) begin
      target1 = target1 - (double1 ? 11'sd2 : 11'sd1);
      if (target1 < window_low1) target1 = window_low1;
      if (target1 < 11'sd0)      target1 = 11'sd0;
    end
    if (stage1_load)
      next_position1 = stage1_value;
    else if (use1 && unanimous1 && (want_up1 ? target1 > 11'(signed'({2'b00, stage1_position}))
                                             : target1 < 11'(signed'({2'b00, stage1_position}))))
      next_position1 = target1[8:0];
    else
      next_position1 = stage1_position;
  end

  always_comb begin
    offset1 = 11'(signed'({2'b00, stage1_position})) - 11'(signed'({2'b00, dcdl_coarse, 4'b0000}));
    if (gap) begin
      next_coarse1 = stage1_position[8:4];
      next_fine1   = stage1_position[3:0];
    end else begin
      next_coarse1 = dcdl_coarse;
      next_fine1   = (offset1 < 11'sd0) ? 4'd0 : (offset1 > 11'sd15) ? 4'd15 : offset1[3:0];
    end
  end

  assign carry1 = stage1_position[8:4] != dcdl_coarse;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1_position <= '0;
      dcdl_coarse     <= '0;
      dcdl_fine       <= '0;
      count1_binary   <= '0;
      recent1         <= '0;
      stage1_moved    <= 1'b0;
      stage1_up       <= 1'b0;
      stage1_rising   <= 1'b0;
    end else begin
      stage1_position <= next_position1;
      dcdl_coarse     <= next_coarse1;
      dcdl_fine       <= next_fine1;
      if ({next_coarse1, next_fine1} != {dcdl_coarse, dcdl_fine}) count1_binary <= count1_binary + 1'b1;
      recent1      <= {recent1[0], next_position1 != stage1_position};
      stage1_moved <= !stage1_load && next_position1 != stage1_position;
      stage1_up    <= next_position1 > stage1_position;
      if (next_position1 != stage1_position) stage1_rising <= next_position1 > stage1_position;
    end
  end

  // -------------------------------------------------------------------------
  // Stage 2
  // -------------------------------------------------------------------------

  // Segment d holds the bang-bang dither, since it moves neither tap, and
  // stays within one step of the mean level of a to c. A vote in the
  // direction of the last update goes to a to c while d stays so, because
  // in a drift d must trail the group. When d led the drift, clk_e and clk_o
  // trailed it by up to two steps. Other votes go to d, or to the group
  // where d has reached its limit.
  //
  // a to c move one at a time. The first stage2_turn of them (a, then b)
  // lead c by one step, below c when stage2_below is set, and c sets the
  // base. A group step moves the next leader away from c, brings c level
  // with both leaders, or takes the last leader back after a reversal, so a
  // leads in either direction. The split adds to a and c and takes from b
  // and d.
  function automatic logic [8:0] group_step(input logic [5:0] base, input logic [1:0] leaders,
                                            input logic below, input logic down);
    if (leaders == 2'd0)                          return {base, 2'd1, down};
    else if (below != down)                       return {base, leaders - 2'd1, below};
    else if (leaders == 2'd1)                     return {base, 2'd2, below};
    else if (down ? base != 6'd0 : base != 6'd63) return {down ? base - 6'd1 : base + 6'd1, 2'd0, below};
    else                                          return {base, leaders, below};
  endfunction

  assign {base_up, turn_up, below_up}       = group_step(stage2_base, stage2_turn, stage2_below, 1'b0);
  assign {base_down, turn_down, below_down} = group_step(stage2_base, stage2_turn, stage2_below, 1'b1);
  assign leader_offset = stage2_below ? -7'(signed'({1'b0, stage2_turn})) : 7'(signed'({1'b0, stage2_turn}));
  assign stage2_last   = 3'(signed'({1'b0, last_level}) - signed'({1'b0, stage2_base}));
  assign last_offset   = 7'(signed'({1'b0, last_level})) - 7'(signed'({1'b0, stage2_base}));
  assign lead_last     = (last_offset <<< 1) + last_offset - leader_offset;

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      logic signed [8:0] position;
      position = 9'(signed'({3'b000, stage2_base})) + ((k % 2 == 0) ? 9'(split) : -9'(split))
               + ((k == 3) ? 9'(signed'({3'b000, last_level})) - 9'(signed'({3'b000, stage2_base}))
                           : (2'(k) < stage2_turn) ? (stage2_below ? -9'sd1 : 9'sd1) : 9'sd0);
      if (position < 9'sd0)  position = 9'sd0;
      if (position > 9'sd63) position = 9'sd63;
      segment_position[k] = position[5:0];
    end
  end

  always_comb begin
    carry_group = 1'b0;
    carry_last  = 1'b0;
    for (int k = 0; k < 4; k++) begin
      logic signed [7:0] offset;
      offset = 8'(signed'({2'b00, segment_position[k]})) - 8'(signed'({2'b00, segment_coarse[2*k +: 2], 4'b0000}));
      if (segment_position[k][5:4] != segment_coarse[2*k +: 2]) begin
        if (k == 3) carry_last  = 1'b1;
        else        carry_group = 1'b1;
      end
      if (gap) begin
        next_segment_coarse[2*k +: 2] = segment_position[k][5:4];
        next_segment_fine[4*k +: 4]   = segment_position[k][3:0];
      end else begin
        next_segment_coarse[2*k +: 2] = segment_coarse[2*k +: 2];
        next_segment_fine[4*k +: 4]   = (offset < 8'sd0) ? 4'd0 : (offset > 8'sd15) ? 4'd15 : offset[3:0];
      end
    end
  end

  assign carry2 = carry_group || carry_last;

  // d waiting for a coarse change may only step back into its applied cell.
  // A step of a to c that stays inside its applied cell may go ahead while
  // another segment waits for its carry, and a step out of its cell waits
  // until no carry is pending.
  assign last_up_cell      = 2'((segment_position[3] + 6'd1) >> 4);
  assign last_down_cell    = 2'((segment_position[3] - 6'd1) >> 4);
  assign last_up_ok        = lead_last <= 7'sd0 && last_level != 6'd63 && segment_position[3] != 6'd63
                          && (!carry_last || last_up_cell == segment_coarse[7:6]);
  assign last_down_ok      = lead_last >= 7'sd0 && last_level != 6'd0 && segment_position[3] != 6'd0
                          && (!carry_last || last_down_cell == segment_coarse[7:6]);
  assign group_up_index    = (stage2_turn == 2'd0) ? 2'd0 : stage2_below ? stage2_turn - 2'd1 : stage2_turn;
  assign group_down_index  = (stage2_turn == 2'd0) ? 2'd0 : stage2_below ? stage2_turn : stage2_turn - 2'd1;
  assign group_up_cell     = 2'((segment_position[group_up_index] + 6'd1) >> 4);
  assign group_down_cell   = 2'((segment_position[group_down_index] - 6'd1) >> 4);
  assign group_up_inside   = group_up_cell == segment_coarse[2*group_up_index +: 2]
                          && segment_position[group_up_index][5:4] == segment_coarse[2*group_up_index +: 2];
  assign group_down_inside = group_down_cell == segment_coarse[2*group_down_index +: 2]
                          && segment_position[group_down_index][5:4] == segment_coarse[2*group_down_index +: 2];
  assign group_up_ok       = lead_last >= -7'sd2 && (group_up_inside || !carry2);
  assign group_down_ok     = lead_last <= 7'sd2 && (group_down_inside || !carry2);
  assign group_up_first    = group_up_ok && (stage2_up || !last_up_ok);
  assign group_down_first  = group_down_ok && (!stage2_up || !last_down_ok);
  assign move2             = use2 && unanimous2 && (want_up2 ? last_up_ok || group_up_ok : last_down_ok || group_down_ok);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage2_base    <= '0;
      stage2_turn    <= '0;
      stage2_below  <= 1'b0;
      last_level     <= '0;
      segment_coarse <= '0;
      segment_fine   <= '0;
      count2_binary  <= '0;
      recent2        <= '0;
      stage2_moved   <= 1'b0;
      stage2_up      <= 1'b0;
    end else begin
      stage2_moved <= 1'b0;
      recent2      <= {recent2[0], stage2_load || move2};
      if (stage2_load) begin
        stage2_base <= stage2_value;
        stage2_turn <= '0;
        last_level  <= stage2_value;
      end else if (move2) begin
        stage2_moved <= 1'b1;
        stage2_up    <= want_up2;
        if (want_up2) begin
          if (group_up_first) {stage2_base, stage2_turn, stage2_below} <= {base_up, turn_up, below_up};
          else                last_level <= last_level + 6'd1;
        end else begin
          if (group_down_first) {stage2_base, stage2_turn, stage2_below} <= {base_down, turn_down, below_down};
          else                  last_level <= last_level - 6'd1;
        end
      end
      segment_coarse <= next_segment_coarse;
      segment_fine   <= next_segment_fine;
      if ({next_segment_coarse, next_segment_fine} != {segment_coarse, segment_fine})
        count2_binary <= count2_binary + 1'b1;
    end
  end

  assign carry_pending = carry1 || carry2;

  // -------------------------------------------------------------------------
  // Update counts
  // -------------------------------------------------------------------------

  // The Gray counts change one cycle after the codes, together with the
  // decoder outputs, so a vote tagged with the new count saw the new code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1_count <= '0;
      stage2_count <= '0;
    end else begin
      stage1_count <= count1_binary ^ (count1_binary >> 1);
      stage2_count <= count2_binary ^ (count2_binary >> 1);
    end
  end

  // -------------------------------------------------------------------------
  // Keep-alive and carry-gap requests
  // -------------------------------------------------------------------------

  // Stage 1 at the last code of its cell in the direction it last moved
  // asks for a gap once, before it needs the carry, because a controller may
  // finish a series of up to 16 seamless bursts before it leaves the gap.
  assign cell_end1 = !carry1 && (stage1_rising ? dcdl_fine == 4'd15 : dcdl_fine == 4'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle_wait  <= '0;
      carry_wait <= '0;
      end_served <= 1'b0;
    end else begin
      if (stage1_moved || stage1_load) end_served <= 1'b0;
      else if (gap && cell_end1)       end_served <= 1'b1;

      if (read_arm || arm || open_sync)               idle_wait <= '0;
      else if (idle_wait != WAIT_BITS'(CYCLES_PER_US)) idle_wait <= idle_wait + 1'b1;

      if (!carry_pending || gap)                        carry_wait <= '0;
      else if (carry_wait != WAIT_BITS'(CARRY_CYCLES)) carry_wait <= carry_wait + 1'b1;
    end
  end

  assign keepalive_request = requests_enable && idle_wait == WAIT_BITS'(CYCLES_PER_US);
  // A stream leaves no gap of its own, and every stage waits while its carry
  // is pending, so the gap is asked for after 20 ns.
  assign gap_request       = requests_enable && (carry_wait == WAIT_BITS'(CARRY_CYCLES) || cell_end1 && !end_served);

endmodule
