integrator_ac: integrator1 and integrator2 in the loop configuration
* ---------------------------------------------------------------------------
* integrator_ac.sp : integrator gains, time constants and settling
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
vdd1    vdd1    0  {vdd}
vdd2    vdd2    0  {vdd}
vbias   vbias   0  {vdd}
vrefs   vref    0  {vref}

* Bias currents stand in for the bias cell at their nominal values
ib1     vbias   ibias1  2u
ir1     vbias   iref1   4u
ib2     vbias   ibias2  1u
ir2     vbias   iref2   2u

* ---------------------------------------------------------------------------
* Input through 1 kOhm per side
* ---------------------------------------------------------------------------
vinp    inp     vref    dc 0 ac 0.5
vinn    inn     vref    dc 0 ac 0.5 180
rsp     inp     vinp    1k
rsn     inn     vinn    1k

* ---------------------------------------------------------------------------
* Code bits, ideal levels as from the logic bridge
* ---------------------------------------------------------------------------
vcode0  code0   0  0
vcode1  code1   0  0
vcode2  code2   0  0
vcode3  code3   0  0

* ---------------------------------------------------------------------------
* Integrators, resonator closed through the T-network
* ---------------------------------------------------------------------------
x1 vdd1 0 vinp vinn sum1p sum1n out1p out1n out2n out2p vref ibias1 iref1 code0 code1 code2 code3 integrator1
x2 vdd2 0 out1p out1n sum2p sum2n out2p out2n vref ibias2 iref2 code0 code1 code2 code3 integrator2

* Comparator input load
cl2p    out2p   0  20f
cl2n    out2n   0  20f

* DAC-like raised-cosine bump, 4 uA peak over T/2, into sum1p and out of sum1n
.param tclk = 488.28n
.param tb0  = 10u
bdacp   0 sum1p  i = (time > tb0 && time < tb0 + tclk/2) ? 2u*(1 - cos(2*pi*(time - tb0)/(tclk/2))) : 0
bdacn   sum1n 0  i = (time > tb0 && time < tb0 + tclk/2) ? 2u*(1 - cos(2*pi*(time - tb0)/(tclk/2))) : 0

.control
set num_threads=1
save v(vinp) v(vinn) v(sum1p) v(sum1n) v(out1p) v(out1n) v(out2p) v(out2n) v(sum2p) v(sum2n) v(vdd1) i(vdd1) i(vdd2) x1.ap x1.an x2.ap x2.an v.x1.vprobep#branch v.x1.vproben#branch v.x2.vprobep#branch v.x2.vproben#branch

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
op
let vsup = v(vdd1)
set hi = "$&vsup"
set lo = 0

* Each loop is broken at the OTA output by the cell's own probes and measured
* twice, with voltage and then current injection, and the two are combined as
* T = (Tv*Ti - 1)/(Tv + Ti + 2), which keeps the loading on both sides of the
* break. The ac plots are numbered by run order, so acN below is fixed.
let int1_supply_ua = (-i(vdd1) + 6u)*1e6
let int2_supply_ua = (-i(vdd2) + 3u)*1e6
let int1_cm_out_v = (v(out1p) + v(out1n))/2
let int2_cm_out_v = (v(out2p) + v(out2n))/2
echo "int1_supply_ua = $&int1_supply_ua"
echo "int2_supply_ua = $&int2_supply_ua"
echo "int1_cm_out_v = $&int1_cm_out_v"
echo "int2_cm_out_v = $&int2_cm_out_v"

* ---------------------------------------------------------------------------
* Code 0
* ---------------------------------------------------------------------------
alter vcode0 dc = $lo
alter vcode1 dc = $lo
alter vcode2 dc = $lo
alter vcode3 dc = $lo

* open-loop OTA gain and time constants from the input response
ac dec 20 1 10meg
let a1 = abs((v(out1p) - v(out1n))/(v(sum1p) - v(sum1n)))
let a2 = abs((v(out2p) - v(out2n))/(v(sum2p) - v(sum2n)))
let int1_gain = db(a1[0])
let int2_gain = db(a2[0])
echo "int1_gain_db_code0 = $&int1_gain"
echo "int2_gain_db_code0 = $&int2_gain"

