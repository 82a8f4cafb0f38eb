# Tests of the dc bench measurement (run: tclsh tests/dc_codes.test)

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts dc_codes.tcl]

set frame_file [file join $root benches dc_frames.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dc_codes_test_[pid]]
file mkdir $scratch
tcltest::configure -tmpdir $scratch
set frames [stimulus::read_frames $frame_file]
set vdd 1.8
set vref 0.9

# Log writing

# A run.log as ngspice prints it, from an ideal converter with an input offset. Codes can be moved
# by a dict of frame index and LSB, or set outright by a dict of frame index and dout word.
proc fake_log {offset_mv args} {
    global frames vdd vref
    array set option {-move {} -word {} -top_min 0.42 -top_max 1.38}
    array set option $args

    set lines {"Circuit: torbit dc bench" "Reference value :  2.46550e-04" ""
        "  Measurements for Transient Analysis" ""}
    foreach index [stimulus::done_frames $frames] {
        set frame [lindex $frames $index]
        set bits [stimulus::bits $frame]
        set vin [expr {[stimulus::sampled_vin $frame $vref] + $offset_mv / 1000.0}]
        set code [dc::ideal_code $vin $bits $vref]
        if {[dict exists $option(-move) $index]} {
            incr code [dict get $option(-move) $index]
        }
        set word [expr {$code << (8 - $bits)}]
        if {[dict exists $option(-word) $index]} {
            set word [dict get $option(-word) $index]
        }
        lappend lines [format "%-20s=  %e" frame${index}_done $vdd]
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            set level [expr {($word >> $bit) & 1 ? $vdd - 0.0002 : 0.00013}]
            lappend lines [format "%-20s=  %e" frame${index}_dout$bit $level]
        }
    }
    lappend lines [format "%-20s=  %e at=  %e" top_min $option(-top_min) 1.2e-5]
    lappend lines [format "%-20s=  %e at=  %e" top_max $option(-top_max) 2.4e-5]
    lappend lines "" "Total analysis time (seconds) = 158.768"
    return [join $lines \n]
}

proc figure {lines name} {
    set found {}
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend found $value
        }
    }
    return $found
}

proc measure {text} {
    global frames vdd vref
    return [dc::evaluate $frames $text $vdd $vref]
}

# line of one frame of the log, without its trailing newline
proc drop_line {text name} {
    regsub -line "^$name\\s*=.*\n" $text "" text
    return $text
}

proc replace_line {text name line} {
    regsub -line "^$name\\s*=.*\$" $text $line text
    return $text
}

# frames of one mode and kind, lowest input first
proc frames_of {bits kind} {
    global frames vref
    set found {}
    foreach index [stimulus::done_frames $frames] {
        set frame [lindex $frames $index]
        if {[stimulus::bits $frame] == $bits && [stimulus::kind $frame] eq $kind} {
            lappend found [list $index [stimulus::sampled_vin $frame $vref]]
        }
    }
    return [lmap item [lsort -real -index 1 $found] {lindex $item 0}]
}

proc move_all {indices lowest_move other_move} {
    set move [dict create [lindex $indices 0] $lowest_move]
    foreach index [lrange $indices 1 end] {
        dict set move $index $other_move
    }
    return $move
}

set centre8 [frames_of 8 centre]
set centre5 [frames_of 5 centre]
set centre3 [frames_of 3 centre]
set drop7 [frames_of 7 drop]

# Table

test table-1 {the table holds 16 code-centre inputs in 3-, 5- and 8-bit modes} -body {
    list [llength $centre3] [llength $centre5] [llength $centre8] [llength $drop7]
} -result {4 4 8 3}

# Offsets

foreach offset {0 2 -2 5.5 -5.5} {
    test offset-$offset "ideal codes with $offset mV of offset leave no error" -body {
        set lines [measure [fake_log $offset]]
        list [figure $lines max_err_lsb] [figure $lines drop_err_lsb]
    } -result {0 0}
}

