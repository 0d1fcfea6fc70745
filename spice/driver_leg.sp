* Output driver leg, one pull-up and one pull-down of the given total widths (um)
.subckt driver_leg PAD GP GN VDDIO VSS wp=52 wn=22

* Each leg part is one instance with its widths from the leg split in output_stage, so the
* stage carries 12 legs in place of 65 fixed units.

* fingers of at most 8 um
.param nfp={max(1, ceil(wp/8))}
.param nfn={max(1, ceil(wn/8))}

XMP PAD GP VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf={nfp}
+ ad={(nfp+1)/2*wp/nfp*0.29} as={(nfp+1)/2*wp/nfp*0.29}
+ pd={(nfp+1)/2*(wp/nfp+0.58)} ps={(nfp+1)/2*(wp/nfp+0.58)}
XMN PAD GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf={nfn}
+ ad={(nfn+1)/2*wn/nfn*0.29} as={(nfn+1)/2*wn/nfn*0.29}
+ pd={(nfn+1)/2*(wn/nfn+0.58)} ps={(nfn+1)/2*(wn/nfn+0.58)}

* gate wiring along the fingers
* wire load estimate
CwGP GP VSS {0.4e-15*wp}
* wire load estimate
CwGN GN VSS {0.4e-15*wn}

.ends driver_leg
