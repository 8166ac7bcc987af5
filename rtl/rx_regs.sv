// =============================================================================
// rx_regs.sv                  APB register block
// =============================================================================

`timescale 1ns / 1ps

module rx_regs #(
  parameter int DQ_COUNT  = 8,
  parameter int SAMPLERS  = 9,
  parameter int SLIP_BITS = 4
) (
  input  logic                    clk,
  input  logic                    rst_n,

  // APB
  input  logic                    psel,
  input  logic                    penable,
  input  logic                    pwrite,
  input  logic [11:0]             paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]             pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]             prdata,
  output logic                    pready,
  output logic                    pslverr,

  // control
  output logic                    train_start,
  output logic [4:0]              train_steps,
  output logic                    track,
  output logic                    freeze,
  output logic                    odt_en,
  output logic                    prbs_clear,
  output logic                    prbs_enable,
  output logic                    requests_enable,
  output logic [3:0]              gate_len,
  output logic [7:0]              headroom,
  output logic [3:0]              bursts,
  output logic [3:0]              settle,
  output logic [15:0]             pattern,
  output logic [6:0]              prbs_seed,

  // overrides
  output logic                    override_stage1,
  output logic                    override_stage2,
  output logic                    override_vref,
  output logic                    override_trims,
  output logic                    override_slip,
  output logic [8:0]              stage1_override,
  output logic                    falling_override,
  output logic [5:0]              stage2_override,
  output logic signed [4:0]       split_override,
  output logic [5:0]              vref_override,
  output logic [SLIP_BITS-1:0]    slip_override,
  output logic [SAMPLERS*6-1:0]   trim_even_override,
  output logic [SAMPLERS*6-1:0]   trim_odd_override,

  // status and live codes
  input  logic [3:0]              status,
  input  logic [2:0]              step,
  input  logic                    busy,
  input  logic [2:0]              crossing,
  input  logic                    falling,
  input  logic                    split_limited,
  input  logic                    window_at_end,
  input  logic                    carry_pending,
  input  logic [8:0]              ui_codes,
  input  logic [2*SAMPLERS-1:0]   cal_failed,
  input  logic [8:0]              stage1_position,
  input  logic [4:0]              dcdl_coarse,
  input  logic [3:0]              dcdl_fine,
  input  logic [5:0]              stage2_base,
  input  logic [1:0]              stage2_turn,
  input  logic                    stage2_below,
  input  logic signed [2:0]       stage2_last,
  input  logic signed [4:0]       split,
  input  logic [5:0]              vref_code,
  input  logic [SLIP_BITS-1:0]    slip,
  input  logic [SAMPLERS*6-1:0]   trim_even,
  input  logic [SAMPLERS*6-1:0]   trim_odd,
  input  logic [8:0]              window_low,
  input  logic [8:0]              window_high,
  input  logic [5:0]              vref_low,
  input  logic [5:0]              vref_high,
  input  logic                    read_request,
  input  logic                    keepalive_request,
  input  logic                    gap_request,

  // PRBS counters
  input  logic [31:0]             prbs_errors,
  input  logic [47:0]             prbs_bits,
  input  logic [DQ_COUNT-1:0]     prbs_locked,
  input  logic [DQ_COUNT*16-1:0]  dq_errors
);

  // register offsets
  localparam logic [11:0] CONTROL      = 12'h000;
  localparam logic [11:0] STATUS       = 12'h004;
  localparam logic [11:0] CAL_FAIL     = 12'h008;
  localparam logic [11:0] OVERRIDE     = 12'h00c;
  localparam logic [11:0] STAGE1       = 12'h010;
  localparam logic [11:0] STAGE2       = 12'h014;
  localparam logic [11:0] VREF         = 12'h018;
  localparam logic [11:0] SLIP         = 12'h01c;
  localparam logic [11:0] TRIM         = 12'h020;
  localparam logic [11:0] TRAIN_CONFIG = 12'h044;
  localparam logic [11:0] PATTERN      = 12'h048;
  localparam logic [11:0] PRBS_SEED    = 12'h04c;
  localparam logic [11:0] PRBS_ERRORS  = 12'h050;
  localparam logic [11:0] PRBS_BITS_LO = 12'h054;
  localparam logic [11:0] PRBS_BITS_HI = 12'h058;
  localparam logic [11:0] PRBS_LOCKED  = 12'h05c;
  localparam logic [11:0] DQ_ERRORS    = 12'h060;
  localparam logic [11:0] WINDOW       = 12'h070;
  localparam logic [11:0] VREF_WINDOW  = 12'h074;
  localparam logic [11:0] REQUESTS     = 12'h078;

  logic        write;
  logic [4:0]  override;
  logic [31:0] read_value;

  assign write   = psel && penable && pwrite;
  assign pready  = 1'b1;
  assign pslverr = 1'b0;

  assign {override_slip, override_trims, override_vref, override_stage2, override_stage1} = override;

  // -------------------------------------------------------------------------
  // Writes
  // -------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      train_start        <= 1'b0;
      train_steps        <= 5'b11111;
      track              <= 1'b1;
      freeze             <= 1'b0;
      odt_en             <= 1'b1;
      prbs_clear         <= 1'b0;
      prbs_enable        <= 1'b1;
      requests_enable    <= 1'b1;
      override           <= '0;
      stage1_override    <= '0;
      falling_override   <= 1'b0;
      stage2_override    <= '0;
      split_override     <= '0;
      vref_override      <= 6'd26;
      slip_override      <= '0;
      gate_len           <= 4'd10;
      trim_even_override <= '0;
      trim_odd_override  <= '0;
      headroom           <= 8'd24;
      bursts             <= 4'd2;
      settle             <= 4'd2;
      pattern            <= 16'h50c1;
      prbs_seed          <= 7'h7f;
    end else begin
      train_start <= 1'b0;
      prbs_clear  <= 1'b0;
      if (write) begin
        case (paddr)
          CONTROL: begin
            train_start     <= pwdata[0];
            train_steps     <= pwdata[5:1];
            track           <= pwdata[8];
            freeze          <= pwdata[9];
            odt_en          <= pwdata[10];
            prbs_clear      <= pwdata[11];
            prbs_enable     <= pwdata[12];
            requests_enable <= pwdata[16];
          end
          OVERRIDE: override <= pwdata[4:0];
          STAGE1: begin
            stage1_override  <= pwdata[8:0];
            falling_override <= pwdata[31];
          end
          STAGE2: begin
            stage2_override <= pwdata[5:0];
            split_override  <= pwdata[12:8];
          end
          VREF: vref_override <= pwdata[5:0];
          SLIP: begin
            slip_override <= pwdata[SLIP_BITS-1:0];
            gate_len      <= pwdata[19:16];
          end
          TRAIN_CONFIG: begin
            headroom <= pwdata[7:0];
            bursts   <= (pwdata[11:8] == '0) ? 4'd1 : pwdata[11:8];
            settle   <= pwdata[15:12];
          end
          PATTERN:   pattern   <= pwdata[15:0];
          PRBS_SEED: prbs_seed <= pwdata[6:0];
          default: begin
            for (int s = 0; s < SAMPLERS; s++) begin
              if (paddr == TRIM + 12'(4 * s)) begin
                trim_even_override[6*s +: 6] <= pwdata[5:0];
                trim_odd_override[6*s +: 6]  <= pwdata[13:8];
              end
            end
          end
        endcase
      end
    end
  end

  // -------------------------------------------------------------------------
  // Reads
  // -------------------------------------------------------------------------

  // Code registers read back the codes in use, whether trained or forced.
  // Offsets from 0x080 to 0x0fc are kept for the margin scan and read as zero.
  always_comb begin
    read_value = '0;
    case (paddr)
      CONTROL:      read_value = {15'd0, requests_enable, 3'd0, prbs_enable, 1'b0, odt_en, freeze, track,
                              2'd0, train_steps, 1'b0};
      STATUS:       read_value = {7'd0, ui_codes, 1'b0, carry_pending, window_at_end, split_limited, falling,
                              crossing, busy, step, status};
      CAL_FAIL:     read_value = 32'(cal_failed);
      OVERRIDE:     read_value = {27'd0, override};
      STAGE1:       read_value = {falling, 3'd0, dcdl_fine, 3'd0, dcdl_coarse, 7'd0, stage1_position};
      STAGE2:       read_value = {9'd0, stage2_last, 1'b0, stage2_below, stage2_turn, 3'd0, split, 2'd0, stage2_base};
      VREF:         read_value = {26'd0, vref_code};
      SLIP:         read_value = {12'd0, gate_len, 16'(slip)};
      TRAIN_CONFIG: read_value = {16'd0, settle, bursts, headroom};
      PATTERN:      read_value = {16'd0, pattern};
      PRBS_SEED:    read_value = {25'd0, prbs_seed};
      PRBS_ERRORS:  read_value = prbs_errors;
      PRBS_BITS_LO: read_value = prbs_bits[31:0];
      PRBS_BITS_HI: read_value = {16'd0, prbs_bits[47:32]};
      PRBS_LOCKED:  read_value = 32'(prbs_locked);
      WINDOW:       read_value = {7'd0, window_high, 7'd0, window_low};
      VREF_WINDOW:  read_value = {18'd0, vref_high, 2'd0, vref_low};
      REQUESTS:     read_value = {29'd0, gap_request, keepalive_request, read_request};
      default: begin
        for (int s = 0; s < SAMPLERS; s++)
          if (paddr == TRIM + 12'(4 * s)) read_value = {18'd0, trim_odd[6*s +: 6], 2'd0, trim_even[6*s +: 6]};
        for (int d = 0; d < DQ_COUNT; d++)
          if (paddr == DQ_ERRORS + 12'(4 * (d / 2))) read_value[16*(d % 2) +: 16] = dq_errors[16*d +: 16];
      end
    endcase
  end

  // prdata is loaded in the setup phase and holds through the access phase
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                  prdata <= '0;
    else if (psel && !penable)   prdata <= read_value;
  end

endmodule
