# ----------------------------------------------------------------------------
# loop.tcl : sampled loop response, NTF mapping and 1-bit loop SNDR
# ----------------------------------------------------------------------------
# Time is in clock periods. A DAC pulse has unit area per period, so the NRZ
# pulse is 1 and the raised-cosine pulse is 1 - cos(2*pi*(t - t0)/(t1 - t0)),
# scaled to unit area, over [t0, t1] after the decision.

namespace eval ::wharf::loop {
    namespace export *
    variable simpson_intervals 2000
}

# ============================================================================
# Pulses
# ============================================================================

proc ::wharf::loop::check_pulse {pulse} {
    if {![string is list $pulse] || [llength $pulse] != 3} {
        error "pulse must be {shape start end}, got \"$pulse\""
    }
    lassign $pulse shape start end
    if {$shape ni {cos nrz}} {
        error "pulse shape must be cos or nrz, got \"$shape\""
    }
    foreach value [list $start $end] {
        if {![string is double -strict $value]} {
            error "pulse interval must be numbers, got \"$start $end\""
        }
    }
    if {$start < 0 || $end <= $start || $end - $start > 1.0 + 1e-12} {
        error "pulse interval \[$start, $end\] must start at or after the decision and last at most one period"
    }
}

proc ::wharf::loop::pulse_value {pulse t} {
    lassign $pulse shape start end
    if {$t < $start || $t > $end} {
        return 0.0
    }
    set width [expr {$end - $start}]
    if {$shape eq "nrz"} {
        return [expr {1.0 / $width}]
    }
    return [expr {(1.0 - cos(2.0 * acos(-1) * ($t - $start) / $width)) / $width}]
}

# Peak of the unit-area pulse, per period
proc ::wharf::loop::pulse_peak {pulse} {
    check_pulse $pulse
    lassign $pulse shape start end
    return [expr {($shape eq "cos" ? 2.0 : 1.0) / ($end - $start)}]
}

# ============================================================================
# Two-state linear systems
# ============================================================================
# A system is a dict with a (2x2, row major), b, c (2-vectors) and d. The
# response to a pulse is y = c.x + d.p, with x' = a.x + b.p.

proc ::wharf::loop::expm {a t} {
    lassign $a a11 a12 a21 a22
    set half  [expr {($a11 + $a22) / 2.0}]
    set det   [expr {$a11 * $a22 - $a12 * $a21}]
    set disc  [expr {$half * $half - $det}]
    if {abs($disc) * $t * $t < 1e-18} {
        set p 1.0
        set q $t
    } elseif {$disc > 0} {
        set root [expr {sqrt($disc)}]
        set p [expr {cosh($root * $t)}]
        set q [expr {sinh($root * $t) / $root}]
    } else {
        set root [expr {sqrt(-$disc)}]
        set p [expr {cos($root * $t)}]
        set q [expr {sin($root * $t) / $root}]
    }
    set scale [expr {exp($half * $t)}]
    return [list \
        [expr {$scale * ($p + $q * ($a11 - $half))}] [expr {$scale * $q * $a12}] \
        [expr {$scale * $q * $a21}] [expr {$scale * ($p + $q * ($a22 - $half))}]]
}

