# ----------------------------------------------------------------------------
# test_coeffs.tcl : tests of the NTF mapping and its components
# ----------------------------------------------------------------------------
source [file join $root scripts loop.tcl]
source [file join $root scripts coeffs.tcl]

# ============================================================================
# NRZ equivalences
# ============================================================================
# The methodology paper, Tables I and II: an NRZ pulse over one period with
# no delay, in state-space form with c = [c1 c2], a double integrator when
# a21 = 1.

set nrz {nrz 0.0 1.0}

test "1/(sT) gives z^-1/(1 - z^-1)" {
    set system [dict create a {0 0 0 0} b {1 0} c {1 0} d 0]
    assert_series [::wharf::loop::pulse_response $system $nrz 6] {0 1 1 1 1 1} 1e-9 "response"
}

test "1/(sT)^2 gives z^-1/(1 - z^-1) (z^-1/(1 - z^-1) + 1/2)" {
    set system [dict create a {0 0 1 0} b {1 0} c {0 1} d 0]
    assert_series [::wharf::loop::pulse_response $system $nrz 6] {0 0.5 1.5 2.5 3.5 4.5} 1e-9 "response"
}

test "1/(Ts)^2 - 1/(2Ts) gives z^-2/(1 - z^-1)^2" {
    set system [dict create a {0 0 1 0} b {1 0} c {-0.5 1} d 0]
    assert_series [::wharf::loop::pulse_response $system $nrz 6] {0 0 1 2 3 4} 1e-9 "response"
}

test "1/(Ts)^2 + 1/(2Ts) gives z^-1/(1 - z^-1)^2" {
    set system [dict create a {0 0 1 0} b {1 0} c {0.5 1} d 0]
    assert_series [::wharf::loop::pulse_response $system $nrz 6] {0 1 2 3 4 5} 1e-9 "response"
}

test "a sign swap in the integrator is seen" {
    set system [dict create a {0 0 0 0} b {-1 0} c {1 0} d 0]
    set response [::wharf::loop::pulse_response $system $nrz 3]
    assert_close [lindex $response 2] -1.0 1e-9 "inverted response"
}

# ============================================================================
# Mapped sets
# ============================================================================

# Largest distance between a scaled response and its target, sample by sample.
proc worst_miss {response target scale} {
    set worst 0.0
    foreach got $response want $target {
        set worst [expr {max($worst, abs($got / $scale - $want))}]
    }
    return $worst
}

proc mapped_error {ntf pulse {tamper {}}} {
    set values [::wharf::loop::components [::wharf::loop::map_ntf $ntf $pulse] [::wharf::coeffs::design]]
    foreach {key factor} $tamper {
        dict set values $key [expr {[dict get $values $key] * $factor}]
    }
    set target [::wharf::loop::target_response $ntf 16]
    set response [::wharf::loop::pulse_response [::wharf::loop::physical_system $values] $pulse 16]
    return [worst_miss $response $target [dict get $values scale]]
}

foreach {label ntf} [::wharf::coeffs::product_ntfs] {
    foreach pulse {{cos 0.5 1.5} {nrz 0.5 1.5}} {
        test "$label, [lindex $pulse 0] pulse: sampled loop equals the target to 1e-6" [list \
            assert_true "\[mapped_error [list $ntf] [list $pulse]\] < 1e-6" "sampled response misses the target"]
    }
}

test "a factor of 2 in a2 misses the target" {
    assert_true {[mapped_error {1 -2 1} {cos 0.5 1.5} {a2 2.0}] > 1e-2} "a factor of 2 went unseen"
}

test "a swapped sign of the direct path misses the target" {
    assert_true {[mapped_error {1 -2 1} {cos 0.5 1.5} {tz -1.0}] > 1e-2} "a swapped sign went unseen"
}

