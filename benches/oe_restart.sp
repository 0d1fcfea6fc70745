culvert_outbuf re-enable: codes read, 8 CLK cycles disabled, 16 bits from 10 cycles after OE rises again
* vddio_first, when above 0, is VDDIO's scale for the first enable; VDDIO then moves to the
* corner's own scale while the buffer is disabled
.param vddio_first=0
.param first_scale={vddio_first > 0 ? vddio_first : vddio_scale}
.include benches/link_fixture.inc
.include benches/restart_pattern.inc

* board supplies, from 0 V
Vvdd vdd_board 0 pwl(0 0 20n {vdd})
Vvio vio_board 0 pwl(0 0 20n {vddio_nom*first_scale} 320n {vddio_nom*first_scale}
+ 420n {vddio_nom*vddio_scale})

* logic inputs
Vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vreset reset_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Ven en_src 0 0

.save v(load) v(dout) v(oe) v(vio_board) v(reset) v(pstat0) v(pstat1) v(pstat2)
+ v(nstat0) v(nstat1) v(nstat2) v(vstat0) v(vstat1) v(vstat2) v(dstat0) v(dstat1) v(dstat2) v(range_1v8)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 755n 0 0.1n
wrdata restart_wave.txt v(load) v(dout) v(oe) v(vio_board) v(reset) v(pstat0) v(pstat1) v(pstat2) v(nstat0) v(nstat1) v(nstat2) v(vstat0) v(vstat1) v(vstat2) v(dstat0) v(dstat1) v(dstat2) v(range_1v8)
.endc
.end