test offset-moves-codes {5.5 mV moves every 8-bit code by 2, which offset removal takes out} -body {
    set lines [measure [fake_log 5.5]]
    lsearch -inline -regexp $lines "^frame [lindex $centre8 end] "
} -match regexp -result {error 2 after offset removal 0$}

test frame-line {one informative line a frame, with no equals sign} -body {
    set lines [measure [fake_log 0]]
    set frame_lines [lsearch -all -inline -regexp $lines {^frame }]
    list [llength $frame_lines] [llength [lsearch -all $frame_lines *=*]] \
        [lsearch -inline $frame_lines "frame 9 *"]
} -result {24 0 {frame 9 bits 8 kind centre vin 0.870117 code 247 ideal 247 error 0 after offset removal 0}}

# Code errors

test error-up {one centre code 2 high gives 2} -body {
    figure [measure [fake_log 2 -move [dict create [lindex $centre5 2] 2]]] max_err_lsb
} -result 2

test error-down {one centre code 2 low gives 2} -body {
    figure [measure [fake_log -2 -move [dict create [lindex $centre8 3] -2]]] max_err_lsb
} -result 2

test error-kinds {a drop frame error goes to drop_err_lsb alone} -body {
    set lines [measure [fake_log 0 -move [dict create [lindex $drop7 1] -3]]]
    list [figure $lines max_err_lsb] [figure $lines drop_err_lsb]
} -result {0 3}

# The lowest frame's error is the offset and is subtracted, sign included.
foreach {lowest other expected} {1 3 2  3 1 2  -2 1 3  1 -2 3} {
    test lowest-$lowest-$other "lowest frame $lowest LSB, the others $other LSB" -body {
        figure [measure [fake_log 0 -move [move_all $centre8 $lowest $other]]] max_err_lsb
    } -result $expected
}

test lowest-input {the reference is the lowest input, not the highest} -body {
    set move [dict create [lindex $centre8 1] 3 [lindex $centre8 end] 1]
    figure [measure [fake_log 0 -move $move]] max_err_lsb
} -result 3

test lowest-per-mode {each mode has its own offset} -body {
    set move [dict merge [move_all $centre8 2 2] [move_all $centre3 -1 -1]]
    figure [measure [fake_log 0 -move $move]] max_err_lsb
} -result 0

# Broken logs

test missing-frame {a frame with no results fails} -body {
    set text [fake_log 0]
    foreach name {done dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0} {
        set text [drop_line $text frame5_$name]
    }
    measure $text
} -returnCodes error -result {frame5_done is missing from the log}

test missing-bit {a missing bit fails} -body {
    measure [drop_line [fake_log 0] frame12_dout3]
} -returnCodes error -result {frame12_dout3 is missing from the log}

test garbled-number {a garbled number fails} -body {
    measure [replace_line [fake_log 0] frame12_dout3 "frame12_dout3       =  1.79e+0x"]
} -returnCodes error -match glob -result {frame12_dout3: *not a number}

test garbled-line {a line with trailing text fails} -body {
    measure [replace_line [fake_log 0] frame12_done "frame12_done        =  1.8e+00 1.8e+00"]
} -returnCodes error -match glob -result {garbled result line*}

test empty-value {a result with no value fails} -body {
    measure [replace_line [fake_log 0] frame2_dout0 "frame2_dout0        ="]
} -returnCodes error -match glob -result {garbled result line*}

test failed-measure {a measure that ngspice could not make fails} -body {
    set text [replace_line [fake_log 0] frame7_dout1 \
        " .meas tran frame7_dout1 find v(dout1) at=89.5u failed!"]
    measure $text
} -returnCodes error -result {frame7_dout1 is missing from the log}

test duplicate {a result printed twice fails} -body {
    measure "[fake_log 0]\n[format {%-20s=  %e} frame3_dout6 0.0]"
} -returnCodes error -result {frame3_dout6 appears twice in the log}

test low-bits {bits below a 3-bit code fail} -body {
    measure [fake_log 0 -word [dict create [lindex $centre3 1] 0b11000001]]
} -returnCodes error -match glob -result {frame * has bits set below the 3-bit code}

