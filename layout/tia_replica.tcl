# tia_replica layout, drawn as tia_core with its rail switch and input dummy
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tia_replica.tcl

set top tia_replica
set gds build/layout/$top.gds

source layout/draw.tcl
source layout/replica_draw.tcl

load $top -silent

# Bands from the bottom: NMOS loads, NMOS drivers, PMOS drivers, PMOS loads. Stages run
# left to right in signal order, each with a channel to its right holding its output
# line and a supply line (vss beside the NMOS bands, the switched rail beside the PMOS
# bands). Odd finger counts end in a shorted dummy on the drain.
set band_load_n 0.0
set band_drive_n 3.6
set band_drive_p 9.0
set band_load_p 14.0
set stages {
    1 {24 9 24 9}
    2 {15 12 15 12}
    3 {16 12 16 12}
}
set line_in 0.0
set edge [expr {$line_in + 0.7}]
set gate_line $line_in
foreach {stage fingers} $stages {
    lassign $fingers drive_n load_n drive_p load_p
    set half 0
    foreach {kind count} [list $nmos $drive_n $nmos $load_n $pmos $drive_p $pmos $load_p] {
        set half [expr {max($half, [ring_x $kind $count] + 0.085)}]
    }
    set centre [expr {$edge + $half}]
    set out_line [expr {$centre + $half + 0.7}]
    set supply_line [expr {$out_line + 1.0}]
    fingers tia_replica_n${stage} $nmos $drive_n $centre $band_drive_n left $gate_line $out_line $supply_line
    fingers tia_replica_n${stage}load $nmos $load_n $centre $band_load_n right $out_line $out_line $supply_line
    fingers tia_replica_p${stage} $pmos $drive_p $centre $band_drive_p left $gate_line $out_line $supply_line
    fingers tia_replica_p${stage}load $pmos $load_p $centre $band_load_p right $out_line $out_line $supply_line
    lappend out_lines $out_line
    lappend supply_lines $supply_line
    set gate_line $out_line
    set edge [expr {$supply_line + 0.7}]
}
set well_line [expr {[lindex $supply_lines end] + 1.0}]
set vss_line [expr {$well_line + 1.0}]
set rail_line [expr {$vss_line + 1.0}]
set vreg_line [expr {$rail_line + 1.0}]

# signal and supply lines on m3
set pad_n [expr {[dict get $nmos w] / 2.0 + [dict get $nmos gate]}]
set pad_p [expr {[dict get $pmos w] / 2.0 + [dict get $pmos gate]}]
set strap_vss {-4.2 -2.2}
set strap_rail [list [expr {$band_load_p + 3.0}] [expr {$band_load_p + 5.0}]]
set vss_top [expr {$band_drive_n + [ring_y $nmos] + 0.3}]
set pmos_bottom [expr {$band_drive_p - [dict get $pmos w] / 2.0 - 0.2}]
rect metal3 [expr {$line_in - 0.2}] [expr {$band_drive_n - $pad_n - 0.3}] [expr {$line_in + 0.2}] [expr {$band_drive_p + $pad_p + 0.3}]
foreach line $out_lines {
    rect metal3 [expr {$line - 0.2}] [expr {$band_load_n - $pad_n - 0.3}] [expr {$line + 0.2}] [expr {$band_load_p + $pad_p + 0.3}]
}
foreach line $supply_lines {
    rect metal3 [expr {$line - 0.2}] [lindex $strap_vss 0] [expr {$line + 0.2}] $vss_top
    via via3 $line [expr {[lindex $strap_vss 0] + 1.0}] 0 0 y
    rect metal3 [expr {$line - 0.2}] $pmos_bottom [expr {$line + 0.2}] [lindex $strap_rail 1]
    via via3 $line [expr {[lindex $strap_rail 1] - 1.0}] 0 0 y
}

# guard ring bars: vss for the NMOS bands, the well node for the PMOS bands
set ring_left [expr {$line_in + 0.7}]
foreach band [list $band_load_n $band_drive_n] {
    set y [expr {$band + [ring_y $nmos]}]
    rect metal2 $ring_left [expr {$y - 0.13}] [expr {$vss_line + 0.2}] [expr {$y + 0.13}]
    foreach line [concat $supply_lines $vss_line] {
        via via2 $line $y 0 0 x
    }
}
foreach band [list $band_drive_p $band_load_p] {
    set y [expr {$band + [ring_y $pmos]}]
    rect metal2 $ring_left [expr {$y - 0.13}] [expr {$well_line + 0.2}] [expr {$y + 0.13}]
    via via2 $well_line $y 0 0 x
}

