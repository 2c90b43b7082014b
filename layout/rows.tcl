# Rows, channels and trunks for the analog layouts

set bus_width 0.3
set bus_pitch 0.6
set riser_width 0.2
set device_gap 0.8
set row_gap 0.6
set trunk_pitch 0.8
set well_margin 0.6
set narrow_width 0.6

set buses [dict create]
set spans [dict create]
set pending {}
set reach [dict create]
set left_extent 0
set right_extent 0

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Repeat a net for every finger, or alternate two nets over the strips
proc fingers {net count} {
    return [lrepeat $count $net]
}

proc strips {outer inner count} {
    set nets [list $outer]
    for {set k 0} {$k < $count} {incr k} {
        lappend nets [expr {$k % 2 ? $outer : $inner}]
    }
    return $nets
}

proc widen {x1 x2} {
    global left_extent right_extent
    set left_extent [expr {min($left_extent, $x1)}]
    set right_extent [expr {max($right_extent, $x2)}]
}

# Return the bounding box of one layer in a cell
proc extent {cell layer} {
    load $cell
    select top cell
    set whole [box values]
    select clear
    box {*}[lmap value $whole {format %sum $value}]
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# Generate a transistor and measure it relative to the centre of its gates
#
# Gates of a device are joined by the generator when asked. Short fingers
# must be, because their separate gate contacts are closer than M1.b.
proc make_device {type w l nf {joined 0}} {
    global narrow_width
    set vias [expr {$w < $narrow_width ? 0 : 100}]
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
        guard 0 doports 0 topc 1 botc 0 viasrc $vias viadrn $vias conn_gates $joined]
    set gate [expr {$type eq "sg13_lv_pmos" ? "pfet" : "nfet"}]
    lassign [extent $cell $gate] gx1 gy1 gx2 gy2
    lassign [extent $cell polycont] cx1 cy1 cx2 cy2
    lassign [extent $cell *] bx1 by1 bx2 by2
    set xc [expr {($gx1 + $gx2) / 2.0}]
    set yc [expr {($gy1 + $gy2) / 2.0}]
    set bottom [expr {$by1 - $yc}]
    if {!$vias} {
        set bottom [expr {min($bottom, -$w / 2.0 - 0.6)}]
    }
    return [dict create cell $cell xc $xc yc $yc w $w l $l nf $nf vias $vias \
        left [expr {$bx1 - $xc}] right [expr {$bx2 - $xc}] \
        bottom $bottom top [expr {$by2 - $yc}] \
        contact [expr {($cy1 + $cy2) / 2.0 - $yc}] \
        pitch [expr {$nf > 1 ? ($gx2 - $gx1 - $l) / ($nf - 1) : $l + 0.38}]]
}

# Bring a strip of a narrow device down to a via below its diffusion
proc strip_via {x y w} {
    set yv [expr {$y - $w / 2.0 - 0.35}]
    rect m1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] $yv
    square m1 $x $yv 0.3
    square via1 $x $yv 0.2
    square m2 $x $yv 0.3
    return $yv
}

# Place a row of devices centred on x = 0 above y_low and return its top
#
# Each entry is {instance geometry strip_nets gate_nets}. Strips connect
# to the channel below, gates to the channel above. An entry {tie NET KIND H}
# puts a well tie of height H between two devices, and {gap W} leaves W of
# room, for example between two wells. The span of each device is kept in
# spans under its instance name.
proc place_row {devices y_low below above} {
    global top device_gap row_gap pending spans
    set width 0
    set bottom 0
    set top_edge 0
    foreach entry $devices {
        lassign $entry label geometry
        if {$label eq "tie"} {
            set width [expr {$width + 0.3}]
            continue
        }
        if {$label eq "gap"} {
            set width [expr {$width + $geometry}]
            continue
        }
        set width [expr {$width + [dict get $geometry right] - [dict get $geometry left]}]
        set bottom [expr {min($bottom, [dict get $geometry bottom])}]
        set top_edge [expr {max($top_edge, [dict get $geometry top])}]
    }
    set width [expr {$width + $device_gap * ([llength $devices] - 1)}]
    set y [snap [expr {$y_low + $row_gap - $bottom}]]
    set x [expr {-$width / 2.0}]
    load $top
    foreach entry $devices {
        if {[lindex $entry 0] eq "tie"} {
            lassign $entry label net kind height
            tap $net $kind [expr {$x + 0.15}] $y $height $below
            load $top
            set x [expr {$x + 0.3 + $device_gap}]
            continue
        }
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1] + $device_gap}]
            continue
        }
        lassign $entry label geometry strip_nets gate_nets
        set xg [snap [expr {$x - [dict get $geometry left]}]]
        box 0 0 0 0
        getcell [dict get $geometry cell] child [dict get $geometry xc]um \
            [dict get $geometry yc]um parent ${xg}um ${y}um
        identify $label
        set pitch [dict get $geometry pitch]
        set nf [dict get $geometry nf]
        if {[llength $gate_nets] != $nf || [llength $strip_nets] != $nf + 1} {
            error "$label: $nf fingers need [expr {$nf + 1}] strips and $nf gates"
        }
        set first [expr {$xg - ($nf - 1) * $pitch / 2.0}]
        set k 0
        foreach net $gate_nets {
            lappend pending [list $above $net [expr {$first + $k * $pitch}] \
                [expr {$y + [dict get $geometry contact]}] up]
            incr k
        }
        set k 0
        foreach net $strip_nets {
            set xs [expr {$first + ($k - 0.5) * $pitch}]
            set ys $y
            if {![dict get $geometry vias]} {
                set ys [strip_via $xs $y [dict get $geometry w]]
            }
            lappend pending [list $below $net $xs $ys down]
            incr k
        }
        dict set spans $label [list $x [expr {$x + [dict get $geometry right] - [dict get $geometry left]}]]
        set x [expr {$x + [dict get $geometry right] - [dict get $geometry left] + $device_gap}]
    }
    widen [expr {-$width / 2.0}] [expr {$width / 2.0}]
    puts [format "%s: row of %d devices, %.2f um wide, at y = %.2f um" \
        $top [llength $devices] $width $y]
    return [list [expr {-$width / 2.0}] [expr {$width / 2.0}] $y [expr {$y + $top_edge}]]
}

