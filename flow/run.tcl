# Stock ORFS flow on sar_ctrl and its figures (usage: tclsh flow/run.tcl ?WORKDIR?, from the project root)

set flow_dir [file dirname [file normalize [info script]]]
if {[llength $argv] > 0} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)/orfs]
} else {
    set work [file normalize build/flow]
}
if {![info exists env(FLOW_HOME)]} {
    puts stderr "FLOW_HOME is not set"
    exit 1
}

# A stale run must never lend its reports to this one.
file delete -force $work
file mkdir $work

# flow
set env(TMPDIR) /tmp
set log [file join $work flow.log]
set start [clock milliseconds]
# make runs in the work folder because some steps write into their current folder, which must not be
# under /opt.
if {[catch {
    exec sh -c {cd "$1" && shift && exec make -f "$FLOW_HOME/Makefile" "$@"} sh $work \
        DESIGN_CONFIG=$flow_dir/config.mk WORK_HOME=$work NUM_CORES=2 finish > $log 2>@1
} message]} {
    puts [exec tail -n 40 $log]
    puts stderr "flow failed: $message"
    exit 1
}
puts [format "flow: %.0f s wall" [expr {([clock milliseconds] - $start) / 1000.0}]]

set base sky130hd/sar_ctrl/base

proc slurp {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The last value under a metric name, because some are written once a pass.
proc metric {path name} {
    set values [regexp -all -inline "\"$name\":\\s*(\[^,\\s\}\]+)" [slurp $path]]
    if {[llength $values] == 0} {
        error "$name is missing from $path"
    }
    set value [lindex $values end]
    if {![string is double -strict $value]} {
        error "$name in $path is not a number: $value"
    }
    return $value
}

if {[catch {
    # routing and antenna
    set route_metrics $work/logs/$base/5_2_route.json
    set drc [metric $route_metrics detailedroute__route__drc_errors]
    set antenna [metric $route_metrics detailedroute__antenna__violating__nets]
    set drc_listed [regexp -all -line {^\s*violation type:} [slurp $work/reports/$base/5_route_drc.rpt]]
    if {$drc_listed != $drc} {
        error "5_route_drc.rpt lists $drc_listed violations, the metrics say $drc"
    }

    # slack, worst of both corners, on the extracted final layout
    set final_metrics $work/logs/$base/6_report.json
    set setup [metric $final_metrics finish__timing__setup__ws]
    set hold [metric $final_metrics finish__timing__hold__ws]
    if {abs($setup) >= 1e20 || abs($hold) >= 1e20} {
        error "no path was timed (setup $setup, hold $hold)"
    }

    # The derate is read from the constraints that the final timing ran with, as the flow wrote them.
    set early {}
    set late {}
    foreach line [split [slurp $work/results/$base/6_1_fill.sdc] \n] {
        if {![regexp {^set_timing_derate\s} $line]} {
            continue
        }
        set factor [lindex $line end]
        if {![string is double -strict $factor]} {
            error "unreadable derate: $line"
        }
        if {"-early" in $line} {
            lappend early [expr {(1.0 - $factor) * 100.0}]
        } elseif {"-late" in $line} {
            lappend late [expr {($factor - 1.0) * 100.0}]
        } else {
            error "derate neither early nor late: $line"
        }
    }
    if {[llength $early] == 0 || [llength $late] == 0} {
        error "6_1_fill.sdc lacks an early or a late derate"
    }
    set derate [tcl::mathfunc::min {*}$early {*}$late]
} message]} {
    puts stderr "flow figures: $message"
    exit 1
}

# signoff names each figure after the bench, so these lines are read as flow.violations and so on.
puts "violations = [expr {int($drc + $antenna)}]"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "derate_pct = [format %.4g $derate]"

# CPU time of this run and of every program that it waited for
source [file join [file dirname $flow_dir] scripts cpu_time.tcl]
puts [format "cpu_s = %.1f" [cpu_seconds]]
