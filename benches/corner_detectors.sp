corner_detectors bench: drawn divider and the P and N corner detectors over 12 CLK cycles
.param clk_duty=0.5
.param tper=20e-9
.param thigh={clk_duty*tper}

* supplies from 0 V
Vdd vdd 0 pwl(0 0 20n {vdd})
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

* divider and detectors
Xdiv vref oe tph0 tph1 tpl0 tpl1 tnh0 tnh1 tnl0 tnl1 tvh0 tvh1 tvl0 tvl1 0 threshold_divider
Xp clk ramp arm vref tph0 tph1 tpl0 tpl1 p_fast p_slow vdd 0 p_corner_detector
Xn clk ramp arm vref tnh0 tnh1 tnl0 tnl1 n_fast n_slow vdd 0 n_corner_detector

* wire load estimate
* The taps run from the divider to the detectors at the top level, which is not drawn. Without this
* load the strobe kicks the taps harder than the thresholds were centred for.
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

* time-step grid over each counted decision, the same as in the detector bench
Vstep stepgrid 0 pwl(0 0 0.4n 0 0.9n 0 1.4n 0 1.9n 0 2.4n 0 2.9n 0 3.4n 0 3.9n 0 4.4n 0 40n 0) td=160n r=0
Rstep stepgrid 0 1meg

.control
save vdd vref oe p_fast p_slow n_fast n_slow xp.pramp xn.nramp tph0 tph1 tpl0 tpl1 tnh0 tnh1 tnl0 tnl1
tran 100p 288n 0 1n

* decisions at 80, 120 ... 280 ns; the flags are read before the CLK falling edge that the encoder uses
meas tran vdd_read find v(vdd) at=287n
meas tran pf find v(p_fast) at=287n
meas tran ps find v(p_slow) at=287n
meas tran nf find v(n_fast) at=287n
meas tran ns find v(n_slow) at=287n

* the flags that pick each comparator's tap for the last decision
meas tran pf_last find v(p_fast) at=279n
meas tran ps_last find v(p_slow) at=279n
meas tran nf_last find v(n_fast) at=279n
meas tran ns_last find v(n_slow) at=279n

* ramps and taps at the last decision
meas tran p_ramp find v(xp.pramp) at=280n
meas tran n_ramp find v(xn.nramp) at=280n
meas tran vph_hi find v(tph0) at=280n
meas tran vph_lo find v(tph1) at=280n
meas tran vpl_hi find v(tpl0) at=280n
meas tran vpl_lo find v(tpl1) at=280n
meas tran vnh_hi find v(tnh0) at=280n
meas tran vnh_lo find v(tnh1) at=280n
meas tran vnl_hi find v(tnl0) at=280n
meas tran vnl_lo find v(tnl1) at=280n

* flag levels for the post script, which turns them into codes
echo "vdd = $&vdd_read" > corner_flags.txt
echo "p_fast = $&pf" >> corner_flags.txt
echo "p_slow = $&ps" >> corner_flags.txt
echo "n_fast = $&nf" >> corner_flags.txt
echo "n_slow = $&ns" >> corner_flags.txt

* Margins are ramp against the tap that each flag selected for the last decision, as in the detector bench.
let half = vdd_read / 2
let sel_pf = pf_last gt half
let sel_ps = ps_last gt half
let sel_nf = nf_last gt half
let sel_ns = ns_last gt half
let vph = sel_pf * vph_lo + (1 - sel_pf) * vph_hi
let vpl = sel_ps * vpl_hi + (1 - sel_ps) * vpl_lo
let vnl = sel_nf * vnl_hi + (1 - sel_nf) * vnl_lo
let vnh = sel_ns * vnh_lo + (1 - sel_ns) * vnh_hi
let margin_p_high_mv = abs(p_ramp - vph) * 1000
let margin_p_low_mv = abs(p_ramp - vpl) * 1000
let margin_n_high_mv = abs(n_ramp - vnh) * 1000
let margin_n_low_mv = abs(n_ramp - vnl) * 1000
let p_ramp_mv = p_ramp * 1000
let n_ramp_mv = n_ramp * 1000
let tap_ph_mv = vph * 1000
let tap_pl_mv = vpl * 1000
let tap_nh_mv = vnh * 1000
let tap_nl_mv = vnl * 1000
echo "margin_p_high_mv = $&margin_p_high_mv"
echo "margin_p_low_mv = $&margin_p_low_mv"
echo "margin_n_high_mv = $&margin_n_high_mv"
echo "margin_n_low_mv = $&margin_n_low_mv"
echo "p_ramp_mv = $&p_ramp_mv"
echo "n_ramp_mv = $&n_ramp_mv"
echo "tap_ph_mv = $&tap_ph_mv"
echo "tap_pl_mv = $&tap_pl_mv"
echo "tap_nh_mv = $&tap_nh_mv"
echo "tap_nl_mv = $&tap_nl_mv"
.endc
.end
