#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# worst.tcl : smallest or largest of a bench's printed figures
# ----------------------------------------------------------------------------

namespace eval ::wharf::worst {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ============================================================================
# Log reading
# ============================================================================
# A figure line is "name = value", as meas, print and echo write it. meas may
# follow the value with its own fields (from=, targ=), which are left out.

proc ::wharf::worst::figure_lines {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:(?:const|[a-z]+[0-9]+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            lappend found [string tolower $name] $value
        }
    }
    return $found
}

# ngspice prints no figure line for a measure that fails
proc ::wharf::worst::failed_measures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error: measure\s+(\S+)} $line -> name]
                || [regexp -nocase {^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!} $line -> name]} {
            lappend found [string tolower $name]
        }
    }
    return $found
}

proc ::wharf::worst::matches {name patterns} {
    foreach pattern $patterns {
        if {[string match -nocase $pattern $name]} {
            return 1
        }
    }
    return 0
}

# ============================================================================
# Pick
# ============================================================================

proc ::wharf::worst::pick {mode output patterns text} {
    variable number
    if {$mode ni {min max}} {
        error "mode must be min or max, got \"$mode\""
    }
    if {![regexp {^[A-Za-z_]\w*$} $output]} {
        error "\"$output\" is not a figure name"
    }
    if {![llength $patterns]} {
        error "no pattern given"
    }
    foreach name [failed_measures $text] {
        if {[matches $name $patterns]} {
            error "measure $name failed"
        }
    }
    set best ""
    set best_name ""
    foreach {name value} [figure_lines $text] {
        if {![matches $name $patterns]} {
            continue
        }
        if {$name eq [string tolower $output]} {
            error "$output is itself among the figures that match [join $patterns { }]"
        }
        if {![regexp "^(?:$number)(?:,-?0\\.0*e\\+00)?\$" $value]} {
            error "figure $name is \"$value\", not a number"
        }
        set value [lindex [split $value ,] 0]
        if {$best eq "" || ($mode eq "min" ? $value < $best : $value > $best)} {
            set best $value
            set best_name $name
        }
    }
    if {$best eq ""} {
        error "no figure matches [join $patterns { }]"
    }
    return [list $best $best_name]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] < 3} {
            error "usage: worst.tcl min|max OUT_NAME PATTERN \[PATTERN ...\] (reads \$SIGNOFF_DIR/run.log)"
        }
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        set path [file join $::env(SIGNOFF_DIR) run.log]
        if {![file readable $path]} {
            error "simulation log $path is missing"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        lassign $argv mode output
        lassign [::wharf::worst::pick $mode $output [lrange $argv 2 end] $text] value name
    } message]} {
        puts stderr "worst: $message"
        exit 1
    }
    puts "$output = $value"
    puts "# $output from $name"
}
