# Code errors and top-plate rail margin of the dc bench (usage: tclsh scripts/dc_codes.tcl FRAMEFILE)

source [file join [file dirname [file normalize [info script]]] stimulus.tcl]

namespace eval dc {
    proc number {text what} {
        if {![stimulus::is_number $text]} {
            error "$what: '$text' is not a number"
        }
        return [expr {double($text)}]
    }

    # Measure results from an ngspice log, as a dict of name and value. Only the names this script
    # reads are taken, and every one of them must be a clean number seen exactly once.
    proc read_results {text} {
        set results [dict create]
        foreach line [split [string map {\r \n} $text] \n] {
            if {![regexp {^\s*(frame[0-9]+_[a-z0-9]*|top_min|top_max)\s*=(.*)$} $line -> name rest]} {
                continue
            }
            if {![regexp {^frame[0-9]+_(done|dout[0-7])$|^top_m(in|ax)$} $name]} {
                error "unknown result '$name' in the log"
            }
            if {![regexp {^\s*(\S+)(\s+at=\s*\S+)?\s*$} $rest -> value]} {
                error "garbled result line: $line"
            }
            if {[dict exists $results $name]} {
                error "$name appears twice in the log"
            }
            dict set results $name [number $value $name]
        }
        return $results
    }

    proc result {results name} {
        if {![dict exists $results $name]} {
            error "$name is missing from the log"
        }
        return [dict get $results $name]
    }

    proc ideal_code {vin bits vref} {
        set code [expr {int(floor($vin * (1 << $bits) / $vref))}]
        return [expr {max(0, min($code, (1 << $bits) - 1))}]
    }

    # One row a frame: index, bits, kind and sampled vin, and for a frame that ends with done its
    # code, the ideal code and the difference.
    proc frame_codes {frames results vdd vref} {
        set threshold [expr {$vdd / 2.0}]
        set done_frames [stimulus::done_frames $frames]

        # no stray frames
        dict for {name value} $results {
            if {[regexp {^frame([0-9]+)_} $name -> index] && [scan $index %d] ni $done_frames} {
                error "$name is in the log, but frame [scan $index %d] has no done"
            }
        }

        set rows {}
        for {set index 0} {$index < [llength $frames]} {incr index} {
            set frame [lindex $frames $index]
            set bits [stimulus::bits $frame]
            set vin [stimulus::sampled_vin $frame $vref]
            set row [dict create index $index bits $bits kind [stimulus::kind $frame] vin $vin]
            if {$index in $done_frames} {
                if {[result $results frame${index}_done] <= $threshold} {
                    error "frame $index: done is low"
                }
                set word 0
                for {set bit 7} {$bit >= 0} {incr bit -1} {
                    if {[result $results frame${index}_dout$bit] > $threshold} {
                        set word [expr {$word | (1 << $bit)}]
                    }
                }
                set low_bits [expr {$word & ((1 << (8 - $bits)) - 1)}]
                if {$low_bits != 0} {
                    error "frame $index: dout [format %08b $word] has bits set below the $bits-bit code"
                }
                set code [expr {$word >> (8 - $bits)}]
                set ideal [ideal_code $vin $bits $vref]
                dict set row code $code
                dict set row ideal $ideal
                dict set row error [expr {$code - $ideal}]
            }
            lappend rows $row
        }
        return $rows
    }

    # Returns the output lines: one a frame, then the three figures.
    proc evaluate {frames text vdd vref} {
        set results [read_results $text]
        set rows [frame_codes $frames $results $vdd $vref]

        # Offset removal: each mode's lowest input of the same kind sets the reference.
        set reference [dict create]
        foreach row $rows {
            if {![dict exists $row error]} continue
            set key [list [dict get $row bits] [dict get $row kind]]
            if {![dict exists $reference $key]
                    || [dict get $row vin] < [dict get [dict get $reference $key] vin]} {
                dict set reference $key $row
            }
        }

        set worst [dict create centre {} drop {}]
        set lines {}
        foreach row $rows {
            set line [format "frame %d bits %d kind %s vin %.6f" [dict get $row index] \
                    [dict get $row bits] [dict get $row kind] [dict get $row vin]]
            if {![dict exists $row error]} {
                lappend lines "$line no done"
                continue
            }
            append line [format " code %d ideal %d error %d" \
                    [dict get $row code] [dict get $row ideal] [dict get $row error]]
            set kind [dict get $row kind]
            if {[dict exists $worst $kind]} {
                set key [list [dict get $row bits] $kind]
                set left [expr {[dict get $row error] - [dict get [dict get $reference $key] error]}]
                append line " after offset removal $left"
                set previous [dict get $worst $kind]
                if {$previous eq "" || abs($left) > $previous} {
                    dict set worst $kind [expr {abs($left)}]
                }
            }
            lappend lines $line
        }
        foreach kind {centre drop} {
            if {[dict get $worst $kind] eq ""} {
                error "no $kind frame ends with done"
            }
        }

        # rail margin
        set top_min [result $results top_min]
        set top_max [result $results top_max]
        set margin [expr {1000.0 * min($top_min, $vdd - $top_max)}]

        lappend lines "max_err_lsb = [dict get $worst centre]"
        lappend lines "drop_err_lsb = [dict get $worst drop]"
        lappend lines [format "rail_margin_mv = %.1f" $margin]
        return $lines
    }

    proc setting {name} {
        global env
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
        return $env($name)
    }

    proc main {argv} {
        if {[llength $argv] != 1} {
            error "usage: tclsh scripts/dc_codes.tcl FRAMEFILE"
        }
        set frames [stimulus::read_frames [lindex $argv 0]]
        set vdd [number [setting SIGNOFF_VDD] SIGNOFF_VDD]
        set vref [number [setting SIGNOFF_VREF] SIGNOFF_VREF]
        if {$vdd <= 0 || $vref <= 0} {
            error "SIGNOFF_VDD and SIGNOFF_VREF must be positive"
        }
        set channel [open [file join [setting SIGNOFF_DIR] run.log]]
        set text [read $channel]
        close $channel
        return [evaluate $frames $text $vdd $vref]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        puts [join [dc::main $argv] \n]
    } on error message {
        puts stderr "dc_codes: $message"
        exit 1
    }
}
