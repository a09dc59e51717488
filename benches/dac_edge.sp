* dac_edge : shaped DAC pulse, edge currents and area with the bias cell
* ----------------------------------------------------------------------------
* Integrator stand-in: until both integrators are placed here, each DAC output
* sees vref through 1 kOhm and 1 pF instead of a summing node.
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vddd  vddd 0 pwl(0 0 1u {vdd})
Vddb  vddb 0 pwl(0 0 1u {vdd})
Vss   vss  0 0
Vref  vref 0 {vref}

* ---------------------------------------------------------------- clock and logic
Vck   ckx  0 pulse(0 {vdd} 0 2n 2n 242.14n 488.28125n)
Rck   ckx  clk 200
Ven   en   0 pwl(0 0 1u 0 1.002u {vdd})
Vrdy  ready 0 pwl(0 0 40u 0 40.002u {vdd})
Vc0   code0 0 0
Vc1   code1 0 {vdd}
Vc2   code2 0 {vdd}
Vc3   code3 0 0

* data from the retiming flip-flop, 3 ns after each falling edge
Vd    dx 0 pwl
+ 0 0 2.471406e-07 0 2.474406e-07 {vdd} 1.711984e-06 {vdd}
+ 1.712284e-06 0 2.200266e-06 0 2.200566e-06 {vdd} 2.688547e-06 {vdd}
+ 2.688847e-06 0 3.176828e-06 0 3.177128e-06 {vdd} 3.665109e-06 {vdd}
+ 3.665409e-06 0 5.618234e-06 0 5.618534e-06 {vdd} 6.106516e-06 {vdd}
+ 6.106816e-06 0 6.594797e-06 0 6.595097e-06 {vdd} 7.571359e-06 {vdd}
+ 7.571659e-06 0 8.059641e-06 0 8.059941e-06 {vdd} 8.547922e-06 {vdd}
+ 8.548222e-06 0 9.524484e-06 0 9.524784e-06 {vdd} 1.050105e-05 {vdd}
+ 1.050135e-05 0 1.098933e-05 0 1.098963e-05 {vdd} 1.147761e-05 {vdd}
+ 1.147791e-05 0 1.196589e-05 0 1.196619e-05 {vdd} 1.391902e-05 {vdd}
+ 1.391932e-05 0 1.489558e-05 0 1.489588e-05 {vdd} 1.538386e-05 {vdd}
+ 1.538416e-05 0 1.587214e-05 0 1.587244e-05 {vdd} 1.733698e-05 {vdd}
+ 1.733728e-05 0 1.782527e-05 0 1.782557e-05 {vdd} 1.831355e-05 {vdd}
+ 1.831385e-05 0 1.880183e-05 0 1.880213e-05 {vdd} 1.929011e-05 {vdd}
+ 1.929041e-05 0 2.124323e-05 0 2.124353e-05 {vdd} 2.173152e-05 {vdd}
+ 2.173182e-05 0 2.221980e-05 0 2.222010e-05 {vdd} 2.319636e-05 {vdd}
+ 2.319666e-05 0 2.368464e-05 0 2.368494e-05 {vdd} 2.417292e-05 {vdd}
+ 2.417322e-05 0 2.514948e-05 0 2.514978e-05 {vdd} 2.612605e-05 {vdd}
+ 2.612635e-05 0 2.661433e-05 0 2.661463e-05 {vdd} 2.710261e-05 {vdd}
+ 2.710291e-05 0 2.759089e-05 0 2.759119e-05 {vdd} 2.954402e-05 {vdd}
+ 2.954432e-05 0 3.052058e-05 0 3.052088e-05 {vdd} 3.100886e-05 {vdd}
+ 3.100916e-05 0 3.149714e-05 0 3.149744e-05 {vdd} 3.296198e-05 {vdd}
+ 3.296228e-05 0 3.345027e-05 0 3.345057e-05 {vdd} 3.393855e-05 {vdd}
+ 3.393885e-05 0 3.442683e-05 0 3.442713e-05 {vdd} 3.491511e-05 {vdd}
+ 3.491541e-05 0 3.686823e-05 0 3.686853e-05 {vdd} 3.735652e-05 {vdd}
+ 3.735682e-05 0 3.784480e-05 0 3.784510e-05 {vdd} 3.882136e-05 {vdd}
+ 3.882166e-05 0 3.930964e-05 0 3.930994e-05 {vdd} 3.979792e-05 {vdd}
+ 3.979822e-05 0 4.077448e-05 0 4.077478e-05 {vdd} 4.175105e-05 {vdd}
+ 4.175135e-05 0 4.223933e-05 0 4.223963e-05 {vdd} 4.272761e-05 {vdd}
+ 4.272791e-05 0 4.321589e-05 0 4.321619e-05 {vdd} 4.516902e-05 {vdd}
+ 4.516932e-05 0 4.614558e-05 0 4.614588e-05 {vdd} 4.663386e-05 {vdd}
+ 4.663416e-05 0 4.712214e-05 0 4.712244e-05 {vdd} 4.858698e-05 {vdd}
+ 4.858728e-05 0 4.907527e-05 0 4.907557e-05 {vdd} 4.956355e-05 {vdd}
+ 4.956385e-05 0 5.005183e-05 0 5.005213e-05 {vdd} 5.054011e-05 {vdd}
+ 5.054041e-05 0 5.249323e-05 0 5.249353e-05 {vdd} 5.298152e-05 {vdd}
+ 5.298182e-05 0 5.346980e-05 0 5.347010e-05 {vdd} 5.444636e-05 {vdd}
+ 5.444666e-05 0 5.493464e-05 0 5.493494e-05 {vdd} 5.542292e-05 {vdd}
+ 5.542322e-05 0 5.639948e-05 0 5.639978e-05 {vdd} 5.737605e-05 {vdd}
+ 5.737635e-05 0 5.786433e-05 0 5.786463e-05 {vdd} 5.835261e-05 {vdd}
+ 5.835291e-05 0 5.884089e-05 0 5.884119e-05 {vdd}
Vdb   dbx 0 pwl
+ 0 {vdd} 2.471406e-07 {vdd} 2.474406e-07 0 1.711984e-06 0
+ 1.712284e-06 {vdd} 2.200266e-06 {vdd} 2.200566e-06 0 2.688547e-06 0
+ 2.688847e-06 {vdd} 3.176828e-06 {vdd} 3.177128e-06 0 3.665109e-06 0
+ 3.665409e-06 {vdd} 5.618234e-06 {vdd} 5.618534e-06 0 6.106516e-06 0
+ 6.106816e-06 {vdd} 6.594797e-06 {vdd} 6.595097e-06 0 7.571359e-06 0
+ 7.571659e-06 {vdd} 8.059641e-06 {vdd} 8.059941e-06 0 8.547922e-06 0
+ 8.548222e-06 {vdd} 9.524484e-06 {vdd} 9.524784e-06 0 1.050105e-05 0
+ 1.050135e-05 {vdd} 1.098933e-05 {vdd} 1.098963e-05 0 1.147761e-05 0
+ 1.147791e-05 {vdd} 1.196589e-05 {vdd} 1.196619e-05 0 1.391902e-05 0
+ 1.391932e-05 {vdd} 1.489558e-05 {vdd} 1.489588e-05 0 1.538386e-05 0
+ 1.538416e-05 {vdd} 1.587214e-05 {vdd} 1.587244e-05 0 1.733698e-05 0
+ 1.733728e-05 {vdd} 1.782527e-05 {vdd} 1.782557e-05 0 1.831355e-05 0
+ 1.831385e-05 {vdd} 1.880183e-05 {vdd} 1.880213e-05 0 1.929011e-05 0
+ 1.929041e-05 {vdd} 2.124323e-05 {vdd} 2.124353e-05 0 2.173152e-05 0
+ 2.173182e-05 {vdd} 2.221980e-05 {vdd} 2.222010e-05 0 2.319636e-05 0
+ 2.319666e-05 {vdd} 2.368464e-05 {vdd} 2.368494e-05 0 2.417292e-05 0
+ 2.417322e-05 {vdd} 2.514948e-05 {vdd} 2.514978e-05 0 2.612605e-05 0
+ 2.612635e-05 {vdd} 2.661433e-05 {vdd} 2.661463e-05 0 2.710261e-05 0
+ 2.710291e-05 {vdd} 2.759089e-05 {vdd} 2.759119e-05 0 2.954402e-05 0
+ 2.954432e-05 {vdd} 3.052058e-05 {vdd} 3.052088e-05 0 3.100886e-05 0
+ 3.100916e-05 {vdd} 3.149714e-05 {vdd} 3.149744e-05 0 3.296198e-05 0
+ 3.296228e-05 {vdd} 3.345027e-05 {vdd} 3.345057e-05 0 3.393855e-05 0
+ 3.393885e-05 {vdd} 3.442683e-05 {vdd} 3.442713e-05 0 3.491511e-05 0
+ 3.491541e-05 {vdd} 3.686823e-05 {vdd} 3.686853e-05 0 3.735652e-05 0
+ 3.735682e-05 {vdd} 3.784480e-05 {vdd} 3.784510e-05 0 3.882136e-05 0
+ 3.882166e-05 {vdd} 3.930964e-05 {vdd} 3.930994e-05 0 3.979792e-05 0
+ 3.979822e-05 {vdd} 4.077448e-05 {vdd} 4.077478e-05 0 4.175105e-05 0
+ 4.175135e-05 {vdd} 4.223933e-05 {vdd} 4.223963e-05 0 4.272761e-05 0
+ 4.272791e-05 {vdd} 4.321589e-05 {vdd} 4.321619e-05 0 4.516902e-05 0
+ 4.516932e-05 {vdd} 4.614558e-05 {vdd} 4.614588e-05 0 4.663386e-05 0
+ 4.663416e-05 {vdd} 4.712214e-05 {vdd} 4.712244e-05 0 4.858698e-05 0
+ 4.858728e-05 {vdd} 4.907527e-05 {vdd} 4.907557e-05 0 4.956355e-05 0
+ 4.956385e-05 {vdd} 5.005183e-05 {vdd} 5.005213e-05 0 5.054011e-05 0
+ 5.054041e-05 {vdd} 5.249323e-05 {vdd} 5.249353e-05 0 5.298152e-05 0
+ 5.298182e-05 {vdd} 5.346980e-05 {vdd} 5.347010e-05 0 5.444636e-05 0
+ 5.444666e-05 {vdd} 5.493464e-05 {vdd} 5.493494e-05 0 5.542292e-05 0
+ 5.542322e-05 {vdd} 5.639948e-05 {vdd} 5.639978e-05 0 5.737605e-05 0
+ 5.737635e-05 {vdd} 5.786433e-05 {vdd} 5.786463e-05 0 5.835261e-05 0
+ 5.835291e-05 {vdd} 5.884089e-05 {vdd} 5.884119e-05 0
Rd    dx  d  200
Rdb   dbx db 200

