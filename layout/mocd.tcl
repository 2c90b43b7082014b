# MOCD layout

# device sizes, um
set unit_w 0.4
set unit_l 1.8
set logic_w 0.3
set logic_pl 0.5
set logic_nl 0.13
set rail_driver_w 1.0
set rail_driver_fingers 2
set feed_w 4.0
set feed_cascode_fingers 8
set feed_source_fingers 16
set feed_source_l 4.0
set feed_cascode_l 0.5

# array pitches and the slice of each row, bottom up
set column_pitch 5.2
set row_pitch 1.2
set track_pitch 0.42
set row_groups {main7 rep7 rep7 main7 main7 rep7 rep7 main1 rep1 main7 main7 rep7 rep7 main7 main7 rep7}

set out_dir build/layout
if {[info exists env(MOCD_LAYOUT_DIR)]} {set out_dir $env(MOCD_LAYOUT_DIR)}

# kit spacings: gate edge to contact centre, poly end cap
set contact_gap 0.19
set end_cap 0.18

# helpers
proc num {value} {return [format %.3f [expr {round($value / 0.005) * 0.005}]]}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [num $x0]um [num $y0]um [num $x1]um [num $y1]um
    paint $layer
}

proc via1 {x y} {rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
proc via2 {x y} {rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}

proc m1_column {x y0 y1} {rect m1 [expr {$x - 0.105}] $y0 [expr {$x + 0.105}] $y1}

# place a poly contact, its pad and a via
proc gate_pad {x y {via 1}} {
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    if {$via} {via1 $x $y}
}

# record a strap of net at x reaching y
proc reach {x net y} {
    global straps
    set key "[num $x]/$net"
    if {[info exists straps($key)]} {
        lassign $straps($key) low high
        set straps($key) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set straps($key) [list $y $y]
    }
}

# draw an M3 bus with vias to its straps
proc bus {net y xs} {
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.1}]
    foreach x $xs {
        via2 $x $y
        reach $x $net $y
    }
}

# draw a diffusion strip with contacts and gates
proc strip {type y w l gates contacts} {
    global end_cap
    set half [expr {$w / 2.0}]
    set reach [expr {$w < 0.5 ? 0.08 : $half - 0.07}]
    rect ${type}diff [expr {[lindex $contacts 0] - 0.15}] [expr {$y - $half}] [expr {[lindex $contacts end] + 0.15}] [expr {$y + $half}]
    foreach c $contacts {
        rect ${type}dc [expr {$c - 0.08}] [expr {$y - $reach}] [expr {$c + 0.08}] [expr {$y + $reach}]
    }
    foreach g $gates {
        rect poly [expr {$g - $l / 2.0}] [expr {$y - $half - $end_cap}] [expr {$g + $l / 2.0}] [expr {$y + $half + $end_cap}]
    }
}

# draw a multi-finger transistor, returning its contacts
proc mos {type x y w l nf} {
    global contact_gap
    set pitch [expr {$l + 2 * $contact_gap}]
    set gates {}
    set contacts [list [expr {$x - $pitch / 2.0}]]
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x + $i * $pitch}]
        lappend contacts [expr {$x + ($i + 0.5) * $pitch}]
    }
    strip $type $y $w $l $gates $contacts
    return $contacts
}

