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

# The configurations and the known-answer runs go on side by side, so that no core idles while one
# of them finishes its last runs.
# Each run writes to its own log, so that none stalls on a full pipe while another is read; the
# pipe carries only the exit code.
proc start {log args} {
    return [list [open [list | sh -c {"$@" > "$0" 2>&1; echo $?} $log {*}$args]] $log]
}

# Output of a started run, and its exit code.
proc finish {run} {
    lassign $run pipe log
    set code [string trim [read $pipe]]
    close $pipe
    if {![string is integer -strict $code]} {
        set code 1
    }
    set stream [open $log]
    set output [read $stream]
    close $stream
    puts $output
    return [list $code $output]
}

set known_answers {}
foreach test {offset agree} {
    dict set known_answers $test [start build/${test}_known_answer.log tclsh tests/${test}_known_answer.tcl]
}
set runs {}
# Side by side on eight cores: torbit has the offset bench's 90 runs, the others a few runs each,
# beside the offset known answer's two and the agree known answer's one, and more runs than cores
# at once cost CPU time in cache and switching.
foreach config $argv {
    set cores [expr {[file tail $config] eq "torbit.toml" ? 4 : 1}]
    dict set runs $config [start build/[file rootname [file tail $config]].log signoff run -j $cores $config]
}

# sign-off, whole, on each configuration
dict for {config run} $runs {
    lassign [finish $run] code output
    set verdict [lindex [split [string trim $output] "\n"] end]
    outcome "signoff run $config: $verdict" [expr {$code == 0 && [regexp {^SIGNOFF (PASS|OPEN)\M} $verdict]}]
}

# known answers of the offset and agree benches, and their failing copies
dict for {test run} $known_answers {
    lassign [finish $run] code output
    outcome "$test bench known answer" [expr {$code == 0}]
}

puts "\nSimulation CPU time by bench:"
lassign [run tclsh scripts/bench_times.tcl] code output
outcome "simulation CPU time read from every run" [expr {$code == 0}]

puts "\nOpen items (signoff/pending):"
set stream [open signoff/pending]
puts -nonewline [read $stream]
close $stream

# CPU time of every finished child of this run (user and system), from the kernel's own count
set stream [open /proc/[pid]/stat]
set stat [read $stream]
close $stream
set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]] " "]
set ticks [exec getconf CLK_TCK]
set child_cpu [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]

puts ""
puts [format "CPU time of the tests and sign-off runs: %.1f min" [expr {$child_cpu / 60.0}]]
if {[info exists env(TORBIT_START)]} {
    puts "wall time since the start of CI: [expr {[clock seconds] - $env(TORBIT_START)}] s"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
