# ------------------------------------------------------------------------
# th_sampler.tcl    Magic layout of the sampling switches and hold capacitors
# ------------------------------------------------------------------------

# ------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------

# Widths are the netlist's totals, and each finger gets w/nf. Row devices are
# placed in table order from the outer edge towards the centre line, with
# their guard rings on the vss rail, so the devices on the switch gate, the
# top plate and the bottom plate stay together under the boost capacitor.
# Instances are x<stem>p and x<stem>n, and the side nets (b bs d g in t x
# hold phib_slow) take the side's letter. cross is the other side's hold
# node. Exits: left strips, gate, right strips, n-well tie.
#
#   stem  model  w     l     nf  left        gate        right       tie
set devices {
    hd    nfet   6     0.15  2   vss         phib_local  d           -
    hx    nfet   4     0.15  2   d           x           vss         -
    bs    nfet   4     0.15  2   in          ctb         bs          -
    bg    nfet   8     0.15  4   vss         phib_slow   b           -
    bi    nfet   6     0.15  2   b           g           bs          -
    sw    nfet   24    0.15  12  in          g           hold        -
    cg    nfet   6     0.15  2   d           vdd         g           -
    cv    pfet   8     0.15  4   vdd         ctb         g           vdd
    tg    pfet   8     0.15  4   t           x           g           t
    xc    pfet   1     0.15  1   x           g           t           vdd
    ch    pfet   4     0.15  2   vdd         g           t           vdd
    ct    pfet   4     0.15  2   t           ctb         vdd         vdd
    xu    pfet   3     0.15  2   x           phi_local   vdd         vdd
    xd    nfet   2     0.15  1   x           phi_local   vss         -
    ds    nfet   24    0.15  12  in          vss         cross       -
}

# shared inverter on the centre line, not mirrored (pull-down in the row, pull-up above the channel)
#   name  model  w     l     nf  left        gate        right       tie
set inverter_down {xctd  nfet   1     0.15  1   ctb         ct_local    vss         -}
set inverter_up   {xctu  pfet   1     0.15  1   ctb         ct_local    vdd         vdd}

# boost capacitor, bottom-plate resistor and slow phib filter of each side
# (distance from the centre line)
set boost_w        9.84
set boost_l        9.84
set boost_place    40.5
set weak_w         0.35
set weak_l         12
set weak_place     62.0
set slow_l         40
set slow_place     57.5
set slow_drop      49.5

# Shared filters, each over its own n-well tied to the driven end. Upright
# ones stand beside the inverter pull-up, flat ones lie above the boost
# capacitors.
#   name  l     x       lie      driven  filtered
set filters {
    xrph  6     -4.0    upright  phi     phi_local
    xrpb  4     4.0     upright  phib    phib_local
    xrct  60    0.0     flat     ct      ct_local
}
set filter_w       0.35

# ctb hold capacitor, on the positive side's free corner
set ctb_w          7
set ctb_l          7
set ctb_place      -20.0

# hold capacitor units, ABBA over BAAB (A = positive side)
set hold_w         11.03
set hold_l         11.03
set hold_pitch_x   14.0
set hold_pitch_y   13.0
set hold_pattern   {{A B B A} {B A A B}}

# ------------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------------

set ring_gap       2.4
set rail_y         17.0
set track_pitch    0.8
set track_width    0.4
# Track order matters. The gate track lies between tracks that follow the
# input, and the top-plate track beside the bottom plate's, so the boost
# charge is shared with little else. ct_local is held only through 60 kohm
# and lies between the supplies, since a clock track beside it lifted it
# above vdd. Each side's phib_slow is a short piece between phib_local and
# phib, which fall with it.
set tracks {in g t b bs x d vss ct_local vdd ctb phi_local phib_local phib_slow phib ct phi}

set side_nets {hold d x g t b bs in phib_slow}

