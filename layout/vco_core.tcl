drc off
snap internal

# HELPERS
# Lengths are in um. The kit's generators draw each device centred on its
# own origin, so a device is placed by its centre.
proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 and via2 stacked, metal2 stretched for its end rule
proc via12 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via1 $x $y
    via via2 $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name c $layer
}

array set made {}
proc device {name type parameters x y {orient 0}} {
    global made
    set key "$type $parameters"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$type {*}$parameters]
    }
    box values 0 0 0 0
    getcell $made($key) $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# A MIM square turned by 90 degrees has its bottom-plate contact below the
# plate, which leaves both sides free for the top-plate straps.
proc mim {name size x y} {
    device $name sky130_fd_pr__cap_mim_m3_1 [list w $size l $size] $x $y 90
}
proc plate_half {size} { return [expr {$size / 2.0 + 0.2}] }
proc row_half {size} { return [expr {$size / 2.0 + 0.93}] }
proc top_low {size y} { return [expr {$y - $size / 2.0 + 0.925}] }
proc top_high {size y} { return [expr {$y + $size / 2.0 + 0.535}] }

proc strip_x {x nf l index} {
    set pitch [expr {$l > 0.26 ? $l + 0.29 : $l + 0.33}]
    return [expr {$x + ($index - $nf / 2.0) * $pitch}]
}

# Gate contacts of a short multi-finger device alternate between top and
# bottom, so both rows get a bar and the caller joins them.
proc gate_bars {x y w nf l x_low x_high} {
    set low [strip_x $x $nf $l 0]
    set high [strip_x $x $nf $l $nf]
    foreach side {1 -1} {
        rect metal1 [expr {min($low, $x_low)}] [expr {$y + $side * ($w / 2.0 + 0.16)}] \
            [expr {max($high, $x_high)}] [expr {$y + $side * ($w / 2.0 + 0.55)}]
    }
}

# via1 on every strip of one parity (0 even, 1 odd, 2 all) and a metal2 bar
proc strap {x y w nf l parity y_low y_high x_low x_high} {
    for {set index 0} {$index <= $nf} {incr index} {
        if {$parity == 2 || $index % 2 == $parity} {
            set strip [strip_x $x $nf $l $index]
            rect via1 [expr {$strip - 0.13}] [expr {$y + $y_low}] [expr {$strip + 0.13}] [expr {$y + $y_high}]
        }
    }
    rect metal2 $x_low [expr {$y + $y_low - 0.05}] $x_high [expr {$y + $y_high + 0.05}]
}

# TAIL UNIT LEG
# 21.6 um of res_high_po above its 2.8 um switch. The tail and vss bars run
# the whole pitch, so a row of legs joins them by abutment.
set leg_pitch 3.0
load vco_tail_leg
device XR sky130_fd_pr__res_high_po_1p41 {w 1.41 l 21.6 guard 0} 0 16.0
device XM sky130_fd_pr__nfet_01v8 {w 2.8 l 0.15 nf 1 topc 0} 0 0
rect metal1 -0.335 1.4 -0.105 3.3
rect metal1 -0.4 3.6 0.4 4.8
rect via1 -0.3 3.7 0.3 4.7
rect metal1 0.105 -0.4 0.935 0.4
rect mcon 0.705 -0.35 0.875 0.35
rect metal1 -0.2 -1.65 0.2 -1.39
rect via1 -0.13 -1.65 0.13 -1.39
rect metal1 -1.5 -2.35 1.5 -1.80
rect mcon -0.6 -2.115 0.6 -1.945
rect metal1 -1.5 27.0 1.5 28.6

load vco_core

# FLOORPLAN
# The tank runs down two metal4 spines beside the axis, tank_p left and
# tank_n right. Rows of MIM squares hang off the spines, their top plates
# strapped in metal4. The pair, the bank switches and the varactor gate
# bias sit between the spines; the varactors sit outside the MIM columns.
set spine_inner 20.0
set spine_outer 28.0
set rail_inner 18.6
set rail_outer 19.4
set column_inner 30.0
set cap_gap 2.0
set row_gap 5.0
set outer_zone 94.0

# row: name, cap size, bottom-plate nets from the spine outwards
set rows {
    fixed1 22.3  {vss vss}
    fixed2 22.3  {vss vss}
    bank2  12.62 {bank2 bank2 bank2 bank2}
    bank10 12.62 {bank1 bank1 bank0}
    var0   25.75 {gate0 gate0}
    var1   23.63 {gate1 gate1}
    var2   28.58 {gate2 gate2}
}

