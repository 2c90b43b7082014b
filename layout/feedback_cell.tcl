# Feedback cell layout

# Device sizes as in xschem/feedback_cell.sch, with wide devices folded into fingers
set array_w 48;      set array_l 1.5;     set array_nf 12;  set array_groups 3
set cascode_w 64;    set cascode_l 0.5;   set cascode_nf 16
set booster_w 32;    set booster_l 1;     set booster_nf 8
set mirror_w 2;      set mirror_l 2
set cut_w 2
set steer_w 12;                           set steer_nf 6
set miller_switch_w 4;                    set miller_switch_nf 2
set sense_w 0.6
set reset_w 0.6
set sense_dummy_w 0.33
set reference_dummy_w 0.3
set pullup_w 0.3;    set pullup_l 1
set inverter_n_w 0.74;  set inverter_p_w 1.12
set static_n_w 0.3;     set static_p_w 0.3;  set static_p_l 0.5
set switch_l 0.13
set hold_c 26
set sense_c 25
set miller_c 40
set miller_low_c 30
set booster_c 18
set nulling_w 0.5;   set nulling_l 28

set top feedback_cell
set ports {VDD VSS SUM MOCD_IN COPY VB INP INN GATE P1 P2 P2A PC VREF PD HI BM BMG BK BKG}
source [file join [file dirname [file normalize [info script]]] rows.tcl]

# Generate the devices
set pmos sg13_lv_pmos
set nmos sg13_lv_nmos
set array [make_device $pmos [expr {double($array_w) / $array_nf}] $array_l [expr {3 * $array_nf / $array_groups + 2}]]
set cascode [make_device $pmos [expr {double($cascode_w) / $cascode_nf}] $cascode_l $cascode_nf]
set booster [make_device $pmos [expr {double($booster_w) / $booster_nf}] $booster_l $booster_nf]
set cut [make_device $pmos $cut_w $switch_l 1]
set pullup [make_device $pmos $pullup_w $pullup_l 1]
set inverter_p [make_device $pmos $inverter_p_w $switch_l 1]
set static_p [make_device $pmos $static_p_w $static_p_l 1]
set mirror_pair [make_device $nmos $mirror_w $mirror_l 2]
set mirror [make_device $nmos $mirror_w $mirror_l 1]
set steer [make_device $nmos [expr {double($steer_w) / $steer_nf}] $switch_l $steer_nf 1]
set miller_switch [make_device $nmos [expr {double($miller_switch_w) / $miller_switch_nf}] $switch_l $miller_switch_nf 1]
set sense [make_device $nmos $sense_w $switch_l 1]
set reset [make_device $nmos $reset_w $switch_l 1]
set sense_dummy [make_device $nmos $sense_dummy_w $switch_l 1]
set reference_dummy [make_device $nmos $reference_dummy_w $switch_l 1]
set inverter_n [make_device $nmos $inverter_n_w $switch_l 1]
set static_n [make_device $nmos $static_n_w $switch_l 1]
set resistor [magic::gencell_makecell sg13g2::rppd w $nulling_w l $nulling_l \
    bar 0 guard 0 doports 0]
lassign [extent $resistor *] x1 resistor_bottom x2 resistor_top

# Interleave memory (XM), divider copy (XK) and output copy (COPY) in pairs of
# fingers as ABCCBA in each of three groups, with a dummy on VDD at each end
#
# Well ties between the groups keep every pMOS finger within the 20 um of LU.a.
if {3 * $array_nf % (12 * $array_groups)} {error "each group needs whole ABCCBA sets"}
set pattern {XM XK COPY COPY XK XM}
set group_strips {VDD VDD}
set group_gates {VDD}
for {set unit 0} {$unit < 3 * $array_nf / 2 / $array_groups} {incr unit} {
    lappend group_strips [lindex $pattern [expr {$unit % 6}]] VDD
    lappend group_gates GATE GATE
}
lappend group_strips VDD
lappend group_gates VDD

cellname create $top
load $top

# Draw the booster mirror and the nMOS halves of the logic
set y [channel c0 {} {BM BK RD HIB PDB VSS P2B P2AB} 0]
set row [place_row [list \
    [list xmb2 $mirror_pair {BM VSS BK} {RD RD}] \
    [list xmrd $mirror {RD VSS} {RD}] \
    [list xmni1 $inverter_n {P2B VSS} {P2A}] \
    [list xmni2 $inverter_n {VSS P2AB} {P2A}] \
    [list xmni3 $static_n {PDB VSS} {PD}] \
    [list xmnh $static_n {HIB VSS} {HI}]] $y c0 c1]
