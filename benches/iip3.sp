Frovane two-tone linearity at the reset code
.include ../ip/core.spice
.include ../ip/sense.spice
.include ../ip/frovane.spice

Vdd vdd 0 {vdd}
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 {vdd}
Vaz az 0 0
Vclk cmp_clk 0 0
Xdut rfin out code0 code1 code2 code3 az cmp_clk cmp vdd 0 frovane

* -30 dBm available per tone at 2.35 and 2.45 GHz
V1 src1 0 dc 0 sin(0 20m 2.35g)
V2 src src1 dc 0 sin(0 20m 2.45g)
Rs src rfin 50
RL out 0 50

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 5p 80n 40n 5p
linearize v(out)
wrdata twotone.txt v(out)
.endc
.end
