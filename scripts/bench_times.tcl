# CPU time of every simulation that the sign-off runs left in build/signoff, summed by bench.
#
# tclsh scripts/bench_times.tcl ?folder?
# A run's time is the analysis CPU time that ngspice prints, summed over the log because a deck
# that resets its circuit prints it after every analysis (the kit's model parse, about a second
# a run, is not in it). A run whose log has no such line fails the report.

set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff"}]
set runs {}
set totals {}
set unread {}
foreach deck [glob -nocomplain -types f $folder/*/spec/*/*/run.sp] {
    set run [file dirname $deck]
    set bench [file tail [file dirname $run]]
    set config [file tail [file dirname [file dirname [file dirname $run]]]]
    set seconds ""
    set log [file join $run run.log]
    if {[file exists $log]} {
        set stream [open $log]
        foreach line [split [read $stream] \n] {
            if {[regexp {^Total analysis time \(seconds\) = (\S+)$} $line -> value]} {
                if {![string is double -strict $value]} {
                    set seconds ""
                    break
                }
                set seconds [expr {($seconds eq "" ? 0 : $seconds) + $value}]
            }
        }
        close $stream
    }
    if {![string is double -strict $seconds]} {
        lappend unread $run
        continue
    }
    dict incr runs "$config $bench"
    if {![dict exists $totals "$config $bench"]} {
        dict set totals "$config $bench" 0.0
    }
    dict set totals "$config $bench" [expr {[dict get $totals "$config $bench"] + $seconds}]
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
