# Tests of the ramp and sine measurements of model records (run: tclsh tests/measure.test)

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts measure.tcl]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_test_[pid]]
set records [file join $scratch records]
file mkdir $records
tcltest::configure -tmpdir $scratch

set pi [expr {acos(-1.0)}]
set full_scale 0.9

# Record writing

proc record_text {kind bits codes} {
    set lines [list "# torbit record $kind bits $bits count [llength $codes]"]
    return "[join [concat $lines $codes] \n]\n"
}

# makeFile would add a newline of its own
proc write_record {name text} {
    global records
    set path [file join $records $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Box-Muller, from the generator that expr srand seeds
proc normal {} {
    global pi
    set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
    return [expr {$radius * cos(2.0 * $pi * rand())}]
}

proc quantize {volts bits} {
    global full_scale
    set code [expr {int(floor($volts * (1 << $bits) / $full_scale))}]
    return [expr {max(0, min($code, (1 << $bits) - 1))}]
}

# 8192 samples of the 83-cycle full-scale sine through a quantizer with an input offset and
# input noise, both in volts
proc sine_codes {bits {offset 0.0} {noise 0.0}} {
    global pi full_scale
    set codes {}
    for {set index 0} {$index < 8192} {incr index} {
        set volts [expr {$full_scale / 2.0 * (1.0 + sin(2.0 * $pi * 83 * $index / 8192 + 0.3)) + $offset}]
        if {$noise > 0.0} {
            set volts [expr {$volts + $noise * [normal]}]
        }
        lappend codes [quantize $volts $bits]
    }
    return $codes
}

# A ramp from 2 LSB below the range to 2 LSB above it, 40 samples an LSB. The code is the number
# of transitions at or below the input, and transition k is at k LSB unless moved by a dict of
# code and position in LSB.
proc ramp_codes {bits {moved {}}} {
    set top [expr {(1 << $bits) - 1}]
    set transitions {}
    for {set code 1} {$code <= $top} {incr code} {
        lappend transitions [expr {[dict exists $moved $code] ? [dict get $moved $code] : $code}]
    }
    set transitions [lsort -real $transitions]
    set codes {}
    set passed 0
    set steps [expr {40 * ($top + 5)}]
    for {set index 0} {$index < $steps} {incr index} {
        set input [expr {($index + 0.5) / 40.0 - 2.0}]
        while {$passed < $top && [lindex $transitions $passed] <= $input} {
            incr passed
        }
        lappend codes $passed
    }
    return $codes
}

proc reverse_bits {codes bits} {
    set reversed {}
    foreach code $codes {
        set word 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$code & (1 << $bit)} {
                set word [expr {$word | (1 << ($bits - 1 - $bit))}]
            }
        }
        lappend reversed $word
    }
    return $reversed
}

proc within {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

# Codes whose DNL is beyond a tolerance, as a dict of code and DNL rounded to 0.01
proc outliers {result tolerance} {
    set found {}
    dict for {code value} [dict get $result dnl] {
        if {abs($value) > $tolerance} {
            dict set found $code [format %.2f $value]
        }
    }
    return $found
}

# Command line

proc run_script {args} {
    global script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc figure {output name} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend found $value
        }
    }
    return $found
}

set ideal_sine [sine_codes 8]
set ideal_ramp [ramp_codes 8]

# SNDR

# 6.02 N + 1.76 dB
test sndr-ideal {an ideal 8-bit quantizer gives 49.9 dB within 0.2 dB} -body {
    within [measure::sndr $ideal_sine 8] [expr {6.02 * 8 + 1.76}] 0.2
} -result 1

test sndr-ideal-modes {ideal 3- and 5-bit quantizers give 6.02 N + 1.76 dB within 0.4 dB} -body {
    list [within [measure::sndr [sine_codes 3] 3] [expr {6.02 * 3 + 1.76}] 0.4] \
        [within [measure::sndr [sine_codes 5] 5] [expr {6.02 * 5 + 1.76}] 0.4]
} -result {1 1}

test sndr-swapped {swapped bit order misses 46 dB by far} -body {
    expr {[measure::sndr [reverse_bits $ideal_sine 8] 8] < 46.0 - 20.0}
} -result 1

