* Predriver of one leg part: core gating, level shift, VDDIO final stage
.subckt predriver D DD EN_P EN_N PG_IO PG_IOB GP GN VDD VDDIO VSS up=1 dn=1

* core gating, break-before-make
* The pull-up asks for D and DD high, the pull-down for both low, so the side
* that turns off always acts one DD delay before the side that turns on.
XNPU D DD EN_P VSS VSS VDD VDD PU_N sky130_fd_sc_hd__nand3_1
XIEN EN_N VSS VSS VDD VDD EN_NB sky130_fd_sc_hd__inv_1
* nor3_4: the three-PMOS pull-up of nor3_1 took 1 ns into the level shifter at ss, 1.62 V,
* and left the fall 2 ns behind the rise
XNPD D DD EN_NB VSS VSS VDD VDD PD sky130_fd_sc_hd__nor3_4

* level shift
XLSU PU_N PU_IO_N PU_IO VDD VDDIO VSS level_shifter
XLSD PD PD_IO PD_IO_N VDD VDDIO VSS level_shifter

* final stage, pull-up gate: GP = not (PU and PG_IO)
* NMOS stack sets the turn-on edge of the leg (about 0.4 ns into its gates), PMOS turns it off fast
XMP1 GP PU_IO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={1.0*up} l=0.5 ad={0.29*up} as={0.29*up} pd={1.0*up+0.58} ps={1.0*up+0.58}
XMP2 GP PG_IO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={1.0*up} l=0.5 ad={0.29*up} as={0.29*up} pd={1.0*up+0.58} ps={1.0*up+0.58}
XMN1 GP PU_IO NP VSS sky130_fd_pr__nfet_g5v0d10v5 w={0.5*up} l=0.5 ad={0.145*up} as={0.145*up} pd={0.5*up+0.58} ps={0.5*up+0.58}
XMN2 NP PG_IO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={0.5*up} l=0.5 ad={0.145*up} as={0.145*up} pd={0.5*up+0.58} ps={0.5*up+0.58}

* final stage, pull-down gate: GN = not (PD_IO_N or PG_IOB)
* PMOS stack sets the turn-on edge, NMOS pair turns the leg off fast
XMP3 NN PD_IO_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={0.8*dn} l=0.5 ad={0.232*dn} as={0.232*dn} pd={0.8*dn+0.58} ps={0.8*dn+0.58}
XMP4 GN PG_IOB NN VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={0.8*dn} l=0.5 ad={0.232*dn} as={0.232*dn} pd={0.8*dn+0.58} ps={0.8*dn+0.58}
XMN3 GN PD_IO_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={0.42*dn} l=0.5 ad={0.1218*dn} as={0.1218*dn} pd={0.42*dn+0.58} ps={0.42*dn+0.58}
XMN4 GN PG_IOB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={0.42*dn} l=0.5 ad={0.1218*dn} as={0.1218*dn} pd={0.42*dn+0.58} ps={0.42*dn+0.58}

* gate wiring to the units
* wire load estimate
Cw1 GP VSS {2e-15*up}
* wire load estimate
Cw2 GN VSS {2e-15*dn}

.ends predriver
