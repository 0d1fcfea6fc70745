* Predriver of one 1.8 V leg part: core gating, then GP and GN stages without a level shifter
.subckt predriver_1v8 UPB DN EN_P EN_N GP GN VDD VDDIO VSS up=5 dn=1

* widths (um), at least the kit's 0.42 um
* up is the GP pull-down and dn the GN pull-up. Both are small against their leg (0.06 and
* 0.045 um per um), so the leg gates ramp in 0.2 to 0.25 ns at ff_cold_high, which holds the
* VSSIO bounce of four buffers near 110 mV.
.param wgpn={max(0.42, up)}
.param wgpp={max(0.42, 1.5*up)}
.param wpup={max(0.42, up)}
.param wpun={max(0.42, 0.4*up)}
.param wgnp={max(0.42, dn)}
.param wgnn={max(0.42, 0.2*dn)}
.param wpdn={max(0.42, 0.8*dn)}
.param wpdp={max(0.42, 0.2*dn)}

* enable inversion
XMEP ENB_P EN_P VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMEN ENB_P EN_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1

* pull-up request, PU = nor(UPB, ENB_P)
XMUP1 PUM ENB_P VDD VDD sky130_fd_pr__pfet_01v8 w={wpup} l=0.15 ad={0.29*wpup} as={0.29*wpup} pd={wpup+0.58} ps={wpup+0.58}
XMUP2 PU UPB PUM VDD sky130_fd_pr__pfet_01v8 w={wpup} l=0.15 ad={0.29*wpup} as={0.29*wpup} pd={wpup+0.58} ps={wpup+0.58}
XMUN1 PU UPB VSS VSS sky130_fd_pr__nfet_01v8 w={wpun} l=0.15 ad={0.29*wpun} as={0.29*wpun} pd={wpun+0.58} ps={wpun+0.58}
XMUN2 PU ENB_P VSS VSS sky130_fd_pr__nfet_01v8 w={wpun} l=0.15 ad={0.29*wpun} as={0.29*wpun} pd={wpun+0.58} ps={wpun+0.58}

* GP stage
* The NMOS is the only device between core logic and the pull-up's gate. The PMOS has its
* gate at core levels, so it is off only while VDDIO - VDD stays below its threshold (the
* 1.8 V range), and with VDD at 0 V it holds GP at VDDIO.
XMGPN GP PU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wgpn} l=0.5 ad={0.29*wgpn} as={0.29*wgpn} pd={wgpn+0.58} ps={wgpn+0.58}
XMGPP GP PU VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={wgpp} l=0.5 ad={0.29*wgpp} as={0.29*wgpp} pd={wgpp+0.58} ps={wgpp+0.58}

* pull-down request, PD_N = nand(DN, EN_N)
* Its NMOS are g5v0d10v5 on purpose. The rise path has one slow g5v0d10v5 NMOS stage (GP),
* and this gives the fall path one too, so VDD, temperature and the N corner move both
* paths alike. With 1.8 V devices here the fall led the rise by 90 to 180 ps more at
* ss_hot_low than at ff_cold_high.
XMDN1 PDM EN_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wpdn} l=0.5 ad={0.29*wpdn} as={0.29*wpdn} pd={wpdn+0.58} ps={wpdn+0.58}
XMDN2 PD_N DN PDM VSS sky130_fd_pr__nfet_g5v0d10v5 w={wpdn} l=0.5 ad={0.29*wpdn} as={0.29*wpdn} pd={wpdn+0.58} ps={wpdn+0.58}
XMDP1 PD_N DN VDD VDD sky130_fd_pr__pfet_01v8 w={wpdp} l=0.15 ad={0.29*wpdp} as={0.29*wpdp} pd={wpdp+0.58} ps={wpdp+0.58}
XMDP2 PD_N EN_N VDD VDD sky130_fd_pr__pfet_01v8 w={wpdp} l=0.15 ad={0.29*wpdp} as={0.29*wpdp} pd={wpdp+0.58} ps={wpdp+0.58}

* GN stage, on VDD
* GN never exceeds VDD, so 1.8 V devices serve. A g5v0d10v5 stage at 1.62 V of gate drive
* spread the rise against fall delay over 280 ps between the corners.
* The turn-off NMOS is weak (0.2 of the PMOS), because a fast discharge of the leg gates
* kicks VSSIO just before the pull-up turns on.
XMGNP GN PD_N VDD VDD sky130_fd_pr__pfet_01v8 w={wgnp} l=0.15 ad={0.29*wgnp} as={0.29*wgnp} pd={wgnp+0.58} ps={wgnp+0.58}
XMGNN GN PD_N VSS VSS sky130_fd_pr__nfet_01v8 w={wgnn} l=0.15 ad={0.29*wgnn} as={0.29*wgnn} pd={wgnn+0.58} ps={wgnn+0.58}

* wire load estimate
CwPU PU VSS 5f
* wire load estimate
CwPD PD_N VSS 5f

.ends predriver_1v8
