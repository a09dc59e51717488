#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# decode.tcl : sinc2 decoder of the modulator's bitstream
# ----------------------------------------------------------------------------

namespace eval ::wharf::decode {
    variable full_scale    1.0
    variable settle        32
    variable window        256
    variable change_window 20e-9
    variable edge_lead     1e-9
    variable rail_margin   0.1
    variable columns       {time v(clk) v(dout) v(ready) vin}
}

# ============================================================================
# Weighted mean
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
# The decks write wrdata with wr_singlescale and wr_vecnames: one header line
# of vector names, then one row of numbers for each time point.

proc ::wharf::decode::read_wave {path} {
    variable columns
    if {![file readable $path]} {
        error "waveform $path is missing"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    # header
    set line_number 0
    set header {}
    foreach line $lines {
        incr line_number
        if {[string trim $line] ne ""} {
            set header $line
            break
        }
    }
    if {[catch {string tolower [lrange $header 0 end]} names] || ![llength $names]} {
        error "$path has no header line of vector names"
    }
    if {[string is double -strict [lindex $names 0]]} {
        error "$path starts with numbers, not with a header line of vector names"
    }
    set positions {}
    foreach name $columns {
        set position [lsearch -exact $names $name]
        if {$position < 0} {
            error "$path has no column $name (header: $names)"
        }
        lappend positions $position
    }

    # rows
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^\\s*$number[string repeat "\\s+$number" [expr {[llength $names] - 1}]]\\s*\$"
    set data [lrepeat [llength $columns] {}]
    set previous -Inf
    foreach line [lrange $lines $line_number end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp $pattern $line]} {
            error "$path line $line_number is not [llength $names] numbers: \"[string range $line 0 79]\""
        }
        set column 0
        foreach position $positions {
            lset data $column end+1 [lindex $line $position]
            incr column
        }
        set time [lindex $data 0 end]
        if {$time < $previous} {
            error "$path line $line_number goes back in time"
        }
        set previous $time
    }
    if {[llength [lindex $data 0]] < 2} {
        error "$path holds fewer than two time points"
    }
    set wave {}
    foreach name $columns values $data {
        dict set wave $name $values
    }
    return $wave
}

# ============================================================================
# Waveform measures
# ============================================================================

