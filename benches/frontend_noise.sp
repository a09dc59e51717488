frontend_noise: input-referred noise estimate of integrator1 with shaped_dac and bias
* ----------------------------------------------------------------------------
* frontend_noise.sp : front-end input noise, estimate from .noise
* ----------------------------------------------------------------------------
* The figure is an estimate. ngspice has no periodic noise analysis and its
* devices are silent in transient, so the clocked front end is frozen in
* turn at ramp levels spread evenly over one ramp, and the input-referred
* spectra are averaged with time weights (stationary part). The per-pulse
* area errors that a held ramp cannot show (ramp width, crossings, I_f hold,
* pair gate refresh) are computed from .noise spectra of the ramp node and of
* the pairs and from kT/C of the sampled nodes, referred to the input as a
* white sequence (in-band share sqrt(2 T 16 kHz)), and added as a root sum of
* squares. A differential area error of one pulse moves both outputs, so it
* is referred to the input through 2 I_b R_in.
*
* Every element that fixes the operating point is a noiseless bench element
* (B and G sources, noisy=0 resistors). Each servo has its corner far below
* 20 Hz, so it holds the DC level and leaves the band alone.

* ---------------------------------------------------------------- supplies
Vdd    vdd    0  {vdd}
Vss    vss    0  0
Vref   vref   0  {vref}

* ---------------------------------------------------------------- input
* one source split by noiseless halves, 1 kOhm per side
Vsrc   vs     0  dc 0 ac 1
Einp   einp   vref  vs 0  0.5
Einn   einn   vref  vs 0 -0.5
Rsp    einp   vinp  1k noisy=0
Rsn    einn   vinn  1k noisy=0

* ---------------------------------------------------------------- static logic
* clock held low: reset, refresh, plate step and dump all idle, ramp running
Vck    ckx    0  0
Rck    ckx    clk  200
Vd     d      0  {vdd}
Vdb    db     0  0
Ven    en     0  {vdd}
Vrdy   ready  0  {vdd}
Vc0    code0  0  0
Vc1    code1  0  {vdd}
Vc2    code2  0  {vdd}
Vc3    code3  0  0

* ---------------------------------------------------------------- cells
xint1  vdd vss vinp vinn sum1p sum1n out1p out1n rgp rgn vref ibias1 iref1
+      code0 code1 code2 code3 integrator1
xdac   vdd vss clk d db vref irefd irampd ifp trk dac1p dac1n out2p out2n shaped_dac
xbias  vdd vss vref clk en ready code0 code1 code2 code3 ifp ibias1 ibias2
+      iref1 iref2 irefd irampb tune trk bias

* ammeters between the cells
Vam1p  dac1p  sum1p  0
Vam1n  dac1n  sum1n  0
Vamr   irampd irampb 0

* ---------------------------------------------------------------- integrator2 stand-ins
* closed-loop output resistance of integrator2 on the T-network inputs
Rtgp   rgp    vref  1k noisy=0
Rtgn   rgn    vref  1k noisy=0
* summing nodes of integrator2 held at vref
Vs2p   out2p  vref  0
Vs2n   out2n  vref  0
* bias inputs of integrator2, diode level
Vb2    ibias2 0  0.5
Vr2    iref2  0  0.5
Ctune  tune   0  5f

* ---------------------------------------------------------------- ramp level and node probes
Vforce xdac.ramp 0 dc 0.45 ac 0
Igh    0 xdac.gh dc 0 ac 0
Irn    0 xdac.rn dc 0 ac 0
Iv2n   0 xdac.v2n dc 0 ac 0
Irp    0 xdac.rp dc 0 ac 0
Iv1p   0 xdac.v1p dc 0 ac 0

* ---------------------------------------------------------------- servos
* integrator1: (voutp - voutn) low-passed at 0.16 nHz back into the
* summing nodes, loop crossover near 0.1 Hz
Bsvi   esvi   0  v = v(out1p) - v(out1n)
Rsvi   esvi   lsvi  1G noisy=0
Csvi   lsvi   0  1
Gsvp   sum1p  0  lsvi 0  1m
Gsvn   0  sum1n  lsvi 0  1m