# Draw a well tie column of height h centred at (x, y), joined to the channel below
proc tap {net kind x y h below} {
    global top pending
    load $top
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    set hh [expr {$h / 2.0}]
    rect $diff [expr {$x - 0.15}] [expr {$y - $hh}] [expr {$x + 0.15}] [expr {$y + $hh}]
    rect $cont [expr {$x - 0.08}] [expr {$y - $hh + 0.07}] [expr {$x + 0.08}] [expr {$y + $hh - 0.07}]
    rect m1 [expr {$x - 0.15}] [expr {$y - $hh + 0.02}] [expr {$x + 0.15}] [expr {$y + $hh - 0.02}]
    rect via1 [expr {$x - 0.1}] [expr {$y - $hh + 0.1}] [expr {$x + 0.1}] [expr {$y + $hh - 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - $hh + 0.055}] [expr {$x + 0.1}] [expr {$y + $hh - 0.055}]
    lappend pending [list $below $net $x $y down]
    widen [expr {$x - 0.15}] [expr {$x + 0.15}]
}

# Put ties at both ends of a row and return the outer edges of the ties
proc tie_row {row net kind h below} {
    lassign $row x1 x2 y
    set left [expr {$x1 - 0.75}]
    set right [expr {$x2 + 0.75}]
    tap $net $kind $left $y $h $below
    tap $net $kind $right $y $h $below
    return [list [expr {$left - 0.15}] [expr {$right + 0.15}]]
}

# Place the buses of a channel from y upwards and return the y above them
#
# Strips go down on Metal2 to a Metal3 bus in the channel below their row,
# gates go up to the channel above. Risers from the row below reach the lower
# list and risers from the row above the upper list, so the two never meet.
# A net that ends one list and starts the other gets one bus.
proc channel {name lower upper y} {
    global buses bus_pitch
    set y [expr {$y + $bus_pitch / 2.0}]
    set shared [expr {[lindex $lower end] ne "" && [lindex $lower end] eq [lindex $upper 0]}]
    set index 0
    foreach net $lower {
        dict set buses $name lower $net [snap $y]
        if {$shared && $index == [llength $lower] - 1} {
            dict set buses $name upper $net [snap $y]
        }
        set y [expr {$y + $bus_pitch}]
        incr index
    }
    foreach net [lrange $upper $shared end] {
        dict set buses $name upper $net [snap $y]
        set y [expr {$y + $bus_pitch}]
    }
    return [expr {$y - $bus_pitch / 2.0}]
}

proc bus_y {chan group net} {
    global buses
    if {[dict exists $buses $chan $group $net]} {
        return [dict get $buses $chan $group $net]
    }
    error "no bus for $net in the $group part of channel $chan"
}

proc via2_at {x y} {
    square via2 $x $y 0.2
}