test sndr-one-bit {one stuck bit costs several dB} -body {
    set stuck [lmap code $ideal_sine {expr {$code | 0x04}}]
    expr {[measure::sndr $stuck 8] < [measure::sndr $ideal_sine 8] - 3.0}
} -result 1

test sndr-count {a sine record must hold 8192 codes} -body {
    measure::sndr [lrange $ideal_sine 0 4095] 8
} -returnCodes error -result {a sine record holds 8192 codes, not 4096}

# Design review R8: with 0.45 mV rms of noise, 2 mV of offset clips the sine to about 48.4 dB and
# 5.2 mV to about 46.0 dB. Over seeds 1 to 8 the figures spread by 0.12 dB at 2 mV (48.37 to
# 48.49) and by 0.05 dB at 5.2 mV (46.20 to 46.25, a little above R8's rounded 46.0). Half an
# offset or twice it moves the figure by 0.5 dB or more, so we hold both to 0.3 dB.
set r8_tolerance 0.3

foreach {offset_mv expected} {2.0 48.4 5.2 46.0} {
    foreach seed {1 2 3} {
        test sndr-offset-$offset_mv-$seed "$offset_mv mV of offset gives about $expected dB (seed $seed)" -body {
            expr {srand($seed)}
            set figure [measure::sndr [sine_codes 8 [expr {$offset_mv / 1000.0}] 0.45e-3] 8]
            list [within $figure $expected $r8_tolerance] [format %.1f $figure]
        } -match glob -result {1 *}
    }
    foreach factor {0.5 2.0} {
        test sndr-offset-$offset_mv-x$factor "$factor times $offset_mv mV leaves $expected dB" -body {
            expr {srand(1)}
            set offset [expr {$factor * $offset_mv / 1000.0}]
            within [measure::sndr [sine_codes 8 $offset 0.45e-3] 8] $expected $r8_tolerance
        } -result 0
    }
}

# Ramp

# With 40 samples an LSB a width is exact to 0.025 LSB, so 0.05 LSB splits a correct DNL from
# one that is off by half or double.
test ramp-ideal {an ideal ramp has no DNL, INL or reversal} -body {
    set result [measure::ramp $ideal_ramp 8]
    list [expr {[dict get $result dnl_lsb] < 0.05}] [expr {[dict get $result inl_lsb] < 0.05}] \
        [dict get $result code_reversals] [dict size [dict get $result dnl]] [dict size [dict get $result inl]]
} -result {1 1 0 254 255}

test ramp-endpoint {gain and offset leave an endpoint-fit INL of zero} -body {
    set moved {}
    for {set code 1} {$code <= 255} {incr code} {
        dict set moved $code [expr {3.0 + 0.97 * $code}]
    }
    set result [measure::ramp [ramp_codes 8 $moved] 8]
    list [expr {[dict get $result dnl_lsb] < 0.05}] [expr {[dict get $result inl_lsb] < 0.05}]
} -result {1 1}

test ramp-wide-code {a code twice as wide gives DNL +1, and the code it swallows -1} -body {
    set result [measure::ramp [ramp_codes 8 {101 102}] 8]
    list [outliers $result 0.05] [within [dict get $result dnl_lsb] 1.0 0.05] \
        [within [dict get $result inl_lsb] 1.0 0.05] [within [dict get $result inl 101] 1.0 0.05]
} -result {{100 1.00 101 -1.00} 1 1 1}

test ramp-moved-transition {a transition half an LSB late widens the code below it} -body {
    set result [measure::ramp [ramp_codes 8 {60 60.5}] 8]
    list [outliers $result 0.05] [format %.2f [dict get $result inl 60]] \
        [expr {abs([dict get $result inl 61]) < 0.05}]
} -result {{59 0.50 60 -0.50} 0.50 1}

test ramp-missing-codes {missing codes give DNL -1 exactly} -body {
    set result [measure::ramp [ramp_codes 8 {17 18 200 202 201 202}] 8]
    outliers $result 0.05
} -result {16 1.00 17 -1.00 199 2.00 200 -1.00 201 -1.00}

# Code density alone can't see a swapped bit order, which only relabels the codes, but the ramp
# then falls back over a hundred times.
test ramp-swapped {swapped bit order shows as reversals along the ramp} -body {
    set result [measure::ramp [reverse_bits $ideal_ramp 8] 8]
    list [expr {[dict get $result dnl_lsb] < 0.05}] [expr {[dict get $result code_reversals] > 100}]
} -result {1 1}

