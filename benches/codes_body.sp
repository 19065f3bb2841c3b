* CG path and combiner currents at the lowest and highest code, schematic core
Vdd vdd 0 {vdd}
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0
Vaz az 0 0
Vclk cmp_clk 0 0
Xdut rfin out code0 code1 code2 code3 az cmp_clk cmp vdd 0 frovane
Rs rfin 0 50
RL out 0 50

.control
set wr_singlescale
set wr_vecnames
op
set home = $curplot
let supply = v(vdd)
let code = vector(2)*15
foreach name pair_n_a pair_p_a comb_n_a comb_p_a y_v cs_a
  let $name = vector(2)
end
let index = 0

* code 0, then every bit set
while index < 2
  if index = 1
    alter vc0 dc = $&supply
    alter vc1 dc = $&supply
    alter vc2 dc = $&supply
    alter vc3 dc = $&supply
    op
  end
  let pair_n = @n.xdut.xcore.xcg.xmn1.nsg13_lv_nmos[ids]
  let pair_p = @n.xdut.xcore.xcg.xmp1.nsg13_lv_pmos[ids]
  let comb_n = @n.xdut.xcore.xcomb.xmn.nsg13_lv_nmos[ids]
  let comb_p = @n.xdut.xcore.xcomb.xmp.nsg13_lv_pmos[ids]
  let y_dc = v(xdut.y)
* the CS nMOS is four parallel copies
  let cs = @n.xdut.xcore.xcs.xmn0.nsg13_lv_nmos[ids] + @n.xdut.xcore.xcs.xmn1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xcs.xmn2.nsg13_lv_nmos[ids] + @n.xdut.xcore.xcs.xmn3.nsg13_lv_nmos[ids]
  set point = $curplot
  setplot $home
  let pair_n_a[index] = {$point}.pair_n
  let pair_p_a[index] = {$point}.pair_p
  let comb_n_a[index] = {$point}.comb_n
  let comb_p_a[index] = {$point}.comb_p
  let y_v[index] = {$point}.y_dc
  let cs_a[index] = {$point}.cs
  let index = index + 1
end
setscale code
wrdata codes.txt pair_n_a pair_p_a comb_n_a comb_p_a y_v cs_a
.endc
.end
