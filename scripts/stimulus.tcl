# Bench sources for torbit from a frame table (usage: tclsh scripts/stimulus.tcl FRAMEFILE)

namespace eval stimulus {
    # frame timing, in us
    variable first_k0     10.0
    variable frame_period 10.0
    variable en_release   3.2
    variable input_lead   5.0
    variable sample_after 0.5
    variable end_after    10.0
    variable end_after_en 3.0

    # edge time, in ns
    variable edge 5

    # Tables are plain Tcl, so we evaluate them in a safe interpreter.
    proc read_frames {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel

        set table [interp create -safe]
        try {
            $table eval $text
            if {![$table eval {info exists frames}]} {
                error "$path sets no frames"
            }
            set frames [$table eval {set frames}]
        } finally {
            interp delete $table
        }

        if {[llength $frames] == 0} {
            error "$path has no frames"
        }
        set index 0
        foreach frame $frames {
            check_frame $index $frame
            incr index
        }
        return $frames
    }

    proc is_number {text} {
        regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
    }

    proc check_frame {index frame} {
        set where "frame $index ($frame)"
        if {[llength $frame] < 3} {
            error "$where: expected bits, input and kind"
        }
        lassign $frame bits input kind
        if {![string is integer -strict $bits] || $bits < 3 || $bits > 8} {
            error "$where: bits must be 3 to 8"
        }
        if {[llength $input] != 2} {
            error "$where: bad input"
        }
        lassign $input form value
        switch -- $form {
            code {
                if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $bits)} {
                    error "$where: code out of range"
                }
            }
            volts {
                if {![is_number $value]} {
                    error "$where: bad input level"
                }
            }
            default {
                error "$where: input must be code or volts"
            }
        }
        if {![regexp {^[a-z]+$} $kind]} {
            error "$where: bad kind"
        }

        variable input_lead
        foreach event [lrange $frame 3 end] {
            switch -- [lindex $event 0] {
                step {
                    if {[llength $event] != 3 || ![is_number [lindex $event 1]]
                            || ![is_number [lindex $event 2]]} {
                        error "$where: bad step event"
                    }
                    # A later step would overlap the next frame's input.
                    set time [lindex $event 1]
                    if {$time < 0 || $time >= $input_lead} {
                        error "$where: step time must be within 0 to $input_lead us"
                    }
                }
                en_low {
                    if {[llength $event] != 2 || ![is_number [lindex $event 1]]
                            || [lindex $event 1] < 0} {
                        error "$where: bad en_low event"
                    }
                }
                default {
                    error "$where: unknown event [lindex $event 0]"
                }
            }
        }
    }

    proc bits {frame} {
        return [lindex $frame 0]
    }

    proc kind {frame} {
        return [lindex $frame 2]
    }

    proc events {frame name} {
        set found {}
        foreach event [lrange $frame 3 end] {
            if {[lindex $event 0] eq $name} {
                lappend found [lrange $event 1 end]
            }
        }
        return $found
    }

    # a frame's k0: its clk_bit rise while clk_samp is high, 0.5 us before the sampling instant
    proc k0 {index} {
        variable first_k0
        variable frame_period
        return [expr {$first_k0 + $frame_period * $index}]
    }

    # when done is read, N + 1.5 us after k0
    proc measure_time {frames index} {
        return [expr {[k0 $index] + [bits [lindex $frames $index]] + 1.5}]
    }

    # en falls for good at the first en_low event
    proc en_drop {frames} {
        set index 0
        foreach frame $frames {
            foreach event [events $frame en_low] {
                return [expr {[k0 $index] + [lindex $event 0]}]
            }
            incr index
        }
        return {}
    }

    proc end_time {frames} {
        variable end_after
        variable end_after_en
        set end [expr {[k0 [expr {[llength $frames] - 1}]] + $end_after}]
        set drop [en_drop $frames]
        if {$drop ne "" && $drop + $end_after_en < $end} {
            set end [expr {$drop + $end_after_en}]
        }
        return $end
    }

    # frames that end with done: read before en falls and before the run ends
    proc done_frames {frames} {
        set drop [en_drop $frames]
        set end [end_time $frames]
        set done {}
        for {set index 0} {$index < [llength $frames]} {incr index} {
            set time [measure_time $frames $index]
            if {($drop eq "" || $time < $drop) && $time < $end} {
                lappend done $index
            }
        }
        return $done
    }

    proc level_expr {input bits} {
        lassign $input form value
        if {$form eq "code"} {
            return "{($value + 0.5) * vref / [expr {1 << $bits}]}"
        }
        return $value
    }

    proc level_volts {input bits vref} {
        lassign $input form value
        if {$form eq "code"} {
            return [expr {($value + 0.5) * $vref / (1 << $bits)}]
        }
        return [expr {double($value)}]
    }

    # input at the sampling instant: the frame level, or a step made while tracking
    proc sampled_vin {frame vref} {
        variable sample_after
        set vin [level_volts [lindex $frame 1] [bits $frame] $vref]
        set latest -1.0
        foreach event [events $frame step] {
            lassign $event time level
            if {$time < $sample_after && $time > $latest} {
                set latest $time
                set vin [expr {double($level)}]
            }
        }
        return $vin
    }

    proc us {time} {
        return "[format %.10g $time]u"
    }

    # PWL points from a list of {time_us level}, each change ramped over one edge
    proc pwl {changes} {
        variable edge
        set points [list 0 [lindex $changes 0 1]]
        set level [lindex $changes 0 1]
        foreach change [lrange $changes 1 end] {
            lassign $change time next
            if {$next eq $level} continue
            lappend points [us $time] $level [us [expr {$time + $edge / 1000.0}]] $next
            set level $next
        }
        set lines {}
        foreach {time value} $points {
            lappend lines "+ $time $value"
        }
        return "PWL(\n[join $lines \n])"
    }

    proc write {frames} {
        variable first_k0
        variable frame_period
        variable en_release
        variable input_lead
        variable edge

        set out {}
        set high {{vddd}}
        set rise "${edge}n"

        # clocks
        set bit_high "[expr {500 - $edge}]n"
        set samp_high "[expr {1000 - $edge}]n"
        lappend out "vclk_bit clk_bit_drive 0 PULSE(0 $high 1u $rise $rise $bit_high 1u)"
        lappend out "vclk_samp clk_samp_drive 0 PULSE(0 $high [us [expr {$first_k0 - 0.5}]]\
                $rise $rise $samp_high [us $frame_period])"

        # enable
        set changes [list [list 0 0] [list $en_release $high]]
        set drop [en_drop $frames]
        if {$drop ne ""} {
            lappend changes [list $drop 0]
        }
        lappend out "ven en_drive 0 [pwl $changes]"

        # resolution, one-hot
        for {set pin 3} {$pin <= 8} {incr pin} {
            set changes {}
            set index 0
            foreach frame $frames {
                set level [expr {[bits $frame] == $pin ? $high : 0}]
                lappend changes [list [expr {[k0 $index] - $input_lead}] $level]
                incr index
            }
            lset changes 0 0 0
            lappend out "vsel$pin sel${pin}_drive 0 [pwl $changes]"
        }

        # input levels and steps
        set changes {}
        set index 0
        foreach frame $frames {
            set k0 [k0 $index]
            lappend changes [list [expr {$k0 - $input_lead}] [level_expr [lindex $frame 1] [bits $frame]]]
            foreach event [lsort -real -index 0 [events $frame step]] {
                lassign $event time level
                lappend changes [list [expr {$k0 + $time}] $level]
            }
            incr index
        }
        lset changes 0 0 0
        lappend out "vvin vin_drive 0 [pwl $changes]"

        # frame times
        for {set index 0} {$index < [llength $frames]} {incr index} {
            lappend out ".param frame_k0_$index = [us [k0 $index]]"
        }
        lappend out ".param stimulus_end = [us [end_time $frames]]"

        # codes
        foreach index [done_frames $frames] {
            set at [us [measure_time $frames $index]]
            lappend out ".meas tran frame${index}_done find v(done) at=$at"
            for {set bit 7} {$bit >= 0} {incr bit -1} {
                lappend out ".meas tran frame${index}_dout$bit find v(dout$bit) at=$at"
            }
        }
        return [join $out \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/stimulus.tcl FRAMEFILE"
        exit 2
    }
    try {
        set frames [stimulus::read_frames [lindex $argv 0]]
        puts "* bench sources from [lindex $argv 0]"
        puts [stimulus::write $frames]
    } on error message {
        puts stderr "stimulus: $message"
        exit 1
    }
}
