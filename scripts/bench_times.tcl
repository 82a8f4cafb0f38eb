# CPU time of every simulation that the sign-off runs left in build/signoff, summed by bench.
#
# tclsh scripts/bench_times.tcl ?folder?
# A deck's time is the analysis CPU time that ngspice prints, summed over the log because a deck
# that resets its circuit prints it after every analysis (the kit's model parse, about a second
# a run, is not in it). A command bench prints its own CPU time and that of every program it
# waited for as cpu_s. A run whose log has no such line fails the report.

set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff"}]
set runs {}
set totals {}
set unread {}
# A run's folder is CONFIG/spec/BENCH/RUN.
proc add {run seconds} {
    global runs totals unread
    set bench [file tail [file dirname $run]]
    set config [file tail [file dirname [file dirname [file dirname $run]]]]
    if {![string is double -strict $seconds]} {
        lappend unread $run
        return
    }
    dict incr runs "$config $bench"
    if {![dict exists $totals "$config $bench"]} {
        dict set totals "$config $bench" 0.0
    }
    dict set totals "$config $bench" [expr {[dict get $totals "$config $bench"] + $seconds}]
}

# sum of the values of every line that matches a pattern, or "" for none or a bad one
proc summed {log pattern} {
    set seconds ""
    if {![file exists $log]} {
        return ""
    }
    set stream [open $log]
    set text [read $stream]
    close $stream
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> value]} {
            if {![string is double -strict $value]} {
                return ""
            }
            set seconds [expr {($seconds eq "" ? 0 : $seconds) + $value}]
        }
    }
    return $seconds
}

foreach deck [glob -nocomplain -types f $folder/*/spec/*/*/run.sp] {
    set run [file dirname $deck]
    add $run [summed [file join $run run.log] {^Total analysis time \(seconds\) = (\S+)$}]
}
foreach log [glob -nocomplain -types f $folder/*/spec/*/*/command.log] {
    add [file dirname $log] [summed $log {^cpu_s = (\S+)$}]
}
if {[dict size $totals] == 0} {
    puts stderr "no simulation runs under $folder"
    exit 1
}

# busiest first
set all 0.0
puts [format "%-16s %-12s %5s %9s %9s" configuration bench runs "CPU min" "s a run"]
set order {}
dict for {key seconds} $totals {
    lappend order [list $seconds $key]
}
foreach pair [lsort -decreasing -real -index 0 $order] {
    set key [lindex $pair 1]
    lassign $key config bench
    set count [dict get $runs $key]
    set seconds [dict get $totals $key]
    set all [expr {$all + $seconds}]
    puts [format "%-16s %-12s %5d %9.1f %9.0f" $config $bench $count [expr {$seconds / 60.0}] [expr {$seconds / $count}]]
}
puts [format "simulation CPU in all: %.1f min" [expr {$all / 60.0}]]
foreach run $unread {
    puts "no CPU time in the log of $run"
}
exit [expr {[llength $unread] > 0}]
