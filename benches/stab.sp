Frovane y DC loop gain, broken at the loop amplifier's input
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
Rs rfin 0 50
RL out 0 50

* The amplifier's input gate draws no current, so driving it through a large capacitor breaks the
* loop there for AC while the loop still sets the operating point. The node is named as in the
* extracted core, which is flat.
Cbreak xdut.xcore.xcomb_ys inject 1
Vinject inject 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
let loop_gain = -v(xdut.y)/v(xdut.xcore.xcomb_ys)
wrdata loop.txt loop_gain
.endc
.end
