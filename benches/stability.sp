stability: loop gain of every feedback loop in integrator1 and integrator2
* ---------------------------------------------------------------------------
* stability.sp : integrator loop gains and phase margins
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
vdd1    vdd1    0  {vdd}
vdd2    vdd2    0  {vdd}
vbias   vbias   0  {vdd}
vrefs   vref    0  {vref}

* Ideal current sources stand in for the bias cell until it is connected
ib1     vbias   ibias1  2u
ir1     vbias   iref1   4u
ib2     vbias   ibias2  1u
ir2     vbias   iref2   2u

* ---------------------------------------------------------------------------
* Input held at the common mode through 1 kOhm per side
* ---------------------------------------------------------------------------
rsp     vref    vinp    1k
rsn     vref    vinn    1k

vcode0  code0   0  0
vcode1  code1   0  0
vcode2  code2   0  0
vcode3  code3   0  0

* ---------------------------------------------------------------------------
* Integrators with the resonator T-network closed
* ---------------------------------------------------------------------------
x1 vdd1 0 vinp vinn sum1p sum1n out1p out1n out2n out2p vref ibias1 iref1 code0 code1 code2 code3 integrator1
x2 vdd2 0 out1p out1n sum2p sum2n out2p out2n vref ibias2 iref2 code0 code1 code2 code3 integrator2

* Comparator input load and DAC output capacitance on the summing nodes
cl2p    out2p   0  20f
cl2n    out2n   0  20f
cd1p    sum1p   0  50f
cd1n    sum1n   0  50f
cd2p    sum2p   0  50f
cd2n    sum2n   0  50f

.control
set num_threads=1
save x1.ap x1.an out1p out1n x2.ap x2.an out2p out2n v.x1.vprobep#branch v.x1.vproben#branch v.x2.vprobep#branch v.x2.vproben#branch vdd1

op
let vsup = v(vdd1)
set hi = "$&vsup"
set lo = 0

* Each loop is broken at the OTA output by the cell's own probes and measured
* twice, with voltage and then current injection, and the two are combined as
* T = (Tv*Ti - 1)/(Tv + Ti + 2), which keeps the loading on both sides of the
* break. The ac plots are numbered by run order, so acN below is fixed.

* ---------------------------------------------------------------------------
* int1 differential loop, code 0
* ---------------------------------------------------------------------------
alter vcode0 dc = $lo
alter vcode1 dc = $lo
alter vcode2 dc = $lo
alter vcode3 dc = $lo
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
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac fc when tmag = 1 fall = last
meas ac phc find tph at = fc
let pm_int1_dm_code0_deg = 180 + phc
let fc_mhz = fc/1e6
let t0 = db(tmag[0])
meas ac thf max tmag from = 2e7 to = 1e9
let thf_db = db(thf)
echo "pm_int1_dm_code0_deg = $&pm_int1_dm_code0_deg"
set pmv1 = "$&pm_int1_dm_code0_deg"
echo "pm_int1_dm_code0_crossover_mhz = $&fc_mhz"
echo "loop_int1_dm_code0_dc_gain_db = $&t0"
echo "loop_int1_dm_code0_hf_peak_db = $&thf_db"

* ---------------------------------------------------------------------------
* int1 differential loop, code 15
* ---------------------------------------------------------------------------
alter vcode0 dc = $hi
alter vcode1 dc = $hi
alter vcode2 dc = $hi
alter vcode3 dc = $hi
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
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac fc when tmag = 1 fall = last
meas ac phc find tph at = fc
let pm_int1_dm_code15_deg = 180 + phc
let fc_mhz = fc/1e6
let t0 = db(tmag[0])
meas ac thf max tmag from = 2e7 to = 1e9
let thf_db = db(thf)
echo "pm_int1_dm_code15_deg = $&pm_int1_dm_code15_deg"
set pmv2 = "$&pm_int1_dm_code15_deg"
echo "pm_int1_dm_code15_crossover_mhz = $&fc_mhz"
echo "loop_int1_dm_code15_dc_gain_db = $&t0"
echo "loop_int1_dm_code15_hf_peak_db = $&thf_db"

