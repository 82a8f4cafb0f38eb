# Model bench: array and comparator characterised through the kit, then the model's ramp and sine

set root [file normalize [file join [file dirname [info script]] ..]]

set bench_name "model bench"
source [file join $root benches characterise.tcl]

# Model runs

proc measure {kind record} {
    global root
    if {[catch {exec tclsh [file join $root scripts measure.tcl] $kind $record 2>@1} output]} {
        fail "measure.tcl $kind: $output"
    }
    return $output
}

# The ramp is noise-free. The sine takes comparator and kT/C noise, so it runs where .noise did,
# on the run without mismatch. That run has no SIGNOFF_SEED, so its noise takes seed 1 as its
# header does.
set ramp [convert ramp +torbit_quiet]
set figures [list [measure ramp $ramp]]
if {$nominal} {
    set sine [convert sine +torbit_seed=1]
    lappend figures [measure sine $sine]
}

# Figures

# Offset referred to vin, positive for a positive source in series with vin
set attenuation [expr {$branches / $total_8}]
puts [join $figures \n]
puts [format "offset_mv = %.3f" [expr {1e3 * $trip / $attenuation}]]
puts [format "attenuation = %.4f" $attenuation]
puts [format "top_pf = %.4f" [expr {$total_8 * 1e12}]]
puts [format "loop_tau_ns = %.1f" [expr {$loop_tau * 1e9}]]
puts [format "leak_pa = %.3g" [expr {$leak_current * 1e12}]]
puts [format "decide_ns = %.1f" [expr {[dict get $comparator decide] * 1e9}]]
if {$nominal} {
    puts [format "noise_estimate_uv = %.1f" [expr {1e6 * $noise / $attenuation}]]
    puts [format "integration_ns = %.1f" [expr {[dict get $comparator integration] * 1e9}]]
}

# CPU time of this run and of every program that it waited for
source [file join $root scripts cpu_time.tcl]
puts [format "cpu_s = %.1f" [cpu_seconds]]
