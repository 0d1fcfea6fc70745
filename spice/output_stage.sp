* Output stage: requests, predrivers, segmented driver and pad protection
.subckt output_stage DOUT PSTAT0 PSTAT1 PSTAT2 NSTAT0 NSTAT1 NSTAT2 VSTAT0 VSTAT1 VSTAT2
+ DSTAT0 DSTAT1 DSTAT2 RANGE_1V8 PAD PG_CORE PG_IO VDD VDDIO VSS

* power good
XPG PG_IO PG_CORE VDD VDDIO VSS vddio_power_good
XMPGP PG_IOB PG_IO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPGN PG_IOB PG_IO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* data
* 24/12 um: D drives the four request gates and the delay chain, about 150 um of gate
XDI1P DOUT_N DOUT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XDI1N DOUT_N DOUT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XDI2P D DOUT_N VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=4.35 as=4.35 pd=16.45 ps=16.45
XDI2N D DOUT_N VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=2.61 as=2.61 pd=9.87 ps=9.87

* break-before-make copy
* Each side turns on only once D and DD agree, so the side that turns off always acts
* one DD delay before the side that turns on. The delay is a chain of inverters whose
* stages come in like pairs, so that DD lags D by the same time on both edges.
* two slow 0.84/0.42 um stages at L = 0.5 um set most of the 0.45 ns, the last drives like D
XDD1P DD1 D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XDD1N DD1 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XDD2P DD2 DD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XDD2N DD2 DD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XDD3P DD_N DD2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XDD3N DD_N DD2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XDD4P DD DD_N VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=4.35 as=4.35 pd=16.45 ps=16.45
XDD4N DD DD_N VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=2.61 as=2.61 pd=9.87 ps=9.87
* wire load estimate
CwD D VSS 30f
* wire load estimate
CwDD DD VSS 30f

* range
* static, so minimum devices
XRI1P R18_N RANGE_1V8 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XRI1N R18_N RANGE_1V8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XRI2P R18 R18_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XRI2N R18 R18_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* 1.8 V requests
* UP18B = nand(D, DD, R18) and DN18 = nor(D, DD, R18_N). Each path then alternates N and P
* edges up to the pad (NPNP rising, PNPN falling), so a skewed corner moves both alike.
* 16/6 um nand and 30/3 um nor: each request drives six predrivers, 30 to 60 um of gate
XU18N1 U18M1 R18 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=11.45 ps=11.45
XU18N2 U18M2 D U18M1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=11.45 ps=11.45
XU18N3 UP18B_R DD U18M2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=11.45 ps=11.45
XU18P1 UP18B_R R18 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=5.37 ps=5.37
XU18P2 UP18B_R D VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=5.37 ps=5.37
XU18P3 UP18B_R DD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=5.37 ps=5.37
XD18P1 D18M1 R18_N VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=19.53 ps=19.53
XD18P2 D18M2 D D18M1 VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=19.53 ps=19.53
XD18P3 DN18 DD D18M2 VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=19.53 ps=19.53
XD18N1 DN18 R18_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XD18N2 DN18 D VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XD18N3 DN18 DD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
* The pull-up request goes through 1.86 kohm of poly (0.35/0.9 um with its contacts, at tt).
* A gate delay would grow toward ss_hot_low, but this one grows toward ff_cold_high (res and
* cap high), where the rise otherwise leads the fall, so it centres rise against fall at both
* ends. At 1.66 kohm (0.7 um) the fall trailed the rise by 51 ps at ss_hot_low and led it by
* 7 ps at ff_cold_high (link bench, extracted detectors), so 0.2 um was added.
XRUP18 UP18B_R UP18B VSS sky130_fd_pr__res_high_po_0p35 l=0.9
* wire load estimate
CwUP18B UP18B VSS 40f
* wire load estimate
CwDN18 DN18 VSS 40f

* 3.3 V requests, UP33 = nor(DOUT_N, DD_N, R18) and DN33 = nor(D, DD, R18)
* UP33 takes the inverted copies, one inverter ahead of D and DD, so that both requests
* come from the same kind of nor gate. 8/1.3 um: six predriver inputs of 2.3 um each.
XU33P1 U33M1 R18 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XU33P2 U33M2 DOUT_N U33M1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XU33P3 UP33_R DD_N U33M2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XU33N1 UP33_R R18 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=1.88 ps=1.88
XU33N2 UP33_R DOUT_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=1.88 ps=1.88
XU33N3 UP33_R DD_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=1.88 ps=1.88
XD33P1 D33M1 R18 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XD33P2 D33M2 D D33M1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XD33P3 DN33 DD D33M2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XD33N1 DN33 R18 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=1.88 ps=1.88
XD33N2 DN33 D VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=1.88 ps=1.88
XD33N3 DN33 DD VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=1.88 ps=1.88
* 3.3 kohm of poly (0.35/2.35 um) delays the pull-up request for the same reason as XRUP18.
* At 3.05 kohm (2.1 um) the fall trailed the rise by 48 ps at sf and led it by 10 ps at fs.
XRUP33 UP33_R UP33 VSS sky130_fd_pr__res_high_po_0p35 l=2.35
* wire load estimate
CwUP33 UP33 VSS 30f
* wire load estimate
CwDN33 DN33 VSS 30f

