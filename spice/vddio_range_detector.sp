* VDDIO range detector: VDDIO/2 against VREF in a clocked comparator
.subckt vddio_range_detector CLK RAMP OE VREF RANGE_3V3 VDD VDDIO VSS

* enable into the VDDIO domain
XLSOE OE OE_IO OE_IO_N VDD VDDIO VSS level_shifter

* divider
* The string is cut at its top while OE is low, so TAP falls to 0 V. With equal halves
* the trip is 2 x VREF = 2.4 V, and TAP stays at 1.82 V or below at VDDIO 3.63 V.
* 1/0.5 um switch: 3 kohm against 730 kohm of string
XSW STRING OE_IO_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
* 8 + 8 units of 46 kohm (0.35/45 um): 4.5 uA at VDDIO 3.3 V, 5.6 uA at 3.63 V and low res
XRT1 STRING T1 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT2 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT3 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT4 T3 T4 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT5 T4 T5 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT6 T5 T6 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT7 T6 T7 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT8 T7 TAP VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB1 TAP B1 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB2 B1 B2 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB3 B2 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB4 B3 B4 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB5 B4 B5 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB6 B5 B6 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB7 B6 B7 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB8 B7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=45

* tap load
* The comparator kicks IN down at each strobe. 50 fF keeps the kick near 100 mV while
* TAP still settles in 10 ns (180 kohm). The remaining error raises the trip by 20 to 60 mV.
XCTAP TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* comparator
XCMP STROBE TAP VREF VREF Q QB VDD VSS clocked_comparator

* strobe
* The first strobe waits for one RAMP-high period after OE rises (SEEN), so the string has
* settled for at least 28 ns (three time constants) before the first decision.
XM1P RAMP_N RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XM1N RAMP_N RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XM2P OE_N OE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XM2N OE_N OE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMS1PA S1_X OE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMS1PB SEEN SEEN_N S1_X VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMS1NA SEEN OE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMS1NB SEEN SEEN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMS2PA S2_X RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMS2PB SEEN_N SEEN S2_X VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMS2NA SEEN_N RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMS2NB SEEN_N SEEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMGP0 STROBE_N CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMGP1 STROBE_N RAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMGP2 STROBE_N OE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMGP3 STROBE_N SEEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMGN0 STROBE_N CLK G_X1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26
XMGN1 G_X1 RAMP_N G_X2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26
XMGN2 G_X2 OE G_X3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26
XMGN3 G_X3 SEEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26
XM3P STROBE STROBE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26
XM3N STROBE STROBE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
* wire load estimate
CwSTROBE STROBE VSS 2f

* output
* VALID is set by the first strobe and cleared by OE low. Until then RANGE_3V3 reads 1,
* whatever the comparator's latch held from before.
XMV1PA V1_X OE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMV1PB VALID VALID_N V1_X VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMV1NA VALID OE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMV1NB VALID VALID_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMV2PA V2_X STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMV2PB VALID_N VALID V2_X VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMV2NA VALID_N STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMV2NB VALID_N VALID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMOP0 RANGE_3V3 QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMOP1 RANGE_3V3 VALID VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMON0 RANGE_3V3 QB O_X1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMON1 O_X1 VALID VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
* wire load estimate
CwRANGE RANGE_3V3 VSS 5f

.ends vddio_range_detector
