culvert_outbuf link: 64-bit PRBS7 at 200 Mb/s through the package into 5 pF
.param bits=64
* step limit in ns; 1 ns gave the same figures within 5% and took no less CPU (tt, 1.8 V)
.param max_step_ns=0.1
.param ripple_mv=0
.include benches/link_body.inc
.end
