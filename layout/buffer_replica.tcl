# buffer_replica layout, drawn as tia_buffer with its rail switch
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/buffer_replica.tcl

set top buffer_replica
set gds build/layout/$top.gds

source layout/draw.tcl
source layout/replica_draw.tcl

load $top -silent

# Bands from the bottom: NMOS load, NMOS driver, PMOS driver, PMOS load, with the input
# line to the left and the output and supply lines to the right. The odd finger counts
# end in a shorted dummy on the output.
set band_load_n 0.0
set band_drive_n 3.6
set band_drive_p 9.0
set band_load_p 14.0
set line_in 0.0
set half [expr {[ring_x $nmos 33] + 0.085}]
set centre [expr {$line_in + 0.7 + $half}]
set out_line [expr {$centre + $half + 0.7}]
set supply_line [expr {$out_line + 1.0}]
set vss_line [expr {$supply_line + 1.0}]
set rail_line [expr {$vss_line + 1.0}]
set vreg_line [expr {$rail_line + 1.0}]
fingers buffer_replica_n1 $nmos 33 $centre $band_drive_n left $line_in $out_line $supply_line
fingers buffer_replica_n1load $nmos 13 $centre $band_load_n right $out_line $out_line $supply_line
fingers buffer_replica_p1 $pmos 33 $centre $band_drive_p left $line_in $out_line $supply_line
fingers buffer_replica_p1load $pmos 13 $centre $band_load_p right $out_line $out_line $supply_line

# signal and supply lines on m3
set pad_n [expr {[dict get $nmos w] / 2.0 + [dict get $nmos gate]}]
set pad_p [expr {[dict get $pmos w] / 2.0 + [dict get $pmos gate]}]
set strap_vss {-4.2 -2.2}
set strap_rail [list [expr {$band_load_p + 3.0}] [expr {$band_load_p + 5.0}]]
set vss_top [expr {$band_drive_n + [ring_y $nmos] + 0.3}]
set pmos_bottom [expr {$band_drive_p - [dict get $pmos w] / 2.0 - 0.2}]
rect metal3 [expr {$line_in - 0.2}] [expr {$band_drive_n - $pad_n - 0.3}] [expr {$line_in + 0.2}] [expr {$band_drive_p + $pad_p + 0.3}]
rect metal3 [expr {$out_line - 0.2}] [expr {$band_load_n - $pad_n - 0.3}] [expr {$out_line + 0.2}] [expr {$band_load_p + $pad_p + 0.3}]
rect metal3 [expr {$supply_line - 0.2}] [lindex $strap_vss 0] [expr {$supply_line + 0.2}] $vss_top
via via3 $supply_line [expr {[lindex $strap_vss 0] + 1.0}] 0 0 y
rect metal3 [expr {$supply_line - 0.2}] $pmos_bottom [expr {$supply_line + 0.2}] [lindex $strap_rail 1]
via via3 $supply_line [expr {[lindex $strap_rail 1] - 1.0}] 0 0 y

# well MIM left of the input line: bottom plate on the well node, top plate on the rail
set mim_half [expr {14.14 / 2.0 + 0.93}]
set mim_x [expr {$line_in - 0.7 - $mim_half}]
set mim_y [expr {($band_drive_n + $band_load_p) / 2.0}]
place buffer_replica_cwell sky130_fd_pr__cap_mim_m3_1 {w 14.14 l 14.14} $mim_x $mim_y
rect metal4 [expr {$mim_x - 4.0}] [expr {$mim_y + 5.0}] [expr {$mim_x + 3.0}] [lindex $strap_rail 1]

# guard ring bars: vss for the NMOS bands, the well node for the PMOS bands
set ring_left [expr {$line_in + 0.7}]
foreach band [list $band_load_n $band_drive_n] {
    set y [expr {$band + [ring_y $nmos]}]
    rect metal2 $ring_left [expr {$y - 0.13}] [expr {$vss_line + 0.2}] [expr {$y + 0.13}]
    via via2 $supply_line $y 0 0 x
    via via2 $vss_line $y 0 0 x
}
foreach band [list $band_drive_p $band_load_p] {
    set y [expr {$band + [ring_y $pmos]}]
    rect metal2 [expr {$mim_x + 7.0}] [expr {$y - 0.13}] [expr {$centre + $half}] [expr {$y + 0.13}]
    via via2 [expr {$mim_x + 7.0}] $y 0 0 x
}

# one n-well under both PMOS
rect nwell [expr {$ring_left - 0.5}] [expr {$band_drive_p - [ring_y $pmos] - 0.6}] \
    [expr {$out_line - 0.4}] [expr {$band_load_p + [ring_y $pmos] + 0.6}]

# Rail switch below the vss strap, one header row of 50 fingers of 18 um
lassign [rail_switch buffer_replica 1 50 18 $rail_line $vreg_line [expr {[lindex $strap_vss 0] - 0.6}] $strap_vss] \
    test_line test_y strap_vreg rail_bottom
rect metal3 [expr {$rail_line - 0.2}] $rail_bottom [expr {$rail_line + 0.2}] [lindex $strap_rail 1]

# supply straps
set left_end [expr {$mim_x - $mim_half - 0.5}]
set right_end [expr {$vreg_line + 0.5}]
rect metal4 [expr {min($left_end, $test_line - 1.0)}] [lindex $strap_vss 0] $right_end [lindex $strap_vss 1]
rect metal4 $left_end [lindex $strap_rail 0] $right_end [lindex $strap_rail 1]
via via3 $rail_line [expr {[lindex $strap_rail 1] - 1.0}] 0 0 y

# Well divider above the rail strap: 28 equal segments in one guard ring, six from the rail
# to the well node and 22 from there to vss, joined at alternate ends
set base [expr {[lindex $strap_rail 1] + 1.4}]
set divider_x [expr {$left_end + 0.3 + 27.34}]
set divider_y [expr {$base + 13.03}]
lassign [divider buffer_replica_divider 28 20.24 $divider_x $divider_y 20.0 $strap_rail $strap_vss $vss_line] \
    contact_top contact_bottom

# well node: sixth and seventh segments' junction down into the MIM's bottom plate
set x [expr {$divider_x - 8.0 * 1.89}]
via via1 $x $contact_bottom 0 0 x
via via2 $x $contact_bottom 0 0 x
rect metal3 [expr {$x - 0.3}] [expr {$mim_y + 6.0}] [expr {$x + 0.3}] [expr {$contact_bottom + 0.3}]

# ports
set middle [expr {($band_drive_n + $band_drive_p) / 2.0}]
pin in metal3 [expr {$line_in - 0.2}] [expr {$middle - 0.2}] [expr {$line_in + 0.2}] [expr {$middle + 0.2}] 1
pin out metal3 [expr {$out_line - 0.2}] [expr {$middle - 0.2}] [expr {$out_line + 0.2}] [expr {$middle + 0.2}] 2
pin test metal3 [expr {$test_line - 0.2}] [expr {$test_y - 0.2}] [expr {$test_line + 0.2}] [expr {$test_y + 0.2}] 3
pin vreg metal4 [expr {$right_end - 2.0}] [lindex $strap_vreg 0] $right_end [lindex $strap_vreg 1] 4
pin vss metal4 [expr {$right_end - 2.0}] [lindex $strap_vss 0] $right_end [lindex $strap_vss 1] 5

select top cell
puts "buffer_replica: [join [lrange [box values] 0 3]] size [box width] x [box height]"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
