stability : loop gain of the integrator and bias reference loops
* ----------------------------------------------------------------------------
* stability.sp : loop gains and phase margins of every feedback loop
* ----------------------------------------------------------------------------

.param fstart  = 10
.param fstop   = 1g
.param points  = 20
.param rsource = 1k
.param lhold   = 1g

.csparam supply = {vdd}
.csparam fstart = {fstart}
.csparam fstop  = {fstop}
.csparam points = {points}

* ============================================================================
* Supply, reference, inputs and codes
* ============================================================================
vsupply    vdd  0 {vdd}
vreference vref 0 {vref}
rsourcep   vref vinp {rsource}
rsourcen   vref vinn {rsource}

vloop0     loop_code0 0 0
vloop1     loop_code1 0 0
vloop2     loop_code2 0 0
vloop3     loop_code3 0 0

* ============================================================================
* Blocks, wired as in the top cell
* ============================================================================
* The clock is held low, so the comparator precharges and the DAC is neither
* reset nor dumped. Data is held at +1, the strobe low and the ramp code at
* the tuning logic's reset value (101).
xint1 vdd 0 vinp vinn sum1p sum1n out1p out1n out2n out2p vref ibias1 iref1
+ loop_code0 loop_code1 loop_code2 loop_code3 integrator1
xint2 vdd 0 out1p out1n sum2p sum2n out2p out2n vref ibias2 iref2
+ loop_code0 loop_code1 loop_code2 loop_code3 integrator2
xcomp vdd 0 out2p out2n 0 dout doutb comparator
xdac  vdd 0 0 vdd 0 vref irefd iramp 0 vdd vdd 0 0 vdd 0 vdd 0 tune
+ sum1p sum1n sum2p sum2n shaped_dac
xbias vdd 0 vref ibias1 ibias2 iref1 iref2 irefd iramp bias

* wire loads
cwire1  sum1p  0 20f
cwire2  sum1n  0 20f
cwire3  sum2p  0 15f
cwire4  sum2n  0 15f
cwire5  out1p  0 15f
cwire6  out1n  0 15f
cwire7  out2p  0 20f
cwire8  out2n  0 20f
cwire9  dout   0 15f
cwire10 doutb  0 15f
cwire11 iramp  0 10f
cwire12 irefd  0 10f
cwire13 iref1  0 10f
cwire14 iref2  0 10f
cwire15 ibias1 0 10f
cwire16 ibias2 0 10f

* The DAC's output sources are DC while its sinks only pulse, so no static
* DAC state balances them, and the operating point would lift the summing
* nodes by 0.24 V to 0.37 V. These inductors hold each summing node at vref
* in the operating point only and are open over the whole sweep.
lhold1p sum1p vref {lhold}
lhold1n sum1n vref {lhold}
lhold2p sum2p vref {lhold}
lhold2n sum2n vref {lhold}

.control
set num_threads=1
save v(xint1.ap) v(xint1.an) v(out1p) v(out1n) i(v.xint1.vprobep) i(v.xint1.vproben)
+ v(xint2.ap) v(xint2.an) v(out2p) v(out2n) i(v.xint2.vprobep) i(v.xint2.vproben)
+ v(xbias.fb) v(xbias.fbg) i(v.xbias.vprb)

* Each loop is measured with voltage and then current injection at its break
* point, and the two combine as T = (Tv*Ti - 1)/(Tv + Ti + 2), which keeps
* the loading on both sides of the break. Tv = -v(driver)/v(load), and
* Ti = -i/(i + i_injected), where i flows from the driver side into the load
* side through the probe. T is kept in the plot of the current injection,
* and that plot is named after its loop as soon as it is made.
set loop_plots = ( )

* ============================================================================
* Integrator loops
* ============================================================================
* The cell's probes break both loops at the OTA outputs. A differential
* injection drives the n probes at 180 degrees.

