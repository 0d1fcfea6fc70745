* culvert_outbuf top level
.subckt culvert_outbuf DOUT OE CLK EN RESET VREF PAD PSTAT0 PSTAT1 PSTAT2 NSTAT0 NSTAT1 NSTAT2
+ VSTAT0 VSTAT1 VSTAT2 DSTAT0 DSTAT1 DSTAT2 RANGE_1V8 VDD VDDIO VSS

* thresholds
XDIV VREF OE TPH0 TPH1 TPL0 TPL1 TNH0 TNH1 TNL0 TNL1 TVH0 TVH1 TVL0 TVL1 VSS threshold_divider

* detectors
* The second level detector runs on core VDD, which sets the pull-down of the 1.8 V
* voltage legs in the 1.8 V range.
XPDET CLK RAMP ARM VREF TPH0 TPH1 TPL0 TPL1 P_FAST P_SLOW VDD VSS p_corner_detector
XNDET CLK RAMP ARM VREF TNH0 TNH1 TNL0 TNL1 N_FAST N_SLOW VDD VSS n_corner_detector
XVDET CLK RAMP OE ARM RANGE_3V3 PG_IO TVH0 TVH1 TVL0 TVL1 V_HIGH V_LOW VDD VDDIO VSS vddio_level_detector
XDDET CLK RAMP OE ARM VSS VDD TVH0 TVH1 TVL0 TVL1 D_HIGH D_LOW VDD VDD VSS vddio_level_detector
XRDET CLK RAMP OE VREF PG_IO RANGE_3V3 VDD VDDIO VSS vddio_range_detector

* encoder
XENC CLK RESET EN OE PG_CORE RANGE_3V3 P_FAST P_SLOW N_FAST N_SLOW V_HIGH V_LOW D_HIGH D_LOW
+ RAMP ARM PSTAT0 PSTAT1 PSTAT2 NSTAT0 NSTAT1 NSTAT2 VSTAT0 VSTAT1 VSTAT2 DSTAT0 DSTAT1 DSTAT2
+ RANGE_1V8 VDD VSS slew_encoder

* output
XOUT DOUT PSTAT0 PSTAT1 PSTAT2 NSTAT0 NSTAT1 NSTAT2 VSTAT0 VSTAT1 VSTAT2 DSTAT0 DSTAT1 DSTAT2
+ RANGE_1V8 PAD PG_CORE PG_IO VDD VDDIO VSS output_stage

* VDD decoupling
* 10 pF against the 1 nH VDD pin, which otherwise rings with the few pF of gate load at
* every CLK edge. Bare, the 10 pF rang with the VDD and VSS pins near 1.1 GHz with a Q near
* 70. Behind 20 ohm of M4, near the 14 ohm of sqrt(L/C) for the two 1 nH pins, the damping
* ratio is 0.4 to 0.5 by hand for 2 to 3 pF of the circuit's own VDD capacitance, and a link
* run needs about 12% fewer CPU seconds.
XCDECV1 VDD DECV sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCDECV2 VDD DECV sky130_fd_pr__cap_mim_m3_1 w=50 l=50
RDECV DECV VSS sky130_fd_pr__res_generic_m4 w=0.5 l=213

* wire load estimate, divider taps to the comparators
CwTPH0 TPH0 VSS 30f
CwTPH1 TPH1 VSS 30f
CwTPL0 TPL0 VSS 30f
CwTPL1 TPL1 VSS 30f
CwTNH0 TNH0 VSS 30f
CwTNH1 TNH1 VSS 30f
CwTNL0 TNL0 VSS 30f
CwTNL1 TNL1 VSS 30f
CwTVH0 TVH0 VSS 30f
CwTVH1 TVH1 VSS 30f
CwTVL0 TVL0 VSS 30f
CwTVL1 TVL1 VSS 30f
* wire load estimate
CwCLK CLK VSS 40f
* wire load estimate
CwRAMP RAMP VSS 40f
* wire load estimate
CwARM ARM VSS 40f

.ends culvert_outbuf
