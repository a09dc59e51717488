#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# coeffs.tcl : loop coefficients and components from the NTF
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval ::wharf::coeffs {}

# ============================================================================
# Drawn values
# ============================================================================
# C1 and C2 are 24 bank units each (code 6). DAC 2 carries a quarter of
# DAC 1's charge, so the shaped DAC 2 peaks at a quarter of I_ref.

proc ::wharf::coeffs::design {} {
    return [dict create \
        period     [expr {1.0 / 2.048e6}] \
        rin        250e3 \
        c1         [expr {24 * 0.304e-12}] \
        c2         [expr {24 * 78.9e-15}] \
        dac_ratio  0.25 \
        full_scale 1.0 \
        ra         250e3 \
        rb         1.0e6]
}

proc ::wharf::coeffs::product_ntfs {} {
    set band 16e3
    set theta [expr {2.0 * acos(-1) * $band / sqrt(3.0) * [dict get [design] period]}]
    return [list \
        "(1 - z^-1)^2"       {1.0 -2.0 1.0} \
        "zeros at +-9.24 kHz" [::wharf::loop::ntf_zeros $theta]]
}

proc ::wharf::coeffs::report {label ntf pulse} {
    set mapping [::wharf::loop::map_ntf $ntf $pulse]
    set values [::wharf::loop::components $mapping [design]]
    set target [::wharf::loop::target_response $ntf 12]
    set response [::wharf::loop::pulse_response [::wharf::loop::physical_system $values] $pulse 12]
    set worst 0.0
    foreach got $response want $target {
        set worst [expr {max($worst, abs($got / [dict get $values scale] - $want))}]
    }

    puts [format "%s, %s pulse over \[%s, %s\] T" $label [lindex $pulse 0] [lindex $pulse 1] [lindex $pulse 2]]
    puts [format "  %-28s %s" "NTF coefficients" [lmap c $ntf {format %.9f $c}]]
    puts [format "  %-28s %.6f  %.6f  %.6f  %.6f  %.6e" "a1 a2 b2 tz g (per T)" \
        [dict get $values a1] [dict get $values a2] [dict get $values b2] \
        [dict get $values tz] [dict get $values g]]
    puts [format "  %-28s %10.2f kOhm" "R_in" [expr {[dict get $values rin] / 1e3}]]
    puts [format "  %-28s %10.3f pF" "C1" [expr {[dict get $values c1] * 1e12}]]
    puts [format "  %-28s %10.2f kOhm" "R2" [expr {[dict get $values r2] / 1e3}]]
    puts [format "  %-28s %10.3f pF" "C2" [expr {[dict get $values c2] * 1e12}]]
    puts [format "  %-28s %10.2f kOhm" "Rz" [expr {[dict get $values rz] / 1e3}]]
    puts [format "  %-28s %10.4f" "b2/b1" [dict get $values ratio]]
    puts [format "  %-28s %10.3f uA" "DAC 1 peak" [expr {[dict get $values ib1] * 1e6}]]
    puts [format "  %-28s %10.3f uA" "DAC 2 peak" [expr {[dict get $values ib2] * 1e6}]]
    if {[dict exists $values rg]} {
        set design [design]
        puts [format "  %-28s %10.2f MOhm" "resonator R_g" [expr {[dict get $values rg] / 1e6}]]
        puts [format "  %-28s %7.0f / %.0f / %.3f kOhm" "T-network R_a / R_b / R_c" \
            [expr {[dict get $design ra] / 1e3}] [expr {[dict get $design rb] / 1e3}] \
            [expr {[dict get $values rc] / 1e3}]]
    } else {
        puts [format "  %-28s %10s" "resonator" "none"]
    }
    puts [format "  %-28s %10.2e" "sampled response error" $worst]
    return $values
}

proc ::wharf::coeffs::main {argv} {
    set ntfs [product_ntfs]
    set pulses {{cos 0.5 1.5}}
    set nrz 1
    foreach {option value} $argv {
        switch -- $option {
            -ntf {
                ::wharf::loop::check_ntf $value
                set ntfs [list "given NTF" $value]
            }
            -pulse {
                ::wharf::loop::check_pulse $value
                set pulses [list $value]
                set nrz 0
            }
            default {
                error "unknown option \"$option\"; use -ntf {1 a1 a2} or -pulse {cos|nrz start end}"
            }
        }
    }
    if {[llength $argv] % 2} {
        error "option \"[lindex $argv end]\" needs a value"
    }
    foreach {label ntf} $ntfs {
        foreach pulse $pulses {
            report $label $ntf $pulse
            puts ""
        }
        if {$nrz} {
            set start [lindex $pulses 0 1]
            set end [lindex $pulses 0 2]
            report "$label, NRZ comparison loop" $ntf [list nrz $start $end]
            puts ""
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::wharf::coeffs::main $argv} message]} {
        puts stderr "coeffs: $message"
        exit 1
    }
}