* leg split
* Bit 0 of each group is the base leg. Each further leg makes up the driver current lost
* between the corners that read neighbouring codes, first from the current table
* (sizing/driver.py) and then from the slews of the output stage at the five corners
* (sizing/output_stage.py, split). A pull-up is sized by its P or V code, a pull-down by its
* N code and by V (3.3 V parts) or D (1.8 V parts).
* The lowest voltage leg is split in two parts. The v2n part pulls up with v2, but pulls down
* only while N reads slow too. At ff, 85 C and low supplies (P0 N1 V2 D2) the whole v2
* pull-down made the fall lead the rise by 185 ps (1.8 V) and 102 ps (3.3 V), and no resizing
* by code moves that case alone. At the locked corners V2 and D2 come only with N2, so they
* see the whole leg. The split brought ff_hot_low to 5 ps (1.8 V) and 19 ps (3.3 V) on the
* link bench.

* v2n pull-down enables, D2 and N2 (1.8 V parts), V2 and N2 (3.3 V parts)
* static, so minimum devices
XA18N1 A18M NSTAT2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XA18N2 EN_N_v2n_18_N DSTAT2 A18M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XA18P1 EN_N_v2n_18_N NSTAT2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XA18P2 EN_N_v2n_18_N DSTAT2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XA18IP EN_N_v2n_18 EN_N_v2n_18_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XA18IN EN_N_v2n_18 EN_N_v2n_18_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XA33N1 A33M NSTAT2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XA33N2 EN_N_v2n_33_N VSTAT2 A33M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XA33P1 EN_N_v2n_33_N NSTAT2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XA33P2 EN_N_v2n_33_N VSTAT2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XA33IP EN_N_v2n_33 EN_N_v2n_33_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XA33IN EN_N_v2n_33 EN_N_v2n_33_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
* wire load estimate
CwEN18 EN_N_v2n_18 VSS 20f
* wire load estimate
CwEN33 EN_N_v2n_33 VSS 20f

* 3.3 V parts
XPDp0_33 UP33 DN33 PSTAT0 NSTAT0 PG_IO PG_IOB GP_p0_33 GN_p0_33 VDD VDDIO VSS predriver up=5.91 dn=3.8 rgp=2.49 rgn=5.8
XPDp1_33 UP33 DN33 PSTAT1 NSTAT1 PG_IO PG_IOB GP_p1_33 GN_p1_33 VDD VDDIO VSS predriver up=0.915 dn=0.684 rgp=16.1 rgn=32.2
XPDp2_33 UP33 DN33 PSTAT2 NSTAT2 PG_IO PG_IOB GP_p2_33 GN_p2_33 VDD VDDIO VSS predriver up=1.03 dn=0.76 rgp=14.2 rgn=29
XPDv0_33 UP33 DN33 VSTAT0 VSTAT0 PG_IO PG_IOB GP_v0_33 GN_v0_33 VDD VDDIO VSS predriver up=5.91 dn=3.8 rgp=2.49 rgn=5.8
XPDv1_33 UP33 DN33 VSTAT1 VSTAT1 PG_IO PG_IOB GP_v1_33 GN_v1_33 VDD VDDIO VSS predriver up=5.16 dn=2.51 rgp=2.85 rgn=8.8
XPDv2_33 UP33 DN33 VSTAT2 VSTAT2 PG_IO PG_IOB GP_v2_33 GN_v2_33 VDD VDDIO VSS predriver up=5.6 dn=3.01 rgp=2.62 rgn=7.34
XPDv2n_33 UP33 DN33 VSTAT2 EN_N_v2n_33 PG_IO PG_IOB GP_v2n_33 GN_v2n_33 VDD VDDIO VSS predriver up=1.87 dn=1 rgp=7.87 rgn=22
XLp0_33 DRAIN GP_p0_33 GN_p0_33 VDDIO VSS driver_leg wp=19.7 wn=8.45
XLp1_33 DRAIN GP_p1_33 GN_p1_33 VDDIO VSS driver_leg wp=3.05 wn=1.52
XLp2_33 DRAIN GP_p2_33 GN_p2_33 VDDIO VSS driver_leg wp=3.45 wn=1.69
XLv0_33 DRAIN GP_v0_33 GN_v0_33 VDDIO VSS driver_leg wp=19.7 wn=8.45
XLv1_33 DRAIN GP_v1_33 GN_v1_33 VDDIO VSS driver_leg wp=17.2 wn=5.57
* v2 and v2n together are the 24.9/8.91 um leg of the split, 25% of it in v2n
XLv2_33 DRAIN GP_v2_33 GN_v2_33 VDDIO VSS driver_leg wp=18.7 wn=6.68
XLv2n_33 DRAIN GP_v2n_33 GN_v2n_33 VDDIO VSS driver_leg wp=6.23 wn=2.23

