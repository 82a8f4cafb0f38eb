# Torbit test suite: own tests, known-answer runs, then sign-off of every configuration
#
# tclsh tests/run.tcl CONFIG...
# Ends with one line 'N passed, N failed'; exits 1 when anything failed.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0

proc outcome {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
}

# Runs a command, echoing its output; returns {exit_code output}.
proc run {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    puts $output
    return [list $code $output]
}

# unit tests
foreach file [lsort [glob -nocomplain tests/*.test]] {
    lassign [run tclsh $file] code output
    set summary [regexp -line {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+0$} $output]
    outcome [file tail $file] [expr {$code == 0 && $summary}]
}

# generated netlists equal their generator's output
file mkdir build
lassign [run tclsh spice/cdac.tcl build/cdac.check.spice build/cdac_wired.check.spice] code output
foreach name {cdac cdac_wired} {
    set same [expr {$code == 0 && ![catch {exec cmp -s spice/$name.spice build/$name.check.spice}]}]
    outcome "$name.spice is what cdac.tcl writes" $same
}

# The offset known-answer runs go on beside the sign-off runs, which leave cores idle at the end.
set known_answer [open "|tclsh tests/offset_known_answer.tcl 2>@1"]

# sign-off, whole, on each configuration
foreach config $argv {
    lassign [run signoff run $config] code output
    set verdict [lindex [split [string trim $output] "\n"] end]
    outcome "signoff run $config: $verdict" [expr {$code == 0 && [regexp {^SIGNOFF (PASS|OPEN)\M} $verdict]}]
}

# offset bench known answer and its failing copy
puts [read $known_answer]
outcome "offset bench known answer" [expr {![catch {close $known_answer}]}]

puts "\nOpen items (signoff/pending):"
set stream [open signoff/pending]
puts -nonewline [read $stream]
close $stream

puts ""
if {[info exists env(TORBIT_START)]} {
    puts "wall time since the start of CI: [expr {[clock seconds] - $env(TORBIT_START)}] s"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
