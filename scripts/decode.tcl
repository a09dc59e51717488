#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# decode.tcl : sinc2 decoder of the modulator's bitstream
# ----------------------------------------------------------------------------
# The bench writes the retimed output d with ngspice's wrdata (time, volts).
# A decision made at rising edge k is held on d from the falling edge that
# follows, so it is read at rising edge k + 1.

namespace eval ::wharf::decode {
    variable window 256
}

# ============================================================================
# Decoder
# ============================================================================

proc ::wharf::decode::weights {count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {min($k + 1, $count - $k)}]
    }
    return $result
}

proc ::wharf::decode::mean {bits} {
    variable window
    if {[llength $bits] != $window} {
        error "decoder needs $window bits, got [llength $bits]"
    }
    set sum 0.0
    set total 0
    foreach bit $bits weight [weights $window] {
        if {$bit != 1 && $bit != -1} {
            error "bit \"$bit\" is not +1 or -1"
        }
        set sum [expr {$sum + $weight * $bit}]
        incr total $weight
    }
    return [expr {$sum / $total}]
}

# ============================================================================
# Waveform reading
# ============================================================================

proc ::wharf::decode::read_wave {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set handle [open $path r]
    set times {}
    set values {}
    set line_number 0
    while {[gets $handle line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] \
                || ![string is double -strict [lindex $line 1]]} {
            close $handle
            error "$path line $line_number is not a time and a value: \"$line\""
        }
        lassign $line time value
        if {[llength $times] && $time < [lindex $times end]} {
            close $handle
            error "$path line $line_number goes back in time"
        }
        lappend times $time
        lappend values $value
    }
    close $handle
    if {[llength $times] < 2} {
        error "waveform file $path holds no waveform"
    }
    return [list $times $values]
}

# Linear interpolation at rising edges first+1 .. first+count
proc ::wharf::decode::sample_bits {wave period first count threshold} {
    lassign $wave times values
    set bits {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        set when [expr {($first + $k + 1) * $period}]
        if {$when < [lindex $times 0] || $when > [lindex $times end]} {
            error "edge at [format %.4g $when] s lies outside the waveform"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $when} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        set value [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0) : $v1}]
        lappend bits [expr {$value > $threshold ? 1 : -1}]
    }
    return $bits
}

proc ::wharf::decode::window_mean {path period first threshold} {
    variable window
    set wave [read_wave $path]
    return [mean [sample_bits $wave $period $first $window $threshold]]
}

# ============================================================================
# Simulation cost
# ============================================================================
# The decks run `rusage all` after the transient, which logs ngspice's own
# accounting of the analysis time.

proc ::wharf::decode::analysis_seconds {path} {
    if {![file readable $path]} {
        error "simulation log $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]
            || ![string is double -strict $seconds]} {
        error "simulation log $path holds no analysis time"
    }
    return $seconds
}

# ============================================================================
# Bench figures
# ============================================================================
# typ: +0.25 FS from edge 112, 369 periods. dc: +0.25 FS from edge 112,
# -0.25 FS from edge 400 (the input steps at edge 368), 657 periods.

proc ::wharf::decode::figures {mode directory} {
    set period [expr {1.0 / 2.048e6}]
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set, so the logic threshold is unknown"
    }
    set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set path [file join $directory dout.txt]
    set log [file join $directory run.log]
    switch -- $mode {
        typ {
            set positive [window_mean $path $period 112 $threshold]
            set cpu [expr {[analysis_seconds $log] / 369.0}]
            return [list decoded_fs $positive decode_error_fs [expr {$positive - 0.25}] \
                cpu_s_per_period $cpu]
        }
        dc {
            set positive [window_mean $path $period 112 $threshold]
            set negative [window_mean $path $period 400 $threshold]
            set offset [expr {($positive + $negative) / 2.0}]
            set gain [expr {100.0 * (($positive - $negative) / 0.5 - 1.0)}]
            set cpu [expr {[analysis_seconds $log] / 657.0}]
            return [list decoded_pos_fs $positive decoded_neg_fs $negative \
                offset_fs $offset gain_error_pct $gain cpu_s_per_period $cpu]
        }
        default {
            error "mode must be typ or dc, got \"$mode\""
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: decode.tcl typ|dc   (reads \$SIGNOFF_DIR/dout.txt)"
        exit 2
    }
    if {[catch {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        foreach {name value} [::wharf::decode::figures [lindex $argv 0] $::env(SIGNOFF_DIR)] {
            puts [format "%s = %.6g" $name $value]
        }
    } message]} {
        puts stderr "decode: $message"
        exit 1
    }
}
