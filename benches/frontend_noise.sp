frontend_noise : input-referred noise estimate of the front end
* ----------------------------------------------------------------------------
* frontend_noise.sp : input-referred noise estimate of the front end
* ----------------------------------------------------------------------------
* The figure is an estimate. The front end is held at ramp levels across one
* period with the data high, and the .noise spectra are weighted by the time
* spent at each level. The ramp current, the level taps and the refresh of
* the ramp copies act once per pulse, so they are added from their own
* spectra as a root sum of squares. Because the data is held, slow noise of
* the ramp current, the level string and the tail counts as it would at a
* full-scale input.

.param period      = 488.28125n
.param width       = 238n
.param coupling    = 0.93
.param levels      = 24
.param split_step  = 4
.param band_low    = 20
.param band_high   = 16k
.param band_points = 10
.param aliases     = {floor(levels*period/(8*width))}
.param ramp_code   = 128
.param loop_code   = 8
.param hold        = 1
.param free        = 1e15
.param tap_hold    = 1
.param tap_free    = 1e-18
.param divider     = 1g
.param servo_r     = 1g
.param servo_c     = 1
.param servo_diff  = 1m
.param servo_mode  = 1
.param check_input = 10m
.param copy_freq   = 1meg
.param op_limit    = 20m
.param rin_limit   = 0.05

.csparam period      = {period}
.csparam ramp_time   = {2*width}
.csparam coupling    = {coupling}
.csparam levels      = {levels}
.csparam split_step  = {split_step}
.csparam band_low    = {band_low}
.csparam band_high   = {band_high}
.csparam band_points = {band_points}
.csparam aliases     = {aliases}
.csparam hold        = {hold}
.csparam free        = {free}
.csparam tap_free    = {tap_free}
.csparam check_input = {check_input}
.csparam copy_freq   = {copy_freq}
.csparam reference   = {vref}
.csparam op_limit    = {op_limit}
.csparam rin_limit   = {rin_limit}

* ============================================================================
* Supply, reference and input
* ============================================================================
* One floating source drives the input, centred on vref by two noiseless
* resistors, so the input is purely differential.
vsupply    vdd  0 {vdd}
vreference vref 0 {vref}
vinput     inputp inputn dc 0 ac 1
rcentrep   inputp vref {hold} noisy=0
rcentren   inputn vref {hold} noisy=0
vsensep    inputp vinp 0
vsensen    inputn vinn 0

* ============================================================================
* Static logic and codes
* ============================================================================
* Clock low, so the DAC is neither reset nor dumped, data high into out1p,
* tuning comparator idle, both banks at mid-scale.
vclock     clk    0 0
vdata      d      0 {vdd}
vdatab     db     0 0
vstrobe    strobe 0 0

vramp7     ramp_code7 0 {vdd*(floor(ramp_code/128) - 2*floor(ramp_code/256))}
vramp6     ramp_code6 0 {vdd*(floor(ramp_code/64) - 2*floor(ramp_code/128))}
vramp5     ramp_code5 0 {vdd*(floor(ramp_code/32) - 2*floor(ramp_code/64))}
vramp4     ramp_code4 0 {vdd*(floor(ramp_code/16) - 2*floor(ramp_code/32))}
vramp3     ramp_code3 0 {vdd*(floor(ramp_code/8) - 2*floor(ramp_code/16))}
vramp2     ramp_code2 0 {vdd*(floor(ramp_code/4) - 2*floor(ramp_code/8))}
vramp1     ramp_code1 0 {vdd*(floor(ramp_code/2) - 2*floor(ramp_code/4))}
vramp0     ramp_code0 0 {vdd*(ramp_code - 2*floor(ramp_code/2))}
vloop3     loop_code3 0 {vdd*(floor(loop_code/8) - 2*floor(loop_code/16))}
vloop2     loop_code2 0 {vdd*(floor(loop_code/4) - 2*floor(loop_code/8))}
vloop1     loop_code1 0 {vdd*(floor(loop_code/2) - 2*floor(loop_code/4))}
vloop0     loop_code0 0 {vdd*(loop_code - 2*floor(loop_code/2))}

