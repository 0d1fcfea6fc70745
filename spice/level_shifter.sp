* Cross-coupled level shifter, VDD logic to VDDIO logic, with core-driven output pull-downs
.subckt level_shifter IN OUT OUTB VDD VDDIO VSS

* core inverter
* 4/2 um: drives 20 um of g5v0d10v5 gate in about 60 ps
XMIP INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=3.87 ps=3.87
XMIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* wire load estimate
CwINB INB VSS 1f

* latch
* 8 um pull-downs at 1.62 V of gate drive against 1.5 um loads: the latch flips at fs, VDDIO
* 3.63 V, -40 C, and still at VDDIO 1.62 V
XMN1 X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XMN2 Y INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
XMP1 X Y VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=2.08 ps=2.08
XMP2 Y X VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=2.08 ps=2.08

* output stages
* Only the 3.3 V parts time through the shifter, so the outputs are sized for VDDIO 2.97 to
* 3.63 V. A core-driven NMOS (12 um) pulls an output down at once and overpowers the 4 um
* PMOS until the latch turns it off, so a falling output is as fast as a rising one.
* No output NMOS hangs on a latch node: with VDD at 0 V both latch nodes float near VDDIO
* less a threshold, and such an NMOS drew about 1 uA through the PMOS in every shifter.
XMOP OUT X VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMONX OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=2.61 as=2.61 pd=9.87 ps=9.87
XMOBP OUTB Y VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMOBNX OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=2.61 as=2.61 pd=9.87 ps=9.87

.ends level_shifter
