modulator_typ : whole WHARF modulator, +0.25 FS
* ----------------------------------------------------------------------------
* modulator_typ.sp : whole modulator on transistors, +0.25 FS
* ----------------------------------------------------------------------------
.param periods = 340
.param settled = 100

vinputp sourcep 0 {vref + input_v / 2}
vinputn sourcen 0 {vref - input_v / 2}

.include $ROOT/benches/modulator_stimulus.inc

* supply and reference currents once the code has settled
.tran 20n {periods * period} 0 50n
.meas tran supply_mean avg i(vsupply) from={settled * period} to={periods * period}
.meas tran vref_mean avg i(vreference) from={settled * period} to={periods * period}
.meas tran supply_ua param='-supply_mean * 1e6'
.meas tran vref_ua param='abs(vref_mean) * 1e6'

.control
set num_threads=1
save v(vdd) v(clk) v(dout) v(ready) v(sourcep) v(sourcen) i(vsupply) i(vreference)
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
