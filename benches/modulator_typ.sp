modulator_typ : whole WHARF modulator, +0.25 FS
* ----------------------------------------------------------------------------
* modulator_typ.sp : whole modulator on transistors, +0.25 FS
* ----------------------------------------------------------------------------
.param period  = 488.28125n
.param input_v = 0.25

* supply, reference and enable
vsupply   vdd 0 pwl(0 0 1u {vdd})
vreference vref 0 {vref}
venable   en 0 pwl(0 0 1u 0 1.002u {vdd})

* input through 1 kOhm per side
vinputp   sourcep 0 {vref + input_v / 2}
vinputn   sourcen 0 {vref - input_v / 2}
rsourcep  sourcep vinp 1k
rsourcen  sourcen vinn 1k

* clock through 200 Ohm, 2 ns edges, 50% duty
vclock    clocksource 0 pulse(0 {vdd} 0 2n 2n {period / 2 - 2n} {period})
rclock    clocksource clk 200

* modulator and its tuning logic
xwharf vdd 0 vinp vinn vref clk en ready code0 code1 code2 code3 dout tune wharf
.include $ROOT/build/netlist/wharf.spice
.include rc_tune_cosim.inc

* relaxed tolerance: the loop averages the timing noise that it adds, and the
* run costs about a third less
.option reltol=3e-3

.control
set num_threads=1
save v(vdd) v(dout) v(ready) v(code0) v(code1) v(code2) v(code3) i(vsupply)
tran 20n 180.175781u 0 50n
rusage all

* supply current over the decoded window
meas tran supply_mean avg i(vsupply) from=54.687500u to=179.687500u
let supply_ua = -supply_mean * 1e6

* tuned code and the time tuning took
meas tran vdd_level find v(vdd) at=53.710938u
let half = vdd_level / 2
meas tran bit0 find v(code0) at=53.710938u
meas tran bit1 find v(code1) at=53.710938u
meas tran bit2 find v(code2) at=53.710938u
meas tran bit3 find v(code3) at=53.710938u
let tuned_code = 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
meas tran ready_time when v(ready)=$&half rise=1
let ready_periods = (ready_time - 1u) / 488.28125n

wrdata dout.txt v(dout)
echo "supply_ua = $&supply_ua"
echo "tuned_code = $&tuned_code"
echo "ready_periods = $&ready_periods"
.endc
.end