# 0.2 LSB of input noise moves each count by a few samples in forty. Over seeds 1 to 8 the worst
# DNL was 0.18 to 0.28 LSB and the worst INL 0.15 to 0.25, so 0.3 holds that spread.
test ramp-noise {input noise leaves code density unbiased} -body {
    expr {srand(7)}
    set codes {}
    for {set index 0} {$index < 40 * 260} {incr index} {
        set normal [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}]
        set input [expr {($index + 0.5) / 40.0 - 2.0 + 0.2 * $normal}]
        lappend codes [expr {max(0, min(255, int(floor($input))))}]
    }
    set result [measure::ramp $codes 8]
    list [expr {[dict get $result dnl_lsb] < 0.3}] [expr {[dict get $result inl_lsb] < 0.3}] \
        [expr {[dict get $result code_reversals] > 100}]
} -result {1 1 1}

test ramp-reversals {each fall along the ramp is one reversal} -body {
    set codes [lreplace $ideal_ramp 2000 2000 10]
    set codes [lreplace $codes 4000 4003 90 91 90 91]
    dict get [measure::ramp $codes 8] code_reversals
} -result 3

test ramp-three-bits {a 3-bit ramp with one missing code} -body {
    set result [measure::ramp [ramp_codes 3 {3 4}] 3]
    list [outliers $result 0.05] [dict size [dict get $result dnl]]
} -result {{2 1.00 3 -1.00} 6}

test ramp-no-bottom {a ramp that starts above code 0 fails} -body {
    measure::ramp [lrange $ideal_ramp 120 end] 8
} -returnCodes error -match glob -result {the ramp starts at code 1,*}

test ramp-no-top {a ramp that never reaches the top code fails} -body {
    measure::ramp [lrange $ideal_ramp 0 end-200] 8
} -returnCodes error -match glob -result {the ramp never reaches code 255,*}

# Worst corner

foreach {sense values expected} {
    max {tt 0.21 ss_cold 0.38 ff_hot 0.12} {ss_cold 0.38}
    max {ss_cold 0.38 tt 0.21 ff_hot 0.12} {ss_cold 0.38}
    max {tt 0.12 ff_hot 0.38} {ff_hot 0.38}
    max {ff_hot 0.38 tt 0.12} {ff_hot 0.38}
    min {tt 48.9 ss_cold 46.7 ff_hot 47.5} {ss_cold 46.7}
    min {ss_cold 46.7 tt 48.9 ff_hot 47.5} {ss_cold 46.7}
    min {tt 47.5 ff_hot 46.7} {ff_hot 46.7}
    min {ff_hot 46.7 tt 47.5} {ff_hot 46.7}
    max {tt -3 ss_cold -1e-1} {ss_cold -1e-1}
} {
    test worst-$sense-[join [dict keys $values] -] "worst of $values, $sense is worst" -body {
        measure::worst $values $sense
    } -result $expected
}

test worst-sense {an unknown sense fails} -body {
    measure::worst {tt 1 ss_cold 2} largest
} -returnCodes error -result {sense must be max or min, not 'largest'}

test worst-empty {no corners fails} -body {
    measure::worst {} max
} -returnCodes error -result {no corners to pick from}

test worst-number {a value that is not a number fails} -body {
    measure::worst {tt 1 ss_cold nan} min
} -returnCodes error -result {corner ss_cold: 'nan' is not a number}

# Broken records

set good_ramp [record_text ramp 8 $ideal_ramp]
set good_sine [record_text sine 8 $ideal_sine]

test record-read {a record reads back as written} -body {
    set record [measure::read_record [write_record read.txt [record_text ramp 5 {0 7 31 012}]]]
    list [dict get $record kind] [dict get $record bits] [dict get $record codes]
} -result {ramp 5 {0 7 31 12}}

test record-not-number {a line that is not a number fails} -body {
    measure::parse_record [string map {"\n128\n" "\n128.0\n"} $good_sine]
} -returnCodes error -match glob -result {record line *: '128.0' is not a code}

