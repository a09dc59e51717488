integrator_ac : integrators with the bias, the DAC and the comparator, clocked
* ----------------------------------------------------------------------------
* integrator_ac.sp : integrator gain, unity gain, common mode and headroom
* ----------------------------------------------------------------------------

* ============================================================================
* Parameters
* ============================================================================
.param period      = 488.28125n
.param step        = {period / 24}

* events, in clock periods
.param tune_first  = {80 * period}
.param tune_second = {84 * period}
.param start       = {88 * period}
.param settle      = {104 * period}
.param quiet       = {16 * period}
.param burst       = {256 * period}

* ramp code before tuning, ramp codes per loop-code step, and the fixed
* part of the ramp bank in ramp-code steps
.param ramp_code   = 155
.param loop_step   = 16
.param loop_code   = {floor(ramp_code / loop_step)}
.param fixed_units = 208
.param top_code    = 255

* tones: cycles in one burst and differential amplitude
.param low_cycles  = 4
.param mid_cycles  = 10
.param high_cycles = 40
.param low_v       = 20m
.param mid_v       = 100m
.param high_v      = 200m
.param burst_f     = {1 / burst}

* T-network current into the summing node, in units of the input resistor:
* its last unit of R_b against the ten units of R_in
.param t_units     = 10

* input common-mode step that finds the clock-stopped point
.param cm_step     = -0.2

.csparam period_t      = {period}
.csparam tune_first_t  = {tune_first}
.csparam tune_second_t = {tune_second}
.csparam settle_t      = {settle}
.csparam quiet_t       = {quiet}
.csparam burst_t       = {burst}
.csparam code_guess    = {ramp_code}
.csparam fixed_t       = {fixed_units}
.csparam loop_step_t   = {loop_step}
.csparam top_t         = {top_code}
.csparam low_f         = {low_cycles / burst}
.csparam mid_f         = {mid_cycles / burst}
.csparam high_f        = {high_cycles / burst}
.csparam t_scale       = {t_units}
.csparam cm_step_t     = {cm_step}
.csparam supply_t      = {vdd}
.csparam reference_t   = {vref}

* ============================================================================
* Supply, reference and clock
* ============================================================================
vsupply    vdd         0  dc {vdd} pwl(0 0 1u {vdd})
vreference vref        0  {vref}
vclock     clocksource 0  pulse(0 {vdd} 0 2n 2n {period / 2 - 2n} {period})
rclock     clocksource clk 200
vstrobe    strobe      0  0

* ============================================================================
* Data
* ============================================================================
* The DAC's currents into the summing nodes balance only on average over a
* clock period, so every figure but integrator1's DC gain comes from this
* clocked run. Until the codes are tuned, d and db are both held low. Both
* data switches are then closed, which splits each pulse between the sides
* and shorts the summing nodes together, so the common mode settles and the
* resonator of the two integrators is damped. The data then follow the
* Thue-Morse sequence 10010110, whose first and second running sums have
* zero mean, so the resonator stays at rest. Each change is 3 ns after a
* falling edge.
vdata      datasource  0  pwl(0 0 1n {vdd} {period} {vdd} {period + 1n} 0
+ {2 * period} 0 {2 * period + 1n} 0 {3 * period} 0 {3 * period + 1n} {vdd}
+ {4 * period} {vdd} {4 * period + 1n} 0 {5 * period} 0 {5 * period + 1n} {vdd}
+ {6 * period} {vdd} {6 * period + 1n} {vdd} {7 * period} {vdd} {7 * period + 1n} 0
+ {8 * period} 0 {8 * period + 1n} {vdd}) r=1n td={start + period / 2 + 2n}
vdatab     datasourceb 0  pwl(0 0 1n 0 {period} 0 {period + 1n} {vdd}
+ {2 * period} {vdd} {2 * period + 1n} {vdd} {3 * period} {vdd} {3 * period + 1n} 0
+ {4 * period} 0 {4 * period + 1n} {vdd} {5 * period} {vdd} {5 * period + 1n} 0
+ {6 * period} 0 {6 * period + 1n} 0 {7 * period} 0 {7 * period + 1n} {vdd}
+ {8 * period} {vdd} {8 * period + 1n} 0) r=1n td={start + period / 2 + 2n}
rdata      datasource  d  200
rdatab     datasourceb db 200

