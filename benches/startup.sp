startup : bias currents after a 1 us and a 50 us supply ramp
* ----------------------------------------------------------------------------
* startup.sp : settling of the bias currents from a supply ramp
* ----------------------------------------------------------------------------

.param period     = 488.28125n
.param edge       = 2n
.param rclock     = 200
.param rsource    = 1k
.param ramp_fast  = 1u
.param ramp_slow  = 50u
.param onset      = 0.9
.param stop_fast  = 113
.param stop_slow  = 184
.param tail       = 4
.param samples    = 16
.param coarse     = 0.02
.param fine       = 0.002
.param trial_wait = 24

.csparam supply      = {vdd}
.csparam period      = {period}
.csparam ramp_fast   = {ramp_fast}
.csparam ramp_slow   = {ramp_slow}
.csparam onset       = {onset}
.csparam stop_fast   = {stop_fast*period}
.csparam stop_slow   = {stop_slow*period}
.csparam tail        = {tail}
.csparam step        = {period/samples}
.csparam coarse      = {coarse}
.csparam fine        = {fine}
.csparam first_trial = {trial_wait*period}

* ============================================================================
* Supply, reference, clock and inputs
* ============================================================================
vsupply    vdd  0 pwl(0 0 {ramp_fast} {vdd})
vreference vref 0 {vref}
vclock     clocksource 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
rclock     clocksource clk {rclock}
rsourcep   vref vinp {rsource}
rsourcen   vref vinn {rsource}

* ============================================================================
* Blocks, wired as in the top cell
* ============================================================================
* Data and strobe are held at the rails, and the codes at the tuning logic's
* reset values (ramp 101, loop 6), so all of them follow the supply.
xint1 vdd 0 vinp vinn sum1p sum1n out1p out1n out2n out2p vref ibias1_load iref1_load
+ 0 vdd vdd 0 integrator1
xint2 vdd 0 out1p out1n sum2p sum2n out2p out2n vref ibias2_load iref2_load
+ 0 vdd vdd 0 integrator2
xdac  vdd 0 clk vdd 0 vref irefd_load iramp_load 0 vdd vdd 0 0 vdd 0 vdd 0 tune
+ sum1p sum1n sum2p sum2n shaped_dac
xbias vdd 0 vref ibias1 ibias2 iref1 iref2 irefd iramp bias

* ammeters
vammeter1 ibias1 ibias1_load 0
vammeter2 ibias2 ibias2_load 0
vammeter3 iref1  iref1_load  0
vammeter4 iref2  iref2_load  0
vammeter5 irefd  irefd_load  0
vammeter6 iramp  iramp_load  0

* wire loads
cwire1  sum1p  0 20f
cwire2  sum1n  0 20f
cwire3  sum2p  0 15f
cwire4  sum2n  0 15f
cwire5  out1p  0 15f
cwire6  out1n  0 15f
cwire7  out2p  0 20f
cwire8  out2n  0 20f
cwire9  clk    0 40f
cwire10 iramp  0 10f
cwire11 irefd  0 10f
cwire12 iref1  0 10f
cwire13 iref2  0 10f
cwire14 ibias1 0 10f
cwire15 ibias2 0 10f

* A relative tolerance of 3e-3 moved every settling time by less than 0.2 us
* against the default and cut the time points by a third.
.option reltol=3e-3 xtrtol=7 bypass=1 klu

.control
set num_threads=1
save v(vdd) i(vammeter1) i(vammeter2) i(vammeter3) i(vammeter4) i(vammeter5) i(vammeter6)

* Each current is averaged over the clock period that ends at each time
* point, because the ramp current moves with the ramp inside every period, so
* a time is at most one period late. The charge is integrated on the
* simulator's own time points before it is put on a uniform grid, to keep the
* spikes at the edges. The final value is the mean of the last tail periods
* without the grid's end point, where the interpolation is off. A current
* whose last two tails differ by more than a quarter of a band counts as
* unsettled until the end of the run.

foreach slow 0 1
  if $slow = 0
    set ramp = fast
    set rise = $&ramp_fast
    set stop = $&stop_fast
  else
    set ramp = slow
    set rise = $&ramp_slow
    set stop = $&stop_slow
  end
  alter @vsupply[pwl] = [ 0 0 $rise $&supply ]
  tran $&step $stop
  set curplotname = startup_$ramp
  foreach probe vammeter1 vammeter2 vammeter3 vammeter4 vammeter5 vammeter6
    let charge_$probe = integ(i($probe))
  end

  linearize charge_vammeter1 charge_vammeter2 charge_vammeter3 charge_vammeter4 charge_vammeter5 charge_vammeter6
  set curplotname = charge_$ramp
  let count = length(time)
  let window = floor(period/step + 0.5)
  let ends = time[window, count - 1]
  let last_coarse = 0
  let last_fine = 0
  foreach probe vammeter1 vammeter2 vammeter3 vammeter4 vammeter5 vammeter6
    let average = (charge_{$probe}[window, count - 1] - charge_{$probe}[0, count - 1 - window])/period
    let last = length(average) - 2
    let recent = mean(average[last - tail*window, last])
    let earlier = mean(average[last - 2*tail*window, last - tail*window])
    let drift = abs(recent/earlier - 1)
    let error = abs(average[0, last]/recent - 1)
    let out_coarse = vecmax(ends[0, last]*(error gt coarse))
    let out_fine = vecmax(ends[0, last]*(error gt fine))
    if drift gt fine/4
      let out_fine = $stop
    end
    if drift gt coarse/4
      let out_coarse = $stop
    end
    let last_coarse = (last_coarse + out_coarse + abs(last_coarse - out_coarse))/2
    let last_fine = (last_fine + out_fine + abs(last_fine - out_fine))/2
  end

  * en rises at the end of each ramp, and the first trial comes trial_wait
  * periods after it.
  let start = onset*$rise
  let first_comparison = $rise + first_trial
  let settle = 1e6*(last_coarse - start)
  let settle_fine = 1e6*(last_fine - start)
  let trial_margin = 1e6*(first_comparison - last_fine)
  echo "settle_{$ramp}_us = $&settle"
  echo "settle_fine_{$ramp}_us = $&settle_fine"
  echo "trial_margin_{$ramp}_us = $&trial_margin"
end
.endc
.end