# ------------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left   [grid [expr {min($x1, $x2)}]]
    set right  [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top    [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one via with the enclosures that the kit's rules ask for
proc via {kind x y} {
    switch $kind {
        mcon {
            square li    $x $y 0.17
            square mcon  $x $y 0.17
            square m1    $x $y 0.29
        }
        via1 {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            square via1  $x $y 0.26
        }
        flat1 {
            rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            square via1  $x $y 0.26
        }
        via2 {
            square m2    $x $y 0.37
            square m3    $x $y 0.37
            square via2  $x $y 0.28
        }
        via3 {
            square m3    $x $y 0.50
            square m4    $x $y 0.40
            square via3  $x $y 0.32
        }
    }
}

# m3 drops so far, and whether a new one would come too close to one of another net
set stubs {}
proc clash {net x y1 y2} {
    global stubs
    foreach other $stubs {
        lassign $other other_net other_x low high
        set apart [expr {abs($other_x - $x)}]
        set merged [expr {$other_net eq $net && $apart < 0.25}]
        if {!$merged && $apart < 0.7 \
                && min($y1, $y2) < $high + 0.35 && max($y1, $y2) > $low - 0.35} {
            return "m3 of $net at x $x clashes with m3 of $other_net at x $other_x"
        }
    }
    return ""
}

# a checked m3 drop, drawn with the tracks once every column is known
set drops_m3 {}
proc stub {net x y1 y2} {
    global stubs drops_m3
    set problem [clash $net $x $y1 $y2]
    if {$problem ne ""} {error $problem}
    lappend stubs [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    lappend drops_m3 [list $net $x $y1 $y2]
}

# exits wait until every device is placed, then each goes to its net's track
set exits {}
proc exit_to {net x y} {
    global exits
    lappend exits [list $net $x $y]
}

# a fresh device at its own spot, because Magic refuses a copy on top of another
set generated 0
proc generate {device name args} {
    global generated
    incr generated
    box values [expr {$generated * 60}]um -400um [expr {$generated * 60}]um -400um
    magic::gencell sky130::$device $name {*}$args
}

# place a generated cell with its own origin at (x, y); flip mirrors it
proc place {name x y {flip 1} {turn 0}} {
    select cell $name
    if {$flip < 0} {sideways}
    if {$turn} {clockwise 90}
    lassign [box values] left bottom right top
    set width  [expr {($right - $left) * 0.005}]
    set height [expr {($top - $bottom) * 0.005}]
    set left   [grid [expr {$x - $width / 2.0}]]
    set bottom [grid [expr {$y - $height / 2.0}]]
    move to ${left}um ${bottom}um
}

# half-width and half-height of the guard ring's centre line
proc ring {name} {
    set cell [instance list celldef $name]
    lassign [cellname list property $cell FIXED_BBOX] left bottom right top
    return [list [expr {$right * 0.005}] [expr {$top * 0.005}]]
}

# ring of a device as the generator would draw it, from a copy that is deleted again
proc ring_of {model w l nf} {
    generate sky130_fd_pr__${model}_01v8 probe w [expr {double($w) / $nf}] l $l nf $nf
    set size [ring probe]
    select cell probe
    delete
    return $size
}

proc side_net {net side} {
    global side_nets
    if {$net eq "cross"} {return [expr {$side eq "p" ? "hold_n" : "hold_p"}]}
    if {[lsearch -exact $side_nets $net] < 0} {return $net}
    if {$net eq "hold"} {return hold_$side}
    return $net$side
}

# ------------------------------------------------------------------------
# transistor with its fingers joined
# ------------------------------------------------------------------------

# Strips of even index join on an m2 strap above the centre and leave to the
# left, odd strips below the centre and to the right. Gate contacts alternate
# top and bottom at this length, so both gate bars are joined by an m1 link
# left of the first strip. x, y: cell origin; flip: -1 mirrors left and right.
proc mos {name model w l nf x y flip left gate right tie gate_side} {
    set finger [expr {double($w) / $nf}]
    generate sky130_fd_pr__${model}_01v8 $name w $finger l $l nf $nf
    place $name $x $y $flip
    lassign [ring $name] ring_x ring_y

    set pitch 0.48
    set half  [expr {$finger / 2.0}]
    set pad   [expr {$model eq "pfet" ? 0.32 : 0.275}]
    set strap [expr {max(0.21, $finger / 4.0)}]
    set first [expr {-$nf * $pitch / 2.0}]

    # strips and straps
    set left_x  [expr {-$ring_x - 0.8}]
    set right_x [expr {$ring_x + 0.8}]
    set last_even $first
    set first_odd [expr {$first + $pitch}]
    for {set k 0} {$k <= $nf} {incr k} {
        set u [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} {
            via via1 [expr {$x + $flip * $u}] [expr {$y + $strap}]
            set last_even $u
        } else {
            via via1 [expr {$x + $flip * $u}] [expr {$y - $strap}]
        }
    }
    rect m2 [expr {$x + $flip * $left_x}] [expr {$y + $strap - 0.13}] \
            [expr {$x + $flip * ($last_even + 0.16)}] [expr {$y + $strap + 0.13}]
    rect m2 [expr {$x + $flip * ($first_odd - 0.16)}] [expr {$y - $strap - 0.13}] \
            [expr {$x + $flip * $right_x}] [expr {$y - $strap + 0.13}]
    exit_to $left  [expr {$x + $flip * $left_x}]  [expr {$y + $strap}]
    exit_to $right [expr {$x + $flip * $right_x}] [expr {$y - $strap}]

    # gate bars, link and exit
    set bar_low  [expr {$half + $pad - 0.115}]
    set bar_high [expr {$half + $pad + 0.115}]
    if {$nf == 1} {
        set gate_u 0.0
    } else {
        set gate_u [expr {$first - 0.5}]
        set top_end    $first
        set bottom_end $first
        for {set i 0} {$i < $nf} {incr i} {
            set centre [expr {$first + ($i + 0.5) * $pitch}]
            if {$i % 2} {set top_end $centre} else {set bottom_end $centre}
        }
        rect m1 [expr {$x + $flip * ($first - 0.66)}] [expr {$y + $bar_low}] \
                [expr {$x + $flip * ($top_end + 0.145)}] [expr {$y + $bar_high}]
        rect m1 [expr {$x + $flip * ($first - 0.42)}] [expr {$y - $bar_high}] \
                [expr {$x + $flip * ($bottom_end + 0.145)}] [expr {$y - $bar_low}]
        rect m1 [expr {$x + $flip * ($first - 0.42)}] [expr {$y - $bar_high}] \
                [expr {$x + $flip * ($first - 0.28)}] [expr {$y + $bar_high}]
    }
    set gate_y [expr {$gate_side eq "top" ? $y + $half + $pad : $y - $half - $pad}]
    if {$nf == 1} {
        # the kit's lone gate pad is under the minimum m1 area
        foreach pad_y [list [expr {$y + $half + $pad}] [expr {$y - $half - $pad}]] {
            rect m1 [expr {$x - 0.2}] [expr {$pad_y - 0.115}] [expr {$x + 0.2}] [expr {$pad_y + 0.115}]
        }
    }
    via flat1 [expr {$x + $flip * $gate_u}] $gate_y
    exit_to $gate [expr {$x + $flip * $gate_u}] $gate_y

    # n-well tie at the top right corner of the ring
    if {$tie ne "-"} {
        set tie_x [expr {$x + $flip * $ring_x}]
        set tie_y [expr {$y + $ring_y}]
        via mcon $tie_x $tie_y
        via flat1 $tie_x $tie_y
        exit_to $tie $tie_x $tie_y
    }
    return [list $ring_x $ring_y]
}

# ------------------------------------------------------------------------
# start
# ------------------------------------------------------------------------

load th_sampler
box values 0 0 0 0

# ------------------------------------------------------------------------
# transistor row, both sides
# ------------------------------------------------------------------------

# from the centre line outwards, past the shared pull-down on x = 0
set order {}
set widths {}
foreach {stem model w l nf left gate right tie} $devices {
    lappend order [list $stem $model $w $l $nf $left $gate $right $tie]
    lappend widths [ring_of $model $w $l $nf]
}
lassign $inverter_down name model w l nf
lassign [ring_of $model $w $l $nf] centre_ring
set position $centre_ring
set placements {}
for {set i [expr {[llength $order] - 1}]} {$i >= 0} {incr i -1} {
    lassign [lindex $widths $i] ring_x ring_y
    set centre [expr {$position + $ring_gap + $ring_x}]
    set position [expr {$centre + $ring_x}]
    lappend placements $i $centre $ring_y
}
set row_extent $position

set row_top $rail_y
foreach {i centre ring_y} $placements {
    lassign [lindex $order $i] stem model w l nf left gate right tie
    foreach side {p n} sign {-1 1} {
        set flip [expr {-$sign}]
        set y [expr {$rail_y + $ring_y}]
        mos x$stem$side $model $w $l $nf [expr {$sign * $centre}] $y $flip \
            [side_net $left $side] [side_net $gate $side] [side_net $right $side] \
            [side_net $tie $side] top
        set row_top [expr {max($row_top, $y + $ring_y)}]
    }
}

# shared inverter pull-down on the centre line
lassign $inverter_down name model w l nf left gate right tie
lassign [ring_of $model $w $l $nf] ring_x ring_y
mos $name $model $w $l $nf 0 [expr {$rail_y + $ring_y}] 1 $left $gate $right $tie top
set row_top [expr {max($row_top, $rail_y + 2 * $ring_y)}]

# ------------------------------------------------------------------------
# vss rail on the p-tap guard rings
# ------------------------------------------------------------------------

set rail_end [expr {$row_extent + 2.5}]
rect m1 -$rail_end [expr {$rail_y - 0.145}] $rail_end [expr {$rail_y + 0.145}]
proc rail_contacts {x ring_x} {
    global rail_y
    for {set u [expr {-$ring_x + 0.3}]} {$u <= $ring_x - 0.3} {set u [expr {$u + 0.5}]} {
        via mcon [expr {$x + $u}] $rail_y
    }
}
foreach {i centre ring_y} $placements {
    lassign [lindex $order $i] stem model
    if {$model ne "nfet"} {continue}
    lassign [lindex $widths $i] ring_x
    rail_contacts -$centre $ring_x
    rail_contacts $centre $ring_x
}
rail_contacts 0 $centre_ring

# rail to the vss track at both ends
foreach x [list [expr {-$row_extent - 1.8}] [expr {$row_extent + 1.8}]] {
    via via1 $x $rail_y
    exit_to vss $x $rail_y
}

# ------------------------------------------------------------------------
# channel
# ------------------------------------------------------------------------

set channel_y [expr {$row_top + 1.2}]
set track_y {}
set k 0
foreach net $tracks {
    dict set track_y $net [expr {$channel_y + $k * $track_pitch}]
    incr k
}
set channel_top [expr {$channel_y + ($k - 1) * $track_pitch}]
set upper_y [expr {$channel_top + 1.5}]

proc track_of {net} {
    global track_y
    foreach {base} [dict keys $track_y] {
        if {$net eq $base} {return [dict get $track_y $base]}
        foreach side {p n} {
            if {[side_net $base $side] eq $net} {return [dict get $track_y $base]}
        }
    }
    error "no track for net $net"
}

# ------------------------------------------------------------------------
# upper devices
# ------------------------------------------------------------------------

# shared inverter pull-up between the phi and phib filters
lassign $inverter_up name model w l nf left gate right tie
lassign [ring_of $model $w $l $nf] ring_x ring_y
mos $name $model $w $l $nf 0 [expr {$upper_y + $ring_y}] 1 $left $gate $right $tie bottom

# MIM with both plates brought down to exits on m2 just below it, so that a
# drop moved to a free column still reaches them
proc mim {name w l x y flip top bottom top_x} {
    generate sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    place $name $x $y $flip
    set via_y [expr {$y - $l / 2.0 - 1.7}]
    rect m4 [expr {$top_x - 0.5}] $via_y [expr {$top_x + 0.5}] [expr {$y - $l / 2.0 + 1.0}]
    via via3 $top_x $via_y
    via via2 $top_x $via_y
    exit_to $top $top_x $via_y
    set bottom_x [expr {$x + $flip * 1.5}]
    rect m3 [expr {$bottom_x - 0.15}] $via_y [expr {$bottom_x + 0.15}] [expr {$y - $l / 2.0 - 0.1}]
    via via2 $bottom_x $via_y
    exit_to $bottom $bottom_x $via_y
}

set flat_y [expr {$upper_y + 2.0 + $boost_l + 0.4 + 1.5}]

# Each side's boost capacitor sits between its top-plate devices and its
# bottom-plate devices, top plate towards the centre line. The weak path
# lies flat beyond it. The slow phib filter lies in the top row above the
# bottom-plate devices, filtered end outwards.
foreach side {p n} sign {-1 1} {
    set flip $sign

    set x [expr {$sign * $boost_place}]
    set y [expr {$upper_y + 2.0 + $boost_l / 2.0 + 0.2}]
    # top plate down the column of a row exit on the same net where one lies under the plate
    set top_x [expr {$x + $flip * -2.5}]
    foreach entry $exits {
        lassign $entry net exit_x
        set u [expr {$flip * ($exit_x - $x)}]
        if {$net eq "t$side" && $u > -$boost_w / 2.0 && $u < $boost_w / 2.0 - 1.5
                && abs($u + 1.0) < abs($flip * ($top_x - $x) + 1.0)} {
            set top_x $exit_x
        }
    }
    mim xcb$side $boost_w $boost_l $x $y $flip t$side b$side $top_x

    set name xrw$side
    generate sky130_fd_pr__res_high_po_0p35 $name w $weak_w l $weak_l
    lassign [ring $name] ring_x ring_y
    set x [expr {$sign * $weak_place}]
    set y [expr {$upper_y + $ring_x}]
    place $name $x $y 1 1
    set end [expr {$weak_l / 2.0 + 1.0}]
    foreach u [list $end -$end] net [list in$side bs$side] {
        via via1 [expr {$x + $sign * $u}] $y
        exit_to $net [expr {$x + $sign * $u}] $y
    }

    set name xrbs$side
    generate sky130_fd_pr__res_high_po_0p35 $name w $filter_w l $slow_l n_guard 1
    lassign [ring $name] ring_x ring_y
    set x [expr {$sign * $slow_place}]
    set y [expr {$flat_y + $ring_x}]
    place $name $x $y 1 1
    set end [expr {$slow_l / 2.0 + 1.0}]
    set filtered_x [expr {$x + $sign * $end}]
    set driven_x   [expr {$x - $sign * $end}]
    via via1 $filtered_x $y
    exit_to phib_slow$side $filtered_x $y
    via mcon $driven_x [expr {$y - $ring_x}]
    via via1 $driven_x [expr {$y - $ring_x}]
    rect m2 [expr {$driven_x - 0.13}] [expr {$y - $ring_x}] [expr {$driven_x + 0.13}] $y
    via via1 $driven_x $y
    # The driven end lies over the boost capacitor, so it leaves along the
    # top of the ring and drops beyond the capacitor.
    set jog_y [expr {$y + $ring_x + 0.6}]
    set drop_x [expr {$sign * $slow_drop}]
    rect m2 [expr {$driven_x - 0.13}] $y [expr {$driven_x + 0.13}] [expr {$jog_y + 0.13}]
    rect m2 $driven_x [expr {$jog_y - 0.13}] $drop_x [expr {$jog_y + 0.13}]
    exit_to phib $drop_x $jog_y
}

# ctb capacitor, bottom plate on vss
set y [expr {$upper_y + 2.0 + $ctb_l / 2.0 + 0.2}]
mim xccb $ctb_w $ctb_l $ctb_place $y 1 ctb vss [expr {$ctb_place - 2.5}]

# shared filters
foreach {name l x lie driven filtered} $filters {
    generate sky130_fd_pr__res_high_po_0p35 $name w $filter_w l $l n_guard 1
    lassign [ring $name] ring_x ring_y
    set end [expr {$l / 2.0 + 1.0}]
    if {$lie eq "upright"} {
        # filtered end down, driven end up and out on an m2 jog, tie at the inner top corner
        set sign [expr {$x < 0 ? -1 : 1}]
        set y [expr {$upper_y + $ring_y}]
        place $name $x $y
        via via1 $x [expr {$y - $end}]
        exit_to $filtered $x [expr {$y - $end}]
        set jog [expr {$x + $sign * ($ring_x + 0.7)}]
        via via1 $x [expr {$y + $end}]
        rect m2 $x [expr {$y + $end - 0.13}] $jog [expr {$y + $end + 0.13}]
        exit_to $driven $jog [expr {$y + $end}]
        set tie_x [expr {$x - $sign * $ring_x}]
        set tie_y [expr {$y + $ring_y}]
    } else {
        # filtered end left, driven end right with the tie on the ring below it
        set y [expr {$flat_y + $ring_x}]
        place $name $x $y 1 1
        via via1 [expr {$x - $end}] $y
        exit_to $filtered [expr {$x - $end}] $y
        via via1 [expr {$x + $end}] $y
        set tie_x [expr {$x + $end}]
        set tie_y [expr {$y - $ring_x}]
        rect m2 [expr {$tie_x - 0.13}] $tie_y [expr {$tie_x + 0.13}] $y
    }
    via mcon $tie_x $tie_y
    via via1 $tie_x $tie_y
    exit_to $driven $tie_x $tie_y
}

# ------------------------------------------------------------------------
# hold capacitor array
# ------------------------------------------------------------------------

set hold_plate_x [expr {$hold_w / 2.0 + 0.93}]
set hold_plate_y [expr {$hold_l / 2.0 + 0.2}]
set hold_top     [expr {$hold_l / 2.0 - 0.195}]
set array_top    [expr {$hold_pitch_y / 2.0 + $hold_plate_y}]

set units {}
set stub_x {}
foreach pattern $hold_pattern row_sign {1 -1} {
    set column 0
    foreach letter $pattern {
        set x [expr {($column - 1.5) * $hold_pitch_x}]
        set y [expr {$row_sign * $hold_pitch_y / 2.0}]
        set side [expr {$letter eq "A" ? "p" : "n"}]
        dict incr units $side
        set name xh[dict get $units $side]$side
        generate sky130_fd_pr__cap_mim_m3_1 $name w $hold_w l $hold_l
        place $name $x $y
        lappend stub_x [list $row_sign $side [expr {$x - 0.73}] [expr {$y + $row_sign * $hold_top}]]
        incr column
    }
}

# one vss bottom plate under every unit
set sheet_x [expr {1.5 * $hold_pitch_x + $hold_plate_x}]
rect m3 -$sheet_x -$array_top $sheet_x $array_top

# Row 1 leaves upwards and row 2 downwards. The near bus is m3 and the far bus
# m4, so that the far side's stubs cross the near bus. Row 2 repeats row 1
# turned by 180 degrees, so hold_p and hold_n see the same wiring.
set near_y [expr {$array_top + 1.6}]
set far_y  [expr {$array_top + 2.8}]

# The switch output drops straight onto its upper bus, on m4 for the far bus
# and on m3 for the near one, and the same column runs down the array's edge
# on m4 to the lower bus. The edge keeps clear of the outer units' top plates.
set drops {}
set cross_drops {}
foreach entry $exits {
    lassign $entry net x y
    if {![string match hold_* $net]} {continue}
    if {($net eq "hold_p") == ($x < 0)} {
        dict set drops $net [list $x $y]
    } else {
        lappend cross_drops [list $net $x $y]
    }
}
set drop_x [expr {abs([lindex [dict get $drops hold_p] 0])}]
set hold_edge [expr {max($drop_x, $sheet_x + 1.2)}]
if {$hold_edge > $drop_x && $hold_edge - $drop_x < 1.1} {
    error "the switch output at $drop_x lands beside the array edge at $hold_edge"
}

foreach row_sign {1 -1} near_side {n p} far_side {p n} {
    set near_low 1e9
    set near_high -1e9
    set far_low 1e9
    set far_high -1e9
    foreach entry $stub_x {
        lassign $entry sign side x y
        if {$sign != $row_sign} {continue}
        if {$side eq $near_side} {
            set end [expr {$row_sign * $near_y}]
            rect m4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$end + $row_sign * 0.3}]
            via via3 $x $end
            set near_low  [expr {min($near_low, $x)}]
            set near_high [expr {max($near_high, $x)}]
        } else {
            set end [expr {$row_sign * $far_y}]
            rect m4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$end + $row_sign * 0.3}]
            set far_low  [expr {min($far_low, $x)}]
            set far_high [expr {max($far_high, $x)}]
        }
    }
    set near_edge [expr {$near_side eq "p" ? -$hold_edge : $hold_edge}]
    set far_edge  [expr {$far_side eq "p" ? -$hold_edge : $hold_edge}]
    set y [expr {$row_sign * $near_y}]
    rect m3 [expr {min($near_low, $near_edge) - 0.5}] [expr {$y - 0.3}] \
            [expr {max($near_high, $near_edge) + 0.5}] [expr {$y + 0.3}]
    via via3 $near_edge $y
    set y [expr {$row_sign * $far_y}]
    rect m4 [expr {min($far_low, $far_edge) - 0.5}] [expr {$y - 0.3}] \
            [expr {max($far_high, $far_edge) + 0.5}] [expr {$y + 0.3}]
}