* ============================================================================
* Codes
* ============================================================================
* Set from the first guess, then tuned in the control section as rc_tune
* tunes them: the ramp's peak at the falling edge is brought to vref.
vramp7     ramp_code7  0  {vdd * (floor(ramp_code / 128) - 2 * floor(ramp_code / 256))}
vramp6     ramp_code6  0  {vdd * (floor(ramp_code / 64)  - 2 * floor(ramp_code / 128))}
vramp5     ramp_code5  0  {vdd * (floor(ramp_code / 32)  - 2 * floor(ramp_code / 64))}
vramp4     ramp_code4  0  {vdd * (floor(ramp_code / 16)  - 2 * floor(ramp_code / 32))}
vramp3     ramp_code3  0  {vdd * (floor(ramp_code / 8)   - 2 * floor(ramp_code / 16))}
vramp2     ramp_code2  0  {vdd * (floor(ramp_code / 4)   - 2 * floor(ramp_code / 8))}
vramp1     ramp_code1  0  {vdd * (floor(ramp_code / 2)   - 2 * floor(ramp_code / 4))}
vramp0     ramp_code0  0  {vdd * (ramp_code              - 2 * floor(ramp_code / 2))}
vloop3     loop_code3  0  {vdd * (floor(loop_code / 8)   - 2 * floor(loop_code / 16))}
vloop2     loop_code2  0  {vdd * (floor(loop_code / 4)   - 2 * floor(loop_code / 8))}
vloop1     loop_code1  0  {vdd * (floor(loop_code / 2)   - 2 * floor(loop_code / 4))}
vloop0     loop_code0  0  {vdd * (loop_code              - 2 * floor(loop_code / 2))}

* ============================================================================
* Input burst through 1 kOhm per side
* ============================================================================
* Each tone has a Hann envelope over one burst, so that the burst does not
* set the resonator ringing: sin(wc t) (1 - cos(wm t)) / 2 = sin(wc t) / 2
* - sin((wc + wm) t) / 4 - sin((wc - wm) t) / 4 with wm = 2 pi / burst. The
* tones avoid the data lines and their second-order products. The first
* source of each side also carries the .ac drive.
vlowp      lowp        common dc 0 ac 0.5     sin(0 {low_v / 4}   {low_cycles * burst_f}        {settle})
vlowpu     lowpu       lowp   sin(0 {-low_v / 8}  {(low_cycles + 1) * burst_f}  {settle})
vlowpl     midp        lowpu  sin(0 {-low_v / 8}  {(low_cycles - 1) * burst_f}  {settle})
vmidp      midpc       midp   sin(0 {mid_v / 4}   {mid_cycles * burst_f}        {settle})
vmidpu     midpu       midpc  sin(0 {-mid_v / 8}  {(mid_cycles + 1) * burst_f}  {settle})
vmidpl     highp       midpu  sin(0 {-mid_v / 8}  {(mid_cycles - 1) * burst_f}  {settle})
vhighp     highpc      highp  sin(0 {high_v / 4}  {high_cycles * burst_f}       {settle})
vhighpu    highpu      highpc sin(0 {-high_v / 8} {(high_cycles + 1) * burst_f} {settle})
vhighpl    sourcep     highpu sin(0 {-high_v / 8} {(high_cycles - 1) * burst_f} {settle})

vlown      lown        common dc 0 ac 0.5 180 sin(0 {-low_v / 4}  {low_cycles * burst_f}        {settle})
vlownu     lownu       lown   sin(0 {low_v / 8}   {(low_cycles + 1) * burst_f}  {settle})
vlownl     midn        lownu  sin(0 {low_v / 8}   {(low_cycles - 1) * burst_f}  {settle})
vmidn      midnc       midn   sin(0 {-mid_v / 4}  {mid_cycles * burst_f}        {settle})
vmidnu     midnu       midnc  sin(0 {mid_v / 8}   {(mid_cycles + 1) * burst_f}  {settle})
vmidnl     highn       midnu  sin(0 {mid_v / 8}   {(mid_cycles - 1) * burst_f}  {settle})
vhighn     highnc      highn  sin(0 {-high_v / 4} {high_cycles * burst_f}       {settle})
vhighnu    highnu      highnc sin(0 {high_v / 8}  {(high_cycles + 1) * burst_f} {settle})
vhighnl    sourcen     highnu sin(0 {high_v / 8}  {(high_cycles - 1) * burst_f} {settle})

