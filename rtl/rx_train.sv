// =============================================================================
// rx_train.sv                 Read training sequencer
// =============================================================================

`timescale 1ns / 1ps

module rx_train #(
  parameter int DQ_COUNT  = 8,
  parameter int SLIP_BITS = 4
) (
  input  logic                   clk,
  input  logic                   rst_n,

  // control and settings
  input  logic                   start,
  input  logic [4:0]             steps,
  input  logic [7:0]             headroom,
  input  logic [3:0]             bursts,
  input  logic [3:0]             settle,
  input  logic [15:0]            pattern,

  // read path and loop state
  input  logic                   gap,
  input  logic                   carry_pending,
  input  logic [1:0]             pd1_ones,
  input  logic [1:0]             pd2_ones,
  input  logic                   stage1_fresh,
  input  logic                   stage2_fresh,
  input  logic                   stage1_moved,
  input  logic                   stage1_up,
  input  logic                   stage2_moved,
  input  logic                   stage2_up,
  input  logic [8:0]             stage1_position,
  input  logic                   word_valid,
  input  logic [DQ_COUNT*16-1:0] words,
  input  logic                   checked,
  input  logic [7:0]             word_errors,

  // offset calibration
  input  logic                   offset_busy,
  input  logic                   offset_done,
  input  logic                   offset_read_request,
  output logic                   offset_start,

  // loop and code outputs
  output logic                   busy,
  output logic                   read_request,
  output logic                   stage1_enable,
  output logic                   stage2_enable,
  output logic                   falling,
  output logic                   stage1_load,
  output logic [8:0]             stage1_value,
  output logic                   stage2_load,
  output logic [5:0]             stage2_value,
  output logic signed [4:0]      split,
  output logic [SLIP_BITS-1:0]   slip,
  output logic [5:0]             vref_code,
  output logic                   prbs_clear,

  // results
  output logic [3:0]             status,
  output logic [2:0]             current_step,
  output logic [2:0]             crossing,
  output logic [8:0]             ui_codes,
  output logic                   split_limited,
  output logic                   window_at_end,
  output logic [8:0]             window_low,
  output logic [8:0]             window_high,
  output logic [5:0]             vref_low,
  output logic [5:0]             vref_high
);

  // status codes
  localparam logic [3:0] STATUS_IDLE          = 4'd0;
  localparam logic [3:0] STATUS_BUSY          = 4'd1;
  localparam logic [3:0] STATUS_DONE          = 4'd2;
  localparam logic [3:0] STATUS_OFFSET_TIME   = 4'd3;
  localparam logic [3:0] STATUS_LOCK_TIME     = 4'd4;
  localparam logic [3:0] STATUS_GATE_TIME     = 4'd5;
  localparam logic [3:0] STATUS_CENTRE_TIME   = 4'd6;
  localparam logic [3:0] STATUS_VREF_TIME     = 4'd7;
  localparam logic [3:0] STATUS_NO_STAGE1     = 4'd8;
  localparam logic [3:0] STATUS_NO_STAGE2     = 4'd9;
  localparam logic [3:0] STATUS_NO_SLIP       = 4'd10;
  localparam logic [3:0] STATUS_NO_WINDOW     = 4'd11;
  localparam logic [3:0] STATUS_NO_VREF       = 4'd12;

  // time-outs, four times each step's budget in word cycles
  localparam logic [16:0] LIMIT_OFFSET = 17'd2400;
  localparam logic [16:0] LIMIT_LOCK   = 17'd8000;
  localparam logic [16:0] LIMIT_GATE   = 17'd2000;
  localparam logic [16:0] LIMIT_CENTRE = 17'd24000;
  localparam logic [16:0] LIMIT_VREF   = 17'd24000;

  localparam logic [8:0]        LAST_CODE   = 9'd511;
  localparam logic [9:0]        SPLIT_REACH = 10'd8;
  localparam logic signed [5:0] SPLIT_LOW   = -6'sd8;
  localparam logic signed [5:0] SPLIT_HIGH  = 6'sd8;
  localparam logic [4:0]        EDGE_WORDS  = 5'd16;

  // An isolated BL16 read fills three groups, so a slip above 8 gives no word.
  localparam logic [SLIP_BITS-1:0] LAST_SLIP = SLIP_BITS'(8);

  typedef enum logic [2:0] {
    STEP_IDLE, STEP_OFFSET, STEP_LOCK, STEP_GATE, STEP_CENTRE, STEP_VREF
  } step_t;

  typedef enum logic [3:0] {
    PHASE_ENTER, PHASE_APPLY, PHASE_SETTLE, PHASE_READ, PHASE_DECIDE,
    PHASE_TRACK1, PHASE_TRACK2, PHASE_SEED, PHASE_ENTER_WAIT, PHASE_FINISH,
    PHASE_EDGE_APPLY, PHASE_EDGE_READ, PHASE_EDGE_DECIDE, PHASE_SPLIT
  } phase_t;

  typedef enum logic [1:0] {SEARCH_STAGE1, SEARCH_STAGE2, SEARCH_OTHER} search_t;

  step_t             step;
  phase_t            phase;
  search_t           search;
  logic [16:0]       timer;
  logic [16:0]       limit;
  logic [3:0]        wait_count;
  logic [4:0]        seen;
  logic [5:0]        ones_total;
  logic [15:0]       error_total;
  logic              reads;

  logic [4:0]        coarse;
  logic              level;
  logic              last_level;
  logic [8:0]        last_crossing;
  logic              last_falling;
  logic [2:0]        crossings;
  logic [5:0]        base;
  logic              seen_high;
  logic [1:0]        reversals;
  logic              last_direction;
  logic              moved_once;

  typedef struct packed {
    logic [8:0] run_start;
    logic [9:0] run_length;
    logic [8:0] best_start;
    logic [9:0] best_length;
  } runs_t;

  logic [8:0]        lock_code;
  logic [8:0]        held;
  logic [9:0]        lock_sum;
  logic [8:0]        point;
  logic [8:0]        sweep_first;
  logic [8:0]        sweep_last;
  logic [8:0]        probe_low;
  logic [8:0]        probe_high;
  logic              upper_edge;
  logic signed [5:0] edge_first;
  logic signed [5:0] edge_last;
  logic signed [5:0] edge_low;
  logic [15:0]       lower_errors;
  logic              lower_deeper;
  logic              counts_equal;
  runs_t             runs;
  logic [5:0]        vref_start;

  logic              word_match;
  logic [SLIP_BITS:0] next_slip;
  logic [8:0]        best_end;
  logic [9:0]        half_ui;
  logic [9:0]        sweep_half;
  logic signed [10:0] probe_shift;
  logic signed [10:0] probe_first;
  logic signed [10:0] probe_second;
  logic signed [4:0] edge_middle;
  logic signed [6:0] edge_sum;
  logic signed [6:0] centre_sum;
  logic              centre_up;
  logic signed [6:0] centre_split;
  logic [8:0]        ui_candidate;
  logic [9:0]        low_room;
  logic [10:0]       high_room;
  logic              room;

  // -------------------------------------------------------------------------
  // Helpers
  // -------------------------------------------------------------------------

  // longest error-free run, centring and Vref alike
  function automatic runs_t next_runs(input runs_t current, input logic pass, input logic [8:0] code);
    next_runs = current;
    if (pass) begin
      if (current.run_length == '0) next_runs.run_start = code;
      next_runs.run_length = current.run_length + 1'b1;
      if (current.run_length + 1'b1 > current.best_length) begin
        next_runs.best_length = current.run_length + 1'b1;
        next_runs.best_start  = (current.run_length == '0) ? code : current.run_start;
      end
    end else begin
      next_runs.run_length = '0;
    end
  endfunction

  always_comb begin
    word_match = 1'b1;
    for (int d = 0; d < DQ_COUNT; d++)
      if (words[16*d +: 16] != pattern) word_match = 1'b0;
  end

  // Room for half a UI and the drift headroom on both sides of the previous
  // crossing, with the UI taken from its distance to the one just found.
  assign half_ui      = {1'b0, ui_codes} >> 1;
  assign ui_candidate = {coarse, 4'b0000} - last_crossing;
  assign low_room     = 10'(ui_candidate >> 1) + 10'(headroom);
  assign high_room    = 11'(last_crossing) + 11'(low_room);
  assign room         = {1'b0, last_crossing} >= low_room && high_room <= 11'(LAST_CODE);

  // The sweep reaches the split's own reach past half a UI on each side, so
  // that the whole eye is swept for every split that can be set.
  assign sweep_half    = half_ui + SPLIT_REACH;
  assign lock_code     = lock_sum[9:1];
  assign sweep_first   = (10'(lock_code) > sweep_half) ? 9'(10'(lock_code) - sweep_half) : 9'd0;
  assign sweep_last    = (11'(lock_code) + 11'(sweep_half) > 11'(LAST_CODE)) ? LAST_CODE
                                                                          : 9'(11'(lock_code) + 11'(sweep_half));

  assign best_end      = 9'(10'(runs.best_start) + runs.best_length - 10'd1);

  // Edge probes, one below and one above the window, placed symmetrically
  // about the middle of the lock dither (lock_sum in half codes)
  assign probe_shift  = (11'(signed'({1'b0, lock_sum})) - 11'(signed'({2'b00, runs.best_start}))
                       - 11'(signed'({2'b00, best_end}))) >>> 1;
  assign probe_first  = 11'(signed'({2'b00, runs.best_start})) + probe_shift;
  assign probe_second = 11'(signed'({1'b0, lock_sum})) - probe_first;
  assign probe_low    = (probe_first < 11'sd0) ? 9'd0 : (probe_first > 11'sd511) ? LAST_CODE : probe_first[8:0];
  assign probe_high   = (probe_second < 11'sd0) ? 9'd0 : (probe_second > 11'sd511) ? LAST_CODE : probe_second[8:0];

  // split bisection, floor for the lower edge and ceiling for the upper one
  assign edge_sum     = 7'(edge_first) + 7'(edge_last) + 7'(upper_edge);
  assign edge_middle  = 5'(edge_sum >>> 1);

  // Centre split, the middle of the two edges. Where it falls halfway
  // between two splits, the edge whose failing neighbour read more errors
  // lies the deeper, so the split moves away from it. Equal counts round
  // toward 0.
  assign centre_sum   = 7'(edge_low) + 7'(edge_first);
  assign centre_up    = centre_sum[0] && (counts_equal ? centre_sum < 7'sd0 : lower_deeper);
  assign centre_split = (centre_sum >>> 1) + (centre_up ? 7'sd1 : 7'sd0);
  assign next_slip     = (SLIP_BITS + 1)'(slip) + 1'b1;

  always_comb begin
    case (step)
      STEP_OFFSET: limit = LIMIT_OFFSET;
      STEP_LOCK:   limit = LIMIT_LOCK;
      STEP_GATE:   limit = LIMIT_GATE;
      STEP_CENTRE: limit = LIMIT_CENTRE;
      default:     limit = LIMIT_VREF;
    endcase
  end

  assign busy         = step != STEP_IDLE;
  assign current_step = step;

  // Reads pause while a carry waits, so that the gap it needs can come.
  assign read_request = step == STEP_OFFSET ? offset_read_request
                      : (reads || phase == PHASE_TRACK1 || phase == PHASE_TRACK2) && !carry_pending;

  // -------------------------------------------------------------------------
  // Sequencer
  // -------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step           <= STEP_IDLE;
      phase          <= PHASE_ENTER;
      search         <= SEARCH_OTHER;
      status         <= STATUS_IDLE;
      timer          <= '0;
      wait_count     <= '0;
      seen           <= '0;
      ones_total     <= '0;
      error_total    <= '0;
      reads          <= 1'b0;
      offset_start   <= 1'b0;
      stage1_enable  <= 1'b0;
      stage2_enable  <= 1'b0;
      falling        <= 1'b0;
      stage1_load    <= 1'b0;
      stage1_value   <= '0;
      stage2_load    <= 1'b0;
      stage2_value   <= '0;
      split          <= '0;
      slip           <= '0;
      vref_code      <= 6'd26;
      prbs_clear     <= 1'b0;
      crossing       <= '0;
      ui_codes       <= '0;
      split_limited  <= 1'b0;
      window_at_end  <= 1'b0;
      window_low     <= '0;
      window_high    <= '0;
      vref_low       <= '0;
      vref_high      <= '0;
      coarse         <= '0;
      level          <= 1'b0;
      last_level     <= 1'b0;
      last_crossing  <= '0;
      last_falling   <= 1'b0;
      crossings      <= '0;
      base           <= '0;
      seen_high      <= 1'b0;
      reversals      <= '0;
      last_direction <= 1'b0;
      moved_once     <= 1'b0;
      held           <= '0;
      lock_sum       <= '0;
      point          <= '0;
      upper_edge     <= 1'b0;
      edge_first     <= '0;
      edge_last      <= '0;
      edge_low       <= '0;
      lower_errors   <= '0;
      lower_deeper   <= 1'b0;
      counts_equal   <= 1'b0;
      runs           <= '0;
      vref_start     <= '0;
    end else begin
      offset_start <= 1'b0;
      stage1_load  <= 1'b0;
      stage2_load  <= 1'b0;
      prbs_clear   <= 1'b0;
      timer        <= busy ? timer + 1'b1 : '0;

      // time-out of the step in progress
      if (busy && timer >= limit) begin
        case (step)
          STEP_OFFSET: status <= STATUS_OFFSET_TIME;
          STEP_LOCK:   status <= STATUS_LOCK_TIME;
          STEP_GATE:   status <= STATUS_GATE_TIME;
          STEP_CENTRE: status <= STATUS_CENTRE_TIME;
          default:     status <= STATUS_VREF_TIME;
        endcase
        step          <= STEP_IDLE;
        reads         <= 1'b0;
        stage1_enable <= 1'b0;
        stage2_enable <= 1'b0;

      end else case (step)

        // ---------------------------------------------------------------
        STEP_IDLE: if (start) begin
          status        <= STATUS_BUSY;
          split_limited <= 1'b0;
          window_at_end <= 1'b0;
          step          <= STEP_OFFSET;
          phase         <= PHASE_ENTER;
          timer         <= '0;
        end

        // ---------------------------------------------------------------
        STEP_OFFSET: begin
          stage1_enable <= 1'b0;
          stage2_enable <= 1'b0;
          case (phase)
            PHASE_ENTER: begin
              if (steps[0]) begin
                offset_start <= 1'b1;
                phase        <= PHASE_READ;
              end else begin
                step <= STEP_LOCK;
              end
            end
            default: if (offset_done || (!offset_busy && !offset_start)) begin
              step  <= STEP_LOCK;
              phase <= PHASE_ENTER;
              timer <= '0;
            end
          endcase
        end

        // ---------------------------------------------------------------
        // Stage 1 is swept a coarse cell at a time for the PD1 crossings,
        // then tracks alone from the chosen one. Stage 2 is swept from its
        // lowest base past the falling transition of PD2 to the rising one.
        STEP_LOCK: case (phase)
          PHASE_ENTER: begin
            if (!steps[1]) begin
              step  <= STEP_GATE;
              timer <= '0;
            end else begin
              search       <= SEARCH_STAGE1;
              coarse       <= '0;
              crossings    <= '0;
              split        <= '0;
              stage1_load  <= 1'b1;
              stage1_value <= 9'd8;
              phase        <= PHASE_APPLY;
            end
          end

          PHASE_APPLY: begin
            seen       <= '0;
            ones_total <= '0;
            if (gap && !carry_pending && !stage1_load && !stage2_load) begin
              reads <= 1'b1;
              phase <= PHASE_READ;
            end
          end

          PHASE_READ: begin
            if (search == SEARCH_STAGE1 && stage1_fresh) begin
              seen       <= seen + 1'b1;
              ones_total <= ones_total + 6'(pd1_ones);
            end
            if (search == SEARCH_STAGE2 && stage2_fresh) begin
              seen       <= seen + 1'b1;
              ones_total <= ones_total + 6'(pd2_ones);
            end
            if (seen >= 5'(bursts)) begin
              reads <= 1'b0;
              level <= ones_total >= 6'(bursts);
              phase <= PHASE_DECIDE;
            end
          end

          PHASE_DECIDE: begin
            if (search == SEARCH_STAGE1) begin
              last_level <= level;
              if (coarse != '0 && level != last_level && crossings != '0 && room) begin
                // the crossing before this one leaves enough room
                ui_codes     <= ui_candidate;
                crossing     <= crossings;
                falling      <= last_falling;
                stage1_load  <= 1'b1;
                stage1_value <= last_crossing;
                reversals    <= '0;
                moved_once   <= 1'b0;
                phase        <= PHASE_TRACK1;
              end else if (coarse == 5'd31) begin
                status <= STATUS_NO_STAGE1;
                step   <= STEP_IDLE;
              end else begin
                if (coarse != '0 && level != last_level) begin
                  crossings     <= (crossings == 3'd7) ? crossings : crossings + 1'b1;
                  last_crossing <= {coarse, 4'b0000};
                  last_falling  <= last_level;
                end
                coarse       <= coarse + 1'b1;
                stage1_load  <= 1'b1;
                stage1_value <= {coarse + 5'd1, 4'b1000};
                phase        <= PHASE_APPLY;
              end
            end else begin
              if (!seen_high) begin
                seen_high <= level;
              end else if (!level) begin
                stage2_load   <= 1'b1;
                stage2_value  <= base - 6'd4;
                stage2_enable <= 1'b1;
                reversals     <= '0;
                moved_once    <= 1'b0;
                phase         <= PHASE_TRACK2;
              end
              if (!(seen_high && !level)) begin
                if (base >= 6'd60) begin
                  status <= STATUS_NO_STAGE2;
                  step   <= STEP_IDLE;
                end else begin
                  base         <= base + 6'd4;
                  stage2_load  <= 1'b1;
                  stage2_value <= base + 6'd4;
                  phase        <= PHASE_APPLY;
                end
              end
            end
          end

          PHASE_TRACK1: begin
            stage1_enable <= 1'b1;
            if (stage1_moved) begin
              moved_once     <= 1'b1;
              last_direction <= stage1_up;
              if (moved_once && stage1_up != last_direction) reversals <= reversals + 1'b1;
            end
            if (reversals == 2'd3) begin
              search       <= SEARCH_STAGE2;
              base         <= '0;
              seen_high    <= 1'b0;
              stage2_load  <= 1'b1;
              stage2_value <= '0;
              phase        <= PHASE_APPLY;
            end
          end

          default: begin
            stage1_enable <= 1'b1;
            stage2_enable <= 1'b1;
            if (stage2_moved) begin
              moved_once     <= 1'b1;
              last_direction <= stage2_up;
              if (moved_once && stage2_up != last_direction) reversals <= reversals + 1'b1;
            end
            if (reversals == 2'd3) begin
              step      <= STEP_GATE;
              phase     <= PHASE_ENTER;
              timer     <= '0;
            end
          end
        endcase

        // ---------------------------------------------------------------
        // Slip candidates in turn until every DQ shows the pattern. A slip
        // changes only in a gap, while rx_deser2 gets no wclk edge.
        STEP_GATE: case (phase)
          PHASE_ENTER: begin
            if (!steps[2]) begin
              step  <= STEP_CENTRE;
              timer <= '0;
            end else begin
              slip  <= '0;
              phase <= PHASE_SETTLE;
            end
          end

          PHASE_SETTLE: if (gap && !carry_pending) begin
            seen  <= '0;
            reads <= 1'b1;
            phase <= PHASE_READ;
          end

          // A burst whose vote came but whose word did not by the next gap
          // is a miss. The FIFO delivers the last word of a burst before the
          // gap opens, and a missing strobe gives no vote, so it still ends
          // in the time-out.
          PHASE_READ: begin
            if (stage1_fresh || stage2_fresh)
              seen <= 5'd1;
            if (word_valid) begin
              reads <= 1'b0;
              level <= word_match;
              phase <= PHASE_DECIDE;
            end else if (seen != '0 && gap) begin
              reads <= 1'b0;
              level <= 1'b0;
              phase <= PHASE_DECIDE;
            end
          end

          default: begin
            if (level) begin
              step  <= STEP_CENTRE;
              phase <= PHASE_ENTER;
              timer <= '0;
            end else if (next_slip > (SLIP_BITS + 1)'(LAST_SLIP)) begin
              status <= STATUS_NO_SLIP;
              step   <= STEP_IDLE;
            end else if (gap) begin
              slip  <= next_slip[SLIP_BITS-1:0];
              phase <= PHASE_SETTLE;
            end
          end
        endcase

        // ---------------------------------------------------------------
        // The split is cleared and both loops track until stage 1 reverses
        // twice, and the middle of its last reversal pair is the lock point.
        // Both loops then freeze and stage 1 steps across half a UI and the
        // split's reach each side of it for the longest error-free run. Two
        // probe codes are placed symmetrically about the lock point, near the
        // run's two ends, and the split is bisected at each for its edge of
        // the eye. The middle of the two edges sets the split, so the split
        // is found in its own steps and needs no scaling from stage 1 codes.
        STEP_CENTRE: case (phase)
          PHASE_ENTER: begin
            if (!steps[3]) begin
              step  <= STEP_VREF;
              timer <= '0;
            end else begin
              split         <= '0;
              stage1_enable <= 1'b1;
              stage2_enable <= 1'b1;
              reversals     <= '0;
              moved_once    <= 1'b0;
              phase         <= PHASE_TRACK1;
            end
          end

          PHASE_TRACK1: begin
            if (stage1_moved && reversals != 2'd2) begin
              moved_once     <= 1'b1;
              last_direction <= stage1_up;
              held           <= stage1_position;
              if (moved_once && stage1_up != last_direction) begin
                reversals <= reversals + 1'b1;
                lock_sum  <= 10'(held) + 10'(stage1_position);
              end
            end
            if (reversals == 2'd2) begin
              stage1_enable    <= 1'b0;
              stage2_enable    <= 1'b0;
              point            <= sweep_first;
              runs.run_length  <= '0;
              runs.best_length <= '0;
              phase            <= PHASE_SETTLE;
            end
          end

          // words still on their way from the last step are let through
          PHASE_SETTLE: if (gap && !carry_pending) begin
            prbs_clear <= 1'b1;
            phase      <= PHASE_SEED;
          end

          // the first word after the clear seeds the checkers at the lock point
          PHASE_SEED: begin
            reads <= 1'b1;
            if (word_valid && !prbs_clear) begin
              reads        <= 1'b0;
              stage1_load  <= 1'b1;
              stage1_value <= point;
              phase        <= PHASE_APPLY;
            end
          end

          PHASE_APPLY: begin
            seen        <= '0;
            error_total <= '0;
            if (gap && !carry_pending && !stage1_load) begin
              reads <= 1'b1;
              phase <= PHASE_READ;
            end
          end

          PHASE_READ: begin
            if (checked) begin
              seen        <= seen + 1'b1;
              error_total <= (error_total > 16'hff00) ? error_total : error_total + 16'(word_errors);
            end
            if (seen >= 5'(bursts)) begin
              reads <= 1'b0;
              phase <= PHASE_DECIDE;
            end
          end

          PHASE_DECIDE: begin
            runs <= next_runs(runs, error_total == '0, point);
            if (point >= sweep_last) begin
              phase <= PHASE_FINISH;
            end else begin
              point        <= point + 1'b1;
              stage1_load  <= 1'b1;
              stage1_value <= point + 1'b1;
              phase        <= PHASE_APPLY;
            end
          end

          // the window, then the lower probe over splits -8 to 8 (9 for none)
          PHASE_FINISH: begin
            stage1_load <= 1'b1;
            if (runs.best_length == '0) begin
              stage1_value <= lock_code;
              status       <= STATUS_NO_WINDOW;
              step         <= STEP_IDLE;
            end else begin
              window_low    <= runs.best_start;
              window_high   <= best_end;
              window_at_end <= runs.best_start == sweep_first || best_end == sweep_last;
              stage1_value  <= probe_low;
              upper_edge    <= 1'b0;
              edge_first    <= SPLIT_LOW;
              edge_last     <= SPLIT_HIGH + 6'sd1;
              lower_errors  <= '0;
              phase         <= PHASE_SPLIT;
            end
          end

          // next split to try, or the edge found
          PHASE_SPLIT: begin
            if (edge_first != edge_last) begin
              split <= edge_middle;
              phase <= PHASE_EDGE_APPLY;
            end else if (!upper_edge) begin
              edge_low     <= edge_first;
              lower_deeper <= lower_errors != '0;
              counts_equal <= lower_errors == '0;
              upper_edge   <= 1'b1;
              edge_first   <= SPLIT_LOW - 6'sd1;
              edge_last    <= SPLIT_HIGH;
              stage1_load  <= 1'b1;
              stage1_value <= probe_high;
            end else begin
              stage1_load   <= 1'b1;
              stage1_value  <= lock_code;
              split_limited <= edge_low > SPLIT_HIGH || edge_first < SPLIT_LOW;
              split         <= (centre_split > 7'(SPLIT_HIGH)) ? 5'(SPLIT_HIGH)
                             : (centre_split < 7'(SPLIT_LOW)) ? 5'(SPLIT_LOW) : 5'(centre_split);
              step          <= STEP_VREF;
              phase         <= PHASE_ENTER;
              timer         <= '0;
            end
          end

          PHASE_EDGE_APPLY: begin
            seen        <= '0;
            error_total <= '0;
            if (gap && !carry_pending && !stage1_load) begin
              reads <= 1'b1;
              phase <= PHASE_EDGE_READ;
            end
          end

          // Two periods of PRBS7 on each DQ, so that a rare pattern near the
          // edge is seen on both sides alike.
          PHASE_EDGE_READ: begin
            if (checked) begin
              seen        <= seen + 1'b1;
              error_total <= (error_total > 16'hff00) ? error_total : error_total + 16'(word_errors);
            end
            if (seen >= EDGE_WORDS) begin
              reads <= 1'b0;
              phase <= PHASE_EDGE_DECIDE;
            end
          end

          // Lowest passing split below the window, highest above it. The
          // last failing read of each edge is its neighbour outside the eye.
          PHASE_EDGE_DECIDE: begin
            if ((error_total == '0) != upper_edge) edge_last  <= 6'(split) - 6'(upper_edge);
            else                                   edge_first <= 6'(split) + 6'(!upper_edge);
            if (error_total != '0 && !upper_edge) lower_errors <= error_total;
            if (error_total != '0 && upper_edge) begin
              lower_deeper <= lower_errors > error_total;
              counts_equal <= lower_errors == error_total;
            end
            phase <= PHASE_SPLIT;
          end

          default: step <= STEP_IDLE;
        endcase

        // ---------------------------------------------------------------
        // Vref codes from the lowest up, each after a settling wait, with
        // both loops tracking.
        STEP_VREF: case (phase)
          PHASE_ENTER: begin
            if (!steps[4]) begin
              phase <= PHASE_FINISH;
            end else begin
              stage1_enable    <= 1'b1;
              stage2_enable    <= 1'b1;
              vref_start       <= vref_code;
              runs.run_length  <= '0;
              runs.best_length <= '0;
              phase            <= PHASE_ENTER_WAIT;
            end
          end

          PHASE_ENTER_WAIT: if (gap && !carry_pending) begin
            prbs_clear <= 1'b1;
            phase      <= PHASE_SEED;
          end

          PHASE_SEED: begin
            reads <= 1'b1;
            if (word_valid && !prbs_clear) begin
              reads <= 1'b0;
              point <= '0;
              phase <= PHASE_APPLY;
            end
          end

          PHASE_APPLY: begin
            seen        <= '0;
            error_total <= '0;
            wait_count  <= '0;
            if (gap && !carry_pending) begin
              vref_code <= point[5:0];
              phase     <= PHASE_SETTLE;
            end
          end

          // at least two word cycles, five time constants of the ladder tap
          PHASE_SETTLE: begin
            wait_count <= wait_count + 1'b1;
            if (wait_count + 1'b1 >= ((settle < 4'd2) ? 4'd2 : settle)) begin
              reads <= 1'b1;
              phase <= PHASE_READ;
            end
          end

          PHASE_READ: begin
            if (checked) begin
              seen        <= seen + 1'b1;
              error_total <= (error_total > 16'hff00) ? error_total : error_total + 16'(word_errors);
            end
            if (seen >= 5'(bursts)) begin
              reads <= 1'b0;
              phase <= PHASE_DECIDE;
            end
          end

          PHASE_DECIDE: begin
            runs <= next_runs(runs, error_total == '0, point);
            if (point == 9'd63) begin
              phase <= PHASE_FINISH;
            end else begin
              point <= point + 1'b1;
              phase <= PHASE_APPLY;
            end
          end

          default: begin
            if (!steps[4]) begin
              status <= STATUS_DONE;
              step   <= STEP_IDLE;
            end else if (runs.best_length == '0) begin
              vref_code <= vref_start;
              status    <= STATUS_NO_VREF;
              step      <= STEP_IDLE;
            end else begin
              vref_low  <= runs.best_start[5:0];
              vref_high <= best_end[5:0];
              vref_code <= 6'(runs.best_start + 9'((runs.best_length - 10'd1) >> 1));
              status    <= STATUS_DONE;
              step      <= STEP_IDLE;
            end
          end
        endcase

        default: step <= STEP_IDLE;
      endcase

      // loops stop with the sequencer
      if (!busy && !start) begin
        stage1_enable <= 1'b0;
        stage2_enable <= 1'b0;
        reads         <= 1'b0;
      end
    end
  end

endmodule
