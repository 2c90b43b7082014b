# OTA layout

# Device sizes: total width, length and fingers, as in xschem/ota.sch
set input_w 32;  set input_l 1;    set input_nf 8
set tail_w 12;   set tail_l 2;     set tail_nf 3
set switch_w 4;  set switch_l 0.13
set sink_w 8;    set sink_l 2;     set sink_nf 4
set ncas_w 12;   set ncas_l 0.5;   set ncas_nf 6
set pcas_w 12;   set pcas_l 0.5;   set pcas_nf 3
set load_w 12;   set load_l 2;     set load_nf 3
set track_w 4;   set track_l 0.5;  set track_nf 2
set follow_w 8;  set follow_l 0.5;  set follow_nf 2
set feed_w 4;    set feed_l 2

set top ota
set ports {VDD VSS INP INN OUT PB PC NB NC PD}
source [file join [file dirname [file normalize [info script]]] rows.tcl]

# Generate the devices
set pmos sg13_lv_pmos
set nmos sg13_lv_nmos
set input [make_device $pmos [expr {double($input_w) / $input_nf}] $input_l [expr {2 * $input_nf + 2}]]
set tail [make_device $pmos [expr {double($tail_w) / $tail_nf}] $tail_l $tail_nf]
set switch [make_device $pmos $switch_w $switch_l 1]
set pcas [make_device $pmos [expr {double($pcas_w) / $pcas_nf}] $pcas_l $pcas_nf]
set load [make_device $pmos [expr {double($load_w) / $load_nf}] $load_l $load_nf]
set sink [make_device $nmos [expr {double($sink_w) / $sink_nf}] $sink_l $sink_nf]
set ncas [make_device $nmos [expr {double($ncas_w) / $ncas_nf}] $ncas_l $ncas_nf]
set track [make_device $nmos [expr {double($track_w) / $track_nf}] $track_l $track_nf]
set follow_finger [expr {double($follow_w) / $follow_nf}]
set follow [make_device $pmos $follow_finger $follow_l $follow_nf]
set feed [make_device $pmos $feed_w $feed_l 1]

# Build the input pair as ABBA ABBA with a dummy on TAIL at each end
if {$input_nf % 4} {error "the input pair needs a multiple of 4 fingers"}
set input_strips {TAIL TAIL}
set input_gates {TAIL}
for {set unit 0} {$unit < $input_nf} {incr unit} {
    if {$unit % 4 == 0 || $unit % 4 == 3} {
        lappend input_gates INP INP
        lappend input_strips FA TAIL
    } else {
        lappend input_gates INN INN
        lappend input_strips FB TAIL
    }
}
lappend input_gates TAIL
lappend input_strips TAIL

cellname create $top
load $top

# Draw the nMOS row, sinks and cascodes each matched in pairs
set y [channel c0 {} {VSS FA DA MA FB OUT} 0]
set row [place_row [list \
    [list xmta $track [strips DA MA $track_nf] [fingers TRACK $track_nf]] \
    [list xmca $ncas [strips FA DA $ncas_nf] [fingers NC $ncas_nf]] \
    [list xmsa $sink [strips VSS FA $sink_nf] [fingers NB $sink_nf]] \
    [list xmsb $sink [strips VSS FB $sink_nf] [fingers NB $sink_nf]] \
    [list xmcb $ncas [strips FB OUT $ncas_nf] [fingers NC $ncas_nf]]] $y c0 c1]
tie_row $row VSS p [expr {double($sink_w) / $sink_nf}] c0

# Draw the input pair in its own well on TAIL, and the follower in a well on TRACK
#
# The gap keeps the two wells 1.8 um apart (NW.b1) past the TAIL tie.
set y [channel c1 {NB NC TRACK} {TRACK TAIL FA FB VSS} [lindex $row 3]]
set height [expr {double($input_w) / $input_nf}]
set row [place_row [list \
    [list xmi $input $input_strips $input_gates] \
    [list gap 2.5] \
    [list tie TRACK n $follow_finger] \
    [list xmft $follow [strips VSS TRACK $follow_nf] [fingers OUT $follow_nf]] \
    [list tie TRACK n $follow_finger]] $y c1 c2]
set yc [lindex $row 2]
lassign [dict get $spans xmi] x1 x2
set left [expr {$x1 - 0.75}]
set right [expr {$x2 + 0.75}]
tap TAIL n $left $yc $height c1
tap TAIL n $right $yc $height c1
set input_well [expr {$yc + max($height, $follow_finger) / 2.0 + $well_margin}]
set well_bottom [expr {$yc - max($height, $follow_finger) / 2.0 - $well_margin}]
rect nwell [expr {$left - 0.15 - $well_margin}] $well_bottom \
    [expr {$right + 0.15 + $well_margin}] $input_well
set track_left [expr {[lindex [dict get $spans xmft] 0] - 0.8 - 0.3 - $well_margin}]
set track_right [expr {[lindex [dict get $spans xmft] 1] + 0.8 + 0.3 + $well_margin}]
rect nwell $track_left $well_bottom $track_right $input_well
if {$track_left - ($right + 0.15 + $well_margin) < 1.8} {
    error "the wells on TAIL and TRACK are [expr {$track_left - $right - 0.15 - $well_margin}] um apart"
}

# Draw the pMOS row on VDD: loads, cascodes, tail, power-down switch and follower source
#
# The tie in the middle keeps every pMOS within 20 um of a well tie (LU.a).
set y [channel c2 {INP INN OUT TAIL} {TAIL VDD SRC LA LB MA OUT TRACK} [lindex $row 3]]
set row [place_row [list \
    [list xmla $load [strips VDD LA $load_nf] [fingers MA $load_nf]] \
    [list xmka $pcas [strips LA MA $pcas_nf] [fingers PC $pcas_nf]] \
    [list xmt $tail [strips SRC TAIL $tail_nf] [fingers PB $tail_nf]] \
    [list xmpd $switch {SRC VDD} {PD}] \
    [list tie VDD n [expr {double($load_w) / $load_nf}]] \
    [list xmfb $feed {SRC TRACK} {PB}] \
    [list xmkb $pcas [strips OUT LB $pcas_nf] [fingers PC $pcas_nf]] \
    [list xmlb $load [strips LB VDD $load_nf] [fingers MA $load_nf]]] $y c2 c3]
set load_finger [expr {double($load_w) / $load_nf}]
lassign [tie_row $row VDD n $load_finger c2] x1 x2
set yc [lindex $row 2]
set supply_well [expr {$yc - $load_finger / 2.0 - $well_margin}]
rect nwell [expr {$x1 - $well_margin}] $supply_well \
    [expr {$x2 + $well_margin}] [expr {$yc + $load_finger / 2.0 + $well_margin}]

# Check the wells on TAIL and VDD against NW.b1
if {$supply_well - $input_well < 1.8} {
    error "the wells on TAIL and VDD are [expr {$supply_well - $input_well}] um apart"
}

# Route, label the ports and write the GDS
channel c3 {MA PC PB PD} {} [lindex $row 3]
route {FA left FB right MA left OUT right TAIL right TRACK left}
label_ports $ports
finish
quit -noprompt
