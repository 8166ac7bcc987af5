// =============================================================================
// rx_offset_cal.sv            Slicer offset trim search
// =============================================================================

`timescale 1ns / 1ps

module rx_offset_cal #(
  parameter int SAMPLERS = 9
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      start,
  input  logic                      cancel,
  input  logic [3:0]                bursts,
  input  logic                      gap,

  // one observation a burst: ones of each slicer (data slicers from the
  // word, the last sampler's even slicer from the PD1 vote)
  input  logic                      word_valid,
  input  logic [(SAMPLERS-1)*8-1:0] word_ones,
  input  logic                      vote_valid,
  input  logic [1:0]                vote_ones,

  output logic                      busy,
  output logic                      done,
  output logic                      read_request,
  output logic [SAMPLERS-1:0]       cal_en,
  output logic [SAMPLERS*6-1:0]     trim_even,
  output logic [SAMPLERS*6-1:0]     trim_odd,
  output logic [2*SAMPLERS-1:0]     failed
);

  // PD1's odd slicer runs on its even slicer's code and tally, so only the
  // even one is searched and its result stands for both.
  localparam int DATA     = 2 * (SAMPLERS - 1);
  localparam int SEARCHED = DATA + 1;

  typedef enum logic [1:0] {IDLE, SETTLE, OBSERVE, DECIDE} state_t;

  state_t               state;
  logic [3:0]           step;
  logic [4:0]           words_seen;
  logic [4:0]           votes_seen;
  logic signed [5:0]    high  [SEARCHED];
  logic signed [5:0]    trial [SEARCHED];
  logic [SEARCHED-1:0]  low_odd;
  logic                 reads_high [SEARCHED];
  logic [SEARCHED-1:0]  searched_failed;
  logic [5:0]           trial_keep;
  logic [5:0]           trial_set;

  // 7 bits hold 15 observations of -4 to +4
  logic signed [6:0]    tally [SEARCHED];

  // -------------------------------------------------------------------------
  // Trial codes
  // -------------------------------------------------------------------------

  // Step 0 tries the lowest code and step 1 the highest, so an offset out
  // of reach shows before the bisection. A positive code raises the
  // threshold, so a slicer that reads high wants a higher code.
  //
  // Steps 2 to 7 test bits 5 to 0 in turn. On every path of the search the
  // midpoint (low + high) / 2, rounded down, is the high code with the
  // tested bit cleared and the bits below it set (step 2 gives -1), so it
  // needs no adder. A failed slicer has low equal to high, so it keeps the
  // high code, and of the low code only its parity is kept.
  always_comb begin
    case (step)
      4'd2:    {trial_keep, trial_set} = {6'b000000, 6'b111111};
      4'd3:    {trial_keep, trial_set} = {6'b100000, 6'b001111};
      4'd4:    {trial_keep, trial_set} = {6'b110000, 6'b000111};
      4'd5:    {trial_keep, trial_set} = {6'b111000, 6'b000011};
      4'd6:    {trial_keep, trial_set} = {6'b111100, 6'b000001};
      default: {trial_keep, trial_set} = {6'b111110, 6'b000000};
    endcase

    for (int k = 0; k < SEARCHED; k++) begin
      case (step)
        4'd0:    trial[k] = -6'sd32;
        4'd1:    trial[k] = 6'sd31;
        default: trial[k] = searched_failed[k] ? high[k] : (high[k] & trial_keep) | trial_set;
      endcase
      reads_high[k] = tally[k] > 7'sd0;
    end
  end

  // outputs in sampler order, PD1 last with its odd slicer on the even code
  // A failed slicer ends with low equal to high, so the high code is the
  // result of every slicer.
  always_comb begin
    for (int s = 0; s < SAMPLERS - 1; s++) begin
      trim_even[6*s +: 6] = busy ? trial[2*s]     : high[2*s];
      trim_odd[6*s +: 6]  = busy ? trial[2*s + 1] : high[2*s + 1];
    end
    trim_even[6*(SAMPLERS-1) +: 6] = busy ? trial[DATA] : high[DATA];
    trim_odd[6*(SAMPLERS-1) +: 6]  = trim_even[6*(SAMPLERS-1) +: 6];
    cal_en = {SAMPLERS{busy}};
  end

  assign failed = {searched_failed[DATA], searched_failed};

  // -------------------------------------------------------------------------
  // Sequence
  // -------------------------------------------------------------------------

  assign busy         = state != IDLE;
  assign read_request = state == OBSERVE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      step            <= '0;
      done            <= 1'b0;
      searched_failed <= '0;
      low_odd         <= '0;
      words_seen      <= '0;
      votes_seen      <= '0;
      for (int k = 0; k < SEARCHED; k++) begin
        high[k]  <= 6'sd31;
        tally[k] <= '0;
      end
    end else begin
      done <= 1'b0;
      if (cancel) state <= IDLE;
      else case (state)
        IDLE: if (start) begin
          state           <= SETTLE;
          step            <= '0;
          searched_failed <= '0;
          low_odd         <= '0;
          for (int k = 0; k < SEARCHED; k++) high[k] <= 6'sd31;
        end

        // new trials, counted only from bursts after a gap
        SETTLE: begin
          words_seen <= '0;
          votes_seen <= '0;
          for (int k = 0; k < SEARCHED; k++) tally[k] <= '0;
          if (gap) state <= OBSERVE;
        end

        OBSERVE: begin
          if (word_valid && words_seen < 5'(bursts)) begin
            words_seen <= words_seen + 1'b1;
            for (int k = 0; k < DATA; k++)
              tally[k] <= tally[k] + 7'(signed'({3'b000, word_ones[4*k +: 4]})) - 7'sd4;
          end
          if (vote_valid && votes_seen < 5'(bursts)) begin
            votes_seen <= votes_seen + 1'b1;
            tally[DATA] <= tally[DATA] + 7'(signed'({5'b00000, vote_ones})) - 7'sd1;
          end
          if (words_seen >= 5'(bursts) && votes_seen >= 5'(bursts)) state <= DECIDE;
        end

        // The six halvings take 63 codes down to 1, so a searching slicer
        // spans 3 codes or more before step 7 and 1 or 2 at step 7, where
        // low and high codes of equal parity mean 2. A failed slicer spans
        // none. This stands in for a compare of high - low against 1.
        default: begin
          for (int k = 0; k < SEARCHED; k++) begin
            case (step)
              4'd0:    if (!reads_high[k]) searched_failed[k] <= 1'b1;
              4'd1:    if (reads_high[k])  searched_failed[k] <= 1'b1;
              default: if (!searched_failed[k] && (step != 4'd7 || low_odd[k] == high[k][0])) begin
                if (reads_high[k]) low_odd[k] <= trial[k][0];
                else               high[k] <= trial[k];
              end
            endcase
            // a slicer out of reach stays at the limit that comes nearest
            if (step == 4'd0 && !reads_high[k]) high[k] <= -6'sd32;
            if (step == 4'd1 && reads_high[k] && !searched_failed[k]) low_odd[k] <= 1'b1;
          end
          if (step == 4'd7) begin
            state <= IDLE;
            done  <= 1'b1;
          end else begin
            step  <= step + 1'b1;
            state <= SETTLE;
          end
        end
      endcase
    end
  end

endmodule
