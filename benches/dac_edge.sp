dac_edge : shaped DAC edge currents, charge per edge and pulse area
* ----------------------------------------------------------------------------
* dac_edge.sp : shaped DAC edge currents, charge per edge and pulse area
* ----------------------------------------------------------------------------
.param period   = 488.28125n
.param first    = 60
.param count    = 8
.param input_v  = 0.25

* supply, reference, clock and enable
vsupply    vdd 0 pwl(0 0 1u {vdd})
vreference vref 0 {vref}
venable    en 0 pwl(0 0 1u 0 1.002u {vdd})
vclock     clocksource 0 pulse(0 {vdd} 0 2n 2n {period / 2 - 2n} {period})
rclock     clocksource clk 200

* input at +0.25 FS through 1 kOhm, so the loop keeps both integrators in range
vinputp    sourcep 0 {vref + input_v / 2}
vinputn    sourcen 0 {vref - input_v / 2}
rsourcep   sourcep vinp 1k
rsourcen   sourcen vinn 1k

* DAC with its bias, its tuning logic, both integrators as loads and the
* comparator driving its data inputs
xbias vdd 0 vref ibias1 ibias2 iref1 iref2 irefd iramp bias
xdac vdd 0 clk d db vref irefd iramp ramp_code7 ramp_code6 ramp_code5 ramp_code4 ramp_code3 ramp_code2
+ ramp_code1 ramp_code0 strobe tune o1p o1n o2p o2n shaped_dac
vmeter1p   o1p sum1p 0
vmeter1n   o1n sum1n 0
vmeter2p   o2p sum2p 0
vmeter2n   o2n sum2n 0
xint1 vdd 0 vinp vinn sum1p sum1n out1p out1n out2n out2p vref ibias1 iref1
+ loop_code0 loop_code1 loop_code2 loop_code3 integrator1
xint2 vdd 0 out1p out1n sum2p sum2n out2p out2n vref ibias2 iref2
+ loop_code0 loop_code1 loop_code2 loop_code3 integrator2
xcomp vdd 0 out2p out2n clk d db comparator
.include $ROOT/benches/rc_tune_cosim.inc
* Gear integration: trapezoidal ringing on the ammeter currents would read as
* edge current.
.option xtrtol=7 bypass=1 klu method=gear

.tran 0.1n {(first + count + 1) * period} 0 1n

.control
set num_threads=1
save v(vdd) v(clk) i(vinputp) i(vinputn) v(xdac.rst) v(xdac.ckt) v(vinp) v(vinn) v(sum1p) v(sum1n) i(vmeter1p) i(vmeter1n) i(vmeter2p) i(vmeter2n)
+ v(ramp_code7) v(ramp_code6) v(ramp_code5) v(ramp_code4) v(ramp_code3) v(ramp_code2) v(ramp_code1) v(ramp_code0)
+ v(loop_code3) v(loop_code2) v(loop_code1) v(loop_code0)
run
rusage all

* Each edge is a falling clock edge: the pulse before it ends there, the dump
* covers the reset and the data change, and the next pulse starts at the dump
* release 9 ns (tt) to 14 ns (ss_cold) later. Both edges use the same 10 ns
* window. The one after the release starts 30 ns after the edge, once the
* data switch's injection and the recharge of the stack's inner nodes have
* settled; that transient's charge is printed apart. Currents are taken against the level during the dump, which
* is the common-mode source alone.
let period = 488.28125e-9
let edge_window = 10e-9
let dump_from = 4e-9
let dump_to = 6e-9
let start_from = 30e-9
let first = 60
let count = 8
foreach branch 1p 1n 2p 2n
  let end_excess = vector(count)
  let start_excess = vector(count)
  let area = vector(count)
  let charge = vector(count)
  let peak = 0
  let k = 0
  while k < count
    let edge = (first + k + 0.5) * period
    let t1 = edge - edge_window - 2e-9
    let t2 = edge - 2e-9
    meas tran end_level avg i(vmeter{$branch}) from=$&t1 to=$&t2
    let t1 = edge + dump_from
    let t2 = edge + dump_to
    meas tran dump_level avg i(vmeter{$branch}) from=$&t1 to=$&t2
    let t1 = edge + start_from
    let t2 = edge + start_from + edge_window
    meas tran start_level avg i(vmeter{$branch}) from=$&t1 to=$&t2
    let t1 = edge - period + start_from
    let t2 = edge - 2e-9
    meas tran high_level max i(vmeter{$branch}) from=$&t1 to=$&t2
    meas tran low_level min i(vmeter{$branch}) from=$&t1 to=$&t2
    let t1 = edge - period
    meas tran pulse_charge integ i(vmeter{$branch}) from=$&t1 to=$&edge
    let t2 = edge + start_from
    meas tran edge_charge integ i(vmeter{$branch}) from=$&edge to=$&t2
    let peak = max(peak, max(abs(high_level - dump_level), abs(low_level - dump_level)))
    let end_excess[k] = end_level - dump_level
    let start_excess[k] = start_level - dump_level
    let area[k] = abs(pulse_charge - dump_level * period)
    let charge[k] = edge_charge - dump_level * start_from
    let k = k + 1
  end
  let k = 0
  while k < count
    let index = first + k
    let end_pct = 100 * abs(end_excess[k]) / peak
    let start_pct = 100 * abs(start_excess[k]) / peak
    let charge_fc = 1e15 * charge[k]
    let area_pc = 1e12 * area[k]
    echo "edge_out{$branch}_end_{$&index}_pct = $&end_pct"
    echo "edge_out{$branch}_start_{$&index}_pct = $&start_pct"
    echo "charge_out{$branch}_{$&index}_fc = $&charge_fc"
    echo "area_out{$branch}_{$&index}_pc = $&area_pc"
    let k = k + 1
  end
  let peak_ua = 1e6 * peak
  echo "peak_out{$branch}_ua = $&peak_ua"