test low-bits-5 {bits below a 5-bit code fail} -body {
    measure [fake_log 0 -word [dict create [lindex $centre5 0] 0b00010100]]
} -returnCodes error -match glob -result {frame * has bits set below the 5-bit code}

test done-low {a frame whose done is low fails} -body {
    measure [replace_line [fake_log 0] frame4_done [format {%-20s=  %e} frame4_done 0.02]]
} -returnCodes error -result {frame 4: done is low}

test stray-frame {results for the frame cut by en fail} -body {
    measure "[fake_log 0]\n[format {%-20s=  %e} frame23_done 1.8]"
} -returnCodes error -match glob -result {frame23_done is in the log*}

test unknown-bit {a dout bit beyond 7 fails} -body {
    measure "[fake_log 0]\n[format {%-20s=  %e} frame3_dout8 1.8]"
} -returnCodes error -match glob -result {unknown result*}

# Rail margin

test rail-low {the low side sets the margin} -body {
    figure [measure [fake_log 0 -top_min 0.3 -top_max 1.2]] rail_margin_mv
} -result 300.0

test rail-high {the high side sets the margin} -body {
    figure [measure [fake_log 0 -top_min 0.412 -top_max 1.45]] rail_margin_mv
} -result 350.0

test rail-below {a top plate below ground gives a negative margin} -body {
    figure [measure [fake_log 0 -top_min -0.0125 -top_max 1.2]] rail_margin_mv
} -result -12.5

test rail-missing {a missing top_max fails} -body {
    measure [drop_line [fake_log 0] top_max]
} -returnCodes error -result {top_max is missing from the log}

# Command line

set run_dir [tcltest::makeDirectory dc_run]
set script [file join $root scripts dc_codes.tcl]

proc run_script {settings} {
    global env script frame_file
    set saved [array get env SIGNOFF_*]
    foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VREF} {
        unset -nocomplain env($name)
    }
    array set env $settings
    try {
        set status 0
        if {[catch {exec [info nameofexecutable] $script $frame_file 2>@1} output options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
            regsub {\n?child process exited abnormally$} $output {} output
        }
    } finally {
        foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VREF} {
            unset -nocomplain env($name)
        }
        array set env $saved
    }
    return [list $status $output]
}

test command-line {the script prints the three figures once each} -body {
    tcltest::makeFile [fake_log 0 -move [dict create [lindex $centre8 2] 1]] run.log $run_dir
    lassign [run_script [list SIGNOFF_DIR $run_dir SIGNOFF_VDD 1.8 SIGNOFF_VREF 0.9]] status output
    set lines [split $output \n]
    list $status [figure $lines max_err_lsb] [figure $lines drop_err_lsb] [figure $lines rail_margin_mv]
} -result {0 1 0 420.0}

test command-line-no-log {a missing run.log fails} -body {
    lassign [run_script [list SIGNOFF_DIR [file join $run_dir none] SIGNOFF_VDD 1.8 SIGNOFF_VREF 0.9]] \
        status output
    list $status [string match "dc_codes: *" $output]
} -result {1 1}

test command-line-no-vdd {a missing supply setting fails} -body {
    tcltest::makeFile [fake_log 0] run.log $run_dir
    lassign [run_script [list SIGNOFF_DIR $run_dir SIGNOFF_VREF 0.9]] status output
    list $status $output
} -result {1 {dc_codes: SIGNOFF_VDD is not set}}

test command-line-bad-log {a broken log fails with a message and no figures} -body {
    tcltest::makeFile [drop_line [fake_log 0] frame0_dout7] run.log $run_dir
    lassign [run_script [list SIGNOFF_DIR $run_dir SIGNOFF_VDD 1.8 SIGNOFF_VREF 0.9]] status output
    list $status $output
} -result {1 {dc_codes: frame0_dout7 is missing from the log}}

set failed [expr {$tcltest::numTests(Failed) > 0}]
tcltest::cleanupTests
file delete -force $scratch
exit $failed
