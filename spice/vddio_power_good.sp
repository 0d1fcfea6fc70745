* VDD detector in the VDDIO domain, with a copy of its flag in the core
.subckt vddio_power_good PG_IO PG_CORE VDD VDDIO VSS

* sense node
* SENSE sits high while VDD is absent and is pulled low by a VDD-gated NMOS once VDD
* is up. The only static current is the always-on pull-up chain, so it is made
* 5 x 0.42/20 um long: 30 nA at VDDIO 1.62 V and 0.4 uA at 3.63 V.
XMKEEP1 KEEP1 VSS VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMKEEP2 KEEP2 VSS KEEP1 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMKEEP3 KEEP3 VSS KEEP2 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMKEEP4 KEEP4 VSS KEEP3 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMKEEP5 SENSE VSS KEEP4 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
* While the flag is low this PMOS adds to the pull-up, so VDD must reach about 1 to 1.3 V
* (0.42/8 um) before SENSE falls. It is off once the flag is high, which gives the hysteresis.
XMHOLD SENSE GOOD VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
* 0.42/1 um: sinks the hold current at VDD 1.45 V at fs, -40 C, VDDIO 3.63 V
XMSENSE SENSE VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
* Couples SENSE up with VDDIO while the pull-ups are still below threshold, so the flag
* starts low when VDDIO comes up first.
XCUP SENSE VDDIO sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* VDDIO buffer
XMP1 GOOD SENSE VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMN1 GOOD SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMP2 PG_IO_N GOOD VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMN2 PG_IO_N GOOD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
* 4/2 um: PG_IO fans out to every final stage, but it only moves at power-up
XMP3 PG_IO PG_IO_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMN3 PG_IO PG_IO_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* wire load estimate
CwPGIO PG_IO VSS 20f

* core copy
* Thick-oxide input, powered from VDD. With VDDIO absent PG_IO is 0 V, so PG_CORE is low too.
XMP4 PG_CORE_N PG_IO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMN4 PG_CORE_N PG_IO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMP5 PG_CORE PG_CORE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMN5 PG_CORE PG_CORE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
* wire load estimate
CwPGCORE PG_CORE VSS 5f

.ends vddio_power_good