foreach stage 1 2
  foreach code 0 15
    let level = supply*$code/15
    alter vloop0 dc = $&level
    alter vloop1 dc = $&level
    alter vloop2 dc = $&level
    alter vloop3 dc = $&level
    foreach nphase 180 0
      if $nphase = 180
        set mode = dm
      else
        set mode = cm
      end
      let sign = cos(pi*$nphase/180)

      alter @v.xint{$stage}.vprobep[acmag] = 1
      alter @v.xint{$stage}.vproben[acmag] = 1
      alter @v.xint{$stage}.vproben[acphase] = $nphase
      ac dec $&points $&fstart $&fstop
      set plot_voltage = $curplot
      let tv = -(v(xint{$stage}.ap) + sign*v(xint{$stage}.an))/(v(out{$stage}p) + sign*v(out{$stage}n))
      alter @v.xint{$stage}.vprobep[acmag] = 0
      alter @v.xint{$stage}.vproben[acmag] = 0

      alter @i.xint{$stage}.iprobep[acmag] = 1
      alter @i.xint{$stage}.iproben[acmag] = 1
      alter @i.xint{$stage}.iproben[acphase] = $nphase
      ac dec $&points $&fstart $&fstop
      set curplotname = int{$stage}_{$mode}_code{$code}
      set loop_plots = ( $loop_plots $curplot )
      let ip = i(v.xint{$stage}.vprobep) + sign*i(v.xint{$stage}.vproben)
      let ti = -ip/(ip + 2)
      let t = ({$plot_voltage}.tv*ti - 1)/({$plot_voltage}.tv + ti + 2)
      alter @i.xint{$stage}.iprobep[acmag] = 0
      alter @i.xint{$stage}.iproben[acmag] = 0
    end
  end
end

* ============================================================================
* Bias reference loop
* ============================================================================
* VPRB and IPRB in the cell break the loop at the amplifier input.

alter @v.xbias.vprb[acmag] = 1
ac dec $&points $&fstart $&fstop
set plot_voltage = $curplot
let tv = -v(xbias.fb)/v(xbias.fbg)
alter @v.xbias.vprb[acmag] = 0

alter @i.xbias.iprb[acmag] = 1
ac dec $&points $&fstart $&fstop
set curplotname = reference
set loop_plots = ( $loop_plots $curplot )
let ip = i(v.xbias.vprb)
let ti = -ip/(ip + 1)
let t = ({$plot_voltage}.tv*ti - 1)/({$plot_voltage}.tv + ti + 2)
alter @i.xbias.iprb[acmag] = 0

* ============================================================================
* Margins
* ============================================================================
* T is interpolated between the two points around each unity crossing, and
* its phase is taken from that complex value, so a wrap between points cannot
* shift it. A loop that crosses unity more than once is judged at its first
* and at its last crossing. A loop that never falls through unity prints no
* number, which fails the row.

foreach loop_plot $loop_plots
  setplot $loop_plot
  set loop = $curplotname
  let count = length(t)
  let gain = db(t)
  let above = gain ge 0
  let index = vector(count - 1)
  let fall = above[0, count - 2]*(1 - above[1, count - 1])
  let change = abs(above[0, count - 2] - above[1, count - 1])
  if vecmax(fall) = 0
    echo "pm_{$loop}_deg = none"
    echo "fc_{$loop}_mhz = none"
  else
    let first = vecmin(index + count*(1 - fall))
    let last = vecmax(index*change)
    let pm = 360
    foreach crossing last first
      let k = $crossing
      let share = -gain[k]/(gain[k + 1] - gain[k])
      let point = t[k] + share*(t[k + 1] - t[k])
      let margin = 180 + 180*ph(point)/pi
      let pm = (pm + margin - abs(pm - margin))/2
    end
    let fc_mhz = real(frequency[k])*(real(frequency[k + 1])/real(frequency[k]))^share/1e6
    echo "pm_{$loop}_deg = $&pm"
    echo "fc_{$loop}_mhz = $&fc_mhz"
  end
end
.endc
.end