# Interpolated crossings of a level, as {rising falling}
proc ::wharf::decode::crossings {times values level} {
    set rising {}
    set falling {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    set above [expr {$v0 > $level}]
    foreach t1 $times v1 $values {
        if {($v1 > $level) != $above} {
            set when [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$above} {
                lappend falling $when
            } else {
                lappend rising $when
            }
            set above [expr {!$above}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [list $rising $falling]
}

proc ::wharf::decode::value_at {times values when} {
    set low [lsearch -sorted -real -bisect $times $when]
    if {$low < 0 || $when > [lindex $times end]} {
        error [format "time %.4f us lies outside the waveform" [expr {$when * 1e6}]]
    }
    set high [expr {min($low + 1, [llength $times] - 1)}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 <= $t0} {
        return [expr {double($v0)}]
    }
    return [expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
}

# Trapezoidal mean over [start, end]
proc ::wharf::decode::average {times values start end} {
    set t0 $start
    set v0 [value_at $times $values $start]
    set sum 0.0
    set index [expr {[lsearch -sorted -real -bisect $times $start] + 1}]
    foreach t1 [lrange $times $index end] v1 [lrange $values $index end] {
        if {$t1 >= $end} {
            break
        }
        set sum [expr {$sum + ($t1 - $t0) * ($v0 + $v1) / 2.0}]
        set t0 $t1
        set v0 $v1
    }
    set v1 [value_at $times $values $end]
    set sum [expr {$sum + ($end - $t0) * ($v0 + $v1) / 2.0}]
    return [expr {$sum / ($end - $start)}]
}

proc ::wharf::decode::first_after {sorted when} {
    set index [expr {[lsearch -sorted -real -bisect $sorted $when] + 1}]
    return [lindex $sorted $index]
}

proc ::wharf::decode::microseconds {when} {
    return [format %.4f [expr {$when * 1e6}]]
}

# A mid-pulse change of d flips the DAC and shifts the decoded value, but
# reading d at the rising edges alone never shows it.
# The window opens at the start of the clock's 2 ns edge, half an edge ahead
# of its mid-rail crossing, because a d crossing interpolated inside the same
# time step can land just before it.
proc ::wharf::decode::check_changes {changes falling from} {
    variable change_window
    variable edge_lead
    foreach when $changes {
        if {$when <= $from} {
            continue
        }
        set index [lsearch -sorted -real -bisect $falling [expr {$when + $edge_lead}]]
        if {$index < 0 || $when - [lindex $falling $index] > $change_window} {
            error "d changes at [microseconds $when] us, not within\
                [format %.0f [expr {$change_window * 1e9}]] ns after a falling clock edge"
        }
    }
}

# Samples 1 to 256 are read at rising edges 32 to 287 after the given time
proc ::wharf::decode::read_window {wave rising after vdd label} {
    variable settle
    variable window
    variable rail_margin
    set first [expr {[lsearch -sorted -real -bisect $rising $after] + $settle}]
    set last [expr {$first + $window - 1}]
    set missing [expr {$last - [llength $rising] + 1}]
    if {$missing > 0} {
        set edges [expr {$missing == 1 ? "edge" : "edges"}]
        error "the waveform ends $missing clock $edges before the last sample of the $label window"
    }
    set times [dict get $wave time]
    set levels [dict get $wave v(dout)]
    set bits {}
    foreach when [lrange $rising $first $last] {
        set level [value_at $times $levels $when]
        if {$level > $rail_margin * $vdd && $level < (1.0 - $rail_margin) * $vdd} {
            error [format "d is %.3f V at the sample at %s us, not within %.0f%% of a rail" \
                $level [microseconds $when] [expr {100 * $rail_margin}]]
        }
        lappend bits [expr {$level > $vdd / 2.0 ? 1 : -1}]
    }
    return [dict create value [mean $bits] \
        start [lindex $rising $first] end [lindex $rising $last]]
}

proc ::wharf::decode::input_mean {wave span} {
    variable full_scale
    set volts [average [dict get $wave time] [dict get $wave vin] \
        [dict get $span start] [dict get $span end]]
    return [expr {$volts / $full_scale}]
}

# ============================================================================
# Simulation cost
# ============================================================================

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

proc ::wharf::decode::figures {mode directory} {
    if {$mode ni {typ dc}} {
        error "mode must be typ or dc, got \"$mode\""
    }
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]
            || $::env(SIGNOFF_VDD) <= 0} {
        error "SIGNOFF_VDD is not a supply voltage, so the logic threshold is unknown"
    }
    set vdd $::env(SIGNOFF_VDD)
    set half [expr {$vdd / 2.0}]
    set wave [read_wave [file join $directory wave.txt]]
    set seconds [analysis_seconds [file join $directory run.log]]
    set times [dict get $wave time]

    # clock, ready and data changes
    lassign [crossings $times [dict get $wave v(clk)] $half] rising falling
    if {![llength $rising]} {
        error "clk never rises"
    }
    set ready [lindex [crossings $times [dict get $wave v(ready)] $half] 0 0]
    if {$ready eq ""} {
        error "ready never rises"
    }
    set changes [lsort -real [concat {*}[crossings $times [dict get $wave v(dout)] $half]]]
    check_changes $changes $falling $ready
    set first [read_window $wave $rising $ready $vdd first]
    set cost [list ready_us [expr {$ready * 1e6}] \
        cpu_s_per_period [expr {$seconds / [llength $rising]}]]

    if {$mode eq "typ"} {
        set decoded [dict get $first value]
        set input [input_mean $wave $first]
        return [list decoded_fs $decoded input_fs $input \
            decode_error_fs [expr {$decoded - $input}] {*}$cost]
    }

    # input step
    lassign [crossings $times [dict get $wave vin] 0.0] up down
    set changes [lsort -real [concat $up $down]]
    set step [first_after $changes $ready]
    if {$step eq ""} {
        error "the input never changes sign after ready"
    }
    if {$step <= [dict get $first end]} {
        error "the input steps at [microseconds $step] us, before the first window ends\
            at [microseconds [dict get $first end]] us"
    }
    set second [read_window $wave $rising $step $vdd second]
    set again [first_after $changes $step]
    if {$again ne "" && $again <= [dict get $second end]} {
        error "the input changes sign again at [microseconds $again] us, inside the second window"
    }

    # Windows are named by the sign of their input, so the step may go either way
    set positive [list [dict get $first value] [input_mean $wave $first]]
    set negative [list [dict get $second value] [input_mean $wave $second]]
    if {[lindex $positive 1] < 0} {
        lassign [list $negative $positive] positive negative
    }
    lassign $positive decoded_pos input_pos
    lassign $negative decoded_neg input_neg
    return [list decoded_pos_fs $decoded_pos decoded_neg_fs $decoded_neg \
        offset_fs [expr {($decoded_pos + $decoded_neg) / 2.0}] \
        gain_error_pct [expr {100.0 * (($decoded_pos - $decoded_neg) / ($input_pos - $input_neg) - 1.0)}] \
        {*}$cost]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 1} {
            error "usage: decode.tcl typ|dc (reads wave.txt and run.log in \$SIGNOFF_DIR)"
        }
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        set figures [::wharf::decode::figures [lindex $argv 0] $::env(SIGNOFF_DIR)]
    } message]} {
        puts stderr "decode: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