* period reference: the replica and its hold never run with the clock
* stopped, so ifp is moved until the ramp sources carry the target current.
* The sign follows the period loop itself: too much ramp current raises ifp.
Vitg   itg    0  dc 8u
Bsvf   esvf   0  v = (v(itg) - i(Vforce))*1e6
Rsvf   esvf   lsvf  1G noisy=0
Csvf   lsvf   0  1
Gsvf   ifp    0  lsvf 0  1u
.nodeset v(xdac.q)=0 v(xdac.qb)={vdd}
.nodeset v(out1p)={vref} v(out1n)={vref} v(sum1p)={vref} v(sum1n)={vref}

* I_f hold: gate of the ramp sources on the I_f diode
Bsvh   esvh   0  v = v(irampd) - v(xdac.gh)
Rsvh   esvh   lsvh  1G noisy=0
Csvh   lsvh   0  1
Gsvh   0  xdac.gh  lsvh 0  1u

* pair gates: refreshed with the ramp and the plates at zero, so each keeps
* its refresh level plus the later step of its coupled plate
Bsrn   esrn   0  v = v(xdac.vsn) + v(xdac.ramp) - v(xdac.rn)
Rsrn   esrn   lsrn  1G noisy=0
Csrn   lsrn   0  1
Gsrn   0  xdac.rn  lsrn 0  1u
Bs2n   es2n   0  v = v(xdac.vsn) + v(xdac.v2t) - v(xdac.v2n)
Rs2n   es2n   ls2n  1G noisy=0
Cs2n   ls2n   0  1
Gs2n   0  xdac.v2n  ls2n 0  1u
Bsrp   esrp   0  v = v(xdac.vsp) + v(xdac.ramp) - v(xdac.rp)
Rsrp   esrp   lsrp  1G noisy=0
Csrp   lsrp   0  1
Gsrp   0  xdac.rp  lsrp 0  1u
Bs1p   es1p   0  v = v(xdac.vsp) + v(xdac.v1t) - v(xdac.v1p)
Rs1p   es1p   ls1p  1G noisy=0
Cs1p   ls1p   0  1
Gs1p   0  xdac.v1p  ls1p 0  1u

* ---------------------------------------------------------------- probes
* differential DAC current (1 V per uA) and ramp node current (1 V per uA)
Hi1p   hi1p   0  Vam1p  1e6
Hi1n   hi1n   0  Vam1n  1e6
Hramp  hramp  0  Vforce 1e6

* ---------------------------------------------------------------- input resistor check
* R_in alone: 10 units per side between noiseless halves and vref
Vrc    rcs    0  dc 0.1 ac 1
Ercp   rcp0   vref  rcs 0  0.5
Ercn   rcn0   vref  rcs 0 -0.5
xrcp0  rcp1   rcp0  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcp1  rcp2   rcp1  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcp2  rcp3   rcp2  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcp3  rcp4   rcp3  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcp4  rcp5   rcp4  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcp5  rcp6   rcp5  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcp6  rcp7   rcp6  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcp7  rcp8   rcp7  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcp8  rcp9   rcp8  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcp9  rcpe   rcp9  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcn0  rcn1   rcn0  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcn1  rcn2   rcn1  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcn2  rcn3   rcn2  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcn3  rcn4   rcn3  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcn4  rcn5   rcn4  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcn5  rcn6   rcn5  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcn6  rcn7   rcn6  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcn7  rcn8   rcn7  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcn8  rcn9   rcn8  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
xrcn9  rcne   rcn9  vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
Vrcp   rcpe   vref  0
Vrcn   rcne   vref  0
Hrcp   hrcp   0  Vrcp 1e6
Hrcn   hrcn   0  Vrcn 1e6

* circuit temperature in degrees C, for kT/C and the resistor check
Btemp  tempc  0  v = temper

.control
set num_threads=1
* results are kept in the const plot, which every analysis plot can read
setplot const

* ============================================================== constants
let fclk   = 2.048e6
let tclk   = 1/fclk
let fband  = 16e3
let boltz  = 1.380649e-23
let trst   = 15e-9
let nlev   = 24
let inband = sqrt(2*tclk*fband)

