# Agree bench known answer: a model whose comparator offset is 1 mV off must give other codes than
# the transistors on the transition inputs.
#
# The case runs the agree bench through signoff sim at tt, in a copy of the project with the patch
# from tests/cases applied.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join $root build known_answer agree]
set test agree_known_answer
source [file join $root tests copies.tcl]

# signoff sim exits 1 when the row is missed, which is the point here, so the run counts by its log.
set folder [copy_with offset_1mv agree_offset_1mv.patch]
in_copy $folder {
    catch {exec signoff sim signoff/torbit.toml agree --corner tt --out build/signoff/ka << "" 2>@1} output
}
puts $output
set log [file join $folder build signoff ka spec agree tt command.log]
set text ""
if {[file exists $log]} {
    set stream [open $log]
    set text [read $stream]
    close $stream
}
set centres [regexp -line {^max_code_diff_lsb = (\d+)$} $text -> centre_diff]
set found [regexp -line {^transition_diff_lsb = (\d+)$} $text -> transition_diff]
check [expr {$centres && $found}] "the bench printed both figures with the model's offset moved by 1 mV"
if {$found} {
    check [expr {$transition_diff > 0}] "transition inputs differ by $transition_diff LSB with the model's offset moved by 1 mV" \
        "transition offset 1mv"
}
verdict
