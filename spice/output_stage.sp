* Output stage: leg enables, predrivers and the segmented driver
.subckt output_stage DOUT PSTAT0 PSTAT1 PSTAT2 NSTAT0 NSTAT1 NSTAT2 VSTAT0 VSTAT1 VSTAT2 RANGE_1V8 PAD PG_CORE VDD VDDIO VSS

* power good
XPG PG_IO PG_CORE VDD VDDIO VSS vddio_power_good
XMPGP PG_IOB PG_IO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPGN PG_IOB PG_IO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* data and its break-before-make copy
* buf_8 drives the 24 gating inputs on D; DD lags D by about 0.3 ns
XBD DOUT VSS VSS VDD VDD D sky130_fd_sc_hd__buf_8
XDL1 D VSS VSS VDD VDD D1 sky130_fd_sc_hd__clkdlybuf4s50_1
XDL2 D1 VSS VSS VDD VDD DD sky130_fd_sc_hd__buf_8
* wire load estimate
CwD D VSS 30f
* wire load estimate
CwDD DD VSS 30f

* 1.8 V part enables
XAPSTAT0 PSTAT0 RANGE_1V8 VSS VSS VDD VDD PSTAT0_18 sky130_fd_sc_hd__and2_1
XAPSTAT1 PSTAT1 RANGE_1V8 VSS VSS VDD VDD PSTAT1_18 sky130_fd_sc_hd__and2_1
XAPSTAT2 PSTAT2 RANGE_1V8 VSS VSS VDD VDD PSTAT2_18 sky130_fd_sc_hd__and2_1
XANSTAT0 NSTAT0 RANGE_1V8 VSS VSS VDD VDD NSTAT0_18 sky130_fd_sc_hd__and2_1
XANSTAT1 NSTAT1 RANGE_1V8 VSS VSS VDD VDD NSTAT1_18 sky130_fd_sc_hd__and2_1
XANSTAT2 NSTAT2 RANGE_1V8 VSS VSS VDD VDD NSTAT2_18 sky130_fd_sc_hd__and2_1
XAVSTAT0 VSTAT0 RANGE_1V8 VSS VSS VDD VDD VSTAT0_18 sky130_fd_sc_hd__and2_1
XAVSTAT1 VSTAT1 RANGE_1V8 VSS VSS VDD VDD VSTAT1_18 sky130_fd_sc_hd__and2_1
XAVSTAT2 VSTAT2 RANGE_1V8 VSS VSS VDD VDD VSTAT2_18 sky130_fd_sc_hd__and2_1

* predrivers
XPDp0_33 D DD PSTAT0 NSTAT0 PG_IO PG_IOB GP_p0_33 GN_p0_33 VDD VDDIO VSS predriver up=4 dn=4
XPDp0_18 D DD PSTAT0_18 NSTAT0_18 PG_IO PG_IOB GP_p0_18 GN_p0_18 VDD VDDIO VSS predriver up=15 dn=10
XPDp1_33 D DD PSTAT1 NSTAT1 PG_IO PG_IOB GP_p1_33 GN_p1_33 VDD VDDIO VSS predriver up=2 dn=2
XPDp1_18 D DD PSTAT1_18 NSTAT1_18 PG_IO PG_IOB GP_p1_18 GN_p1_18 VDD VDDIO VSS predriver up=7 dn=5
XPDp2_33 D DD PSTAT2 NSTAT2 PG_IO PG_IOB GP_p2_33 GN_p2_33 VDD VDDIO VSS predriver up=2 dn=2
XPDp2_18 D DD PSTAT2_18 NSTAT2_18 PG_IO PG_IOB GP_p2_18 GN_p2_18 VDD VDDIO VSS predriver up=7 dn=6
XPDv0_33 D DD VSTAT0 VSTAT0 PG_IO PG_IOB GP_v0_33 GN_v0_33 VDD VDDIO VSS predriver up=3 dn=3
XPDv0_18 D DD VSTAT0_18 VSTAT0_18 PG_IO PG_IOB GP_v0_18 GN_v0_18 VDD VDDIO VSS predriver up=11 dn=8
XPDv1_33 D DD VSTAT1 VSTAT1 PG_IO PG_IOB GP_v1_33 GN_v1_33 VDD VDDIO VSS predriver up=1 dn=1
XPDv1_18 D DD VSTAT1_18 VSTAT1_18 PG_IO PG_IOB GP_v1_18 GN_v1_18 VDD VDDIO VSS predriver up=4 dn=2
XPDv2_33 D DD VSTAT2 VSTAT2 PG_IO PG_IOB GP_v2_33 GN_v2_33 VDD VDDIO VSS predriver up=2 dn=2
XPDv2_18 D DD VSTAT2_18 VSTAT2_18 PG_IO PG_IOB GP_v2_18 GN_v2_18 VDD VDDIO VSS predriver up=7 dn=6

