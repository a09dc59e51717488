* startup : bias currents and I_f settling after 1 us and 50 us supply ramps
* ----------------------------------------------------------------------------
* Load stand-ins: the OTA bias inputs of both integrators are diode-connected
* kit devices here; irefd, iramp and ifp go to the real shaped_dac.
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vdd   vdd  0 pwl(0 0 1u {vdd})
Vss   vss  0 0
Vref  vref 0 {vref}

* ---------------------------------------------------------------- clock and logic
Vck   ckx  0 pulse(0 {vdd} 0 2n 2n 242.14n 488.28125n)
Rck   ckx  clk 200
Ven   en   0 pwl(0 0 1u 0 1.002u {vdd})
Vrdy  ready 0 0
Vc0   code0 0 0
Vc1   code1 0 {vdd}
Vc2   code2 0 {vdd}
Vc3   code3 0 0
Vd    d  0 0
Vdb   db 0 {vdd}

* ---------------------------------------------------------------- cells
x2 vdd vss vref clk en ready code0 code1 code2 code3 ifp ibias1 ibias2 iref1 iref2 irefd iramp tune trk bias
Vm5   irefd irefd_dac 0
Vm6   iramp_dac iramp 0
x1 vdd vss clk d db vref irefd_dac iramp_dac ifp trk o1p o1n o2p o2n shaped_dac

* current probes into the stand-in loads
Vm1   ibias1 l1 0
Vm2   ibias2 l2 0
Vm3   iref1  l3 0
Vm4   iref2  l4 0
XL1   l1 l1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2
XL2   l2 l2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=2
XL3   l3 l3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=2
XL4   l4 l4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2

* DAC outputs held at the summing-node level
Vo1p  o1p vref 0
Vo1n  o1n vref 0
Vo2p  o2p vref 0
Vo2n  o2n vref 0

.control
set num_threads=1
save i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) v(vdd)

* ---------------------------------------------------------------- 1 us ramp
tran 20n 60u 0 uic
let vsup = v(vdd)[length(v(vdd)) - 1]
let v90 = 0.9*vsup
set vsup = $&vsup
set v90 = $&v90
meas tran t90 when v(vdd)=$v90 rise=1
let worst = 0
foreach probe vm1 vm2 vm3 vm4 vm5 vm6
  meas tran final avg i($probe) from=55u to=60u
  let npts = length(time)
  let level = final*unitvec(npts)
  let band = 0.02*abs(final)*unitvec(npts)
  let bad = abs(i($probe) - level) gt band
  let tbad = vecmax(time*bad)
  let worst = (worst + tbad + abs(worst - tbad))/2
end
let settle_1us_us = 1e6*(worst - t90)
set settle1 = $&settle_1us_us

* ---------------------------------------------------------------- 50 us ramp
alter @vdd[pwl] = [ 0 0 50u $vsup ]
alter @ven[pwl] = [ 0 0 50u 0 50.002u $vsup ]
tran 20n 110u 0 uic
meas tran t90 when v(vdd)=$v90 rise=1
let worst = 0
foreach probe vm1 vm2 vm3 vm4 vm5 vm6
  meas tran final avg i($probe) from=105u to=110u
  let npts = length(time)
  let level = final*unitvec(npts)
  let band = 0.02*abs(final)*unitvec(npts)
  let bad = abs(i($probe) - level) gt band
  let tbad = vecmax(time*bad)
  let worst = (worst + tbad + abs(worst - tbad))/2
end
let settle_50us_us = 1e6*(worst - t90)
let settle_1us_us = $settle1

let settle_us = (settle_1us_us + settle_50us_us + abs(settle_1us_us - settle_50us_us))/2
echo "settle_us = $&settle_us"
echo "settle_1us_us = $&settle_1us_us"
echo "settle_50us_us = $&settle_50us_us"
.endc
.end