* ---------------------------------------------------------------- cells
x2 vddb vss vref clk en ready code0 code1 code2 code3 ifp ibias1 ibias2 iref1 iref2 irefd iramp tune trk bias
Vmr   irefd irefd_dac 0
x1 vddd vss clk d db vref irefd_dac iramp ifp trk o1p o1n o2p o2n shaped_dac

* bias loads: diode-connected stand-ins for the integrator and OTA inputs
XL1 ibias1 ibias1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2
XL2 ibias2 ibias2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=2
XL3 iref1  iref1  vss vss sky130_fd_pr__nfet_01v8 W=4 L=2
XL4 iref2  iref2  vss vss sky130_fd_pr__nfet_01v8 W=2 L=2

* integrator stand-in
Vm1p  o1p l1p 0
Vm1n  o1n l1n 0
Vm2p  o2p l2p 0
Vm2n  o2n l2n 0
R1p   l1p vref 1k
R1n   l1n vref 1k
R2p   l2p vref 1k
R2n   l2n vref 1k
C1p   o1p 0 1p
C1n   o1n 0 1p
C2p   o2p 0 1p
C2n   o2n 0 1p

.control
set num_threads=1
save i(vm1p) i(vm1n) i(vm2p) i(vm2n) i(vmr) i(vddd) i(vddb) v(x1.dmp) v(ifp)
tran 10n 56u 0 uic

