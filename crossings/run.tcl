# Runs each block's shortest bench once at every crossing corner and writes a table of the figures.
#
# tclsh crossings/run.tcl ?jobs?

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config crossings/crossings.toml
set corners {ss_0c_1v7 ff_70c_1v7 ss_passives_low ff_passives_high}
set benches {comparator driver droop dc}
set jobs [expr {$argc > 0 ? [lindex $argv 0] : 4}]
set out build/crossings
file delete -force $out
file mkdir $out

# queue of runs, started up to $jobs at a time
set queue {}
foreach bench $benches {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}

set running 0
set results {}

proc start {bench corner} {
    global config out running
    set log [file join $out $bench.$corner.log]
    set command [list signoff sim $config $bench --corner $corner --out $out/$bench.$corner]
    set pipe [open [list | sh -c {"$@" > "$0" 2>&1; echo $?} $log {*}$command]]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list finish $pipe $bench $corner $log]
    incr running
}

proc finish {pipe bench corner log} {
    global running results done
    append ::codes($pipe) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    close $pipe
    set code [string trim $::codes($pipe)]
    unset ::codes($pipe)
    set status ok
    if {$code ne "0"} {
        set status "exit $code"
    }
    set stream [open $log]
    set text [read $stream]
    close $stream
    # the line 'BENCH CORNER: name=value, ...' holds the figures
    set figures ""
    regexp -line "^$bench $corner: (.*)\$" $text -> figures
    if {$figures eq ""} {
        set status "no figures"
    }
    # and each row's verdict
    foreach {line verdict} [regexp -all -inline -line {^row (.*)$} $text] {
        append figures "\n    row $verdict"
    }
    lappend results [list $bench $corner $status $figures]
    incr running -1
    set done 1
}

while {[llength $queue] > 0 || $running > 0} {
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue next]
        start {*}$next
    }
    vwait done
}

set table [open [file join $out results.txt] w]
foreach row [lsort -index 1 [lsort -index 0 $results]] {
    lassign $row bench corner status figures
    puts $table "$bench | $corner | $status | $figures"
    puts "$bench | $corner | $status | $figures"
}
close $table
