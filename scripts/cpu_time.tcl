# CPU time of this process and of every child it has waited for, in seconds, from /proc.
proc cpu_seconds {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    set ticks [tcl::mathop::+ {*}[lrange $fields 11 14]]
    return [expr {double($ticks) / [exec getconf CLK_TCK]}]
}
