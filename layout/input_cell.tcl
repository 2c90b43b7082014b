# Input cell layout

# Device sizes as in xschem/input_cell.sch, with wide switches folded into fingers
set memory_w 12;     set memory_l 1;     set memory_nf 6
set drain_switch_w 12;                   set drain_switch_nf 6
set park_w 12;                           set park_nf 6
set join_w 4;                            set join_nf 2
set input_park_w 4;                      set input_park_nf 2
set miller_switch_w 4;                   set miller_switch_nf 2
set clamp_w 1
set sense_w 0.6
set sense_dummy_w 0.3
set inverter_n_w 0.74;  set inverter_p_w 1.12
set nor_n_w 0.74;       set nor_p_w 1.5;  set nor_p_l 0.3
set range_n_w 0.3;      set range_p_w 0.3;  set range_p_l 0.5
set switch_l 0.13
set hold_c 26
set sense_c 25
set miller_c 36
set miller_low_c 51
set nulling_w 0.5;   set nulling_l 35

set top input_cell
set ports {VDD VSS IN SUM_IN SUM_FB VB INP INN GATE P1 P1A P2 JOIN PD HI}
source [file join [file dirname [file normalize [info script]]] rows.tcl]

# Generate the devices
set pmos sg13_lv_pmos
set nmos sg13_lv_nmos
set memory [make_device $nmos [expr {double($memory_w) / $memory_nf}] $memory_l [expr {$memory_nf + 2}]]
set drain_switch [make_device $nmos [expr {double($drain_switch_w) / $drain_switch_nf}] $switch_l $drain_switch_nf 1]
set park [make_device $nmos [expr {double($park_w) / $park_nf}] $switch_l $park_nf 1]
set join [make_device $nmos [expr {double($join_w) / $join_nf}] $switch_l $join_nf 1]
set input_park [make_device $nmos [expr {double($input_park_w) / $input_park_nf}] $switch_l $input_park_nf 1]
set miller_switch [make_device $nmos [expr {double($miller_switch_w) / $miller_switch_nf}] $switch_l $miller_switch_nf 1]
set clamp [make_device $nmos $clamp_w $switch_l 1]
set sense [make_device $nmos $sense_w $switch_l 1]
set sense_dummy [make_device $nmos $sense_dummy_w $switch_l 1]
set inverter_n [make_device $nmos $inverter_n_w $switch_l 1]
set inverter_p [make_device $pmos $inverter_p_w $switch_l 1]
set nor_n [make_device $nmos $nor_n_w $switch_l 1]
set nor_p [make_device $pmos $nor_p_w $nor_p_l 1]
set range_n [make_device $nmos $range_n_w $switch_l 1]
set range_p [make_device $pmos $range_p_w $range_p_l 1]
set resistor [magic::gencell_makecell sg13g2::rppd w $nulling_w l $nulling_l \
    bar 0 guard 0 doports 0]
lassign [extent $resistor *] x1 resistor_bottom x2 resistor_top

# Build the memory transistor with a dummy on VSS at each end
if {$memory_nf % 2} {error "the memory transistor needs an even number of fingers"}
set memory_strips [concat VSS [strips VSS DRAIN $memory_nf] VSS]
set memory_gates [concat VSS [fingers GATE $memory_nf] VSS]

cellname create $top
load $top

# Draw the wide switches on both sides of the memory transistor
set y [channel c0 {} {VSS DRAIN SUM_IN SUM_FB VB IN CCL} 0]
set row [place_row [list \
    [list xspi $input_park [strips VB IN $input_park_nf] [fingers PARK $input_park_nf]] \
    [list xsj $join [strips SUM_IN IN $join_nf] [fingers JOIN $join_nf]] \
    [list xsd1 $drain_switch [strips SUM_IN DRAIN $drain_switch_nf] [fingers P1 $drain_switch_nf]] \
    [list xmm $memory $memory_strips $memory_gates] \
    [list xsd2 $drain_switch [strips SUM_FB DRAIN $drain_switch_nf] [fingers P1B $drain_switch_nf]] \
    [list xsps $park [strips VB SUM_IN $park_nf] [fingers P1B $park_nf]] \
    [list xscc $miller_switch [strips DRAIN CCL $miller_switch_nf] [fingers HIB $miller_switch_nf]]] $y c0 c1]
tie_row $row VSS p [expr {double($memory_w) / $memory_nf}] c0