vcommon    common      vref   0
rsourcep   sourcep     vinp   1k
rsourcen   sourcen     vinn   1k

* ============================================================================
* Cells, wired as in the top cell
* ============================================================================
xbias vdd 0 vref ibias1 ibias2 iref1 iref2 irefd iramp bias
xdac  vdd 0 clk d db vref irefd iramp ramp_code7 ramp_code6 ramp_code5 ramp_code4
+     ramp_code3 ramp_code2 ramp_code1 ramp_code0 strobe tune dac1p dac1n dac2p dac2n shaped_dac
xint1 vdd 0 vinp vinn sum1p sum1n out1p out1n out2n out2p vref ibias1 iref1
+     loop_code0 loop_code1 loop_code2 loop_code3 integrator1
xint2 vdd 0 out1p out1n sum2p sum2n out2p out2n vref ibias2 iref2
+     loop_code0 loop_code1 loop_code2 loop_code3 integrator2
xcomp vdd 0 out2p out2n clk dout doutb comparator

* ammeters between the DAC and the summing nodes
vdac1p     dac1p       sum1p  0
vdac1n     dac1n       sum1n  0
vdac2p     dac2p       sum2p  0
vdac2n     dac2n       sum2n  0

* wire loads of the top cell
cwsum1p    sum1p       0  20f
cwsum1n    sum1n       0  20f
cwsum2p    sum2p       0  15f
cwsum2n    sum2n       0  15f
cwout1p    out1p       0  15f
cwout1n    out1n       0  15f
cwout2p    out2p       0  20f
cwout2n    out2n       0  20f
cwclk      clk         0  40f
cwdout     dout        0  15f
cwdoutb    doutb       0  15f
cwramp     iramp       0  10f
cwrefd     irefd       0  10f
cwref1     iref1       0  10f
cwref2     iref2       0  10f
cwbias1    ibias1      0  10f
cwbias2    ibias2      0  10f
cwtune     tune        0  5f
cwstrobe   strobe      0  5f

.option klu
.tran {step} {settle + burst} 0 {step}

.control
set num_threads=1
save v(vdd) v(iramp) v(vinp) v(vinn) v(sum1p) v(sum1n) v(out1p) v(out1n)
+ v(sum2p) v(sum2n) v(out2p) v(out2n) v(xint1.tbp39) v(xint1.tbn39)
+ i(vdac1p) i(vdac1n) i(vdac2p) i(vdac2n)
+ @m.xint1.xm2p.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xint1.xmo1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xint2.xm2p.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xint2.xmo1.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* ============================================================================
* Code tuning
* ============================================================================
* The ramp's peak falls as 1 / (fixed_units + code). One step from the
* guess and one secant step land within a code of the tuned value.
define bit(value, weight) floor(value / weight) - 2 * floor(value / (2 * weight))
stop when time > $&tune_first_t
run
let peak_a = vecmax(v(iramp) * (time gt tune_first_t - 4 * period_t))
let code_a = code_guess
let code_b = floor((fixed_t + code_a) * peak_a / reference_t - fixed_t + 0.5)
if code_b > top_t
  let code_b = top_t
end
if code_b < 0
  let code_b = 0
end
let code = code_b
foreach bit 7 6 5 4 3 2 1 0
  let level = supply_t * bit(code, 2^$bit)
  alter vramp$bit dc = $&level
end
foreach bit 3 2 1 0
  let level = supply_t * bit(code, loop_step_t * 2^$bit)
  alter vloop$bit dc = $&level
end
delete all
stop when time > $&tune_second_t
resume

let peak_b = vecmax(v(iramp) * (time gt tune_second_t - 2 * period_t))
let code = code_b
if code_b ne code_a
  let slope = (1 / peak_b - 1 / peak_a) / (code_b - code_a)
  let code = floor(code_b + (1 / reference_t - 1 / peak_b) / slope + 0.5)
