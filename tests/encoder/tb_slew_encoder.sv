// Self-checking testbench of slew_encoder against a reference model
`timescale 1ns / 1ps

module tb_slew_encoder;

  localparam real PERIOD = 20.0;
  localparam real SETTLE = 4.0;

  logic clk = 1'b0;
  logic reset, en, oe, pgood, range_3v3;
  logic p_fast, p_slow, n_fast, n_slow, v_high, v_low, d_high, d_low;
  logic ramp, arm, range_1v8;
  logic [2:0] pstat, nstat, vstat, dstat;

  int failures = 0;
  int reset_unknowns = 0;
  int checks = 0;

`ifdef GATES
  slew_encoder dut (
    .clk, .reset, .en, .oe, .pgood, .range_3v3,
    .p_fast, .p_slow, .n_fast, .n_slow, .v_high, .v_low, .d_high, .d_low,
    .ramp, .arm, .range_1v8,
    .\pstat[0] (pstat[0]), .\pstat[1] (pstat[1]), .\pstat[2] (pstat[2]),
    .\nstat[0] (nstat[0]), .\nstat[1] (nstat[1]), .\nstat[2] (nstat[2]),
    .\vstat[0] (vstat[0]), .\vstat[1] (vstat[1]), .\vstat[2] (vstat[2]),
    .\dstat[0] (dstat[0]), .\dstat[1] (dstat[1]), .\dstat[2] (dstat[2])
  );
