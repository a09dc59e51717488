* ----------------------------------------------------------------------------
* modulator_stimulus.inc : supply, clock, enable and input of the modulator
* ----------------------------------------------------------------------------
.param period  = 488.28125n
.param input_v = 0.25

* supply, reference and enable
vsupply    vdd 0 pwl(0 0 1u {vdd})
vreference vref 0 {vref}
venable    en 0 pwl(0 0 1u 0 1.002u {vdd})

* clock through 200 Ohm, 2 ns edges, 50% duty
vclock     clocksource 0 pulse(0 {vdd} 0 2n 2n {period / 2 - 2n} {period})
rclock     clocksource clk 200

* input through 1 kOhm per side
rsourcep   sourcep vinp 1k
rsourcen   sourcen vinn 1k

* modulator and its tuning logic
xwharf vdd 0 vinp vinn vref clk dout tune strobe
+ ramp_code7 ramp_code6 ramp_code5 ramp_code4 ramp_code3 ramp_code2 ramp_code1 ramp_code0
+ loop_code3 loop_code2 loop_code1 loop_code0 wharf
.include $ROOT/build/netlist/wharf.spice
.include $ROOT/benches/rc_tune_cosim.inc

* The loop averages the timing noise that a relaxed tolerance adds. xtrtol
* undoes the trtol of 1 that ngspice forces when an XSPICE card is present.
.option reltol=3e-3 xtrtol=7 bypass=1 klu
