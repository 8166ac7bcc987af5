// =============================================================================
// rx_top.sv                   Read receiver logic, eight DQs
// =============================================================================

`timescale 1ns / 1ps

module rx_top #(
  parameter int DQ_COUNT = 8
) (
  // word clock and APB
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       psel,
  input  logic                       penable,
  input  logic                       pwrite,
  input  logic [11:0]                paddr,
  input  logic [31:0]                pwdata,
  output logic [31:0]                prdata,
  output logic                       pready,
  output logic                       pslverr,

  // controller
  input  logic                       read_arm,
  output logic                       read_request,
  output logic                       keepalive_request,
  output logic                       gap_request,
  output logic [DQ_COUNT*16-1:0]     read_data,
  output logic                       read_valid,
  input  logic                       prbs_step,
  output logic [15:0]                prbs_word,

  // strobe domain
  input  logic                       wclk,
  input  logic                       gate_open,
  input  logic [DQ_COUNT*4-1:0]      d_even,
  input  logic [DQ_COUNT*4-1:0]      d_odd,
  input  logic                       pd1,
  input  logic                       pd2,

  // analog controls
  output logic                       gate_arm,
  output logic [3:0]                 gate_len,
  output logic                       odt_en,
  output logic [31:0]                dcdl_sel,
  output logic [14:0]                dcdl_fine,
  output logic [15:0]                segment_sel,
  output logic [59:0]                segment_fine,
  output logic [63:0]                vref_sel,
  output logic [DQ_COUNT:0]          cal_en,
  output logic [(DQ_COUNT+1)*6-1:0]  te,
  output logic [(DQ_COUNT+1)*6-1:0]  to
);

  // rx_deser2's slip input may grow, so its width is set here once
  localparam int SLIP_BITS = 4;
  localparam int SAMPLERS  = DQ_COUNT + 1;
  localparam int TAG_BITS  = 3;
  localparam int VOTE_BITS = 4 + 2 * TAG_BITS;

  // strobe domain
  logic                      strobe_reset_n;
  logic [DQ_COUNT*16-1:0]    words;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [DQ_COUNT-1:0]       word_toggles;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [1:0]                vote_pd1;
  logic [1:0]                vote_pd2;
  logic [TAG_BITS-1:0]       vote_tag1;
  logic [TAG_BITS-1:0]       vote_tag2;
  logic                      vote_toggle;

  // crossing
  logic [1:0]                open_meta;
  logic                      open_sync;
  logic                      quiet;
  logic [VOTE_BITS-1:0]      vote_data;
  logic                      vote_valid;
  logic [1:0]                pd1_ones;
  logic [1:0]                pd2_ones;
  logic [TAG_BITS-1:0]       stage1_tag;
  logic [TAG_BITS-1:0]       stage2_tag;

  // registers
  logic                      train_start;
  logic [4:0]                train_steps;
  logic                      track;
  logic                      freeze;
  logic                      prbs_clear_register;
  logic                      prbs_enable;
  logic                      requests_enable;
  logic [7:0]                headroom;
  logic [3:0]                bursts;
  logic [3:0]                settle;
  logic [15:0]               pattern;
  logic [6:0]                prbs_seed;
  logic                      override_stage1;
  logic                      override_stage2;
  logic                      override_vref;
  logic                      override_trims;
  logic                      override_slip;
  logic [8:0]                stage1_override;
  logic                      falling_override;
  logic [5:0]                stage2_override;
  logic signed [4:0]         split_override;
  logic [5:0]                vref_override;
  logic [SLIP_BITS-1:0]      slip_override;
  logic [SAMPLERS*6-1:0]     trim_even_override;
  logic [SAMPLERS*6-1:0]     trim_odd_override;

  // training and calibration
  logic                      train_busy;
  logic                      train_read_request;
  logic                      train_stage1_enable;
  logic                      train_stage2_enable;
  logic                      train_falling;
  logic                      train_stage1_load;
  logic [8:0]                train_stage1_value;
  logic                      train_stage2_load;
  logic [5:0]                train_stage2_value;
  logic signed [4:0]         train_split;
  logic [SLIP_BITS-1:0]      train_slip;
  logic [5:0]                train_vref;
  logic                      train_prbs_clear;
  logic [3:0]                status;
  logic [2:0]                step;
  logic [2:0]                crossing;
  logic [8:0]                ui_codes;
  logic                      split_limited;
  logic                      window_at_end;
  logic [8:0]                window_low;
  logic [8:0]                window_high;
  logic [5:0]                vref_low;
  logic [5:0]                vref_high;
  logic                      offset_start;
  logic                      offset_busy;
  logic                      offset_done;
  logic                      offset_read_request;
  logic [SAMPLERS-1:0]       cal_active;
  logic [SAMPLERS*6-1:0]     cal_trim_even;
  logic [SAMPLERS*6-1:0]     cal_trim_odd;
  logic [2*SAMPLERS-1:0]     cal_failed;
  logic [DQ_COUNT*8-1:0]     word_ones;

  // loop
  logic                      stage1_enable;
  logic                      stage2_enable;
  logic                      falling;
  logic                      stage1_load;
  logic [8:0]                stage1_value;
  logic                      stage2_load;
  logic [5:0]                stage2_value;
  logic signed [4:0]         split;
  logic [4:0]                dcdl_coarse;
  logic [3:0]                dcdl_fine_code;
  logic [7:0]                segment_coarse;
  logic [15:0]               segment_fine_code;
  logic [8:0]                stage1_position;
  logic [5:0]                stage2_base;
  logic [1:0]                stage2_turn;
  logic                      stage2_below;
  logic signed [2:0]         stage2_last;
  logic [TAG_BITS-1:0]       stage1_count;
  logic [TAG_BITS-1:0]       stage2_count;
  logic                      stage1_fresh;
  logic                      stage2_fresh;
  logic                      stage1_moved;
  logic                      stage1_up;
  logic                      stage2_moved;
  logic                      stage2_up;
  logic                      carry_pending;
  logic                      gap;

  // codes in use
  logic [SLIP_BITS-1:0]      slip;
  logic [5:0]                vref_code;

  // PRBS
  logic                      prbs_checked;
  logic [7:0]                prbs_word_errors;
  logic [31:0]               prbs_errors;
  logic [47:0]               prbs_bits;
  logic [DQ_COUNT-1:0]       prbs_locked;
  logic [DQ_COUNT*16-1:0]    dq_errors;

  // =========================================================================
  // Strobe domain
  // =========================================================================

  // wclk is stopped in reset, so the strobe domain resets on the falling
  // edge alone. always_comb runs once at time zero, so a simulation that
  // starts in reset still sees strobe_reset_n fall.
  always_comb strobe_reset_n = rst_n;

  // The gate's open flag is rx_deser2's run, so a closing gate ends the
  // group count inside the strobe domain.
  for (genvar d = 0; d < DQ_COUNT; d++) begin : lane
    rx_deser2 deser (
      .wclk       (wclk),
      .rst_n      (strobe_reset_n),
      .run        (gate_open),
      .slip       (slip),
      .d_even     (d_even[4*d +: 4]),
      .d_odd      (d_odd[4*d +: 4]),
      .word       (words[16*d +: 16]),
      .word_valid (word_toggles[d])
    );
  end

  rx_pd_vote #(.TAG_BITS(TAG_BITS)) vote (
    .wclk         (wclk),
    .rst_n        (strobe_reset_n),
    .open         (gate_open),
    .pd1          (pd1),
    .pd2          (pd2),
    .stage1_count (stage1_count),
    .stage2_count (stage2_count),
    .pd1_ones     (vote_pd1),
    .pd2_ones     (vote_pd2),
    .stage1_tag   (vote_tag1),
    .stage2_tag   (vote_tag2),
    .vote_toggle  (vote_toggle)
  );

  // =========================================================================
  // Into the word clock
  // =========================================================================

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      open_meta <= '0;
      gate_arm  <= 1'b0;
    end else begin
      open_meta <= {open_meta[0], gate_open};
      gate_arm  <= read_arm;
    end
  end

  assign open_sync = open_meta[1];

  // Every rx_deser2 shares wclk, run and slip, so DQ 0's toggle marks the
  // words of all eight.
  rx_fifo #(.WIDTH(DQ_COUNT * 16)) data_fifo (
    .wclk      (wclk),
    .wrst_n    (strobe_reset_n),
    .in_data   (words),
    .in_toggle (word_toggles[0]),
    .clk       (clk),
    .rst_n     (rst_n),
    .quiet     (quiet),
    .out_data  (read_data),
    .out_valid (read_valid)
  );

  rx_fifo #(.WIDTH(VOTE_BITS)) vote_fifo (
    .wclk      (wclk),
    .wrst_n    (strobe_reset_n),
    .in_data   ({vote_tag2, vote_tag1, vote_pd2, vote_pd1}),
    .in_toggle (vote_toggle),
    .clk       (clk),
    .rst_n     (rst_n),
    .quiet     (quiet),
    .out_data  (vote_data),
    .out_valid (vote_valid)
  );

  assign {stage2_tag, stage1_tag, pd2_ones, pd1_ones} = vote_data;

  // =========================================================================
  // Registers
  // =========================================================================

  rx_regs #(.DQ_COUNT(DQ_COUNT), .SAMPLERS(SAMPLERS), .SLIP_BITS(SLIP_BITS)) regs (
    .clk                (clk),
    .rst_n              (rst_n),
    .psel               (psel),
    .penable            (penable),
    .pwrite             (pwrite),
    .paddr              (paddr),
    .pwdata             (pwdata),
    .prdata             (prdata),
    .pready             (pready),
    .pslverr            (pslverr),
    .train_start        (train_start),
    .train_steps        (train_steps),
    .track              (track),
    .freeze             (freeze),
    .odt_en             (odt_en),
    .prbs_clear         (prbs_clear_register),
    .prbs_enable        (prbs_enable),
    .requests_enable    (requests_enable),
    .gate_len           (gate_len),
    .headroom           (headroom),
    .bursts             (bursts),
    .settle             (settle),
    .pattern            (pattern),
    .prbs_seed          (prbs_seed),
    .override_stage1    (override_stage1),
    .override_stage2    (override_stage2),
    .override_vref      (override_vref),
    .override_trims     (override_trims),
    .override_slip      (override_slip),
    .stage1_override    (stage1_override),
    .falling_override   (falling_override),
    .stage2_override    (stage2_override),
    .split_override     (split_override),
    .vref_override      (vref_override),
    .slip_override      (slip_override),
    .trim_even_override (trim_even_override),
    .trim_odd_override  (trim_odd_override),
    .status             (status),
    .step               (step),
    .busy               (train_busy),
    .crossing           (crossing),
    .falling            (falling),
    .split_limited      (split_limited),
    .window_at_end      (window_at_end),
    .carry_pending      (carry_pending),
    .ui_codes           (ui_codes),
    .cal_failed         (cal_failed),
    .stage1_position    (stage1_position),
    .dcdl_coarse        (dcdl_coarse),
    .dcdl_fine          (dcdl_fine_code),
    .stage2_base        (stage2_base),
    .stage2_turn        (stage2_turn),
    .stage2_below       (stage2_below),
    .stage2_last        (stage2_last),
    .split              (split),
    .vref_code          (vref_code),
    .slip               (slip),
    .trim_even          (te),
    .trim_odd           (to),
    .window_low         (window_low),
    .window_high        (window_high),
    .vref_low           (vref_low),
    .vref_high          (vref_high),
    .read_request       (read_request),
    .keepalive_request  (keepalive_request),
    .gap_request        (gap_request),
    .prbs_errors        (prbs_errors),
    .prbs_bits          (prbs_bits),
    .prbs_locked        (prbs_locked),
    .dq_errors          (dq_errors)
  );

  // =========================================================================
  // Training and offset calibration
  // =========================================================================

  // ones of each data slicer, phases swapped by an odd slip
  always_comb begin
    for (int d = 0; d < DQ_COUNT; d++) begin
      logic [3:0] even_ones;
      logic [3:0] odd_ones;
      even_ones = '0;
      odd_ones  = '0;
      for (int i = 0; i < 8; i++) begin
        even_ones = even_ones + 4'(read_data[16*d + 2*i + slip[0]]);
        odd_ones  = odd_ones  + 4'(read_data[16*d + 2*i + 1 - slip[0]]);
      end
      word_ones[8*d +: 8] = {odd_ones, even_ones};
    end
  end

  rx_offset_cal #(.SAMPLERS(SAMPLERS)) offset_cal (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (offset_start),
    .cancel       (step != 3'd1),
    .bursts       (bursts),
    .gap          (gap),
    .word_valid   (read_valid),
    .word_ones    (word_ones),
    .vote_valid   (vote_valid),
    .vote_ones    (pd1_ones),
    .busy         (offset_busy),
    .done         (offset_done),
    .read_request (offset_read_request),
    .cal_en       (cal_active),
    .trim_even    (cal_trim_even),
    .trim_odd     (cal_trim_odd),
    .failed       (cal_failed)
  );

  rx_train #(.DQ_COUNT(DQ_COUNT), .SLIP_BITS(SLIP_BITS)) train (
    .clk                 (clk),
    .rst_n               (rst_n),
    .start               (train_start),
    .steps               (train_steps),
    .headroom            (headroom),
    .bursts              (bursts),
    .settle              (settle),
    .pattern             (pattern),
    .gap                 (gap),
    .carry_pending       (carry_pending),
    .pd1_ones            (pd1_ones),
    .pd2_ones            (pd2_ones),
    .stage1_fresh        (stage1_fresh),
    .stage2_fresh        (stage2_fresh),
    .stage1_moved        (stage1_moved),
    .stage1_up           (stage1_up),
    .stage2_moved        (stage2_moved),
    .stage2_up           (stage2_up),
    .stage1_position     (stage1_position),
    .word_valid          (read_valid),
    .words               (read_data),
    .checked             (prbs_checked),
    .word_errors         (prbs_word_errors),
    .offset_busy         (offset_busy),
    .offset_done         (offset_done),
    .offset_read_request (offset_read_request),
    .offset_start        (offset_start),
    .busy                (train_busy),
    .read_request        (train_read_request),
    .stage1_enable       (train_stage1_enable),
    .stage2_enable       (train_stage2_enable),
    .falling             (train_falling),
    .stage1_load         (train_stage1_load),
    .stage1_value        (train_stage1_value),
    .stage2_load         (train_stage2_load),
    .stage2_value        (train_stage2_value),
    .split               (train_split),
    .slip                (train_slip),
    .vref_code           (train_vref),
    .prbs_clear          (train_prbs_clear),
    .status              (status),
    .current_step        (step),
    .crossing            (crossing),
    .ui_codes            (ui_codes),
    .split_limited       (split_limited),
    .window_at_end       (window_at_end),
    .window_low          (window_low),
    .window_high         (window_high),
    .vref_low            (vref_low),
    .vref_high           (vref_high)
  );

  assign read_request = train_busy && train_read_request;

  // =========================================================================
  // Loop and codes
  // =========================================================================

  // An override loads its code every cycle, so the loop holds it, and a
  // coarse change still waits for a gap.
  assign stage1_enable = train_busy ? train_stage1_enable : track && !freeze && !override_stage1;
  assign stage2_enable = train_busy ? train_stage2_enable : track && !freeze && !override_stage2;
  assign falling       = override_stage1 ? falling_override : train_falling;
  assign stage1_load   = override_stage1 || train_stage1_load;
  assign stage1_value  = override_stage1 ? stage1_override : train_stage1_value;
  assign stage2_load   = override_stage2 || train_stage2_load;
  assign stage2_value  = override_stage2 ? stage2_override : train_stage2_value;
  assign split         = override_stage2 ? split_override : train_split;
  assign slip          = override_slip ? slip_override : train_slip;
  assign vref_code     = override_vref ? vref_override : train_vref;

  // trims and changeover from flip-flops, as the decoded codes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      te     <= '0;
      to     <= '0;
      cal_en <= '0;
    end else begin
      te     <= override_trims ? trim_even_override : cal_trim_even;
      to     <= override_trims ? trim_odd_override : cal_trim_odd;
      cal_en <= cal_active;
    end
  end

  rx_loop #(.TAG_BITS(TAG_BITS)) loop (
    .clk               (clk),
    .rst_n             (rst_n),
    .stage1_enable     (stage1_enable),
    .stage2_enable     (stage2_enable),
    .falling           (falling),
    .vote_valid        (vote_valid),
    .pd1_ones          (pd1_ones),
    .pd2_ones          (pd2_ones),
    .stage1_tag        (stage1_tag),
    .stage2_tag        (stage2_tag),
    .stage1_load       (stage1_load),
    .stage1_value      (stage1_value),
    .stage2_load       (stage2_load),
    .stage2_value      (stage2_value),
    .split             (split),
    .read_arm          (read_arm),
    .arm               (gate_arm),
    .open_sync         (open_sync),
    .requests_enable   (requests_enable && track && !train_busy),
    .dcdl_coarse       (dcdl_coarse),
    .dcdl_fine         (dcdl_fine_code),
    .segment_coarse    (segment_coarse),
    .segment_fine      (segment_fine_code),
    .stage1_position   (stage1_position),
    .stage2_base       (stage2_base),
    .stage2_turn       (stage2_turn),
    .stage2_below      (stage2_below),
    .stage2_last       (stage2_last),
    .stage1_count      (stage1_count),
    .stage2_count      (stage2_count),
    .stage1_fresh      (stage1_fresh),
    .stage2_fresh      (stage2_fresh),
    .stage1_moved      (stage1_moved),
    .stage1_up         (stage1_up),
    .stage2_moved      (stage2_moved),
    .stage2_up         (stage2_up),
    .carry_pending     (carry_pending),
    .quiet             (quiet),
    .gap               (gap),
    .keepalive_request (keepalive_request),
    .gap_request       (gap_request)
  );

  rx_decode decode (
    .clk               (clk),
    .rst_n             (rst_n),
    .dcdl_coarse       (dcdl_coarse),
    .dcdl_fine         (dcdl_fine_code),
    .segment_coarse    (segment_coarse),
    .segment_fine      (segment_fine_code),
    .vref_code         (vref_code),
    .dcdl_sel          (dcdl_sel),
    .dcdl_fine_load    (dcdl_fine),
    .segment_sel       (segment_sel),
    .segment_fine_load (segment_fine),
    .vref_sel          (vref_sel)
  );

  // =========================================================================
  // PRBS
  // =========================================================================

  rx_prbs #(.DQ_COUNT(DQ_COUNT)) prbs (
    .clk           (clk),
    .rst_n         (rst_n),
    .clear         (prbs_clear_register || train_prbs_clear),
    .enable        (prbs_enable || train_busy),
    .seed          (prbs_seed),
    .generate_load (prbs_clear_register),
    .generate_step (prbs_step),
    .generate_word (prbs_word),
    .word_valid    (read_valid),
    .words         (read_data),
    .locked        (prbs_locked),
    .checked       (prbs_checked),
    .word_errors   (prbs_word_errors),
    .errors        (prbs_errors),
    .bits          (prbs_bits),
    .dq_errors     (dq_errors)
  );

endmodule
