* Body of the link benches: PRBS7 from 360 ns, ripple on VDDIO from the first data bit
.include benches/link_fixture.inc
.include benches/link_pattern.inc

* board supplies, from 0 V
Vvdd vdd_board 0 pwl(0 0 20n {vdd})
Vvio vio_src 0 pwl(0 0 20n {vddio_nom*vddio_scale})
Vripple vio_board vio_src sin(0 {ripple_mv/2000} 10meg 360n)

* logic inputs
Vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vreset reset_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Voe oe_src 0 pwl(0 0 25n 0 25.1n {vdd})
Ven en_src 0 0

.csparam data_bits={bits}
.csparam step_max={max_step_ns*1e-9}

.save v(load) v(dout) v(vio_board) v(reset) v(pstat0) v(pstat1) v(pstat2)
+ v(nstat0) v(nstat1) v(nstat2) v(vstat0) v(vstat1) v(vstat2) v(dstat0) v(dstat1) v(dstat2) v(range_1v8)

.control
set wr_singlescale
set wr_vecnames
let stop = 1e-9*(360 + 5*data_bits + 20)
tran 0.1n $&stop 0 $&step_max
echo "$&data_bits" > link_bits.txt
wrdata link_wave.txt v(load) v(dout) v(vio_board) v(reset) v(pstat0) v(pstat1) v(pstat2) v(nstat0) v(nstat1) v(nstat2) v(vstat0) v(vstat1) v(vstat2) v(dstat0) v(dstat1) v(dstat2) v(range_1v8)
.endc
