* whole IP with its test controller and one -30 dBm tone at 2.4 GHz
Vdd vdd 0 {vdd}
Xdut rfin out code0 code1 code2 code3 az cmp_clk cmp vdd 0 frovane

* source and load
Vrf tone 0 dc 0 sin(0 20m 2.4g)
Rs tone rfin 50
RL out 0 50

* tester pins through 50 ohm with 100 ps edges
Vclock clock_source 0 pulse(0 {vdd} 25n 100p 100p 49.9n 100n)
Rclock clock_source clk 50
Vreset reset_source 0 pwl(0 0 50n 0 50.1n {vdd})
Rreset reset_source rst_n 50
Vtest test_source 0 pwl(0 0 100n 0 100.1n {vdd*test_level})
Rtest test_source test_en 50
Vscan_en scan_en 0 0
Vscan_in scan_in 0 0
Vscan_load scan_load 0 0

.include trim_ctrl_cosim.inc

.control
save @n.xdut.xdac.xmd.nsg13_lv_nmos[ids] v(out) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(vdd) v(xdut.xsense.outa) v(xdut.xsense.outb) v(cmp) v(cmp_clk) v(az)
* With an XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for the whole run. We keep
* the default of the other transient benches, which cut the search at tt from 7.2 to 4.8 minutes
* with the same code; the 20 ps step limit still holds 20 points a tone period.
set xtrtol=7
tran 20p 1.4u 0 20p
meas tran dac_reset find @n.xdut.xdac.xmd.nsg13_lv_nmos[ids] at=240n
echo "search_dac = $&dac_reset"
meas tran done_level find v(done) at=1.39u
meas tran fail_level find v(fail) at=1.39u
meas tran bit0 find v(code0) at=1.39u
meas tran bit1 find v(code1) at=1.39u
meas tran bit2 find v(code2) at=1.39u
meas tran bit3 find v(code3) at=1.39u
meas tran supply find v(vdd) at=1.39u
meas tran out_pp pp v(out) from=1.35u to=1.39u
let done = floor(done_level/supply + 0.5)
let fail = floor(fail_level/supply + 0.5)
let code = floor(bit0/supply + 0.5) + 2*floor(bit1/supply + 0.5) + 4*floor(bit2/supply + 0.5) + 8*floor(bit3/supply + 0.5)
echo "search_done = $&done"
echo "search_fail = $&fail"
echo "search_code = $&code"
echo "search_out_pp = $&out_pp"
* detector difference at each strobe, for the record of the search
let difference = v(xdut.xsense.outa) - v(xdut.xsense.outb)
meas tran strobe1 when v(cmp_clk)=0.6 rise=1
meas tran strobe2 when v(cmp_clk)=0.6 rise=2
meas tran strobe3 when v(cmp_clk)=0.6 rise=3
meas tran strobe4 when v(cmp_clk)=0.6 rise=4
meas tran strobe5 when v(cmp_clk)=0.6 rise=5
meas tran step1 find difference at=strobe1
meas tran step2 find difference at=strobe2
meas tran step3 find difference at=strobe3
meas tran step4 find difference at=strobe4
meas tran step5 find difference at=strobe5
* A strobe that never came leaves its line without a number, which the driver skips.
echo "search_strobe1 = $&step1"
echo "search_strobe2 = $&step2"
echo "search_strobe3 = $&step3"
echo "search_strobe4 = $&step4"
echo "search_strobe5 = $&step5"
.endc
.end