* ============================================================================
* Blocks, wired as in the top cell
* ============================================================================
xbias vdd 0 vref ibias1 ibias2 iref1 iref2 irefd iramp bias
xdac  vdd 0 clk d db vref irefd iramp ramp_code7 ramp_code6 ramp_code5 ramp_code4
+ ramp_code3 ramp_code2 ramp_code1 ramp_code0 strobe tune dac1p dac1n dac2p dac2n
+ shaped_dac
vmeter1p   dac1p sum1p 0
vmeter1n   dac1n sum1n 0
vmeter2p   dac2p sum2p 0
vmeter2n   dac2n sum2n 0
xint1 vdd 0 vinp vinn sum1p sum1n out1p out1n out2n out2p vref ibias1 iref1
+ loop_code0 loop_code1 loop_code2 loop_code3 integrator1
xint2 vdd 0 out1p out1n sum2p sum2n out2p out2n vref ibias2 iref2
+ loop_code0 loop_code1 loop_code2 loop_code3 integrator2

* ============================================================================
* Ramp held at one level
* ============================================================================
* The ramp node is held through a noiseless resistor, whose voltage is the
* ramp current noise. Each copy sits on its refresh level plus the coupled
* ramp, so in band it follows its string tap as the sampled copy does.
vramp      ramphold 0 0
rramp      ramphold iramp {hold} noisy=0
vcopy1     xdac.g1 copy1 0
rcopy1     copy1 xdac.r1 {hold} noisy=0
vcopy2     xdac.g2 copy2 0
rcopy2     copy2 xdac.r2 {hold} noisy=0
vcopy3     xdac.g3 copy3 0
rcopy3     copy3 xdac.r3 {hold} noisy=0
icopy1     0 xdac.g1 dc 0 ac 0
icopy2     0 xdac.g2 dc 0 ac 0

* Level taps, held in band during the level sweep only, because their noise
* moves the crossings and is taken with its crossing weight instead
ctop       xdac.top 0 {tap_hold}
ctap1      xdac.t1  0 {tap_hold}
ctap2      xdac.r2  0 {tap_hold}
ctap3      xdac.r1  0 {tap_hold}
ctap4      xdac.r3  0 {tap_hold}

* (top + r1)/2 - (t1 + r2)/2 is half of V2 - V1 at the copies
rmidtop    xdac.top levelhigh {divider} noisy=0
rmidr1     xdac.r1  levelhigh {divider} noisy=0
rmidt1     xdac.t1  levellow  {divider} noisy=0
rmidr2     xdac.r2  levellow  {divider} noisy=0

* ============================================================================
* DC servos
* ============================================================================
* A held ramp leaves the DAC's sinks on or off for good, and nothing in the
* open loop centres the integrators. Each servo below senses through a pole
* at 0.16 nHz and feeds an ideal current into the summing nodes, which holds
* the operating point and leaves every loop open above 0.1 Hz.
gdiff1     0 sdiff1 out1p out1n {1/servo_r}
rdiff1     sdiff1 0 {servo_r} noisy=0
cdiff1     sdiff1 0 {servo_c}
gdiff1p    sum1p 0 sdiff1 0 {servo_diff}
gdiff1n    0 sum1n sdiff1 0 {servo_diff}

gmode1p    0 smode1 sum1p vref {0.5/servo_r}
gmode1n    0 smode1 sum1n vref {0.5/servo_r}
rmode1     smode1 0 {servo_r} noisy=0
cmode1     smode1 0 {servo_c}
gmode1a    sum1p 0 smode1 0 {servo_mode}
gmode1b    sum1n 0 smode1 0 {servo_mode}

gdiff2     0 sdiff2 out2p out2n {1/servo_r}
rdiff2     sdiff2 0 {servo_r} noisy=0
cdiff2     sdiff2 0 {servo_c}
gdiff2p    sum2p 0 sdiff2 0 {servo_diff}
gdiff2n    0 sum2n sdiff2 0 {servo_diff}

gmode2p    0 smode2 sum2p vref {0.5/servo_r}
gmode2n    0 smode2 sum2n vref {0.5/servo_r}
rmode2     smode2 0 {servo_r} noisy=0
cmode2     smode2 0 {servo_c}
gmode2a    sum2p 0 smode2 0 {servo_mode}
gmode2b    sum2n 0 smode2 0 {servo_mode}

.control
set num_threads=1
setplot const

