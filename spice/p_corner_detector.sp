* P corner detector: P-skew ramp from VREF against two clocked comparators
.subckt p_corner_detector CLK RAMP ARM VREF TPH0 TPH1 TPL0 TPL1 P_FAST P_SLOW VDD VSS

* reset window: CLK high in the period after the ramp
XMRBP RAMPB RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMRBN RAMPB RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMT1P WINB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMT2P WINB RAMPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMT1N WINB CLK T1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMT2N T1 RAMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
* 1.68 um: WIN drives the reset gate and its wire
XMWP WIN WINB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26
XMWN WIN WINB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42

* reset delay
* We wait for the latches on a poly resistor into a MIM, because the inverter chain that did this
* went from 1.7 to 4.7 ns with a few fF of wiring on each node. The reset now starts 2.7 ns after
* WIN at tt and ff_cold_high and 3.0 ns at ss_hot_low, and the latches resolve within 2 ns of
* STROBE. 1.26 um pull-up, so the poly sets most of the delay, and 10 x 10 um, so wiring is 4%.
XMCP WIND WINB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMCN WIND WINB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XRD WIND DL VSS sky130_fd_pr__res_high_po w=0.35 l=9
XCD DL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMDP DLB DL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMDN DLB DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
* 1.68 um: the squared edge drives the reset gate and its wire
XMEP DLD DLB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26
XMEN DLD DLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42

* reset gate
XMG1P RSTB WIN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26
XMG2P RSTB DLD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26
XMG1N RSTB WIN G1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26
XMG2N G1 DLD VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26
* 4 um: RST drives the 6 um reset switch and its wire
XMRSP RST RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=3.87 ps=3.87
XMRSN RST RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* strobe, held off until ARM
XMS1P STROBEB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMS2P STROBEB RAMPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMS3P STROBEB ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMS1N STROBEB CLK S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMS2N S1 RAMPB S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMS3N S2 ARM VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
* 4 um: STROBE drives both 4 um tails and about 50 fF of wire
XMSTP STROBE STROBEB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=3.87 ps=3.87
XMSTN STROBE STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* skew inverter input buffer on VREF
* 2 um pull-up: the stack stops within 0.3 ns of RAMP falling, so the buffer's own corner
* hardly moves the ramp's length
XMBP PG RAMP VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMBN PG RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* P-skew stack, six levels of three 1/0.35 um lvt devices, each level in its own well
* No kit PMOS at 1.2 V of drive has a current that falls with temperature at ss while in
* saturation, so the stack is chosen for its corner shift: narrow single-finger devices move
* most with the corner. Each level's well is tied to its source so the lower levels keep their
* drive. 18 devices hold the ramp sigma near 3.2 mV.
XMK1A K1 PG VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK1B K1 PG VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK1C K1 PG VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK2A K2 PG K1 K1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK2B K2 PG K1 K1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK2C K2 PG K1 K1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK3A K3 PG K2 K2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK3B K3 PG K2 K2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK3C K3 PG K2 K2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK4A K4 PG K3 K3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK4B K4 PG K3 K3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK4C K4 PG K3 K3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK5A K5 PG K4 K4 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK5B K5 PG K4 K4 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK5C K5 PG K4 K4 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK6A PRAMP PG K5 K5 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK6B PRAMP PG K5 K5 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMK6C PRAMP PG K5 K5 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
* reset switch; the series device ends the reset with CLK itself, ahead of RAMP
XMRST PRAMP RST RS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMRSC RS CLK VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=5.16 ps=5.16
* With 32 fF of extracted wiring and 22 fF of gates and junctions, 0.6 pF sets the tt ramp at 0.75 V
XCR PRAMP VSS sky130_fd_pr__cap_mim_m3_1 w=17.14 l=17.14

* comparators, 8/0.5 um pair and 4 um tail so that they resolve fast on the extracted wiring
XFAST STROBE PRAMP TPH0 TPH1 P_FAST QFB VDD VSS clocked_comparator wpair=8 lpair=0.5 nfpair=4 wtail=4 nftail=2
XSLOW STROBE PRAMP TPL0 TPL1 QS P_SLOW VDD VSS clocked_comparator wpair=8 lpair=0.5 nfpair=4 wtail=4 nftail=2
.ends
