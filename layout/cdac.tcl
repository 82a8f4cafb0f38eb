# Draws the cdac array and its switches: magic -dnull -noconsole -rcfile sky130A.magicrc layout/cdac.tcl
# Run it in the output folder; it writes cdac.gds there.

# Branch map, top row first: 7..0 the binary branches, t the termination.
set branch_map {
    7675767347675767
    7675767347675767
    7675767347675767
    7675767347675767
    7675767247675767
    7675767247675767
    7675767147675767
    7675767047675767
    76757674t7675767
    7675767417675767
    7675767427675767
    7675767427675767
    7675767437675767
    7675767437675767
    7675767437675767
    7675767437675767
}
set branches {0 1 2 3 4 5 6 7 8}
set slices_per_branch {1 1 1 1 1 2 4 8 1}

# unit pitch and channel slots, in um from a unit's centre
set pitch_x 12.7
set pitch_y 4.6
set bottom_slot0 3.055
set bottom_slot_pitch 0.45
set top_slot0 -6.35
set top_slot_pitch 0.65
set slots 5
# grounded shield between each channel's bottom and top parts
set shield_x 5.71

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# square of half-size h around a point
proc square {layer x y h} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    square metal3 $x $y 0.17
    square via2 $x $y 0.14
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
    square metal4 $x $y 0.19
    square via3 $x $y 0.16
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Rectangles of one layer in a saved cell, in um.
proc rects {cell layer} {
    set stream [open $cell.mag]
    set text [read $stream]
    close $stream
    set found {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend found [list [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
    }
    return $found
}

# device cells
proc device {name kind w l up} {
    global device_geometry
    cellname create $name
    load $name
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p viagl 100
    dict set p topc $up
    dict set p botc [expr {!$up}]
    sky130::sky130_fd_pr__${kind}_draw $p
    save $name

    # terminals from the local interconnect contacts: ring (leftmost), gate (across x = 0), source, drain
    set contacts [rects $name viali]
    set ring_x 1e9
    foreach r $contacts { set ring_x [expr {min($ring_x, [lindex $r 0])}] }
    set ring_low 1e9
    set ring_high -1e9
    foreach r $contacts {
        lassign $r x1 y1 x2 y2
        if {$x1 == $ring_x} {
            set ring_low [expr {min($ring_low, $y1)}]
            set ring_high [expr {max($ring_high, $y2)}]
        } elseif {$x1 < 0 && $x2 > 0} {
            set gate $r
        } elseif {$x2 < 0} {
            set source [expr {($x1 + $x2) / 2}]
            set strip_y [expr {($y1 + $y2) / 2}]
        } else {
            set drain [expr {($x1 + $x2) / 2}]
        }
    }
    set ring_center [expr {$ring_x + 0.085}]
    set well {}
    foreach r [rects $name nwell] { set well $r }
    set left 1e9
    set right -1e9
    foreach layer {nwell pwell psubdiff nsubdiff} {
        foreach r [rects $name $layer] {
            set left [expr {min($left, [lindex $r 0])}]
            set right [expr {max($right, [lindex $r 2])}]
        }
    }
    set device_geometry($name) [dict create source $source drain $drain strip_y $strip_y gate $gate \
        ring_center $ring_center ring_low $ring_low ring_high $ring_high \
        left $left right $right up $up well $well]
}

# Pin places of a device at (x, y): a via stack to metal3 on each terminal, off the device where needed.
proc device_pins {name x y} {
    global device_geometry
    set g $device_geometry($name)
    set up [dict get $g up]
    set out [expr {$up ? 1 : -1}]
    set pins {}

    set source [dict get $g source]
    set drain [dict get $g drain]
    set left_pin [expr {min($source, -0.35)}]
    set right_pin [expr {max($drain, 0.35)}]
    set strip_y [expr {$y + [dict get $g strip_y]}]
    foreach {terminal strip pin} [list left $source $left_pin right $drain $right_pin] {
        via1 [expr {$x + $strip}] $strip_y
        rect metal2 [expr {$x + $strip}] [expr {$strip_y - 0.16}] [expr {$x + $pin}] [expr {$strip_y + 0.16}]
        via2 [expr {$x + $pin}] $strip_y
        dict set pins $terminal [list [expr {$x + $pin}] $strip_y]
    }

    lassign [dict get $g gate] gx1 gy1 gx2 gy2
    set gate_y [expr {($gy1 + $gy2) / 2}]
    set gate_pin [expr {min(-$left_pin, $right_pin) >= 0.7 ? 0 : $right_pin + 0.7}]
    rect metal1 [expr {$x + $gx1}] [expr {$y + $gate_y - 0.115}] [expr {$x + $gate_pin + 0.13}] [expr {$y + $gate_y + 0.115}]
    set pin_y [expr {$y + $gate_y + 0.045 * $out}]
    via1 [expr {$x + $gate_pin}] $pin_y
    via2 [expr {$x + $gate_pin}] $pin_y
    dict set pins gate [list [expr {$x + $gate_pin}] $pin_y]

    set ring_pin [expr {min([dict get $g ring_center], $left_pin - 0.7)}]
    set ring_y [expr {$y + ($up ? [dict get $g ring_high] - 0.2 : [dict get $g ring_low] + 0.2)}]
    rect metal1 [expr {$x + $ring_pin}] [expr {$ring_y - 0.16}] [expr {$x + [dict get $g ring_center]}] [expr {$ring_y + 0.16}]
    via1 [expr {$x + $ring_pin}] $ring_y
    via2 [expr {$x + $ring_pin}] $ring_y
    dict set pins body [list [expr {$x + $ring_pin}] $ring_y]
    return $pins
}

# Extent of a device with its pins, from its centre.
proc device_span {name} {
    global device_geometry
    set g $device_geometry($name)
    set left_pin [expr {min([dict get $g source], -0.35)}]
    set right_pin [expr {max([dict get $g drain], 0.35)}]
    set gate_pin [expr {min(-$left_pin, $right_pin) >= 0.7 ? 0 : $right_pin + 0.7}]
    set ring_pin [expr {min([dict get $g ring_center], $left_pin - 0.7)}]
    list [expr {min([dict get $g left], $ring_pin - 0.19)}] [expr {max([dict get $g right], $gate_pin + 0.19, $right_pin + 0.19)}]
}

# Switch rows: devices of row A (pins up) at y = row_y, row B (pins down) at -row_y.
# Rails run above row A and below row B; rail k of a block sits at +-(rail0 + 0.8 k).
set row_y 3.2
set rail0 6.2
set rail_pitch 0.8

proc rail_y {block index} {
    global rail0 rail_pitch
    set distance [expr {$rail0 + $rail_pitch * $index}]
    expr {$block eq "A" ? $distance : -$distance}
}

# Draws one switch cell. rows: {A|B {device left right gate body gap} ...}; rails: block -> net -> index.
# Nets in 'through' leave the cell upwards (row A) as metal3 at the cell's top edge; nets in 'joins' are
# tied from block A to block B by a metal3 column at the cell's right edge, which runs on to an edge
# given by the join's direction.
proc switch_cell {name rows rails through joins height} {
    cellname create $name
    load $name
    set net_x [dict create]
    set right_edge 0
    foreach {block devices} $rows {
        set cursor 0
        set y [expr {$block eq "A" ? $::row_y : -$::row_y}]
        set previous {}
        foreach entry $devices {
            lassign $entry device left right gate body gap
            lassign [device_span $device] span_left span_right
            set x [expr {$cursor - $span_left}]
            place $device $x $y

            # Neighbouring PMOS on the same body share one n-well.
            set well [dict get $::device_geometry($device) well]
            if {$well ne {} && [lindex $previous 0] eq $body} {
                lassign [lindex $previous 1] px1 py1 px2 py2
                lassign $well wx1 wy1 wx2 wy2
                rect nwell $px2 [expr {max($py1, $wy1 + $y)}] [expr {$wx1 + $x}] [expr {min($py2, $wy2 + $y)}]
            }
            set previous {}
            if {$well ne {}} {
                lassign $well wx1 wy1 wx2 wy2
                set previous [list $body [list [expr {$wx1 + $x}] [expr {$wy1 + $y}] [expr {$wx2 + $x}] [expr {$wy2 + $y}]]]
            }

            set pins [device_pins $device $x $y]
            foreach {terminal net} [list left $left right $right gate $gate body $body] {
                lassign [dict get $pins $terminal] px py
                if {$net in $through} {
                    lappend ::through_pins($name) [list $net $px]
                    rect metal3 [expr {$px - 0.17}] $py [expr {$px + 0.17}] [expr {$height / 2}]
                } else {
                    set ry [rail_y $block [dict get $rails $block $net]]
                    rect metal3 [expr {$px - 0.17}] $py [expr {$px + 0.17}] $ry
                    via3 $px $ry
                    dict lappend net_x $block,$net $px
                }
            }
            set cursor [expr {$x + $span_right + $gap}]
        }
        set right_edge [expr {max($right_edge, $cursor)}]
    }

    # local rails
    set join_x $right_edge
    foreach {net direction} $joins {
        foreach block {A B} {
            dict lappend net_x $block,$net $join_x
        }
        set ya [rail_y A [dict get $rails A $net]]
        set yb [rail_y B [dict get $rails B $net]]
        via3 $join_x $ya
        via3 $join_x $yb
        set ::join_x($name,$net) $join_x
        if {$direction ne "both"} {
            lappend ::through_pins($name) [list $net $join_x]
        }
        set low [expr {$direction eq "down" ? -$height / 2 : $yb}]
        set high [expr {$direction eq "up" ? $height / 2 : $ya}]
        rect metal3 [expr {$join_x - 0.17}] $low [expr {$join_x + 0.17}] $high
        set join_x [expr {$join_x + 0.65}]
    }
    foreach key [dict keys $net_x] {
        lassign [split $key ,] block net
        if {[dict exists $::cell_rails $name $net]} {
            set xs [lsort -real [dict get $net_x $key]]
            set ry [rail_y $block [dict get $rails $block $net]]
            rect metal4 [expr {[lindex $xs 0] - 0.19}] [expr {$ry - 0.15}] [expr {[lindex $xs end] + 0.19}] [expr {$ry + 0.15}]
        }
    }
    save $name
    return [expr {$join_x + 0.6}]
}

# ---------------------------------------------------------------- devices
# slice: top TG in row A with the sampling NMOS; sampling PMOS, vref and gnd switches in row B
device mtn nfet_01v8_lvt 0.6 0.15 1
device mtp pfet_01v8_lvt 0.42 0.35 1
device msn nfet_01v8 0.6 0.15 1
device msp pfet_01v8_lvt 2 0.35 0
device mr pfet_01v8_lvt 1 0.35 0
device mg nfet_01v8 0.42 1.5 0

# reset switch: PMOS in row A, NMOS in row B
device mb1p pfet_01v8 0.42 0.15 1
device mb2p pfet_01v8 0.84 0.15 1
device mb3p pfet_01v8 1.68 0.15 1
device mmp pfet_01v8_lvt 2.6 0.35 1
device mdp pfet_01v8_lvt 2.6 0.35 1
device mb1n nfet_01v8 0.42 0.15 0
device mb3n nfet_01v8 0.84 0.15 0
device mmn nfet_01v8_lvt 4 0.15 0
device mdn nfet_01v8_lvt 2.4 0.15 0

# Row-wide rails keep the same index in every cell: vss, vdda, vin, the gates in A; vss, vref, smp_p,
# vin, the other gates in B.
#
# In B, smp_p runs between vref and vin, because beside up_p the vref switch's edges kicked branch
# 7's sampling gate 0.19 V above vdda at ff_hot.
#
# Every slice's top and topk columns cross the row A rails, and smp_n falls after rst has opened,
# which put about 1.9 fC on the floating top (+4.5 mV of 5-bit offset at ff_hot). smp_p rises at the
# same time, so it gets a second rail in A beside smp_n's, crossed by the same columns, to cancel it.
set slice_rails {
    A {vss 0 vdda 1 vin 2 smp_n 3 smp_p 4 tg_p 5 tg_n 6 bot 7}
    B {vss 0 vref 1 smp_p 2 vin 3 up_p 4 dn_n 5 bot 6}
}
# The top and vcm rails and their join columns sit next to the quiet supplies, apart from every
# switching net: a vcm rail beside gate_p took 9 fC from its edge just as the switch opened and left
# +1.8 mV on the top at tt (extracted array, nominal offset deck).
set rst_rails {
    A {vss 0 vdda 1 top 2 vcm 3 rst 4 buf1 5 buf2 6 buf3 7 gate_n 8 gate_p 9}
    B {vss 0 vdda 1 top 2 vcm 3 rst 4 buf1 5 buf2 6 buf3 7 gate_n 8 gate_p 9}
}
set cell_height [expr {2 * ([rail_y A 9] + 0.6)}]
set cell_rails [dict create slice {bot 1} rst {rst 1 buf1 1 buf2 1 buf3 1 gate_n 1 gate_p 1 vcm 1 top 1 vdda 1 vss 1}]

set slice_width [switch_cell slice {
    A {
        {mtn topk top tg_n vss 0.5}
        {mtp topk top tg_p vdda 0.5}
        {msn vin bot smp_n vss 0.5}
    }
    B {
        {msp vin bot smp_p vref 0.3}
        {mr vref bot up_p vref 0.5}
        {mg vss bot dn_n vss 0.5}
    }
} $slice_rails {topk top} {smp_p both bot down} $cell_height]

set rst_width [switch_cell rst {
    A {
        {mb1p buf1 vdda rst vdda 0.3}
        {mb2p buf2 vdda buf1 vdda 0.3}
        {mb3p buf3 vdda buf2 vdda 0.3}
        {mb3p gate_n vdda buf3 vdda 0.3}
        {mb2p gate_p buf3 vss vdda 0.3}
        {mmp top vcm gate_p vdda 0.3}
        {mdp top top gate_n vdda 0.5}
    }
    B {
        {mb1n buf1 vss rst vss 0.5}
        {mb1n buf2 vss buf1 vss 0.5}
        {mb3n buf3 vss buf2 vss 0.5}
        {mb3n gate_n vss buf3 vss 0.5}
        {mb3n gate_p buf3 vdda vss 0.5}
        {mmn top vcm gate_n vss 0.5}
        {mdn top top gate_p vss 0.5}
    }
} $rst_rails {} {top up vcm both vdda both rst both buf1 both buf2 both buf3 both gate_n both gate_p both} $cell_height]

# ---------------------------------------------------------------- array cells
# unit: the MIM, its bottom plate run out to the right on metal3, its top plate to the left on metal4
cellname create unit
load unit
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 3
dict set p l 3
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
rect metal3 2.3 -0.25 5.18 0.25
rect metal4 -6.64 -0.25 -1.9 0.25
save unit

# dummy: a unit with both plates tied by metal4
cellname create dummy
load dummy
place unit 0 0
rect metal4 0.5 -0.25 2.0 0.25
save dummy

# ---------------------------------------------------------------- array
cellname create cdac
load cdac

set rows [llength $branch_map]
set columns [string length [lindex $branch_map 0]]
set placed [dict create]
set column_branches [dict create]
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        set x [expr {($column + 1) * $pitch_x}]
        set y [expr {($row + 1) * $pitch_y}]
        if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
            place dummy $x $y
            continue
        }
        set mark [string index [lindex $branch_map [expr {$rows - 1 - $row}]] $column]
        set branch [expr {$mark eq "t" ? 8 : $mark}]
        place unit $x $y
        dict lappend placed $branch [list $column $row]
        if {![dict exists $column_branches $column] || $branch ni [dict get $column_branches $column]} {
            dict lappend column_branches $column $branch
        }
    }
}

