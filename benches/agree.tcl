# Agree bench: the dc bench's code-centre inputs through the transistors and through the model
# characterised at the same corner, and the largest code difference in each mode's LSB

set root [file normalize [file join [file dirname [info script]] ..]]

set bench_name "agree bench"
source [file join $root benches characterise.tcl]
source [file join $root scripts dc_codes.tcl]

# Inputs: the centre frames of the dc bench, in its order

set frames {}
foreach frame [stimulus::read_frames [file join $root benches dc_frames.tcl]] {
    if {[stimulus::kind $frame] eq "centre"} {
        lappend frames [lrange $frame 0 2]
    }
}
if {[llength $frames] == 0} {
    fail "the dc table has no centre frame"
}

# The logic's build reaches d_cosim as a copy in the run folder, because ngspice lowers the case of
# the path in sim_args, and a checkout path with capitals then names no file.
set channel [open [file join $root spice torbit.spice]]
set converter [read $channel]
close $channel
set build_name {$ROOT/build/sar_ctrl.vvp}
if {[string first $build_name $converter] < 0} {
    fail "spice/torbit.spice does not name $build_name"
}
file copy -force [file join $root build sar_ctrl.vvp] [file join $folder sar_ctrl.vvp]
set converter_copy [file join $folder torbit.spice]
set channel [open $converter_copy w]
puts -nonewline $channel [string map [list $build_name ./sar_ctrl.vvp] $converter]
close $channel

# Converts frames through the transistors and returns their rows.
proc transistor_codes {name frames reltol why} {
    global folder header netlist root converter_copy vdd vref
    set stimulus [file join $folder ${name}_stimulus.spice]
    set channel [open $stimulus w]
    puts $channel [stimulus::write $frames]
    close $channel

    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* Torbit agree bench: $name through the transistors"
    foreach path [list $header $netlist [file join $root spice core.spice] $converter_copy $stimulus \
            [file join $root benches torbit_harness.spice]] {
        puts $channel ".include \"$path\""
    }
    puts $channel "* $why"
    puts $channel ".option reltol=$reltol klu"
    puts $channel ".tran 100n {stimulus_end}"
    puts $channel ".control"
    puts $channel "run"
    puts $channel "rusage time"
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    set text [run_spice $deck [file join $folder $name.log]]
    if {[catch {dc::frame_codes $frames [dc::read_results $text] $vdd $vref} rows]} {
        fail "transistor codes of the $name: $rows"
    }
    return $rows
}

# Runs the model on {bits vin} pairs and returns its words, one an input.
proc model_words {name inputs} {
    global folder
    set path [file join $folder ${name}_inputs.txt]
    set channel [open $path w]
    foreach input $inputs {
        puts $channel [format "%d %.9f" {*}$input]
    }
    close $channel

    set record [convert list +inputs=$path +torbit_quiet]
    set channel [open $record]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "# torbit record list bits 8 count [llength $inputs]"
            || [llength $lines] != [llength $inputs] + 1} {
        fail "the model's record $record does not hold [llength $inputs] codes"
    }
    set words [lrange $lines 1 end]
    foreach word $words {
        if {![string is integer -strict $word] || $word < 0 || $word > 255} {
            fail "the model gave '$word'"
        }
    }
    return $words
}

# Largest code difference of the rows against the model's words, in each row's LSB.
proc compare {rows words} {
    set worst 0
    foreach row $rows word $words {
        set bits [dict get $row bits]
        set model [expr {$word >> (8 - $bits)}]
        if {($model << (8 - $bits)) != $word} {
            fail "the model's word $word has bits set below its $bits-bit code"
        }
        set difference [expr {abs([dict get $row code] - $model)}]
        set worst [expr {max($worst, $difference)}]
        puts [format "frame %d bits %d vin %.6f transistors %d model %d" [dict get $row index] $bits \
            [dict get $row vin] [dict get $row code] $model]
    }
    return $worst
}

# Code centres

set rows [transistor_codes centres $frames 2e-4 \
    "as in the dc bench, whose comparator decisions need this tolerance"]
set inputs {}
foreach row $rows {
    lappend inputs [list [dict get $row bits] [dict get $row vin]]
}
puts "max_code_diff_lsb = [compare $rows [model_words centres $inputs]]"

# Transitions
#
# Each major transition is found on the model, on a grid of 1/40 LSB around the ideal one moved by
# the model's offset, and the transistors convert a quarter LSB either side of it. A model whose
# offset or weights are off by a third of an LSB then gives another code on one side.

set lsb [expr {$vref / 256.0}]
set offset_vin [expr {$trip * $total_8 / $branches}]
set grid_steps 40
set transitions {4 64 128 192 252}
set grid {}
foreach code $transitions {
    set moved [expr {$code * $lsb - $offset_vin}]
    for {set step -$grid_steps} {$step <= $grid_steps} {incr step} {
        lappend grid [list 8 [expr {$moved + $step * $lsb / $grid_steps}]]
    }
}
set words [model_words grid $grid]

set pairs {}
foreach code $transitions {
    set found {}
    set below 1
    for {set step -$grid_steps} {$step <= $grid_steps} {incr step} {
        set word [lindex $words 0]
        set words [lrange $words 1 end]
        set vin [lindex $grid 0 1]
        set grid [lrange $grid 1 end]
        if {$below && $word >= $code} {
            if {$step == -$grid_steps} {
                fail "the model is at code $word already at the grid's low end below code $code"
            }
            set found [expr {$vin - 0.5 * $lsb / $grid_steps}]
            set below 0
        } elseif {!$below && $word < $code} {
            fail "the model's codes fall again after reaching code $code"
        }
    }
    if {$found eq ""} {
        fail "the model does not reach code $code within 1 LSB of [format %.6f [expr {$code * $lsb - $offset_vin}]] V"
    }
    puts [format "transition %d: model at %.6f V, %.3f LSB from the ideal moved by its offset" \
        $code $found [expr {($found - ($code * $lsb - $offset_vin)) / $lsb}]]
    foreach side {-0.25 0.25} {
        lappend pairs [list 8 [list volts [format %.9f [expr {$found + $side * $lsb}]]] transition]
    }
}

set rows [transistor_codes transitions $pairs 3e-5 \
    "a quarter LSB is 0.88 mV, and the solver's error at 2e-4 is about 0.28 mV"]
set inputs {}
foreach row $rows {
    lappend inputs [list 8 [dict get $row vin]]
}
puts "transition_diff_lsb = [compare $rows [model_words transitions $inputs]]"

# CPU time of this run and of every program that it waited for
source [file join $root scripts cpu_time.tcl]
puts [format "cpu_s = %.1f" [cpu_seconds]]
