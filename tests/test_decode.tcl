# ----------------------------------------------------------------------------
# test_decode.tcl : tests of the sinc2 decoder
# ----------------------------------------------------------------------------
source [file join $root scripts decode.tcl]

set period  [expr {1.0 / 2.048e6}]
set vdd     1.8
set scratch [file join $root build test_decode]
file delete -force $scratch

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
# Synthetic bench waveforms
# ============================================================================
# The files follow the decks' wrdata layout. Clock edges take 2 ns, so each
# crossing is 1 ns into its edge. The decision of rising edge n reaches d
# 3 ns after the crossing of falling edge n, with a 1 ns transition. ready
# starts to rise at 40.25 periods, inside a high phase, so a decoder that
# counted falling edges would read one decision early.

# Fixed-seed bits whose density of ones runs linearly through two points.
# The density climbs across each window, so a shifted window reads a
# clearly different value.
proc random_bits {seed count first from last to} {
    set state $seed
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        set density [expr {$from + ($to - $from) * ($n - $first) / double($last - $first)}]
        lappend bits [expr {$state / 2147483648.0 < $density ? 1 : -1}]
    }
    return $bits
}

set typ_bits [random_bits 20231 369 71 0.30 326 0.95]
set dc_bits  [concat [random_bits 417 369 71 0.30 326 0.95] [random_bits 9001 288 30 0.05 285 0.75]]

# Triangle-weighted mean of 256 decisions from the given one
proc reference {bits first} {
    set sum 0.0
    for {set k 0} {$k < 256} {incr k} {
        set sum [expr {$sum + min($k + 1, 256 - $k) * [lindex $bits [expr {$first + $k}]]}]
    }
    return [expr {$sum / 16512.0}]
}