* ---------------------------------------------------------------------------
* int1 common-mode loop, code 6
* ---------------------------------------------------------------------------
alter vcode0 dc = $lo
alter vcode1 dc = $hi
alter vcode2 dc = $hi
alter vcode3 dc = $lo
alter @v.x1.vprobep[acmag] = 1
alter @v.x1.vproben[acmag] = 1
alter @v.x1.vproben[acphase] = 0
ac dec 40 10 1g
let tv = -(v(x1.ap) + v(x1.an))/(v(out1p) + v(out1n))
alter @v.x1.vprobep[acmag] = 0
alter @v.x1.vproben[acmag] = 0
alter @i.x1.iprobep[acmag] = 1
alter @i.x1.iproben[acmag] = 1
alter @i.x1.iproben[acphase] = 0
ac dec 40 10 1g
let ip = i(v.x1.vprobep) + i(v.x1.vproben)
let ti = -ip/(ip + 2)
alter @i.x1.iprobep[acmag] = 0
alter @i.x1.iproben[acmag] = 0
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac fc when tmag = 1 fall = last
meas ac phc find tph at = fc
let pm_int1_cm_code6_deg = 180 + phc
let fc_mhz = fc/1e6
let t0 = db(tmag[0])
meas ac thf max tmag from = 2e7 to = 1e9
let thf_db = db(thf)
echo "pm_int1_cm_code6_deg = $&pm_int1_cm_code6_deg"
set pmv3 = "$&pm_int1_cm_code6_deg"
echo "pm_int1_cm_code6_crossover_mhz = $&fc_mhz"
echo "loop_int1_cm_code6_dc_gain_db = $&t0"
echo "loop_int1_cm_code6_hf_peak_db = $&thf_db"

* ---------------------------------------------------------------------------
* int2 differential loop, code 0
* ---------------------------------------------------------------------------
alter vcode0 dc = $lo
alter vcode1 dc = $lo
alter vcode2 dc = $lo
alter vcode3 dc = $lo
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
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac fc when tmag = 1 fall = last
meas ac phc find tph at = fc
let pm_int2_dm_code0_deg = 180 + phc
let fc_mhz = fc/1e6
let t0 = db(tmag[0])
meas ac thf max tmag from = 2e7 to = 1e9
let thf_db = db(thf)
echo "pm_int2_dm_code0_deg = $&pm_int2_dm_code0_deg"
set pmv4 = "$&pm_int2_dm_code0_deg"
echo "pm_int2_dm_code0_crossover_mhz = $&fc_mhz"
echo "loop_int2_dm_code0_dc_gain_db = $&t0"
echo "loop_int2_dm_code0_hf_peak_db = $&thf_db"

* ---------------------------------------------------------------------------
* int2 differential loop, code 15
* ---------------------------------------------------------------------------
alter vcode0 dc = $hi
alter vcode1 dc = $hi
alter vcode2 dc = $hi
alter vcode3 dc = $hi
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
let t = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac fc when tmag = 1 fall = last
meas ac phc find tph at = fc
let pm_int2_dm_code15_deg = 180 + phc
let fc_mhz = fc/1e6
let t0 = db(tmag[0])
meas ac thf max tmag from = 2e7 to = 1e9
let thf_db = db(thf)
echo "pm_int2_dm_code15_deg = $&pm_int2_dm_code15_deg"
set pmv5 = "$&pm_int2_dm_code15_deg"
echo "pm_int2_dm_code15_crossover_mhz = $&fc_mhz"
echo "loop_int2_dm_code15_dc_gain_db = $&t0"
echo "loop_int2_dm_code15_hf_peak_db = $&thf_db"

* ---------------------------------------------------------------------------
* int2 common-mode loop, code 6
* ---------------------------------------------------------------------------
alter vcode0 dc = $lo
alter vcode1 dc = $hi
alter vcode2 dc = $hi
alter vcode3 dc = $lo
alter @v.x2.vprobep[acmag] = 1
alter @v.x2.vproben[acmag] = 1
alter @v.x2.vproben[acphase] = 0
ac dec 40 10 1g
let tv = -(v(x2.ap) + v(x2.an))/(v(out2p) + v(out2n))
alter @v.x2.vprobep[acmag] = 0
alter @v.x2.vproben[acmag] = 0
alter @i.x2.iprobep[acmag] = 1
alter @i.x2.iproben[acmag] = 1
alter @i.x2.iproben[acphase] = 0
ac dec 40 10 1g
let ip = i(v.x2.vprobep) + i(v.x2.vproben)
let ti = -ip/(ip + 2)
alter @i.x2.iprobep[acmag] = 0
alter @i.x2.iproben[acmag] = 0
let t = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac fc when tmag = 1 fall = last
meas ac phc find tph at = fc
let pm_int2_cm_code6_deg = 180 + phc
let fc_mhz = fc/1e6
let t0 = db(tmag[0])
meas ac thf max tmag from = 2e7 to = 1e9
let thf_db = db(thf)
echo "pm_int2_cm_code6_deg = $&pm_int2_cm_code6_deg"
set pmv6 = "$&pm_int2_cm_code6_deg"
echo "pm_int2_cm_code6_crossover_mhz = $&fc_mhz"
echo "loop_int2_cm_code6_dc_gain_db = $&t0"
echo "loop_int2_cm_code6_hf_peak_db = $&thf_db"

* smallest margin

let pm_all = vector(6)
let pm_all[0] = $pmv1
let pm_all[1] = $pmv2
let pm_all[2] = $pmv3
let pm_all[3] = $pmv4
let pm_all[4] = $pmv5
let pm_all[5] = $pmv6
let phase_margin_deg = vecmin(pm_all)
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