# Draw the sense switches with their dummies, the phase inverters, the NOR and the range inverter
#
# A tenth of a fF from a clock onto INN or INP moves the held current by about
# 0.3 %, so the sense pair is mirrored between two VSS ties, away from the logic,
# and a VSS bus lies between the clock buses and the held nodes.
set y [channel c1 {GATE VSS P1 JOIN PARK HIB P1B} \
    {P1B P1AB PARK HIB VSS INP SUM_IN VB INN IN} [lindex $row 3]]
set row [place_row [list \
    [list xdip $sense_dummy {INP INP} {P1AB}] \
    [list xsip $sense {INP SUM_IN} {P1A}] \
    [list xsin $sense {VB INN} {P1A}] \
    [list xdin $sense_dummy {INN INN} {P1AB}] \
    [list tie VSS p $clamp_w] \
    [list xmni1 $inverter_n {P1B VSS} {P1A}] \
    [list xmni2 $inverter_n {VSS P1AB} {P1A}] \
    [list xmni30 $nor_n {PARK VSS} {JOIN}] \
    [list xmni31 $nor_n {VSS PARK} {PD}] \
    [list xmnh $range_n {HIB VSS} {HI}] \
    [list xscl $clamp {VSS IN} {PD}]] $y c1 c2]
tie_row $row VSS p $clamp_w c1

# Draw the pMOS halves in a well on VDD
set y [channel c2 {P1A PD JOIN HI P1AB} {P1AB VDD P1B STACK PARK HIB} [lindex $row 3]]
set row [place_row [list \
    [list xmpi1 $inverter_p {P1B VDD} {P1A}] \
    [list xmpi2 $inverter_p {VDD P1AB} {P1A}] \
    [list xmpi30 $nor_p {VDD STACK} {JOIN}] \
    [list xmpi31 $nor_p {STACK PARK} {PD}] \
    [list xmph $range_p {HIB VDD} {HI}]] $y c2 c3]
lassign [tie_row $row VDD n $nor_p_w c2] x1 x2
set height [expr {max($nor_p_w, $inverter_p_w)}]
set yc [lindex $row 2]
rect nwell [expr {$x1 - $well_margin}] [expr {$yc - $height / 2.0 - $well_margin}] \
    [expr {$x2 + $well_margin}] [expr {$yc + $height / 2.0 + $well_margin}]

# Place the sense and hold capacitors with the nulling resistor between them
set y [channel c3 {P1A JOIN PD HI} {VSS INP GATE INN} [lindex $row 3]]
set plate [expr {$y + 4.6}]
set sense_half [expr {$sense_c / 2.0 + 0.6}]
set hold_half [expr {$hold_c / 2.0 + 0.6}]
place_cap xcs $sense_c [expr {-2.5 - $sense_half}] [expr {$plate + $sense_half}] c3 INP -9 VSS -14
place_cap xch $hold_c [expr {2.5 + $hold_half}] [expr {$plate + $hold_half}] c3 GATE 14 INN 9
set resistor_y [expr {$plate + 0.5 - $resistor_bottom}]
place_resistor xrz $resistor 0 $resistor_y c3 GATE c4 RM
set row_top [expr {max($plate + 2 * $sense_half, $plate + 2 * $hold_half, $resistor_y + $resistor_top)}]

# Place both Miller capacitors above, their top plates joined on RM
set y [channel c4 {RM} {RM DRAIN CCL} $row_top]
set plate [expr {$y + 4.6}]
set miller_half [expr {$miller_c / 2.0 + 0.6}]
set miller_low_half [expr {$miller_low_c / 2.0 + 0.6}]
set gap_left [expr {-$miller_half - 1.5 - $miller_low_half + 2 * $miller_half}]
set gap_right [expr {$gap_left + 3.0}]
place_cap xcc $miller_c [expr {$gap_left - $miller_half}] [expr {$plate + $miller_half}] \
    c4 RM [expr {$gap_left - 5}] DRAIN [expr {$gap_left - 11}] 0
place_cap xccl $miller_low_c [expr {$gap_right + $miller_low_half}] [expr {$plate + $miller_low_half}] \
    c4 RM [expr {$gap_right + 22}] CCL [expr {$gap_right + 16}] 0

# Route with the held nodes on the trunks away from the clocks, label the ports and write the GDS
route {VB left INP left VSS left INN left GATE left DRAIN left SUM_IN left IN left \
    CCL right P1B right P1AB right PARK right HIB right JOIN right PD right P1A right HI right}
label_ports $ports [list P2 [list 0 [expr {[bus_y c3 upper INN] + 1.5}]]]
finish
quit -noprompt
