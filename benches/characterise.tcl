# Array and comparator characterised through the kit at the run's corner and sample, and the
# model built and run on what they gave. Sourced by a bench after it sets bench_name and root;
# leaves the parameter file in $parameters, the model in $program and the measured values in the
# caller's variables.

proc fail {message} {
    puts stderr "$::bench_name: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)]} {
        fail "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

set header  [setting HEADER]
set netlist [setting NETLIST]
set folder  [setting DIR]
set seed    [setting SEED]
set temp    [setting TEMP]
set vcm     [setting VCM]
set vref    [setting VREF]
set vdd     [setting VDD]
set nominal [expr {$seed eq ""}]
if {![file isdirectory $folder]} {
    fail "SIGNOFF_DIR '$folder' is not a folder"
}

# ngspice

# Lines that make a log worthless. A failed measure is among them, because none may fail here.
set spice_errors {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such command|Undefined parameter|Unable to open|failed!|model_failure}

# Runs a deck and returns its log, which must hold no error line.
proc run_spice {deck log} {
    global spice_errors
    # in the deck's folder, where d_cosim finds the logic's build
    set here [pwd]
    cd [file dirname $deck]
    set stopped [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp $spice_errors $line]} {
            fail "[string trim $line] in $log"
        }
    }
    if {$stopped} {
        fail "ngspice stopped on $deck ($message); see $log"
    }
    return $text
}

proc simulate {name title body params} {
    global folder header netlist
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel "* $title"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    foreach line $params {
        puts $channel $line
    }
    puts $channel ".include \"$body\""
    puts $channel ".end"
    close $channel

    set text [run_spice $deck $log]
    set values [dict create]
    foreach {-> key value} [regexp -all -inline -line {^model_value (\w+) (\S+)$} $text] {
        if {![string is double -strict $value]} {
            fail "$key is '$value' in $log"
        }
        dict set values $key $value
    }
    return $values
}

proc need {values args} {
    foreach key $args {
        if {![dict exists $values $key]} {
            fail "no $key from the characterisation"
        }
    }
}

# Array: branch capacitances, the top's parasitic, the loop and the leakage

set array [simulate array "Torbit model bench: array" [file join $root benches model_array.sp] {}]
need $array cap_0 cap_1 cap_2 cap_3 cap_4 cap_5 cap_6 cap_7 cap_8 total_8 total_7 total_6 total_5 \
    leak_0 leak_1 leak_2 loop_r loop_c
dict with array {}

set branches [expr {$cap_0 + $cap_1 + $cap_2 + $cap_3 + $cap_4 + $cap_5 + $cap_6 + $cap_7 + $cap_8}]
set parasitic [expr {$total_8 - $branches}]
set cut_7 [expr {$total_7 - $total_8 + $cap_7}]
set cut_6 [expr {$total_6 - $total_8 + $cap_7 + $cap_6 - $cut_7}]
set cut_5 [expr {$total_5 - $total_8 + $cap_7 + $cap_6 + $cap_5 - $cut_7 - $cut_6}]
set loop_tau [expr {$loop_r * $loop_c}]

# leakage at vcm and its slope, from the runs 0.2 V either side
set leak_current $leak_1
set leak_conductance [expr {($leak_2 - $leak_0) / 0.4}]

foreach value [list $cap_0 $cap_1 $cap_2 $cap_3 $cap_4 $cap_5 $cap_6 $cap_7 $cap_8 $parasitic $loop_tau] {
    if {$value <= 0} {
        fail "a capacitance or the loop's time constant is not positive ($value)"
    }
}

# Comparator: trip with a held input loaded as the 8-bit top, noise on the nominal run

set comparator [simulate comparator "Torbit model bench: comparator" \
    [file join $root benches model_comparator.sp] \
    [list ".param c_top=$total_8" ".csparam nominal=$nominal"]]
need $comparator trip decide
if {$nominal} {
    need $comparator noise integration tail_current
    set noise [dict get $comparator noise]
} else {
    set noise 0.0
}
set trip [dict get $comparator trip]

# Parameters

set parameters [file join $folder torbit_params.txt]
set channel [open $parameters w]
foreach {name value} [list \
    cap_0 $cap_0 cap_1 $cap_1 cap_2 $cap_2 cap_3 $cap_3 cap_4 $cap_4 cap_5 $cap_5 cap_6 $cap_6 \
    cap_7 $cap_7 cap_termination $cap_8 cap_cut_5 $cut_5 cap_cut_6 $cut_6 cap_cut_7 $cut_7 \
    cap_parasitic $parasitic loop_tau $loop_tau leak_current $leak_current \
    leak_conductance $leak_conductance offset [expr {-$trip}] noise $noise \
    decide_delay [expr {[dict get $comparator decide] * 1e9}] temperature $temp] {
    puts $channel "$name $value"
}
close $channel

# Model

set program [file join $folder model.vvp]
if {[catch {exec iverilog -g2012 -o $program \
        [file join $root rtl sar_ctrl.sv] [file join $root model torbit_core.sv] \
        [file join $root model torbit.sv] [file join $root benches model_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}

# Runs the model's testbench on one kind of input and returns the record it wrote.
proc convert {kind args} {
    global folder program parameters vref vcm vdd
    set record [file join $folder $kind.txt]
    set log [file join $folder $kind.log]
    if {[catch {exec vvp -n $program +torbit_params=$parameters +kind=$kind +record=$record \
            +vref=$vref +vcm=$vcm +supply=$vdd {*}$args > $log 2>@1} message]} {
        fail "vvp stopped on the $kind ($message); see $log"
    }
    return $record
}