# drop from a switch output onto its hold node's upper bus: m4 to the far
# bus for hold_p, m3 to the near one for hold_n
proc bus_drop {net x y} {
    global far_y near_y stubs
    if {$net eq "hold_p"} {
        via via3 $x $y
        rect m4 [expr {$x - 0.5}] [expr {$far_y - 0.3}] [expr {$x + 0.5}] $y
        lappend stubs [list hold_p $x [expr {$far_y - 0.3}] $y]
    } else {
        rect m3 [expr {$x - 0.3}] [expr {$near_y - 0.3}] [expr {$x + 0.3}] $y
        lappend stubs [list hold_n $x [expr {$near_y - 0.3}] $y]
    }
    via via2 $x $y
}

foreach side {p n} sign {-1 1} {
    lassign [dict get $drops hold_$side] x y
    set edge [expr {$sign * $hold_edge}]
    bus_drop hold_$side $x $y
    rect m4 [expr {$edge - 0.5}] [expr {-$far_y - 0.3}] [expr {$edge + 0.5}] [expr {$far_y + 0.3}]
}

# Each dummy switch stands beside the centre line on the other side's half
# and drops straight onto its hold node's upper bus, which passes under it.
foreach entry $cross_drops {
    lassign $entry net x y
    if {abs($x) > $hold_pitch_x / 2.0 - 1.5} {
        error "the dummy switch output at $x lies beyond the upper buses"
    }
    bus_drop $net $x $y
}

