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

proc mapped_error {ntf pulse {tamper {}}} {
    set values [::wharf::loop::components [::wharf::loop::map_ntf $ntf $pulse] [::wharf::coeffs::design]]
    foreach {key factor} $tamper {
        dict set values $key [expr {[dict get $values $key] * $factor}]
    }
    set target [::wharf::loop::target_response $ntf 16]
    set response [::wharf::loop::pulse_response [::wharf::loop::physical_system $values] $pulse 16]
    set worst 0.0
    foreach got $response want $target {
        set worst [expr {max($worst, abs($got / [dict get $values scale] - $want))}]
    }
    return $worst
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
