* VDDIO range detector: a fixed share of VDDIO against VREF in a continuous comparator
.subckt vddio_range_detector CLK RAMP OE VREF PG_IO RANGE_3V3 VDD VDDIO VSS

* enable into the VDDIO domain
XLSOE OE OE_IO OE_IO_N VDD VDDIO VSS level_shifter

* switch gate
* The divider also needs PG_IO, because with VDD absent the level shifter holds whatever
* state power-up left.
XMGP1 SW_N OE_IO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMGP2 SW_N PG_IO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMGN1 SW_N OE_IO G_X VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMGN2 G_X PG_IO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42

* divider
* 8 of 17 units below the tap: the trip is 17/8 x VREF = 2.55 V, and TAP stays at 1.71 V
* at VDDIO 3.63 V, under the 1.8 V rating of the comparator's input gate.
* 1/0.5 um switch: 3 kohm against 780 kohm of string
XSW STRING SW_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
* 0.35/45 um units of 46 kohm: 4.2 uA at VDDIO 3.3 V
XRT1 STRING T1 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT2 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT3 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT4 T3 T4 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT5 T4 T5 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT6 T5 T6 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT7 T6 T7 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT8 T7 T8 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRT9 T8 TAP VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB1 TAP B1 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB2 B1 B2 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB3 B2 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB4 B3 B4 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB5 B4 B5 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB6 B5 B6 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB7 B6 B7 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRB8 B7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=45
* wire load estimate
CwTAP TAP VSS 2f

* comparator, first stage
* Unclocked, so RANGE_1V8 can fall within nanoseconds of VDDIO rising through the trip.
* The tail and the second-stage load take their gate from VREF, which only sees gates here.
* 0.6/0.3 um inputs: a larger pair loads TAP (195 kohm) enough to add 2 ns of lag on a
* 2 V/us VDDIO ramp. The trip stays at 2.58 to 2.60 V at every corner (sizing/vddio_detectors.py).
XMIN1 O1N TAP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 nf=1 ad=0.174 as=0.174 pd=1.18 ps=1.18
XMIN2 O1 VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 nf=1 ad=0.174 as=0.174 pd=1.18 ps=1.18
XMLD1 O1N O1N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMLD2 O1 O1N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
* 0.42/4 um at 1.2 V: 4 uA, which brings the delay on a 2 V/us ramp to 7 to 10 ns
XMTAIL TAIL VREF TX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMTSW TX OE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1

* second stage
XMCS O2 O1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
* 1 uA load, drawn only in the 1.8 V range
XMCL O2 VREF LX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMCSW LX OE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMAP ABOVE O2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMAN ABOVE O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMBP BELOW ABOVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMBN BELOW ABOVE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1

* valid
* VALID waits for the first CLK rising edge after one RAMP-high period, so the divider has
* settled for at least 20 ns before the comparator is believed.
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
* so the 1.8 V string of the level detector never starts at 3.3 V.
XMV1PA V1_X OE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMV1PB VALID VALID_N V1_X VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMV1NA VALID OE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMV1NB VALID VALID_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMV2PA V2_X STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMV2PB VALID_N VALID V2_X VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMV2NA VALID_N STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMV2NB VALID_N VALID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMOP0 RANGE_3V3 BELOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMOP1 RANGE_3V3 VALID VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMON0 RANGE_3V3 BELOW O_X1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMON1 O_X1 VALID VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
* wire load estimate
CwRANGE RANGE_3V3 VSS 5f

.ends vddio_range_detector