* driver units, 3.3 V parts (process legs 4 2 2, voltage legs 3 1 2)
XUp0_33_0 PAD GP_p0_33 GN_p0_33 VDDIO VSS driver_leg
XUp0_33_1 PAD GP_p0_33 GN_p0_33 VDDIO VSS driver_leg
XUp0_33_2 PAD GP_p0_33 GN_p0_33 VDDIO VSS driver_leg
XUp0_33_3 PAD GP_p0_33 GN_p0_33 VDDIO VSS driver_leg
XUp1_33_0 PAD GP_p1_33 GN_p1_33 VDDIO VSS driver_leg
XUp1_33_1 PAD GP_p1_33 GN_p1_33 VDDIO VSS driver_leg
XUp2_33_0 PAD GP_p2_33 GN_p2_33 VDDIO VSS driver_leg
XUp2_33_1 PAD GP_p2_33 GN_p2_33 VDDIO VSS driver_leg
XUv0_33_0 PAD GP_v0_33 GN_v0_33 VDDIO VSS driver_leg
XUv0_33_1 PAD GP_v0_33 GN_v0_33 VDDIO VSS driver_leg
XUv0_33_2 PAD GP_v0_33 GN_v0_33 VDDIO VSS driver_leg
XUv1_33_0 PAD GP_v1_33 GN_v1_33 VDDIO VSS driver_leg
XUv2_33_0 PAD GP_v2_33 GN_v2_33 VDDIO VSS driver_leg
XUv2_33_1 PAD GP_v2_33 GN_v2_33 VDDIO VSS driver_leg

