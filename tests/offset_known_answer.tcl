# Offset bench known answer: 20 mV in series with vin moves the reported offset by +20 mV in
# each mode, sample by sample; with the comparator clock held low the bench must fail.
#
# Each case runs the offset bench through signoff sim, at tt with two mismatch samples, in a
# copy of the project with one patch from tests/cases applied.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join $root build known_answer offset]
set test offset_known_answer
source [file join $root tests copies.tcl]

# Offset figures of every run: {seed {vos3_mv v vos5_mv v vos8_mv v} ...}; the sim's exit code.
proc offsets {folder} {
    set code 0
    if {[catch {exec signoff sim signoff/torbit.toml offset --corner tt --samples 2 -j 2 --out build/signoff/ka \
            << "" 2>@1} output]} {
        set code 1
    }
    puts $output
    set found {}
    foreach log [glob -nocomplain -directory $folder build/signoff/ka/spec/offset/*/run.log] {
        if {![regexp {sample_(\d+)} [file tail [file dirname $log]] -> seed]} continue
        set stream [open $log]
        set text [read $stream]
        close $stream
        set values {}
        foreach name {vos3_mv vos5_mv vos8_mv} {
            if {[regexp -line "^$name = (\\S+)\$" $text -> value] && [string is double -strict $value]} {
                dict set values $name $value
            }
        }
        dict set found $seed $values
    }
    return [list $code $found $output]
}

# nominal and with 20 mV in series
# signoff sim exits 1 when a sample misses the row's limit, so a run counts by its figures.
lassign [in_copy [copy_with plain ""] {offsets [pwd]}] code plain output
lassign [in_copy [copy_with series offset_series_20mv.patch] {offsets [pwd]}] code series output
check [expr {[dict size $plain] == 2 && [dict size $series] == 2}] "two samples printed their offsets in each case"
dict for {seed values} $plain {
    foreach name {vos3_mv vos5_mv vos8_mv} {
        if {![dict exists $values $name] || ![dict exists $series $seed $name]} {
            check 0 "sample $seed printed $name in both cases"
            continue
        }
        set moved [expr {[dict get $series $seed $name] - [dict get $values $name]}]
        check [expr {abs($moved - 20.0) <= 0.5}] "sample $seed: $name moved by [format %.3f $moved] mV (20 +- 0.5)" \
            "sample $seed $name"
    }
}

# comparator clock held low: no decision, so the bench must fail rather than report an edge
lassign [in_copy [copy_with clock_low offset_clock_low.patch] {offsets [pwd]}] code stuck output
check [expr {$code != 0 && [regexp {did not write its latch} $output]}] "offset bench fails with the comparator clock held low"

verdict
