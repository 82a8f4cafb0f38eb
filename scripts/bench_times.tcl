# Run time of every simulation that the sign-off runs left in build/signoff, summed by bench.
#
# tclsh scripts/bench_times.tcl ?folder?
# A run's time is from its deck being written to its log's last line. Each ngspice run has one
# thread, so while no more runs go at once than there are cores, this is its CPU time.

set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff"}]
set runs {}
set totals {}
foreach deck [glob -nocomplain -types f $folder/*/spec/*/*/run.sp] {
    set log [file join [file dirname $deck] run.log]
    if {![file exists $log]} continue
    set run [file dirname $deck]
    set bench [file tail [file dirname $run]]
    set config [file tail [file dirname [file dirname [file dirname $run]]]]
    set seconds [expr {[file mtime $log] - [file mtime $deck]}]
    dict incr runs "$config $bench"
    dict incr totals "$config $bench" $seconds
}
if {[dict size $totals] == 0} {
    puts stderr "no simulation runs under $folder"
    exit 1
}
set all 0
puts [format "%-16s %-12s %5s %9s %9s" configuration bench runs "CPU min" "s a run"]
foreach key [lsort [dict keys $totals]] {
    lassign $key config bench
    set count [dict get $runs $key]
    set seconds [dict get $totals $key]
    set all [expr {$all + $seconds}]
    puts [format "%-16s %-12s %5d %9.1f %9.0f" $config $bench $count [expr {$seconds / 60.0}] [expr {double($seconds) / $count}]]
}
puts [format "simulation CPU in all: %.1f min" [expr {$all / 60.0}]]
