* Cross-coupled level shifter, VDD logic to VDDIO logic, with core-driven output pull-downs
.subckt level_shifter IN OUT OUTB VDD VDDIO VSS

* core inverter
* 4/2 um: drives two g5v0d10v5 gates (14 um) in about 60 ps
XMIP INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=3.87 ps=3.87
XMIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* wire load estimate
CwINB INB VSS 1f

* latch
* 6 um pull-downs at 1.62 V of gate drive against 1 um loads: the latch flips at fs, VDDIO 3.63 V, -40 C
XMN1 X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=5.37 ps=5.37
XMN2 Y INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=5.37 ps=5.37
* 1 um loads: wider ones only slow the fast edge at 1.62 V
XMP1 X Y VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMP2 Y X VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* output stages
* The pull-up is the slow edge at VDDIO 1.62 V, so the PMOS is wide (8 um). The falling
* edge does not wait for the latch: a core-driven NMOS (8 um) pulls the output down at once
* and wins against the PMOS at 1.8 V. At 3.3 V it waits until the latch turns the PMOS off.
XMOP OUT X VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
* 1 um: static hold from the latch node
XMON OUT X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMONX OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XMOBP OUTB Y VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XMOBN OUTB Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMOBNX OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87

.ends level_shifter
