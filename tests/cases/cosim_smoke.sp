Trim controller d_cosim smoke test

.param vdd=1.2

vsupply supply 0 {vdd}

* Tester pins
vclock clock_source 0 pulse(0 {vdd} 25n 100p 100p 49.9n 100n)
rclock clock_source clk 50
vreset rst_n 0 pwl(0 0 150n 0 150.1n {vdd})
vtest test_en 0 pwl(0 0 300n 0 300.1n {vdd})
vscan_en scan_en 0 0
vscan_in scan_in 0 0
vscan_load scan_load 0 0

* Comparator stand-in
* The DAC code is rebuilt from the bridge outputs and compared with a fixed
* balance in codes. The result is latched on the rising edge of cmp_clk.
vbalance balance 0 6.5
bcode code_value 0 v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)) / {vdd}
bdifference difference 0 v = v(code_value) - v(balance)
asign [difference] [above] smoke_sign
aclock [cmp_clk] [cmp_clock] smoke_adc
adecision above cmp_clock NULL NULL cmp_latched NULL smoke_latch
abridge [cmp_latched] [cmp] smoke_dac
.model smoke_sign adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p
.model smoke_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p
.model smoke_latch d_dff
.model smoke_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.include trim_ctrl_cosim.inc

.control
set num_threads=1
if $?balance
  alter vbalance dc = $balance
end
tran 1n 2.5u

meas tran supply_level find v(supply) at=2.4u
let half = supply_level / 2
meas tran first_trial_level find v(code_value) at=580n
meas tran code_level find v(code_value) at=2.4u
meas tran done_level find v(done) at=2.4u
meas tran fail_level find v(fail) at=2.4u
meas tran az_start when v(az)=$&half rise=1
meas tran az_end when v(az)=$&half fall=1
meas tran done_time when v(done)=$&half rise=1

let first_trial = floor(first_trial_level + 0.5)
let code = floor(code_level + 0.5)
let done = floor(done_level / supply_level + 0.5)
let fail = floor(fail_level / supply_level + 0.5)
let az_cycles = floor((az_end - az_start) / 100n + 0.5)
echo "first_trial = $&first_trial"
echo "az_cycles = $&az_cycles"
echo "done_time = $&done_time"
echo "code = $&code"
echo "done = $&done"
echo "fail = $&fail"
.endc
.end