* Integrator devices by noise term. A device missing from these lists is
* counted in the DAC term.
set amp_nmos    = ( xm1n xm1p xmb1 xmb2 xmb3 xmb4 xmb5 xmc1a xmc1b xmc2n xmc2p xmo1 xmo2 )
set amp_pmos    = ( xm2n xm2p xmd1 xml1 xml2 )
set bank_nmos   = ( xmrnn xmrnp xmsnn xmsnp )
set bank_pmos   = ( xmrpn xmrpp xmspn xmspp )
set int1_fixed  = ( xrcp xrcn xrzp xrzn xrsp0 xrsp1 xrsn0 xrsn1 )
set int2_fixed  = ( xrzp xrzn xrz2p xrz2n xrsp0 xrsp1 xrsn0 xrsn1 )

let fs         = 1/period
let band_width = band_high - band_low
let ramp_step  = ramp_time/levels

* ============================================================================
* Operating point at reset
* ============================================================================
* A small differential input gives R_in from the input current, since the
* servo keeps the summing nodes together.
alter vinput dc = $&check_input
op
set reset_plot = $curplot
let t_rin   = check_input/(i(vsensep) - i(vsensen))
let t_high  = v(xdac.top) - v(xdac.r3)
let t_v1    = v(xdac.t1) - v(xdac.r1)
let t_v2    = v(xdac.top) - v(xdac.r2)
setplot const
let rin       = {$reset_plot}.t_rin
let ramp_high = {$reset_plot}.t_high
let v1        = {$reset_plot}.t_v1
let v2        = {$reset_plot}.t_v2
let kelvin_t  = @rcentrep[temp] + 273.15

* tuning brings the copies to top - r3 at the end of the ramp
let slope     = ramp_high/ramp_time
destroy $reset_plot
alter vinput dc = 0