# draw a tie ring with contact strips
proc ring {diff contact x0 y0 x1 y1 width} {
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $width}] $x0 [expr {$y1 - $width}] $x1 $y1 \
                           $x0 $y0 [expr {$x0 + $width}] $y1 [expr {$x1 - $width}] $y0 $x1 $y1] {
        rect $diff $a $b $c $d
        rect m1 $a $b $c $d
    }
    set half [expr {$width / 2.0}]
    rect $contact [expr {$x0 + $width + 0.1}] [expr {$y0 + $half - 0.08}] [expr {$x1 - $width - 0.1}] [expr {$y0 + $half + 0.08}]
    rect $contact [expr {$x0 + $width + 0.1}] [expr {$y1 - $half - 0.08}] [expr {$x1 - $width - 0.1}] [expr {$y1 - $half + 0.08}]
    rect $contact [expr {$x0 + $half - 0.08}] [expr {$y0 + $width + 0.1}] [expr {$x0 + $half + 0.08}] [expr {$y1 - $width - 0.1}]
    rect $contact [expr {$x1 - $half - 0.08}] [expr {$y0 + $width + 0.1}] [expr {$x1 - $half + 0.08}] [expr {$y1 - $width - 0.1}]
}

proc port_label {name layer x y index} {
    box values [num [expr {$x - 0.05}]]um [num [expr {$y - 0.05}]]um [num [expr {$x + 0.05}]]um [num [expr {$y + 0.05}]]um
    label $name c $layer
    port make $index
}

drc off
snap internal
load mocd -force
box values 0 0 0 0

# list the ladder columns: kind, bit, left node, right node
set columns {}
for {set bit 5} {$bit >= 0} {incr bit -1} {
    if {$bit < 5} {
        set upper [expr {$bit == 4 ? "IN" : "n[expr {$bit + 1}]"}]
        lappend columns [list rail $bit $upper n$bit]
    }
    lappend columns [list rail $bit [expr {$bit == 5 ? "IN" : "n$bit"}] leg$bit]
    lappend columns [list loss $bit leg$bit LOSS]
    lappend columns [list keep $bit leg$bit KEEP]
}
lappend columns [list rail 0 n0 term] [list term 0 term KEEP]
set column_count [expr {[llength $columns] + 2}]
set row_count [expr {[llength $row_groups] + 2}]

# describe the slices: net prefix, ladder, wide gate, strap track
array set group_prefix {main1 main1_ main7 main7_ rep1 rep1_ rep7 rep7_}
array set group_ladder {main1 main main7 main rep1 replica rep7 replica}
array set group_wide {main1 0 main7 1 rep1 0 rep7 1}
array set group_track {main7 0 rep7 1 main1 2 rep1 3}

proc node_net {node group} {
    global group_prefix group_ladder
    set main [expr {$group_ladder($group) eq "main"}]
    switch $node {
        IN {return [expr {$main ? "IN" : "replica_in"}]}
        LOSS {return [expr {$main ? "LOSS" : "REPLICA_LOSS"}]}
        KEEP {return [expr {$main ? "KEEP" : "LOSS"}]}
        default {return $group_prefix($group)$node}
    }
}

proc gate_net {kind bit wide} {
    switch $kind {
        rail {return [expr {$wide ? "hi_rail" : "VDD"}]}
        loss {return [expr {$wide ? "loss_hi$bit" : "loss$bit"}]}
        keep {return [expr {$wide ? "keep_hi$bit" : "keep$bit"}]}
        term {return [expr {$wide ? "hi_gate" : "VDD"}]}
    }
}

proc column_x {k} {global column_pitch; return [expr {$k * $column_pitch}]}
proc row_y {j} {global row_pitch; return [expr {$j * $row_pitch}]}

# derive the unit geometry
set contact_offset [expr {$unit_l / 2.0 + $contact_gap}]
set gate_offset [expr {$unit_w / 2.0 + 0.26}]
set gate_strap 0.21
if {2 * ($contact_offset + 3 * $track_pitch + 0.15) + 0.18 > $column_pitch} {error "column pitch too small for the unit"}
if {$gate_offset + 0.16 + 0.18 + 0.105 > $row_pitch || $gate_strap + 0.16 > $unit_l / 2.0} {error "row pitch too small for the unit"}

set left_edge [expr {[column_x 0] - $contact_offset - 1.06}]
set right_edge [expr {[column_x [expr {$column_count - 1}]] + $contact_offset + 1.06}]
set bottom_edge [expr {[row_y 0] - 1.0}]
set top_edge [expr {[row_y [expr {$row_count - 1}]] + 1.2}]