test record-word {a word in place of a code fails} -body {
    measure::parse_record [record_text ramp 8 {0 1 x 3}]
} -returnCodes error -result {record line 4: 'x' is not a code}

test record-blank {a blank line fails} -body {
    measure::parse_record "# torbit record ramp bits 8 count 3\n0\n\n2\n"
} -returnCodes error -result {record line 3: '' is not a code}

test record-short {a record shorter than its count fails} -body {
    measure::parse_record [string map {"count 8192" "count 8193"} $good_sine]
} -returnCodes error -result {record: header gives 8193 codes, the record holds 8192}

test record-long {a record longer than its count fails} -body {
    measure::parse_record "$good_sine[lindex $ideal_sine 0]\n"
} -returnCodes error -result {record: header gives 8192 codes, the record holds 8193}

test record-range {code 256 in an 8-bit record fails} -body {
    measure::parse_record [record_text sine 8 [lreplace $ideal_sine 100 100 256]]
} -returnCodes error -result {record line 102: code 256 is out of range for 8 bits}

test record-range-5 {code 32 in a 5-bit record fails} -body {
    measure::parse_record [record_text ramp 5 {0 31 32}]
} -returnCodes error -result {record line 4: code 32 is out of range for 5 bits}

test record-negative {a negative code fails} -body {
    measure::parse_record [record_text ramp 8 {0 -1 2}]
} -returnCodes error -result {record line 3: '-1' is not a code}

test record-header {a record without its header fails} -body {
    measure::parse_record [join $ideal_ramp \n]
} -returnCodes error -result {record: bad header '0'}

test record-kind {an unknown kind fails} -body {
    measure::parse_record [record_text step 8 {0 1 2}]
} -returnCodes error -result {record: unknown record kind 'step'}

test record-bits {bits outside 3 to 8 fail} -body {
    measure::parse_record [record_text ramp 9 {0 1 2}]
} -returnCodes error -result {record: bits must be 3 to 8, not 9}

test record-empty {an empty file fails} -body {
    set path [file join $records empty.txt]
    close [open $path w]
    measure::read_record $path
} -returnCodes error -match glob -result {*empty.txt is empty}

test record-header-only {a header with no codes fails} -body {
    measure::parse_record "# torbit record ramp bits 8 count 0\n"
} -returnCodes error -result {record: a count of 0 is too short}

test record-missing {a missing file fails} -body {
    measure::read_record [file join $scratch none.txt]
} -returnCodes error -match glob -result {no record file *none.txt'}

# Command line

test command-ramp {the ramp command prints the three figures once each} -body {
    set path [write_record ramp.txt [record_text ramp 8 [ramp_codes 8 {101 102}]]]
    lassign [run_script ramp $path] status output
    list $status [figure $output dnl_lsb] [figure $output inl_lsb] [figure $output code_reversals] \
        [llength [split $output \n]]
} -result {0 1.000 1.000 0 3}

test command-sine {the sine command prints the SNDR} -body {
    lassign [run_script sine [write_record sine.txt $good_sine]] status output
    set figure [figure $output sndr_db]
    list $status [llength [split $output \n]] [within $figure [expr {6.02 * 8 + 1.76}] 0.2]
} -result {0 1 1}

test command-kind {a sine record given as a ramp fails} -body {
    lassign [run_script ramp [write_record sine.txt $good_sine]] status output
    list $status [string match "measure: *is a sine record, not a ramp record" $output]
} -result {1 1}

test command-garbled {a garbled record fails with a message and no figures} -body {
    lassign [run_script sine [write_record bad.txt [string map {"\n200\n" "\n2OO\n"} $good_sine]]] \
        status output
    list $status [string match "measure: *: '2OO' is not a code" $output]
} -result {1 1}

test command-missing {a missing file fails} -body {
    lassign [run_script ramp [file join $scratch none.txt]] status output
    list $status [string match "measure: no record file *" $output]
} -result {1 1}

test command-usage {a wrong kind of measurement fails} -body {
    run_script dnl [write_record ramp.txt $good_ramp]
} -result {1 {measure: usage: tclsh scripts/measure.tcl ramp|sine RECORDFILE}}

set failed [expr {$tcltest::numTests(Failed) > 0}]
tcltest::cleanupTests
file delete -force $scratch
exit $failed