* ============================================================================
* Level sweep
* ============================================================================
* Level 0 is the reset and the time outside the ramp, levels 1 to N split
* the ramp evenly. Each level gives the DAC current, an operating point check
* and the input-referred spectrum. Every few levels the spectrum is split by
* device into R_in, integrator1 and integrator2, and the split holds until
* the next one. The rest is the DAC with its bias.
let sink       = vector(levels + 1)
let ramp_sum   = 0
let sweep_all  = 0
let sweep_rin  = 0
let sweep_int1 = 0
let sweep_int2 = 0
let op_bad     = 0
let next_split = 0
let k = 0
while k le levels
  if k eq 0
    let level  = 0
    let weight = 1 - ramp_time/period
  else
    let level  = (k - 0.5)*ramp_high/levels
    let weight = ramp_step/period
  end
  let ramp_level = level/coupling
  alter vramp dc = $&ramp_level
  alter vcopy1 dc = $&level
  alter vcopy2 dc = $&level
  alter vcopy3 dc = $&level

  op
  set point_plot = $curplot
  let t_sink = i(vmeter1n) - i(vmeter1p)
  let t_ramp = i(vramp)
  let t_off  = vecmax(abs(v(out1p) - v(out1n))) + vecmax(abs(v(out2p) - v(out2n)))
  let t_cm1  = abs((v(sum1p) + v(sum1n))/2 - reference)
  let t_cm2  = abs((v(sum2p) + v(sum2n))/2 - reference)
  let t_cm   = vecmax(t_cm1) + vecmax(t_cm2)
  setplot const
  let sink[k] = {$point_plot}.t_sink
  if k gt 0
    let ramp_sum = ramp_sum + {$point_plot}.t_ramp
  end
  let point_error = vecmax({$point_plot}.t_off) + vecmax({$point_plot}.t_cm)
  if point_error gt op_limit
    let op_bad = op_bad + 1
  end
  destroy $point_plot

  if k eq next_split
    set summary = 1
  else
    set summary = ""
  end
  noise v(out2p,out2n) vinput dec $&band_points $&band_low $&band_high $summary
  set totals_plot = $curplot
  setplot previous
  set spectra_plot = $curplot
  if k eq 0
    let nf = length(frequency)
    let last = nf - 1
    let t_weight = frequency*ln(10)/band_points
    let t_weight[0] = t_weight[0]/2
    let t_weight[last] = t_weight[last]/2 + band_high - frequency[last]
    setplot const
    let band_weight = {$spectra_plot}.t_weight
    let band_count  = length(band_weight)
    setplot $spectra_plot
  end
  let part_all = mean(inoise_spectrum^2*band_weight)*band_count

  if k eq next_split
    let gain = onoise_spectrum/inoise_spectrum
    let iweight = band_weight/gain^2
    let part_rin = 0
    foreach side p n
      let unit = 0
      while unit lt 10
        let part_rin = part_rin + mean(onoise_r.xint1.xri{$side}{$&unit}.x0.rbody^2*iweight)*band_count
        let part_rin = part_rin + mean(onoise_r.xint1.xri{$side}{$&unit}.x0.rhead^2*iweight)*band_count
        let unit = unit + 1
      end
    end

    foreach cell 1 2
      let part = 0
      foreach device $amp_nmos
        let part = part + mean(onoise.m.xint{$cell}.{$device}.msky130_fd_pr__nfet_01v8_lvt^2*iweight)*band_count
      end
      foreach device $amp_pmos
        let part = part + mean(onoise.m.xint{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt^2*iweight)*band_count
      end
      foreach bit 0 1 2 3
        foreach device $bank_nmos
          let part = part + mean(onoise.m.xint{$cell}.{$device}{$bit}.msky130_fd_pr__nfet_01v8_lvt^2*iweight)*band_count
        end
        foreach device $bank_pmos
          let part = part + mean(onoise.m.xint{$cell}.{$device}{$bit}.msky130_fd_pr__pfet_01v8_lvt^2*iweight)*band_count
        end
      end
      if $cell = 1
        set fixed  = ( $int1_fixed )
        set short  = ( xrap xran )
        set long   = ( xrbp xrbn )
        let length_short = 10
        let length_long  = 40
      else
        set fixed  = ( $int2_fixed )
        set short  = ( xrip xrin )
        set long   = ( )
        let length_short = 8
        let length_long  = 0
      end
      foreach device $fixed
        let part = part + mean(onoise_r.xint{$cell}.{$device}.x0.rbody^2*iweight)*band_count
        let part = part + mean(onoise_r.xint{$cell}.{$device}.x0.rhead^2*iweight)*band_count
      end
      foreach device $short
        let unit = 0
        while unit lt length_short
          let part = part + mean(onoise_r.xint{$cell}.{$device}{$&unit}.x0.rbody^2*iweight)*band_count
          let part = part + mean(onoise_r.xint{$cell}.{$device}{$&unit}.x0.rhead^2*iweight)*band_count
          let unit = unit + 1
        end
      end
      foreach device $long
        let unit = 0
        while unit lt length_long
          let part = part + mean(onoise_r.xint{$cell}.{$device}{$&unit}.x0.rbody^2*iweight)*band_count
          let part = part + mean(onoise_r.xint{$cell}.{$device}{$&unit}.x0.rhead^2*iweight)*band_count
          let unit = unit + 1
        end
      end
      let part_int{$cell} = part
    end

    setplot const
    let split_rin  = {$spectra_plot}.part_rin
    let split_int1 = {$spectra_plot}.part_int1
    let split_int2 = {$spectra_plot}.part_int2
    let next_split = next_split + split_step
  end

  setplot const
  let sweep_all  = sweep_all  + weight*{$spectra_plot}.part_all
  let sweep_rin  = sweep_rin  + weight*split_rin
  let sweep_int1 = sweep_int1 + weight*split_int1
  let sweep_int2 = sweep_int2 + weight*split_int2
  if k eq 0
    let rin_band = split_rin
  end
  destroy $spectra_plot $totals_plot
  let k = k + 1
end
let sweep_dac = sweep_all - sweep_rin - sweep_int1 - sweep_int2
let i_ramp    = ramp_sum/levels

* ============================================================================
* Pulse shape
* ============================================================================
* The DAC current above its reset value is the bump. Its area sets the full
* scale, its peak the current that a threshold shift moves, and its edges
* weight the tap noise at the two crossings.
let bump  = sink - sink[0]
let times = (vector(levels + 1) - 0.5)*ramp_step
let area  = mean(bump)*(levels + 1)*ramp_step
let peak  = vecmax(bump)
let fullscale = area*rin/period
let step_up   = vector(levels + 1)*0
let k = 1
while k le levels
  let km = k - 1
  let step_up[k] = bump[k] - bump[km]
  let k = k + 1
end
let edge_times = times - ramp_step/2
let rising  = step_up*(step_up gt 0)
let falling = -step_up*(step_up lt 0)
let rising  = rising/(mean(rising)*(levels + 1))
let falling = falling/(mean(falling)*(levels + 1))

* input volts per volt of threshold shift, and per ampere of ramp current
let gain_threshold = rin*peak/(slope*period)
let gain_ramp      = rin/(i_ramp*period)

* Window of each term at the clock multiples. The bump is known at the level
* steps only, so the multiples stop at a quarter of the level rate.
let window_ramp = vector(aliases)
let window_rise = vector(aliases)
let window_fall = vector(aliases)
let m = 0
while m lt aliases
  let omega = 2*pi*(m + 1)*fs
  let real_part = mean(bump*cos(omega*times))*(levels + 1)*ramp_step
  let imag_part = mean(bump*sin(omega*times))*(levels + 1)*ramp_step
  let window_ramp[m] = real_part^2 + imag_part^2
  let real_part = mean(rising*cos(omega*edge_times))*(levels + 1)
  let imag_part = mean(rising*sin(omega*edge_times))*(levels + 1)
  let window_rise[m] = real_part^2 + imag_part^2
  let real_part = mean(falling*cos(omega*edge_times))*(levels + 1)
  let imag_part = mean(falling*sin(omega*edge_times))*(levels + 1)
  let window_fall[m] = real_part^2 + imag_part^2
  let m = m + 1
end

* ============================================================================
* Ramp width
* ============================================================================
* Only the charge that the ramp source puts on C_r while the bump flows moves
* the area, so its current noise is weighted by the bump itself: in band as
* a slope error, and at each clock multiple as a sampled one.
let middle = ramp_high/2
let ramp_level = middle/coupling
alter vramp dc = $&ramp_level
alter vcopy1 dc = $&middle
alter vcopy2 dc = $&middle
alter vcopy3 dc = $&middle

noise v(ramphold,iramp) vinput dec $&band_points $&band_low $&band_high
set totals_plot = $curplot
setplot previous
set spectra_plot = $curplot
let t_band = mean((onoise_spectrum/hold)^2*band_weight)*band_count
setplot const
let ramp_inband = {$spectra_plot}.t_band
destroy $spectra_plot $totals_plot

let alias_top = aliases*fs
noise v(ramphold,iramp) vinput lin $&aliases $&fs $&alias_top
set totals_plot = $curplot
setplot previous
set spectra_plot = $curplot
let t_alias = mean((onoise_spectrum/hold)^2*window_ramp)*aliases
let t_white = onoise_spectrum[0]/hold
setplot const
let ramp_alias   = {$spectra_plot}.t_alias
let ramp_density = {$spectra_plot}.t_white
destroy $spectra_plot $totals_plot

let power_ramp = gain_ramp^2*(area^2*ramp_inband + 2*band_width*ramp_alias)

* ============================================================================
* Level taps
* ============================================================================
* Slow tap noise moves V2 - V1 and so both crossings at once. Fast tap noise
* is seen through the edge at each crossing, while the floating copy holds
* what it sampled, and the copy's own share is the refresh term below.
alter ctop  = $&tap_free
alter ctap1 = $&tap_free
alter ctap2 = $&tap_free
alter ctap3 = $&tap_free
alter ctap4 = $&tap_free

noise v(levelhigh,levellow) vinput dec $&band_points $&band_low $&band_high
set totals_plot = $curplot
setplot previous
set spectra_plot = $curplot
let t_band = mean((2*onoise_spectrum)^2*band_weight)*band_count
setplot const
let taps_inband = {$spectra_plot}.t_band
destroy $spectra_plot $totals_plot

alter rcopy1 = $&free
alter rcopy2 = $&free
alter rcopy3 = $&free
foreach tap t1 top
  noise v(xdac.$tap) vinput lin $&aliases $&fs $&alias_top
  set totals_plot = $curplot
  setplot previous
  set spectra_plot = $curplot
  let t_spectrum = onoise_spectrum^2
  setplot const
  let alias_{$tap} = {$spectra_plot}.t_spectrum
  destroy $spectra_plot $totals_plot
end
let taps_alias = mean(window_rise*alias_t1 + window_fall*alias_top)*aliases
let power_taps = gain_threshold^2*(taps_inband + 2*band_width*taps_alias)

* ============================================================================
* Refresh of the ramp copies
* ============================================================================
* Each period the copies of V1 and V2 freeze kT/C at the end of the refresh.
* The copy capacitance is read with the copies floating.
alter icopy1 acmag = 1
alter icopy2 acmag = 1
ac lin 1 $&copy_freq $&copy_freq
set copies_plot = $curplot
let t_c1 = 1/(2*pi*copy_freq*abs(v(xdac.g1)))
let t_c2 = 1/(2*pi*copy_freq*abs(v(xdac.g2)))
setplot const
let c_copy1 = {$copies_plot}.t_c1
let c_copy2 = {$copies_plot}.t_c2
destroy $copies_plot
let kt = boltz*kelvin_t
let power_refresh = gain_threshold^2*kt*(1/c_copy1 + 1/c_copy2)*2*period*band_width

* ============================================================================
* Figures
* ============================================================================
let rin_ratio = rin_band/(4*kt*2*rin*band_width)

let noise_rin_uv      = sqrt(sweep_rin)*1e6
let noise_ota1_uv     = sqrt(sweep_int1)*1e6
let noise_int2_uv     = sqrt(sweep_int2)*1e6
let noise_dac_uv      = sqrt(sweep_dac)*1e6
let noise_ramp_uv     = sqrt(power_ramp)*1e6
let noise_crossing_uv = sqrt(power_taps)*1e6
let noise_refresh_uv  = sqrt(power_refresh)*1e6
let noise_total = sqrt(sweep_all + power_ramp + power_taps + power_refresh)*1e6

let rin_kohm       = rin*1e-3
let temperature_c  = kelvin_t - 273.15
let v1_v           = v1
let v2_v           = v2
let ramp_high_v    = ramp_high
let ramp_ua        = i_ramp*1e6
let ramp_pa        = ramp_density*1e12
let dac_peak_ua    = peak*1e6
let fullscale_v    = fullscale
let copy1_pf       = c_copy1*1e12
let copy2_pf       = c_copy2*1e12
let ramp_slow_uv   = gain_ramp*area*sqrt(ramp_inband)*1e6
let ramp_pulse_uv  = gain_ramp*sqrt(2*band_width*ramp_alias)*1e6
let taps_slow_uv   = gain_threshold*sqrt(taps_inband)*1e6
let taps_pulse_uv  = gain_threshold*sqrt(2*band_width*taps_alias)*1e6

echo "temperature_c = $&temperature_c"
echo "rin_kohm = $&rin_kohm"
echo "rin_noise_over_4ktr = $&rin_ratio"
echo "v1_v = $&v1_v"
echo "v2_v = $&v2_v"
echo "ramp_top_v = $&ramp_high_v"
echo "ramp_current_ua = $&ramp_ua"
echo "ramp_noise_2mhz_pa = $&ramp_pa"
echo "dac_peak_ua = $&dac_peak_ua"
echo "fullscale_v = $&fullscale_v"
echo "copy1_pf = $&copy1_pf"
echo "copy2_pf = $&copy2_pf"
echo "ramp_slow_uv = $&ramp_slow_uv"
echo "ramp_pulse_uv = $&ramp_pulse_uv"
echo "crossing_slow_uv = $&taps_slow_uv"
echo "crossing_pulse_uv = $&taps_pulse_uv"
echo "op_bad_levels = $&op_bad"
echo "noise_rin_uv = $&noise_rin_uv"
echo "noise_dac_uv = $&noise_dac_uv"
echo "noise_ramp_uv = $&noise_ramp_uv"
echo "noise_crossing_uv = $&noise_crossing_uv"
echo "noise_refresh_uv = $&noise_refresh_uv"
echo "noise_ota1_uv = $&noise_ota1_uv"
echo "noise_int2_uv = $&noise_int2_uv"

* the estimate stands only on sane operating points and noisy resistors
if op_bad gt 0
  echo "error: $&op_bad operating point checks failed, noise_uv withheld"
else
  if abs(rin_ratio - 1) gt rin_limit
    echo "error: R_in noise is $&rin_ratio of 4kTR, noise_uv withheld"
  else
    echo "noise_uv = $&noise_total"
  end
end
rusage
.endc
.end