# one n-well under every PMOS
rect nwell [expr {$ring_left - 0.5}] [expr {$band_drive_p - [ring_y $pmos] - 0.6}] \
    [expr {[lindex $supply_lines end] - 1.0}] [expr {$band_load_p + [ring_y $pmos] + 0.6}]

# feedback network left of the input line, R_F beside C_F
set cf_size 8.9
set cf_half [expr {$cf_size / 2.0 + 0.93}]
set cf_x [expr {$line_in + 0.2 - $cf_half}]
set cf_y [expr {($band_drive_n + $band_drive_p) / 2.0}]
place tia_replica_cf sky130_fd_pr__cap_mim_m3_1 [list w $cf_size l $cf_size] $cf_x $cf_y
set rf_x [expr {$cf_x - $cf_half - 0.8 - 2.255}]
set rf_y $cf_y
place tia_replica_rf sky130_fd_pr__res_high_po_2p85 {w 2.85 l 9.6 guard 1 viagb 100} $rf_x $rf_y

# R_F to in: bottom contact over to C_F's bottom plate
set y [expr {$rf_y - 5.8}]
via via1 $rf_x $y 0 0 x
via via2 $rf_x $y 0 0 x
rect metal3 [expr {$rf_x - 0.2}] [expr {$y - 0.2}] [expr {$cf_x - $cf_half + 0.5}] [expr {$y + 0.2}]
rect metal3 [expr {$cf_x - $cf_half + 0.1}] [expr {$y - 0.2}] [expr {$cf_x - $cf_half + 0.5}] $cf_y

# R_F to fb: top contact up to m4, over to C_F's top plate and out to the right edge
set y [expr {$rf_y + 6.3}]
via via1 $rf_x $y 0 0 x
via via2 $rf_x $y 0 0 x
via via3 $rf_x $y 0 0 x
rect metal3 [expr {$rf_x - 0.4}] [expr {$y - 0.4}] [expr {$rf_x + 0.4}] [expr {$y + 0.4}]
set fb_y [expr {max($cf_y + $cf_size / 2.0 + 1.0, $y + 0.3)}]
rect metal4 [expr {$rf_x - 0.3}] [expr {$y - 0.3}] [expr {$rf_x + 0.3}] [expr {$fb_y + 0.6}]
rect metal4 [expr {$cf_x - 2.0}] [expr {$cf_y + $cf_size / 2.0 - 1.5}] [expr {$cf_x + 2.0}] [expr {$fb_y + 0.6}]
rect metal4 [expr {$rf_x - 0.3}] $fb_y [expr {[lindex $out_lines end] + 0.6}] [expr {$fb_y + 0.6}]

# R_F guard ring down to the vss strap
set y [expr {$rf_y - 7.445}]
via via1 $rf_x $y 0 0 x
via via2 $rf_x $y 0 0 x
rect metal3 [expr {$rf_x - 0.2}] [lindex $strap_vss 0] [expr {$rf_x + 0.2}] $y
via via3 $rf_x [expr {[lindex $strap_vss 0] + 1.0}] 0 0 y

# Input dummy left of R_F. Its bottom plate is in, reached on m4 from R_F's lower contact
# at the plate's contact bar, and its top plate drops to the vss strap.
set dummy_size 15.85
set dummy_half [expr {$dummy_size / 2.0 + 0.93}]
set dummy_x [expr {$rf_x - 2.255 - 0.8 - $dummy_half}]
set dummy_y [expr {$rf_y + 1.0}]
place tia_replica_cdummy sky130_fd_pr__cap_mim_m3_1 [list w $dummy_size l $dummy_size] $dummy_x $dummy_y
set y [expr {$rf_y - 5.8}]
via via3 $rf_x $y 0 0 x
rect metal4 [expr {$dummy_x + $dummy_half - 0.4}] [expr {$y - 0.3}] [expr {$rf_x + 0.3}] [expr {$y + 0.3}]
rect metal4 [expr {$dummy_x - 6.0}] [lindex $strap_vss 0] [expr {$dummy_x + 4.0}] [expr {$dummy_y - $dummy_size / 2.0 + 1.0}]

