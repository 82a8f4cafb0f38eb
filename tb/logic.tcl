# Logic bench: the self-checking bench of the chip-level model and the reset test of sar_ctrl,
# both in Icarus. Prints failures, checks, first_frame_failures (the first two frames after en
# rises two clk_bit rises before clk_samp), unknown_outputs (en low at power-up) and
# unknown_outputs_en_high; exits 1 if either bench can't run.
#
# tclsh tb/logic.tcl ?folder?     (default: $SIGNOFF_DIR, else build/logic)

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        fail "[lindex $args 0] failed:\n$output"
    }
    return $output
}

# the bench's report, without its figure lines, which are printed once at the end
proc report {output} {
    foreach line [split $output \n] {
        if {![regexp {^\w+ = } $line]} {
            puts $line
        }
    }
}

# the one line NAME = N that a bench must print
proc figure {output name} {
    set found [regexp -all -inline -line "^$name = (\\d+)\$" $output]
    if {[llength $found] != 2} {
        fail "expected one '$name = N' line, got:\n$output"
    }
    return [lindex $found 1]
}

if {$argc > 0} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

# An ideal core: binary weights on 20 fF units, no parasitic, offset, noise or leakage. The core
# reads decide_delay in ns and temperature in C.
set unit 20e-15
set parameters {}
for {set k 0} {$k < 8} {incr k} {
    lappend parameters cap_$k [expr {$unit * (1 << $k)}]
}
lappend parameters cap_termination $unit cap_cut_5 0 cap_cut_6 0 cap_cut_7 0 cap_parasitic 0 \
    loop_tau 1e-8 leak_current 0 leak_conductance 0 offset 0 noise 0 decide_delay 50 \
    temperature 27
set ideal [file join $folder ideal_core.txt]
set stream [open $ideal w]
foreach {name value} $parameters {
    puts $stream "$name $value"
}
close $stream

# self-checking bench
set bench [file join $folder torbit_tb.vvp]
run iverilog -g2012 -o $bench [file join $root tb torbit_tb.sv] [file join $root model torbit.sv] \
    [file join $root model torbit_core.sv] [file join $root rtl sar_ctrl.sv]
set output [run vvp -n $bench +torbit_params=$ideal]
report $output
set failures [figure $output failures]
set checks [figure $output checks]
if {$checks == 0} {
    fail "the bench made no check"
}
set first_frame_failures [figure $output first_frame_failures]
if {[figure $output first_frame_checks] == 0} {
    fail "the bench made no check on a first frame after a late enable"
}

# reset test
set reset [file join $folder sar_ctrl_reset.vvp]
run iverilog -g2012 -o $reset [file join $root tb sar_ctrl_reset.sv] [file join $root rtl sar_ctrl.sv]
set output [run vvp -n $reset]
report $output
set unknown [figure $output unknown_outputs]
set unknown_high [figure $output unknown_outputs_en_high]

# Known misses: tests/misses lines 'logic: ID  reason' report and do not fail. An unlisted miss
# counts as a failure of the bench.
set listed {}
set stream [open [file join $root tests misses]]
foreach line [split [read $stream] \n] {
    if {[regexp {^logic: (.+?)\s{2,}\S} $line -> id]} {
        lappend listed $id
    }
}
close $stream

if {$unknown_high > 0} {
    set message "en_high_at_power_up: $unknown_high outputs unknown with en high from power-up"
    if {"en_high_at_power_up" in $listed} {
        puts "listed miss: $message"
    } else {
        puts "FAILED: $message"
        incr failures
    }
}

puts "failures = $failures"
puts "checks = $checks"
puts "first_frame_failures = $first_frame_failures"
puts "unknown_outputs = $unknown"
puts "unknown_outputs_en_high = $unknown_high"

# CPU time of this run and of every program that it waited for
source [file join $root scripts cpu_time.tcl]
puts [format "cpu_s = %.1f" [cpu_seconds]]