* one point at 200 kHz, well above the resonator and below the OTA corner
ac lin 1 200k 200k
let h1 = (v(out1p) - v(out1n))/(v(vinp) - v(vinn))
let h2 = (v(out2p) - v(out2n))/(v(out1p) - v(out1n))
let w = 2*pi*200e3
let tau1 = 1e6/(w*abs(h1))
let tau2 = -1e6/(w*imag(h2))
echo "int1_time_constant_us_code0 = $&tau1"
echo "int2_time_constant_us_code0 = $&tau2"

* Rz from the real part of the feedback branch impedance, against R2 = 464 k
ac lin 1 20k 20k
let vs = v(sum2p) - v(sum2n)
let zf = (vs + v(out2p) - v(out2n))/(v(out1p) - v(out1n) - vs)
let rz = 464*real(zf)
echo "int2_rz_kohm_code0 = $&rz"

* int1 loop crossover, voltage then current injection
alter @v.x1.vprobep[acmag] = 1
alter @v.x1.vproben[acmag] = 1
alter @v.x1.vproben[acphase] = 180
ac dec 40 10 1g
let tv = -(v(x1.ap) - v(x1.an))/(v(out1p) - v(out1n))
alter @v.x1.vprobep[acmag] = 0
alter @v.x1.vproben[acmag] = 0
alter @i.x1.iprobep[acmag] = 1
alter @i.x1.iproben[acmag] = 1
alter @i.x1.iproben[acphase] = 180
ac dec 40 10 1g
let ip = i(v.x1.vprobep) - i(v.x1.vproben)
let ti = -ip/(ip + 2)
alter @i.x1.iprobep[acmag] = 0
alter @i.x1.iproben[acmag] = 0
let tmag = abs((ac4.tv*ti - 1)/(ac4.tv + ti + 2))
meas ac fc when tmag = 1 fall = last
let ugf = fc/1e6
echo "int1_ugf_mhz_code0 = $&ugf"

* int2 loop crossover, voltage then current injection
alter @v.x2.vprobep[acmag] = 1
alter @v.x2.vproben[acmag] = 1
alter @v.x2.vproben[acphase] = 180
ac dec 40 10 1g
let tv = -(v(x2.ap) - v(x2.an))/(v(out2p) - v(out2n))
alter @v.x2.vprobep[acmag] = 0
alter @v.x2.vproben[acmag] = 0
alter @i.x2.iprobep[acmag] = 1
alter @i.x2.iproben[acmag] = 1
alter @i.x2.iproben[acphase] = 180
ac dec 40 10 1g
let ip = i(v.x2.vprobep) - i(v.x2.vproben)
let ti = -ip/(ip + 2)
alter @i.x2.iprobep[acmag] = 0
alter @i.x2.iproben[acmag] = 0
let tmag = abs((ac6.tv*ti - 1)/(ac6.tv + ti + 2))
meas ac fc when tmag = 1 fall = last
let ugf = fc/1e6
echo "int2_ugf_mhz_code0 = $&ugf"

* DAC-like bump into the first summing node
tran 2n 12u 9u
meas tran vbase avg v(sum1p) from = 9.5u to = 10u
let dev = abs(v(sum1p) - vbase)
meas tran vpk max dev from = 10u to = 11u
let exc = vpk*1e3
meas tran o1a avg v(out1p) from = 9.5u to = 10u
meas tran o1b avg v(out1p) from = 11.5u to = 12u
let step1 = (o1b - o1a)*1e3
echo "sum_node_excursion_mv_code0 = $&exc"
set exc0 = "$&exc"
echo "int1_out_step_mv_code0 = $&step1"

* ---------------------------------------------------------------------------
* Code 6
* ---------------------------------------------------------------------------
alter vcode0 dc = $lo
alter vcode1 dc = $hi
alter vcode2 dc = $hi
alter vcode3 dc = $lo

* open-loop OTA gain and time constants from the input response
ac dec 20 1 10meg
let a1 = abs((v(out1p) - v(out1n))/(v(sum1p) - v(sum1n)))
let a2 = abs((v(out2p) - v(out2n))/(v(sum2p) - v(sum2n)))
let int1_gain = db(a1[0])
let int2_gain = db(a2[0])
echo "int1_gain_db_code6 = $&int1_gain"
echo "int1_gain_db = $&int1_gain"
echo "int2_gain_db_code6 = $&int2_gain"
echo "int2_gain_db = $&int2_gain"