end
if code > top_t
  let code = top_t
end
if code < 0
  let code = 0
end
foreach bit 7 6 5 4 3 2 1 0
  let level = supply_t * bit(code, 2^$bit)
  alter vramp$bit dc = $&level
end
foreach bit 3 2 1 0
  let level = supply_t * bit(code, loop_step_t * 2^$bit)
  alter vloop$bit dc = $&level
end
let ramp_code = code
let loop_code = floor(code / loop_step_t)
echo "ramp_code = $&ramp_code"
echo "loop_code = $&loop_code"
delete all
resume
rusage totcputime

* ============================================================================
* Operating point over the quiet window before the burst
* ============================================================================
let n       = length(time)
let spacing = time[1, n - 1] - time[0, n - 2]
let later   = time[1, n - 1]
define quiet_mean(x) mean(spacing * (x[1, n - 1] + x[0, n - 2]) / 2 * (later gt settle_t - quiet_t) * (later le settle_t)) / mean(spacing * (later gt settle_t - quiet_t) * (later le settle_t))
let supply_mean   = quiet_mean(v(vdd))
let int1_out_cm_v = quiet_mean(v(out1p) + v(out1n)) / 2
let int2_out_cm_v = quiet_mean(v(out2p) + v(out2n)) / 2
let int1_sum_cm_v = quiet_mean(v(sum1p) + v(sum1n)) / 2
let int2_sum_cm_v = quiet_mean(v(sum2p) + v(sum2n)) / 2
let dac1_cm_ua    = quiet_mean(i(vdac1p) + i(vdac1n)) * 0.5e6
let dac2_cm_ua    = quiet_mean(i(vdac2p) + i(vdac2n)) * 0.5e6

