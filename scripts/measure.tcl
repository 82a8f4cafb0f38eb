# Linearity and SNDR of model output records (usage: tclsh scripts/measure.tcl ramp|sine RECORDFILE)

namespace eval measure {
    variable full_scale 0.9

    # 1013.18 Hz at 100 kS/s is 83 cycles in 8192 samples. We fit the exact coherent frequency,
    # because the rounded one leaves a phase drift in the residual.
    variable sine_count  8192
    variable sine_cycles 83

    # Record

    # A record is a header line, then one decimal code a line. Returns a dict of kind, bits and codes.
    proc read_record {path} {
        if {![file isfile $path]} {
            error "no record file '$path'"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {$text eq ""} {
            error "$path is empty"
        }
        return [parse_record $text $path]
    }

    proc parse_record {text {where record}} {
        set lines [split $text \n]
        if {[lindex $lines end] eq ""} {
            set lines [lrange $lines 0 end-1]
        }
        if {[llength $lines] == 0} {
            error "$where is empty"
        }

        set header [lindex $lines 0]
        if {![regexp {^# torbit record ([a-z]+) bits ([0-9]+) count ([0-9]+)$} $header -> kind bits count]} {
            error "$where: bad header '$header'"
        }
        if {$kind ni {ramp sine}} {
            error "$where: unknown record kind '$kind'"
        }
        set bits [decimal $bits]
        set count [decimal $count]
        if {$bits < 3 || $bits > 8} {
            error "$where: bits must be 3 to 8, not $bits"
        }
        if {$count < 2} {
            error "$where: a count of $count is too short"
        }
        set found [expr {[llength $lines] - 1}]
        if {$found != $count} {
            error "$where: header gives $count codes, the record holds $found"
        }

        set top [expr {(1 << $bits) - 1}]
        set codes {}
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            if {![regexp {^[0-9]+$} $line]} {
                error "$where line $number: '$line' is not a code"
            }
            if {[catch {decimal $line} code] || $code > $top} {
                error "$where line $number: code $line is out of range for $bits bits"
            }
            lappend codes $code
        }
        return [dict create kind $kind bits $bits codes $codes]
    }

    # We strip leading zeros, which expr would otherwise read as octal.
    proc decimal {digits} {
        set digits [string trimleft $digits 0]
        if {$digits eq ""} {
            return 0
        }
        if {[string length $digits] > 9} {
            error "number $digits is too large"
        }
        return [scan $digits %d]
    }

    # Ramp

    # Code density. The ramp over-ranges both ends, so codes 0 and top have no outer edge and are
    # left out; the mean count of the others is one LSB, which makes the INL an endpoint fit. Each
    # sample counts once, so noise at the transitions only blurs them. The INL of a code is that of
    # its lower transition, the sum of the DNL below it.
    proc ramp {codes bits} {
        set top [expr {(1 << $bits) - 1}]
        if {[lindex $codes 0] != 0} {
            error "the ramp starts at code [lindex $codes 0], so it does not under-range"
        }

        # histogram and reversals
        for {set code 0} {$code <= $top} {incr code} {
            set hits($code) 0
        }
        set reversals 0
        set previous 0
        foreach code $codes {
            if {$code < $previous} {
                incr reversals
            }
            incr hits($code)
            set previous $code
        }
        if {$hits($top) == 0} {
            error "the ramp never reaches code $top, so it does not over-range"
        }
        set inner 0
        for {set code 1} {$code < $top} {incr code} {
            incr inner $hits($code)
        }
        if {$inner == 0} {
            error "the ramp jumps from code 0 to code $top"
        }
        set lsb [expr {double($inner) / ($top - 1)}]

        # DNL and INL
        set dnl [dict create]
        set inl [dict create]
        set worst_dnl 0.0
        set worst_inl 0.0
        set sum 0.0
        for {set code 1} {$code <= $top} {incr code} {
            dict set inl $code $sum
            set worst_inl [expr {max($worst_inl, abs($sum))}]
            if {$code < $top} {
                set error [expr {$hits($code) / $lsb - 1.0}]
                dict set dnl $code $error
                set worst_dnl [expr {max($worst_dnl, abs($error))}]
                set sum [expr {$sum + $error}]
            }
        }

        return [dict create dnl $dnl inl $inl dnl_lsb $worst_dnl inl_lsb $worst_inl \
            code_reversals $reversals]
    }

    # Sine

    # Three-parameter least-squares fit (cosine, sine and offset at the known frequency).
    proc sndr {codes bits} {
        variable full_scale
        variable sine_count
        variable sine_cycles
        set count [llength $codes]
        if {$count != $sine_count} {
            error "a sine record holds $sine_count codes, not $count"
        }
        set lsb [expr {$full_scale / (1 << $bits)}]
        set omega [expr {2.0 * acos(-1.0) * $sine_cycles / $count}]

        # normal equations
        foreach name {cc cs c1 ss s1 yc ys y1} {
            set sum($name) 0.0
        }
        set volts {}
        set index 0
        foreach code $codes {
            set y [expr {($code + 0.5) * $lsb}]
            set c [expr {cos($omega * $index)}]
            set s [expr {sin($omega * $index)}]
            set sum(cc) [expr {$sum(cc) + $c * $c}]
            set sum(cs) [expr {$sum(cs) + $c * $s}]
            set sum(c1) [expr {$sum(c1) + $c}]
            set sum(ss) [expr {$sum(ss) + $s * $s}]
            set sum(s1) [expr {$sum(s1) + $s}]
            set sum(yc) [expr {$sum(yc) + $y * $c}]
            set sum(ys) [expr {$sum(ys) + $y * $s}]
            set sum(y1) [expr {$sum(y1) + $y}]
            lappend volts $y
            incr index
        }
        set matrix [list \
            [list $sum(cc) $sum(cs) $sum(c1)] \
            [list $sum(cs) $sum(ss) $sum(s1)] \
            [list $sum(c1) $sum(s1) $count]]
        lassign [solve $matrix [list $sum(yc) $sum(ys) $sum(y1)]] a b offset

        # residual
        set residual 0.0
        set index 0
        foreach y $volts {
            set fit [expr {$a * cos($omega * $index) + $b * sin($omega * $index) + $offset}]
            set residual [expr {$residual + ($y - $fit) ** 2}]
            incr index
        }
        set residual [expr {$residual / $count}]
        set signal [expr {($a * $a + $b * $b) / 2.0}]
        if {$residual <= 0.0 || $signal <= 0.0} {
            error "the sine fit leaves no residual or no signal"
        }
        return [expr {10.0 * log10($signal / $residual)}]
    }

    # Cramer's rule on a 3 x 3 system
    proc solve {matrix right} {
        set determinant [determinant $matrix]
        if {abs($determinant) < 1e-12} {
            error "singular sine fit"
        }
        set solution {}
        for {set column 0} {$column < 3} {incr column} {
            set replaced {}
            foreach row $matrix value $right {
                lappend replaced [lreplace $row $column $column $value]
            }
            lappend solution [expr {[determinant $replaced] / $determinant}]
        }
        return $solution
    }

    proc determinant {matrix} {
        lassign $matrix row0 row1 row2
        lassign $row0 a b c
        lassign $row1 d e f
        lassign $row2 g h i
        return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
    }

    # Corners

    # Returns {corner value} of the worst corner; sense is max when the highest value is worst.
    # On a tie the corner listed first is kept.
    proc worst {values sense} {
        if {$sense ni {max min}} {
            error "sense must be max or min, not '$sense'"
        }
        if {[dict size $values] == 0} {
            error "no corners to pick from"
        }
        set picked {}
        dict for {corner value} $values {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "corner $corner: '$value' is not a number"
            }
            if {$picked eq ""
                    || ($sense eq "max" && $value > [lindex $picked 1])
                    || ($sense eq "min" && $value < [lindex $picked 1])} {
                set picked [list $corner $value]
            }
        }
        return $picked
    }

    # Command line

    proc main {argv} {
        if {[llength $argv] != 2 || [lindex $argv 0] ni {ramp sine}} {
            error "usage: tclsh scripts/measure.tcl ramp|sine RECORDFILE"
        }
        lassign $argv kind path
        set record [read_record $path]
        if {[dict get $record kind] ne $kind} {
            error "$path is a [dict get $record kind] record, not a $kind record"
        }
        set codes [dict get $record codes]
        set bits [dict get $record bits]
        if {$kind eq "ramp"} {
            set result [ramp $codes $bits]
            return [list \
                [format "dnl_lsb = %.3f" [dict get $result dnl_lsb]] \
                [format "inl_lsb = %.3f" [dict get $result inl_lsb]] \
                "code_reversals = [dict get $result code_reversals]"]
        }
        return [list [format "sndr_db = %.2f" [sndr $codes $bits]]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        puts [join [measure::main $argv] \n]
    } on error message {
        puts stderr "measure: $message"
        exit 1
    }
}
