detector bench: divider, P and N corner detectors and the VDDIO and VDD level detectors over 12 CLK cycles
.param clk_duty=0.5
.param tper=20e-9
.param thigh={clk_duty*tper}
.param vddio_from=1

* supplies from 0 V
Vdd vdd 0 pwl(0 0 20n {vdd})
* VDDIO can start off nominal (vddio_from) and reach it between the second and third decision,
* so that a flag set early must clear again
Vio vddio 0 pwl(0 0 20n {vddio_nom*vddio_scale*vddio_from} 130n {vddio_nom*vddio_scale*vddio_from}
+ 170n {vddio_nom*vddio_scale})
Vrefs vrefs 0 pwl(0 0 20n 1.2)
Rref vrefs vref 500

* logic inputs through real cells; CLK rises at 40 ns + k * 20 ns, RAMP follows each falling edge by 0.3 ns
Vclk clks 0 pwl(0 0 40n 0 40.1n {vdd} {40n+thigh} {vdd} {40.1n+thigh} 0 60n 0 60.1n {vdd} {60n+thigh} {vdd} {60.1n+thigh} 0
+ 80n 0 80.1n {vdd} {80n+thigh} {vdd} {80.1n+thigh} 0 100n 0 100.1n {vdd} {100n+thigh} {vdd} {100.1n+thigh} 0
+ 120n 0 120.1n {vdd} {120n+thigh} {vdd} {120.1n+thigh} 0 140n 0 140.1n {vdd} {140n+thigh} {vdd} {140.1n+thigh} 0
+ 160n 0 160.1n {vdd} {160n+thigh} {vdd} {160.1n+thigh} 0 180n 0 180.1n {vdd} {180n+thigh} {vdd} {180.1n+thigh} 0
+ 200n 0 200.1n {vdd} {200n+thigh} {vdd} {200.1n+thigh} 0 220n 0 220.1n {vdd} {220n+thigh} {vdd} {220.1n+thigh} 0
+ 240n 0 240.1n {vdd} {240n+thigh} {vdd} {240.1n+thigh} 0 260n 0 260.1n {vdd} {260n+thigh} {vdd} {260.1n+thigh} 0
+ 280n 0 280.1n {vdd} {280n+thigh} {vdd} {280.1n+thigh} 0)
Vramp ramps 0 pwl(0 0 {40.3n+thigh} 0 {40.4n+thigh} {vdd} {60.3n+thigh} {vdd} {60.4n+thigh} 0
+ {80.3n+thigh} 0 {80.4n+thigh} {vdd} {100.3n+thigh} {vdd} {100.4n+thigh} 0
+ {120.3n+thigh} 0 {120.4n+thigh} {vdd} {140.3n+thigh} {vdd} {140.4n+thigh} 0
+ {160.3n+thigh} 0 {160.4n+thigh} {vdd} {180.3n+thigh} {vdd} {180.4n+thigh} 0
+ {200.3n+thigh} 0 {200.4n+thigh} {vdd} {220.3n+thigh} {vdd} {220.4n+thigh} 0
+ {240.3n+thigh} 0 {240.4n+thigh} {vdd} {260.3n+thigh} {vdd} {260.4n+thigh} 0)
Voe oes 0 pwl(0 0 25n 0 25.1n {vdd})
* ARM rises after the fifth CLK falling edge after OE, so the decisions at 80 and 120 ns are held off
Varm arms 0 pwl(0 0 {40.3n+thigh+80n} 0 {40.4n+thigh+80n} {vdd})
Xbclk clks 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xbramp ramps 0 0 vdd vdd ramp sky130_fd_sc_hd__buf_2
Xboe oes 0 0 vdd vdd oe sky130_fd_sc_hd__buf_2
Xbarm arms 0 0 vdd vdd arm sky130_fd_sc_hd__buf_2

* detectors
Xdiv vref oe tph0 tph1 tpl0 tpl1 tnh0 tnh1 tnl0 tnl1 tvh0 tvh1 tvl0 tvl1 0 threshold_divider
Xp clk ramp arm vref tph0 tph1 tpl0 tpl1 p_fast p_slow vdd 0 p_corner_detector
Xn clk ramp arm vref tnh0 tnh1 tnl0 tnl1 n_fast n_slow vdd 0 n_corner_detector
Xpg pg_io pg_core vdd vddio 0 vddio_power_good
Xrange clk ramp oe vref pg_io range_3v3 vdd vddio 0 vddio_range_detector
Xvlevel clk ramp oe arm range_3v3 pg_io tvh0 tvh1 tvl0 tvl1 v_high v_low vdd vddio 0 vddio_level_detector
Xdlevel clk ramp oe arm 0 vdd tvh0 tvh1 tvl0 tvl1 d_high d_low vdd vdd 0 vddio_level_detector

