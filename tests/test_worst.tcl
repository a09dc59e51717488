# ----------------------------------------------------------------------------
# test_worst.tcl : tests of the worst-of pick
# ----------------------------------------------------------------------------
source [file join $root scripts worst.tcl]

set worst_scratch [file join $root build test_worst]
file delete -force $worst_scratch

proc pick {mode lines args} {
    return [::wharf::worst::pick $mode phase_margin_deg $args [join $lines \n]]
}

# ============================================================================
# Picks
# ============================================================================

test "min of unequal values in both orders" {
    assert_true {[pick min {"pm_ota1 = 10.2" "pm_ota2 = 9.5"} pm_*] eq {9.5 pm_ota2}} "ota2 last"
    assert_true {[pick min {"pm_ota2 = 9.5" "pm_ota1 = 10.2"} pm_*] eq {9.5 pm_ota2}} "ota2 first"
}

test "max of unequal values in both orders" {
    assert_true {[pick max {"edge_a = 3.9" "edge_b = 12.5"} edge_*] eq {12.5 edge_b}} "b last"
    assert_true {[pick max {"edge_b = 12.5" "edge_a = 3.9"} edge_*] eq {12.5 edge_b}} "b first"
}

test "signs and exponents compare as numbers" {
    assert_true {[pick min {"pm_a = 2.0e+00" "pm_b = -3.5"} pm_*] eq {-3.5 pm_b}} "negative min"
    assert_true {[pick max {"pm_a = 4.5e+01" "pm_b = 5e1"} pm_*] eq {5e1 pm_b}} "exponent max"
}

test "equal values name the first" {
    assert_true {[pick min {"pm_a = 45.0" "pm_b = 45.0"} pm_*] eq {45.0 pm_a}} "tie"
}

test "a single value is its own worst" {
    assert_true {[pick min {"pm_ref = 48.7"} pm_*] eq {48.7 pm_ref}} "single value"
}

test "several patterns are pooled" {
    set lines {"cmfb1_pm = 71.6" "ota2_pm = 50.3" "ref_margin = 44.1" "other = 1.0"}
    assert_true {[pick min $lines *_pm ref_*] eq {44.1 ref_margin}} "pooled min"
    assert_true {[pick max $lines *_pm ref_*] eq {71.6 cmfb1_pm}} "pooled max"
}

test "measure fields after the value and other lines are left out" {
    set lines {
        "Total analysis time (seconds) = 0.5"
        "pm_a               =  6.000000e+01 from=  1.0e-09 to=  2.0e-09"
        "No. of Data Rows : 120"
        "pm_b = 55.0"
        "supply_ua = 3.0"
    }
    assert_true {[pick min $lines pm_*] eq {55.0 pm_b}} "min"
    assert_true {[pick max $lines pm_*] eq {6.000000e+01 pm_a}} "max"
}

# ============================================================================
# Failures
# ============================================================================

test "no matching figure fails" {
    assert_error "*no figure matches pm_*" {pick min {"supply_ua = 3.0"} pm_*}
}

test "a nan figure fails" {
    assert_error "*pm_b is \"nan\", not a number*" {pick min {"pm_a = 50" "pm_b = nan"} pm_*}
}

test "an empty figure fails" {
    assert_error "*pm_b is \"\", not a number*" {pick min {"pm_a = 50" "pm_b ="} pm_*}
}

test "a figure that is text fails" {
    assert_error "*pm_b is \"failed\", not a number*" {pick max {"pm_a = 50" "pm_b = failed"} pm_*}
}

test "a failed measure of a matching name fails" {
    assert_error "*measure pm_b failed*" {pick min {"pm_a = 50" "Error: measure  pm_b  :  failed!"} pm_*}
    assert_error "*measure pm_c failed*" {
        pick min {"pm_a = 50" " meas ac pm_c find vp(out) when vdb(out)=0 failed!"} pm_*
    }
}

test "the output among the matches fails" {
    assert_error "*phase_margin_deg is itself among*" {
        pick min {"pm_a = 50" "phase_margin_deg = 40"} pm_* phase_*
    }
}

test "an unknown mode fails" {
    assert_error "*min or max*" {pick least {"pm_a = 50"} pm_*}
}

# ============================================================================
# Command line
# ============================================================================

proc run_worst {name lines args} {
    global worst_scratch
    set folder [file join $worst_scratch $name]
    file delete -force $folder
    file mkdir $folder
    if {$lines ne "missing"} {
        set handle [open [file join $folder run.log] w]
        puts $handle [join $lines \n]
        close $handle
    }
    return [run_script worst.tcl $folder {*}$args]
}

test "the command prints the pick and where it came from" {
    lassign [run_worst pick {"pm_ota1 = 61.0" "pm_ref = 44.1" "cmfb_pm = 70.0"} \
        min phase_margin_deg pm_* *_pm] code output
    assert_true {$code == 0} "exit code $code: $output"
    assert_true {$output eq "phase_margin_deg = 44.1\n# phase_margin_deg from pm_ref"} "output $output"
}

test "the command exits 1 on a missing log" {
    lassign [run_worst missing missing max edge_current_pct edge_*] code output
    assert_true {$code == 1} "exit code $code"
    assert_true {[string match "worst: *run.log is missing*" $output]} "message $output"
}

test "the command exits 1 when nothing matches" {
    lassign [run_worst nothing {"supply_ua = 3.0"} max edge_current_pct edge_*] code output
    assert_true {$code == 1} "exit code $code"
    assert_true {[string match "worst: no figure matches*" $output]} "message $output"
}

test "the command exits 1 without a pattern" {
    lassign [run_worst usage {"edge_a = 1.0"} max edge_current_pct] code output
    assert_true {$code == 1} "exit code $code"
    assert_true {[string match "worst: usage*" $output]} "message $output"
}
