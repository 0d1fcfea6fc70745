culvert_outbuf VDDIO ramp: VDD up, OE high, CLK running, VDDIO through the 1.8 V range to 3.63 V
.include benches/package.sp
.include spice/output_stage.sp
.include spice/culvert_outbuf.sp

* VDDIO dwells in the 1.8 V range until RANGE_1V8 qualifies, then rises through the
* range trip at 2 V/us (2.4 to 2.8 V) and on to 3.63 V
Vvdd vdd_board 0 pwl(0 0 20n {vdd})
Vvio vio_board 0 pwl(0 0 50n 1.8 250n 1.8 300n 2.4 500n 2.8 570n 3.63)
XPINVDD vdd vdd_board package_supply
XPINVIO vddio vio_board package_supply
XPINVSS vss 0 package_supply
Vref vref_src 0 pwl(0 0 20n 1.2)
Rref vref_src vref 500

* logic inputs through core buffers
* DOUT parks PAD high, where a 1.8 V part left on at 3.3 V would fight its own gate pull-up
Vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vreset reset_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Voe oe_src 0 pwl(0 0 25n 0 25.1n {vdd})
Vdout dout_src 0 pwl(0 0 60n 0 60.1n {vdd})
XBCLK clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
XBRST reset_src vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
XBOE oe_src vss vss vdd vdd oe sky130_fd_sc_hd__buf_2
XBEN 0 vss vss vdd vdd en sky130_fd_sc_hd__buf_2
XBDOUT dout_src vss vss vdd vdd dout sky130_fd_sc_hd__buf_2

XDUT dout oe clk en reset vref pad pstat0 pstat1 pstat2 nstat0 nstat1 nstat2
+ vstat0 vstat1 vstat2 dstat0 dstat1 dstat2 range_1v8 vdd vddio vss culvert_outbuf

XPINPAD pad load 0 package_signal
Cload load 0 5p

.save v(vdd) v(vddio) v(range_1v8) v(load) i(vvio)
.control
tran 0.2n 700n 0 1n

meas tran vdd_level avg v(vdd) from=200n to=250n
let half = vdd_level/2
meas tran qualified_v max v(range_1v8) from=150n to=300n
let qualified = qualified_v gt half
echo "range_1v8_qualified = $&qualified"
meas tran t_fall when v(range_1v8)=$&half fall=1 from=250n
meas tran vddio_at_fall find v(vddio) at=t_fall
echo "range_fall_vddio_v = $&vddio_at_fall"

* PAD parked high at VDDIO 3.63 V, the 1.8 V parts off
meas tran ivio_parked avg i(vvio) from=620n to=700n
let parked_ua = -ivio_parked*1e6
echo "parked_vddio_current_ua = $&parked_ua"
meas tran load_final avg v(load) from=620n to=700n
echo "load_final_v = $&load_final"
.endc
.end