* headroom: swing left before the output source or sink leaves saturation
let source1_sat = abs(quiet_mean(@m.xint1.xm2p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sink1_sat   = abs(quiet_mean(@m.xint1.xmo1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let source2_sat = abs(quiet_mean(@m.xint2.xm2p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sink2_sat   = abs(quiet_mean(@m.xint2.xmo1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let int1_headroom_up_v   = supply_mean - int1_out_cm_v - source1_sat
let int1_headroom_down_v = int1_out_cm_v - sink1_sat
let int2_headroom_up_v   = supply_mean - int2_out_cm_v - source2_sat
let int2_headroom_down_v = int2_out_cm_v - sink2_sat

echo "int1_out_cm_v = $&int1_out_cm_v"
echo "int1_sum_cm_v = $&int1_sum_cm_v"
echo "int1_headroom_up_v = $&int1_headroom_up_v"
echo "int1_headroom_down_v = $&int1_headroom_down_v"
echo "int2_out_cm_v = $&int2_out_cm_v"
echo "int2_sum_cm_v = $&int2_sum_cm_v"
echo "int2_headroom_up_v = $&int2_headroom_up_v"
echo "int2_headroom_down_v = $&int2_headroom_down_v"
echo "dac1_cm_ua = $&dac1_cm_ua"
echo "dac2_cm_ua = $&dac2_cm_ua"

* ============================================================================
* Fourier terms of the differential signals at each tone, over the burst
* ============================================================================
* Over exactly one burst each tone's term is that of its centre sine alone,
* so each integrator's response is the ratio of its output's and its input's
* terms. Integrator1's input adds the T-network's current as a voltage on
* R_in.
let burst_end = settle_t + burst_t
let sum2      = v(sum2p) - v(sum2n)
let out1      = v(out1p) - v(out1n)
let out2      = v(out2p) - v(out2n)
let input1    = v(vinp) - v(vinn) + t_scale * (v(xint1.tbp39) - v(xint1.tbn39) - v(sum1p) + v(sum1n))
let tones     = vector(3)
let tones[0]  = low_f
let tones[1]  = mid_f
let tones[2]  = high_f
let gain1     = vector(3)
let phase1    = vector(3)
let gain2     = vector(3)
let phase2    = vector(3)
define term(x, f) mean(spacing * (x[1, n - 1] + x[0, n - 2]) / 2 * exp(j(2 * pi * f * (settle_t - later))) * (later gt settle_t) * (later le burst_end))
let k = 0
while k < 3
  let term_in1  = term(input1, tones[k])
  let term_out1 = term(out1, tones[k])
  let term_out2 = term(out2, tones[k])
  let h1 = term_out1 / term_in1
  let h2 = term_out2 / term_out1
  let gain1[k]  = mag(h1)
  let phase1[k] = ph(h1) * 180 / pi
  let gain2[k]  = mag(h2)
  let phase2[k] = ph(h2) * 180 / pi
  let k = k + 1
end

* Integrator2's DC gain is read from the in-phase part of its summing-node
* signal at the lowest tone, above its OTA's dominant pole, so it is an
* estimate.
let term_sum2 = term(sum2, tones[0])
let term_out2 = term(out2, tones[0])
let int2_dc_gain_db = db(1 / real(term_sum2 / term_out2))

* ============================================================================
* Unity gain and phase margin of each integrator's own response
* ============================================================================
* The gain is interpolated on log frequency between the two tones around
* unity, and the margin is 180 degrees plus the phase there. A figure left at
* zero means that unity gain fell outside the tones.
let int1_ugf_khz = 0
let int1_phase_margin_deg = 0
let int2_ugf_khz = 0
let int2_phase_margin_deg = 0
let k = 0
while k < 2
  if gain1[k] ge 1
    if gain1[k + 1] lt 1
      let x = ln(gain1[k]) / (ln(gain1[k]) - ln(gain1[k + 1]))
      let int1_ugf_khz = exp(ln(tones[k]) + x * (ln(tones[k + 1]) - ln(tones[k]))) / 1e3
      let int1_phase_margin_deg = 180 + phase1[k] + x * (phase1[k + 1] - phase1[k])
    end
  end
  if gain2[k] ge 1
    if gain2[k + 1] lt 1
      let x = ln(gain2[k]) / (ln(gain2[k]) - ln(gain2[k + 1]))
      let int2_ugf_khz = exp(ln(tones[k]) + x * (ln(tones[k + 1]) - ln(tones[k]))) / 1e3
      let int2_phase_margin_deg = 180 + phase2[k] + x * (phase2[k + 1] - phase2[k])
    end
  end
  let k = k + 1
end

echo "int1_ugf_khz = $&int1_ugf_khz"
echo "int1_phase_margin_deg = $&int1_phase_margin_deg"
echo "int2_dc_gain_db = $&int2_dc_gain_db"
echo "int2_ugf_khz = $&int2_ugf_khz"
echo "int2_phase_margin_deg = $&int2_phase_margin_deg"

* ============================================================================
* DC gain of integrator1 at a clock-stopped point
* ============================================================================
* Integrator1's output is held small at low frequency by the resonator, so
* its OTA gain is taken from .ac, with the tuned codes. With the clock
* stopped the DAC's sources lift the summing nodes, so the input common mode
* is moved until they sit where the clocked run found them. The sources
* leave saturation as the nodes rise, so the shift is found by secant steps.
set target = "$&int1_sum_cm_v"
set shift_a = 0
alter vcommon dc = $shift_a
op
let miss = (v(sum1p) + v(sum1n)) / 2 - $target
set miss_a = "$&miss"
set shift_b = "$&cm_step_t"
alter vcommon dc = $shift_b
op
let miss = (v(sum1p) + v(sum1n)) / 2 - $target
set miss_b = "$&miss"
repeat 4
  if abs($miss_b) gt 1e-4
    let shift = $shift_b - $miss_b * ($shift_b - $shift_a) / ($miss_b - $miss_a)
    set shift_a = "$shift_b"
    set miss_a = "$miss_b"
    set shift_b = "$&shift"
    alter vcommon dc = $shift_b
    op
    let miss = (v(sum1p) + v(sum1n)) / 2 - $target
    set miss_b = "$&miss"
  end
end
ac lin 1 1 1
let int1_dc_gain_db = db((v(out1p) - v(out1n)) / (v(sum1p) - v(sum1n)))
echo "int1_dc_gain_db = $&int1_dc_gain_db"
let int1_dc_sum_cm_v = $target + $miss_b
echo "int1_dc_sum_cm_v = $&int1_dc_sum_cm_v"
.endc
.end