* wire load estimate, divider taps to the comparators
Cwtph0 tph0 0 30f
Cwtph1 tph1 0 30f
Cwtpl0 tpl0 0 30f
Cwtpl1 tpl1 0 30f
Cwtnh0 tnh0 0 30f
Cwtnh1 tnh1 0 30f
Cwtnl0 tnl0 0 30f
Cwtnl1 tnl1 0 30f
Cwtvh0 tvh0 0 30f
Cwtvh1 tvh1 0 30f
Cwtvl0 tvl0 0 30f
Cwtvl1 tvl1 0 30f

* time-step grid
* Every corner of Vstep is a breakpoint, after which ngspice restarts with a short step. The corners
* sit every 0.5 ns from 0.4 to 4.4 ns after each counted CLK rise (160 ns on), where the comparators
* strobe and resolve. With the 1 ns step limit alone, ngspice took the latches through regeneration
* in steps of 0.22 ns, and at sf some V and D readings went against their inputs. A 0.2 ns limit over
* the whole run also cures it, at about 30% more CPU against 3% for the grid.
Vstep stepgrid 0 pwl(0 0 0.4n 0 0.9n 0 1.4n 0 1.9n 0 2.4n 0 2.9n 0 3.4n 0 3.9n 0 4.4n 0 40n 0) td=160n r=0
Rstep stepgrid 0 1meg

.control
save vdd vref oe range_3v3 p_fast p_slow n_fast n_slow v_high v_low d_high d_low xp.pramp xn.nramp xvlevel.tap xdlevel.tap xrange.tap
+ tph0 tph1 tpl0 tpl1 tnh0 tnh1 tnl0 tnl1 tvh0 tvh1 tvl0 tvl1 i(vrefs)
tran 100p 288n 0 1n

* decisions at 80, 120 ... 280 ns; the flags are read before the CLK falling edge that the encoder uses
meas tran vdd_read find v(vdd) at=287n
meas tran pf find v(p_fast) at=287n
meas tran ps find v(p_slow) at=287n
meas tran nf find v(n_fast) at=287n
meas tran ns find v(n_slow) at=287n
meas tran vh find v(v_high) at=287n
meas tran vl find v(v_low) at=287n
meas tran dh find v(d_high) at=287n
meas tran dl find v(d_low) at=287n
meas tran range_read find v(range_3v3) at=287n

* the flags that pick each comparator's tap for the last decision
meas tran pf_last find v(p_fast) at=279n
meas tran ps_last find v(p_slow) at=279n
meas tran nf_last find v(n_fast) at=279n
meas tran ns_last find v(n_slow) at=279n
meas tran vh_last find v(v_high) at=279n
meas tran vl_last find v(v_low) at=279n
meas tran dh_last find v(d_high) at=279n
meas tran dl_last find v(d_low) at=279n

* the range comparator's input, a 1.8 V gate, over the whole run
meas tran range_tap_max max v(xrange.tap) from=20n to=288n

* ramps, taps and VREF at the decisions, the V tap from the first counted one
meas tran p_ramp find v(xp.pramp) at=280n
meas tran n_ramp find v(xn.nramp) at=280n
meas tran v_tap_last find v(xvlevel.tap) at=280n
meas tran v_tap_first find v(xvlevel.tap) at=160n
meas tran d_tap_last find v(xdlevel.tap) at=280n
meas tran vph_hi find v(tph0) at=280n
meas tran vph_lo find v(tph1) at=280n
meas tran vpl_hi find v(tpl0) at=280n
meas tran vpl_lo find v(tpl1) at=280n
meas tran vnh_hi find v(tnh0) at=280n
meas tran vnh_lo find v(tnh1) at=280n
meas tran vnl_hi find v(tnl0) at=280n
meas tran vnl_lo find v(tnl1) at=280n
meas tran vvh_hi find v(tvh0) at=280n
meas tran vvh_lo find v(tvh1) at=280n
meas tran vvl_hi find v(tvl0) at=280n
meas tran vvl_lo find v(tvl1) at=280n
meas tran vref_d1 find v(vref) at=80n
meas tran vref_d2 find v(vref) at=120n
meas tran vref_d3 find v(vref) at=160n
meas tran vref_d4 find v(vref) at=200n
meas tran vref_d5 find v(vref) at=240n
meas tran vref_d6 find v(vref) at=280n
meas tran vph_d1 find v(tph0) at=80n
meas tran vph_d2 find v(tph0) at=120n
meas tran vph_d3 find v(tph0) at=160n
meas tran vph_d4 find v(tph0) at=200n
meas tran vph_d5 find v(tph0) at=240n
meas tran vph_d6 find v(tph0) at=280n
meas tran iref_avg avg i(vrefs) from=40n to=280n

