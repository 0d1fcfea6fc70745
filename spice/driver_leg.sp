* Output driver unit, one pull-up and one pull-down
.subckt driver_leg PAD GP GN VDDIO VSS

* 10 units give 52 um of pull-up, 1.13 V/ns into 5 pF at tt, 3.3 V
XMP PAD GP VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=5.2 l=0.5 ad=1.508 as=1.508 pd=5.78 ps=5.78

* 10 units give 22 um of pull-down for the same edge
XMN PAD GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=0.5 ad=0.638 as=0.638 pd=2.78 ps=2.78

.ends driver_leg
