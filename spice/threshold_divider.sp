* Threshold divider: res_high_po string from VREF with the taps for the P, N and V comparators
.subckt threshold_divider VREF OE TPH0 TPH1 TPL0 TPL1 TNH0 TNH1 TNL0 TNL1 TVH0 TVH1 TVL0 TVL1 VSS

* VREF decoupling
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* enable
* The string is cut at its top rather than its foot, so every tap falls to 0 V while OE is low.
* The gate drive comes from an inverter on VREF because the block has no VDD.
XMOBP OEB OE VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XMOBN OEB OE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMTOP TOP OEB VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=3.87 ps=3.87

* string
* Segment lengths from sizing/divider.py. Every hysteresis pair is 8 mV apart.
XR0 TOP TVH0 VSS sky130_fd_pr__res_high_po w=1 l=48.95
XR1 TVH0 TVH1 VSS sky130_fd_pr__res_high_po w=1 l=0.72
XR2 TVH1 TVL0 VSS sky130_fd_pr__res_high_po w=1 l=9.84
XR3 TVL0 TVL1 VSS sky130_fd_pr__res_high_po w=1 l=0.72
XR4 TVL1 TNH0 VSS sky130_fd_pr__res_high_po w=1 l=15.52
XR5 TNH0 TNH1 VSS sky130_fd_pr__res_high_po w=1 l=0.72
XR6 TNH1 TPH0 VSS sky130_fd_pr__res_high_po w=1 l=5.15
XR7 TPH0 TPH1 VSS sky130_fd_pr__res_high_po w=1 l=0.72
XR8 TPH1 TNL0 VSS sky130_fd_pr__res_high_po w=1 l=5.43
XR9 TNL0 TNL1 VSS sky130_fd_pr__res_high_po w=1 l=0.72
XR10 TNL1 TPL0 VSS sky130_fd_pr__res_high_po w=1 l=3.31
XR11 TPL0 TPL1 VSS sky130_fd_pr__res_high_po w=1 l=0.72
XR12 TPL1 VSS VSS sky130_fd_pr__res_high_po w=1 l=168.04
.ends
