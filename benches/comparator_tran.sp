comparator_tran : comparator between integrator2 and the DAC data inputs
* ----------------------------------------------------------------------------
* comparator_tran.sp : comparator decisions, timing, current and kickback
* ----------------------------------------------------------------------------

* ============================================================================
* Bench values
* ============================================================================
* clock and supply
.param tclk        = 488.28125n
.param clock_edge  = 2n
.param t_supply    = 1u
.param t_clock     = 8u
.param t_first     = {t_clock + clock_edge/2}

* sampling, reading and windows
.param t_change    = 20n
.param t_step      = 5n
.param t_guard     = 2n
.param t_read      = 10n
.param window      = 20n

* Mid-scale bank codes. The comparator does not depend on them, and the
* bench calibrates the gain to its input in the first run.
.param ramp_code   = 128
.param loop_code   = 8

* stimulus network and wire loads of the top cell
.param r_source    = 1k
.param r_common    = 1k
.param r_feedback  = 24k
.param gain_guess  = 0.05
.param c_sum       = 15f
.param c_output    = 20f
.param c_clock     = 40f
.param c_data      = 15f

* inputs at the comparator
.param span        = 6m
.param small       = 1m
.param double      = 2m
.param large       = 50m
.param n_hold      = 3
.param n_sweep     = 12
.param n_small     = 8
.param n_sequence  = 16

* The first run sweeps through the threshold, and the second runs the decision
* sequence with the centre and scale that the first run measured.
.param pass        = 1
.param centre      = 0
.param scale       = {1/gain_guess}
.param stop        = {pass == 1 ? t_first + (2*n_hold + 2*n_sweep + 1)*tclk
+                                : t_first + n_sequence*tclk}

.func bit(code, n) {floor(code/pow(2, n)) - 2*floor(code/pow(2, n + 1))}
.func moment(k)    {t_first + (k - 1)*tclk + t_change}
.func level(x)     {(pass == 2)*(centre + scale*x)}
.func sweep(x)     {(pass == 1)*x*span/gain_guess}

.csparam tclk      = {tclk}
.csparam clock_edge = {clock_edge}
.csparam t_first   = {t_first}
.csparam t_change  = {t_change}
.csparam window    = {window}
.csparam t_guard   = {t_guard}
.csparam t_read    = {t_read}
.csparam span      = {span}
.csparam gain_guess = {gain_guess}
.csparam n_hold    = {n_hold}
.csparam n_sweep   = {n_sweep}
.csparam n_small   = {n_small}
.csparam n_sequence = {n_sequence}

* ============================================================================
* Supply, reference and tuning state
* ============================================================================
vsupply     vdd        0    pwl(0 0 {t_supply} {vdd})
vcomparator vdd        vddc 0
vreference  vref       0    {vref}
vstrobe     strobe     0    0
vloop0      loop_code0 0    pwl(0 0 {t_supply} {vdd*bit(loop_code, 0)})
vloop1      loop_code1 0    pwl(0 0 {t_supply} {vdd*bit(loop_code, 1)})
vloop2      loop_code2 0    pwl(0 0 {t_supply} {vdd*bit(loop_code, 2)})
vloop3      loop_code3 0    pwl(0 0 {t_supply} {vdd*bit(loop_code, 3)})
vramp0      ramp_code0 0    pwl(0 0 {t_supply} {vdd*bit(ramp_code, 0)})
vramp1      ramp_code1 0    pwl(0 0 {t_supply} {vdd*bit(ramp_code, 1)})
vramp2      ramp_code2 0    pwl(0 0 {t_supply} {vdd*bit(ramp_code, 2)})
vramp3      ramp_code3 0    pwl(0 0 {t_supply} {vdd*bit(ramp_code, 3)})
vramp4      ramp_code4 0    pwl(0 0 {t_supply} {vdd*bit(ramp_code, 4)})
vramp5      ramp_code5 0    pwl(0 0 {t_supply} {vdd*bit(ramp_code, 5)})
vramp6      ramp_code6 0    pwl(0 0 {t_supply} {vdd*bit(ramp_code, 6)})
vramp7      ramp_code7 0    pwl(0 0 {t_supply} {vdd*bit(ramp_code, 7)})

* Clock through 200 Ohm with 2 ns edges. It starts once integrator2 and its
* bias have settled, because the start-up then costs far fewer time points.
vclock      clocksource 0 pulse(0 {vdd} {t_clock} {clock_edge} {clock_edge}
+                               {tclk/2 - clock_edge} {tclk})
rclock      clocksource clk 200

* ============================================================================
* Integrator2 input
* ============================================================================
* A floating source between the two stimulus nodes, centred on vref by two
* equal resistors, puts exactly opposite halves on the two sides. The sweep
* source drives the first run and the sequence source the second.
vsweep      sourcep middle pwl(
+ 0                                                  {sweep(-1)}
+ {t_first + n_hold*tclk + t_change}                 {sweep(-1)}
+ {t_first + (n_hold + n_sweep)*tclk + t_change}     {sweep(1)}
+ {t_first + (2*n_hold + n_sweep)*tclk + t_change}   {sweep(1)}
+ {t_first + (2*n_hold + 2*n_sweep)*tclk + t_change} {sweep(-1)})

