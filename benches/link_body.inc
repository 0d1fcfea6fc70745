* Body of the link benches: buffer, package, load, supplies with ripple, PRBS7 from 360 ns
.include benches/package.sp
.include benches/link_pattern.inc
.include spice/output_stage.sp
.include spice/culvert_outbuf.sp

* board supplies, from 0 V, through their pins
* ripple_mv of 10 MHz ripple rides on VDDIO from the first data bit on
Vvdd vdd_board 0 pwl(0 0 20n {vdd})
Vvio vio_src 0 pwl(0 0 20n {vddio_nom*vddio_scale})
Vripple vio_board vio_src sin(0 {ripple_mv/2000} 10meg 360n)
XPINVDD vdd vdd_board package_supply
XPINVIO vddio vio_board package_supply
XPINVSS vss 0 package_supply

* reference, 1.2 V through 500 ohm
Vref vref_src 0 pwl(0 0 20n 1.2)
Rref vref_src vref 500

* logic inputs through core buffers
Vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vreset reset_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Voe oe_src 0 pwl(0 0 25n 0 25.1n {vdd})
Ven en_src 0 0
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

.csparam data_bits={bits}
.csparam step_max={max_step_ns*1e-9}

.save v(load) v(dout) v(vio_board) v(reset) v(pstat0) v(pstat1) v(pstat2)
+ v(nstat0) v(nstat1) v(nstat2) v(vstat0) v(vstat1) v(vstat2) v(dstat0) v(dstat1) v(dstat2) v(range_1v8)

.control
set wr_singlescale
set wr_vecnames
let stop = 1e-9*(360 + 5*data_bits + 20)
tran 0.1n $&stop 0 $&step_max
echo "$&data_bits" > link_bits.txt
wrdata link_wave.txt v(load) v(dout) v(vio_board) v(reset) v(pstat0) v(pstat1) v(pstat2) v(nstat0) v(nstat1) v(nstat2) v(vstat0) v(vstat1) v(vstat2) v(dstat0) v(dstat1) v(dstat2) v(range_1v8)
.endc
