tune_cosim : rc_tune through d_cosim, two target codes
* ----------------------------------------------------------------------------
* tune_cosim.sp : rc_tune through d_cosim, two target codes
* ----------------------------------------------------------------------------
.param tclk  = 488.28125n
.param ten_a = 1u
.param ten_b = 50u
.param tend  = 100u
.param target_a = 3
.param target_b = 12

* supply, clock and enable
vvdd   vdd 0 pwl(0 0 1u {vdd})
vclk   clk_source 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
rclk   clk_source clk 200
cclk   clk 0 50f
ven    en 0 pwl(0 0 {ten_a} 0 {ten_a+2n} {vdd} {ten_b-5u} {vdd} {ten_b-5u+2n} 0 {ten_b} 0 {ten_b+2n} {vdd})

* tuning comparison stand-in
* An ideal comparison of the code with the target stands in for the bias cell,
* because this bench tests only the logic and the bridges. The target changes
* while en is low.
vtarget target 0 pwl(0 {target_a} {ten_b-2u} {target_a} {ten_b-2u+1n} {target_b})
bcode  code_value 0 v = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
btune  tune_ideal 0 v = {vdd} * u(v(code_value) - v(target) - 0.5)
rtune  tune_ideal tune 1k
ctune  tune 0 20f

* loads
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
cready ready 0 20f

.include rc_tune_cosim.inc

.control
set num_threads=1
save code_value ready en
tran 2n 100u
meas tran final_code_a find v(code_value) at=44u
meas tran final_code_b find v(code_value) at=99u
meas tran ready_a when v(ready)=0.9 rise=1
meas tran ready_b when v(ready)=0.9 rise=2
let ready_periods = (ready_a - 1u) / 488.28125n
let ready_periods_b = (ready_b - 50u) / 488.28125n
let tune_errors = (abs(final_code_a - 3) gt 0.1) + (abs(final_code_b - 12) gt 0.1)
echo "final_code_a = $&final_code_a"
echo "final_code_b = $&final_code_b"
echo "ready_periods = $&ready_periods"
echo "ready_periods_b = $&ready_periods_b"
echo "tune_errors = $&tune_errors"
.endc
.end
