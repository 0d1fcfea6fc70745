// The slew encoder turns the detectors' flags into the thermometer codes that enable
// the driver legs. Each group (P, N, V and D) holds a code from 0 (fast, or supply high)
// to 2 (slow, or supply low), reads its flags at every other CLK falling edge once ARM has
// held off the first two readings after OE rises, and moves the code one step toward the
// reading only after four successive readings lie on the same side of it. The leg table
// then maps the four held codes and the range to the codes that reach the legs. OE low keeps
// the codes and the range qualification (RESET or power-good clears the codes, power-good
// alone the range), and after OE rises every output reads 000 until the second armed
// reading, each of the two readings stepping a kept code toward it at once. After that
// EN, then RESET, override the outputs.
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

  // Clear terms
  // active clears the ramp, the hold-off and ready, so the detectors start again at every
  // rise of OE. RESET and power-good clear the codes, and power-good alone the range.
  logic active;
  logic clear;

  assign active = oe & pgood;
  assign clear  = reset | ~pgood;

  // Ramp, hold-off and ready
  // period counts ramp periods in a twisted-ring code, 00, 01, 11, 10. arm rises at the
  // fifth CLK falling edge after active rises, once two ramp periods have been read, so
  // the readings come at the seventh and ninth edges. ready rises at the ninth, the
  // first edge with arm high and period back at 00, and turns the outputs on.
  logic [1:0] period;
  logic       ready;

  always_ff @(negedge clk or negedge active) begin
    if (!active) begin
      ramp   <= 1'b0;
      period <= '0;
      arm    <= 1'b0;
      ready  <= 1'b0;
    end else begin
      ramp  <= ~ramp;
      if (ramp) period <= {period[0], ~period[1]};
      arm   <= arm | (period[1] & ~ramp);
      ready <= ready | (arm & ~period[1] & ~ramp);
    end
  end

  // Range qualification
  // The 1.8 V range qualifies once two successive armed edges have read it, and holds
  // while arm is low, so it outlasts OE low.
  logic range_low_once;
  logic range_qualified;

  always_ff @(negedge clk or negedge pgood) begin
    if (!pgood) begin
      range_low_once  <= 1'b0;
      range_qualified <= 1'b0;
    end else if (arm) begin
      range_low_once  <= ~range_3v3;
      range_qualified <= ~range_3v3 & range_low_once;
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
  // the fourth agreeing reading. kept says that the codes have been read with the
  // outputs on since RESET or power-good last cleared them.
  logic [GROUPS-1:0] extreme;
  logic [GROUPS-1:0] fast_side;
  logic [GROUPS-1:0] count_first;
  logic [GROUPS-1:0] count_second;
  logic              kept;

  // Reading against the code
  // A reading on the side that fast_side names advances a typical code, and any other
  // reading advances an extreme code back toward typical. A reading on the far side
  // of a typical code starts a new run. Only armed readings count.
  // While kept is set and ready is not, every edge that is not a reading sets the count
  // to 10, one reading short of a step, and any decided reading advances a typical code,
  // so each reading steps a code at once and clears the count.
  logic              read;
  logic              confirm;
  logic [GROUPS-1:0] decided;
  logic [GROUPS-1:0] toward;
  logic [GROUPS-1:0] on_side;
  logic [GROUPS-1:0] advance;
  logic [GROUPS-1:0] turn;
  logic [GROUPS-1:0] step;

  assign read    = ~ramp & arm;
  assign confirm = kept & ~ready;
  assign decided = flag_fast ^ flag_slow;
  assign toward  = ~(fast_side ^ flag_fast) | ({GROUPS{confirm}} & ~extreme);
  assign on_side = decided & toward;
  assign advance = extreme ^ on_side;
  assign turn    = ~extreme & decided & ~toward;
  assign step    = advance & count_second & ~count_first;

  always_ff @(negedge clk or posedge clear) begin
    if (clear) begin
      extreme      <= '0;
      fast_side    <= '0;
      count_first  <= '0;
      count_second <= '0;
      kept         <= 1'b0;
    end else if (read) begin
      for (int g = 0; g < GROUPS; g++) begin
        if (~extreme[g] & decided[g]) fast_side[g] <= flag_fast[g];
        if (step[g]) extreme[g] <= on_side[g];
      end
      count_first  <= (advance & ~count_second) | turn;
      count_second <= advance & count_first;
      kept         <= kept | ready;
    end else if (confirm) begin
      count_first  <= '0;
      count_second <= '1;
    end
  end

  // Leg table
  // The codes that drive the legs come from all four readings at once, because the P
  // reading drifts with temperature and the supplies move the two edges apart.
  `include "leg_table.svh"

  logic [2*GROUPS-1:0] readings;
  logic [2*GROUPS-1:0] codes;

  always_comb begin
    for (int g = 0; g < GROUPS; g++)
      readings[2*(GROUPS-1-g) +: 2] = extreme[g] ? (fast_side[g] ? 2'd0 : 2'd2) : 2'd1;
  end
  assign codes = leg_codes(range_1v8, readings);

  // Output overrides
  // ready holds every output at 000 while OE or power-good is low and until the second
  // reading after they rise.
  logic [GROUPS-1:0] stat_mid;
  logic [GROUPS-1:0] stat_top;

  always_comb begin
    for (int g = 0; g < GROUPS; g++) begin
      stat_mid[g] = ready & (en | (codes[2*(GROUPS-1-g) +: 2] != 2'd0));
      stat_top[g] = ready & (en | (codes[2*(GROUPS-1-g) +: 2] == 2'd2));
    end
  end

  assign pstat = {stat_top[0], stat_mid[0], ready};
  assign nstat = {stat_top[1], stat_mid[1], ready};
  assign vstat = {stat_top[2], stat_mid[2], ready};
  assign dstat = {stat_top[3], stat_mid[3], ready};

endmodule