* ============================================================== input resistors
op
let t_i = i(Vrcp)
let t_vr = v(vref)
let t_tc = v(tempc)
set p = $curplot
setplot const
let rin = 0.05/{$p}.t_i
let vr = {$p}.t_vr
let tkelvin = {$p}.t_tc + 273.15
destroy $p
noise v(hrcp,hrcn) Vrc lin 800 20 16k
set p = $curplot
setplot const
let vn_rin = {$p}.inoise_total
let vn_rin_4ktr = sqrt(4*boltz*tkelvin*2*rin*(fband - 20))
let rin_ratio = vn_rin/vn_rin_4ktr
destroy all

* ============================================================== ramp node, hold node and ramp gm
alter Vsrc ac = 0
alter Vrc ac = 0
alter Vforce ac = 1
ac lin 1 1meg 1meg
let t_c = abs(imag(i(Vforce)))/(2*pi*1e6)
set p = $curplot
setplot const
let c_ramp = {$p}.t_c
alter Vforce ac = 0
alter Igh ac = 1
ac lin 1 1meg 1meg
let t_c = 1/(2*pi*1e6*abs(v(xdac.gh)))
let t_g = abs(i(Vforce))/abs(v(xdac.gh))
set p = $curplot
setplot const
let c_hold = {$p}.t_c
let gm_ramp = {$p}.t_g
alter Igh ac = 0
foreach node rn v2n rp v1p
  alter I$node ac = 1
  ac lin 1 1meg 1meg
  let t_c = 1/(2*pi*1e6*abs(v(xdac.$node)))
  set p = $curplot
  setplot const
  let c_$node = {$p}.t_c
  alter I$node ac = 0
end
alter Vsrc ac = 1
destroy all

* the replica holds I_f at the charge of the ramp node over one period
let slope = vr*fclk
let i_f = c_ramp*slope
alter Vitg dc = $&i_f

* ============================================================== flat top
op
let t_ib = (i(Vam1n) - i(Vam1p))/2
let t_ir = i(Vforce)
let t_if = i(Vamr)
let t_v1 = v(xdac.v1t)
let t_v2 = v(xdac.v2t)
set p = $curplot
setplot const
let i_b = {$p}.t_ib
let i_ramp = {$p}.t_ir
let i_fmeas = {$p}.t_if
let v1 = {$p}.t_v1
let v2 = {$p}.t_v2
let fullscale = i_b*rin
destroy all

* ============================================================== stationary part
* uniform levels over the ramp, then the reset interval at zero
let top = vr*(1 - trst/tclk)
let wramp = (1 - trst/tclk)/nlev
let psd_sum = 0
let bad = 0
let idacs = vector(nlev)
let k = 0
while k le nlev
  if k lt nlev
    let lev = (k + 0.5)*top/nlev
    let wt = wramp
  else
    let lev = 0
    let wt = trst/tclk
  end
  alter Vforce dc = $&lev
  op
  let t_dp = abs(v(out1p) - vr)
  let t_dn = abs(v(out1n) - vr)
  let t_df = abs(i(Vforce)/i_f - 1)
  let t_id = (i(Vam1n) - i(Vam1p))*1e6
  set p = $curplot
  setplot const
  let dvp = {$p}.t_dp
  let dvn = {$p}.t_dn
  let dif = {$p}.t_df
  let idac = {$p}.t_id
  if k lt nlev
    let idacs[$&k] = idac
  end
  if dvp gt 0.05 or dvn gt 0.05 or dif gt 0.02
    let bad = bad + 1
  end
  noise v(out1p,out1n) Vsrc lin 800 20 16k
  set p = $curplot
  setplot const
  let vlev = {$p}.inoise_total
  let psd_sum = psd_sum + wt*vlev^2
  let vlev_uv = vlev*1e6
  echo "level $&lev V: dac $&idac uA, output offsets $&dvp $&dvn V, noise $&vlev_uv uV"
  destroy all
  let k = k + 1
end
let vn_stat = sqrt(psd_sum)