proc riser {x y1 y2} {
    global riser_width
    set half [expr {$riser_width / 2.0}]
    rect m2 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Draw every riser, join the buses of each net by trunks, then draw the buses
#
# Trunks are Metal2 columns at the sides of the block. Nets named in sides
# get the innermost tracks, in that order, and the others alternate.
proc route {sides} {
    global top pending buses reach trunk_pitch bus_width left_extent right_extent
    load $top
    foreach item $pending {
        lassign $item chan net x y direction
        set group [expr {$direction eq "up" ? "lower" : "upper"}]
        set yb [bus_y $chan $group $net]
        if {$yb < $y} {
            riser $x [expr {$yb - 0.15}] $y
        } else {
            riser $x $y [expr {$yb + 0.15}]
        }
        via2_at $x $yb
        dict lappend reach "$chan $net $yb" $x
    }

    # Find nets with more than one bus
    set places [dict create]
    dict for {chan groups} $buses {
        dict for {group nets} $groups {
            dict for {net y} $nets {
                if {[dict exists $reach "$chan $net $y"]} {
                    dict set places $net $y "$chan $net $y"
                }
            }
        }
    }
    set trunks 0
    set left_x [expr {$left_extent - 1.5}]
    set right_x [expr {$right_extent + 1.5}]
    set side left
    set order [dict keys $sides]
    foreach net [dict keys $places] {
        if {$net ni $order} {lappend order $net}
    }
    foreach net $order {
        if {![dict exists $places $net]} continue
        set found [dict get $places $net]
        if {[dict size $found] < 2} continue
        if {[dict exists $sides $net]} {set side [dict get $sides $net]}
        if {$side eq "left"} {
            set x $left_x
            set left_x [expr {$left_x - $trunk_pitch}]
            set side right
        } else {
            set x $right_x
            set right_x [expr {$right_x + $trunk_pitch}]
            set side left
        }
        set ys [dict keys $found]
        foreach yb $ys {
            via2_at $x $yb
            dict lappend reach [dict get $found $yb] $x
        }
        rect m2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        incr trunks
    }
    puts "$top: [llength $pending] risers, $trunks trunks"

    set half [expr {$bus_width / 2.0}]
    dict for {key xs} $reach {
        lassign $key chan net yb
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$yb - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$yb + $half}]
    }
}

# Stack Via2 to Via4 at (x, y) on a Metal5 plate or island
proc via_stack {x y} {
    foreach layer {m2 m3 m4} {square $layer $x $y 0.4}
    foreach via {via2 via3 via4} {square $via $x $y 0.2}
}

# Place a MIM capacitor of side s centred at (cx, cy) with both plates brought
# down to the channel below, the bottom plate at x = bx on a Metal5 tab and
# the top plate at x = tx through TopVia1 onto a Metal5 island.
#
# Via4 must stay 0.81 um from the MIM (MIM.i) and TopVia1 1.17 um from the
# MIM contact, so both stacks sit 1.8 and 3.3 um below the plate.
#
# A capacitor in the top row may hang over the trunks, which end below it,
# so there wide = 0 keeps its plate out of the block's side extent.
proc place_cap {label s cx cy below top_net tx bottom_net bx {wide 1}} {
    global top pending
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $s l $s \
        wmax 75 lmax 75 doports 0]
    load $top
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $cx]um [snap $cy]um
    identify $label
    set edge [expr {$cy - $s / 2.0 - 0.6}]
    rect m5 [expr {$bx - 0.6}] [expr {$edge - 2.4}] [expr {$bx + 0.6}] [expr {$edge + 0.1}]
    via_stack $bx [expr {$edge - 1.8}]
    rect m5 [expr {$tx - 1.0}] [expr {$edge - 4.0}] [expr {$tx + 1.0}] [expr {$edge - 0.6}]
    square via5 $tx [expr {$edge - 1.1}] 0.62
    rect m6 [expr {$tx - 1.0}] [expr {$edge - 1.8}] [expr {$tx + 1.0}] [expr {$cy - $s / 2.0 + 1.2}]
    via_stack $tx [expr {$edge - 3.3}]
    lappend pending [list $below $bottom_net $bx [expr {$edge - 1.8}] down] \
        [list $below $top_net $tx [expr {$edge - 3.3}] down]
    if {$wide} {
        widen [expr {$cx - $s / 2.0 - 0.6}] [expr {$cx + $s / 2.0 + 0.6}]
    } else {
        widen [expr {min($bx, $tx) - 1.0}] [expr {max($bx, $tx) + 1.0}]
    }
}

# Place a poly resistor upright with its centre at (x, y): the lower end
# goes down to the channel below, the upper end up to the channel above
proc place_resistor {label cell x y below lower_net above upper_net} {
    global top pending
    lassign [extent $cell m2] x1 y1 x2 y2
    load $top
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $label
    set end [expr {($y2 - $y1) / 2.0 - 0.185}]
    lappend pending [list $below $lower_net $x [expr {$y - $end}] down] \
        [list $above $upper_net $x [expr {$y + $end}] up]
}

# Label each port on the first bus that carries it, or on a pad of its own
proc label_ports {ports {pads {}}} {
    global top reach
    load $top
    set index 1
    foreach net $ports {
        if {[dict exists $pads $net]} {
            lassign [dict get $pads $net] x yb
            square m3 $x $yb 0.6
        } else {
            set found ""
            dict for {key xs} $reach {
                if {[lindex $key 1] eq $net} {
                    set found $key
                    break
                }
            }
            if {$found eq ""} {error "port $net has no bus"}
            set yb [lindex $found 2]
            set x [tcl::mathfunc::min {*}[dict get $reach $found]]
        }
        box [snap [expr {$x - 0.1}]]um [snap [expr {$yb - 0.1}]]um \
            [snap [expr {$x + 0.1}]]um [snap [expr {$yb + 0.1}]]um
        label $net c m3
        port make $index
        incr index
    }
}

# Write the top cell as GDS in the working folder
proc finish {} {
    global top
    load $top
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.2f x %.2f um" $top [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    gds write $top.gds
    puts "$top: wrote [file normalize $top.gds]"
}