proc ::wharf::loop::pulse_response {system pulse count} {
    variable simpson_intervals
    check_pulse $pulse
    lassign $pulse shape start end
    set a [dict get $system a]
    lassign [dict get $system b] b1 b2
    lassign [dict get $system c] c1 c2
    set d [dict get $system d]
    set response {}
    for {set n 0} {$n < $count} {incr n} {
        set top [expr {min($n, $end)}]
        set x1 0.0
        set x2 0.0
        if {$top > $start} {
            set steps $simpson_intervals
            set h [expr {($top - $start) / $steps}]
            for {set i 0} {$i <= $steps} {incr i} {
                set s [expr {$start + $i * $h}]
                if {$i == 0 || $i == $steps} {
                    set w 1.0
                } elseif {$i % 2} {
                    set w 4.0
                } else {
                    set w 2.0
                }
                # Interior of the pulse only, so a rectangular edge is not sampled twice
                set p [pulse_value [list $shape [expr {$start - 1e-15}] [expr {$end + 1e-15}]] $s]
                lassign [expm $a [expr {$n - $s}]] e11 e12 e21 e22
                set x1 [expr {$x1 + $w * $p * ($e11 * $b1 + $e12 * $b2)}]
                set x2 [expr {$x2 + $w * $p * ($e21 * $b1 + $e22 * $b2)}]
            }
            set x1 [expr {$x1 * $h / 3.0}]
            set x2 [expr {$x2 * $h / 3.0}]
        }
        # Direct term only where the pulse flows at the sampling instant
        set direct 0.0
        if {$n > $start && $n < $end} {
            set direct [expr {$d * [pulse_value $pulse $n]}]
        }
        lappend response [expr {$c1 * $x1 + $c2 * $x2 + $direct}]
    }
    return $response
}

# ============================================================================
# Noise transfer functions
# ============================================================================

proc ::wharf::loop::check_ntf {ntf} {
    if {![string is list $ntf] || [llength $ntf] != 3} {
        error "NTF must be three coefficients {1 a1 a2} of 1 + a1 z^-1 + a2 z^-2, got \"$ntf\""
    }
    foreach value $ntf {
        if {![string is double -strict $value]} {
            error "NTF coefficient \"$value\" is not a number"
        }
    }
    if {abs([lindex $ntf 0] - 1.0) > 1e-12} {
        error "NTF must start with 1 (a causal loop has no delay-free path), got \"$ntf\""
    }
    lassign $ntf one a1 a2
    if {abs($a2 - 1.0) > 1e-9 || abs($a1) > 2.0 + 1e-12} {
        error "NTF zeros must lie on the unit circle (1 - 2 cos(theta) z^-1 + z^-2), got \"$ntf\""
    }
}

proc ::wharf::loop::ntf_zeros {theta} {
    return [list 1.0 [expr {-2.0 * cos($theta)}] 1.0]
}

proc ::wharf::loop::ntf_angle {ntf} {
    check_ntf $ntf
    set cosine [expr {-[lindex $ntf 1] / 2.0}]
    return [expr {acos(min(1.0, max(-1.0, $cosine)))}]
}

# Impulse response of the loop filter that the quantizer sees, -(1/NTF - 1),
# so that a negative-feedback loop gives NTF.
proc ::wharf::loop::target_response {ntf count} {
    check_ntf $ntf
    lassign $ntf one a1 a2
    set numerator [list 0.0 [expr {-$a1}] [expr {-$a2}]]
    set denominator [list 1.0 $a1 $a2]
    set impulse {}
    set response {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$n < 3 ? [lindex $numerator $n] : 0.0}]
        for {set k 1} {$k < 3 && $n - $k >= 0} {incr k} {
            set value [expr {$value - [lindex $denominator $k] * [lindex $impulse [expr {$n - $k}]]}]
        }
        lappend impulse $value
        lappend response [expr {-$value}]
    }
    return $response
}

# ============================================================================
# Mapping onto the loop
# ============================================================================
# Normalised loop, time in periods:
#   x1' = a1 (u - v p) - g x2
#   x2' = a2 x1 - b2 v p
#   y   = x2 + tz x2'
# Solved with a1 = 1 for a2, b2 and tz; g follows from the resonator angle.

proc ::wharf::loop::loop_system {a1 a2 b2 tz g} {
    return [dict create \
        a [list 0.0 [expr {-$g}] $a2 0.0] \
        b [list [expr {-$a1}] [expr {-$b2}]] \
        c [list [expr {$tz * $a2}] 1.0] \
        d [expr {-$tz * $b2}]]
}

