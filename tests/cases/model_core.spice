* core, extracted (a few lines of the drawn core's netlist, for the noise grouping)
.subckt core x y dn bcgn bcgp bff bcsn bcsp bcombn bcombp vdd vss
X8 xcs_ng bcsn vss rppd l=10u w=0.5u b=0
X67 x vss vss rppd l=1.7u w=0.5u b=0
X131 dn vdd vss rppd l=6u w=2u b=0
XM4_0 vss xcs_ng xcs_cn vss sg13_lv_nmos w=24u l=0.13u ng=12
XM6_0 dp gp xcg_xp xcg_xp sg13_lv_pmos w=12u l=0.13u ng=8
XM11_0 dn gn x vss sg13_lv_nmos w=16u l=0.13u ng=8
XM13_0 xff_out xff_ng vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XM14_0 y xcomb_pg vdd vdd sg13_lv_pmos w=20u l=0.13u ng=5
X73 dp vss vss rppd l=6u w=2u b=0
.ends core