test "product components are the drawn ones" {
    set values [::wharf::loop::components [::wharf::loop::map_ntf \
        [lindex [::wharf::coeffs::product_ntfs] 3] {cos 0.5 1.5}] [::wharf::coeffs::design]]
    assert_close [expr {[dict get $values r2] / 1e3}] 464.3 0.5 "R2 in kOhm"
    assert_close [expr {[dict get $values rz] / 1e3}] 68.87 0.05 "Rz in kOhm"
    assert_close [dict get $values ratio] 0.25 1e-12 "b2/b1"
    assert_close [expr {[dict get $values rc] / 1e3}] 5.552 0.01 "T-network R_c in kOhm"
    assert_close [expr {[dict get $values ib1] * 1e6}] 4.0 1e-9 "DAC 1 peak in uA"
}

# ============================================================================
# Known answers and DAC levels
# ============================================================================
# For (1 - z^-1)^2 with a1 = 1 the mapping gives a2 = 1. For the delayed NRZ
# pulse b2 = 1 + 1/(2 sqrt 2), the root of the two that the solver returns.

test "the shaped pulse maps to b2 = 1.732919 and tz = 0.267081" {
    set mapping [::wharf::loop::map_ntf {1 -2 1} {cos 0.5 1.5}]
    assert_close [dict get $mapping a2] 1.0 1e-6 "a2"
    assert_close [dict get $mapping b2] 1.732919 1e-6 "b2"
    assert_close [dict get $mapping tz] 0.267081 1e-6 "tz"
}

test "the delayed NRZ pulse maps to b2 = 1.353553 and tz = 0.646447" {
    set mapping [::wharf::loop::map_ntf {1 -2 1} {nrz 0.5 1.5}]
    assert_close [dict get $mapping a2] 1.0 1e-6 "a2"
    assert_close [dict get $mapping b2] 1.353553 1e-6 "b2"
    assert_close [dict get $mapping tz] 0.646447 1e-6 "tz"
}

proc component_set {ntf pulse} {
    return [::wharf::loop::components [::wharf::loop::map_ntf $ntf $pulse] [::wharf::coeffs::design]]
}

# Charge per period of a pulse whose peak is 1 A, with the period as 1 s
proc pulse_fraction {pulse} {
    lassign $pulse shape start end
    return [expr {$shape eq "cos" ? ($end - $start) / 2.0 : $end - $start}]
}

test "the NRZ set runs at the shaped pulse's mean current" {
    set shaped [component_set {1 -2 1} {cos 0.5 1.5}]
    set nrz [component_set {1 -2 1} {nrz 0.5 1.5}]
    assert_close [expr {[dict get $nrz ib1] * 1e6}] 2.0 1e-9 "NRZ DAC 1 level in uA"
    assert_close [expr {[dict get $nrz ib2] * 1e6}] 0.5 1e-9 "NRZ DAC 2 level in uA"
    assert_close [expr {[dict get $nrz ib1] / [dict get $shaped ib1]}] 0.5 1e-12 "DAC 1 against the shaped peak"
    assert_close [expr {[dict get $nrz ib2] / [dict get $shaped ib2]}] 0.5 1e-12 "DAC 2 against the shaped peak"
}

test "DAC 1 balances the full-scale input with either pulse" {
    set design [::wharf::coeffs::design]
    set input [expr {[dict get $design full_scale] / (2.0 * [dict get $design rin])}]
    foreach pulse {{cos 0.5 1.5} {nrz 0.5 1.5}} {
        set values [component_set {1 -2 1} $pulse]
        assert_close [expr {[dict get $values ib1] * [pulse_fraction $pulse]}] $input 1e-15 \
            "[lindex $pulse 0] DAC 1 mean current"
    }
}

# The differential loop in volts from the drawn parts and the stated DAC
# levels, with each side's current steered by v
proc drawn_loop {values pulse {level_factor 1.0}} {
    set period [dict get [::wharf::coeffs::design] period]
    set c1 [dict get $values c1]
    set c2 [dict get $values c2]
    set charge1 [expr {$level_factor * [dict get $values ib1] * $period * [pulse_fraction $pulse]}]
    set charge2 [expr {$level_factor * [dict get $values ib2] * $period * [pulse_fraction $pulse]}]
    set forward [expr {$period / ([dict get $values r2] * $c2)}]
    set resonator [expr {[dict exists $values rg] ? $period / ([dict get $values rg] * $c1) : 0.0}]
    set zero [expr {[dict get $values rz] * $c2 / $period}]
    set dac2 [expr {-2.0 * $charge2 / $c2}]
    return [dict create \
        a [list 0.0 [expr {-$resonator}] $forward 0.0] \
        b [list [expr {-2.0 * $charge1 / $c1}] $dac2] \
        c [list [expr {$zero * $forward}] 1.0] \
        d [expr {$zero * $dac2}]]
}

