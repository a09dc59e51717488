comparator_tran : comparator decisions, delay, current, kickback, offset
* ----------------------------------------------------------------------------
* comparator_tran.sp : comparator decisions, delay, current, kickback, offset
* ----------------------------------------------------------------------------
.param tclk = 488.28125n
.param tstart = {6*tclk - tclk/2}
.param tramp  = {19*tclk - tclk/2}
.param ttop   = {67*tclk - tclk/2}
.param tlow   = {115*tclk - tclk/2}
.param offset = 0

* supply and clock
vvdd  vdd 0 pwl(0 0 1u {vdd})
vvss  vss 0 0
vclk  clk_source 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
rclk  clk_source clk 200

* input differential
* Each value is applied at the falling edge before its sampling edge. The
* sequence alternates in sign so that every decision toggles the outputs.
* A slow ramp from -24 mV to +24 mV and back then finds the offset, and a
* second run repeats the sequence centred on it, so that a mismatch sample
* is judged on its own threshold.
vdiff vdiff 0 pwl(
+ 0 -1m {tstart} -1m
+ {tstart+ 0*tclk+5n}  1m   {tstart+ 1*tclk}  1m
+ {tstart+ 1*tclk+5n} -1m   {tstart+ 2*tclk} -1m
+ {tstart+ 2*tclk+5n}  2m   {tstart+ 3*tclk}  2m
+ {tstart+ 3*tclk+5n} -2m   {tstart+ 4*tclk} -2m
+ {tstart+ 4*tclk+5n}  0.1  {tstart+ 5*tclk}  0.1
+ {tstart+ 5*tclk+5n} -0.1  {tstart+ 6*tclk} -0.1
+ {tstart+ 6*tclk+5n}  0.9  {tstart+ 7*tclk}  0.9
+ {tstart+ 7*tclk+5n} -0.9  {tstart+ 8*tclk} -0.9
+ {tstart+ 8*tclk+5n}  1m   {tstart+ 9*tclk}  1m
+ {tstart+ 9*tclk+5n} -1m   {tstart+10*tclk} -1m
+ {tstart+10*tclk+5n}  0.5  {tstart+11*tclk}  0.5
+ {tstart+11*tclk+5n} -1m   {tstart+12*tclk} -1m
+ {tstart+12*tclk+5n}  1m   {tstart+13*tclk}  1m
+ {tramp+5n} -24m  {ttop} 24m  {tlow} -24m)

* inputs through the integrator output impedance
* 100 fF stands for the wiring and the output node of integrator2.
binp  inp_source 0 v = {vref} + 0.5*(v(vdiff) + {offset})
binn  inn_source 0 v = {vref} - 0.5*(v(vdiff) + {offset})
rinp  inp_source inp 10k
rinn  inn_source inn 10k
cinp  inp 0 100f
cinn  inn 0 100f

* device under test and DAC switch loads
x1 vdd vss inp inn clk d db comparator
cd    d  0 30f
cdb   db 0 30f

* A decision on 1 mV needs reltol=1e-4. At the default tolerance the error
* near the latch's regeneration moves the threshold by a few millivolts.
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) i(vvdd) v(clk) v(d) v(db) v(x1.sr_q) v(inp) v(inn) v(inp_source) v(inn_source) v(vdiff)

* offset from the slow ramp
tran 5n 56.5u
meas tran supply find v(vdd) at=2u
let half = supply/2
let period = 488.28125n
let tup_from = 21*period
let tdown_from = 67*period
meas tran t_up when v(d)=$&half rise=1 td=$&tup_from
meas tran t_down when v(d)=$&half fall=1 td=$&tdown_from
let ts_up = t_up - period/2 - 2n
let ts_down = t_down - period/2 - 2n
meas tran v_up find v(vdiff) at=$&ts_up
meas tran v_down find v(vdiff) at=$&ts_down
let offset_v = 0.5*(v_up + v_down)
let offset_mv = offset_v*1e3
let hysteresis_mv = (v_up - v_down)*1e3

* supply current after start-up
let tmean = 6*period
meas tran supply_mean avg i(vvdd) from=$&tmean to=56u
let supply_ua = -supply_mean*1e6
echo "supply_ua = $&supply_ua"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* Vectors stay with their plot, so the values that the second run needs are
* carried over as variables.
set half = "$&half"
set offset_value = "$&offset_v"

* decision sequence about the offset
alterparam offset = $offset_value
reset
tran 5n 9.3u
let kick_p = v(inp) - v(inp_source)
let kick_d = v(inp) - v(inn) - v(vdiff) - $offset_value
let period = 488.28125n
let first = 6*period + 1n
let k = 0
let expect = 1
let errors = 0
let worst_sr = 0
let worst_d = 0
let kick = 0
let kick_diff = 0
while k < 13
  let ts = first + k*period
  let tpre = ts - 20n
  let tcheck = ts + period - 10n
  let tfall = ts + period/2 - 20n
  let twin = ts + 150n
  meas tran level find v(d) at=$&tcheck
  let errors = errors + ((level gt $half) ne (expect gt 0.5))
  meas tran sr_time trig v(clk) val=$half rise=1 td=$&tpre targ v(x1.sr_q) val=$half cross=1 td=$&tpre
  meas tran d_time trig v(clk) val=$half fall=1 td=$&tfall targ v(d) val=$half cross=1 td=$&tfall
  if sr_time gt worst_sr
    let worst_sr = sr_time
  end
  if d_time gt worst_d
    let worst_d = d_time
  end
  meas tran kick_p_max max kick_p from=$&tpre to=$&twin
  meas tran kick_p_min min kick_p from=$&tpre to=$&twin
  meas tran kick_d_max max kick_d from=$&tpre to=$&twin
  meas tran kick_d_min min kick_d from=$&tpre to=$&twin
  if abs(kick_p_max) gt kick
    let kick = abs(kick_p_max)
  end
  if abs(kick_p_min) gt kick
    let kick = abs(kick_p_min)
  end
  if abs(kick_d_max) gt kick_diff
    let kick_diff = abs(kick_d_max)
  end
  if abs(kick_d_min) gt kick_diff
    let kick_diff = abs(kick_d_min)
  end
  let expect = 1 - expect
  let k = k + 1
end

let decision_errors = errors
let delay_ns = worst_sr*1e9
let retime_delay_ns = worst_d*1e9
let kickback_mv = kick*1e3
let kickback_diff_mv = kick_diff*1e3
echo "decision_errors = $&decision_errors"
echo "delay_ns = $&delay_ns"
echo "retime_delay_ns = $&retime_delay_ns"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
.endc
.end
