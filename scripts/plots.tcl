# Datasheet plots: DNL and INL, the sine spectrum and power against resolution, drawn as
# ImageMagick vector graphics and written as PNG.
#
# tclsh scripts/plots.tcl RAMP_RECORD SINE_RECORD POWER_VALUES_CSV OUTDIR

source [file join [file dirname [info script]] measure.tcl]

namespace eval plots {
    variable width 640
    variable height 300
    variable margin_left 70
    variable margin_right 20
    variable margin_top 30
    variable margin_bottom 50

    # Round steps of 1, 2 or 5 times a power of ten, about six over the range.
    proc ticks {low high} {
        set span [expr {double($high - $low)}]
        set raw [expr {$span / 6.0}]
        set power [expr {10.0 ** floor(log10($raw))}]
        foreach factor {1 2 5 10} {
            set step [expr {$factor * $power}]
            if {$step >= $raw} break
        }
        set values {}
        for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-9 * $span} \
            {set value [expr {$value + $step}]} {
            lappend values [expr {abs($value) < 1e-12 * $span ? 0.0 : $value}]
        }
        return $values
    }

    proc label {value} {
        set text [format %.6g $value]
        return $text
    }

    # One chart: series is a list of {colour style points}, points x y x y ... and style line,
    # points (a line with markers), bars (from zero) or stems (from the bottom of the frame).
    proc chart {path xrange yrange xtitle ytitle title series} {
        variable width
        variable height
        variable margin_left
        variable margin_right
        variable margin_top
        variable margin_bottom
        lassign $xrange x0 x1
        lassign $yrange y0 y1
        set left $margin_left
        set right [expr {$width - $margin_right}]
        set top $margin_top
        set bottom [expr {$height - $margin_bottom}]
        set sx [expr {($right - $left) / double($x1 - $x0)}]
        set sy [expr {($bottom - $top) / double($y1 - $y0)}]

        set mvg {}
        lappend mvg "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"
        lappend mvg "font DejaVu-Sans" "font-size 11"

        # grid and tick labels
        lappend mvg "stroke #dddddd" "stroke-width 1"
        foreach x [ticks $x0 $x1] {
            set px [expr {$left + ($x - $x0) * $sx}]
            lappend mvg "line $px,$top $px,$bottom"
        }
        foreach y [ticks $y0 $y1] {
            set py [expr {$bottom - ($y - $y0) * $sy}]
            lappend mvg "line $left,$py $right,$py"
        }
        lappend mvg "stroke none" "fill black" "text-anchor middle"
        foreach x [ticks $x0 $x1] {
            set px [expr {$left + ($x - $x0) * $sx}]
            lappend mvg "text $px,[expr {$bottom + 15}] '[label $x]'"
        }
        lappend mvg "text-anchor end"
        foreach y [ticks $y0 $y1] {
            set py [expr {$bottom - ($y - $y0) * $sy + 4}]
            lappend mvg "text [expr {$left - 6}],$py '[label $y]'"
        }

        # titles
        lappend mvg "text-anchor middle"
        lappend mvg "text [expr {($left + $right) / 2}],[expr {$height - 12}] '$xtitle'"
        lappend mvg "text [expr {($left + $right) / 2}],18 '$title'"
        lappend mvg "push graphic-context" "translate 16,[expr {($top + $bottom) / 2}]" "rotate -90" \
            "text 0,0 '$ytitle'" "pop graphic-context"

        # data, clipped to the frame
        lappend mvg "fill none" "stroke-width 1"
        foreach item $series {
            lassign $item colour style points
            lappend mvg "stroke $colour"
            set coords {}
            foreach {x y} $points {
                set y [expr {min(max($y, $y0), $y1)}]
                lappend coords [format %.2f,%.2f [expr {$left + ($x - $x0) * $sx}] \
                    [expr {$bottom - ($y - $y0) * $sy}]]
            }
            if {$style in {bars stems}} {
                set base [expr {$style eq "stems" ? $bottom : $bottom - (min(max(0.0, $y0), $y1) - $y0) * $sy}]
                foreach coord $coords {
                    lassign [split $coord ,] px py
                    lappend mvg "line $px,$base $px,$py"
                }
            } else {
                lappend mvg "polyline [join $coords { }]"
                if {$style eq "points"} {
                    foreach coord $coords {
                        lassign [split $coord ,] px py
                        lappend mvg "circle $px,$py [expr {$px + 3}],$py"
                    }
                }
            }
        }
        lappend mvg "stroke black" "rectangle $left,$top $right,$bottom"

        set stream [open $path.mvg w]
        puts $stream [join $mvg \n]
        close $stream
        exec magick MVG:$path.mvg $path
        file delete $path.mvg
    }

    # In-place radix-2 FFT of real and imaginary lists; returns {real imaginary}.
    proc fft {re im} {
        set n [llength $re]
        set bits [expr {int(round(log($n) / log(2)))}]
        if {(1 << $bits) != $n} {
            error "FFT length $n is not a power of two"
        }
        for {set i 0} {$i < $n} {incr i} {
            set j 0
            for {set b 0} {$b < $bits} {incr b} {
                if {$i & (1 << $b)} {
                    set j [expr {$j | (1 << ($bits - 1 - $b))}]
                }
            }
            if {$j > $i} {
                set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
                set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
            }
        }
        for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
            set half [expr {$size / 2}]
            set angle [expr {-2.0 * acos(-1.0) / $size}]
            for {set k 0} {$k < $half} {incr k} {
                set wr [expr {cos($angle * $k)}]
                set wi [expr {sin($angle * $k)}]
                for {set start 0} {$start < $n} {incr start $size} {
                    set a [expr {$start + $k}]
                    set b [expr {$a + $half}]
                    set br [lindex $re $b]
                    set bi [lindex $im $b]
                    set tr [expr {$wr * $br - $wi * $bi}]
                    set ti [expr {$wr * $bi + $wi * $br}]
                    set ar [lindex $re $a]
                    set ai [lindex $im $a]
                    lset re $b [expr {$ar - $tr}]
                    lset im $b [expr {$ai - $ti}]
                    lset re $a [expr {$ar + $tr}]
                    lset im $a [expr {$ai + $ti}]
                }
            }
        }
        return [list $re $im]
    }

    proc linearity {path out} {
        set record [measure::read_record $path]
        set result [measure::ramp [dict get $record codes] [dict get $record bits]]
        set top [expr {(1 << [dict get $record bits]) - 1}]
        set dnl {}
        dict for {code value} [dict get $result dnl] {
            lappend dnl $code $value
        }
        set inl {}
        dict for {code value} [dict get $result inl] {
            lappend inl $code $value
        }
        set limit [expr {max(0.5, [dict get $result dnl_lsb], [dict get $result inl_lsb]) * 1.2}]
        chart $out [list 0 $top] [list -$limit $limit] "code" "LSB" \
            [format "DNL (blue, worst %.3f LSB) and INL (red, worst %.3f LSB)" \
                [dict get $result dnl_lsb] [dict get $result inl_lsb]] \
            [list [list #1f4fbf bars $dnl] [list #c0302a line $inl]]
    }

    proc spectrum {path out} {
        set record [measure::read_record $path]
        set codes [dict get $record codes]
        set bits [dict get $record bits]
        set n [llength $codes]
        set mean [expr {[tcl::mathop::+ {*}$codes] / double($n)}]
        set re {}
        set im {}
        foreach code $codes {
            lappend re [expr {($code - $mean) / double(1 << $bits)}]
            lappend im 0.0
        }
        lassign [fft $re $im] re im

        # dB against a full-scale sine, whose bin holds n/4 of the code range
        set full [expr {$n / 4.0}]
        set points {}
        for {set k 1} {$k <= $n / 2} {incr k} {
            set magnitude [expr {hypot([lindex $re $k], [lindex $im $k]) / $full}]
            lappend points [expr {$k * 100.0 / $n}] [expr {20.0 * log10(max($magnitude, 1e-9))}]
        }
        set sndr [measure::sndr $codes $bits]
        chart $out {0 50} {-120 0} "frequency (kHz)" "dBFS" \
            [format "%d-bit codes of a 1013.18 Hz sine, %d samples at 100 kS/s: SNDR %.1f dB" \
                $bits $n $sndr] [list [list #1f4fbf stems $points]]
    }

    proc power {path out} {
        set stream [open $path]
        set lines [split [string trim [read $stream]] \n]
        close $stream
        set found [dict create]
        foreach line [lrange $lines 1 end] {
            lassign [split $line ,] row where value
            if {[regexp {^power_([3-8])bit} $row -> bits] && $where eq "tt"} {
                dict set found $bits $value
            }
        }
        set points {}
        foreach bits {3 4 5 6 7 8} {
            if {![dict exists $found $bits]} {
                error "$path holds no power figure for $bits bits"
            }
            lappend points $bits [dict get $found $bits]
        }
        set most [tcl::mathfunc::max {*}[dict values $found]]
        chart $out {2.5 8.5} [list 0 [expr {1.2 * $most}]] "resolution (bits)" "uW" \
            "analog power at 100 kS/s, tt" [list [list #1f4fbf points $points]]
    }
}

if {[info script] eq $argv0} {
    if {$argc != 4} {
        puts stderr "usage: tclsh scripts/plots.tcl RAMP_RECORD SINE_RECORD POWER_VALUES_CSV OUTDIR"
        exit 1
    }
    lassign $argv ramp sine power folder
    if {[catch {
        plots::linearity $ramp [file join $folder dnl_inl.png]
        plots::spectrum $sine [file join $folder spectrum.png]
        plots::power $power [file join $folder power_modes.png]
    } message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