proc pwl_at {points times} {
    set values {}
    set index 0
    set last [expr {[llength $points] / 2 - 1}]
    foreach when $times {
        while {$index < $last - 1 && [lindex $points [expr {2 * $index + 2}]] < $when} {
            incr index
        }
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] t0 v0 t1 v1
        if {$when >= $t1} {
            lappend values $v1
        } elseif {$when <= $t0 || $t1 == $t0} {
            lappend values $v0
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

proc sort_points {points} {
    set pairs {}
    foreach {t v} $points {
        lappend pairs [list $t $v]
    }
    return [concat {*}[lsort -real -index 0 $pairs]]
}

proc bench_defaults {} {
    global period typ_bits
    return [dict create \
        periods  369 \
        ready    [expr {40.25 * $period}] \
        bits     $typ_bits \
        delay    3e-9 \
        late     {} \
        levels   {} \
        glitches {} \
        vin      [list 0.0 0.24 [expr {369 * $period}] [expr {0.24 + 400.0 * 369 * $period}]] \
        stuck    {} \
        extra    0 \
        seconds  123.4]
}

proc clock_points {periods} {
    global period vdd
    set points {}
    for {set n 0} {$n < $periods} {incr n} {
        set start [expr {$n * $period}]
        lappend points $start 0.0 [expr {$start + 2e-9}] $vdd \
            [expr {$start + $period / 2}] $vdd [expr {$start + $period / 2 + 2e-9}] 0.0
    }
    lappend points [expr {$periods * $period}] 0.0
    return $points
}

proc data_points {case end} {
    global period vdd
    if {[dict get $case stuck] ne ""} {
        return [list 0.0 [dict get $case stuck] $end [dict get $case stuck]]
    }
    set points [list 0.0 0.0]
    set level 0.0
    set n 0
    foreach bit [dict get $case bits] {
        set delay [expr {[dict exists [dict get $case late] $n] ? [dict get $case late $n] : [dict get $case delay]}]
        set change [expr {($n + 0.5) * $period + 1e-9 + $delay}]
        if {$change + 1e-9 >= $end} {
            break
        }
        if {[dict exists [dict get $case levels] $n]} {
            set next [dict get $case levels $n]
        } else {
            set next [expr {$bit > 0 ? $vdd : 0.0}]
        }
        lappend points $change $level [expr {$change + 1e-9}] $next
        set level $next
        incr n
    }
    lappend points $end $level

    # Each glitch drives d to the other rail for a few nanoseconds
    foreach {start width} [dict get $case glitches] {
        set held [lindex [pwl_at $points [list $start]] 0]
        set other [expr {$held > $vdd / 2 ? 0.0 : $vdd}]
        lappend points $start $held [expr {$start + 0.5e-9}] $other \
            [expr {$start + $width}] $other [expr {$start + $width + 0.5e-9}] $held
        set points [sort_points $points]
    }
    return $points
}

# Writes wave.txt and run.log; returns the folder
proc write_bench {name {settings {}}} {
    global period vdd scratch
    set case [dict merge [bench_defaults] $settings]
    set end [expr {[dict get $case periods] * $period}]
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder

    set ready [dict get $case ready]
    if {$ready eq "never"} {
        set ready_points [list 0.0 0.0 $end 0.0]
    } else {
        set ready_points [list 0.0 0.0 $ready 0.0 [expr {$ready + 2e-9}] $vdd $end $vdd]
    }
    set signals [list [clock_points [dict get $case periods]] [data_points $case $end] \
        $ready_points [dict get $case vin]]
    set times {}
    foreach points $signals {
        foreach {t v} $points {
            if {$t <= $end} {
                lappend times $t
            }
        }
    }
    set times [lsort -real -unique $times]
    set columns [list $times]
    foreach points $signals {
        lappend columns [pwl_at $points $times]
    }

    set handle [open [file join $folder wave.txt] w]
    if {[dict get $case extra]} {
        puts $handle " time v(vdd) v(clk) v(dout) v(ready) vin"
    } else {
        puts $handle " time v(clk) v(dout) v(ready) vin"
    }
    lassign $columns times clk dout ready_values vin
    foreach t $times c $clk d $dout r $ready_values v $vin {
        if {[dict get $case extra]} {
            puts $handle [format " %.9e  %.6e  %.6e  %.6e  %.6e  %.6e" $t $vdd $c $d $r $v]
        } else {
            puts $handle [format " %.9e  %.6e  %.6e  %.6e  %.6e" $t $c $d $r $v]
        }
    }
    close $handle

    if {[dict get $case seconds] ne ""} {
        set handle [open [file join $folder run.log] w]
        puts $handle "No. of Data Rows : [llength $times]"
        puts $handle "supply_ua = 71.5"
        puts $handle "Total analysis time (seconds) = [dict get $case seconds]"
        close $handle
    }
    return $folder
}

# Replaces one line of a bench's wave.txt (0 is the header)
proc edit_wave {folder number text} {
    set path [file join $folder wave.txt]
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    lset lines $number $text
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc decode {mode folder} {
    global vdd
    set ::env(SIGNOFF_VDD) $vdd
    return [::wharf::decode::figures $mode $folder]
}

proc dc_settings {args} {
    global period dc_bits
    set step [expr {368.3 * $period}]
    return [dict merge [dict create \
        periods 657 \
        bits    $dc_bits \
        vin     [list 0.0 0.25 $step 0.25 [expr {$step + 2e-9}] -0.2 [expr {657 * $period}] -0.2]] \
        $args]
}

# ============================================================================
# Known answers
# ============================================================================
# typ: ready crosses at 40.25 T + 1 ns, so edge 41 is the first after it,
#      the first sample is at edge 72 and reads decision 71, and the last is
#      at edge 327.
# dc:  the input crosses zero just after 368.3 T, edge 369 is the first
#      after the step, and the second window reads decisions 399 to 654 at
#      edges 400 to 655.

test "the cases tell every wrong alignment apart" {
    set right [reference $typ_bits 71]
    foreach wrong {70 72} {
        assert_true {abs([reference $typ_bits $wrong] - $right) > 2e-3} "typ decision $wrong is too close"
    }
    set first [reference $dc_bits 71]
    set second [reference $dc_bits 399]
    foreach wrong {70 72} {
        assert_true {abs([reference $dc_bits $wrong] - $first) > 2e-3} "dc decision $wrong is too close"
    }
    foreach wrong {368 398 400} {
        assert_true {abs([reference $dc_bits $wrong] - $second) > 2e-3} "dc decision $wrong is too close"
    }
}

test "typ figures of a known run" {
    set figures [decode typ [write_bench typ]]
    set decoded [reference $typ_bits 71]
    set input [expr {0.24 + 400.0 * ((72 + 327) * $period / 2 + 1e-9)}]
    assert_close [dict get $figures decoded_fs] $decoded 1e-9 "decoded value"
    assert_close [dict get $figures input_fs] $input 1e-9 "input"
    assert_close [dict get $figures decode_error_fs] [expr {$decoded - $input}] 1e-9 "decode error"
    assert_close [dict get $figures ready_us] [expr {(40.25 * $period + 1e-9) * 1e6}] 1e-6 "ready time"
    assert_close [dict get $figures cpu_s_per_period] [expr {123.4 / 369}] 1e-12 "CPU per period"
}

test "the window follows ready" {
    set figures [decode typ [write_bench typ_late_ready [dict create ready [expr {41.25 * $period}]]]]
    assert_close [dict get $figures decoded_fs] [reference $typ_bits 72] 1e-9 "decoded value"
}

test "ready in a low phase starts the same window" {
    set figures [decode typ [write_bench typ_low_ready [dict create ready [expr {40.75 * $period}]]]]
    assert_close [dict get $figures decoded_fs] [reference $typ_bits 71] 1e-9 "decoded value"
}

test "columns are found by name" {
    set figures [decode typ [write_bench typ_extra [dict create extra 1]]]
    assert_close [dict get $figures decoded_fs] [reference $typ_bits 71] 1e-9 "decoded value"
}

test "an inverted stream decodes to the opposite value" {
    set inverted [lmap bit $typ_bits {expr {-$bit}}]
    set figures [decode typ [write_bench typ_inverted [dict create bits $inverted]]]
    assert_close [dict get $figures decoded_fs] [expr {-[reference $typ_bits 71]}] 1e-9 "decoded value"
}

test "the CPU figure counts the periods in the waveform" {
    set figures [decode typ [write_bench typ_long [dict create periods 400]]]
    assert_close [dict get $figures cpu_s_per_period] [expr {123.4 / 400}] 1e-12 "CPU per period"
}

test "dc figures of a known run" {
    set figures [decode dc [write_bench dc [dc_settings]]]
    set positive [reference $dc_bits 71]
    set negative [reference $dc_bits 399]
    assert_close [dict get $figures decoded_pos_fs] $positive 1e-9 "positive window"
    assert_close [dict get $figures decoded_neg_fs] $negative 1e-9 "negative window"
    assert_close [dict get $figures offset_fs] [expr {($positive + $negative) / 2}] 1e-9 "offset"
    assert_close [dict get $figures gain_error_pct] \
        [expr {100 * (($positive - $negative) / 0.45 - 1)}] 1e-7 "gain error"
    assert_close [dict get $figures ready_us] [expr {(40.25 * $period + 1e-9) * 1e6}] 1e-6 "ready time"
    assert_close [dict get $figures cpu_s_per_period] [expr {123.4 / 657}] 1e-12 "CPU per period"
}

test "a step from negative to positive names the windows by their input" {
    set step [expr {368.3 * $period}]
    set settings [dc_settings vin [list 0.0 -0.2 $step -0.2 [expr {$step + 2e-9}] 0.25 \
        [expr {657 * $period}] 0.25]]
    set figures [decode dc [write_bench dc_rising $settings]]
    set negative [reference $dc_bits 71]
    set positive [reference $dc_bits 399]
    assert_close [dict get $figures decoded_pos_fs] $positive 1e-9 "positive window"
    assert_close [dict get $figures decoded_neg_fs] $negative 1e-9 "negative window"
    assert_close [dict get $figures gain_error_pct] \
        [expr {100 * (($positive - $negative) / 0.45 - 1)}] 1e-7 "gain error"
}

test "the second window follows the step" {
    set step [expr {369.3 * $period}]
    set settings [dc_settings vin [list 0.0 0.25 $step 0.25 [expr {$step + 2e-9}] -0.2 \
        [expr {657 * $period}] -0.2]]
    set figures [decode dc [write_bench dc_late_step $settings]]
    assert_close [dict get $figures decoded_neg_fs] [reference $dc_bits 400] 1e-9 "negative window"
}

test "d changes up to 18 ns after a falling edge are accepted" {
    set figures [decode typ [write_bench typ_slow_data [dict create delay 18e-9]]]
    assert_close [dict get $figures decoded_fs] [reference $typ_bits 71] 1e-9 "decoded value"
}

test "samples within 10% of a rail are accepted" {
    set high [lsearch -start 150 $typ_bits 1]
    set low [lsearch -start 150 $typ_bits -1]
    set figures [decode typ [write_bench typ_near_rails [dict create levels [list $high 1.64 $low 0.17]]]]
    assert_close [dict get $figures decoded_fs] [reference $typ_bits 71] 1e-9 "decoded value"
}

test "a glitch on d before ready is accepted" {
    set figures [decode typ [write_bench typ_early_glitch [dict create glitches [list [expr {20 * $period + 2e-9}] 3e-9]]]]
    assert_close [dict get $figures decoded_fs] [reference $typ_bits 71] 1e-9 "decoded value"
}

test "a waveform that ends at the last sample is long enough" {
    decode typ [write_bench typ_shortest [dict create periods 328]]
    decode dc [write_bench dc_shortest [dc_settings periods 656]]
}

# ============================================================================
# Guards
# ============================================================================

test "a run in which ready never rises fails" {
    assert_error "*ready never rises*" {decode typ [write_bench no_ready [dict create ready never]]}
}

test "d changing 1 ns after a rising edge fails and names the time" {
    set start [expr {100 * $period + 2e-9}]
    set folder [write_bench rising_glitch [dict create glitches [list $start 3e-9]]]
    set when [format %.4f [expr {($start + 0.25e-9) * 1e6}]]
    assert_error "*d changes at $when us*20 ns after a falling clock edge*" {decode typ $folder}
}

test "d changing 22 ns after a falling edge fails" {
    set change 200
    while {[lindex $typ_bits $change] == [lindex $typ_bits [expr {$change - 1}]]} {
        incr change
    }
    set folder [write_bench late_change [dict create late [list $change 22e-9]]]
    set when [format %.4f [expr {(($change + 0.5) * $period + 23.5e-9) * 1e6}]]
    assert_error "*d changes at $when us*" {decode typ $folder}
}

test "d changing in the first half of the falling clock edge is accepted" {
    set change 200
    while {[lindex $typ_bits $change] == [lindex $typ_bits [expr {$change - 1}]]} {
        incr change
    }
    set figures [decode typ [write_bench early_change [dict create late [list $change -1.2e-9]]]]
    assert_close [dict get $figures decoded_fs] [reference $typ_bits 71] 1e-9 "decoded value"
}

test "d changing before the falling clock edge starts fails" {
    set change 200
    while {[lindex $typ_bits $change] == [lindex $typ_bits [expr {$change - 1}]]} {
        incr change
    }
    assert_error "*d changes at*" {decode typ [write_bench too_early_change [dict create late [list $change -2.2e-9]]]}
}

test "a sample 11% of the supply below the high rail fails" {
    set high [lsearch -start 150 $typ_bits 1]
    set folder [write_bench high_sample [dict create levels [list $high 1.60]]]
    assert_error "*d is 1.600 V*within 10% of a rail*" {decode typ $folder}
}

test "a sample 11% of the supply above the low rail fails" {
    set low [lsearch -start 150 $typ_bits -1]
    set folder [write_bench low_sample [dict create levels [list $low 0.19]]]
    assert_error "*d is 0.190 V*within 10% of a rail*" {decode typ $folder}
}

test "d stuck at half the supply fails" {
    assert_error "*d is 0.900 V*" {decode typ [write_bench stuck_half [dict create stuck 0.9]]}
}

test "a waveform that ends before the first window's last sample fails" {
    assert_error "*ends 1 clock edge before the last sample of the first window*" {
        decode typ [write_bench typ_truncated [dict create periods 327]]
    }
}

test "a waveform that ends before the second window's last sample fails" {
    assert_error "*before the last sample of the second window*" {
        decode dc [write_bench dc_truncated [dc_settings periods 655]]
    }
}

test "a dc run without an input step fails" {
    assert_error "*never changes sign*" {
        decode dc [write_bench dc_no_step [dc_settings vin [list 0.0 0.25 1.0 0.25]]]
    }
}

test "a dc run that steps inside the first window fails" {
    set step [expr {326.7 * $period}]
    set settings [dc_settings vin [list 0.0 0.25 $step 0.25 [expr {$step + 2e-9}] -0.2 1.0 -0.2]]
    assert_error "*before the first window ends*" {decode dc [write_bench dc_early_step $settings]}
}

test "a dc run whose input changes sign again in the second window fails" {
    set step [expr {368.3 * $period}]
    set back [expr {500.3 * $period}]
    set settings [dc_settings vin [list 0.0 0.25 $step 0.25 [expr {$step + 2e-9}] -0.2 \
        $back -0.2 [expr {$back + 2e-9}] 0.25 1.0 0.25]]
    assert_error "*changes sign again*" {decode dc [write_bench dc_two_steps $settings]}
}

test "a missing waveform fails" {
    set folder [write_bench no_wave]
    file delete [file join $folder wave.txt]
    assert_error "*wave.txt is missing*" {decode typ $folder}
}

test "a missing log fails" {
    assert_error "*log*missing*" {decode typ [write_bench no_log [dict create seconds ""]]}
}

test "a log without the analysis time fails" {
    set folder [write_bench no_time]
    set handle [open [file join $folder run.log] w]
    puts $handle "supply_ua = 71.5"
    close $handle
    assert_error "*no analysis time*" {decode typ $folder}
}

test "a garbled line fails" {
    set folder [write_bench garbled]
    edit_wave $folder 500 " 1.2e-05  0.0  1.8  abc  0.25"
    assert_error "*line 501 is not 5 numbers*" {decode typ $folder}
}

test "a nan in a row fails" {
    set folder [write_bench nan_row]
    edit_wave $folder 500 " 1.2e-05  0.0  nan  1.8  0.25"
    assert_error "*line 501 is not 5 numbers*" {decode typ $folder}
}

test "a short line fails" {
    set folder [write_bench short_line]
    edit_wave $folder 700 " 1.2e-05  0.0  1.8  1.8"
    assert_error "*line 701 is not 5 numbers*" {decode typ $folder}
}

test "a waveform cut in the middle of its last line fails" {
    set folder [write_bench cut_line]
    set handle [open [file join $folder wave.txt] a]
    puts -nonewline $handle " 1.801757812e-04  0.0"
    close $handle
    assert_error "*is not 5 numbers*" {decode typ $folder}
}

test "a waveform that goes back in time fails" {
    set folder [write_bench back_in_time]
    edit_wave $folder 300 " 1.0e-06  0.0  0.0  0.0  0.25"
    assert_error "*line 301 goes back in time*" {decode typ $folder}
}

test "a waveform without the vin column fails" {
    set folder [write_bench no_vin]
    edit_wave $folder 0 " time v(clk) v(dout) v(ready) v(vinp)"
    assert_error "*no column vin*" {decode typ $folder}
}

test "a waveform without a header fails" {
    set folder [write_bench no_header]
    edit_wave $folder 0 " 0.0  0.0  0.0  0.0  0.25"
    assert_error "*not with a header*" {decode typ $folder}
}

test "an empty waveform fails" {
    set folder [write_bench empty_wave]
    close [open [file join $folder wave.txt] w]
    assert_error "*no header*" {decode typ $folder}
}

test "an unknown bench mode fails" {
    assert_error "*typ or dc*" {decode ac [write_bench unknown_mode]}
}

test "an unset supply fails" {
    set folder [write_bench no_supply]
    unset -nocomplain ::env(SIGNOFF_VDD)
    assert_error "*SIGNOFF_VDD*" {::wharf::decode::figures typ $folder}
}

# ============================================================================
# Command line
# ============================================================================

proc run_decode {folder args} {
    global vdd
    set ::env(SIGNOFF_VDD) $vdd
    return [run_script decode.tcl $folder {*}$args]
}

test "the command prints the typ figures" {
    lassign [run_decode [write_bench command_typ] typ] code output
    assert_true {$code == 0} "exit code $code: $output"
    set names [lmap line [split $output \n] {lindex $line 0}]
    assert_true {$names eq {decoded_fs input_fs decode_error_fs ready_us cpu_s_per_period}} "names $names"
    assert_true {[regexp {decoded_fs = ([-0-9.e+]+)} $output -> value]} "no decoded_fs line"
    assert_close $value [reference $typ_bits 71] 1e-5 "printed decoded value"
}

test "the command prints the dc figures" {
    lassign [run_decode [write_bench command_dc [dc_settings]] dc] code output
    assert_true {$code == 0} "exit code $code: $output"
    set names [lmap line [split $output \n] {lindex $line 0}]
    assert_true {$names eq {decoded_pos_fs decoded_neg_fs offset_fs gain_error_pct ready_us cpu_s_per_period}} \
        "names $names"
}

test "the command exits 1 with a message on a failure" {
    lassign [run_decode [write_bench command_no_ready [dict create ready never]] typ] code output
    assert_true {$code == 1} "exit code $code"
    assert_true {[string match "decode: *ready never rises*" $output]} "message $output"
}

test "the command exits 1 without a mode" {
    lassign [run_decode [write_bench command_no_mode]] code output
    assert_true {$code == 1} "exit code $code"
    assert_true {[string match "decode: usage*" $output]} "message $output"
}
