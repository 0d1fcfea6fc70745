* Fixture of the link benches: buffer, package, load, reference and input buffers.
* The deck gives the board supplies (vdd_board, vio_board) and the sources clk_src,
* reset_src, oe_src, en_src and dout_src.
.include benches/package.sp
.include spice/output_stage.sp
.include spice/culvert_outbuf.sp

* supply pins
XPINVDD vdd vdd_board package_supply
XPINVIO vddio vio_board package_supply
XPINVSS vss 0 package_supply

* reference, 1.2 V through 500 ohm
Vref vref_src 0 pwl(0 0 20n 1.2)
Rref vref_src vref 500

* logic inputs through core buffers
XBCLK clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
XBRST reset_src vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
XBOE oe_src vss vss vdd vdd oe sky130_fd_sc_hd__buf_2
XBEN en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2
XBDOUT dout_src vss vss vdd vdd dout sky130_fd_sc_hd__buf_2

* buffer under test
XDUT dout oe clk en reset vref pad pstat0 pstat1 pstat2 nstat0 nstat1 nstat2
+ vstat0 vstat1 vstat2 dstat0 dstat1 dstat2 range_1v8 vdd vddio vss culvert_outbuf

* pin and load
XPINPAD pad load 0 package_signal
Cload load 0 5p