# supply straps
set left_end [expr {$dummy_x - $dummy_half - 0.5}]
set right_end [expr {$vreg_line + 0.5}]
rect metal4 $left_end [lindex $strap_vss 0] $right_end [lindex $strap_vss 1]
rect metal4 [expr {$rf_x - 2.5}] [lindex $strap_rail 0] $right_end [lindex $strap_rail 1]

# Rail switch below the vss strap, one header row of 50 fingers of 20 um. Wide fingers keep
# the extracted device count, and with it the self-test bench's time, down.
lassign [rail_switch tia_replica 1 50 20 $rail_line $vreg_line [expr {[lindex $strap_vss 0] - 0.6}] $strap_vss] \
    test_line test_y strap_vreg rail_bottom
rect metal3 [expr {$rail_line - 0.2}] $rail_bottom [expr {$rail_line + 0.2}] [lindex $strap_rail 1]
via via3 $rail_line [expr {[lindex $strap_rail 1] - 1.0}] 0 0 y

# Well divider and its MIM above the rail strap, as in the core. The divider is 14 equal
# segments in one guard ring, three from the rail to the well node and eleven from there
# to vss. The MIM's bottom plate is the well node, its top plate the rail.
set base [expr {[lindex $strap_rail 1] + 1.4}]
set divider_x [expr {$well_line - 0.7 - 13.82}]
set divider_y [expr {$base + 13.075}]
set mim_x [expr {$divider_x - 13.82 - 0.8 - 10.93}]
set mim_y [expr {$base + 10.2}]
place tia_replica_cwell sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} $mim_x $mim_y
lassign [divider tia_replica_divider 14 20.33 $divider_x $divider_y 10.0 $strap_rail $strap_vss $vss_line] \
    contact_top contact_bottom

# MIM top plate down to the rail strap
rect metal4 [expr {$mim_x - 8.0}] [lindex $strap_rail 0] [expr {$mim_x + 8.0}] [expr {$mim_y - 9.3}]

# well node: third and fourth segments' junction to the MIM and to the PMOS guard rings
set x [expr {$divider_x - 4.0 * 1.89}]
via via1 $x $contact_top 0 0 x
via via2 $x $contact_top 0 0 x
rect metal3 [expr {$mim_x + 8.5}] [expr {$contact_top - 0.25}] [expr {$well_line + 0.2}] [expr {$contact_top + 0.25}]
rect metal3 [expr {$mim_x + 8.5}] [expr {$mim_y + 10.0}] [expr {$mim_x + 10.9}] [expr {$contact_top + 0.25}]
rect metal3 [expr {$well_line - 0.2}] [expr {$band_drive_p + [ring_y $pmos] - 0.3}] [expr {$well_line + 0.2}] [expr {$contact_top + 0.25}]

# ports
set middle [expr {($band_drive_n + $band_drive_p) / 2.0}]
pin in metal3 [expr {$line_in - 0.2}] [expr {$middle - 0.2}] [expr {$line_in + 0.2}] [expr {$middle + 0.2}] 1
set x [lindex $out_lines end]
pin out metal3 [expr {$x - 0.2}] [expr {$middle - 0.2}] [expr {$x + 0.2}] [expr {$middle + 0.2}] 2
pin fb metal4 [expr {$x - 0.6}] $fb_y [expr {$x + 0.6}] [expr {$fb_y + 0.6}] 3
set y [lindex $strap_vreg 0]
pin test metal3 [expr {$test_line - 0.2}] [expr {$test_y - 0.2}] [expr {$test_line + 0.2}] [expr {$test_y + 0.2}] 4
pin vreg metal4 [expr {$right_end - 2.0}] $y $right_end [lindex $strap_vreg 1] 5
pin vss metal4 [expr {$right_end - 2.0}] [lindex $strap_vss 0] $right_end [lindex $strap_vss 1] 6

select top cell
puts "tia_replica: [join [lrange [box values] 0 3]] size [box width] x [box height]"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