# vss from the rail to the bottom plate between the rows, on m2 under the buses
foreach x [list [expr {-$hold_pitch_x - 0.5}] -0.7 [expr {$hold_pitch_x - 0.7}]] {
    via via1 $x $rail_y
    rect m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $rail_y
    via via2 $x 0
}

# ------------------------------------------------------------------------
# channel tracks and drops
# ------------------------------------------------------------------------

# Row exits keep their columns, which the row's spacing keeps apart. An exit
# from above takes the nearest free column and reaches it on an m2 jog, so a
# resized row needs no new positions above the channel.
foreach entry $exits {
    lassign $entry net x y
    if {[string match hold_* $net] || $y > $channel_top} {continue}
    stub $net $x $y [track_of $net]
}
foreach entry $exits {
    lassign $entry net x y
    if {[string match hold_* $net] || $y < $channel_top} {continue}
    set track [track_of $net]
    set column ""
    for {set step 0} {$step <= 40 && $column eq ""} {incr step} {
        if {$step > 0 && $step < 8} {continue}
        foreach shift [list [expr {$step * 0.1}] [expr {-$step * 0.1}]] {
            set candidate [expr {$x + $shift}]
            if {$column eq "" && [clash $net $candidate $y $track] eq ""} {
                set column $candidate
            }
        }
    }
    if {$column eq ""} {error "no free column near x $x for $net"}
    if {abs($column - $x) > 0.001} {
        rect m2 $x [expr {$y - 0.13}] $column [expr {$y + 0.13}]
    }
    stub $net $column $y $track
}