set y_cursor 0.0
array set row_y {}
array set row_outer {}
foreach {row size nets} $rows {
    set half [row_half $size]
    set y [expr {$y_cursor - $half}]
    set row_y($row) $y
    set y_cursor [expr {$y - $half - $row_gap}]
    foreach sign {-1 1} side {p n} {
        set index 0
        set previous ""
        foreach net $nets {
            set centre [expr {$column_inner + [plate_half $size] + $index * ($size + 0.4 + $cap_gap)}]
            mim XC${row}${side}$index $size [expr {$sign * $centre}] $y
            if {$net eq $previous} {
                rect metal3 [expr {$sign * ($centre - [plate_half $size] - $cap_gap)}] [expr {$y - $half}] \
                    [expr {$sign * ($centre - [plate_half $size])}] [expr {$y + $half}]
            }
            set previous $net
            incr index
        }
        set row_outer($row) [expr {$centre + [plate_half $size]}]
        rect metal4 [expr {$sign * $spine_inner}] [top_low $size $y] \
            [expr {$sign * ($centre + $size / 2.0 - 0.195)}] [top_high $size $y]
    }
}
set y_bottom [expr {$y_cursor + $row_gap}]
set y_top [expr {$row_y(fixed1) + [row_half 22.3] + 4.0}]

# TANK SPINES
foreach sign {-1 1} net {tank_p tank_n} {
    rect metal4 [expr {$sign * $spine_inner}] [top_low 28.58 $row_y(var2)] [expr {$sign * $spine_outer}] $y_top
    pin $net metal4 [expr {$sign * $spine_inner}] [expr {$y_top - 4.0}] [expr {$sign * $spine_outer}] $y_top
}

# VSS RAILS
set y_channel [expr {$y_bottom - 3.0}]
set y_array [expr {$y_channel - 5.0}]
foreach sign {-1 1} {
    rect metal2 [expr {$sign * $rail_inner}] [expr {$y_array + 1.85}] [expr {$sign * $rail_outer}] \
        [expr {$row_y(fixed1) + 8.0}]
    foreach y [list [expr {$row_y(fixed1) + 7.0}] $row_y(fixed2)] {
        rect metal3 [expr {$sign * $column_inner}] [expr {$y - 1.0}] [expr {$sign * ($rail_inner - 0.2)}] [expr {$y + 1.0}]
        rect via2 [expr {$sign * $rail_inner}] [expr {$y - 0.8}] [expr {$sign * $rail_outer}] [expr {$y + 0.8}]
    }
}
pin vss metal2 -$rail_outer [expr {$row_y(fixed1) + 4.0}] -$rail_inner [expr {$row_y(fixed1) + 8.0}]

# CROSS-COUPLED PAIR
# Odd strips are drains, even strips the common source.
set y_pair $row_y(fixed1)
foreach name {XM1 XM2} sign {-1 1} {
    set x [expr {$sign * 5.0}]
    device $name sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 8} $x $y_pair
    set low [strip_x $x 8 0.15 0]
    set high [strip_x $x 8 0.15 8]
    set loop [expr {$sign * 7.8}]
    gate_bars $x $y_pair 5 8 0.15 [expr {min($loop, $sign * 8.1)}] [expr {max($loop, $sign * 8.1)}]
    rect metal1 $loop [expr {$y_pair - 3.05}] [expr {$sign * 8.1}] [expr {$y_pair + 3.05}]

    strap $x $y_pair 5 8 0.15 1 0.35 1.85 [expr {min($sign * 9.3, $low)}] [expr {max($sign * 9.3, $high)}]
    rect via2 [expr {$sign * 9.3}] [expr {$y_pair + 0.4}] [expr {$sign * 8.6}] [expr {$y_pair + 1.8}]
    rect metal3 [expr {$sign * 8.5}] [expr {$y_pair + 0.3}] [expr {$sign * 25.0}] [expr {$y_pair + 1.9}]
    rect via3 [expr {$sign * 21.5}] [expr {$y_pair + 0.3}] [expr {$sign * 24.5}] [expr {$y_pair + 1.9}]

    strap $x $y_pair 5 8 0.15 0 -1.85 -0.35 [expr {min($low, 0)}] [expr {max($high, 0)}]
}

