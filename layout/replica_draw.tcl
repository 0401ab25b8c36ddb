# Drawing helpers of the replicas, beside layout/draw.tcl

# A device with an odd number of fingers, drawn as `device` draws an even one. The last
# strip is then a drain, so the right dummy has the drain on both sides and its gate
# is tied to the drain too, which leaves it a shorted dummy on the output.
proc device_odd {cell kind fingers x0 y0 side gate_x drain_x source_x} {
    set n [expr {$fingers + 2}]
    set pitch [dict get $kind pitch]
    set half [expr {[dict get $kind w] / 2.0}]
    set pad [expr {$half + [dict get $kind gate]}]
    place $cell [dict get $kind generator] [list w [dict get $kind w] l [dict get $kind l] \
        nf $n guard 1 viagt 100 viadrn -40 viasrc +40] $x0 $y0

    # drains and sources
    set bar 0.4
    set top [expr {$y0 + $half - 0.035}]
    set bottom [expr {$y0 - $half + 0.035}]
    set left [expr {$x0 - $n / 2.0 * $pitch}]
    set right [expr {$x0 + $n / 2.0 * $pitch}]
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$left + $j * $pitch}]
        if {($j % 2 == 0 && $j > 0) || $j == $n} {
            via via1 $x [expr {$top - $bar / 2}] 0 $bar
        } else {
            via via1 $x [expr {$bottom + $bar / 2}] 0 $bar
        }
    }
    rect metal2 [expr {$left + 2 * $pitch - 0.16}] [expr {$top - $bar}] [expr {$drain_x + 0.14}] $top
    via via2 $drain_x [expr {$top - $bar / 2}] 0 $bar x
    rect metal2 [expr {$left - 0.16}] $bottom [expr {$source_x + 0.14}] [expr {$bottom + $bar}]
    via via2 $source_x [expr {$bottom + $bar / 2}] 0 $bar x

    # gate rows, odd fingers above and even fingers below, dummies left out
    set first [expr {$left + 1.5 * $pitch}]
    set last_odd [expr {$right - 1.5 * $pitch}]
    set last_even [expr {$right - 2.5 * $pitch}]
    rect metal1 [expr {$first - 0.145}] [expr {$y0 + $pad - 0.115}] [expr {$last_odd + 0.145}] [expr {$y0 + $pad + 0.115}]
    rect metal1 [expr {$first + $pitch - 0.145}] [expr {$y0 - $pad - 0.115}] [expr {$last_even + 0.145}] [expr {$y0 - $pad + 0.115}]
    if {$side eq "left"} {
        set upper $first
        set lower [expr {$first + $pitch}]
    } else {
        set upper $last_odd
        set lower $last_even
    }
    gate_stubs $upper $lower $y0 $pad $gate_x

    # left dummy gate to the outer source, right dummy gate and outer strip to the drain
    set dummy [expr {$left + 0.5 * $pitch}]
    rect metal1 [expr {$left - 0.115}] [expr {$y0 - $pad - 0.115}] [expr {$left + 0.115}] [expr {$y0 + $half}]
    rect metal1 [expr {$left - 0.115}] [expr {$y0 - $pad - 0.115}] [expr {$dummy + 0.145}] [expr {$y0 - $pad + 0.115}]
    set dummy [expr {$right - 0.5 * $pitch}]
    rect metal1 [expr {$right - 0.115}] [expr {$y0 - $pad - 0.115}] [expr {$right + 0.115}] [expr {$y0 + $half}]
    rect metal1 [expr {$dummy - 0.145}] [expr {$y0 - $pad - 0.115}] [expr {$right + 0.115}] [expr {$y0 - $pad + 0.115}]

    # guard ring top side up to m2
    set ring [expr {$y0 + [ring_y $kind]}]
    set span [expr {[ring_x $kind $fingers] - 0.45}]
    via via1 $x0 $ring [expr {2 * $span}] 0 x
}

proc fingers {cell kind count x0 y0 side gate_x drain_x source_x} {
    if {$count % 2} {
        device_odd $cell $kind $count $x0 $y0 $side $gate_x $drain_x $source_x
    } else {
        device $cell $kind $count $x0 $y0 $side $gate_x $drain_x $source_x
    }
}

