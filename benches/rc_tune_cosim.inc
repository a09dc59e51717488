* ----------------------------------------------------------------------------
* rc_tune_cosim.inc : rc_tune in Icarus through d_cosim
* ----------------------------------------------------------------------------
* The object is built by make into build/rtl, and signoff replaces $ROOT by
* the project root in every deck line, .model lines included.

* models
.model rc_tune_logic   d_cosim     simulation="ivlng" sim_args=["$ROOT/build/rtl/rc_tune.vvp"]
.model rc_tune_sense   adc_bridge  in_low={0.5*vdd} in_high={0.5*vdd}
.model rc_tune_drive   dac_bridge  out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=2n t_fall=2n input_load=1e-15

* bridges and logic
arc_tune_sense [clk en tune] [rc_tune_clk rc_tune_en rc_tune_tune] rc_tune_sense
arc_tune_logic [rc_tune_clk rc_tune_en rc_tune_tune]
+ [rc_tune_code3 rc_tune_code2 rc_tune_code1 rc_tune_code0 rc_tune_ready] rc_tune_logic
arc_tune_drive [rc_tune_code3 rc_tune_code2 rc_tune_code1 rc_tune_code0 rc_tune_ready]
+ [code3 code2 code1 code0 ready] rc_tune_drive
