* VDDIO level detector: ratiometric lvt diode strings, one for each range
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
* Tap at 3 of 11 diodes, 0.9 V at VDDIO 3.3 V. Each diode runs at 0.3 V, deep in weak
* inversion, so the devices are wide and short (70/0.35 um): 12 uA at tt, enough to settle
* the tap and its 290 fF within 1% in 28 ns.
* 20/0.5 um switch: 0.1% of tap error at tt
XSW3 TOP3 SW3_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=15.87 ps=15.87
XD3_D1 D3_1 D3_1 TOP3 TOP3 sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=7 ad=11.6 as=11.6 pd=42.32 ps=42.32
XD3_D2 D3_2 D3_2 D3_1 D3_1 sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=7 ad=11.6 as=11.6 pd=42.32 ps=42.32
XD3_D3 D3_3 D3_3 D3_2 D3_2 sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=7 ad=11.6 as=11.6 pd=42.32 ps=42.32
XD3_D4 D3_4 D3_4 D3_3 D3_3 sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=7 ad=11.6 as=11.6 pd=42.32 ps=42.32
XD3_D5 D3_5 D3_5 D3_4 D3_4 sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=7 ad=11.6 as=11.6 pd=42.32 ps=42.32
XD3_D6 D3_6 D3_6 D3_5 D3_5 sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=7 ad=11.6 as=11.6 pd=42.32 ps=42.32
XD3_D7 D3_7 D3_7 D3_6 D3_6 sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=7 ad=11.6 as=11.6 pd=42.32 ps=42.32
XD3_D8 TAP3 TAP3 D3_7 D3_7 sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=7 ad=11.6 as=11.6 pd=42.32 ps=42.32
XD3_D9 D3_9 D3_9 TAP3 TAP3 sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=7 ad=11.6 as=11.6 pd=42.32 ps=42.32
XD3_D10 D3_10 D3_10 D3_9 D3_9 sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=7 ad=11.6 as=11.6 pd=42.32 ps=42.32
XD3_D11 VSS VSS D3_10 D3_10 sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=7 ad=11.6 as=11.6 pd=42.32 ps=42.32
* speed-up cap across the upper 8 diodes
* The diodes alone charged the tap and its 290 fF with 8 to 12 uA, so at sf the tap was still
* 5% short 160 ns after OE rose. 10 x 10 um against the tap load puts the tap near 0.9 V of
* 3.3 V as soon as the switch closes, and the diodes only set the last few mV.
XCUP TOP3 TAP3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 0.42 um pull-down: takes the tap to 0 V once the string is off
XPD3 TAP3 EN3_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1

* 1.8 V string
* Tap at 2 of 4 diodes, 0.9 V at VDDIO 1.8 V. At 0.45 V a 5/0.35 um diode carries 8 uA at tt.
* 40/0.5 um switch: it sees only 1.62 V of gate drive at the low end
XSW1 TOP1 SW1_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=26.45 ps=26.45
XD1_D1 D1_1 D1_1 TOP1 TOP1 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
XD1_D2 TAP1 TAP1 D1_1 D1_1 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
XD1_D3 D1_3 D1_3 TAP1 TAP1 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
XD1_D4 VSS VSS D1_3 D1_3 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
XPD1 TAP1 EN1_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1

* tap select
XTG3N TAP RANGE_3V3 TAP3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTG3P TAP RANGE_N TAP3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTG1N TAP RANGE_N TAP1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTG1P TAP RANGE_3V3 TAP1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
* Each comparator kicks its inputs down at the strobe, and 290 fF here keeps that kick small.
* At 6 x 6 um the kick made some mismatch samples read V low in the 1.8 V range.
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