* driver units, 1.8 V parts
* At 1.8 V the pull-up needs about 3.7 and the pull-down 2.5 times the 3.3 V part, so the
* units beyond the pull-down count keep their NMOS off.
XUp0_18_0 PAD GP_p0_18 GN_p0_18 VDDIO VSS driver_leg
XUp0_18_1 PAD GP_p0_18 GN_p0_18 VDDIO VSS driver_leg
XUp0_18_2 PAD GP_p0_18 GN_p0_18 VDDIO VSS driver_leg
XUp0_18_3 PAD GP_p0_18 GN_p0_18 VDDIO VSS driver_leg
XUp0_18_4 PAD GP_p0_18 GN_p0_18 VDDIO VSS driver_leg
XUp0_18_5 PAD GP_p0_18 GN_p0_18 VDDIO VSS driver_leg
XUp0_18_6 PAD GP_p0_18 GN_p0_18 VDDIO VSS driver_leg
XUp0_18_7 PAD GP_p0_18 GN_p0_18 VDDIO VSS driver_leg
XUp0_18_8 PAD GP_p0_18 GN_p0_18 VDDIO VSS driver_leg
XUp0_18_9 PAD GP_p0_18 GN_p0_18 VDDIO VSS driver_leg
XUp0_18_10 PAD GP_p0_18 VSS VDDIO VSS driver_leg
XUp0_18_11 PAD GP_p0_18 VSS VDDIO VSS driver_leg
XUp0_18_12 PAD GP_p0_18 VSS VDDIO VSS driver_leg
XUp0_18_13 PAD GP_p0_18 VSS VDDIO VSS driver_leg
XUp0_18_14 PAD GP_p0_18 VSS VDDIO VSS driver_leg
XUp1_18_0 PAD GP_p1_18 GN_p1_18 VDDIO VSS driver_leg
XUp1_18_1 PAD GP_p1_18 GN_p1_18 VDDIO VSS driver_leg
XUp1_18_2 PAD GP_p1_18 GN_p1_18 VDDIO VSS driver_leg
XUp1_18_3 PAD GP_p1_18 GN_p1_18 VDDIO VSS driver_leg
XUp1_18_4 PAD GP_p1_18 GN_p1_18 VDDIO VSS driver_leg
XUp1_18_5 PAD GP_p1_18 VSS VDDIO VSS driver_leg
XUp1_18_6 PAD GP_p1_18 VSS VDDIO VSS driver_leg
XUp2_18_0 PAD GP_p2_18 GN_p2_18 VDDIO VSS driver_leg
XUp2_18_1 PAD GP_p2_18 GN_p2_18 VDDIO VSS driver_leg
XUp2_18_2 PAD GP_p2_18 GN_p2_18 VDDIO VSS driver_leg
XUp2_18_3 PAD GP_p2_18 GN_p2_18 VDDIO VSS driver_leg
XUp2_18_4 PAD GP_p2_18 GN_p2_18 VDDIO VSS driver_leg
XUp2_18_5 PAD GP_p2_18 GN_p2_18 VDDIO VSS driver_leg
XUp2_18_6 PAD GP_p2_18 VSS VDDIO VSS driver_leg
XUv0_18_0 PAD GP_v0_18 GN_v0_18 VDDIO VSS driver_leg
XUv0_18_1 PAD GP_v0_18 GN_v0_18 VDDIO VSS driver_leg
XUv0_18_2 PAD GP_v0_18 GN_v0_18 VDDIO VSS driver_leg
XUv0_18_3 PAD GP_v0_18 GN_v0_18 VDDIO VSS driver_leg
XUv0_18_4 PAD GP_v0_18 GN_v0_18 VDDIO VSS driver_leg
XUv0_18_5 PAD GP_v0_18 GN_v0_18 VDDIO VSS driver_leg
XUv0_18_6 PAD GP_v0_18 GN_v0_18 VDDIO VSS driver_leg
XUv0_18_7 PAD GP_v0_18 GN_v0_18 VDDIO VSS driver_leg
XUv0_18_8 PAD GP_v0_18 VSS VDDIO VSS driver_leg
XUv0_18_9 PAD GP_v0_18 VSS VDDIO VSS driver_leg
XUv0_18_10 PAD GP_v0_18 VSS VDDIO VSS driver_leg
XUv1_18_0 PAD GP_v1_18 GN_v1_18 VDDIO VSS driver_leg
XUv1_18_1 PAD GP_v1_18 GN_v1_18 VDDIO VSS driver_leg
XUv1_18_2 PAD GP_v1_18 VSS VDDIO VSS driver_leg
XUv1_18_3 PAD GP_v1_18 VSS VDDIO VSS driver_leg
XUv2_18_0 PAD GP_v2_18 GN_v2_18 VDDIO VSS driver_leg
XUv2_18_1 PAD GP_v2_18 GN_v2_18 VDDIO VSS driver_leg
XUv2_18_2 PAD GP_v2_18 GN_v2_18 VDDIO VSS driver_leg
XUv2_18_3 PAD GP_v2_18 GN_v2_18 VDDIO VSS driver_leg
XUv2_18_4 PAD GP_v2_18 GN_v2_18 VDDIO VSS driver_leg
XUv2_18_5 PAD GP_v2_18 GN_v2_18 VDDIO VSS driver_leg
XUv2_18_6 PAD GP_v2_18 VSS VDDIO VSS driver_leg

* wire load estimate
CwPAD PAD VSS 100f

* VDDIO decoupling
* 20 pF keeps the crowbar current of the level shifters and predrivers off the pins
XCDEC1 VDDIO VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCDEC2 VDDIO VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.ends output_stage
