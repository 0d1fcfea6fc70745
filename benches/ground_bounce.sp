culvert_outbuf ground bounce: one buffer and three more output stages on its codes
.include benches/package.sp
.include spice/output_stage.sp
.include spice/culvert_outbuf.sp

* four buffers on one VSSIO pin and one VDDIO pin
Vvdd vdd_board 0 pwl(0 0 20n {vdd})
Vvio vio_board 0 pwl(0 0 20n {vddio_nom*vddio_scale})
XPINVDD vdd vdd_board package_supply
XPINVIO vddio vio_board package_supply
XPINVSS vss 0 package_supply
Vref vref_src 0 pwl(0 0 20n 1.2)
Rref vref_src vref 500

* stimulus on a supply of its own; all four take the same data
* With oe_step = 1, OE rises only at 135 ns, and the legs come on at the ninth CLK falling
* edge after it (300 ns), with DOUT low, onto loads that 1 kohm board resistors have parked
* at VDDIO, so all four pull-downs start together on the typical code. The bounce is then
* read over that step alone, because the data that follows at 360 ns comes before the codes
* are valid.
.param oe_step=0
.csparam bounce_end={oe_step > 0.5 ? 355e-9 : 405e-9}
.csparam run_end={oe_step > 0.5 ? 356e-9 : 405e-9}
.csparam data_edges={oe_step > 0.5 ? 0 : 1}
Vlogic logic 0 pwl(0 0 20n {vdd})
Vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vreset reset_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Voe oe_src 0 pwl(0 0 {25n+110n*oe_step} 0 {25.1n+110n*oe_step} {vdd})
Vdout dout_src 0 pwl(0 0 360n 0 360.1n {vdd} 365n {vdd} 365.1n 0 370n 0 370.1n {vdd}
+ 375n {vdd} 375.1n 0 380n 0 380.1n {vdd} 385n {vdd} 385.1n 0 390n 0 390.1n {vdd} 395n {vdd} 395.1n 0)
XBCLK clk_src 0 0 logic logic clk sky130_fd_sc_hd__buf_2
XBRST reset_src 0 0 logic logic reset sky130_fd_sc_hd__buf_2
XBOE oe_src 0 0 logic logic oe sky130_fd_sc_hd__buf_2
XBEN 0 0 0 logic logic en sky130_fd_sc_hd__buf_2
XBD0 dout_src 0 0 logic logic dout sky130_fd_sc_hd__buf_4

XDUT dout oe clk en reset vref pad0 pstat0 pstat1 pstat2 nstat0 nstat1 nstat2
+ vstat0 vstat1 vstat2 dstat0 dstat1 dstat2 range_1v8 vdd vddio vss culvert_outbuf
XOUT1 dout pstat0 pstat1 pstat2 nstat0 nstat1 nstat2 vstat0 vstat1 vstat2 dstat0 dstat1 dstat2 range_1v8
+ pad1 pg1 pgio1 vdd vddio vss output_stage
XOUT2 dout pstat0 pstat1 pstat2 nstat0 nstat1 nstat2 vstat0 vstat1 vstat2 dstat0 dstat1 dstat2 range_1v8
+ pad2 pg2 pgio2 vdd vddio vss output_stage
XOUT3 dout pstat0 pstat1 pstat2 nstat0 nstat1 nstat2 vstat0 vstat1 vstat2 dstat0 dstat1 dstat2 range_1v8
+ pad3 pg3 pgio3 vdd vddio vss output_stage

XPIN0 pad0 load0 0 package_signal
XPIN1 pad1 load1 0 package_signal
XPIN2 pad2 load2 0 package_signal
XPIN3 pad3 load3 0 package_signal
Cload0 load0 0 5p
Cload1 load1 0 5p
Cload2 load2 0 5p
Cload3 load3 0 5p
Rpark0 load0 vio_board {oe_step > 0.5 ? 1k : 1e12}
Rpark1 load1 vio_board {oe_step > 0.5 ? 1k : 1e12}
Rpark2 load2 vio_board {oe_step > 0.5 ? 1k : 1e12}
Rpark3 load3 vio_board {oe_step > 0.5 ? 1k : 1e12}

.save v(vss) v(load0) v(load1) v(vio_board)

* The step limit, in ps. At ff_cold_high, 3.3 V, 50 ps read 81.6 mV and 20 ps 86.4 mV
* (5.5% lower), and the OE step 82.4 against 82.0 mV, for 11 against 14.5 CPU minutes a run.
.param max_step_ps=50
.csparam step_max={max_step_ps*1e-12}
.control
tran 20p $&run_end 0 $&step_max
meas tran vio avg v(vio_board) from=290n to=295n
meas tran vss_max max v(vss) from=295n to=$&bounce_end
meas tran vss_min min v(vss) from=295n to=$&bounce_end
let bounce = 1000*vss_max
if -1000*vss_min gt bounce
  let bounce = -1000*vss_min
end
echo "bounce_mv = $&bounce"

* waveforms for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata bounce_wave.txt v(vss) v(load0) v(load1) v(vio_board)

* one further stage, first rising and falling edge, when the run has data edges
if data_edges gt 0.5
  let v20 = 0.2*vio
  let v80 = 0.8*vio
  meas tran t20r when v(load1)=$&v20 rise=1 from=355n
  meas tran t80r when v(load1)=$&v80 rise=1 from=355n
  meas tran t80f when v(load1)=$&v80 fall=1 from=355n
  meas tran t20f when v(load1)=$&v20 fall=1 from=355n
  let further_rise = 0.6*vio/(t80r-t20r)/1e9
  let further_fall = 0.6*vio/(t20f-t80f)/1e9
  echo "further_rise_vns = $&further_rise"
  echo "further_fall_vns = $&further_fall"
end
.endc
.end
