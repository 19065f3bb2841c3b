Frovane detector balance against the code
.include ../ip/core.spice
.include ../ip/sense.spice
.include ../ip/frovane.spice

Vdd vdd 0 {vdd}
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0
Vaz az 0 0
Vclk cmp_clk 0 0
Xdut rfin out code0 code1 code2 code3 az cmp_clk cmp vdd 0 frovane
Vsource source 0 dc 0 ac 1
Rs source rfin 50
RL out 0 50

.control
* tone at each detector input, y tap against dn tap, with az low
set wr_singlescale
set wr_vecnames
op
set home = $curplot
let supply = v(vdd)
let code = vector(16)
let ratio = vector(16)*0
let step = 0
while step < 16
  let bit0 = supply*(step - 2*floor(step/2))
  let bit1 = supply*(floor(step/2) - 2*floor(step/4))
  let bit2 = supply*(floor(step/4) - 2*floor(step/8))
  let bit3 = supply*floor(step/8)
  alter vc0 dc = $&bit0
  alter vc1 dc = $&bit1
  alter vc2 dc = $&bit2
  alter vc3 dc = $&bit3
  ac lin 1 2.4g 2.4g
  let tap_ratio = db(mag(v(xdut.xsense.ty))/mag(v(xdut.xsense.ina)))
  set acplot = $curplot
  setplot $home
  let ratio[step] = {$acplot}.tap_ratio
  let step = step + 1
end
setscale code
wrdata balance.txt ratio
.endc
.end
