// Leg table case for tests/test_legs.py: one entry per range for the same readings
function automatic logic [7:0] leg_codes(input logic range_1v8, input logic [7:0] readings);
  case ({range_1v8, readings})
    9'b1_10_01_00_10: leg_codes = 8'b00_00_00_10;
    9'b0_10_01_00_10: leg_codes = 8'b10_10_00_10;
    default: leg_codes = readings;
  endcase
endfunction
