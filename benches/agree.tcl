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

# Transistors

set stimulus [file join $folder agree_stimulus.spice]
set channel [open $stimulus w]
puts $channel [stimulus::write $frames]
close $channel

# The converter's deck names the logic's build from the project root.
set channel [open [file join $root spice torbit.spice]]
set converter [string map [list {$ROOT} $root] [read $channel]]
close $channel
set converter_copy [file join $folder torbit.spice]
set channel [open $converter_copy w]
puts -nonewline $channel $converter
close $channel

set deck [file join $folder transistors.sp]
set channel [open $deck w]
puts $channel "* Torbit agree bench: the dc bench's code centres through the transistors"
foreach path [list $header $netlist [file join $root spice core.spice] $converter_copy $stimulus \
        [file join $root benches torbit_harness.spice]] {
    puts $channel ".include \"$path\""
}
puts $channel "* as in the dc bench, whose comparator decisions need this tolerance"
puts $channel ".option reltol=2e-4 klu"
puts $channel ".tran 100n {stimulus_end}"
puts $channel ".control"
puts $channel "run"
puts $channel "rusage time"
puts $channel "quit"
puts $channel ".endc"
puts $channel ".end"
close $channel

set text [run_spice $deck [file join $folder transistors.log]]
if {[catch {dc::frame_codes $frames [dc::read_results $text] $vdd $vref} rows]} {
    fail "transistor codes: $rows"
}

# Model

set inputs [file join $folder agree_inputs.txt]
set channel [open $inputs w]
foreach row $rows {
    puts $channel [format "%d %.9f" [dict get $row bits] [dict get $row vin]]
}
close $channel

set record [convert list +inputs=$inputs +torbit_quiet]
set channel [open $record]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
if {[lindex $lines 0] ne "# torbit record list bits 8 count [llength $rows]"
        || [llength $lines] != [llength $rows] + 1} {
    fail "the model's record $record does not hold [llength $rows] codes"
}

# Codes side by side

set worst 0
foreach row $rows word [lrange $lines 1 end] {
    if {![string is integer -strict $word] || $word < 0 || $word > 255} {
        fail "the model gave '$word'"
    }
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
puts "max_code_diff_lsb = $worst"

# CPU time of this run and of every program that it waited for
source [file join $root scripts cpu_time.tcl]
puts [format "cpu_s = %.1f" [cpu_seconds]]