* 1.8 V parts
XPDp0_18 UP18B DN18 PSTAT0 NSTAT0 GP_p0_18 GN_p0_18 VDD VDDIO VSS predriver_1v8 up=5.1 dn=1.179
XPDp1_18 UP18B DN18 PSTAT1 NSTAT1 GP_p1_18 GN_p1_18 VDD VDDIO VSS predriver_1v8 up=2.47 dn=0.414
XPDp2_18 UP18B DN18 PSTAT2 NSTAT2 GP_p2_18 GN_p2_18 VDD VDDIO VSS predriver_1v8 up=3.6 dn=0.679
XPDv0_18 UP18B DN18 VSTAT0 DSTAT0 GP_v0_18 GN_v0_18 VDD VDDIO VSS predriver_1v8 up=4.86 dn=1.179
XPDv1_18 UP18B DN18 VSTAT1 DSTAT1 GP_v1_18 GN_v1_18 VDD VDDIO VSS predriver_1v8 up=4.07 dn=1.017
* The v2 and v2n GN pull-ups are 0.0585 um per um of leg against 0.045 in the other parts.
* Split at 0.045, the two parts' minimum-width request devices delayed the fall at
* ss_hot_low by 52 ps (output stage alone, forced codes). With 0.0585 in v2n alone the rise
* still led by 41 ps there (link bench).
XPDv2_18 UP18B DN18 VSTAT2 DSTAT2 GP_v2_18 GN_v2_18 VDD VDDIO VSS predriver_1v8 up=2.14 dn=0.823
XPDv2n_18 UP18B DN18 VSTAT2 EN_N_v2n_18 GP_v2n_18 GN_v2n_18 VDD VDDIO VSS predriver_1v8 up=4.99 dn=1.92
XLp0_18 DRAIN GP_p0_18 GN_p0_18 VDDIO VSS driver_leg wp=85 wn=26.2
XLp1_18 DRAIN GP_p1_18 GN_p1_18 VDDIO VSS driver_leg wp=41.2 wn=9.2
XLp2_18 DRAIN GP_p2_18 GN_p2_18 VDDIO VSS driver_leg wp=60 wn=15.1
XLv0_18 DRAIN GP_v0_18 GN_v0_18 VDDIO VSS driver_leg wp=81 wn=26.2
XLv1_18 DRAIN GP_v1_18 GN_v1_18 VDDIO VSS driver_leg wp=67.8 wn=22.6
* v2 and v2n together are the 118.8/46.9 um leg of the split, 70% of it in v2n
XLv2_18 DRAIN GP_v2_18 GN_v2_18 VDDIO VSS driver_leg wp=35.6 wn=14.1
XLv2n_18 DRAIN GP_v2n_18 GN_v2n_18 VDDIO VSS driver_leg wp=83.2 wn=32.8

* pad bus and protection
* 0.5 ohm of M4 from the leg drains to the pad
* wire load estimate
CwDRAIN DRAIN VSS 100f
RBUS DRAIN PAD sky130_fd_pr__res_generic_m4 w=10 l=109
* The _esd cards, not the plain 05v5 ones: those give their series resistance per m2, so
* a 150 um2 diode has pico-ohms in series and the transient stops at the first overshoot.
* The _esd cards put 1.1 ohm outside the junction.
XESDN VSS PAD sky130_fd_pr__diode_pw2nd_05v5_esd area=150 perim=206
XESDP PAD VDDIO sky130_fd_pr__diode_pd2nw_05v5_esd area=150 perim=206
* wire load estimate
CwPAD PAD VSS 100f

* VDDIO decoupling
* 20 pF keeps the predriver currents off the pins. Half of it sits behind 50 ohm of M4,
* because the bare decap rang with the VDDIO and VSSIO pins (365 MHz, Q near 25) for tens
* of ns, and the rings of successive edges added up in the VSSIO bounce.
XCDEC1 VDDIO VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCDEC2 VDDIO DEC sky130_fd_pr__cap_mim_m3_1 w=70 l=70
RDEC DEC VSS sky130_fd_pr__res_generic_m4 w=0.5 l=543

.ends output_stage