# 256 units, 2^k in branch k and one termination unit
set total 0
foreach branch $branches {
    set count [expr {[dict exists $placed $branch] ? [llength [dict get $placed $branch]] : 0}]
    set expected [expr {$branch == 8 ? 1 : 1 << $branch}]
    if {$count != $expected} {
        puts stderr "cdac.tcl: branch $branch has $count units, expected $expected"
        exit 1
    }
    incr total $count
}
if {$total != 256} {
    puts stderr "cdac.tcl: $total units placed, expected 256"
    exit 1
}

# dummy ring on vss
set array_left -6.64
set array_right [expr {($columns + 1) * $pitch_x + 5.18}]
set ring_top [expr {($rows + 1) * $pitch_y}]
set vss_drop -14.0
rect metal4 [expr {$vss_drop - 0.2}] -0.25 $array_right 0.25
rect metal4 $array_left [expr {$ring_top - 0.25}] $array_right [expr {$ring_top + 0.25}]
rect metal4 -0.25 0 0.25 $ring_top
set last_column_x [expr {($columns + 1) * $pitch_x}]
rect metal4 [expr {$last_column_x - 0.25}] 0 [expr {$last_column_x + 0.25}] $ring_top

# Buses: bottom buses above the array, upper top buses below it, jumpers on the left down to the
# lower top buses that the slices reach; bottom feeds under the slice row, reached by the side column.
set bottom_bus_y0 [expr {$ring_top + 1.7 + 1.5}]
proc bottom_bus_y {branch} { expr {$::bottom_bus_y0 + 0.9 * $branch} }
proc side_x {branch} { expr {-16.0 - 0.7 * $branch} }

