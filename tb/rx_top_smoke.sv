// =============================================================================
// rx_top_smoke.sv             Self-checking rx_top run on a simple lane
// =============================================================================

`timescale 1ns / 1ps

module rx_top_smoke;

  localparam int DQ_COUNT = 8;
  localparam int UI_PS    = 625;

  logic                       clk = 1'b0;
  logic                       rst_n = 1'b1;
  logic                       psel = 1'b0;
  logic                       penable = 1'b0;
  logic                       pwrite = 1'b0;
  logic [11:0]                paddr = '0;
  logic [31:0]                pwdata = '0;
  logic [31:0]                prdata;
  logic                       pready;
  logic                       pslverr;
  logic                       read_arm = 1'b0;
  logic                       read_request;
  logic                       keepalive_request;
  logic                       gap_request;
  logic [DQ_COUNT*16-1:0]     read_data;
  logic                       read_valid;
  logic                       prbs_step = 1'b0;
  logic [15:0]                prbs_word;
  logic                       wclk = 1'b0;
  logic                       gate_open = 1'b0;
  logic [DQ_COUNT*4-1:0]      d_even = '0;
  logic [DQ_COUNT*4-1:0]      d_odd = '0;
  logic                       pd1 = 1'b0;
  logic                       pd2 = 1'b0;
  logic                       gate_arm;
  logic [3:0]                 gate_len;
  logic                       odt_en;
  logic [31:0]                dcdl_sel;
  logic [14:0]                dcdl_fine;
  logic [15:0]                segment_sel;
  logic [59:0]                segment_fine;
  logic [63:0]                vref_sel;
  logic [DQ_COUNT:0]          cal_en;
  logic [(DQ_COUNT+1)*6-1:0]  te;
  logic [(DQ_COUNT+1)*6-1:0]  to;

  rx_top dut (.*);

  always #5 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Lane
  // ---------------------------------------------------------------------------

  // Stage 1 is a floor plus 8 ps a code, a segment 150 ps plus 6 ps a code. A
  // slicer reads high when its offset exceeds 3 mV a trim step, and data bits
  // turn random when clk_e is more than 250 ps from the eye centre or Vref is
  // more than 12 codes from its best.
  int          floor_ps;
  int          drift_ps;
  int          eye_offset_ps;
  int          slip_true;
  int          vref_best;
  int          offsets_mv [2*(DQ_COUNT+1)];
  logic [6:0]  prbs_state [DQ_COUNT];
  int          inject;
  int          injected;
  int          failures;
  logic        streaming;
  logic        silent;
  int          gap_requests;

  function automatic int one_hot_index(input logic [63:0] value);
    for (int i = 0; i < 64; i++) if (value[i]) return i;
    return -1;
  endfunction

  function automatic int ones(input logic [14:0] value);
    int total = 0;
    for (int i = 0; i < 15; i++) total += value[i];
    return total;
  endfunction

  function automatic int stage1_ps();
    return floor_ps + drift_ps + (16 * one_hot_index(64'(dcdl_sel)) + ones(dcdl_fine)) * 8;
  endfunction

  function automatic int segment_ps(input int k);
    return 150 + drift_ps / 8 + (16 * one_hot_index(64'(segment_sel[4*k +: 4])) + ones(segment_fine[15*k +: 15])) * 6;
  endfunction

  function automatic int stage2_ps();
    return segment_ps(0) + segment_ps(1) + segment_ps(2) + segment_ps(3);
  endfunction

  // clk_e against the eye centre, which lies eye_offset_ps behind the
  // nearest strobe crossing
  function automatic int sample_offset_ps();
    int delay;
    delay = stage1_ps();
    return delay - ((delay + UI_PS / 2) / UI_PS) * UI_PS + (segment_ps(0) - segment_ps(1)) / 2 - eye_offset_ps;
  endfunction

  function automatic logic slicer(input int offset_mv, input logic [5:0] trim);
    return offset_mv - 3 * int'($signed(trim)) + int'($urandom % 3) - 1 > 0;
  endfunction

  // phase detectors with 4 ps of noise
  always @(posedge wclk or negedge wclk) begin
    int delay;
    delay = stage1_ps() + int'($urandom % 9) - 4;
    pd1 = cal_en[DQ_COUNT] ? slicer(offsets_mv[2*DQ_COUNT], te[6*DQ_COUNT +: 6]) : ((delay / UI_PS) % 2) == 0;
    delay = (stage2_ps() + int'($urandom % 9) - 4) % (2 * UI_PS);
    pd2 = delay > UI_PS || delay == 0;
  end

  task automatic burst();
    logic [63:0] stream [DQ_COUNT];
    logic        random;
    int          groups;
    groups = (slip_true + 16 + 7) / 8;
    random = sample_offset_ps() > 250 || sample_offset_ps() < -250
          || one_hot_index(vref_sel) > vref_best + 12 || one_hot_index(vref_sel) < vref_best - 12;
    for (int q = 0; q < DQ_COUNT; q++) begin
      stream[q] = '0;
      for (int i = 0; i < 16; i++) begin
        logic bit_value;
        if (dut.train.step == 3'd3) begin
          bit_value = dut.regs.pattern[i];
        end else begin
          prbs_state[q] = {prbs_state[q][5:0], prbs_state[q][6] ^ prbs_state[q][5]};
          bit_value     = prbs_state[q][0];
        end
        if (random) bit_value = bit_value ^ 1'($urandom % 2);
        if (inject > 0 && q == 2 && i == 5) begin
          bit_value = ~bit_value;
          inject--;
          injected++;
        end
        stream[q][slip_true + i] = bit_value;
      end
    end

    // one group every 5 ns, the gate closed before the last group's wclk edge
    #3 gate_open = 1'b1;
    #5;
    for (int g = 0; g < groups; g++) begin
      for (int q = 0; q < DQ_COUNT; q++) begin
        for (int i = 0; i < 4; i++) begin
          d_even[4*q + i] = cal_en[q] ? slicer(offsets_mv[2*q], te[6*q +: 6])     : stream[q][8*g + 2*i];
          d_odd[4*q + i]  = cal_en[q] ? slicer(offsets_mv[2*q + 1], to[6*q +: 6]) : stream[q][8*g + 2*i + 1];
        end
      end
      #3.75;
      if (g == groups - 1) gate_open = 1'b0;
      #0.1 wclk = 1'b1;
      #1.25 wclk = 1'b0;
    end
  endtask

  // seamless reads, one BL16 burst every word cycle
  task automatic stream(input int bursts);
    int bits;
    int groups;
    int position;
    bits   = slip_true + 16 * bursts;
    groups = (bits + 7) / 8;
    #3 gate_open = 1'b1;
    #5;
    position = 0;
    for (int g = 0; g < groups; g++) begin
      logic random;
      random = sample_offset_ps() > 250 || sample_offset_ps() < -250
            || one_hot_index(vref_sel) > vref_best + 12 || one_hot_index(vref_sel) < vref_best - 12;
      for (int i = 0; i < 8; i++) begin
        for (int q = 0; q < DQ_COUNT; q++) begin
          logic bit_value;
          bit_value = 1'b0;
          if (position >= slip_true && position < bits) begin
            prbs_state[q] = {prbs_state[q][5:0], prbs_state[q][6] ^ prbs_state[q][5]};
            bit_value     = prbs_state[q][0] ^ (random & 1'($urandom % 2));
          end
          if (i % 2 == 0) d_even[4*q + i/2] = bit_value;
          else            d_odd[4*q + i/2]  = bit_value;
        end
        position++;
      end
      #3.75;
      if (g == groups - 1) gate_open = 1'b0;
      #0.1 wclk = 1'b1;
      #1.15 wclk = 1'b0;
    end
  endtask

  // controller, one burst a request
  initial begin
    forever begin
      @(posedge clk);
      if (!rst_n || silent) begin
        read_arm <= 1'b0;
      end else if (streaming && !gap_request) begin
        read_arm <= 1'b1;
        repeat (2) @(posedge clk);
        stream(40);
        read_arm <= 1'b0;
        repeat (2) @(posedge clk);
      end else if ((read_request || keepalive_request) && !gap_request) begin
        read_arm <= 1'b1;
        repeat (2) @(posedge clk);
        burst();
        read_arm <= 1'b0;
        repeat (2) @(posedge clk);
      end
      if (gap_request) gap_requests++;
    end
  end

  // ---------------------------------------------------------------------------
  // Checks during the run
  // ---------------------------------------------------------------------------

  logic [31:0] last_dcdl_sel;
  logic [15:0] last_segment_sel;
  logic        last_carry;

  always @(posedge clk) begin
    if (rst_n) begin
      // one $isunknown a port, because Icarus misreads it on a long concatenation
      if ($isunknown(read_request) || $isunknown(keepalive_request) || $isunknown(gap_request)
          || $isunknown(read_valid) || $isunknown(read_data) || $isunknown(prbs_word) || $isunknown(gate_arm)
          || $isunknown(gate_len) || $isunknown(odt_en) || $isunknown(dcdl_sel) || $isunknown(dcdl_fine)
          || $isunknown(segment_sel) || $isunknown(segment_fine) || $isunknown(vref_sel) || $isunknown(cal_en)
          || $isunknown(te) || $isunknown(to) || $isunknown(prdata) || $isunknown(pready) || $isunknown(pslverr))
        fail("an output is unknown");
      if (gate_open && (dcdl_sel != last_dcdl_sel || segment_sel != last_segment_sel))
        fail("a coarse select changed while the gate was open");
      // the decoded selects follow the loop's codes one cycle later
      if (!dut.train.busy && !dut.carry_pending && !last_carry) begin
        int low, high, last;
        low  = 1000;
        high = -1000;
        last = 0;
        for (int k = 0; k < 4; k++) begin
          int position;
          position = 16 * one_hot_index(64'(segment_sel[4*k +: 4])) + ones(segment_fine[15*k +: 15])
                   - ((k % 2 == 0) ? 1 : -1) * int'(dut.split);
          if (k == 3) begin
            last = position;
          end else begin
            if (position < low)  low  = position;
            if (position > high) high = position;
          end
        end
        if (high - low > 1) fail($sformatf("segments a to c differ by %0d steps apart from the split", high - low));
        if (last < low - 2 || last > high + 2)
          fail($sformatf("segment d lies %0d steps from a to c apart from the split", last < low ? last - low : last - high));
      end
    end
    last_dcdl_sel    <= dcdl_sel;
    last_segment_sel <= segment_sel;
    last_carry       <= dut.carry_pending;
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  function automatic void fail(input string message);
    failures++;
    if (failures <= 10) $display("FAIL at %0t ns: %s", $time, message);
  endfunction

  task automatic apb_write(input logic [11:0] address, input logic [31:0] value);
    @(posedge clk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= value;
    @(posedge clk);
    penable <= 1'b1;
    @(posedge clk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [11:0] address, output logic [31:0] value);
    @(posedge clk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
    @(posedge clk);
    penable <= 1'b1;
    @(posedge clk);
    value = prdata;
    psel <= 1'b0; penable <= 1'b0;
  endtask

  task automatic expect_register(input logic [11:0] address, input logic [31:0] mask, input logic [31:0] value);
    logic [31:0] got;
    apb_read(address, got);
    if ((got & mask) != value) fail($sformatf("register %h reads %h, expected %h under mask %h", address, got, value, mask));
  endtask

  task automatic reset_lane(input int floor, input int slip, input int eye_offset, input int vref);
    floor_ps      = floor;
    slip_true     = slip;
    eye_offset_ps = eye_offset;
    vref_best     = vref;
    drift_ps      = 0;
    streaming     = 1'b0;
    silent        = 1'b0;
    inject        = 0;
    injected      = 0;
    for (int k = 0; k < 2 * (DQ_COUNT + 1); k++) offsets_mv[k] = int'($urandom % 41) - 20;
    offsets_mv[6] = 120;
    for (int q = 0; q < DQ_COUNT; q++) prbs_state[q] = 7'(13 * q + 5);
    #1 rst_n = 1'b0;
    repeat (5) @(posedge clk);
    rst_n = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // One training and tracking run
  // ---------------------------------------------------------------------------

  task automatic run(input int floor, input int slip, input int eye_offset, input int vref, input logic falling);
    logic [31:0] value;
    int          start;
    int          cycles;
    logic [31:0] bits_before;

    reset_lane(floor, slip, eye_offset, vref);
    $display("lane: floor %0d ps, slip %0d, eye %0d ps behind the crossing, best Vref %0d", floor, slip, eye_offset, vref);

    // reset values
    expect_register(12'h000, 32'hffff_ffff, 32'h0001_153e);
    expect_register(12'h004, 32'hffff_ffff, 32'h0000_0000);
    expect_register(12'h018, 32'hffff_ffff, 32'd26);
    expect_register(12'h01c, 32'hffff_ffff, 32'h000a_0000);
    expect_register(12'h048, 32'hffff_ffff, 32'h0000_50c1);
    expect_register(12'h0f0, 32'hffff_ffff, 32'h0000_0000);

    // training
    apb_write(12'h000, 32'h0001_153f);
    start = $time;
    do begin
      repeat (100) @(posedge clk);
      apb_read(12'h004, value);
    end while (value[7] && $time - start < 2_000_000);
    cycles = ($time - start) / 10;
    $display("training: status %0d after %0d cycles, crossing %0d, falling %0d, UI %0d codes",
             value[3:0], cycles, value[10:8], value[11], value[24:16]);
    if (value[3:0] != 4'd2) fail("training did not end with status 2");
    if (cycles > 15_000) fail("training took more than its 15,000 budgeted cycles");
    if (value[11] != falling) fail("wrong lock polarity");

    expect_register(12'h008, 32'hffff_ffff, 32'h0000_0040);
    for (int s = 0; s <= DQ_COUNT; s++) begin
      apb_read(12'h020 + 12'(4 * s), value);
      for (int side = 0; side < 2; side++) begin
        int trim, wanted;
        trim   = int'($signed(value[8*side +: 6]));
        wanted = (offsets_mv[2*s + side] + (offsets_mv[2*s + side] >= 0 ? 1 : -1)) / 3;
        if (s == DQ_COUNT && side == 1) wanted = int'($signed(value[5:0]));
        if (2 * s + side == 6) wanted = 31;
        if (trim > wanted + 1 || trim < wanted - 1)
          fail($sformatf("sampler %0d slicer %0d trim %0d for an offset of %0d mV", s, side, trim, offsets_mv[2*s + side]));
      end
    end
    expect_register(12'h01c, 32'h0000_000f, 32'(slip));
    apb_read(12'h018, value);
    if (int'(value[5:0]) > vref + 1 || int'(value[5:0]) < vref - 1) fail($sformatf("Vref code %0d", value[5:0]));
    if (stage2_ps() > 2 * UI_PS + 12 || stage2_ps() < 2 * UI_PS - 12) fail($sformatf("stage 2 at %0d ps", stage2_ps()));
    if (sample_offset_ps() > 40 || sample_offset_ps() < -40)
      fail($sformatf("clk_e %0d ps from the eye centre after training", sample_offset_ps()));
    $display("trained: clk_e %0d ps from the eye centre, stage 2 %0d ps", sample_offset_ps(), stage2_ps());

    // exact error count, injected after the checkers are seeded
    apb_write(12'h000, 32'h0001_193e);
    do apb_read(12'h05c, value); while (value[7:0] != 8'hff);
    inject = 7;
    repeat (4000) @(posedge clk);
    expect_register(12'h050, 32'hffff_ffff, 32'd7);
    $display("PRBS: %0d errors injected", injected);

    // tracking through 200 ps of drift, keep-alive reads only
    for (int i = 0; i < 20; i++) begin
      drift_ps += 10;
      repeat (300) @(posedge clk);
      if (sample_offset_ps() > 40 || sample_offset_ps() < -40)
        fail($sformatf("clk_e %0d ps from the eye centre at %0d ps of drift", sample_offset_ps(), drift_ps));
    end
    expect_register(12'h050, 32'hffff_ffff, 32'd7);
    $display("tracked: clk_e %0d ps from the eye centre after %0d ps of drift", sample_offset_ps(), drift_ps);

    // 100 ps more over 10 us of seamless reads, with gaps only on request
    apb_read(12'h054, value);
    bits_before = value;
    gap_requests = 0;
    streaming = 1'b1;
    for (int i = 0; i < 20; i++) begin
      drift_ps += 5;
      repeat (50) @(posedge clk);
      if (sample_offset_ps() > 40 || sample_offset_ps() < -40)
        fail($sformatf("clk_e %0d ps from the eye centre in the read stream", sample_offset_ps()));
    end
    streaming = 1'b0;
    repeat (200) @(posedge clk);
    expect_register(12'h050, 32'hffff_ffff, 32'd7);
    apb_read(12'h054, value);
    $display("stream: clk_e %0d ps from the eye centre after %0d ps of drift, %0d bits checked, gap requested for %0d cycles",
             sample_offset_ps(), drift_ps, value - bits_before, gap_requests);
    if (value - bits_before < 32'd100_000) fail("the read stream delivered too few words");
  endtask

  // ---------------------------------------------------------------------------
  // Time-outs with no strobe
  // ---------------------------------------------------------------------------

  task automatic silent_run(input logic [4:0] steps, input logic [3:0] status, input int limit);
    logic [31:0] value;
    int          start;
    reset_lane(930, 3, 0, 28);
    silent = 1'b1;
    apb_write(12'h000, 32'h0001_1501 | 32'(steps) << 1);
    start = $time;
    do begin
      repeat (100) @(posedge clk);
      apb_read(12'h004, value);
    end while (value[7] && $time - start < 1_000_000);
    $display("no strobe, steps %b: status %0d after %0d cycles", steps, value[3:0], ($time - start) / 10);
    if (value[3:0] != status) fail($sformatf("status %0d with no strobe, expected %0d", value[3:0], status));
    if (($time - start) / 10 < limit || ($time - start) / 10 > limit + 300) fail("time-out at the wrong cycle");
    if (cal_en != '0) fail("cal_en left high after a time-out");
    silent = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Reset with unknown inputs
  // ---------------------------------------------------------------------------

  task automatic unknown_inputs_in_reset();
    logic unknown;
    rst_n = 1'b0;
    {psel, penable, pwrite, paddr, pwdata, read_arm, prbs_step} = 'x;
    {gate_open, d_even, d_odd, pd1, pd2} = 'x;
    repeat (3) begin
      #1.3 wclk = 1'bx;
      #1.3 wclk = 1'b0;
    end
    repeat (10) @(posedge clk);
    unknown = $isunknown(read_request) || $isunknown(keepalive_request) || $isunknown(gap_request)
           || $isunknown(read_valid) || $isunknown(read_data) || $isunknown(prbs_word) || $isunknown(gate_arm)
           || $isunknown(gate_len) || $isunknown(odt_en) || $isunknown(dcdl_sel) || $isunknown(dcdl_fine)
           || $isunknown(segment_sel) || $isunknown(segment_fine) || $isunknown(vref_sel) || $isunknown(cal_en)
           || $isunknown(te) || $isunknown(to) || $isunknown(prdata) || $isunknown(pready) || $isunknown(pslverr);
    if (unknown) fail("an output is unknown in reset with unknown inputs");
    if (!unknown) $display("reset with unknown inputs: every output known");
    {psel, penable, pwrite, paddr, pwdata, read_arm, prbs_step} = '0;
    {gate_open, d_even, d_odd, pd1, pd2} = '0;
    wclk = 1'b0;
  endtask

  initial begin
    failures = 0;
    #2 unknown_inputs_in_reset();
    silent_run(5'b11111, 4'd3, 2400);
    silent_run(5'b00100, 4'd5, 2000);
    run(930, 3, 30, 28, 1'b1);
    run(1500, 5, -40, 20, 1'b0);
    if (failures == 0) $display("PASS");
    else               $display("FAILED with %0d failures", failures);
    $finish;
  end

endmodule