* crossings where the DAC current passes half way between off and peak,
* so that a shifted pair threshold is measured where it really switches
let peak = vecmax(idacs)
let nlast = nlev - 1
let half1 = (idacs[0] + peak)/2
let half2 = (idacs[$&nlast] + peak)/2
let x1 = -1
let x2 = -1
let j = 1
while j lt nlev
  let jm = j - 1
  let a = idacs[$&jm]
  let b = idacs[$&j]
  if x1 lt 0 and a lt half1 and b ge half1
    let x1 = jm + (half1 - a)/(b - a)
  end
  if x1 ge 0 and a ge half2 and b lt half2
    let x2 = jm + (a - half2)/(a - b)
  end
  let j = j + 1
end
if x1 lt 0 or x2 lt 0
  echo "error: no DAC pulse across the ramp"
  let bad = bad + 1
  let lev1 = v1
  let lev2 = v2
else
  let lev1 = (x1 + 0.5)*top/nlev
  let lev2 = (x2 + 0.5)*top/nlev
end

* ============================================================== crossings
* each pair where it switches, referred to the ramp through the DAC current;
* the transition spans 2 I_b of differential current at the slope found.
* For white pair noise this overlaps the levels near V1 and V2 in the
* stationary part, so the sum is an upper bound.
alter Vsrc ac = 0
let sig_cross = 0
foreach thr 1 2
  if $thr = 1
    let lev = lev1
  else
    let lev = lev2
  end
  alter Vforce dc = $&lev
  noise v(hi1n,hi1p) Vforce dec 20 1k 1g
  setplot previous
  set p = $curplot
  setplot const
  let fr = {$p}.frequency
  let sin = {$p}.inoise_spectrum
  let sout = {$p}.onoise_spectrum
  let gdac = sout[0]/sin[0]*1e-6
  let t_tr = 2*i_b/gdac/slope
  let fhi = 10/t_tr
  let y = sin^2/(1 + (pi*fr*t_tr)^2)*(fr gt fband)*(fr lt fhi)
  let nm = length(fr) - 1
  let nm1 = nm - 1
  let df = fr[1,$&nm] - fr[0,$&nm1]
  let ym = (y[1,$&nm] + y[0,$&nm1])/2
  let sig_v = sqrt(mean(df*ym)*nm)
  let sig_t = sig_v/slope
  let sig_u = 2*i_b*rin*sig_t/tclk
  let sig_cross = sig_cross + sig_u^2
  let gd_us = gdac*1e6
  let tr_ns = t_tr*1e9
  let sv_uv = sig_v*1e6
  let st_ps = sig_t*1e12
  echo "crossing{$thr}_gain_us = $&gd_us"
  echo "crossing{$thr}_transition_ns = $&tr_ns"
  echo "crossing{$thr}_sigma_uv = $&sv_uv"
  echo "crossing{$thr}_sigma_ps = $&st_ps"
  destroy all
end
let sig_cross = sqrt(sig_cross)

* ============================================================== ramp width
* ramp source current noise integrated on the ramp node from the end of the
* reset to the second crossing
alter Vforce dc = $&lev2
noise v(hramp) Vforce dec 20 20 1g
setplot previous
set p = $curplot
setplot const
let fr = {$p}.frequency
let si = ({$p}.onoise_spectrum*1e-6)^2
let t2 = lev2/slope
let y = si*t2^2/(1 + (pi*fr*t2)^2)
let nm = length(fr) - 1
let nm1 = nm - 1
let df = fr[1,$&nm] - fr[0,$&nm1]
let ym = (y[1,$&nm] + y[0,$&nm1])/2
let sig_vr = sqrt(mean(df*ym)*nm)/c_ramp
let sig_tr = sig_vr/slope
let sig_width = 2*i_b*rin*sig_tr/tclk
let nw = 94
let si_white = sqrt(si[$&nw])
destroy all

* ============================================================== hold
* kT/C on the hold node, through the ramp sources' gm/I
let sig_gh = sqrt(boltz*tkelvin/c_hold)
let eps_hold = sig_gh*gm_ramp/i_ramp
let sig_hold = i_b*rin*eps_hold

