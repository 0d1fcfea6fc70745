* culvert_outbuf top level
.subckt culvert_outbuf DOUT OE CLK EN RESET VREF PAD PSTAT0 PSTAT1 PSTAT2 NSTAT0 NSTAT1 NSTAT2 VSTAT0 VSTAT1 VSTAT2 RANGE_1V8 VDD VDDIO VSS

* thresholds
XDIV VREF OE TPH0 TPH1 TPL0 TPL1 TNH0 TNH1 TNL0 TNL1 TVH0 TVH1 TVL0 TVL1 VSS threshold_divider

* detectors
XPDET CLK RAMP OE VREF TPH0 TPH1 TPL0 TPL1 P_FAST P_SLOW VDD VSS p_corner_detector
XNDET CLK RAMP OE VREF TNH0 TNH1 TNL0 TNL1 N_FAST N_SLOW VDD VSS n_corner_detector
XVDET CLK RAMP OE RANGE_3V3 TVH0 TVH1 TVL0 TVL1 V_HIGH V_LOW VDD VDDIO VSS vddio_level_detector
XRDET CLK RAMP OE VREF RANGE_3V3 VDD VDDIO VSS vddio_range_detector

* encoder
XENC CLK RESET EN OE PG_CORE RANGE_3V3 P_FAST P_SLOW N_FAST N_SLOW V_HIGH V_LOW RAMP
+ PSTAT0 PSTAT1 PSTAT2 NSTAT0 NSTAT1 NSTAT2 VSTAT0 VSTAT1 VSTAT2 RANGE_1V8 VDD VSS slew_encoder

* output
XOUT DOUT PSTAT0 PSTAT1 PSTAT2 NSTAT0 NSTAT1 NSTAT2 VSTAT0 VSTAT1 VSTAT2 RANGE_1V8 PAD PG_CORE VDD VDDIO VSS output_stage

* wire load estimate
CwCLK CLK VSS 40f
* wire load estimate
CwRAMP RAMP VSS 40f

.ends culvert_outbuf