end

* Charge lost through OTA1's finite bandwidth (design-review finding 24):
* while a pulse flows, the summing nodes leave their virtual ground and the
* excursion drives charge through R_in and the T-network instead of onto
* C1. R_in is read from the bench itself (its mean drop over the input
* sources' mean current), so it follows the corner's resistors. The loss is
* printed as a share of each period's differential pulse charge. The
* T-network, seen from a summing node, is 40 + 10 || R_c units of 52 um of
* the same poly as R_in's 10 units (R_c is 10.67 um), so an excursion drives
* this share of its R_in charge through it as well.
let tnet_share = 10 / (40 + 1 / (1 / 10 + 52 / 10.67))
let t1 = first * period
let t2 = (first + count) * period
let vin_diff = v(vinp) - v(vinn)
let vsum_diff = v(sum1p) - v(sum1n)
* the input sources' currents are R_in's currents, into the summing nodes
let iin_diff = i(vinputn) - i(vinputp)
meas tran rin_drop avg vin_diff from=$&t1 to=$&t2
meas tran rin_sum avg vsum_diff from=$&t1 to=$&t2
meas tran rin_current avg iin_diff from=$&t1 to=$&t2
let r_in = (rin_drop - rin_sum) / rin_current
let r_in_kohm = r_in / 1e3
echo "r_in_kohm = $&r_in_kohm"
let idac_diff = i(vmeter1p) - i(vmeter1n)
* Each period's lost charge is fitted as a share of its pulse charge plus a
* constant: the summing nodes also stand apart by OTA1's output over its
* finite gain, which is a leak of the integrator and not a loss of the
* pulse, and pulses of both signs in the window separate the two.
let lost = vector(count)
let pulse = vector(count)
let k = 0
while k < count
  let edge = (first + k + 0.5) * period
  let t1 = edge - period
  meas tran excursion integ vsum_diff from=$&t1 to=$&edge
  meas tran dac_charge integ idac_diff from=$&t1 to=$&edge
  let lost[k] = (1 + tnet_share) * excursion / r_in
  let pulse[k] = dac_charge
  let index = first + k
  let loss_pct = 100 * lost[k] / pulse[k]
  echo "charge_loss_{$&index}_pct = $&loss_pct"
  let k = k + 1
end
let pulse_dev = pulse - mean(pulse)
let lost_dev = lost - mean(lost)
let charge_loss_pct = 100 * mean(pulse_dev * lost_dev) / mean(pulse_dev * pulse_dev)
echo "charge_loss_pct = $&charge_loss_pct"

* Reset and sampling skew: the ramp runs from the reset's release after one
* falling edge to the tuning comparator's sample at the next, so the tuned
* ramp time, and with it the pulse area, is short of a period by the release
* delay less the sample delay. Both are taken from the clock's crossing at
* the last strobed falling edge of the run.
let half = v(vdd)[length(time) - 1] / 2
meas tran sample_at when v(xdac.ckt)=$&half rise=last
let edge_near = (floor(sample_at / period - 0.5) + 0.5) * period - 5e-9
meas tran clock_at when v(clk)=$&half fall=1 td=$&edge_near
meas tran release_at when v(xdac.rst)=$&half fall=1 td=$&clock_at
let release_ns = 1e9 * (release_at - clock_at)
let sample_ns = 1e9 * (sample_at - clock_at)
let ramp_skew_pct = 100 * (release_at - sample_at) / period
echo "release_delay_ns = $&release_ns"
echo "sample_delay_ns = $&sample_ns"
echo "ramp_skew_pct = $&ramp_skew_pct"
source $ROOT/benches/modulator_code.ctl
.endc
.end