tie_row $row VSS p $mirror_w c0

# Draw the pMOS halves of the logic and the gate pull-up in a well on VDD
set y [channel c1 {RD HI PD P2A} {VDD P2B P2AB GATE PDB HIB} [lindex $row 3]]
set row [place_row [list \
    [list xmpu $pullup {GATE VDD} {PDB}] \
    [list xmpi1 $inverter_p {P2B VDD} {P2A}] \
    [list xmpi2 $inverter_p {VDD P2AB} {P2A}] \
    [list xmpi3 $static_p {PDB VDD} {PD}] \
    [list xmph $static_p {HIB VDD} {HI}]] $y c1 c2]
lassign [tie_row $row VDD n $inverter_p_w c1] x1 x2
set yc [lindex $row 2]
rect nwell [expr {$x1 - $well_margin}] [expr {$yc - $inverter_p_w / 2.0 - $well_margin}] \
    [expr {$x2 + $well_margin}] [expr {$yc + $inverter_p_w / 2.0 + $well_margin}]

# Draw the matched array between the boosters, with the booster reference and its cut-off switch
set y [channel c2 {PDB PD P2A HI} {RD RS BK BM COPY XK XM VDD} [lindex $row 3]]
set height [expr {double($array_w) / $array_nf}]
set row [place_row [list \
    [list xmbm1 $booster [strips VDD BM $booster_nf] [fingers XM $booster_nf]] \
    [list tie VDD n $height] \
    [list xarray1 $array $group_strips $group_gates] \
    [list tie VDD n $height] \
    [list xarray2 $array $group_strips $group_gates] \
    [list tie VDD n $height] \
    [list xarray3 $array $group_strips $group_gates] \
    [list tie VDD n $height] \
    [list xmbk1 $booster [strips VDD BK $booster_nf] [fingers XK $booster_nf]] \
    [list tie VDD n $height] \
    [list xmr $booster [strips VDD RS $booster_nf] [fingers VREF $booster_nf]] \
    [list xmrs $cut {RS RD} {PD}]] $y c2 c3]
lassign [tie_row $row VDD n $height c2] x1 x2
set yc [lindex $row 2]
rect nwell [expr {$x1 - $well_margin}] [expr {$yc - $height / 2.0 - $well_margin}] \
    [expr {$x2 + $well_margin}] [expr {$yc + $height / 2.0 + $well_margin}]

# Draw both cascodes, each in its own well tied to its source
set y [channel c3 {GATE VDD VREF PD XM XK} {XK MOCD_IN CM XM} [lindex $row 3]]
set height [expr {double($cascode_w) / $cascode_nf}]
set row [place_row [list \
    [list tie XM n $height] \
    [list xmcm $cascode [strips XM CM $cascode_nf] [fingers BMG $cascode_nf]] \
    [list tie XM n $height] \
    [list gap 2.0] \
    [list tie XK n $height] \
    [list xmck $cascode [strips XK MOCD_IN $cascode_nf] [fingers BKG $cascode_nf]] \
    [list tie XK n $height]] $y c3 c4]
set yc [lindex $row 2]
foreach device {xmcm xmck} {
    lassign [dict get $spans $device] x1 x2
    rect nwell [expr {$x1 - $device_gap - 0.3 - $well_margin}] [expr {$yc - $height / 2.0 - $well_margin}] \
        [expr {$x2 + $device_gap + 0.3 + $well_margin}] [expr {$yc + $height / 2.0 + $well_margin}]
}

# Draw the steering switches and, apart from them, the sense switches with
# their dummies and power-down resets, mirrored between two VSS ties
#
# A tenth of a fF from a clock onto INP or INN moves the held current by about
# 0.3 %, so the sense pair has its own ties, its channel below carries only
# static nets next to INP and INN, and a VSS bus lies between them and the row.
# The wiring capacitance of SUM and CM shifts the charge that SIP leaves on INP,
# so the steering switches sit here, next to SIP, and SUM needs no trunk.
set y [channel c4 {BMG BKG} {CCL CM SUM VB INP INN VSS} [lindex $row 3]]
set row [place_row [list \
    [list xscc $miller_switch [strips CCL CM $miller_switch_nf] [fingers HIB $miller_switch_nf]] \
    [list xscv $steer [strips CM VB $steer_nf] [fingers P2B $steer_nf]] \
    [list xscs $steer [strips CM SUM $steer_nf] [fingers P2 $steer_nf]] \
    [list xsps $steer [strips VB SUM $steer_nf] [fingers P2B $steer_nf]] \
    [list gap 1.0] \
    [list tie VSS p [expr {double($steer_w) / $steer_nf}]] \
    [list xrip $reset {VB INP} {PD}] \
    [list xdip $sense_dummy {INP INP} {P2AB}] \
    [list xsip $sense {INP SUM} {P2A}] \
    [list xsin $sense {VB INN} {P2A}] \
    [list xdin $reference_dummy {INN INN} {P2AB}] \
    [list xrin $reset {INN VB} {PD}]] $y c4 c5]
