* Predriver of one 3.3 V leg part: core gating, level shift, VDDIO final stage
.subckt predriver UP DN EN_P EN_N PG_IO PG_IOB GP GN VDD VDDIO VSS up=1 dn=1 rgp=1 rgn=1

* final stage widths (um), at least the kit's 0.42 um
* rgp and rgn are the lengths (um) of the gate resistors, set to 49 um2 over the leg width.
.param wgp={max(0.42, up)}
.param wgn={max(0.42, 0.5*up)}
.param wnp={max(0.42, 0.8*dn)}
.param wnn={max(0.42, 0.42*dn)}

* core gating
* Both requests reach their level shifter as a falling input. The pull-up then turns on
* with OUTB rising and the pull-down with OUT falling, and the shifter is sized to make
* those two edges equal.
XMUN1 PUM EN_P VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=1.88 ps=1.88
XMUN2 PU_N UP PUM VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=1.88 ps=1.88
XMUP1 PU_N UP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMUP2 PU_N EN_P VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMDN1 PDM EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=1.88 ps=1.88
XMDN2 PD_N DN PDM VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=1.88 ps=1.88
XMDP1 PD_N DN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMDP2 PD_N EN_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* level shift
XLSU PU_N PU_IO_N PU_IO VDD VDDIO VSS level_shifter
XLSD PD_N PD_IO_N PD_IO VDD VDDIO VSS level_shifter
* core-side clamps
* With VDD absent, PU_N and PD_N float at 0.3 to 1 V after the VDDIO ramp and drain away
* only by leakage, and the shifter's core-gated output NMOS then conduct against its PMOS:
* 3.2 uA from VDDIO 600 ns after the ramp at sf, 3.3 V (power_up bench). PG_IOB holds both
* at 0 V until the core is up, and is low, with these off, whenever it is. Minimum g5v0d10v5,
* so they add well under 1 fF to the request nodes.
XMCLU PU_N PG_IOB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMCLD PD_N PG_IOB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1

* final stage, pull-up gate: GP = not (PU_IO and PG_IO)
XMP1 GPS PU_IO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={wgp} l=0.5 ad={0.29*wgp} as={0.29*wgp} pd={wgp+0.58} ps={wgp+0.58}
XMP2 GPS PG_IO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={wgp} l=0.5 ad={0.29*wgp} as={0.29*wgp} pd={wgp+0.58} ps={wgp+0.58}
XMN1 GPS PU_IO NP VSS sky130_fd_pr__nfet_g5v0d10v5 w={wgn} l=0.5 ad={0.29*wgn} as={0.29*wgn} pd={wgn+0.58} ps={wgn+0.58}
XMN2 NP PG_IO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wgn} l=0.5 ad={0.29*wgn} as={0.29*wgn} pd={wgn+0.58} ps={wgn+0.58}

* final stage, pull-down gate: GN = not (PD_IO_N or PG_IOB)
XMP3 NN PG_IOB VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={wnp} l=0.5 ad={0.29*wnp} as={0.29*wnp} pd={wnp+0.58} ps={wnp+0.58}
XMP4 GNS PD_IO_N NN VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={wnp} l=0.5 ad={0.29*wnp} as={0.29*wnp} pd={wnp+0.58} ps={wnp+0.58}
XMN3 GNS PD_IO_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wnn} l=0.5 ad={0.29*wnn} as={0.29*wnn} pd={wnn+0.58} ps={wnn+0.58}
XMN4 GNS PG_IOB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wnn} l=0.5 ad={0.29*wnn} as={0.29*wnn} pd={wnn+0.58} ps={wnn+0.58}

* gate resistors
* The final stage is fast and balanced, and a poly resistor into each leg gate sets the
* 0.2 ns gate edge for the VSSIO bounce. Slowing the stage itself put its N stack in the
* rise path against its P stack in the fall path, which spread the rise against fall delay
* over 120 to 200 ps between sf and fs.
XRGP GPS GP VSS sky130_fd_pr__res_high_po_0p35 l={rgp}
XRGN GNS GN VSS sky130_fd_pr__res_high_po_0p35 l={rgn}

.ends predriver