proc ::wharf::loop::map_ntf {ntf pulse} {
    check_ntf $ntf
    check_pulse $pulse
    set theta [ntf_angle $ntf]
    set target [lrange [target_response $ntf 4] 1 3]
    set unknowns {1.0 1.0 0.5}
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set residual [map_residual $unknowns $theta $pulse $target]
        set worst 0.0
        foreach r $residual {
            set worst [expr {max($worst, abs($r))}]
        }
        if {$worst < 1e-12} {
            break
        }
        set jacobian {}
        for {set j 0} {$j < 3} {incr j} {
            set nudged $unknowns
            set step [expr {1e-7 * max(1.0, abs([lindex $unknowns $j]))}]
            lset nudged $j [expr {[lindex $unknowns $j] + $step}]
            set column {}
            foreach r1 [map_residual $nudged $theta $pulse $target] r0 $residual {
                lappend column [expr {($r1 - $r0) / $step}]
            }
            lappend jacobian $column
        }
        set delta [solve3 $jacobian $residual]
        set next {}
        foreach value $unknowns change $delta {
            lappend next [expr {$value - $change}]
        }
        set unknowns $next
    }
    if {$worst > 1e-9} {
        error "mapping did not converge for NTF \"$ntf\" and pulse \"$pulse\" (residual $worst)"
    }
    lassign $unknowns a2 b2 tz
    return [dict create a1 1.0 a2 $a2 b2 $b2 tz $tz g [expr {$theta * $theta / $a2}] theta $theta \
        pulse $pulse]
}

proc ::wharf::loop::map_residual {unknowns theta pulse target} {
    lassign $unknowns a2 b2 tz
    set system [loop_system 1.0 $a2 $b2 $tz [expr {$theta * $theta / $a2}]]
    set residual {}
    foreach value [lrange [pulse_response $system $pulse 4] 1 3] goal $target {
        lappend residual [expr {$value - $goal}]
    }
    return $residual
}

# Columns given, Cramer's rule
proc ::wharf::loop::solve3 {columns rhs} {
    set det [det3 $columns]
    if {abs($det) < 1e-300} {
        error "singular Jacobian in the NTF mapping"
    }
    set result {}
    for {set j 0} {$j < 3} {incr j} {
        set swapped $columns
        lset swapped $j $rhs
        lappend result [expr {[det3 $swapped] / $det}]
    }
    return $result
}