tie_row $row VSS p [expr {double($steer_w) / $steer_nf}] c4
set sense_left [expr {[lindex [dict get $spans xrip] 0] - $device_gap - 0.3}]
set sense_right [expr {[lindex [dict get $spans xrin] 1] + $device_gap + 0.3}]

# Place the sense and hold capacitors left of the sense row, the nulling
# resistor and the booster capacitors right of it
set y [channel c5 {PD P2A P2AB P2B P2 HIB} {VSS INP GATE INN BM BK VDD} [lindex $row 3]]
set plate [expr {$y + 4.6}]
set sense_half [expr {$sense_c / 2.0 + 0.6}]
set hold_half [expr {$hold_c / 2.0 + 0.6}]
set booster_half [expr {$booster_c / 2.0 + 0.6}]
set hold_x [expr {-3.0 - $hold_half}]
set sense_x [expr {$hold_x - $hold_half - 2.5 - $sense_half}]
place_cap xcs $sense_c $sense_x [expr {$plate + $sense_half}] c5 INP [expr {$sense_x + 5}] VSS [expr {$sense_x - 2}]
place_cap xch $hold_c $hold_x [expr {$plate + $hold_half}] c5 GATE [expr {$hold_x - 3}] INN [expr {$hold_x + 4}]
set resistor_x 2.0
set resistor_y [expr {$plate + 0.5 - $resistor_bottom}]
place_resistor xrz $resistor $resistor_x $resistor_y c5 GATE c6 RM
set bm_x [expr {$resistor_x + 3.0 + $booster_half}]
set bk_x [expr {$bm_x + 2 * $booster_half + 2.5}]
place_cap xcbm $booster_c $bm_x [expr {$plate + $booster_half}] c5 BM [expr {$bm_x - 3}] VDD [expr {$bm_x + 3}]
place_cap xcbk $booster_c $bk_x [expr {$plate + $booster_half}] c5 BK [expr {$bk_x - 3}] VDD [expr {$bk_x + 3}]
set row_top [expr {max($plate + 2 * $sense_half, $plate + 2 * $hold_half, $resistor_y + $resistor_top)}]

# Place both Miller capacitors above, their top plates joined on RM
set y [channel c6 {RM} {RM CM CCL} $row_top]
set plate [expr {$y + 4.6}]
set miller_half [expr {$miller_c / 2.0 + 0.6}]
set miller_low_half [expr {$miller_low_c / 2.0 + 0.6}]
set miller_x [expr {-1.5 - $miller_half}]
set miller_low_x [expr {1.5 + $miller_low_half}]
place_cap xcc $miller_c $miller_x [expr {$plate + $miller_half}] c6 RM [expr {$miller_x + 5}] CM [expr {$miller_x - 1}]
place_cap xccl $miller_low_c $miller_low_x [expr {$plate + $miller_low_half}] c6 RM [expr {$miller_low_x - 5}] CCL [expr {$miller_low_x + 1}]

# Route with the held nodes on the innermost left trunks and the phases on the right
#
# Coupling from P2A into P2B and into the weakly driven PDB and HIB moved the
# held current by up to 0.2 %, so static nets or P2AB separate them on the
# trunks and in the channels.
route {INP left VSS left INN left VB left SUM left GATE left CM left CCL left XM left XK left RM left \
    P2A right P2AB right P2B right VDD right PD right PDB right HI right HIB right RD right \
    BM right BK right}

# Extend the sense row's clock buses as far left of the row as right of it
#
# They run right to their trunks, and a bus that stopped at the first gate
# would cover the INN strips and not the INP strips.
foreach net {P2A P2AB} {
    set yb [bus_y c5 lower $net]
    rect m3 [expr {$sense_left - 1.0}] [expr {$yb - $bus_width / 2.0}] \
        [expr {$sense_right + 1.0}] [expr {$yb + $bus_width / 2.0}]
}

# Label the ports, the unused P1 and PC on pads below the block, and write the GDS
label_ports $ports [list P1 [list [expr {$right_extent - 1.0}] -1.2] \
    PC [list [expr {$right_extent - 3.0}] -1.2]]
finish
quit -noprompt
