culvert_outbuf idle: detection running with the output idle, then disabled
.include benches/package.sp
.include spice/output_stage.sp
.include spice/culvert_outbuf.sp

Vvdd vdd_board 0 pwl(0 0 20n {vdd})
Vvio vio_board 0 pwl(0 0 20n {vddio_nom*vddio_scale})
Vref vref_src 0 pwl(0 0 20n 1.2)
XPINVDD vdd vdd_board package_supply
XPINVIO vddio vio_board package_supply
XPINVSS vss 0 package_supply
Rref vref_src vref 500

* stimulus buffers on a supply of their own, so their current is not counted
Vlogic logic 0 pwl(0 0 20n {vdd})
Vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vclkgate clk_gate 0 pwl(0 {vdd} 340n {vdd} 340.1n 0)
Vreset reset_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Voe oe_src 0 pwl(0 0 25n 0 25.1n {vdd} 340n {vdd} 340.1n 0)
XGCLK clk_src clk_gate 0 0 logic logic clk sky130_fd_sc_hd__and2_1
XBRST reset_src 0 0 logic logic reset sky130_fd_sc_hd__buf_2
XBOE oe_src 0 0 logic logic oe sky130_fd_sc_hd__buf_2
XBEN 0 0 0 logic logic en sky130_fd_sc_hd__buf_2
XBDOUT 0 0 0 logic logic dout sky130_fd_sc_hd__buf_2

XDUT dout oe clk en reset vref pad pstat0 pstat1 pstat2 nstat0 nstat1 nstat2
+ vstat0 vstat1 vstat2 dstat0 dstat1 dstat2 range_1v8 vdd vddio vss culvert_outbuf

XPINPAD pad load 0 package_signal
Cload load 0 5p

.save i(vvdd) i(vvio) i(vref)
.control
* a 1 ns step limit: the windows are averages over idle stretches, and each edge is
* still resolved by the truncation-error control
tran 1n 520n

* detection running, codes settled (the last step comes at 280 ns), four CLK periods
meas tran ivdd_on avg i(vvdd) from=255n to=335n
meas tran ivio_on avg i(vvio) from=255n to=335n
meas tran iref_on avg i(vref) from=255n to=335n
let bias = -1e6*(ivdd_on+ivio_on+iref_on)
let vref_current = -1e6*iref_on
echo "bias_current_ua = $&bias"
echo "vref_current_ua = $&vref_current"

* disabled, CLK stopped
meas tran ivdd_off avg i(vvdd) from=460n to=520n
meas tran ivio_off avg i(vvio) from=460n to=520n
meas tran iref_off avg i(vref) from=460n to=520n
let leakage = abs(1e6*(ivdd_off+ivio_off+iref_off))
echo "disabled_leakage_ua = $&leakage"
.endc
.end