proc drawn_error {ntf pulse {level_factor 1.0}} {
    set values [component_set $ntf $pulse]
    set target [::wharf::loop::target_response $ntf 12]
    set response [::wharf::loop::pulse_response [drawn_loop $values $pulse $level_factor] $pulse 12]
    return [worst_miss $response $target [dict get $values scale]]
}

foreach {label ntf} [::wharf::coeffs::product_ntfs] {
    foreach pulse {{cos 0.5 1.5} {nrz 0.5 1.5}} {
        test "$label, [lindex $pulse 0] pulse: drawn parts and DAC levels give the target" [list \
            assert_true "\[drawn_error [list $ntf] [list $pulse]\] < 1e-6" "drawn loop misses the target"]
    }
}

test "an NRZ level at the shaped pulse's peak misses the target" {
    assert_true {[drawn_error {1 -2 1} {nrz 0.5 1.5} 2.0] > 0.1} "a factor of 2 in the NRZ level went unseen"
}

# ============================================================================
# Quantization-limited SNDR
# ============================================================================
# -6 dBFS at 1 kHz (bin 32 of 65,536), band to 16 kHz (bin 512).

proc loop_sndr {ntf} {
    return [::wharf::loop::sndr [::wharf::loop::run_1bit $ntf 0.5 32 65536] 32 512]
}

test "(1 - z^-1)^2 gives about 70.0 dB at -6 dBFS" {
    assert_close [loop_sndr {1 -2 1}] 70.0 0.5 "SNDR in dB"
}

test "zeros at +-9.24 kHz give about 73.3 dB at -6 dBFS" {
    assert_close [loop_sndr [lindex [::wharf::coeffs::product_ntfs] 3]] 73.3 0.5 "SNDR in dB"
}

test "SNDR of a known tone in white noise" {
    # Amplitude 1, noise of variance 1e-6 spread over 32768 bins, 512 in band
    expr {srand(7)}
    set samples {}
    for {set n 0} {$n < 65536} {incr n} {
        set noise [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1) * rand()) * 1e-3}]
        lappend samples [expr {sin(2.0 * acos(-1) * 32 * $n / 65536.0) + $noise}]
    }
    set expected [expr {10.0 * log10(0.5 / (1e-6 * 510.0 / 32768.0))}]
    assert_close [::wharf::loop::sndr $samples 32 512] $expected 0.5 "SNDR in dB"
}

# ============================================================================
# Malformed arguments
# ============================================================================

test "an NTF of the wrong length is refused" {
    assert_error "*three coefficients*" {::wharf::loop::map_ntf {1 -2} {cos 0.5 1.5}}
}

test "an NTF with a word in it is refused" {
    assert_error "*not a number*" {::wharf::loop::map_ntf {1 x 1} {cos 0.5 1.5}}
}

test "an NTF that does not start with 1 is refused" {
    assert_error "*start with 1*" {::wharf::loop::map_ntf {2 -2 1} {cos 0.5 1.5}}
}

test "an NTF with zeros off the unit circle is refused" {
    assert_error "*unit circle*" {::wharf::loop::map_ntf {1 -1.5 0.5} {cos 0.5 1.5}}
}

test "an unknown pulse shape is refused" {
    assert_error "*cos or nrz*" {::wharf::loop::map_ntf {1 -2 1} {tri 0.5 1.5}}
}

test "a reversed pulse interval is refused" {
    assert_error "*interval*" {::wharf::loop::map_ntf {1 -2 1} {cos 1.5 0.5}}
}

test "a pulse longer than a period is refused" {
    assert_error "*at most one period*" {::wharf::loop::map_ntf {1 -2 1} {cos 0.5 2.0}}
}

test "the command ends with an error on a malformed NTF" {
    set script [file join $root scripts coeffs.tcl]
    assert_error "*three coefficients*" {exec tclsh $script -ntf "1 2"}
}