# gates cross to the opposite spine, XM1 over the top and XM2 under the bottom
foreach x {-5.0 5.0} side {1 -1} {
    set y [expr {$y_pair + $side * 2.87}]
    via12 $x $y
    rect metal3 $x [expr {$y - 0.3}] [expr {-$x / 5.0 * 25.0}] [expr {$y + 0.3}]
    rect via3 [expr {-$x / 5.0 * 21.5}] [expr {$y - 0.3}] [expr {-$x / 5.0 * 24.5}] [expr {$y + 0.3}]
}

# tail down the axis in metal5
rect metal3 -1.1 [expr {$y_pair - 1.9}] 1.1 [expr {$y_pair - 0.3}]
rect metal4 -1.1 [expr {$y_pair - 1.9}] 1.1 [expr {$y_pair - 0.3}]
rect via2 -1.0 [expr {$y_pair - 1.8}] 1.0 [expr {$y_pair - 0.4}]
rect via3 -1.0 [expr {$y_pair - 1.8}] 1.0 [expr {$y_pair - 0.4}]
rect via4 -1.0 [expr {$y_pair - 1.9}] 1.0 [expr {$y_pair - 0.3}]

# BAND SWITCHES
# MBk joins the bottom plates of the two halves. Its upper bar takes bankk_p
# from the left; bankk_n arrives at the same height from the right and drops
# to the lower bar.
set switches [list \
    2 $row_y(bank2) 40 [expr {$row_y(bank2) + 1.1}] \
    1 [expr {$row_y(bank10) + 3.6}] 20 [expr {$row_y(bank10) + 4.7}] \
    0 [expr {$row_y(bank10) - 10.5}] 10 [expr {$row_y(bank10) - 9.4}]]
