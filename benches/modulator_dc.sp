modulator_dc : whole WHARF modulator, +0.25 FS then -0.25 FS
* ----------------------------------------------------------------------------
* modulator_dc.sp : whole modulator, +0.25 FS then -0.25 FS
* ----------------------------------------------------------------------------
.param periods = 640
.param step_at = {335 * period}

* input steps to -0.25 FS after the first decoded window
vinputp sourcep 0 pwl(0 {vref + input_v / 2} {step_at} {vref + input_v / 2} {step_at + 2n} {vref - input_v / 2})
vinputn sourcen 0 pwl(0 {vref - input_v / 2} {step_at} {vref - input_v / 2} {step_at + 2n} {vref + input_v / 2})

.include $ROOT/benches/modulator_stimulus.inc

.tran 20n {periods * period} 0 50n

.control
set num_threads=1
save v(vdd) v(clk) v(dout) v(ready) v(sourcep) v(sourcen)
+ v(loop_code3) v(loop_code2) v(loop_code1) v(loop_code0) v(ramp_code7) v(ramp_code6)
+ v(ramp_code5) v(ramp_code4) v(ramp_code3) v(ramp_code2) v(ramp_code1) v(ramp_code0)
run
rusage all
set wr_singlescale
set wr_vecnames
let vin = v(sourcep) - v(sourcen)
wrdata wave.txt v(clk) v(dout) v(ready) vin
source $ROOT/benches/modulator_code.ctl
.endc
.end