* Each value moves t_change after the sampling edge before its own, once
* the decision is made. Samples 0 and 1 let the input settle. A small value
* follows a large one only after a small value of the same sign, because
* integrator2 takes more than a period to settle from a large step.
vsequence   middle sourcen pwl(
+ 0            {level(-small)}
+ {moment(2)}  {level(-small)}  {moment(2) + t_step}  {level( small)}
+ {moment(3)}  {level( small)}  {moment(3) + t_step}  {level(-small)}
+ {moment(4)}  {level(-small)}  {moment(4) + t_step}  {level( double)}
+ {moment(5)}  {level( double)} {moment(5) + t_step}  {level(-double)}
+ {moment(6)}  {level(-double)} {moment(6) + t_step}  {level( small)}
+ {moment(7)}  {level( small)}  {moment(7) + t_step}  {level(-small)}
+ {moment(8)}  {level(-small)}  {moment(8) + t_step}  {level( large)}
+ {moment(9)}  {level( large)}  {moment(9) + t_step}  {level(-large)}
+ {moment(10)} {level(-large)}  {moment(10) + t_step} {level( large)}
+ {moment(11)} {level( large)}  {moment(11) + t_step} {level(-large)}
+ {moment(12)} {level(-large)}  {moment(12) + t_step} {level(-small)}
+ {moment(13)} {level(-small)}  {moment(13) + t_step} {level( small)}
+ {moment(14)} {level( small)}  {moment(14) + t_step} {level(-small)}
+ {moment(15)} {level(-small)}  {moment(15) + t_step} {level( small)})
rcommonp    sourcep vref {r_common}
rcommonn    sourcen vref {r_common}

* integrator1 output impedance
rsourcep    sourcep out1p {r_source}
rsourcen    sourcen out1n {r_source}

* Integrator2 has no DC feedback of its own, so its offset would carry its
* outputs to a rail. A resistor of about R2/20 across each half gives a gain
* of about 0.05 and leaves the fast kickback path through Rz and C2 in
* place.
rfeedbackp  out2n sum2p {r_feedback}
rfeedbackn  out2p sum2n {r_feedback}

* ============================================================================
* Cells
* ============================================================================
xint2       vdd 0 out1p out1n sum2p sum2n out2p out2n vref ibias2 iref2
+           loop_code0 loop_code1 loop_code2 loop_code3 integrator2
x1          vddc 0 out2p out2n clk d db comparator

* ---------------------------------------------------------------- DAC and bias
* Wired as in the top cell. These two instances follow the port lists of the
* DAC and the bias, as do the strobe and ramp code sources that feed the
* DAC. The DAC outputs sit on vref in place of the integrator summing nodes,
* so that no DAC charge reaches the comparator input.
xbias       vdd 0 vref ibias1 ibias2 iref1 iref2 irefd iramp bias
xdac        vdd 0 clk d db vref irefd iramp ramp_code7 ramp_code6 ramp_code5 ramp_code4
+           ramp_code3 ramp_code2 ramp_code1 ramp_code0 strobe tune vref vref vref vref
+           shaped_dac

* wire loads of the top cell
cwire_sum2p sum2p 0 {c_sum}
cwire_sum2n sum2n 0 {c_sum}
cwire_out2p out2p 0 {c_output}
cwire_out2n out2n 0 {c_output}
cwire_clk   clk   0 {c_clock}
cwire_d     d     0 {c_data}
cwire_db    db    0 {c_data}

* A decision on 1 mV needs reltol=1e-4. At the default tolerance the error
* near the latch's regeneration moves the threshold by a few millivolts.
.option method=gear reltol=1e-4
.tran 1n {stop}

.control
set num_threads=1
save v(vdd) v(clk) v(d) v(out2p) v(out2n) v(x1.sr_q) i(vcomparator)

* ============================================================================
* Run 1: sweep through the threshold
* ============================================================================
run
meas tran supply find v(vdd) at=$&t_first
let half = supply/2
let fall_first = t_first + tclk/2 - clock_edge/2

* d transitions outside the window that opens with each falling clock edge
let above = v(d) gt half
let last = length(time) - 1
let before = last - 1
let changed = above[0,$&before] ne above[1,$&last]
let moment = time[1,$&last]
let phase = moment - fall_first - tclk*floor((moment - fall_first)/tclk)
let outside = changed*(moment gt t_first)*(phase gt window)
let window_errors = mean(outside)*length(outside)

* stimulus gain and offset at the comparator input
let input = v(out2p) - v(out2n)
let t_low = t_first + n_hold*tclk
let t_high = t_first + (2*n_hold + n_sweep)*tclk
meas tran input_low find input at=$&t_low
meas tran input_high find input at=$&t_high
let gain = (input_high - input_low)*gain_guess/(2*span)
let input_zero = (input_high + input_low)/2