* one point at 200 kHz, well above the resonator and below the OTA corner
ac lin 1 200k 200k
let h1 = (v(out1p) - v(out1n))/(v(vinp) - v(vinn))
let h2 = (v(out2p) - v(out2n))/(v(out1p) - v(out1n))
let w = 2*pi*200e3
let tau1 = 1e6/(w*abs(h1))
let tau2 = -1e6/(w*imag(h2))
echo "int1_time_constant_us_code6 = $&tau1"
echo "int1_time_constant_us = $&tau1"
echo "int2_time_constant_us_code6 = $&tau2"
echo "int2_time_constant_us = $&tau2"

* Rz from the real part of the feedback branch impedance, against R2 = 464 k
ac lin 1 20k 20k
let vs = v(sum2p) - v(sum2n)
let zf = (vs + v(out2p) - v(out2n))/(v(out1p) - v(out1n) - vs)
let rz = 464*real(zf)
echo "int2_rz_kohm_code6 = $&rz"
echo "int2_rz_kohm = $&rz"

* int1 loop crossover, voltage then current injection
alter @v.x1.vprobep[acmag] = 1
alter @v.x1.vproben[acmag] = 1
alter @v.x1.vproben[acphase] = 180
ac dec 40 10 1g
let tv = -(v(x1.ap) - v(x1.an))/(v(out1p) - v(out1n))
alter @v.x1.vprobep[acmag] = 0
alter @v.x1.vproben[acmag] = 0
alter @i.x1.iprobep[acmag] = 1
alter @i.x1.iproben[acmag] = 1
alter @i.x1.iproben[acphase] = 180
ac dec 40 10 1g
let ip = i(v.x1.vprobep) - i(v.x1.vproben)
let ti = -ip/(ip + 2)
alter @i.x1.iprobep[acmag] = 0
alter @i.x1.iproben[acmag] = 0
let tmag = abs((ac11.tv*ti - 1)/(ac11.tv + ti + 2))
meas ac fc when tmag = 1 fall = last
let ugf = fc/1e6
echo "int1_ugf_mhz_code6 = $&ugf"
echo "int1_ugf_mhz = $&ugf"

* int2 loop crossover, voltage then current injection
alter @v.x2.vprobep[acmag] = 1
alter @v.x2.vproben[acmag] = 1
alter @v.x2.vproben[acphase] = 180
ac dec 40 10 1g
let tv = -(v(x2.ap) - v(x2.an))/(v(out2p) - v(out2n))
alter @v.x2.vprobep[acmag] = 0
alter @v.x2.vproben[acmag] = 0
alter @i.x2.iprobep[acmag] = 1
alter @i.x2.iproben[acmag] = 1
alter @i.x2.iproben[acphase] = 180
ac dec 40 10 1g
let ip = i(v.x2.vprobep) - i(v.x2.vproben)
let ti = -ip/(ip + 2)
alter @i.x2.iprobep[acmag] = 0
alter @i.x2.iproben[acmag] = 0
let tmag = abs((ac13.tv*ti - 1)/(ac13.tv + ti + 2))
meas ac fc when tmag = 1 fall = last
let ugf = fc/1e6
echo "int2_ugf_mhz_code6 = $&ugf"
echo "int2_ugf_mhz = $&ugf"

* DAC-like bump into the first summing node
tran 2n 12u 9u
meas tran vbase avg v(sum1p) from = 9.5u to = 10u
let dev = abs(v(sum1p) - vbase)
meas tran vpk max dev from = 10u to = 11u
let exc = vpk*1e3
meas tran o1a avg v(out1p) from = 9.5u to = 10u
meas tran o1b avg v(out1p) from = 11.5u to = 12u
let step1 = (o1b - o1a)*1e3
echo "sum_node_excursion_mv_code6 = $&exc"
set exc6 = "$&exc"
echo "int1_out_step_mv_code6 = $&step1"

* ---------------------------------------------------------------------------
* Code 15
* ---------------------------------------------------------------------------
alter vcode0 dc = $hi
alter vcode1 dc = $hi
alter vcode2 dc = $hi
alter vcode3 dc = $hi

