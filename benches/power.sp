Frovane supply power, idle test logic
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

.control
save i(Vdd) v(vdd)
tran 1n 2u
meas tran supply_a avg i(Vdd) from=1.5u to=2u
meas tran supply_v avg v(vdd) from=1.5u to=2u
let power_mw = -supply_a*supply_v*1000
echo "power_mw = $&power_mw"
.endc
.end
