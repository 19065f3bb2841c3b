* Trim controller in d_cosim, with bridges to the analog nodes (needs .param vdd)

* The d_cosim vectors follow the module port order, inputs then outputs.
* The Icarus shim maps a bus port most significant bit first, so code3
* comes ahead of code0.

atrim_ctrl_inputs [clk rst_n test_en scan_en scan_in scan_load cmp]
+ [trim_ctrl_clk trim_ctrl_rst_n trim_ctrl_test_en trim_ctrl_scan_en
+  trim_ctrl_scan_in trim_ctrl_scan_load trim_ctrl_cmp]
+ trim_ctrl_adc

atrim_ctrl [trim_ctrl_clk trim_ctrl_rst_n trim_ctrl_test_en trim_ctrl_scan_en
+           trim_ctrl_scan_in trim_ctrl_scan_load trim_ctrl_cmp]
+ [trim_ctrl_az trim_ctrl_cmp_clk trim_ctrl_code3 trim_ctrl_code2
+  trim_ctrl_code1 trim_ctrl_code0 trim_ctrl_done trim_ctrl_fail
+  trim_ctrl_scan_out]
+ trim_ctrl_cosim

atrim_ctrl_outputs [trim_ctrl_az trim_ctrl_cmp_clk trim_ctrl_code3
+                   trim_ctrl_code2 trim_ctrl_code1 trim_ctrl_code0
+                   trim_ctrl_done trim_ctrl_fail trim_ctrl_scan_out]
+ [az cmp_clk code3 code2 code1 code0 done fail scan_out]
+ trim_ctrl_dac

.model trim_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p
.model trim_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
.model trim_ctrl_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"]