`else
  slew_encoder dut (.*);
`endif

  always #(PERIOD / 2) clk = ~clk;

  // Reference model
  // Codes are 0 (fast), 1 (typical) and 2 (slow). A run counts successive readings
  // on one side of the code. Readings count once two ramp periods have been read
  // after OE rose, and the outputs come on at the second armed reading. OE low keeps
  // the codes and the range qualification; RESET and power-good clear the codes and
  // kept, power-good alone the range. While kept is set and the outputs are still off,
  // each reading moves a code one step toward it at once.
  localparam int GROUPS = 4;
  int  model_code [GROUPS];
  int  model_run [GROUPS];
  int  model_side [GROUPS];
  bit  model_ramp;
  int  model_periods;
  bit  model_arm;
  int  model_reads;
  bit  model_ready;
  bit  model_kept;
  bit  model_low_once;
  bit  model_qualified;
  int  window_readings = 0;

  function automatic int reading(logic fast, logic slow);
    if (fast && !slow) return 0;
    if (slow && !fast) return 2;
    return 1;
  endfunction

  function automatic bit model_active();
    return oe === 1'b1 && pgood === 1'b1;
  endfunction

  task automatic model_clear_codes();
    for (int g = 0; g < GROUPS; g++) begin
      model_code[g] = 1;
      model_run[g]  = 0;
      model_side[g] = 0;
    end
    model_kept = 1'b0;
  endtask

  always @(reset or oe or pgood) begin
    if (reset !== 1'b0 || pgood !== 1'b1) model_clear_codes();
    if (pgood !== 1'b1) begin
      model_low_once  = 1'b0;
      model_qualified = 1'b0;
    end
    if (!model_active()) begin
      model_ramp    = 1'b0;
      model_periods = 0;
      model_arm     = 1'b0;
      model_reads   = 0;
      model_ready   = 1'b0;
    end
  end

  int reading_now [GROUPS];
  int side;
  bit next_arm;
  bit model_read;

  always @(negedge clk) begin
    if (model_active()) begin
      reading_now = '{reading(p_fast, p_slow), reading(n_fast, n_slow), reading(v_high, v_low),
                      reading(d_high, d_low)};
      model_read = !model_ramp && model_arm;
      if (model_read && reset === 1'b0) begin
        if (model_kept && !model_ready) window_readings++;
        for (int g = 0; g < GROUPS; g++) begin
          if (model_kept && !model_ready) begin
            if (reading_now[g] > model_code[g]) model_code[g]++;
            if (reading_now[g] < model_code[g]) model_code[g]--;
            model_run[g] = 0;
          end else if (reading_now[g] == model_code[g]) begin
            model_run[g] = 0;
          end else begin
            side = reading_now[g] > model_code[g] ? 1 : -1;
            if (model_run[g] > 0 && side == model_side[g]) model_run[g]++;
            else model_run[g] = 1;
            model_side[g] = side;
            if (model_run[g] == 4) begin
              model_code[g] += side;
              model_run[g] = 0;
            end
          end
        end
        if (model_ready) model_kept = 1'b1;
      end
      if (model_read) begin
        model_reads++;
        if (model_reads == 2) model_ready = 1'b1;
      end
      if (model_arm) begin
        model_qualified = !range_3v3 && model_low_once;
        model_low_once  = !range_3v3;
      end
      next_arm        = model_arm || (model_periods >= 2 && !model_ramp);
      if (model_ramp && model_periods < 2) model_periods++;
      model_arm       = next_arm;
      model_ramp      = !model_ramp;
    end
  end

  // The legs take their codes from the same table as the RTL, over the model's readings
  `include "leg_table.svh"

  function automatic int model_leg_code(int group);
    logic [7:0] codes;
    codes = leg_codes(model_qualified && range_3v3 === 1'b0,
                      {2'(model_code[0]), 2'(model_code[1]), 2'(model_code[2]), 2'(model_code[3])});
    return codes[2*(GROUPS-1-group) +: 2];
  endfunction

  function automatic logic [2:0] expected_stat(int group);
    if (!model_ready) return 3'b000;
    if (en === 1'b1) return 3'b111;
    if (reset === 1'b1) return 3'b011;
    case (model_leg_code(group))
      0: return 3'b001;
      1: return 3'b011;
      default: return 3'b111;
    endcase
  endfunction

  // Checks
  // RANGE_1V8 falls with RANGE_3V3 itself, so the model's qualified range is gated here.
  task automatic check(string what);
    logic [15:0] got, want;
    got  = {ramp, arm, range_1v8, pstat, nstat, vstat, dstat};
    want = {model_ramp, model_arm, model_qualified && range_3v3 === 1'b0,
            expected_stat(0), expected_stat(1), expected_stat(2), expected_stat(3)};
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20)
        $display("%t %s: got ramp %b arm %b range_1v8 %b stat %b %b %b %b, expected %b %b %b %b %b %b %b",
                 $realtime, what, got[15], got[14], got[13], got[11:9], got[8:6], got[5:3], got[2:0],
                 want[15], want[14], want[13], want[11:9], want[8:6], want[5:3], want[2:0]);
    end
  endtask

  task automatic expect_code(int group, int code, string what);
    if (model_code[group] != code) begin
      failures++;
      $display("%t %s: model code %0d in group %0d, expected %0d",
               $realtime, what, model_code[group], group, code);
    end
  endtask

  // Every falling edge is checked once the outputs have settled
  bit checking = 1'b0;
  int seed = 17;
  int reading_p = 1;
  int reading_n = 1;
  int reading_v = 1;
  int reading_d = 1;
  logic [11:0] codes;
  always @(negedge clk) if (checking) begin
    #(SETTLE);
    check("edge");
  end

  // Stimulus helpers
  // Flags change after the rising edge, as the comparator latches do.
  function automatic logic [1:0] flags(int code);
    return code == 0 ? 2'b10 : code == 2 ? 2'b01 : code == 3 ? 2'b11 : 2'b00;
  endfunction

  task automatic set_flags(int p, int n, int v, int d);
    @(posedge clk);
    #2;
    {p_fast, p_slow} = flags(p);
    {n_fast, n_slow} = flags(n);
    {v_high, v_low}  = flags(v);
    {d_high, d_low}  = flags(d);
  endtask

  // One reading is held across one ramp cycle, from just after a sample edge. ramp is
  // read once settled, because the gate netlist's flip-flops take a few unit delays.
  task automatic hold_reading(int p, int n, int v, int d);
    while (!(clk === 1'b0 && ramp === 1'b1)) begin
      @(negedge clk);
      #(SETTLE);
    end
    set_flags(p, n, v, d);
    repeat (2) @(negedge clk);
    #(SETTLE);
  endtask

  // D reads opposite to V unless told otherwise, so a group swap shows
  task automatic readings(int count, int p, int n, int v, int d = -1);
    repeat (count) hold_reading(p, n, v, d < 0 ? (v == 3 ? 3 : 2 - v) : d);
  endtask

  // Asynchronous inputs change in the CLK-high half and are checked before the edge
  `define ASYNC(signal, value) \
    @(posedge clk); \
    #3; \
    signal = value; \
    #(SETTLE); \
    check(`"signal`");

  task automatic cycles(int count);
    repeat (count) @(negedge clk);
    #1;
  endtask

  // Restart helpers
  // edges_on counts CLK falling edges since OE and power-good were last both high, and
  // legs_on_edge records the first of them after which an output group read other
  // than 000 (0 while none has).
  int edges_on = 0;
  int legs_on_edge = 0;
  logic [11:0] stats;

  always @(oe or pgood) begin
    if (!(oe === 1'b1 && pgood === 1'b1)) begin
      edges_on = 0;
      legs_on_edge = 0;
    end
  end

  always @(negedge clk) if (oe === 1'b1 && pgood === 1'b1) begin
    edges_on++;
    #(SETTLE);
    stats = {pstat, nstat, vstat, dstat};
    if (legs_on_edge == 0 && stats !== 12'b0) legs_on_edge = edges_on;
  end

  task automatic to_edge(int edge_number);
    while (edges_on < edge_number) begin
      @(negedge clk);
      #1;
    end
  endtask

  // A set of readings, P, N, V and D, two bits each
  function automatic logic [7:0] r4(int p, int n, int v, int d);
    return {2'(p), 2'(n), 2'(v), 2'(d)};
  endfunction

  task automatic set_readings(logic [7:0] set);
    set_flags(set[7:6], set[5:4], set[3:2], set[1:0]);
  endtask

  task automatic expect_stats(logic [11:0] want, string what);
    logic [11:0] got;
    got = {pstat, nstat, vstat, dstat};
    checks++;
    if (got !== want) begin
      failures++;
      $display("%t %s: stat %b %b %b %b, expected %b %b %b %b", $realtime, what,
               got[11:9], got[8:6], got[5:3], got[2:0], want[11:9], want[8:6], want[5:3], want[2:0]);
    end
  endtask

  task automatic expect_range(logic want, string what);
    checks++;
    if (range_1v8 !== want) begin
      failures++;
      $display("%t %s: range_1v8 %b, expected %b", $realtime, what, range_1v8, want);
    end
  endtask

  // Drives a restart from just after OE (or power-good) rises: held for the two held-off
  // ramp periods, first for the reading at the seventh CLK falling edge and second for
  // the one at the ninth. Every output must read 000 after the eighth edge, and the legs
  // come on at the ninth with the codes that the model gives.
  task automatic restart_window(logic [7:0] held, logic [7:0] first, logic [7:0] second,
                                string what);
    set_readings(held);
    to_edge(5);
    set_readings(first);
    to_edge(7);
    set_readings(second);
    to_edge(8);
    #(SETTLE);
    expect_stats(12'b0, {what, ", eighth edge"});
    to_edge(9);
    #(SETTLE);
    checks++;
    if (legs_on_edge != 9) begin
      failures++;
      $display("%t %s: legs on after edge %0d, expected 9", $realtime, what, legs_on_edge);
    end
  endtask

  // OE low for a number of CLK cycles, and up again; the detectors are off meanwhile,
  // so the range detector reads 3.3 V and the flags read whatever they were left at.
  task automatic oe_low(int low_cycles, logic [7:0] flags_off);
    `ASYNC(oe, 1'b0)
    range_3v3 = 1'b1;
    set_readings(flags_off);
    repeat (low_cycles) begin
      @(negedge clk);
      #(SETTLE);
      expect_stats(12'b0, "OE low");
    end
    `ASYNC(oe, 1'b1)
    expect_stats(12'b0, "OE just up");
  endtask

  // Reset test
  // Power comes up with RESET asserted and power-good low, as the detector holds it
  // while VDD ramps. Every output bit is then checked for x and z after RESET falls.
  task automatic reset_test();
    reset = 1'b1; en = 1'b0; oe = 1'b1; pgood = 1'b0; range_3v3 = 1'b1;
    {p_fast, p_slow, n_fast, n_slow, v_high, v_low, d_high, d_low} = 8'b0;
    #(3 * PERIOD + 3);
    pgood = 1'b1;
    #(3 * PERIOD);
    reset = 1'b0;
    for (int i = 0; i < 24; i++) begin
      logic [15:0] outputs;
      #(PERIOD / 2);
      outputs = {ramp, arm, range_1v8, pstat, nstat, vstat, dstat};
      for (int b = 0; b < 16; b++)
        if ($isunknown(outputs[b])) reset_unknowns++;
    end
  endtask

  initial begin
    reset_test();
    checking = 1'b1;
    check("after reset");

    // Four agreeing readings step one code, one step at a time
    readings(3, 2, 0, 1);
    expect_code(0, 1, "three readings");
    readings(1, 2, 0, 1);
    expect_code(0, 2, "fourth reading");
    expect_code(1, 0, "fourth reading");
    readings(4, 0, 2, 1);
    expect_code(0, 1, "one step back");
    readings(4, 0, 2, 1);
    expect_code(0, 0, "second step");
    expect_code(1, 2, "across the range");

    // Interrupted runs
    readings(3, 2, 1, 0);
    readings(1, 0, 1, 0);
    readings(3, 2, 1, 0);
    expect_code(0, 0, "equal reading clears");
    readings(1, 2, 1, 0);
    expect_code(0, 1, "fresh run of four");
    readings(3, 0, 1, 2);
    readings(1, 2, 1, 2);
    readings(3, 0, 1, 2);
    expect_code(0, 1, "far side restarts");
    readings(1, 0, 1, 2);
    expect_code(0, 0, "four after the turn");

    expect_code(2, 2, "V low");
    expect_code(3, 0, "D high");

    // Invalid readings count as typical
    readings(4, 3, 3, 3);
    expect_code(0, 1, "invalid P");
    expect_code(1, 1, "invalid N");
    expect_code(2, 1, "invalid V");
    expect_code(3, 1, "invalid D");

    // Overrides
    readings(4, 2, 2, 2);
    `ASYNC(en, 1'b1)
    `ASYNC(reset, 1'b1)
    cycles(3);
    `ASYNC(en, 1'b0)
    cycles(2);
    `ASYNC(reset, 1'b0)
    `ASYNC(oe, 1'b0)
    cycles(2);
    `ASYNC(oe, 1'b1)
    `ASYNC(pgood, 1'b0)
    `ASYNC(en, 1'b1)
    cycles(2);
    `ASYNC(en, 1'b0)
    `ASYNC(pgood, 1'b1)
    cycles(6);

    // Range qualification
    `ASYNC(range_3v3, 1'b0)
    cycles(1);
    `ASYNC(range_3v3, 1'b1)
    `ASYNC(range_3v3, 1'b0)
    cycles(3);
    if (range_1v8 !== 1'b1) begin
      failures++;
      $display("%t range_1v8 not set after two low samples", $realtime);
    end
    `ASYNC(range_3v3, 1'b1)
    `ASYNC(range_3v3, 1'b0)
    cycles(3);
    `ASYNC(oe, 1'b0)
    `ASYNC(oe, 1'b1)
    cycles(1);
    `ASYNC(pgood, 1'b0)
    `ASYNC(pgood, 1'b1)
    cycles(3);

    // Codes and the range qualification outlast OE low
    // P fast, N slow, V high (VDDIO at the top), D low, in the 1.8 V range.
    readings(8, 0, 2, 0);
    `ASYNC(range_3v3, 1'b0)
    cycles(3);
    expect_range(1'b1, "qualified before OE low");
    expect_stats({3'b001, 3'b111, 3'b001, 3'b111}, "codes before OE low");
    oe_low(10, r4(2, 0, 2, 0));
    // The range detector's first strobe after OE: the kept qualification drives RANGE_1V8
    // before any armed edge.
    to_edge(1);
    `ASYNC(range_3v3, 1'b0)
    expect_range(1'b1, "kept qualification, before arm");
    // Held-off readings on the far side move nothing, and the window confirms each code.
    restart_window(r4(2, 0, 2, 0), r4(0, 2, 0, 2), r4(0, 2, 0, 2), "kept codes confirmed");
    expect_stats({3'b001, 3'b111, 3'b001, 3'b111}, "kept codes at the ninth edge");
    expect_range(1'b1, "kept qualification at the ninth edge");
    cycles(8);
    // A named vector, because Icarus gives $isunknown of a concatenation as 1
    codes = {pstat, nstat, vstat, dstat};
    if ($isunknown(codes)) begin
      failures++;
      $display("%t codes not valid 16 cycles after OE", $realtime);
    end

    // Window correction, one step a reading
    // P 0 reads typical then fast: back at 0. N 2 reads slow twice: confirmed.
    // V 0 reads low twice (VDDIO moved to the bottom while disabled): corrected to 2.
    // D 2 reads fast then typical: ends at typical.
    oe_low(8, r4(1, 1, 1, 1));
    `ASYNC(range_3v3, 1'b0)
    restart_window(r4(1, 1, 1, 1), r4(1, 2, 2, 0), r4(0, 2, 2, 1), "correction");
    expect_stats({3'b001, 3'b111, 3'b111, 3'b011}, "corrected codes at the ninth edge");
    expect_code(2, 2, "kept 0 corrected to 2");
    // P 0 reads invalid then slow: 2. N 2 reads fast twice: 0. V 2 confirmed.
    // D 1 reads fast then slow: one step from the second reading, typical.
    oe_low(9, r4(0, 0, 0, 0));
    `ASYNC(range_3v3, 1'b0)
    restart_window(r4(0, 0, 0, 0), r4(3, 0, 2, 0), r4(2, 0, 2, 2), "second correction");
    expect_stats({3'b111, 3'b001, 3'b111, 3'b011}, "second correction at the ninth edge");
    // After the window, the four-reading rule again
    readings(3, 2, 0, 2, 2);
    expect_code(3, 1, "three readings after the window");
    readings(1, 2, 0, 2, 2);
    expect_code(3, 2, "fourth reading after the window");
    expect_stats({3'b111, 3'b001, 3'b111, 3'b111}, "fourth reading after the window");

    // Leg table
    // P slow with N typical and VDDIO high is a cold typical part in the 1.8 V range, and
    // takes fewer legs than its readings. The 3.3 V range has its own entry for the same readings.
    readings(12, 2, 1, 0, 2);
    expect_stats({3'b001, 3'b001, 3'b001, 3'b111}, "leg table, 1.8 V range");
    `ASYNC(range_3v3, 1'b1)
    expect_stats({3'b111, 3'b111, 3'b001, 3'b111}, "leg table, 3.3 V range");
    cycles(2);
    `ASYNC(range_3v3, 1'b0)
    cycles(6);
    expect_range(1'b1, "range qualified again after the table check");

    // RESET while OE is low: the first enable counts four readings
    `ASYNC(oe, 1'b0)
    cycles(2);
    `ASYNC(reset, 1'b1)
    cycles(2);
    `ASYNC(reset, 1'b0)
    cycles(5);
    `ASYNC(oe, 1'b1)
    `ASYNC(range_3v3, 1'b0)
    restart_window(r4(1, 1, 1, 1), r4(0, 2, 0, 2), r4(0, 2, 0, 2), "first enable after RESET");
    expect_stats({3'b011, 3'b011, 3'b011, 3'b011}, "typical at the ninth edge after RESET");
    readings(1, 0, 2, 0, 2);
    expect_stats({3'b011, 3'b011, 3'b011, 3'b011}, "third reading after RESET");
    readings(1, 0, 2, 0, 2);
    checks++;
    if (edges_on != 13) begin
      failures++;
      $display("%t fourth reading after RESET at edge %0d, expected 13", $realtime, edges_on);
    end
    expect_stats({3'b001, 3'b111, 3'b001, 3'b111}, "fourth reading after RESET");

    // Power-good low clears the codes and the range qualification
    cycles(2);
    expect_range(1'b1, "qualified before power-good low");
    `ASYNC(pgood, 1'b0)
    expect_range(1'b0, "power-good low");
    cycles(8);
    `ASYNC(pgood, 1'b1)
    expect_range(1'b0, "power-good just up");
    restart_window(r4(0, 2, 0, 2), r4(0, 2, 0, 2), r4(0, 2, 0, 2), "first enable after power-good");
    expect_stats({3'b011, 3'b011, 3'b011, 3'b011}, "typical at the ninth edge after power-good");
    expect_range(1'b1, "range qualified again by the ninth edge");
    readings(2, 0, 2, 0, 2);
    expect_stats({3'b001, 3'b111, 3'b001, 3'b111}, "fourth reading after power-good");

    // EN and RESET during the window
    oe_low(8, r4(1, 1, 1, 1));
    `ASYNC(en, 1'b1)
    expect_stats(12'b0, "EN before the ninth edge");
    restart_window(r4(1, 1, 1, 1), r4(0, 2, 0, 2), r4(0, 2, 0, 2), "EN in the window");
    expect_stats({4{3'b111}}, "EN at the ninth edge");
    `ASYNC(en, 1'b0)
    expect_stats({3'b001, 3'b111, 3'b001, 3'b111}, "kept codes after EN");
    oe_low(8, r4(1, 1, 1, 1));
    `ASYNC(reset, 1'b1)
    expect_stats(12'b0, "RESET before the ninth edge");
    restart_window(r4(1, 1, 1, 1), r4(0, 2, 0, 2), r4(1, 1, 1, 1), "RESET in the window");
    expect_stats({4{3'b011}}, "RESET at the ninth edge");
    `ASYNC(reset, 1'b0)
    readings(3, 0, 2, 0, 2);
    expect_code(0, 1, "three readings after RESET in the window");
    readings(1, 0, 2, 0, 2);
    expect_code(0, 0, "fourth reading after RESET in the window");
    // A RESET pulse between the two window readings: the second reading counts as the
    // first of four.
    oe_low(8, r4(1, 1, 1, 1));
    fork
      restart_window(r4(1, 1, 1, 1), r4(1, 1, 1, 1), r4(0, 0, 0, 0), "RESET pulse in the window");
      begin
        to_edge(7);
        `ASYNC(reset, 1'b1)
        `ASYNC(reset, 1'b0)
      end
    join
    expect_stats({4{3'b011}}, "typical after a RESET pulse in the window");
    readings(3, 0, 0, 0, 0);
    expect_code(0, 0, "three more readings after a RESET pulse in the window");
    expect_code(3, 0, "three more readings after a RESET pulse in the window, D");

    // RANGE_1V8 qualifies only once armed, and falls with RANGE_3V3 between edges
    `ASYNC(range_3v3, 1'b1)
    `ASYNC(oe, 1'b0)
    `ASYNC(range_3v3, 1'b0)
    `ASYNC(oe, 1'b1)
    cycles(3);
    if (range_1v8 !== 1'b0) begin
      failures++;
      $display("%t range_1v8 set before arm", $realtime);
    end
    cycles(5);
    if (range_1v8 !== 1'b1) begin
      failures++;
      $display("%t range_1v8 not set once armed", $realtime);
    end
    @(negedge clk);
    #4;
    range_3v3 = 1'b1;
    #1;
    if (range_1v8 !== 1'b0) begin
      failures++;
      $display("%t range_1v8 waits for a clock edge to fall", $realtime);
    end
    check("range_3v3 between edges");

    // Random traffic with a fixed seed
    begin
      void'($urandom(seed));
      for (int i = 0; i < 3000; i++) begin
        @(posedge clk);
        #2;
        if ($urandom_range(0, 5) == 0) reading_p = $urandom_range(0, 3);
        if ($urandom_range(0, 5) == 0) reading_n = $urandom_range(0, 3);
        if ($urandom_range(0, 5) == 0) reading_v = $urandom_range(0, 3);
        if ($urandom_range(0, 5) == 0) reading_d = $urandom_range(0, 3);
        {p_fast, p_slow} = flags(reading_p);
        {n_fast, n_slow} = flags(reading_n);
        {v_high, v_low}  = flags(reading_v);
        {d_high, d_low}  = flags(reading_d);
        #1;
        if ($urandom_range(0, 15) == 0) range_3v3 = ~range_3v3;
        if ($urandom_range(0, 40) == 0) en = ~en;
        if ($urandom_range(0, 80) == 0) reset = ~reset;
        if ($urandom_range(0, 100) == 0) oe = ~oe;
        if ($urandom_range(0, 150) == 0) pgood = ~pgood;
        if (reset && $urandom_range(0, 3) == 0) reset = 1'b0;
        if (!oe && $urandom_range(0, 3) == 0) oe = 1'b1;
        if (!pgood && $urandom_range(0, 3) == 0) pgood = 1'b1;
        #(SETTLE);
        check("random");
      end
    end

    $display("checks = %0d", checks);
    $display("window readings = %0d", window_readings);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