# draw the unit array with dummies all round
puts "drawing the ladder array: $column_count columns, $row_count rows"
for {set k 0} {$k < $column_count} {incr k} {
    set x [column_x $k]
    for {set j 0} {$j < $row_count} {incr j} {
        set y [row_y $j]
        mos n $x $y $unit_w $unit_l 1
        rect poly [expr {$x - $unit_l / 2.0}] $y [expr {$x + $unit_l / 2.0}] [expr {$y + $gate_offset + 0.15}]
        if {$k == 0 || $k == $column_count - 1 || $j == 0 || $j == $row_count - 1} {
            # tie dummy drain, source and gate to the ring
            set x0 [expr {$k == $column_count - 1 ? $x - $contact_offset - 0.15 : $left_edge}]
            set x1 [expr {$k == 0 ? $x + $contact_offset + 0.15 : $right_edge}]
            rect m1 $x0 [expr {$y - 0.105}] $x1 [expr {$y + 0.105}]
            m1_column $x $y [expr {$y + $gate_offset}]
            gate_pad $x [expr {$y + $gate_offset}] 0
            continue
        }
        lassign [lindex $columns [expr {$k - 1}]] kind bit left right
        set group [lindex $row_groups [expr {$j - 1}]]
        set track $group_track($group)
        # strap source and drain
        foreach side {-1 1} node [list $left $right] {
            set contact [expr {$x + $side * $contact_offset}]
            set strap [expr {$contact + $side * $track * $track_pitch}]
            set outer [expr {$side < 0 ? min($strap - 0.15, $contact - 0.32) : max($strap + 0.15, $contact + 0.32)}]
            rect m1 $outer [expr {$y - 0.105}] [expr {$contact - $side * 0.15}] [expr {$y + 0.105}]
            via1 $strap $y
            reach $strap [node_net $node $group] $y
        }
        # strap the gate by slice kind
        set wide $group_wide($group)
        set gx [expr {$x + ($wide ? $gate_strap : -$gate_strap)}]
        gate_pad $gx [expr {$y + $gate_offset}]
        reach $gx [gate_net $kind $bit $wide] [expr {$y + $gate_offset}]
    }
}
ring psd psc [expr {$left_edge - 0.6}] [expr {$bottom_edge - 0.6}] [expr {$right_edge + 0.6}] [expr {$top_edge + 0.6}] 0.6