# Top buses are stacked 0 to 4, shield, 5 to 7, shield, termination. Branches 5 to 7 float when
# they are cut off, and their buses beside those of branch 4 and the termination carried the
# trials into the top: 33 fF of bus coupling moved the nominal 5-bit offset by -1.2 mV at tt.
set top_bus_slots {0 1 2 3 4 6 7 8 10}
set top_shield_slots {5 9}
proc upper_slot_y {slot} { expr {-3.2 - 0.8 * $slot} }
proc lower_slot_y {slot} { expr {-12.6 - 0.8 * $slot} }
proc upper_bus_y {branch} { upper_slot_y [lindex $::top_bus_slots $branch] }
proc lower_bus_y {branch} { lower_slot_y [lindex $::top_bus_slots $branch] }
proc jumper_x {branch} { expr {-7.0 - 0.7 * $branch} }
set top_bus_y -21.4
set row_center [expr {$top_bus_y - 0.5 - $cell_height / 2}]
proc feed_y {branch} { expr {$::row_center - $::cell_height / 2 - 1.0 - 0.8 * $branch} }

# shields on vss, tied to the ring at both ends
for {set column -1} {$column < $columns} {incr column} {
    set x [expr {($column + 1) * $pitch_x + $shield_x}]
    rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $ring_top
    via3 $x 0
    via3 $x $ring_top
}

