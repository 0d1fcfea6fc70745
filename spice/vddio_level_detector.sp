* VDDIO level detector: ratiometric res_high_po strings, one for each range
.subckt vddio_level_detector CLK RAMP OE ARM RANGE_3V3 PG_IO TVH0 TVH1 TVL0 TVL1 V_HIGH V_LOW VDD VDDIO VSS

* string enables
XM1P RAMP_N RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XM1N RAMP_N RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XM4P RANGE_N RANGE_3V3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XM4N RANGE_N RANGE_3V3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XME3P0 EN3_N OE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XME3P1 EN3_N RANGE_3V3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XME3N0 EN3_N OE E3_X1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XME3N1 E3_X1 RANGE_3V3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XM5P EN3 EN3_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XM5N EN3 EN3_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XME1P0 EN1_N OE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XME1P1 EN1_N RANGE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XME1N0 EN1_N OE E1_X1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XME1N1 E1_X1 RANGE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XM6P EN1 EN1_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XM6N EN1 EN1_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XLS3 EN3 EN3_IO EN3_IO_N VDD VDDIO VSS level_shifter
XLS1 EN1 EN1_IO EN1_IO_N VDD VDDIO VSS level_shifter

* switch gates
* Each string switch also needs PG_IO, because with VDD absent the level shifters hold
* whatever state power-up left and a string could draw milliamps into the dead core.
XMG3P1 SW3_N EN3_IO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMG3P2 SW3_N PG_IO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMG3N1 SW3_N EN3_IO G3_X VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMG3N2 G3_X PG_IO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMG1P1 SW1_N EN1_IO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMG1P2 SW1_N PG_IO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMG1N1 SW1_N EN1_IO G1_X VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMG1N2 G1_X PG_IO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42

* 3.3 V string
* Poly rather than lvt diodes: at ss and -40 C eleven diodes in weak inversion could not pull
* the tap back from the comparators' kick, and it read 0.98 V at VDDIO 2.97 V. The ratio (0.2746)
* is set with the kick included, so the V trips sit at 0.965 and 1.035 of nominal at tt.
* 12.5 uA at tt.
XSW3 TOP3 SW3_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=15.87 ps=15.87
XR3_1 TOP3 R3_1 VSS sky130_fd_pr__res_high_po w=1 l=96.94
XR3_2 R3_1 R3_2 VSS sky130_fd_pr__res_high_po w=1 l=96.94
XR3_3 R3_2 R3_3 VSS sky130_fd_pr__res_high_po w=1 l=96.94
XR3_4 R3_3 R3_4 VSS sky130_fd_pr__res_high_po w=1 l=96.94
XR3_5 R3_4 R3_5 VSS sky130_fd_pr__res_high_po w=1 l=96.94
XR3_6 R3_5 TAP3 VSS sky130_fd_pr__res_high_po w=1 l=96.94
XR3_7 TAP3 R3_7 VSS sky130_fd_pr__res_high_po w=1 l=73.11
XR3_8 R3_7 R3_8 VSS sky130_fd_pr__res_high_po w=1 l=73.11
XR3_9 R3_8 VSS VSS sky130_fd_pr__res_high_po w=1 l=73.11
XPD3 TAP3 EN3_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1

* 1.8 V string
* Ratio 0.505, 10 uA at tt
XSW1 TOP1 SW1_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=26.45 ps=26.45
XR1_1 TOP1 R1_1 VSS sky130_fd_pr__res_high_po w=1 l=90.13
XR1_2 R1_1 R1_2 VSS sky130_fd_pr__res_high_po w=1 l=90.13
XR1_3 R1_2 TAP1 VSS sky130_fd_pr__res_high_po w=1 l=90.13
XR1_4 TAP1 R1_4 VSS sky130_fd_pr__res_high_po w=1 l=91.97
XR1_5 R1_4 R1_5 VSS sky130_fd_pr__res_high_po w=1 l=91.97
XR1_6 R1_5 VSS VSS sky130_fd_pr__res_high_po w=1 l=91.97
XPD1 TAP1 EN1_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1

* tap select
* lvt, as the comparators' tap mux: the taps reach 1.0 V at the top of each range, where a
* standard 1/0.15 um gate passes 18 kohm at tt but 165 kohm at ss, -40 C, VDD 1.62 V (and
* 459 kohm at sf), too weak to pull TAP back from the comparators' kick between strobes; at
* ss, -40 C, VDDIO 1.98 V TAP sagged 72 mV and V read typical. These pass 0.7 to 8.4 kohm
* over the same corners (sizing/vddio_detectors.py), small beside the strings' 45 and 53 kohm.
XTG3N TAP RANGE_3V3 TAP3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XTG3P TAP RANGE_N TAP3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XTG1N TAP RANGE_N TAP1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XTG1P TAP RANGE_3V3 TAP1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* Each comparator kicks its inputs down at the strobe, and the threshold side kicks about as
* hard. 290 fF roughly balances the two at tt: with the poly strings a 6 x 6 um cap moved the
* V low trip up by more than 70 mV of VDDIO, and 17 x 17 um moved it down by 36 mV.
XCTAP TAP VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* wire load estimate
CwTAP TAP VSS 5f

* strobe
* ARM rises two readings after OE, so the first strobe comes once the string and the
* threshold taps have settled.
XMGP0 STROBE_N CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMGP1 STROBE_N RAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMGP2 STROBE_N ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMGN0 STROBE_N CLK G_X1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMGN1 G_X1 RAMP_N G_X2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMGN2 G_X2 ARM VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XM3P STROBE STROBE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26
XM3N STROBE STROBE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
* wire load estimate
CwSTROBE STROBE VSS 3f

* comparators
XCMPH STROBE TAP TVH0 TVH1 V_HIGH HIGH_N VDD VSS clocked_comparator
XCMPL STROBE TAP TVL0 TVL1 ABOVE_LOW V_LOW VDD VSS clocked_comparator

.ends vddio_level_detector