* open-loop OTA gain and time constants from the input response
ac dec 20 1 10meg
let a1 = abs((v(out1p) - v(out1n))/(v(sum1p) - v(sum1n)))
let a2 = abs((v(out2p) - v(out2n))/(v(sum2p) - v(sum2n)))
let int1_gain = db(a1[0])
let int2_gain = db(a2[0])
echo "int1_gain_db_code15 = $&int1_gain"
echo "int2_gain_db_code15 = $&int2_gain"

* one point at 200 kHz, well above the resonator and below the OTA corner
ac lin 1 200k 200k
let h1 = (v(out1p) - v(out1n))/(v(vinp) - v(vinn))
let h2 = (v(out2p) - v(out2n))/(v(out1p) - v(out1n))
let w = 2*pi*200e3
let tau1 = 1e6/(w*abs(h1))
let tau2 = -1e6/(w*imag(h2))
echo "int1_time_constant_us_code15 = $&tau1"
echo "int2_time_constant_us_code15 = $&tau2"

* Rz from the real part of the feedback branch impedance, against R2 = 464 k
ac lin 1 20k 20k
let vs = v(sum2p) - v(sum2n)
let zf = (vs + v(out2p) - v(out2n))/(v(out1p) - v(out1n) - vs)
let rz = 464*real(zf)
echo "int2_rz_kohm_code15 = $&rz"

* int1 loop crossover, voltage then current injection
alter @v.x1.vprobep[acmag] = 1
alter @v.x1.vproben[acmag] = 1
alter @v.x1.vproben[acphase] = 180
ac dec 40 10 1g
let tv = -(v(x1.ap) - v(x1.an))/(v(out1p) - v(out1n))
alter @v.x1.vprobep[acmag] = 0
alter @v.x1.vproben[acmag] = 0
alter @i.x1.iprobep[acmag] = 1
alter @i.x1.iproben[acmag] = 1
alter @i.x1.iproben[acphase] = 180
ac dec 40 10 1g
let ip = i(v.x1.vprobep) - i(v.x1.vproben)
let ti = -ip/(ip + 2)
alter @i.x1.iprobep[acmag] = 0
alter @i.x1.iproben[acmag] = 0
let tmag = abs((ac18.tv*ti - 1)/(ac18.tv + ti + 2))
meas ac fc when tmag = 1 fall = last
let ugf = fc/1e6
echo "int1_ugf_mhz_code15 = $&ugf"

* int2 loop crossover, voltage then current injection
alter @v.x2.vprobep[acmag] = 1
alter @v.x2.vproben[acmag] = 1
alter @v.x2.vproben[acphase] = 180
ac dec 40 10 1g
let tv = -(v(x2.ap) - v(x2.an))/(v(out2p) - v(out2n))
alter @v.x2.vprobep[acmag] = 0
alter @v.x2.vproben[acmag] = 0
alter @i.x2.iprobep[acmag] = 1
alter @i.x2.iproben[acmag] = 1
alter @i.x2.iproben[acphase] = 180
ac dec 40 10 1g
let ip = i(v.x2.vprobep) - i(v.x2.vproben)
let ti = -ip/(ip + 2)
alter @i.x2.iprobep[acmag] = 0
alter @i.x2.iproben[acmag] = 0
let tmag = abs((ac20.tv*ti - 1)/(ac20.tv + ti + 2))
meas ac fc when tmag = 1 fall = last
let ugf = fc/1e6
echo "int2_ugf_mhz_code15 = $&ugf"

* DAC-like bump into the first summing node
tran 2n 12u 9u
meas tran vbase avg v(sum1p) from = 9.5u to = 10u
let dev = abs(v(sum1p) - vbase)
meas tran vpk max dev from = 10u to = 11u
let exc = vpk*1e3
meas tran o1a avg v(out1p) from = 9.5u to = 10u
meas tran o1b avg v(out1p) from = 11.5u to = 12u
let step1 = (o1b - o1a)*1e3
echo "sum_node_excursion_mv_code15 = $&exc"
set exc15 = "$&exc"
echo "int1_out_step_mv_code15 = $&step1"
* worst excursion over the codes
let excs = vector(3)
let excs[0] = $exc0
let excs[1] = $exc6
let excs[2] = $exc15
let sum_node_excursion_mv = vecmax(excs)
echo "sum_node_excursion_mv = $&sum_node_excursion_mv"
.endc
.end
