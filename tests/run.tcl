#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl : runs the Tcl unit tests of the project
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
set ::passed 0
set ::failed 0

# ============================================================================
# Test helpers
# ============================================================================

proc test {name body} {
    if {[catch {uplevel #0 $body} message]} {
        incr ::failed
        puts "FAIL $name: $message"
    } else {
        incr ::passed
        puts "ok   $name"
    }
}

# Runs one of the project's scripts as a command with SIGNOFF_DIR set to
# folder, and returns its exit code and everything it printed.
proc run_script {name folder args} {
    global root
    set ::env(SIGNOFF_DIR) $folder
    set code 0
    set script [file join $root scripts $name]
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

proc assert_close {got want tolerance {what value}} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        error "$what is $got, expected $want within $tolerance"
    }
}

proc assert_true {condition what} {
    if {![uplevel 1 [list expr $condition]]} {
        error "$what"
    }
}

proc assert_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error raised, expected one matching \"$pattern\""
    }
    if {![string match -nocase $pattern $message]} {
        error "error \"$message\" does not match \"$pattern\""
    }
}

proc assert_series {got want tolerance what} {
    foreach g $got w $want {
        assert_close $g $w $tolerance $what
    }
}

# ============================================================================
# Run
# ============================================================================

set files [lsort [glob -nocomplain [file join $root tests test_*.tcl]]]
if {![llength $files]} {
    puts "no test files found"
    exit 1
}
foreach path $files {
    puts "# [file tail $path]"
    source $path
}
puts "$::passed passed, $::failed failed"
exit [expr {$::failed ? 1 : 0}]