# pack the array buses by left edge, then centre them
puts "assigning the array buses"
set replica_riser [column_x 0]
set supply_riser [expr {[column_x 0] + 0.6}]
foreach key [array names straps] {
    lassign [split $key /] x net
    if {[regexp {^(VDD|hi_rail|hi_gate|loss|keep)} $net]} continue
    lappend bus_points($net) $x
}
lappend bus_points(replica_in) $replica_riser
set spans {}
foreach net [array names bus_points] {
    set xs [lsort -real $bus_points($net)]
    lappend spans [list [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $net]
}
set track_ends {}
foreach span [lsort -real -index 0 $spans] {
    lassign $span x0 x1 net
    set track [llength $track_ends]
    for {set t 0} {$t < [llength $track_ends]} {incr t} {
        if {[lindex $track_ends $t] + 0.21 <= $x0} {set track $t; break}
    }
    if {$track == [llength $track_ends]} {lappend track_ends $x1} else {lset track_ends $track $x1}
    set bus_track($net) $track
}
set tracks [llength $track_ends]
set middle [expr {([row_y 1] + [row_y [expr {$row_count - 2}]]) / 2.0}]
if {$tracks * $track_pitch > [row_y [expr {$row_count - 2}]] - [row_y 1]} {error "too many buses over the array"}
foreach net [array names bus_track] {
    set bus_y($net) [expr {$middle + ($bus_track($net) - ($tracks - 1) / 2.0) * $track_pitch}]
    bus $net $bus_y($net) $bus_points($net)
}
puts "array buses: [llength $spans] nets on $tracks tracks"

# place the gate channel and the decoders under the array
set channel_y(VDD) [expr {$bottom_edge - 1.9}]
set channel_y(hi_rail) [expr {$channel_y(VDD) - $track_pitch}]
set channel_y(hi_gate) [expr {$channel_y(hi_rail) - $track_pitch}]
set decoder_y [expr {$channel_y(hi_gate) - 3.85}]
foreach key [array names straps] {
    lassign [split $key /] x net
    if {[info exists channel_y($net)]} {lappend channel_points($net) $x}
}

# place decoder rows: nMOS at 0, pMOS at 1.6, inputs at 0.75, rails at -0.85 and 3.15
proc local {y} {global decoder_y; return [expr {$decoder_y + $y}]}
set n_contact [expr {$logic_nl / 2.0 + $contact_gap}]
set p_contact [expr {$logic_pl / 2.0 + $contact_gap}]
set output_offset [expr {$p_contact + 0.01}]
set nor_gap 0.92
if {$logic_w > 0.3 || $output_offset < 0.155 + 0.18 + 0.105 || $nor_gap < $logic_pl + 0.18} {error "decoder cells do not fit these sizes"}

# join the nMOS and pMOS gates at one input contact
proc decoder_gate {x} {
    global logic_nl logic_pl
    rect poly [expr {$x - $logic_nl / 2.0}] [local 0.3] [expr {$x + $logic_nl / 2.0}] [local 0.4]
    rect poly [expr {$x - $logic_pl / 2.0}] [local 0.4] [expr {$x + $logic_pl / 2.0}] [local 1.3]
    gate_pad $x [local 0.75]
}

# draw an inverter, returning its output x
proc inverter {x} {
    global logic_w logic_pl logic_nl n_contact p_contact output_offset
    strip n [local 0] $logic_w $logic_nl [list $x] [list [expr {$x - $n_contact}] [expr {$x + $n_contact}]]
    strip p [local 1.6] $logic_w $logic_pl [list $x] [list [expr {$x - $p_contact}] [expr {$x + $p_contact}]]
    decoder_gate $x
    m1_column [expr {$x - $n_contact}] [local -0.65] [local 0.13]
    m1_column [expr {$x - $p_contact}] [local 1.47] [local 2.95]
    rect m1 [expr {$x + $n_contact - 0.13}] [local -0.105] [expr {$x + $output_offset + 0.105}] [local 0.105]
    m1_column [expr {$x + $output_offset}] [local -0.105] [local 1.73]
    return [expr {$x + $output_offset}]
}

# draw a NOR, output side gate at xl
proc nor {xl jog_x} {
    global logic_w logic_pl logic_nl n_contact p_contact nor_gap
    set xr [expr {$xl + $nor_gap}]
    set middle [expr {($xl + $xr) / 2.0}]
    strip n [local 0] $logic_w $logic_nl [list $xl $xr] [list [expr {$xl - $n_contact}] $middle [expr {$xr + $n_contact}]]
    strip p [local 1.6] $logic_w $logic_pl [list $xl $xr] [list [expr {$xl - $p_contact}] [expr {$xr + $p_contact}]]
    decoder_gate $xl
    decoder_gate $xr
    m1_column [expr {$xl - $n_contact}] [local -0.65] [local 0.13]
    m1_column [expr {$xr + $n_contact}] [local -0.65] [local 0.13]
    m1_column $middle [local -0.13] [local 2.16]
    m1_column [expr {$xl - $p_contact}] [local 1.47] [local 2.16]
    rect m1 $jog_x [local 1.95] [expr {$middle + 0.105}] [local 2.16]
    m1_column [expr {$xr + $p_contact}] [local 1.47] [local 2.95]
    return $xr
}

# draw an inverter with a multi-finger pMOS
proc driver {x} {
    global logic_w logic_pl logic_nl n_contact p_contact output_offset rail_driver_w rail_driver_fingers
    set top [expr {1.45 + $rail_driver_w}]
    strip n [local 0] $logic_w $logic_nl [list $x] [list [expr {$x - $n_contact}] [expr {$x + $n_contact}]]
    set contacts [mos p $x [local [expr {1.45 + $rail_driver_w / 2.0}]] $rail_driver_w $logic_pl $rail_driver_fingers]
    decoder_gate $x
    rect poly [expr {$x - $logic_pl / 2.0}] [local 1.05] [expr {[lindex $contacts end-1] + $p_contact + $logic_pl / 2.0}] [local 1.27]
    m1_column [expr {$x - $n_contact}] [local -0.65] [local 0.13]
    rect m1 [expr {$x + $n_contact - 0.13}] [local -0.105] [expr {$x + $output_offset + 0.105}] [local 0.105]
    foreach {supply output} $contacts {
        m1_column $supply [local 1.47] [local 2.95]
    }
    m1_column [expr {$x + $output_offset}] [local -0.105] [local [expr {$top + 0.02}]]
    return [expr {$x + $output_offset}]
}

puts "drawing the gate decoders"
set switch_columns {}
for {set k 1} {$k < $column_count - 1} {incr k} {
    if {[lindex $columns [expr {$k - 1}] 0] in {loss keep}} {lappend switch_columns $k}
}
set range_x [expr {[column_x [expr {$column_count - 2}]] + 1.2}]
set decoder_left [expr {[column_x [lindex $switch_columns 0]] - $gate_strap - $output_offset - $p_contact - 0.15}]
set decoder_right [expr {$range_x + 2 * 1.6 + ($rail_driver_fingers - 0.5) * ($logic_pl + 2 * $contact_gap) + 0.15}]

# Paint the wells and ties before the devices, because Magic turns ndiff under a new nwell into pdiff.
set vss_left [expr {$left_edge - 0.6}]
rect nwell [expr {$decoder_left - 0.9}] [local 1.14] [expr {$decoder_right + 0.9}] [local 3.66]
rect nsd [expr {$decoder_left - 0.5}] [local 2.95] [expr {$decoder_right + 0.5}] [local 3.35]
rect m1 [expr {$decoder_left - 0.5}] [local 2.95] [expr {$decoder_right + 0.5}] [local 3.35]
rect nsc [expr {$decoder_left - 0.3}] [local 3.07] [expr {$decoder_right + 0.3}] [local 3.23]
rect psd $vss_left [local -1.05] [expr {$decoder_right + 0.5}] [local -0.65]
rect m1 $vss_left [local -1.05] [expr {$decoder_right + 0.5}] [local -0.65]
rect psc [expr {$vss_left + 0.2}] [local -0.93] [expr {$decoder_right + 0.3}] [local -0.77]
rect m1 $vss_left [local -1.05] $left_edge [expr {$bottom_edge - 0.6}]

# put an inverter under each narrow gate strap and a NOR under each wide one
foreach k $switch_columns {
    lassign [lindex $columns [expr {$k - 1}]] kind bit
    set x [column_x $k]
    set xi [expr {$x - $gate_strap - $output_offset}]
    set xl [expr {$x + 0.78}]
    inverter $xi
    set xr [nor $xl [expr {$x + $gate_strap - 0.15}]]
    via1 [expr {$x - $gate_strap}] [local 1.0]
    via1 [expr {$x + $gate_strap}] [local 2.055]
    reach [expr {$x - $gate_strap}] [gate_net $kind $bit 0] [local 1.0]
    reach [expr {$x + $gate_strap}] [gate_net $kind $bit 1] [local 2.055]
    set input($xl) hi_b
    if {$kind eq "loss"} {
        set input($xi) keep$bit
        set input($xr) keep$bit
    } else {
        set input($xi) B$bit
        set input($xr) B$bit
        lappend low_points(keep$bit) [expr {$x - $gate_strap}]
    }
}

# draw the range decoder: hi_b, hi_gate, hi_rail
set hib_out [inverter $range_x]
set gate_out [inverter [expr {$range_x + 1.6}]]
set rail_out [driver [expr {$range_x + 3.2}]]
set input($range_x) HI
set input([expr {$range_x + 1.6}]) hi_b
set input([expr {$range_x + 3.2}]) hi_b
via1 $hib_out [local 1.0]
reach $hib_out hi_b [local 1.0]
lappend low_points(hi_b) $hib_out
via1 $gate_out [local 1.0]
reach $gate_out hi_gate [local 1.0]
lappend channel_points(hi_gate) $gate_out
via1 $rail_out [local 2.2]
reach $rail_out hi_rail [local 2.2]
lappend channel_points(hi_rail) $rail_out

# join the decoder supply to the VDD bus
set vdd_riser [expr {[column_x 4] + 1.2}]
via1 $vdd_riser [local 3.15]
reach $vdd_riser VDD [local 3.15]
lappend channel_points(VDD) $vdd_riser

# run the inputs down to their buses
foreach x [array names input] {
    reach $x $input($x) [local 0.75]
    lappend low_points($input($x)) $x
}
foreach net [array names low_points] {
    switch -glob $net {
        hi_b {set low_y($net) [local -1.5]}
        keep* {set low_y($net) [local -1.92]}
        default {set low_y($net) [local -2.34]}
    }
    if {$net eq "HI"} {
        reach $range_x HI [expr {$low_y(HI) - 0.45}]
    } else {
        bus $net $low_y($net) $low_points($net)
    }
}

# draw the replica feed as one strip above the array
puts "drawing the replica feed"
set feed_y [expr {$top_edge + 3.6}]
set feed_x [expr {[column_x 0] + 1.2}]
set cascode_pitch [expr {$feed_cascode_l + 2 * $contact_gap}]
set source_pitch [expr {$feed_source_l + 2 * $contact_gap}]
set feed_contacts [list $feed_x]
set cascode_gates {}
set source_gates {}
foreach pitch [list $cascode_pitch $source_pitch] gates {cascode_gates source_gates} count [list $feed_cascode_fingers $feed_source_fingers] {
    for {set i 0} {$i < $count} {incr i} {
        lappend $gates [expr {[lindex $feed_contacts end] + $pitch / 2.0}]
        lappend feed_contacts [expr {[lindex $feed_contacts end] + $pitch}]
    }
}
set feed_right [expr {[lindex $feed_contacts end] + 0.15}]
lassign [list [expr {$feed_x - 1.5}] [expr {$feed_y - 1.8}] [expr {$feed_right + 1.35}] [expr {$feed_y + $feed_w + 1.8}]] rx0 ry0 rx1 ry1
rect nwell [expr {$rx0 - 0.31}] [expr {$ry0 - 0.31}] [expr {$rx1 + 0.31}] [expr {$ry1 + 0.31}]
set strip_y [expr {$feed_y + $feed_w / 2.0}]
strip p $strip_y $feed_w $feed_cascode_l $cascode_gates [lrange $feed_contacts 0 $feed_cascode_fingers]
strip p $strip_y $feed_w $feed_source_l $source_gates [lrange $feed_contacts $feed_cascode_fingers end]
ring nsd nsc $rx0 $ry0 $rx1 $ry1 0.6

# bar the gates: PC below, PB above
foreach gates {cascode_gates source_gates} l [list $feed_cascode_l $feed_source_l] \
        bar [list [expr {$feed_y - 0.6}] [expr {$feed_y + $feed_w + 0.3}]] edge [list $feed_y [expr {$feed_y + $feed_w}]] {
    set first [expr {[lindex [set $gates] 0] - $l / 2.0}]
    set last [expr {[lindex [set $gates] end] + $l / 2.0}]
    rect poly $first $bar $last [expr {$bar + 0.3}]
    rect m1 $first [expr {$bar + 0.02}] $last [expr {$bar + 0.28}]
    foreach g [set $gates] {
        rect poly [expr {$g - $l / 2.0}] $bar [expr {$g + $l / 2.0}] $edge
        rect pc [expr {$g - 0.08}] [expr {$bar + 0.07}] [expr {$g + 0.08}] [expr {$bar + 0.23}]
    }
    set bar_point($gates) [list [lindex [set $gates] 0] [expr {$bar + 0.15}]]
}

# strap feed_mid on even contacts, replica_in and VDD on odd ones
set mid_y [expr {$feed_y + 1.0}]
set out_y [expr {$feed_y + 3.0}]
set i 0
foreach c $feed_contacts {
    m1_column $c [expr {$feed_y + 0.02}] [expr {$feed_y + $feed_w - 0.02}]
    via1 $c [expr {$i % 2 == 0 ? $mid_y : $out_y}]
    incr i
}
rect m2 [expr {$feed_x - 0.15}] [expr {$mid_y - 0.1}] $feed_right [expr {$mid_y + 0.1}]
rect m2 [expr {$replica_riser - 0.1}] [expr {$out_y - 0.1}] [expr {[lindex $feed_contacts [expr {$feed_cascode_fingers - 1}]] + 0.15}] [expr {$out_y + 0.1}]
reach $replica_riser replica_in $out_y
rect m2 [expr {[lindex $feed_contacts [expr {$feed_cascode_fingers + 1}]] - 0.15}] [expr {$out_y - 0.1}] [expr {$rx1 - 0.15}] [expr {$out_y + 0.1}]
via1 [expr {$rx1 - 0.3}] $out_y

# take the feed supply down over the dummy column
via1 $supply_riser [expr {$ry0 + 0.3}]
reach $supply_riser VDD [expr {$ry0 + 0.3}]
lappend channel_points(VDD) $supply_riser

# draw the gate channel buses
foreach net [array names channel_points] {
    bus $net $channel_y($net) $channel_points($net)
}

# draw the straps
puts "drawing [array size straps] straps"
foreach key [array names straps] {
    lassign [split $key /] x net
    lassign $straps($key) low high
    # stretch short straps to the minimum M2 area
    set short [expr {max(0, 0.75 - ($high - $low + 0.3)) / 2.0}]
    rect m2 [expr {$x - 0.1}] [expr {$low - 0.15 - $short}] [expr {$x + 0.1}] [expr {$high + 0.15 + $short}]
}

# label the ports in schematic order
set index 0
foreach net {IN KEEP LOSS REPLICA_LOSS} {
    port_label $net m3 [lindex [lsort -real $bus_points($net)] 0] $bus_y($net) [incr index]
}
for {set bit 0} {$bit < 6} {incr bit} {
    port_label B$bit m3 [lindex [lsort -real $low_points(B$bit)] 0] $low_y(B$bit) [incr index]
}
port_label HI m2 $range_x [expr {$low_y(HI) - 0.45}] [incr index]
port_label PB m1 {*}$bar_point(source_gates) [incr index]
port_label PC m1 {*}$bar_point(cascode_gates) [incr index]
port_label VDD m1 $decoder_left [local 3.15] [incr index]
port_label VSS m1 [expr {$left_edge - 0.3}] [row_y 1] [incr index]

# write the cell
file mkdir $out_dir
select top cell
puts "bounding box: [box values]"
# write the GDS first, because saving to a path renames the cell
gds write $out_dir/mocd.gds
save $out_dir/mocd.mag
puts "wrote $out_dir/mocd.mag and $out_dir/mocd.gds"
quit -noprompt