set ru_x {0 21.5 1 24.0 2 26.5}
foreach {bit y nf y_line} $switches {
    device XMB$bit sky130_fd_pr__nfet_01v8 [list w 5 l 0.15 nf $nf] 0 $y
    set low [strip_x 0 $nf 0.15 0]
    set high [strip_x 0 $nf 0.15 $nf]
    gate_bars 0 $y 5 $nf 0.15 [expr {$low - 1.2}] [expr {$high + 1.2}]
    rect metal1 [expr {$low - 1.2}] [expr {$y - 3.05}] [expr {$low - 0.9}] [expr {$y + 3.05}]
    rect metal1 [expr {$high + 0.9}] [expr {$y + 0.66}] [expr {$high + 1.2}] [expr {$y + 3.05}]
    pin band$bit metal1 [expr {$low - 1.2}] [expr {$y - 1.0}] [expr {$low - 0.9}] [expr {$y + 1.0}]

    strap 0 $y 5 $nf 0.15 0 0.4 1.9 [expr {$low - 1.5}] [expr {$high + 0.2}]
    strap 0 $y 5 $nf 0.15 1 -1.9 -0.4 [expr {$low - 0.2}] [expr {$high + 1.5}]
    rect via2 [expr {$low - 1.45}] [expr {$y + 0.7}] [expr {$low - 0.85}] [expr {$y + 1.5}]
    rect via2 [expr {$high + 0.85}] [expr {$y - 1.85}] [expr {$high + 1.45}] [expr {$y - 0.45}]
    rect metal3 [expr {$high + 0.75}] [expr {$y - 1.95}] [expr {$high + 1.55}] [expr {$y_line + 0.5}]

    foreach sign {-1 1} side {p n} {
        # bank line from the bottom plates
        set row [expr {$bit == 2 ? "bank2" : "bank10"}]
        if {$bit == 0} {
            set cap_x [expr {$column_inner + [plate_half 12.62] + 2 * (12.62 + 0.4 + $cap_gap)}]
            rect metal3 [expr {$sign * ($cap_x - 2.0)}] [expr {$y_line - 0.5}] [expr {$sign * ($cap_x + 2.0)}] \
                [expr {$row_y(bank10) - 6.0}]
            set line_end [expr {$cap_x + 2.0}]
        } else {
            set line_end [expr {$column_inner + 1.0}]
        }
        if {$sign < 0} {
            set line_inner [expr {$low - 0.75}]
        } else {
            set line_inner [expr {$high + 0.75}]
        }
        rect metal3 [expr {$sign * $line_end}] [expr {$y_line - 0.5}] $line_inner [expr {$y_line + 0.5}]

        # bottom-plate pull-down, gate from the switch's gate bars
        set x_down [expr {$sign * 14.0}]
        device XMD$bit$side sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1} $x_down $y
        set drain [expr {$x_down + $sign * 0.24}]
        set source [expr {$x_down - $sign * 0.24}]
        rect metal1 [expr {$drain - 0.15}] [expr {$y - 0.2}] [expr {$drain + 0.15}] [expr {$y + 0.2}]
        via12 $drain $y
        rect metal3 [expr {$drain - 0.4}] [expr {$y - 0.3}] [expr {$drain + 0.4}] [expr {$y_line + 0.5}]
        rect metal1 [expr {min($source, $x_down - $sign * 0.935)}] [expr {$y - 0.3}] \
            [expr {max($source, $x_down - $sign * 0.935)}] [expr {$y + 0.3}]
        rect metal1 [expr {$x_down - 0.2}] [expr {$y - 0.95}] [expr {$x_down + 0.2}] [expr {$y - 0.66}]
        rect mcon [expr {$x_down - $sign * 0.705}] [expr {$y - 0.25}] [expr {$x_down - $sign * 0.875}] [expr {$y + 0.25}]
        rect mcon [expr {$x_down + $sign * 0.705}] [expr {$y - 0.25}] [expr {$x_down + $sign * 0.875}] [expr {$y + 0.25}]
        rect metal1 [expr {$x_down + $sign * 0.645}] [expr {$y - 0.3}] [expr {$sign * $rail_outer}] [expr {$y + 0.3}]
        rect via1 [expr {$sign * $rail_inner}] [expr {$y - 0.15}] [expr {$sign * $rail_outer}] [expr {$y + 0.15}]
        set gate_end [expr {$sign < 0 ? $low - 0.9 : $high + 0.9}]
        rect metal1 [expr {$x_down + $sign * 0.145}] [expr {$y + 0.66}] $gate_end [expr {$y + 0.89}]

        # pull-up from vvar0, its top end on the bank line
        set x_up [expr {$sign * [dict get $ru_x $bit]}]
        set y_up [expr {($row_y(bank2) + $row_y(bank10)) / 2.0}]
        device XRU$bit$side sky130_fd_pr__res_xhigh_po_0p35 {w 0.35 l 27 guard 0} $x_up $y_up
        set top [expr {$y_up + 14.5}]
        rect metal1 [expr {$x_up - 0.2}] [expr {$top - 0.5}] [expr {$x_up + 0.2}] [expr {$top + 0.5}]
        via via1 $x_up $top
        set x_drop [expr {$x_up + $sign * 0.9}]
        rect metal2 [expr {$x_up - $sign * 0.2}] [expr {$top - 0.2}] $x_drop [expr {$top + 0.2}]
        rect metal2 [expr {$x_drop - 0.2}] [expr {$y_line - 0.2}] [expr {$x_drop + 0.2}] [expr {$top + 0.2}]
        via via2 $x_drop $y_line
        set bottom [expr {$y_up - 14.5}]
        rect metal1 [expr {$x_up - 0.2}] [expr {$bottom - 0.5}] [expr {$x_up + 0.2}] [expr {$bottom + 0.5}]
        via12 $x_up $bottom
    }
}
set y_vvar0 [expr {($row_y(bank2) + $row_y(bank10)) / 2.0 - 14.5}]
rect metal3 -26.9 [expr {$y_vvar0 - 0.5}] 26.9 [expr {$y_vvar0 + 0.5}]

