// The slew encoder turns the corner detectors' flags into the thermometer codes
// that enable the driver legs. Each group (P, N and V) holds a code from 0 (fast, or
// VDDIO high) to 2 (slow, or VDDIO low), reads its flags at every other CLK falling
// edge, and moves the code one step toward the reading only after four successive
// readings lie on the same side of it. RESET, OE and power-good put every code back
// to typical, and OE, EN and RESET override the outputs in that order.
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
  output logic       ramp,
  output logic [2:0] pstat,
  output logic [2:0] nstat,
  output logic [2:0] vstat,
  output logic       range_1v8
);

  localparam int GROUPS = 3;

  // Clear and override terms

  logic active;
  logic clear;

  assign active = oe & pgood;
  assign clear  = reset | ~active;

  // Ramp and range qualification
  logic range_low_once;

  always_ff @(negedge clk or negedge active) begin
    if (!active) begin
      ramp           <= 1'b0;
      range_low_once <= 1'b0;
      range_1v8      <= 1'b0;
    end else begin
      ramp           <= ~ramp;
      range_low_once <= ~range_3v3;
      range_1v8      <= ~range_3v3 & range_low_once;
    end
  end

  // Flags, P in bit 0, N in bit 1, V in bit 2
  logic [GROUPS-1:0] flag_fast;
  logic [GROUPS-1:0] flag_slow;
  assign flag_fast = {v_high, n_fast, p_fast};
  assign flag_slow = {v_low, n_slow, p_slow};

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
  // of a typical code starts a new run.
  logic [GROUPS-1:0] decided;
  logic [GROUPS-1:0] toward;
  logic [GROUPS-1:0] on_side;
  logic [GROUPS-1:0] advance;
  logic [GROUPS-1:0] turn;
  logic [GROUPS-1:0] step;

  assign decided = flag_fast ^ flag_slow;
  assign toward  = (fast_side & flag_fast) | (~fast_side & flag_slow);
  assign on_side = decided & toward;
  assign advance = extreme ^ on_side;
  assign turn    = {GROUPS{~ramp}} & ~extreme & decided & ~toward;
  assign step    = {GROUPS{~ramp}} & advance & count_second & ~count_first;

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
      if (!ramp) begin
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

endmodule