* threshold on the way up and on the way down
meas tran t_up when v(d)=$&half rise=1 td=$&t_low
meas tran t_down when v(d)=$&half fall=1 td=$&t_high
let sample_up = t_first + tclk*floor((t_up - t_first)/tclk)
let sample_down = t_first + tclk*floor((t_down - t_first)/tclk)
let previous_up = sample_up - tclk
let previous_down = sample_down - tclk
meas tran input_up find input at=$&sample_up
meas tran input_below find input at=$&previous_up
meas tran input_down find input at=$&sample_down
meas tran input_above find input at=$&previous_down
let threshold_up = (input_up + input_below)/2
let threshold_down = (input_down + input_above)/2
let threshold = (threshold_up + threshold_down)/2
let offset_mv = threshold*1e3
let hysteresis_mv = (threshold_up - threshold_down)*1e3
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* Vectors stay with their plot, so the values that the second run needs are
* carried over as variables.
let centre_value = (threshold - input_zero)/gain
let scale_value = 1/gain
set half = "$&half"
set threshold = "$&threshold"
set window_errors = "$&window_errors"
set centre_value = "$&centre_value"
set scale_value = "$&scale_value"

* ============================================================================
* Run 2: decision sequence about the threshold
* ============================================================================
alterparam pass = 2
alterparam centre = $centre_value
alterparam scale = $scale_value
reset
run

let above = v(d) gt $half
let last = length(time) - 1
let before = last - 1
let changed = above[0,$&before] ne above[1,$&last]
let moment = time[1,$&last]
let fall_first = t_first + tclk/2 - clock_edge/2
let phase = moment - fall_first - tclk*floor((moment - fall_first)/tclk)
let outside = changed*(moment gt t_first)*(phase gt window)
let d_window_errors = $window_errors + mean(outside)*length(outside)

* Each decision is judged against the input measured at its own sampling
* edge. Delays are taken where the decision changes, and kickback over the
* small values, whose input has settled before the edge.
let input = v(out2p) - v(out2n) - $threshold
let input_single = v(out2p)
let check_first = t_first + 2*tclk - t_read
meas tran decision find v(d) at=$&check_first
let previous = decision gt $half
let k = 2
let errors = 0
let margin = 1
let worst_sr = 0
let worst_d = 0
let kick = 0
let kick_diff = 0
while k < n_sequence
  let sample = t_first + k*tclk
  let check = sample + tclk - t_read
  let before_edge = sample - t_guard
  let after_edge = sample + t_change - t_guard
  let fall = sample + tclk/2 - t_guard
  meas tran decision find v(d) at=$&check
  meas tran at_edge find input at=$&sample
  let high = decision gt $half
  let errors = errors + (high ne (at_edge gt 0))
  if abs(at_edge) lt margin
    let margin = abs(at_edge)
  end

  if high ne previous
    meas tran sr_time trig v(clk) val=$half rise=1 td=$&before_edge targ v(x1.sr_q) val=$half cross=1 td=$&before_edge
    meas tran d_time trig v(clk) val=$half fall=1 td=$&fall targ v(d) val=$half cross=1 td=$&fall
    if sr_time gt worst_sr
      let worst_sr = sr_time
    end
    if d_time gt worst_d
      let worst_d = d_time
    end
  end
  let previous = high

  if k lt n_small
    meas tran single_start find input_single at=$&before_edge
    meas tran single_max max input_single from=$&before_edge to=$&after_edge
    meas tran single_min min input_single from=$&before_edge to=$&after_edge
    meas tran diff_start find input at=$&before_edge
    meas tran diff_max max input from=$&before_edge to=$&after_edge
    meas tran diff_min min input from=$&before_edge to=$&after_edge
    let swing = max(abs(single_max - single_start), abs(single_start - single_min))
    if swing gt kick
      let kick = swing
    end
    let swing = max(abs(diff_max - diff_start), abs(diff_start - diff_min))
    if swing gt kick_diff
      let kick_diff = swing
    end
  end
  let k = k + 1
end

* supply current of the comparator alone over the sequence
let t_begin = t_first + 2*tclk
let t_end = t_first + (n_sequence - 1)*tclk
meas tran supply_mean avg i(vcomparator) from=$&t_begin to=$&t_end

let decision_errors = errors
let input_margin_mv = margin*1e3
let delay_ns = worst_sr*1e9
let retime_delay_ns = worst_d*1e9
let kickback_mv = kick*1e3
let kickback_diff_mv = kick_diff*1e3
let supply_ua = supply_mean*1e6
echo "decision_errors = $&decision_errors"
echo "input_margin_mv = $&input_margin_mv"
echo "delay_ns = $&delay_ns"
echo "retime_delay_ns = $&retime_delay_ns"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "supply_ua = $&supply_ua"
echo "d_window_errors = $&d_window_errors"
.endc
.end
