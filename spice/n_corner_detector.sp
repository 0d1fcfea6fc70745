* N corner detector: N-skew ramp discharged from VREF against two clocked comparators
.subckt n_corner_detector CLK RAMP ARM VREF TNH0 TNH1 TNL0 TNL1 N_FAST N_SLOW VDD VSS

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

* reset delay, as in p_corner_detector
XMCP WIND WINB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMCN WIND WINB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XRD WIND DL VSS sky130_fd_pr__res_high_po w=0.35 l=9
XCD DL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMDP DLB DL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMDN DLB DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
* 1.68 um: the squared edge drives the reset gate and its wire
XMEP DLD DLB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26
XMEN DLD DLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42

* precharge gate, 2 um so that the 24 um precharge gate and its wire switch within 0.2 ns
XMG1P RSTB WIN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMG2P RSTB DLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMG1N RSTB WIN G1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMG2N G1 DLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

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
XMB1P NB RAMP VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMB1N NB RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
* 2/1 um: the stack's 0.1 pF of gate follows RAMP within 0.5 ns at both ends of the ramp
XMB2P NG NB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMB2N NG NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* N-skew stack, sixteen 2.8/0.15 um devices
* Short devices carry the pull-down's corner shift. Sixteen in series at 2.8 um hold the ramp
* sigma near 3.7 mV for about the current of four 0.7/0.15 um devices, which gave 38 mV.
XMK1 NRAMP NG K1 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK2 K1 NG K2 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK3 K2 NG K3 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK4 K3 NG K4 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK5 K4 NG K5 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK6 K5 NG K6 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK7 K6 NG K7 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK8 K7 NG K8 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK9 K8 NG K9 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK10 K9 NG K10 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK11 K10 NG K11 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK12 K11 NG K12 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK13 K12 NG K13 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK14 K13 NG K14 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK15 K14 NG K15 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
XMK16 K15 NG VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
* 24 um: NRAMP is within 3 mV of VREF at the end of a 40% duty window at every corner
XMPRE NRAMP RSTB VREF VREF sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.915 as=3.915 pd=16.11 ps=16.11
* With 34 fF of extracted wiring and 30 fF of gates and junctions, 1.03 pF sets the tt ramp at 0.76 V
XCR NRAMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.55 l=22.55

* comparators, sized as in p_corner_detector
XFAST STROBE NRAMP TNL0 TNL1 QF N_FAST VDD VSS clocked_comparator wpair=8 lpair=0.5 nfpair=4 wtail=4 nftail=2
XSLOW STROBE NRAMP TNH0 TNH1 N_SLOW QSB VDD VSS clocked_comparator wpair=8 lpair=0.5 nfpair=4 wtail=4 nftail=2
.ends
