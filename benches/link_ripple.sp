culvert_outbuf link with ripple: 127-bit PRBS7 at 200 Mb/s, 100 mV p-p at 10 MHz on VDDIO
.param bits=127
* step limit in ns; 1 ns gave the same figures within 5% and took no less CPU (tt, 1.8 V)
.param max_step_ns=0.1
.param ripple_mv=100
.include benches/link_body.inc
.end
