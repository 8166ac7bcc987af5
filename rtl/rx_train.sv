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

  localparam logic [8:0] LAST_CODE = 9'd511;

  // An isolated BL16 read fills three groups, so a slip above 8 gives no word.
  localparam logic [SLIP_BITS-1:0] LAST_SLIP = SLIP_BITS'(8);

  typedef enum logic [2:0] {
    STEP_IDLE, STEP_OFFSET, STEP_LOCK, STEP_GATE, STEP_CENTRE, STEP_VREF
  } step_t;

  typedef enum logic [3:0] {
    PHASE_ENTER, PHASE_APPLY, PHASE_SETTLE, PHASE_READ, PHASE_DECIDE,
    PHASE_TRACK1, PHASE_TRACK2, PHASE_SEED, PHASE_ENTER_WAIT, PHASE_FINISH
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
  logic [8:0]        point;
  logic [8:0]        point_last;
  runs_t             runs;
  logic [5:0]        vref_start;

  logic              word_match;
  logic [SLIP_BITS:0] next_slip;
  logic signed [10:0] centre_offset;
  logic [8:0]        best_end;
  logic [9:0]        half_ui;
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

  assign best_end      = 9'(10'(runs.best_start) + runs.best_length - 10'd1);
  assign centre_offset = 11'(signed'({2'b00, runs.best_start}))
                       + 11'(signed'({1'b0, (runs.best_length - 10'd1) >> 1}))
                       - 11'(signed'({2'b00, lock_code}));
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
      lock_code      <= '0;
      point          <= '0;
      point_last     <= '0;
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
                lock_code    <= last_crossing;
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
              lock_code <= stage1_position;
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
        // Both loops freeze and stage 1 steps across half a UI each side of
        // its lock code. The middle of the longest error-free run sets the
        // split, and stage 1 goes back to the lock code.
        STEP_CENTRE: case (phase)
          PHASE_ENTER: begin
            if (!steps[3]) begin
              step  <= STEP_VREF;
              timer <= '0;
            end else begin
              stage1_enable    <= 1'b0;
              stage2_enable    <= 1'b0;
              lock_code        <= stage1_position;
              point            <= (stage1_position > 9'(half_ui)) ? stage1_position - 9'(half_ui) : 9'd0;
              point_last       <= (11'(stage1_position) + 11'(half_ui) > 11'(LAST_CODE)) ? LAST_CODE
                                                                                       : stage1_position + 9'(half_ui);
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

          // the first word after the clear seeds the checkers at the lock code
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
            if (point >= point_last) begin
              phase <= PHASE_FINISH;
            end else begin
              point        <= point + 1'b1;
              stage1_load  <= 1'b1;
              stage1_value <= point + 1'b1;
              phase        <= PHASE_APPLY;
            end
          end

          default: begin
            stage1_load  <= 1'b1;
            stage1_value <= lock_code;
            if (runs.best_length == '0) begin
              status <= STATUS_NO_WINDOW;
              step   <= STEP_IDLE;
            end else begin
              window_low    <= runs.best_start;
              window_high   <= best_end;
              window_at_end <= runs.best_start == 9'd0 || best_end == LAST_CODE;
              split_limited <= centre_offset > 11'sd8 || centre_offset < -11'sd8;
              split         <= (centre_offset > 11'sd8) ? 5'sd8 : (centre_offset < -11'sd8) ? -5'sd8
                             : 5'(centre_offset);
              step          <= STEP_VREF;
              phase         <= PHASE_ENTER;
              timer         <= '0;
            end
          end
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