* ============================================================== refresh
* each period the pair gates are refreshed, so the kT/C left on the two
* gates of a pair is a fresh threshold error at every crossing
let sig_thr1 = sqrt(boltz*tkelvin*(1/c_rp + 1/c_v1p))
let sig_thr2 = sqrt(boltz*tkelvin*(1/c_rn + 1/c_v2n))
let sig_refresh = 2*i_b*rin*sqrt(sig_thr1^2 + sig_thr2^2)/slope/tclk

* ============================================================== totals
let noise_stat  = vn_stat*1e6
let noise_width = sig_width*inband*1e6
let noise_cross = sig_cross*inband*1e6
let noise_hold  = sig_hold*inband*1e6
let noise_refr  = sig_refresh*inband*1e6
let noise_rin   = vn_rin*1e6
let noise_total = sqrt(noise_stat^2 + noise_width^2 + noise_cross^2 + noise_hold^2 + noise_refr^2)

let c_ramp_pf  = c_ramp*1e12
let c_hold_pf  = c_hold*1e12
let i_f_ua     = i_f*1e6
let i_fmeas_ua = i_fmeas*1e6
let i_ramp_ua  = i_ramp*1e6
let i_b_ua     = i_b*1e6
let rin_kohm   = rin*1e-3
let temp_c     = tkelvin - 273.15
let slope_vus  = slope*1e-6
let gmi        = gm_ramp/i_ramp
let t2_ns      = t2*1e9
let sig_vr_uv  = sig_vr*1e6
let sig_tr_ps  = sig_tr*1e12
let sig_gh_uv  = sig_gh*1e6
let eps_ppm    = eps_hold*1e6
let si_pa      = si_white*1e12
let thr1_uv    = sig_thr1*1e6
let thr2_uv    = sig_thr2*1e6
let c_gate_pf  = (c_rn + c_v2n + c_rp + c_v1p)/4*1e12

echo "rin_kohm = $&rin_kohm"
echo "temp_c = $&temp_c"
echo "rin_noise_over_4ktr = $&rin_ratio"
echo "c_ramp_pf = $&c_ramp_pf"
echo "c_hold_pf = $&c_hold_pf"
echo "ramp_slope_v_per_us = $&slope_vus"
echo "if_target_ua = $&i_f_ua"
echo "ramp_current_ua = $&i_ramp_ua"
echo "iramp_wire_ua = $&i_fmeas_ua"
echo "dac_peak_ua = $&i_b_ua"
echo "v1_v = $&v1"
echo "v2_v = $&v2"
echo "crossing1_level_v = $&lev1"
echo "crossing2_level_v = $&lev2"
echo "fullscale_v = $&fullscale"
echo "ramp_gm_over_i = $&gmi"
echo "ramp_noise_1mhz_pa = $&si_pa"
echo "ramp_t2_ns = $&t2_ns"
echo "ramp_sigma_uv = $&sig_vr_uv"
echo "ramp_sigma_ps = $&sig_tr_ps"
echo "hold_sigma_uv = $&sig_gh_uv"
echo "hold_area_ppm = $&eps_ppm"
echo "pair_gate_c_pf = $&c_gate_pf"
echo "refresh_v1_sigma_uv = $&thr1_uv"
echo "refresh_v2_sigma_uv = $&thr2_uv"
echo "op_bad_levels = $&bad"
echo "noise_rin_uv = $&noise_rin"
echo "noise_stationary_uv = $&noise_stat"
echo "noise_ramp_width_uv = $&noise_width"
echo "noise_crossing_uv = $&noise_cross"
echo "noise_hold_uv = $&noise_hold"
echo "noise_refresh_uv = $&noise_refr"
* the estimate stands only on sane operating points and noisy resistors
if bad gt 0
  echo "error: $&bad ramp levels without a sane operating point, noise_uv withheld"
else
  if abs(rin_ratio - 1) gt 0.05
    echo "error: R_in noise is $&rin_ratio of 4kTR, noise_uv withheld"
  else
    echo "noise_uv = $&noise_total"
  end
end
.endc
.end