# VARACTOR GATE BIAS
# CDk sits on the axis; RBkP and RBkN reach its top plate through metal4 tabs.
foreach bit {0 1 2} row {var0 var1 var2} size {25.75 23.63 28.58} {
    set y $row_y($row)
    mim XCD$bit 22.4 0 $y
    pin vvar$bit metal4 -2.0 [expr {$y - 2.0}] 2.0 [expr {$y + 2.0}]
    foreach sign {-1 1} side {p n} {
        set x [expr {$sign * 16.5}]
        device XRB$bit$side sky130_fd_pr__res_high_po_0p35 {w 0.35 l 4.2} $x $y
        rect metal1 [expr {$x - 0.2}] [expr {$y + 2.1}] [expr {$x + 0.2}] [expr {$y + 4.1}]
        via12 $x [expr {$y + 3.1}]
        rect metal3 [expr {$x - $sign * 0.4}] [expr {$y + 2.6}] [expr {$sign * ($column_inner + 1.0)}] [expr {$y + 3.6}]
        rect metal1 [expr {$x - 0.2}] [expr {$y - 4.1}] [expr {$x + 0.2}] [expr {$y - 2.1}]
        via via1 $x [expr {$y - 3.1}]
        rect metal2 [expr {$x + $sign * 0.3}] [expr {$y - 3.4}] [expr {$sign * 12.6}] [expr {$y - 2.8}]
        rect metal2 [expr {$sign * 13.4}] [expr {$y - 3.5}] [expr {$sign * 12.6}] [expr {$y - 2.7}]
        rect metal3 [expr {$sign * 13.45}] [expr {$y - 3.55}] [expr {$sign * 12.55}] [expr {$y - 2.65}]
        rect via2 [expr {$sign * 13.35}] [expr {$y - 3.45}] [expr {$sign * 12.65}] [expr {$y - 2.75}]
        rect via3 [expr {$sign * 13.35}] [expr {$y - 3.45}] [expr {$sign * 12.65}] [expr {$y - 2.75}]
        rect metal4 [expr {$sign * 13.4}] [expr {$y - 3.5}] [expr {$sign * 10.5}] [expr {$y - 2.7}]

        # bottom plate to the rail
        rect metal3 [expr {$sign * 11.0}] [expr {$y - 9.0}] [expr {$sign * ($rail_outer + 0.2)}] [expr {$y - 7.0}]
        rect via2 [expr {$sign * $rail_inner}] [expr {$y - 8.8}] [expr {$sign * $rail_outer}] [expr {$y - 7.2}]
    }
}

# vvar0 from the pull-ups to CD0's top plate
set y_cd0 [expr {$row_y(var0) + 22.4 / 2.0}]
rect metal4 -10.0 $y_cd0 -8.0 [expr {$y_vvar0 + 0.5}]
rect via3 -9.8 [expr {$y_vvar0 - 0.45}] -8.2 [expr {$y_vvar0 + 0.45}]

