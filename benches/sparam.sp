Frovane S-parameters at the reset code
.include ../ip/core.spice
.include ../ip/sense.spice
.include ../ip/frovane.spice

Vdd vdd 0 {vdd}
* reset code 8, controller idle
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 {vdd}
Vaz az 0 0
Vclk cmp_clk 0 0
Xdut rfin out code0 code1 code2 code3 az cmp_clk cmp vdd 0 frovane

* ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
* operating point of the common-gate stack, for the record
op
let cg_x_v = v(xdut.x)
let cg_gn_v = v(xdut.xcore.gn)
let cg_gp_v = v(xdut.xcore.gp)
let cg_dn_v = v(xdut.dn)
let cg_dp_v = v(xdut.xcore.dp)
let cg_bcgn_v = v(xdut.bcgn)
echo "cg_x_v = $&cg_x_v"
echo "cg_gn_v = $&cg_gn_v"
echo "cg_gp_v = $&cg_gp_v"
echo "cg_dn_v = $&cg_dn_v"
echo "cg_dp_v = $&cg_dp_v"
echo "cg_bcgn_v = $&cg_bcgn_v"

set wr_singlescale
set wr_vecnames
sp dec 100 100meg 21g
wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