* flag levels and the range for the post script and the model, which turn them into codes
echo "vdd = $&vdd_read" > detector_flags.txt
echo "p_fast = $&pf" >> detector_flags.txt
echo "p_slow = $&ps" >> detector_flags.txt
echo "n_fast = $&nf" >> detector_flags.txt
echo "n_slow = $&ns" >> detector_flags.txt
echo "v_high = $&vh" >> detector_flags.txt
echo "v_low = $&vl" >> detector_flags.txt
echo "d_high = $&dh" >> detector_flags.txt
echo "d_low = $&dl" >> detector_flags.txt
echo "range_3v3 = $&range_read" >> detector_flags.txt

* Each comparator takes its outer tap while its flag is set, so the margin is read against
* the tap that its flag selected for the last decision. The margins are ramp against tap: the
* strobe kicks each tap harder than its ramp, so the P and N comparators read their ramps up to
* 37 mV above the tap, and the P and N taps sit above the wanted thresholds by the tt amount.
let half = vdd_read / 2
let sel_pf = pf_last gt half
let sel_ps = ps_last gt half
let sel_nf = nf_last gt half
let sel_ns = ns_last gt half
let sel_vh = vh_last gt half
let sel_vl = vl_last gt half
let sel_dh = dh_last gt half
let sel_dl = dl_last gt half
let vph = sel_pf * vph_lo + (1 - sel_pf) * vph_hi
let vpl = sel_ps * vpl_hi + (1 - sel_ps) * vpl_lo
let vnl = sel_nf * vnl_hi + (1 - sel_nf) * vnl_lo
let vnh = sel_ns * vnh_lo + (1 - sel_ns) * vnh_hi
let vvh = sel_vh * vvh_lo + (1 - sel_vh) * vvh_hi
let vvl = sel_vl * vvl_hi + (1 - sel_vl) * vvl_lo
let vdh = sel_dh * vvh_lo + (1 - sel_dh) * vvh_hi
let vdl = sel_dl * vvl_hi + (1 - sel_dl) * vvl_lo
let margin_p_high_mv = abs(p_ramp - vph) * 1000
let margin_p_low_mv = abs(p_ramp - vpl) * 1000
let margin_n_high_mv = abs(n_ramp - vnh) * 1000
let margin_n_low_mv = abs(n_ramp - vnl) * 1000
let margin_v_high_mv = abs(v_tap_last - vvh) * 1000
let margin_v_low_mv = abs(v_tap_last - vvl) * 1000
let margin_d_high_mv = abs(d_tap_last - vdh) * 1000
let margin_d_low_mv = abs(d_tap_last - vdl) * 1000
let p_above_high = p_ramp gt vph
let p_above_low = p_ramp gt vpl
let n_above_high = n_ramp gt vnh
let n_above_low = n_ramp gt vnl
let v_above_high = v_tap_last gt vvh
let v_above_low = v_tap_last gt vvl
let d_above_high = d_tap_last gt vdh
let d_above_low = d_tap_last gt vdl
let p_ramp_mv = p_ramp * 1000
let n_ramp_mv = n_ramp * 1000
let v_tap_mv = v_tap_last * 1000
let d_tap_mv = d_tap_last * 1000
echo "margin_p_high_mv = $&margin_p_high_mv"
echo "margin_p_low_mv = $&margin_p_low_mv"
echo "margin_n_high_mv = $&margin_n_high_mv"
echo "margin_n_low_mv = $&margin_n_low_mv"
echo "margin_v_high_mv = $&margin_v_high_mv"
echo "margin_v_low_mv = $&margin_v_low_mv"
echo "margin_d_high_mv = $&margin_d_high_mv"
echo "margin_d_low_mv = $&margin_d_low_mv"
echo "p_above_high = $&p_above_high"
echo "p_above_low = $&p_above_low"
echo "n_above_high = $&n_above_high"
echo "n_above_low = $&n_above_low"
echo "v_above_high = $&v_above_high"
echo "v_above_low = $&v_above_low"
echo "d_above_high = $&d_above_high"
echo "d_above_low = $&d_above_low"
echo "p_ramp_mv = $&p_ramp_mv"
echo "n_ramp_mv = $&n_ramp_mv"
echo "v_tap_mv = $&v_tap_mv"
echo "d_tap_mv = $&d_tap_mv"

* V tap settling, VREF current
let v_tap_error_pct = abs(v_tap_first - v_tap_last) / v_tap_last * 100
echo "v_tap_error_pct = $&v_tap_error_pct"
let vref_current_ua = abs(iref_avg) * 1e6
echo "vref_current_ua = $&vref_current_ua"
.endc
.end