* ---------------------------------------------------------------- figures
let period = 488.28125e-9
let tedge0 = 245.14e-9
let first = 93
let count = 20
let pattern = vector(32)
compose pattern values 1 1 1 0 1 0 1 0 0 0 0 1 0 1 1 0 1 0 0 1 1 0 1 0 1 1 1 1 0 0 1 0

* dump release, same every period
let ta = tedge0 + first*period
let tb = ta + period/4
meas tran trel when v(x1.dmp)=0.9 fall=last from=$&ta to=$&tb
let release = trel - ta

let idiff1 = i(vm1n) - i(vm1p)
let area1 = 0
let area2 = 0
let peak1 = 0
let sink1 = 0
let source1 = 0
let sink2 = 0
let source2 = 0
let xs1 = 0
let xe1 = 0
let ys1 = 0
let ye1 = 0
let xs2 = 0
let xe2 = 0
let ys2 = 0
let ye2 = 0
let k = first
while k < first + count
  let t0 = tedge0 + k*period
  let t1 = t0 + period
  let dk = pattern[k - 32*floor(k/32)]
  meas tran q1p integ i(vm1p) from=$&t0 to=$&t1
  meas tran q1n integ i(vm1n) from=$&t0 to=$&t1
  meas tran q2p integ i(vm2p) from=$&t0 to=$&t1
  meas tran q2n integ i(vm2n) from=$&t0 to=$&t1
  let sgn = 2*dk - 1
  let area1 = area1 + sgn*(q1p - q1n)/2
  let area2 = area2 + sgn*(q2p - q2n)/2
  meas tran pkx max idiff1 from=$&t0 to=$&t1
  meas tran pky min idiff1 from=$&t0 to=$&t1
  let peak1 = peak1 + dk*pkx/2 - (1 - dk)*pky/2
  let ea = t0 + release + 1n
  let eb = t0 + release + 4n
  let ec = t1 - 8n
  let ed = t1 - 2n
  meas tran a1p find i(vm1p) at=$&ea
  meas tran b1p find i(vm1p) at=$&eb
  meas tran a1n find i(vm1n) at=$&ea
  meas tran b1n find i(vm1n) at=$&eb
  meas tran c1p find i(vm1p) at=$&ec
  meas tran d1p find i(vm1p) at=$&ed
  meas tran c1n find i(vm1n) at=$&ec
  meas tran d1n find i(vm1n) at=$&ed
  meas tran a2p find i(vm2p) at=$&ea
  meas tran b2p find i(vm2p) at=$&eb
  meas tran a2n find i(vm2n) at=$&ea
  meas tran b2n find i(vm2n) at=$&eb
  meas tran c2p find i(vm2p) at=$&ec
  meas tran d2p find i(vm2p) at=$&ed
  meas tran c2n find i(vm2n) at=$&ec
  meas tran d2n find i(vm2n) at=$&ed
  let s1p = (a1p + b1p)/2
  let s1n = (a1n + b1n)/2
  let e1p = (c1p + d1p)/2
  let e1n = (c1n + d1n)/2
  let s2p = (a2p + b2p)/2
  let s2n = (a2n + b2n)/2
  let e2p = (c2p + d2p)/2
  let e2n = (c2n + d2n)/2
  if dk > 0.5
    let xs1 = xs1 + s1n
    let xe1 = xe1 + e1n
    let ys1 = ys1 + s1p
    let ye1 = ye1 + e1p
    let xs2 = xs2 + s2n
    let xe2 = xe2 + e2n
    let ys2 = ys2 + s2p
    let ye2 = ye2 + e2p
  else
    let xs1 = xs1 + s1p
    let xe1 = xe1 + e1p
    let ys1 = ys1 + s1n
    let ye1 = ye1 + e1n
    let xs2 = xs2 + s2p
    let xe2 = xe2 + e2p
    let ys2 = ys2 + s2n
    let ye2 = ye2 + e2n
  end
  if dk > 0.5
    let sink1 = (sink1 + (abs(s1p) + abs(e1p) + abs(abs(s1p) - abs(e1p)))/2 + abs(sink1 - (abs(s1p) + abs(e1p) + abs(abs(s1p) - abs(e1p)))/2))/2
    let source1 = (source1 + (abs(s1n) + abs(e1n) + abs(abs(s1n) - abs(e1n)))/2 + abs(source1 - (abs(s1n) + abs(e1n) + abs(abs(s1n) - abs(e1n)))/2))/2
    let sink2 = (sink2 + (abs(s2p) + abs(e2p) + abs(abs(s2p) - abs(e2p)))/2 + abs(sink2 - (abs(s2p) + abs(e2p) + abs(abs(s2p) - abs(e2p)))/2))/2
    let source2 = (source2 + (abs(s2n) + abs(e2n) + abs(abs(s2n) - abs(e2n)))/2 + abs(source2 - (abs(s2n) + abs(e2n) + abs(abs(s2n) - abs(e2n)))/2))/2
  else
    let sink1 = (sink1 + (abs(s1n) + abs(e1n) + abs(abs(s1n) - abs(e1n)))/2 + abs(sink1 - (abs(s1n) + abs(e1n) + abs(abs(s1n) - abs(e1n)))/2))/2
    let source1 = (source1 + (abs(s1p) + abs(e1p) + abs(abs(s1p) - abs(e1p)))/2 + abs(source1 - (abs(s1p) + abs(e1p) + abs(abs(s1p) - abs(e1p)))/2))/2
    let sink2 = (sink2 + (abs(s2n) + abs(e2n) + abs(abs(s2n) - abs(e2n)))/2 + abs(sink2 - (abs(s2n) + abs(e2n) + abs(abs(s2n) - abs(e2n)))/2))/2
    let source2 = (source2 + (abs(s2p) + abs(e2p) + abs(abs(s2p) - abs(e2p)))/2 + abs(source2 - (abs(s2p) + abs(e2p) + abs(abs(s2p) - abs(e2p)))/2))/2
  end
  let k = k + 1