# tracks: top plates on metal3 to the left of each column, bottom plates on metal2 to the right
set upper_bus_end [dict create]
set bottom_bus_end [dict create]
# The slot next to the plate takes the branch whose track runs the column's whole height.
dict for {column list} $column_branches {
    set x0 [expr {($column + 1) * $pitch_x}]
    set highest {}
    foreach branch $list {
        set high 0
        foreach spot [dict get $placed $branch] {
            lassign $spot c r
            if {$c == $column} { set high [expr {max($high, $r)}] }
        }
        lappend highest [list $branch $high]
    }
    set list [lmap pair [lsort -integer -decreasing -index 1 $highest] {lindex $pair 0}]
    foreach branch $list {
        set slot [expr {$slots - 1 - [lsearch $list $branch]}]
        set top_x [expr {$x0 + $top_slot0 + $top_slot_pitch * $slot}]
        set bottom_x [expr {$x0 + $bottom_slot0 + $bottom_slot_pitch * $slot}]
        set high -1e9
        set low 1e9
        foreach spot [dict get $placed $branch] {
            lassign $spot c r
            if {$c != $column} continue
            set y [expr {($r + 1) * $pitch_y}]
            via3 $top_x $y
            via2 $bottom_x $y
            set high [expr {max($high, $y)}]
            set low [expr {min($low, $y)}]
        }
        rect metal3 [expr {$top_x - 0.17}] [upper_bus_y $branch] [expr {$top_x + 0.17}] $high
        via3 $top_x [upper_bus_y $branch]
        rect metal2 [expr {$bottom_x - 0.14}] $low [expr {$bottom_x + 0.14}] [bottom_bus_y $branch]
        via2 $bottom_x [bottom_bus_y $branch]
        dict set upper_bus_end $branch [expr {max([expr {[dict exists $upper_bus_end $branch] ? [dict get $upper_bus_end $branch] : -1e9}], $top_x)}]
        dict set bottom_bus_end $branch [expr {max([expr {[dict exists $bottom_bus_end $branch] ? [dict get $bottom_bus_end $branch] : -1e9}], $bottom_x)}]
    }
}

