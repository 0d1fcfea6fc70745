culvert_outbuf power-up: VDDIO up, VDD held at 0 V, PAD terminated to VDDIO/2
.include benches/package.sp
.include spice/output_stage.sp
.include spice/culvert_outbuf.sp

* VDD stays at 0 V for the whole run
Vvdd vdd_board 0 0
Vvio vio_board 0 pwl(0 0 20n {vddio_nom*vddio_scale})
XPINVDD vdd vdd_board package_supply
XPINVIO vddio vio_board package_supply
XPINVSS vss 0 package_supply
Vref vref_src 0 pwl(0 0 20n 1.2)
Rref vref_src vref 500

* core inputs, unpowered like the core
XBCLK 0 vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
XBRST 0 vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
XBOE 0 vss vss vdd vdd oe sky130_fd_sc_hd__buf_2
XBEN 0 vss vss vdd vdd en sky130_fd_sc_hd__buf_2
XBDOUT 0 vss vss vdd vdd dout sky130_fd_sc_hd__buf_2

XDUT dout oe clk en reset vref pad pstat0 pstat1 pstat2 nstat0 nstat1 nstat2
+ vstat0 vstat1 vstat2 dstat0 dstat1 dstat2 range_1v8 vdd vddio vss culvert_outbuf

* bus held at VDDIO/2 through 50 ohm by another driver
XPINPAD pad board 0 package_signal
Vterm term 0 pwl(0 0 20n {vddio_nom*vddio_scale/2})
Rterm board term 50

.save v(board) v(term) i(vvdd) i(vvio) i(vref)
.control
tran 1n 1u

* currents once the 20 ns ramp and the package ringing have settled
let pad_current = abs(v(board)-v(term))/50
meas tran peak max pad_current from=200n to=1u
let peak_ua = peak*1e6
echo "pad_current_ua = $&peak_ua"
let vddio_current = abs(i(vvio))
let vdd_current = abs(i(vvdd))
let vref_current = abs(i(vref))
meas tran vddio_peak max vddio_current from=600n to=1u
meas tran vdd_peak max vdd_current from=600n to=1u
meas tran vref_peak max vref_current from=600n to=1u
let vddio_ua = vddio_peak*1e6
let vdd_ua = vdd_peak*1e6
let vref_ua = vref_peak*1e6
echo "vddio_current_ua = $&vddio_ua"
echo "vdd_rail_current_ua = $&vdd_ua"
echo "vref_current_ua = $&vref_ua"
.endc
.end
