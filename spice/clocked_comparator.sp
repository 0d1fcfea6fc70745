* Clocked latch comparator, SR output latch, threshold tap picked by its own flag
.subckt clocked_comparator STROBE IN TH0 TH1 Q QB VDD VSS wpair=4 lpair=1 nfpair=2 wtail=1 nftail=1

* tap mux
XMT0N THS QB TH0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMT0P THS Q TH0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMT1N THS Q TH1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMT1P THS QB TH1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* The ramp input sits on a large MIM, so the tap side gets a small one to take the kickback.
* At 7 x 7 um the divider taps settle with a time constant under 20 ns. At 14 x 14 it was 45 ns,
* and with the 4/1 um pair and a second level detector on the V taps it reached 150 ns.
XCTH THS VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* latch stage
* wpair, lpair, nfpair and wtail, nftail size the input pair and the tail. The level detectors
* keep the defaults, which their taps were set with. The corner detectors pass an 8/0.5 um pair
* and a 4 um tail: on their extracted latch wiring the default pair took up to 5 ns to resolve at
* ss_hot_low, and the larger one takes under 2 ns. In a level detector the larger pair moved the
* kick offset far enough to flip a V reading at nominal VDDIO.
XMTAIL TAIL STROBE VSS VSS sky130_fd_pr__nfet_01v8 w={wtail} l=0.15 nf={nftail} ad={0.145*wtail*(nftail+1)/nftail} as={0.145*wtail*(nftail+1)/nftail} pd={(nftail+1)*(wtail/nftail+0.58)/2} ps={(nftail+1)*(wtail/nftail+0.58)/2}
* 4/1 um lvt pair: 4.5 to 5 mV of offset sigma against 9 mV for 2/0.5 um. A larger pair kicks
* the 7 x 7 um tap cap harder than the ramp, and its systematic offset outgrows the gain.
XMIN1 DP IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w={wpair} l={lpair} nf={nfpair} ad={0.145*wpair*(nfpair+1)/nfpair} as={0.145*wpair*(nfpair+1)/nfpair} pd={(nfpair+1)*(wpair/nfpair+0.58)/2} ps={(nfpair+1)*(wpair/nfpair+0.58)/2}
XMIN2 DN THS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w={wpair} l={lpair} nf={nfpair} ad={0.145*wpair*(nfpair+1)/nfpair} as={0.145*wpair*(nfpair+1)/nfpair} pd={(nfpair+1)*(wpair/nfpair+0.58)/2} ps={(nfpair+1)*(wpair/nfpair+0.58)/2}
* 2/0.3 um cross-coupled pairs, longer than minimum for matching
XMLN1 OP ON DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMLN2 ON OP DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMLP1 OP ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMLP2 ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMR1 OP STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMR2 ON STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMR3 DP STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMR4 DN STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1

* output buffers, so the latch stage sees the same load whatever the flag
XMSP S OP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMSN S OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMRP R ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMRN R ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1

* SR latch
XMQP1 QX R VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMQP2 Q QB QX VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMQN1 Q R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMQN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMBP1 BX S VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMBP2 QB Q BX VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=1.84 ps=1.84
XMBN1 QB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMBN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
.ends