# ---------------------------------------------------------------- switch row
# Slices grouped by branch, from the left: termination and LSB first, where the jumpers keep their
# top buses short; the reset switch at the right end next to the comparator.
set row_x0 -5.0
set slice_order {8 0 1 2 3 4 5 6 7}
set x $row_x0
set group_span [dict create]
set lower_bus_end [dict create]
set feed_end [dict create]
set top_bus_xs {}
foreach branch $slice_order {
    set count [lindex $slices_per_branch $branch]
    set first $x
    for {set s 0} {$s < $count} {incr s} {
        place slice $x $row_center
        foreach pin $through_pins(slice) {
            lassign $pin net px
            set px [expr {$x + $px}]
            switch $net {
                topk {
                    rect metal3 [expr {$px - 0.17}] [expr {$row_center + $cell_height / 2}] [expr {$px + 0.17}] [lower_bus_y $branch]
                    via3 $px [lower_bus_y $branch]
                    dict set lower_bus_end $branch $px
                }
                top {
                    rect metal3 [expr {$px - 0.17}] [expr {$row_center + $cell_height / 2}] [expr {$px + 0.17}] $top_bus_y
                    via3 $px $top_bus_y
                    lappend top_bus_xs $px
                }
                bot {
                    rect metal3 [expr {$px - 0.17}] [feed_y $branch] [expr {$px + 0.17}] [expr {$row_center - $cell_height / 2}]
                    via3 $px [feed_y $branch]
                    dict set feed_end $branch $px
                }
            }
        }
        set x [expr {$x + $slice_width}]
    }
    dict set group_span $branch [list $first $x]
}
set slices_end $x
place rst $x $row_center
foreach pin $through_pins(rst) {
    lassign $pin net px
    set px [expr {$x + $px}]
    rect metal3 [expr {$px - 0.17}] [expr {$row_center + $cell_height / 2}] [expr {$px + 0.17}] $top_bus_y
    via3 $px $top_bus_y
    lappend top_bus_xs $px
}
set row_end [expr {$x + $rst_width}]

