Frovane bias start-up after a supply ramp
.include ../ip/core.spice
.include ../ip/sense.spice
.include ../ip/frovane.spice

* 100 ns ramp from 100 ns
Vdd vdd 0 pwl(0 0 100n 0 200n {vdd})
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 pwl(0 0 100n 0 200n {vdd})
Vaz az 0 0
Vclk cmp_clk 0 0
Xdut rfin out code0 code1 code2 code3 az cmp_clk cmp vdd 0 frovane
Rs rfin 0 50
RL out 0 50

.control
set wr_singlescale
set wr_vecnames
save v(xdut.iref) v(xdut.bcgn) v(xdut.bcgp) v(xdut.bff) v(xdut.bcombn) v(xdut.bcombp) v(xdut.bbuf) v(xdut.bdet) v(xdut.bcsn) v(xdut.bcsp) i(Vdd)
tran 0.5n 3u
wrdata settle.txt v(xdut.iref) v(xdut.bcgn) v(xdut.bcgp) v(xdut.bff) v(xdut.bcombn) v(xdut.bcombp) v(xdut.bbuf) v(xdut.bdet) v(xdut.bcsn) v(xdut.bcsp) i(Vdd)
.endc
.end