proc ::wharf::loop::det3 {columns} {
    lassign $columns c0 c1 c2
    lassign $c0 a d g
    lassign $c1 b e h
    lassign $c2 c f i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# ============================================================================
# Components
# ============================================================================
# Differential integrators: x1 in volts, u and v in units of full scale
# (1 V differential). Currents are per side. Each DAC pulse carries the charge
# of the full-scale input current, so an NRZ pulse runs at the shaped pulse's
# mean current, half its peak. DAC 2 carries a fixed share of DAC 1's charge,
# which sets the scale of x2.

proc ::wharf::loop::components {mapping design} {
    set period [dict get $design period]
    set rin    [dict get $design rin]
    set c1     [dict get $design c1]
    set c2     [dict get $design c2]
    set ratio  [dict get $design dac_ratio]
    set fs     [dict get $design full_scale]
    set ra     [dict get $design ra]
    set rb     [dict get $design rb]
    set peak   [pulse_peak [dict get $mapping pulse]]

    set mean1 [expr {$fs / (2.0 * $rin)}]
    set mean2 [expr {$ratio * $mean1}]
    set a1 [expr {$period / ($rin * $c1)}]
    set scale [expr {2.0 * $mean2 * $period / ($c2 * $fs * [dict get $mapping b2])}]
    set a2 [expr {$scale * [dict get $mapping a2] / $a1}]
    set g  [expr {[dict get $mapping g] * $a1 / $scale}]
    set r2 [expr {$period / ($a2 * $c2)}]
    set rz [expr {[dict get $mapping tz] * $period / $c2}]
    set ib1 [expr {$mean1 * $peak}]
    set ib2 [expr {$mean2 * $peak}]

    set result [dict create a1 $a1 a2 $a2 b2 [expr {$scale * [dict get $mapping b2]}] \
        tz [dict get $mapping tz] g $g scale $scale \
        rin $rin c1 $c1 r2 $r2 c2 $c2 rz $rz ib1 $ib1 ib2 $ib2 ratio [expr {$ib2 / $ib1}]]
    if {$g > 0} {
        set rg [expr {$period / ($g * $c1)}]
        if {$rg <= $ra + $rb} {
            error "resonator needs [format %.3g $rg] ohm, below the T-network arms ($ra + $rb)"
        }
        dict set result rg $rg
        dict set result rc [expr {$ra * $rb / ($rg - $ra - $rb)}]
    }
    return $result
}

proc ::wharf::loop::physical_system {values} {
    dict with values {
        return [loop_system $a1 $a2 $b2 $tz $g]
    }
}

# ============================================================================
# Sampled 1-bit loop and SNDR
# ============================================================================
# Error-feedback form: v = sign(u + sum h_k e[n-k]), e = v - y, so that
# V = U + NTF.E with NTF = 1 + sum h_k z^-k.

proc ::wharf::loop::run_1bit {ntf amplitude bin points} {
    check_ntf $ntf
    lassign $ntf one h1 h2
    set e1 0.0
    set e2 0.0
    set bits {}
    set step [expr {2.0 * acos(-1) * $bin / $points}]
    for {set n 0} {$n < $points} {incr n} {
        set y [expr {$amplitude * sin($step * $n) + $h1 * $e1 + $h2 * $e2}]
        set v [expr {$y >= 0 ? 1.0 : -1.0}]
        set e2 $e1
        set e1 [expr {$v - $y}]
        lappend bits $v
    }
    return $bits
}

proc ::wharf::loop::fft {re im} {
    set n [llength $re]
    if {$n < 2 || ($n & ($n - 1))} {
        error "FFT length $n is not a power of two"
    }
    set bits 0
    while {(1 << $bits) < $n} {
        incr bits
    }
    set xr [lrepeat $n 0.0]
    set xi [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set r 0
        set v $i
        for {set b 0} {$b < $bits} {incr b} {
            set r [expr {($r << 1) | ($v & 1)}]
            set v [expr {$v >> 1}]
        }
        lset xr $r [lindex $re $i]
        lset xi $r [lindex $im $i]
    }
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set j $k} {$j < $n} {incr j $size} {
                set m [expr {$j + $half}]
                set ar [lindex $xr $m]
                set ai [lindex $xi $m]
                set tr [expr {$wr * $ar - $wi * $ai}]
                set ti [expr {$wr * $ai + $wi * $ar}]
                set ur [lindex $xr $j]
                set ui [lindex $xi $j]
                lset xr $j [expr {$ur + $tr}]
                lset xi $j [expr {$ui + $ti}]
                lset xr $m [expr {$ur - $tr}]
                lset xi $m [expr {$ui - $ti}]
            }
        }
    }
    return [list $xr $xi]
}

# Hann window; signal in bin +-2, noise from bin 3 to the band edge
proc ::wharf::loop::sndr {samples bin band_bins} {
    set n [llength $samples]
    set pi [expr {acos(-1)}]
    set windowed {}
    set i 0
    foreach s $samples {
        lappend windowed [expr {$s * 0.5 * (1.0 - cos(2.0 * $pi * $i / $n))}]
        incr i
    }
    lassign [fft $windowed [lrepeat $n 0.0]] xr xi
    set signal 0.0
    set noise 0.0
    for {set k 3} {$k <= $band_bins} {incr k} {
        set power [expr {[lindex $xr $k] ** 2 + [lindex $xi $k] ** 2}]
        if {abs($k - $bin) <= 2} {
            set signal [expr {$signal + $power}]
        } else {
            set noise [expr {$noise + $power}]
        }
    }
    if {$signal <= 0 || $noise <= 0} {
        error "no signal or no noise in band: cannot compute SNDR"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}