end

let ta = tedge0 + first*period
let tb = ta + count*period
meas tran iref avg i(vmr) from=$&ta to=$&tb
meas tran idac avg i(vddd) from=$&ta to=$&tb
meas tran ibias avg i(vddb) from=$&ta to=$&tb
let area1 = area1/count
let area2 = area2/count
let peak1 = peak1/count
let ideal = -iref*period/2
let area_error_pct = 100*(area1/ideal - 1)
let area2_ratio = area2/area1
let edge_sink1_pct = 100*sink1/peak1
let edge_source1_pct = 100*source1/peak1
let edge_sink2_pct = 100*sink2/(peak1*area2_ratio)
let edge_source2_pct = 100*source2/(peak1*area2_ratio)
let worst1 = (edge_sink1_pct + edge_source1_pct + abs(edge_sink1_pct - edge_source1_pct))/2
let worst2 = (edge_sink2_pct + edge_source2_pct + abs(edge_sink2_pct - edge_source2_pct))/2
let edge_current_pct = (worst1 + worst2 + abs(worst1 - worst2))/2
let peak_ua = 1e6*peak1
let dac_supply_ua = -1e6*idac
let bias_supply_ua = -1e6*ibias
let release_ns = 1e9*release
echo "edge_current_pct = $&edge_current_pct"
echo "edge_sink1_pct = $&edge_sink1_pct"
echo "edge_source1_pct = $&edge_source1_pct"
echo "edge_sink2_pct = $&edge_sink2_pct"
echo "edge_source2_pct = $&edge_source2_pct"
echo "area_error_pct = $&area_error_pct"
echo "area2_ratio = $&area2_ratio"
echo "peak_ua = $&peak_ua"
echo "dac_supply_ua = $&dac_supply_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "release_ns = $&release_ns"

* signed edge currents of the sourcing (x) and sinking (y) branches, nA
let xs1_na = 1e9*xs1/count
let xe1_na = 1e9*xe1/count
let ys1_na = 1e9*ys1/count
let ye1_na = 1e9*ye1/count
let xs2_na = 1e9*xs2/count
let xe2_na = 1e9*xe2/count
let ys2_na = 1e9*ys2/count
let ye2_na = 1e9*ye2/count
echo "edge_x1_start_na = $&xs1_na"
echo "edge_x1_end_na = $&xe1_na"
echo "edge_y1_start_na = $&ys1_na"
echo "edge_y1_end_na = $&ye1_na"
echo "edge_x2_start_na = $&xs2_na"
echo "edge_x2_end_na = $&xe2_na"
echo "edge_y2_start_na = $&ys2_na"
echo "edge_y2_end_na = $&ye2_na"
.endc
.end
