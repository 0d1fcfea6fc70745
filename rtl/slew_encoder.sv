// The slew encoder turns the detectors' flags into the thermometer codes that enable
// the driver legs. Each group (P, N, V and D) holds a code from 0 (fast, or supply high)
// to 2 (slow, or supply low), reads its flags at every other CLK falling edge, and moves
// the code one step toward the reading only after four successive readings lie on the
// same side of it. ARM holds the detectors' strobes off for the first two readings after
// OE rises, while their threshold taps settle. RESET, OE and power-good put every code
// back to typical, and OE, EN and RESET override the outputs in that order.
module slew_encoder (
  input  logic       clk,
  input  logic       reset,
  input  logic       en,
  input  logic       oe,
  input  logic       pgood,
  input  logic       range_3v3,
  input  logic       p_fast,
  input  logic       p_slow,
  input  logic       n_fast,
  input  logic       n_slow,
  input  logic       v_high,
  input  logic       v_low,
  input  logic       d_high,
  input  logic       d_low,
  output logic       ramp,
  output logic       arm,
  output logic [2:0] pstat,
  output logic [2:0] nstat,
  output logic [2:0] vstat,
  output logic [2:0] dstat,
  output logic       range_1v8
);

  localparam int GROUPS = 4;

  // Clear and override terms

  logic active;
  logic clear;

  assign active = oe & pgood;
  assign clear  = reset | ~active;

  // Ramp, hold-off and range qualification
  // held records the first two ramp periods, and arm rises at the falling edge after
  // the second of them has been read.
  logic [1:0] held;
  logic       range_low_once;
  logic       range_qualified;

  always_ff @(negedge clk or negedge active) begin
    if (!active) begin
      ramp            <= 1'b0;
      held            <= '0;
      arm             <= 1'b0;
      range_low_once  <= 1'b0;
      range_qualified <= 1'b0;
    end else begin
      ramp            <= ~ramp;
      held            <= held | {held[0] & ramp, ramp};
      arm             <= arm | (held[1] & ~ramp);
      range_low_once  <= arm & ~range_3v3;
      range_qualified <= arm & ~range_3v3 & range_low_once;
    end
  end

  // The 1.8 V parts stop at once, unclocked, when VDDIO rises through the range trip,
  // because at 3.3 V they would fight their own gate pull-ups.
  assign range_1v8 = range_qualified & ~range_3v3;

  // Flags, P in bit 0, N in bit 1, V in bit 2, D in bit 3
  logic [GROUPS-1:0] flag_fast;
  logic [GROUPS-1:0] flag_slow;
  assign flag_fast = {d_high, v_high, n_fast, p_fast};
  assign flag_slow = {d_low, v_low, n_slow, p_slow};

  // Group state
  // A code is held as extreme (code 0 or 2) and fast_side (which of the two), so
  // every register clears to typical. While the code is typical, fast_side also
  // gives the side of the present run. The count runs 00, 01, 11, 10 and steps on
  // the fourth agreeing reading.
  logic [GROUPS-1:0] extreme;
  logic [GROUPS-1:0] fast_side;
  logic [GROUPS-1:0] count_first;
  logic [GROUPS-1:0] count_second;

  // Reading against the code
  // A reading on the side that fast_side names advances a typical code, and any other
  // reading advances an extreme code back toward typical. A reading on the far side
  // of a typical code starts a new run. Only armed readings count.
  logic              read;
  logic [GROUPS-1:0] decided;
  logic [GROUPS-1:0] toward;
  logic [GROUPS-1:0] on_side;
  logic [GROUPS-1:0] advance;
  logic [GROUPS-1:0] turn;
  logic [GROUPS-1:0] step;

  assign read    = ~ramp & arm;
  assign decided = flag_fast ^ flag_slow;
  assign toward  = (fast_side & flag_fast) | (~fast_side & flag_slow);
  assign on_side = decided & toward;
  assign advance = extreme ^ on_side;
  assign turn    = {GROUPS{read}} & ~extreme & decided & ~toward;
  assign step    = {GROUPS{read}} & advance & count_second & ~count_first;

  always_ff @(negedge clk or posedge clear) begin
    if (clear) begin
      extreme      <= '0;
      fast_side    <= '0;
      count_first  <= '0;
      count_second <= '0;
    end else begin
      for (int g = 0; g < GROUPS; g++) begin
        if (turn[g]) fast_side[g] <= flag_fast[g];
        if (step[g]) extreme[g] <= on_side[g];
      end
      if (read) begin
        count_first  <= (advance & ~count_second) | turn;
        count_second <= advance & count_first;
      end
    end
  end

  // Output overrides
  logic [GROUPS-1:0] stat_mid;
  logic [GROUPS-1:0] stat_top;
  assign stat_mid = ~(~{GROUPS{active}} | ({GROUPS{~en}} & extreme & fast_side));
  assign stat_top = ~(~{GROUPS{active}} | ({GROUPS{~en}} & ~(extreme & ~fast_side)));

  assign pstat = {stat_top[0], stat_mid[0], active};
  assign nstat = {stat_top[1], stat_mid[1], active};
  assign vstat = {stat_top[2], stat_mid[2], active};
  assign dstat = {stat_top[3], stat_mid[3], active};

endmodule