# Rail switch below the block: an inverter of test on vreg and a PMOS header in rows of
# wide fingers from vreg to the rail line. The header's lines sit at rail_line and
# vreg_line to its right, the inverter's column to its left, and everything lies below
# top. A vreg strap on m4 closes it at the bottom; the inverter's vss line rises to
# strap_vss. Returns the test line's x and middle, the vreg strap and the lowest y of
# the header.
proc rail_switch {prefix rows fingers width rail_line vreg_line top strap_vss} {
    global nmos pmos
    set header [list generator sky130_fd_pr__pfet_01v8 w $width l 0.15 pitch 0.48 gate 0.32]
    set header_half [expr {[ring_x $header $fingers] + 0.085}]
    set header_x [expr {$rail_line - 0.7 - $header_half}]
    set ring_header [ring_y $header]
    set row_pitch [expr {2 * $ring_header + 0.8}]
    set y_first [expr {$top - 0.6 - $ring_header}]

    # inverter column: test, inverter, testn, vreg, vss
    set vss_line [expr {$header_x - $header_half - 0.7}]
    set vreg_inverter [expr {$vss_line - 1.0}]
    set testn_line [expr {$vss_line - 2.0}]
    set inverter_half [expr {max([ring_x $nmos 2], [ring_x $pmos 2]) + 0.085}]
    set inverter_x [expr {$testn_line - 0.7 - $inverter_half}]
    set test_line [expr {$inverter_x - $inverter_half - 0.7}]
    set y_n [expr {$y_first - $row_pitch}]

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y_first - $row * $row_pitch}]
        device ${prefix}_header$row $header $fingers $header_x $y left $testn_line $rail_line $vreg_line
        set ring [expr {$y + $ring_header}]
        rect metal2 $header_x [expr {$ring - 0.13}] [expr {$vreg_line + 0.2}] [expr {$ring + 0.13}]
        via via2 $vreg_line $ring 0 0 x
    }
    set y_last [expr {$y_first - ($rows - 1) * $row_pitch}]
    device ${prefix}_testp $pmos 2 $inverter_x $y_first left $test_line $testn_line $vreg_inverter
    device ${prefix}_testn $nmos 2 $inverter_x $y_n left $test_line $testn_line $vss_line

    # inverter guard rings: the well to vreg, the substrate to vss
    set ring [expr {$y_first + [ring_y $pmos]}]
    rect metal2 $inverter_x [expr {$ring - 0.13}] [expr {$vreg_inverter + 0.2}] [expr {$ring + 0.13}]
    via via2 $vreg_inverter $ring 0 0 x
    set ring [expr {$y_n + [ring_y $nmos]}]
    rect metal2 $inverter_x [expr {$ring - 0.13}] [expr {$vss_line + 0.2}] [expr {$ring + 0.13}]
    via via2 $vss_line $ring 0 0 x

    # n-wells on vreg
    set ring_p [ring_y $pmos]
    rect nwell [expr {$inverter_x - [ring_x $pmos 2] - 0.6}] [expr {$y_first - $ring_p - 0.6}] \
        [expr {$inverter_x + [ring_x $pmos 2] + 0.6}] [expr {$y_first + $ring_p + 0.6}]
    rect nwell [expr {$header_x - $header_half - 0.5}] [expr {$y_last - $ring_header - 0.6}] \
        [expr {$header_x + $header_half + 0.5}] [expr {$y_first + $ring_header + 0.6}]

    # lines on m3 and the vreg strap
    set pad_n [expr {[dict get $nmos w] / 2.0 + [dict get $nmos gate]}]
    set pad_p [expr {[dict get $pmos w] / 2.0 + [dict get $pmos gate]}]
    set pad_header [expr {[dict get $header w] / 2.0 + [dict get $header gate]}]
    set bottom [expr {min($y_last - $ring_header, $y_n - [ring_y $nmos]) - 1.0}]
    set strap_vreg [list [expr {$bottom - 2.0}] $bottom]
    rect metal3 [expr {$test_line - 0.2}] [expr {$y_n - $pad_n - 0.3}] [expr {$test_line + 0.2}] [expr {$y_first + $pad_p + 0.3}]
    rect metal3 [expr {$testn_line - 0.2}] [expr {min($y_n - $pad_n, $y_last - $pad_header) - 0.3}] \
        [expr {$testn_line + 0.2}] [expr {$y_first + $pad_header + 0.3}]
    rect metal3 [expr {$vreg_inverter - 0.2}] [lindex $strap_vreg 0] [expr {$vreg_inverter + 0.2}] [expr {$y_first + $ring_p + 0.3}]
    via via3 $vreg_inverter [expr {[lindex $strap_vreg 0] + 1.0}] 0 0 y
    rect metal3 [expr {$vss_line - 0.2}] [expr {$y_n - [ring_y $nmos] - 0.3}] [expr {$vss_line + 0.2}] [lindex $strap_vss 1]
    via via3 $vss_line [expr {[lindex $strap_vss 1] - 1.0}] 0 0 y
    rect metal3 [expr {$vreg_line - 0.2}] [lindex $strap_vreg 0] [expr {$vreg_line + 0.2}] [expr {$y_first + $ring_header + 0.3}]
    via via3 $vreg_line [expr {[lindex $strap_vreg 0] + 1.0}] 0 0 y
    rect metal4 [expr {$test_line - 1.0}] [lindex $strap_vreg 0] [expr {$vreg_line + 0.5}] [lindex $strap_vreg 1]
    return [list $test_line [expr {($y_first + $y_n) / 2.0}] $strap_vreg [expr {$y_last - $pad_header - 0.3}]]
}