# top buses and jumpers
foreach branch $branches {
    set jx [jumper_x $branch]
    rect metal4 [expr {$jx - 0.2}] [expr {[upper_bus_y $branch] - 0.2}] [expr {[dict get $upper_bus_end $branch] + 0.2}] [expr {[upper_bus_y $branch] + 0.2}]
    rect metal4 [expr {$jx - 0.2}] [expr {[lower_bus_y $branch] - 0.2}] [expr {[dict get $lower_bus_end $branch] + 0.2}] [expr {[lower_bus_y $branch] + 0.2}]
    rect metal3 [expr {$jx - 0.17}] [lower_bus_y $branch] [expr {$jx + 0.17}] [upper_bus_y $branch]
    via3 $jx [upper_bus_y $branch]
    via3 $jx [lower_bus_y $branch]
}
# bus shields on vss, from the vss drop to the end of the longer bus beside them
foreach slot $top_shield_slots {
    set below [lsearch $top_bus_slots [expr {$slot - 1}]]
    set above [lsearch $top_bus_slots [expr {$slot + 1}]]
    foreach {y ends} [list [upper_slot_y $slot] $upper_bus_end [lower_slot_y $slot] $lower_bus_end] {
        set right [expr {max([dict get $ends $below], [dict get $ends $above]) + 0.2}]
        rect metal4 [expr {$vss_drop - 0.2}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        via3 $vss_drop $y
    }
}
set top_bus_xs [lsort -real $top_bus_xs]
rect metal4 [expr {[lindex $top_bus_xs 0] - 0.2}] [expr {$top_bus_y - 0.2}] [expr {[lindex $top_bus_xs end] + 0.2}] [expr {$top_bus_y + 0.2}]

# bottom buses, side column and feeds
foreach branch $branches {
    set sx [side_x $branch]
    rect metal3 [expr {$sx - 0.2}] [expr {[bottom_bus_y $branch] - 0.2}] [expr {[dict get $bottom_bus_end $branch] + 0.2}] [expr {[bottom_bus_y $branch] + 0.2}]
    via2 $sx [bottom_bus_y $branch]
    rect metal2 [expr {$sx - 0.14}] [feed_y $branch] [expr {$sx + 0.14}] [bottom_bus_y $branch]
    via2 $sx [feed_y $branch]
    via3 $sx [feed_y $branch]
    rect metal3 [expr {$sx - 0.17}] [expr {[feed_y $branch] - 0.36}] [expr {$sx + 0.17}] [expr {[feed_y $branch] + 0.36}]
    rect metal4 [expr {$sx - 0.2}] [expr {[feed_y $branch] - 0.2}] [expr {[dict get $feed_end $branch] + 0.2}] [expr {[feed_y $branch] + 0.2}]
}

# row rails
proc row_rail {block index x1 x2} {
    set y [expr {$::row_center + [rail_y $block $index]}]
    rect metal4 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    return $y
}
set rail_left [expr {$vss_drop - 0.2}]
set vss_a [row_rail A 0 $rail_left $row_end]
set vss_b [row_rail B 0 $rail_left $row_end]
set vdda_a [row_rail A 1 $rail_left $row_end]
set vin_a [row_rail A 2 $rail_left $slices_end]
set vin_b [row_rail B 3 $rail_left $slices_end]
set vref_b [row_rail B 1 $rail_left $slices_end]
set gate_rails {smp_n {A 3} tg_p {A 5} tg_n {A 6} smp_p {B 2} up_p {B 4} dn_n {B 5}}
foreach branch $branches {
    lassign [dict get $group_span $branch] x1 x2
    dict for {gate spot} $gate_rails {
        dict set gate_y $gate$branch [row_rail {*}$spot [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]]
        dict set gate_x $gate$branch [expr {($x1 + $x2) / 2}]
    }
    row_rail A [dict get $slice_rails A smp_p] [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]
}

# vss and vin rails of the two blocks tied at the left end; the dummy ring dropped onto vss
foreach {net x ya yb} [list vss -6.0 $vss_a $vss_b vin -6.7 $vin_a $vin_b] {
    rect metal3 [expr {$x - 0.17}] $yb [expr {$x + 0.17}] $ya
    via3 $x $ya
    via3 $x $yb
}
rect metal3 [expr {$vss_drop - 0.17}] $vss_a [expr {$vss_drop + 0.17}] 0
via3 $vss_drop 0
via3 $vss_drop $vss_a

# ---------------------------------------------------------------- ports
# Labelled on metal4 in the top cell, in the order of .subckt cdac.
proc port_label {name index x y} {
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $name c metal4
    port make $index
}
set ports [list \
    top [list [lindex $top_bus_xs end] $top_bus_y] \
    vin [list $rail_left $vin_a] \
    vref [list $rail_left $vref_b] \
    vcm [list [expr {$slices_end + $join_x(rst,vcm)}] [expr {$row_center + [rail_y A [dict get $rst_rails A vcm]]}]] \
    vdda [list $rail_left $vdda_a] \
    vss [list $rail_left $vss_a] \
    rst [list [expr {$slices_end + $join_x(rst,rst)}] [expr {$row_center + [rail_y A [dict get $rst_rails A rst]]}]]]
foreach gate {tg_n tg_p smp_n smp_p up_p dn_n} {
    foreach branch $branches {
        lappend ports $gate$branch [list [dict get $gate_x $gate$branch] [dict get $gate_y $gate$branch]]
    }
}
set index 1
foreach {name spot} $ports {
    port_label $name $index {*}$spot
    incr index
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cdac: %d units, %.2f x %.2f um" $total [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
save cdac
gds write cdac.gds
quit -noprompt