set spans {}
foreach entry $drops_m3 {
    lassign $entry net x
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
dict for {net span} $spans {
    lassign $span low high
    set y [track_of $net]
    rect m2 [expr {$low - 0.5}] [expr {$y - $track_width / 2.0}] [expr {$high + 0.5}] [expr {$y + $track_width / 2.0}]
}
foreach entry $drops_m3 {
    lassign $entry net x y1 y2
    rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via via2 $x $y1
    via via2 $x $y2
}

# ------------------------------------------------------------------------
# port labels
# ------------------------------------------------------------------------

foreach {port net} {vdd vdd inp inp inn inn phi phi phib phib ct ct} {
    lassign [dict get $spans $net] low high
    set y [track_of $net]
    box values [grid $low]um [grid [expr {$y - 0.1}]]um [grid [expr {$low + 0.2}]]um [grid [expr {$y + 0.1}]]um
    label $port c metal2
}
box values [grid -$rail_end]um [grid [expr {$rail_y - 0.1}]]um [grid [expr {-$rail_end + 0.2}]]um [grid [expr {$rail_y + 0.1}]]um
label vss c metal1
foreach port {hold_p hold_n} sign {-1 1} {
    set x [expr {$sign * $hold_edge}]
    box values [grid [expr {$x - 0.2}]]um [grid -1.0]um [grid [expr {$x + 0.2}]]um [grid 1.0]um
    label $port c metal4
}

# ------------------------------------------------------------------------
# save
# ------------------------------------------------------------------------

select top cell
lassign [box values] left bottom right top
set width  [expr {($right - $left) * 0.005}]
set height [expr {($top - $bottom) * 0.005}]
puts [format "th_sampler bounding box %.2f um x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
save th_sampler
writeall force
gds write th_sampler.gds
quit -noprompt
