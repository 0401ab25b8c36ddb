# Drawing helpers shared by the TIA core and buffer scripts

proc u {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# one contact, centred, at least its minimum size, with the metal below and above
# stretched along dir (x or y) to the overlap that the rules ask on one pair of sides
proc via {layer x y {width 0} {height 0} {dir y}} {
    lassign [dict get {via1 {0.26 metal1 metal2 0.03 0.03 0} via2 {0.28 metal2 metal3 0.045 0 0.025}
        via3 {0.32 metal3 metal4 0.03 0 0.03}} $layer] size below above stretch_below stretch_above grow_above
    set width [expr {max($width, $size) / 2.0}]
    set height [expr {max($height, $size) / 2.0}]
    foreach {metal stretch} [list $below $stretch_below $above $stretch_above] {
        set grow_x [expr {$dir eq "x" ? $stretch : 0}]
        set grow_y [expr {$dir eq "y" ? $stretch : 0}]
        if {$metal eq $above} {
            set grow_x [expr {$grow_x + $grow_above}]
            set grow_y [expr {$grow_y + $grow_above}]
        }
        rect $metal [expr {$x - $width - $grow_x}] [expr {$y - $height - $grow_y}] \
            [expr {$x + $width + $grow_x}] [expr {$y + $height + $grow_y}]
    }
    rect $layer [expr {$x - $width}] [expr {$y - $height}] [expr {$x + $width}] [expr {$y + $height}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# draw one device into its own cell and place that cell with its centre at x y
proc place {cell generator parameters x y} {
    global top
    load $cell -silent
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    load $top
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
}

# Finger geometry that the generator gives at these lengths (um): finger pitch, and gate
# contact centre beyond the diffusion edge. Below L = 0.26 um the generator alternates the
# gate contacts, even fingers below and odd fingers above.
set nmos {generator sky130_fd_pr__nfet_01v8_lvt w 1.25 l 0.25 pitch 0.54 gate 0.275}
set pmos {generator sky130_fd_pr__pfet_01v8 w 2.5 l 0.15 pitch 0.48 gate 0.32}

proc ring_x {kind fingers} {
    return [expr {($fingers + 2) * [dict get $kind pitch] / 2.0 + 0.57}]
}
proc ring_y {kind} {
    return [expr {[dict get $kind w] / 2.0 + [dict get $kind gate] + 0.51}]
}

# Gate stubs of a device: the upper gate row's contact at x upper and the lower row's at x
# lower, each on m2 to the gate line at gate_x, which rises on m3.
proc gate_stubs {upper lower y0 pad gate_x} {
    set stub_top [expr {$y0 + $pad + 0.015}]
    set stub_bottom [expr {$y0 - $pad - 0.015}]
    via via1 $upper $stub_top 0 0 x
    via via1 $lower $stub_bottom 0 0 x
    rect metal2 $upper [expr {$stub_top - 0.13}] $gate_x [expr {$stub_top + 0.13}]
    rect metal2 $lower [expr {$stub_bottom - 0.13}] $gate_x [expr {$stub_bottom + 0.13}]
    via via2 $gate_x $stub_top 0 0 x
    via via2 $gate_x $stub_bottom 0 0 x
}

# A multi-finger device with one dummy finger at each end. Sources sit on both sides of
# every dummy, and the dummy gates tie to the source. Each strip carries metal only over
# the end where its bar runs (drains at the top, sources at the bottom), which keeps the
# drain strips from facing the source strips on m1. Both gate rows leave on m2 towards
# the gate line. Bars and stubs end on m3 lines at gate_x, drain_x and source_x.
proc device {cell kind fingers x0 y0 side gate_x drain_x source_x} {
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
        if {$j % 2 == 0 && $j > 0 && $j < $n} {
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
    set last [expr {$right - 2.5 * $pitch}]
    rect metal1 [expr {$first - 0.145}] [expr {$y0 + $pad - 0.115}] [expr {$last + 0.145}] [expr {$y0 + $pad + 0.115}]
    rect metal1 [expr {$first + $pitch - 0.145}] [expr {$y0 - $pad - 0.115}] [expr {$last + $pitch + 0.145}] [expr {$y0 - $pad + 0.115}]
    if {$side eq "left"} {
        set upper $first
        set lower [expr {$first + $pitch}]
    } else {
        set upper $last
        set lower [expr {$last + $pitch}]
    }
    gate_stubs $upper $lower $y0 $pad $gate_x

    # dummy gates to the outer sources
    set dummy [expr {$left + 0.5 * $pitch}]
    rect metal1 [expr {$left - 0.115}] [expr {$y0 - $pad - 0.115}] [expr {$left + 0.115}] [expr {$y0 + $half}]
    rect metal1 [expr {$left - 0.115}] [expr {$y0 - $pad - 0.115}] [expr {$dummy + 0.145}] [expr {$y0 - $pad + 0.115}]
    set dummy [expr {$right - 0.5 * $pitch}]
    rect metal1 [expr {$right - 0.115}] [expr {$y0 - $half}] [expr {$right + 0.115}] [expr {$y0 + $pad + 0.115}]
    rect metal1 [expr {$dummy - 0.145}] [expr {$y0 + $pad - 0.115}] [expr {$right + 0.115}] [expr {$y0 + $pad + 0.115}]

    # guard ring top side up to m2
    set ring [expr {$y0 + [ring_y $kind]}]
    set span [expr {[ring_x $kind $fingers] - 0.45}]
    via via1 $x0 $ring [expr {2 * $span}] 0 x
}

# Well divider of equal 1.41 um segments in one guard ring, centred at x y and joined at
# alternate ends. The first segment drops to the vreg strap, and the last segment and the
# guard ring (tapped ring_dx right of the centre) go out to the vss line. Returns the y of
# the top and bottom contact rows.
proc divider {cell segments length x y ring_dx strap_vreg strap_vss vss_line} {
    place $cell sky130_fd_pr__res_high_po_1p41 [list w 1.41 l $length nx $segments guard 1 viagb 100] $x $y
    set pitch 1.89
    set half [expr {$segments / 2.0 - 0.5}]
    set contact_top [expr {$y + $length / 2.0 + 0.995}]
    set contact_bottom [expr {$y - $length / 2.0 - 0.995}]
    for {set segment 1} {$segment < $segments} {incr segment} {
        set joint [expr {$x + ($segment - $half - 1) * $pitch}]
        set row [expr {$segment % 2 ? $contact_top : $contact_bottom}]
        rect metal1 [expr {$joint - 0.655}] [expr {$row - 1.0}] [expr {$joint + $pitch + 0.655}] [expr {$row + 1.0}]
    }

    # vreg: first segment down to the strap
    set first [expr {$x - $half * $pitch}]
    via via1 $first $contact_bottom 0 0 x
    via via2 $first $contact_bottom 0 0 x
    via via3 $first $contact_bottom 0 0 x
    rect metal3 [expr {$first - 0.3}] [expr {$contact_bottom - 0.3}] [expr {$first + 0.3}] [expr {$contact_bottom + 0.3}]
    rect metal4 [expr {$first - 0.4}] [lindex $strap_vreg 0] [expr {$first + 0.4}] [expr {$contact_bottom + 0.4}]

    # vss: last segment and the guard ring out to the vss line
    set last [expr {$x + $half * $pitch}]
    via via1 $last $contact_bottom 0 0 x
    rect metal2 $last [expr {$contact_bottom - 0.13}] $vss_line [expr {$contact_bottom + 0.13}]
    via via2 $vss_line $contact_bottom 0 0 x
    set ring [expr {$y - $length / 2.0 - 2.645}]
    via via1 [expr {$x + $ring_dx}] $ring 0 0 x
    rect metal2 [expr {$x + $ring_dx}] [expr {$ring - 0.13}] $vss_line [expr {$ring + 0.13}]
    via via2 $vss_line $ring 0 0 x
    rect metal3 [expr {$vss_line - 0.2}] [lindex $strap_vss 0] [expr {$vss_line + 0.2}] [expr {$contact_bottom + 0.3}]
    via via3 $vss_line [expr {[lindex $strap_vss 0] + 1.0}] 0 0 y
    return [list $contact_top $contact_bottom]
}
