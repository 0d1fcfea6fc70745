# Maps slew_encoder to sky130_fd_sc_hd and writes its SPICE subcircuit (yosys -c rtl/synth_encoder.tcl)
yosys -import

# abc can hang under a long TMPDIR
set ::env(TMPDIR) /tmp

set root [file normalize [file join [file dirname [info script]] ..]]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build $root/build/encoder
file mkdir $build

read_slang $root/rtl/slew_encoder.sv --top slew_encoder
hierarchy -check -top slew_encoder
synth -top slew_encoder -flatten

# Enable flip-flops
# The kit has no falling-edge flip-flop with enable and reset, so we use the scan
# mux of sdfrtn as the enable. Its select holds the register while the enable is off.
set dffe_map [open $build/dffe_map.v w]
puts $dffe_map {module \$_DFFE_NN0P_ (input D, C, R, E, output Q);
  sky130_fd_sc_hd__sdfrtn_1 _TECHMAP_REPLACE_ (.CLK_N(C), .D(Q), .SCD(D), .SCE(E), .RESET_B(R), .Q(Q));
endmodule
module \$_DFFE_NN0N_ (input D, C, R, E, output Q);
  sky130_fd_sc_hd__sdfrtn_1 _TECHMAP_REPLACE_ (.CLK_N(C), .D(D), .SCD(Q), .SCE(E), .RESET_B(R), .Q(Q));
endmodule}
close $dffe_map
dfflegalize -cell {$_DFFE_NN0P_} 0 -cell {$_DFFE_NN0N_} 0 -cell {$_DFF_NN0_} 0
techmap -map $build/dffe_map.v
opt -full -purge
read_liberty -lib $liberty
dfflibmap -liberty $liberty

# Gates, mapped for area
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* \
  -script {+strash;&get -n;&dch -f;&nf -a -R 1000;&put;}
opt_clean -purge

# Tie cells, and a driver of its own for every output bit
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean
check -assert

tee -o $build/cells.txt stat
write_verilog -noattr -noexpr $build/slew_encoder.v
write_json $build/slew_encoder.json

exec python3 $root/tools/spice_netlist.py $build/slew_encoder.json $kit/spice/sky130_fd_sc_hd.spice \
  -o $build/slew_encoder.sp --command "yosys -c rtl/synth_encoder.tcl"
