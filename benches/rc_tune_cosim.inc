* ----------------------------------------------------------------------------
* rc_tune_cosim.inc : rc_tune in Icarus through d_cosim
* ----------------------------------------------------------------------------
* The object is built by make into build/rtl, and signoff replaces $ROOT by
* the project root in every deck line, .model lines included.
* d_cosim takes the module's ports in declaration order and each bus MSB
* first, so the output vector runs ramp_code[7] to ramp_code[0], then
* loop_code[3] to loop_code[0], strobe and ready.

* models
.model rc_tune_logic   d_cosim     simulation="ivlng" sim_args=["$ROOT/build/rtl/rc_tune.vvp"]
.model rc_tune_sense   adc_bridge  in_low={0.5*vdd} in_high={0.5*vdd}
.model rc_tune_drive   dac_bridge  out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=2n t_fall=2n input_load=1e-15

* inputs
arc_tune_sense [clk en tune] [rc_tune_clk rc_tune_en rc_tune_tune] rc_tune_sense

* logic
arc_tune_logic [rc_tune_clk rc_tune_en rc_tune_tune]
+ [rc_tune_ramp_code7 rc_tune_ramp_code6 rc_tune_ramp_code5 rc_tune_ramp_code4
+  rc_tune_ramp_code3 rc_tune_ramp_code2 rc_tune_ramp_code1 rc_tune_ramp_code0
+  rc_tune_loop_code3 rc_tune_loop_code2 rc_tune_loop_code1 rc_tune_loop_code0
+  rc_tune_strobe rc_tune_ready] rc_tune_logic

* outputs
arc_tune_drive
+ [rc_tune_ramp_code7 rc_tune_ramp_code6 rc_tune_ramp_code5 rc_tune_ramp_code4
+  rc_tune_ramp_code3 rc_tune_ramp_code2 rc_tune_ramp_code1 rc_tune_ramp_code0
+  rc_tune_loop_code3 rc_tune_loop_code2 rc_tune_loop_code1 rc_tune_loop_code0
+  rc_tune_strobe rc_tune_ready]
+ [ramp_code7 ramp_code6 ramp_code5 ramp_code4 ramp_code3 ramp_code2 ramp_code1 ramp_code0
+  loop_code3 loop_code2 loop_code1 loop_code0 strobe ready] rc_tune_drive
