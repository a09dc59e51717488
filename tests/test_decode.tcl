# ----------------------------------------------------------------------------
# test_decode.tcl : tests of the sinc2 decoder
# ----------------------------------------------------------------------------
source [file join $root scripts decode.tcl]

set cases [file join $root tests cases]
set period [expr {1.0 / 2.048e6}]

# ============================================================================
# Weights and mean
# ============================================================================

test "weights rise from 1 to 128 and fall back to 1" {
    set weights [::wharf::decode::weights 256]
    assert_close [lindex $weights 0] 1 0 "first weight"
    assert_close [lindex $weights 127] 128 0 "weight 127"
    assert_close [lindex $weights 128] 128 0 "weight 128"
    assert_close [lindex $weights 255] 1 0 "last weight"
    assert_close [tcl::mathop::+ {*}$weights] 16512 0 "sum of weights"
}

test "a constant stream decodes to full scale" {
    assert_close [::wharf::decode::mean [lrepeat 256 1]] 1.0 1e-12 "all ones"
    assert_close [::wharf::decode::mean [lrepeat 256 -1]] -1.0 1e-12 "all minus ones"
}

test "the triangle weights the middle more than the ends" {
    set bits [lrepeat 256 -1]
    lset bits 128 1
    set middle [::wharf::decode::mean $bits]
    set bits [lrepeat 256 -1]
    lset bits 0 1
    set end [::wharf::decode::mean $bits]
    assert_close $middle [expr {-1.0 + 2.0 * 128 / 16512}] 1e-12 "one bit in the middle"
    assert_close $end [expr {-1.0 + 2.0 / 16512}] 1e-12 "one bit at the start"
}

test "a wrong bit count is refused" {
    assert_error "*256 bits*" {::wharf::decode::mean [lrepeat 255 1]}
}

test "a bit that is not +-1 is refused" {
    set bits [lrepeat 256 1]
    lset bits 7 0
    assert_error "*not +1 or -1*" {::wharf::decode::mean $bits}
}

# ============================================================================
# Waveforms
# ============================================================================

test "known +0.25 FS and -0.125 FS windows" {
    set wave [::wharf::decode::read_wave [file join $cases dout_dc.txt]]
    set positive [::wharf::decode::mean [::wharf::decode::sample_bits $wave $period 112 256 0.9]]
    set negative [::wharf::decode::mean [::wharf::decode::sample_bits $wave $period 400 256 0.9]]
    assert_close $positive 0.25 1e-3 "first window"
    assert_close $negative -0.125 1e-3 "second window"
}

test "a swapped sign decodes to the opposite value" {
    set wave [::wharf::decode::read_wave [file join $cases dout_dc.txt]]
    lassign $wave times values
    set inverted [list $times [lmap value $values {expr {1.8 - $value}}]]
    set positive [::wharf::decode::mean [::wharf::decode::sample_bits $inverted $period 112 256 0.9]]
    assert_close $positive -0.25 1e-3 "inverted first window"
}

test "reading half a period early gives another answer" {
    set wave [::wharf::decode::read_wave [file join $cases dout_dc.txt]]
    set early [::wharf::decode::sample_bits $wave $period 111.5 256 0.9]
    set right [::wharf::decode::sample_bits $wave $period 112 256 0.9]
    assert_true {$early ne $right} "a half-period shift went unseen"
}

proc bench_folder {log} {
    global root cases
    set dir [file join $root build test_decode]
    file mkdir $dir
    file copy -force [file join $cases dout_dc.txt] [file join $dir dout.txt]
    file delete [file join $dir run.log]
    if {$log ne ""} {
        file copy -force [file join $cases $log] [file join $dir run.log]
    }
    set ::env(SIGNOFF_VDD) 1.8
    return $dir
}

test "dc figures from both windows" {
    set figures [::wharf::decode::figures dc [bench_folder run_log.txt]]
    assert_close [dict get $figures offset_fs] 0.0625 1e-3 "offset"
    assert_close [dict get $figures gain_error_pct] -25.0 0.3 "gain error"
    assert_close [dict get $figures cpu_s_per_period] [expr {123.4 / 657}] 1e-9 "CPU per period"
}

test "typ figures from the first window" {
    set figures [::wharf::decode::figures typ [bench_folder run_log.txt]]
    assert_close [dict get $figures decode_error_fs] 0.0 1e-3 "decode error"
    assert_close [dict get $figures cpu_s_per_period] [expr {123.4 / 369}] 1e-9 "CPU per period"
}

test "a log without the analysis time fails" {
    assert_error "*no analysis time*" {::wharf::decode::figures typ [bench_folder dout_garbled.txt]}
}

test "a missing log fails" {
    assert_error "*log*missing*" {::wharf::decode::figures typ [bench_folder ""]}
}

test "a missing waveform fails" {
    assert_error "*missing*" {::wharf::decode::read_wave [file join $cases no_such_file.txt]}
}

test "a garbled waveform fails" {
    assert_error "*not a time and a value*" {::wharf::decode::read_wave [file join $cases dout_garbled.txt]}
}

test "a waveform shorter than the window fails" {
    set wave [::wharf::decode::read_wave [file join $cases dout_dc.txt]]
    assert_error "*outside the waveform*" {::wharf::decode::sample_bits $wave $period 600 256 0.9}
}

test "an unknown bench mode fails" {
    assert_error "*typ or dc*" {::wharf::decode::figures ac [pwd]}
}
