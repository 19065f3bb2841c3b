* cancellation weights at the reset code, schematic core
Vdd vdd 0 {vdd}
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 {vdd}
Vaz az 0 0
Vclk cmp_clk 0 0
Xdut rfin out code0 code1 code2 code3 az cmp_clk cmp vdd 0 frovane
Vsource source 0 dc 0 ac 1
Rs source rfin 50
RL out 0 50

.control
op
* The CS stage is four parallel copies of each device, so gm3 is their sum.
set home = $curplot
let vdd_v = v(vdd)
let dn_v = v(xdut.dn)
let dp_v = v(xdut.xcore.dp)
let y_v = v(xdut.y)
let pair_n_a = @n.xdut.xcore.xcg.xmn1.nsg13_lv_nmos[ids]
let pair_p_a = @n.xdut.xcore.xcg.xmp1.nsg13_lv_pmos[ids]
let gm_pair_n = @n.xdut.xcore.xcg.xmn1.nsg13_lv_nmos[gm]
let gmb_pair_n = @n.xdut.xcore.xcg.xmn1.nsg13_lv_nmos[gmb]
let gm_pair_p = @n.xdut.xcore.xcg.xmp1.nsg13_lv_pmos[gm]
let gm_comb_n = @n.xdut.xcore.xcomb.xmn.nsg13_lv_nmos[gm]
let gm_comb_p = @n.xdut.xcore.xcomb.xmp.nsg13_lv_pmos[gm]
let gm_cs_n = @n.xdut.xcore.xcs.xmn0.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcs.xmn1.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcs.xmn2.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcs.xmn3.nsg13_lv_nmos[gm]
let gm_cs_p = @n.xdut.xcore.xcs.xmp0.nsg13_lv_pmos[gm] + @n.xdut.xcore.xcs.xmp1.nsg13_lv_pmos[gm] + @n.xdut.xcore.xcs.xmp2.nsg13_lv_pmos[gm] + @n.xdut.xcore.xcs.xmp3.nsg13_lv_pmos[gm]
let gm_cs = gm_cs_n + gm_cs_p
let comb_n_a = @n.xdut.xcore.xcomb.xmn.nsg13_lv_nmos[ids]
let comb_p_a = @n.xdut.xcore.xcomb.xmp.nsg13_lv_pmos[ids]
let loop_a = @n.xdut.xcore.xcomb.xmy.nsg13_lv_pmos[ids]

* gate drives of the pair at 1 GHz; the pMOS source sits on xp, AC-tied to x
ac lin 1 1g 1g
let drive_n = (v(xdut.x) - v(xdut.xcore.gn))/v(xdut.x)
let drive_p = (v(xdut.xcore.xcg.xp) - v(xdut.xcore.gp))/v(xdut.x)
foreach name vdd_v dn_v dp_v y_v pair_n_a pair_p_a gm_pair_n gmb_pair_n gm_pair_p gm_comb_n gm_comb_p gm_cs comb_n_a comb_p_a loop_a
  let $name = {$home}.$name
end
set wr_singlescale
set wr_vecnames
wrdata weights.txt vdd_v dn_v dp_v y_v pair_n_a pair_p_a gm_pair_n gmb_pair_n gm_pair_p gm_comb_n gm_comb_p gm_cs comb_n_a comb_p_a loop_a drive_n drive_p
.endc
.end