# VARACTORS
# Each section: the lvt device above, its native devices below (inside one
# thick-oxide region). Gate bars rise to a metal3 gate line on the inner
# side; every strip is vtune, strapped in metal2 to an outer vtune line.
set vtune_x [expr {$outer_zone + 35.0}]
set sections {
    0 {lvt 4.09 22 0 10.8  nvt 4.895 19 0 1.0  nvt 4.895 19 0 -7.8}
    1 {lvt 4.0 17 0 10.0  nvt 5.0 15 0 0.5  nvt 5.0 15 0 -8.0}
    2 {lvt 4.0 19 0 12.0  nvt 5.0 15 0 2.2  nvt 5.0 15 1 2.2  nvt 5.0 15 0 -6.4  nvt 5.0 15 1 -6.4}
}
foreach {bit devices} $sections {
    set row var$bit
    set y_row $row_y($row)
    foreach sign {-1 1} side {p n} {
        set gate_line [expr {$outer_zone + 0.6}]
        set y_high -1e9
        set y_low 1e9
        set index 0
        foreach {flavour w nf column dy} $devices {
            set type [expr {$flavour eq "lvt" ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__nfet_03v3_nvt"}]
            set centre [expr {$column == 0 ? $outer_zone + 12.0 : $outer_zone + 26.0}]
            set x [expr {$sign * $centre}]
            set y [expr {$y_row + $dy}]
            device XMV$bit$side$index $type [list w $w l 0.5 nf $nf] $x $y
            set low [strip_x $x $nf 0.5 0]
            set high [strip_x $x $nf 0.5 $nf]
            set inner [expr {$column == 0 ? $gate_line - 0.25 : $centre - 6.5}]
            set edge [expr {$sign < 0 ? $high : $low}]
            set far [expr {$sign < 0 ? $low : $high}]
            foreach level {1 -1} {
                set y_bar [expr {$y + $level * ($w / 2.0 + 0.355)}]
                rect metal1 [expr {$sign * $inner}] [expr {$y + $level * ($w / 2.0 + 0.16)}] \
                    [expr {$far + $sign * 0.2}] [expr {$y + $level * ($w / 2.0 + 0.55)}]
                via12 [expr {$sign * ($inner + 0.3)}] $y_bar
                rect metal3 [expr {$sign * ($inner + 0.6)}] [expr {$y_bar - 0.3}] \
                    [expr {$sign * ($gate_line + 0.3)}] [expr {$y_bar + 0.3}]
                set y_high [expr {max($y_high, $y_bar)}]
                set y_low [expr {min($y_low, $y_bar)}]
            }
            set x_line [expr {$sign * ($vtune_x + 0.5)}]
            strap $x $y $w $nf 0.5 2 -1.0 1.0 [expr {min($edge, $x_line)}] [expr {max($edge, $x_line)}]
            incr index
        }
        rect metal3 [expr {$sign * ($gate_line - 0.3)}] [expr {$y_low - 0.3}] [expr {$sign * ($gate_line + 0.3)}] [expr {$y_high + 0.3}]
        rect metal3 [expr {$sign * ($row_outer($row) - 1.0)}] [expr {$y_row - 0.5}] [expr {$sign * ($gate_line + 0.3)}] [expr {$y_row + 0.5}]
    }
}

# VTUNE
foreach sign {-1 1} {
    rect metal2 [expr {$sign * $vtune_x}] [expr {$y_channel - 0.5}] [expr {$sign * ($vtune_x + 1.0)}] \
        [expr {$row_y(var0) + 13.0}]
    rect via2 [expr {$sign * ($vtune_x + 0.1)}] [expr {$y_channel - 0.4}] [expr {$sign * ($vtune_x + 0.9)}] [expr {$y_channel + 0.4}]
}
rect metal3 -[expr {$vtune_x + 1.0}] [expr {$y_channel - 0.5}] [expr {$vtune_x + 1.0}] [expr {$y_channel + 0.5}]
pin vtune metal3 -2.0 [expr {$y_channel - 0.5}] 2.0 [expr {$y_channel + 0.5}]

# TAIL ARRAY
# Row A is flipped, so its vss bar faces the rails above and its tail bar
# faces row B's. Each group is contiguous, with its own gate and leg straps.
set row_a [expr {$y_array}]
set row_b [expr {$row_a - 62.0}]
set groups_a {vosc 21 code4 16 code0 1 code1 2 code2 4}
set groups_b {code5 32 code3 8}
foreach groups [list $groups_a $groups_b] y [list $row_a $row_b] flip {-1 1} {
    set count 0
    foreach {net legs} $groups { incr count $legs }
    set x [expr {-($count - 1) / 2.0 * $leg_pitch}]
    set orient [expr {$flip < 0 ? "v" : "0"}]
    set number 0
    foreach {net legs} $groups {
        set first $x
        for {set leg 0} {$leg < $legs} {incr leg} {
            box values 0 0 0 0
            getcell vco_tail_leg $orient child 0 0 parent [um $x] [um $y]
            identify XT${net}_$leg
            set last $x
            set x [expr {$x + $leg_pitch}]
        }
        rect metal2 [expr {$first - 0.5}] [expr {$y + $flip * 3.55}] [expr {$last + 0.5}] [expr {$y + $flip * 4.85}]
        rect metal2 [expr {$first - 0.5}] [expr {$y + $flip * -1.36}] [expr {$last + 0.5}] [expr {$y + $flip * -1.68}]
        pin $net metal2 [expr {$first - 0.5}] [expr {$y + $flip * -1.36}] [expr {$last + 0.5}] [expr {$y + $flip * -1.68}]
    }
}

# the two tail bars, the metal5 trunk and the vss joints
set y_tail [expr {$row_a - 31.0}]
rect metal1 -0.6 [expr {$row_a - 28.0}] 0.6 [expr {$row_b + 28.0}]
rect metal1 -1.0 [expr {$y_tail - 0.8}] 1.0 [expr {$y_tail + 0.8}]
foreach layer {metal2 metal3 metal4} {
    rect $layer -1.2 [expr {$y_tail - 0.9}] 1.2 [expr {$y_tail + 0.9}]
}
foreach layer {via1 via2 via3 via4} {
    rect $layer -1.0 [expr {$y_tail - 0.8}] 1.0 [expr {$y_tail + 0.8}]
}
rect metal5 -1.5 [expr {$y_tail - 0.8}] 1.5 [expr {$y_pair - 0.3}]
foreach sign {-1 1} {
    rect via1 [expr {$sign * $rail_inner}] [expr {$row_a + 1.9}] [expr {$sign * $rail_outer}] [expr {$row_a + 2.25}]
    rect metal1 [expr {$sign * 60.0}] [expr {$row_b - 2.35}] [expr {$sign * 68.2}] [expr {$row_b - 1.8}]
    rect metal1 [expr {$sign * 66.0}] [expr {$row_a + 1.8}] [expr {$sign * 68.2}] [expr {$row_a + 2.35}]
    rect metal1 [expr {$sign * 67.6}] [expr {$row_b - 2.35}] [expr {$sign * 68.2}] [expr {$row_a + 2.35}]
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/vco_core.gds
quit -noprompt
