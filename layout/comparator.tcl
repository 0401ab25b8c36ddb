# comparator layout, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl

set top comparator
set gds build/layout/$top.gds

source layout/draw.tcl

load $top -silent

# device kinds: generator, finger width and length, finger pitch, gate contact offset
proc kind {generator w l} {
    set pitch [expr {$l < 0.26 ? $l + 0.33 : $l + 0.29}]
    set gate [expr {[string match *pfet* $generator] ? 0.32 : 0.275}]
    return [list generator sky130_fd_pr__$generator w $w l $l pitch $pitch gate $gate]
}
set p_off [kind pfet_01v8 0.42 0.15]
set p_mirror [kind pfet_01v8 2 1]
set p_tail [kind pfet_01v8 4 1]
set p_input [kind pfet_01v8_lvt 5 0.5]
set p_clock [kind pfet_01v8 2 0.15]
set p_gate [kind pfet_01v8 1.2 0.15]
set p_switch [kind pfet_01v8_lvt 3 0.35]
set p_latch [kind pfet_01v8_lvt 4.2 0.35]
set p_cross [kind pfet_01v8_lvt 2 0.35]
set p_set [kind pfet_01v8 1 0.15]
set p_out [kind pfet_01v8 4 0.15]
set p_keep [kind pfet_01v8 0.42 0.5]
set n_switch [kind nfet_01v8 0.5 0.15]
set n_reset [kind nfet_01v8 1 0.15]
set n_equal [kind nfet_01v8 2.2 0.15]
set n_load [kind nfet_01v8_lvt 2 1]
set n_cross [kind nfet_01v8_lvt 0.6 1]
set n_clock [kind nfet_01v8_lvt 2 0.15]
set n_latch [kind nfet_01v8_lvt 2 0.15]
set n_set [kind nfet_01v8_lvt 2 0.15]
set n_keep [kind nfet_01v8 0.42 0.5]

# Common-centroid pair: fingers A A B B B B A A between two dummies, one source for all.
# A drains meet on a bar at the strip tops and B drains on a second bar below it. A gates
# join on the upper gate row and B gates on the lower one. Every line is to the right.
proc pair {cell kind x0 y0 gate_a gate_b drain_a drain_b source_x} {
    set n 10
    set pitch [dict get $kind pitch]
    set half [expr {[dict get $kind w] / 2.0}]
    set pad [expr {$half + [dict get $kind gate]}]
    place $cell [dict get $kind generator] [list w [dict get $kind w] l [dict get $kind l] \
        nf $n guard 1 viagt 100 viadrn 100 viasrc +40] $x0 $y0

    # drains and sources
    set bar 0.4
    set top [expr {$y0 + $half - 0.035}]
    set bottom [expr {$y0 - $half + 0.035}]
    set left [expr {$x0 - $n / 2.0 * $pitch}]
    set right [expr {$x0 + $n / 2.0 * $pitch}]
    set low [expr {$top - 0.6 - $bar / 2}]
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$left + $j * $pitch}]
        if {$j == 2 || $j == 8} {
            via via1 $x [expr {$top - $bar / 2}] 0 $bar
        } elseif {$j == 4 || $j == 6} {
            via via1 $x $low 0 $bar
        } else {
            via via1 $x [expr {$bottom + $bar / 2}] 0 $bar
        }
    }
    rect metal2 [expr {$left + 2 * $pitch - 0.16}] [expr {$top - $bar}] [expr {$drain_a + 0.14}] $top
    via via2 $drain_a [expr {$top - $bar / 2}] 0 $bar x
    rect metal2 [expr {$left + 4 * $pitch - 0.16}] [expr {$low - $bar / 2}] [expr {$drain_b + 0.14}] [expr {$low + $bar / 2}]
    via via2 $drain_b $low 0 $bar x
    rect metal2 [expr {$left - 0.16}] $bottom [expr {$source_x + 0.14}] [expr {$bottom + $bar}]
    via via2 $source_x [expr {$bottom + $bar / 2}] 0 $bar x

    # gate rows
    set finger {}
    for {set k 0} {$k < $n} {incr k} {
        lappend finger [expr {$left + ($k + 0.5) * $pitch}]
    }
    set upper [expr {$y0 + $pad}]
    set lower [expr {$y0 - $pad}]
    foreach {first last} {1 2 7 8} {
        rect metal1 [expr {[lindex $finger $first] - 0.145}] [expr {$upper - 0.115}] \
            [expr {[lindex $finger $last] + 0.145}] [expr {$upper + 0.115}]
        via via1 [lindex $finger $first] [expr {$upper + 0.015}] 0 0 x
    }
    rect metal1 [expr {[lindex $finger 3] - 0.145}] [expr {$lower - 0.115}] \
        [expr {[lindex $finger 6] + 0.145}] [expr {$lower + 0.115}]

    # The other end of every finger has a contact too: cover those pads so that they keep
    # the minimum m1 area.
    foreach {first last} {1 2 7 8} {
        rect metal1 [expr {[lindex $finger $first] - 0.145}] [expr {$lower - 0.115}] \
            [expr {[lindex $finger $last] + 0.145}] [expr {$lower + 0.115}]
    }
    rect metal1 [expr {[lindex $finger 3] - 0.145}] [expr {$upper - 0.115}] \
        [expr {[lindex $finger 6] + 0.145}] [expr {$upper + 0.115}]
    via via1 [lindex $finger 6] [expr {$lower - 0.015}] 0 0 x
    rect metal2 [lindex $finger 1] [expr {$upper + 0.015 - 0.13}] $gate_a [expr {$upper + 0.015 + 0.13}]
    via via2 $gate_a [expr {$upper + 0.015}] 0 0 x
    rect metal2 [lindex $finger 6] [expr {$lower - 0.015 - 0.13}] $gate_b [expr {$lower - 0.015 + 0.13}]
    via via2 $gate_b [expr {$lower - 0.015}] 0 0 x

    # dummy gates to the outer sources
    dummy_ties $kind $left $right $y0

    # guard ring top side up to m2
    set ring [expr {$y0 + [ring_y $kind]}]
    set span [expr {[ring_x $kind 8] - 0.45}]
    via via1 $x0 $ring [expr {2 * $span}] 0 x
}

# Dummy gates to the outer sources at both ends of both dummies. Above L = 0.26 um the
# generator contacts every finger at both ends, and the pads left over are too small.
proc dummy_ties {kind left right y0} {
    set pitch [dict get $kind pitch]
    set half [expr {[dict get $kind w] / 2.0}]
    set pad [expr {$half + [dict get $kind gate]}]
    rect metal1 [expr {$left - 0.115}] [expr {$y0 - $pad - 0.115}] [expr {$left + 0.115}] [expr {$y0 + $half}]
    rect metal1 [expr {$left - 0.115}] [expr {$y0 - $pad - 0.115}] [expr {$left + 0.5 * $pitch + 0.145}] [expr {$y0 - $pad + 0.115}]
    rect metal1 [expr {$right - 0.115}] [expr {$y0 - $half}] [expr {$right + 0.115}] [expr {$y0 + $pad + 0.115}]
    rect metal1 [expr {$right - 0.5 * $pitch - 0.145}] [expr {$y0 + $pad - 0.115}] [expr {$right + 0.115}] [expr {$y0 + $pad + 0.115}]
    if {[dict get $kind l] > 0.26} {
        rect metal1 [expr {$left - 0.115}] [expr {$y0 + $half - 0.1}] [expr {$left + 0.115}] [expr {$y0 + $pad + 0.115}]
        rect metal1 [expr {$left - 0.115}] [expr {$y0 + $pad - 0.115}] [expr {$left + 0.5 * $pitch + 0.145}] [expr {$y0 + $pad + 0.115}]
        rect metal1 [expr {$right - 0.115}] [expr {$y0 - $pad - 0.115}] [expr {$right + 0.115}] [expr {$y0 - $half + 0.1}]
        rect metal1 [expr {$right - 0.5 * $pitch - 0.145}] [expr {$y0 - $pad - 0.115}] [expr {$right + 0.115}] [expr {$y0 - $pad + 0.115}]
    }
}

# Gate rows over every real finger at both ends, for lengths where both ends are contacted
proc gate_rows {kind fingers x0 y0} {
    if {[dict get $kind l] < 0.26} return
    set pitch [dict get $kind pitch]
    set pad [expr {[dict get $kind w] / 2.0 + [dict get $kind gate]}]
    set left [expr {$x0 - ($fingers + 2) / 2.0 * $pitch}]
    set first [expr {$left + 1.5 * $pitch}]
    set last [expr {$left + ($fingers + 0.5) * $pitch}]
    foreach y [list [expr {$y0 + $pad}] [expr {$y0 - $pad}]] {
        rect metal1 [expr {$first - 0.145}] [expr {$y - 0.115}] [expr {$last + 0.145}] [expr {$y + 0.115}]
    }
}

# A device wired to m3 lines at any x, over the device or beside it. Bars span every strip
# of theirs and reach the line, and dir (1 or -1) picks the finger that the gate stubs
# leave from, the last or the first.
# Two-finger devices under about 1 um wide have no room for both a drain bar and a source
# bar over the diffusion: only the drain bar is drawn, and the sources reach the guard ring
# on m1 (the source must then be the ring's supply). The outer strips run to the bottom and
# top sides of the ring, and each inner source strip is joined to its outer neighbour.
proc fet {cell kind fingers x0 y0 dir gate_x drain_x source_x} {
    set narrow [expr {[dict get $kind w] < 1.01}]
    set n [expr {$fingers + 2}]
    set pitch [dict get $kind pitch]
    set half [expr {[dict get $kind w] / 2.0}]
    set pad [expr {$half + [dict get $kind gate]}]
    set ring [ring_y $kind]
    set ring_bottom [expr {$narrow ? 100 : 0}]
    place $cell [dict get $kind generator] [list w [dict get $kind w] l [dict get $kind l] \
        nf $n guard 1 viagt 100 viagb $ring_bottom viadrn -40 viasrc +40] $x0 $y0

    # drains, and sources unless narrow
    set bar [expr {[dict get $kind w] < 0.6 ? 0.26 : 0.4}]
    set top [expr {$y0 + $half - 0.035}]
    set bottom [expr {$y0 - $half + 0.035}]
    set left [expr {$x0 - $n / 2.0 * $pitch}]
    set right [expr {$x0 + $n / 2.0 * $pitch}]
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$left + $j * $pitch}]
        if {$j % 2 == 0 && $j > 0 && $j < $n} {
            via via1 $x [expr {$top - $bar / 2}] 0 $bar
        } elseif {!$narrow} {
            via via1 $x [expr {$bottom + $bar / 2}] 0 $bar
        }
    }
    set first_drain [expr {$left + 2 * $pitch}]
    set last_drain [expr {$right - 2 * $pitch}]
    rect metal2 [expr {min($first_drain - 0.16, $drain_x - 0.14)}] [expr {$top - $bar}] \
        [expr {max($last_drain + 0.16, $drain_x + 0.14)}] $top
    via via2 $drain_x [expr {$top - $bar / 2}] 0 $bar x
    if {$narrow} {
        rect metal1 [expr {$left - 0.115}] $bottom [expr {$left + $pitch + 0.115}] [expr {$bottom + 0.23}]
        rect metal1 [expr {$right - $pitch - 0.115}] $bottom [expr {$right + 0.115}] [expr {$bottom + 0.23}]
        rect metal1 [expr {$left - 0.115}] [expr {$y0 - $ring}] [expr {$left + 0.115}] $y0
        rect metal1 [expr {$right - 0.115}] $y0 [expr {$right + 0.115}] [expr {$y0 + $ring}]
    } else {
        rect metal2 [expr {min($left - 0.16, $source_x - 0.14)}] $bottom \
            [expr {max($right + 0.16, $source_x + 0.14)}] [expr {$bottom + $bar}]
        via via2 $source_x [expr {$bottom + $bar / 2}] 0 $bar x
    }

    # Gate rows. Below L = 0.26 um odd fingers are contacted above and even fingers below.
    set first [expr {$left + 1.5 * $pitch}]
    set last [expr {$right - 2.5 * $pitch}]
    if {[dict get $kind l] < 0.26} {
        rect metal1 [expr {$first - 0.145}] [expr {$y0 + $pad - 0.115}] [expr {$last + 0.145}] [expr {$y0 + $pad + 0.115}]
        rect metal1 [expr {$first + $pitch - 0.145}] [expr {$y0 - $pad - 0.115}] [expr {$last + $pitch + 0.145}] [expr {$y0 - $pad + 0.115}]
    } else {
        gate_rows $kind $fingers $x0 $y0
    }
    set upper [expr {$dir > 0 ? $last : $first}]
    set lower [expr {$upper + $pitch}]
    gate_stubs $upper $lower $y0 $pad $gate_x

    dummy_ties $kind $left $right $y0

    # guard ring top side up to m2
    via via1 $x0 [expr {$y0 + $ring}] [expr {2 * ([ring_x $kind $fingers] - 0.45)}] 0 x
}

# A channel of m3 lines at pitch, first net at x
proc channel {name x nets {pitch 1.0}} {
    global lines
    foreach net $nets {
        dict set lines $name $net $x
        set x [expr {$x + $pitch}]
    }
    return [expr {$x - $pitch}]
}

# note a connection on a line, so that the line spans its connections only
proc touch {name net y} {
    global spans
    if {[dict exists $spans $name $net]} {
        lassign [dict get $spans $name $net] low high
        dict set spans $name $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $name $net [list $y $y]
    }
}

proc stack_half {devices} {
    set half 0
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} continue
        if {[lindex $entry 0] eq "pair"} {
            set width [ring_x [set ::[lindex $entry 2]] 8]
        } else {
            set width [ring_x [set ::[lindex $entry 1]] [lindex $entry 2]]
        }
        set half [expr {max($half, $width + 0.085)}]
    }
    return $half
}

# Devices stacked upwards at x centre, wired into the lines of channel name, each guard ring
# tied to vdd or vss. An entry is a device (cell kind fingers gate drain source), a pair
# (pair cell kind gate_a gate_b drain_a drain_b source) or a gap (gap height). Returns the
# top of the stack.
proc stack {name centre dir devices} {
    global lines
    set line [dict get $lines $name]
    set y 0.0
    set previous 0.0
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} {
            set y [expr {$y + [lindex $entry 1]}]
            continue
        }
        if {[lindex $entry 0] eq "pair"} {
            lassign $entry - cell kind gate_a gate_b drain_a drain_b source
            set kind [set ::$kind]
            set y [expr {$y + $previous + [ring_y $kind] + 0.6}]
            pair $cell $kind $centre $y [dict get $line $gate_a] [dict get $line $gate_b] \
                [dict get $line $drain_a] [dict get $line $drain_b] [dict get $line $source]
            set nets [list $gate_a $gate_b $drain_a $drain_b $source]
        } else {
            lassign $entry cell kind fingers gate drain source
            set kind [set ::$kind]
            set y [expr {$y + $previous + [ring_y $kind] + 0.6}]
            fet $cell $kind $fingers $centre $y $dir [dict get $line $gate] [dict get $line $drain] \
                [dict get $line $source]
            set nets [list $gate $drain $source]
        }
        set half [expr {[dict get $kind w] / 2.0}]
        set pad [expr {$half + [dict get $kind gate]}]
        foreach net $nets {
            touch $name $net [expr {$y - $pad}]
            touch $name $net [expr {$y + $pad}]
        }
        set supply [expr {[string match *pfet* [dict get $kind generator]] ? "vdd" : "vss"}]
        set x_supply [dict get $line $supply]
        set ring [expr {$y + [ring_y $kind]}]
        rect metal2 $centre [expr {$ring - 0.13}] [expr {$x_supply + ($x_supply > $centre ? 0.14 : -0.14)}] \
            [expr {$ring + 0.13}]
        via via2 $x_supply $ring 0 0 x
        touch $name $supply $ring
        set previous [ring_y $kind]
    }
    return [expr {$y + $previous}]
}

# Floor plan from the left: bias resistor and its lines, the preamp, then the latch's two
# mirrored halves. The preamp's PMOS stack wires to its right and its NMOS stack to its left,
# each into its own half of the channel between them, so that bars from the two sides never
# cross. A net used by both sides is jumpered across on m4.
set lines {}
set spans {}

# bias resistor: eight 0.35 um segments joined at alternate ends, pbias and bfoot at the top
set segments 8
set length 23.44
set resistor_x 4.0
set resistor_y [expr {$length / 2.0 + 3.2}]
place comparator_bias sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $length nx $segments guard 1 viagb 100] \
    $resistor_x $resistor_y
set head_top [expr {$resistor_y + $length / 2.0 + 1.0}]
set head_bottom [expr {$resistor_y - $length / 2.0 - 1.0}]
set segment_x {}
for {set k 0} {$k < $segments} {incr k} {
    lappend segment_x [expr {$resistor_x + ($k - ($segments - 1) / 2.0) * 0.83}]
}
for {set k 1} {$k < $segments} {incr k} {
    set row [expr {$k % 2 ? $head_bottom : $head_top}]
    rect metal1 [expr {[lindex $segment_x [expr {$k - 1}]] - 0.125}] [expr {$row - 0.3}] \
        [expr {[lindex $segment_x $k] + 0.125}] [expr {$row + 0.3}]
}
set end [channel bias [expr {$resistor_x + $segments * 0.83 / 2.0 + 1.2}] {vss pbias bfoot}]
foreach {net y segment} [list pbias [expr {$head_top + 0.6}] 0 bfoot [expr {$head_top - 0.5}] end] {
    set x [dict get $lines bias $net]
    via via1 [lindex $segment_x $segment] $y 0 0 x
    rect metal2 [lindex $segment_x $segment] [expr {$y - 0.13}] [expr {$x + 0.14}] [expr {$y + 0.13}]
    via via2 $x $y 0 0 x
    touch bias $net $y
}
set ring [expr {$resistor_y - $length / 2.0 - 2.645}]
via via1 $resistor_x $ring 0 0 x
rect metal2 $resistor_x [expr {$ring - 0.13}] [expr {[dict get $lines bias vss] + 0.14}] [expr {$ring + 0.13}]
via via2 [dict get $lines bias vss] $ring 0 0 x
touch bias vss $ring

# preamp: bias switch, the common-centroid input pair low down so that ap and an leave at the
# latch's equaliser height, then the tail in two halves and the bias mirror. The bias switch
# and the loads are mirrored about the middle on the right.
set preamp_p {
    {comparator_off p_off 2 test pbias vdd}
    {pair comparator_input p_input inp inn ap an ptail}
    {comparator_tail1 p_tail 8 pbias ptail vdd}
    {comparator_tail2 p_tail 8 pbias ptail vdd}
    {comparator_mirror p_mirror 2 pbias pbias vdd}
}
set preamp_n {
    {comparator_on n_switch 2 test bfoot vss}
    {comparator_load_p n_load 2 ap ap vss}
    {comparator_cross_p n_cross 2 an ap vss}
    {comparator_cross_n n_cross 2 ap an vss}
    {comparator_load_n n_load 2 an an vss}
}
set half [stack_half $preamp_p]
set preamp_p_left [expr {$end + 1.5}]
set centre [expr {$preamp_p_left + $half}]
set end [channel preamp_p [expr {$centre + $half + 0.7}] {vdd pbias inp inn ptail an test ap}]
set end [channel preamp_n [expr {$end + 1.0}] {test ap bfoot an vss}]
set preamp_p_top [stack preamp_p $centre 1 $preamp_p]
set half [stack_half $preamp_n]
set centre [expr {$end + 0.7 + $half}]
stack preamp_n $centre -1 $preamp_n

# the right half of the latch from the left one
proc mirrored {devices} {
    set map {doutb dout dout doutb outp outn outn outp xp xn setb resetb an ap ap an}
    set result {}
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} {
            lappend result $entry
            continue
        }
        lassign $entry cell kind fingers gate drain source
        set cell [string map {_pl _pr _l _r _nl _nr set_p reset_p q_p qb_p set_n reset_n q_n qb_n} $cell]
        lappend result [list $cell $kind $fingers [string map $map $gate] [string map $map $drain] \
            [string map $map $source]]
    }
    return $result
}
proc mirrored_order {nets} {
    set map {doutb dout dout doutb outp outn outn outp xp xn setb resetb an ap ap an}
    set result {}
    foreach net $nets {
        set result [linsert $result 0 [string map $map $net]]
    }
    return $result
}

# lowest and highest guard-ring edge of the PMOS rows of a stack
proc pmos_rows {devices} {
    set y 0.0
    set previous 0.0
    set rows {}
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} {
            set y [expr {$y + [lindex $entry 1]}]
            continue
        }
        set kind [set ::[lindex $entry 1]]
        set y [expr {$y + $previous + [ring_y $kind] + 0.6}]
        set previous [ring_y $kind]
        if {[string match *pfet* [dict get $kind generator]]} {
            lappend rows [expr {$y - $previous}] [expr {$y + $previous}]
        }
    }
    return [list [tcl::mathfunc::min {*}$rows] [tcl::mathfunc::max {*}$rows]]
}

# Latch: four columns, each with its m3 lines at 0.7 um over its own devices. The two cores
# (tail switch, input device, cross-coupled pair, reset and equaliser) sit side by side in
# the middle, so that outp, outn, tail and clkb cross only between them. The set inverter,
# the SR latch half and the PMOS of the clock gate of each side stand in a column outside its
# core. The gate's NMOS stack sits on top of each core beside the tail switch that it pulls
# down, with a stack and a middle node of its own on each side.
# In each column the rows of a net are adjacent where the circuit allows, and each line of a
# differential pair has a supply or a quiet line between it and its partner.
set core_l {
    {comparator_reset_l n_reset 2 clkb outp vss}
    {comparator_equal_l n_equal 2 outp ap an}
    {comparator_cross_nl n_latch 2 outp outn vss}
    {gap 1.2}
    {comparator_cross_pl p_cross 4 outp outn xp}
    {comparator_input_l p_latch 10 an xp tail}
    {comparator_switch_l p_switch 8 clkb tail vdd}
    {gap 1.2}
    {comparator_clock_nl n_clock 6 clk clkb clkfoot}
    {comparator_gate_nl n_clock 12 test clkfoot vss}
}
set logic_l {
    {comparator_keep_nl n_keep 2 doutb dout vss}
    {comparator_set_n n_set 2 outp setb vss}
    {comparator_q_n n_set 2 outn dout vss}
    {gap 1.2}
    {comparator_set_p p_set 2 outp setb vdd}
    {comparator_q_p p_out 2 setb dout vdd}
    {comparator_keep_pl p_keep 2 doutb dout vdd}
    {comparator_gate_pl p_gate 8 test clkb vdd}
    {comparator_clock_pl p_clock 4 clk clkb vdd}
}
set core_l_order {clk clkfoot clkb vdd outp xp tail outn ap vss an test}
set logic_l_order {dout vss doutb clk setb test vdd outp clkb outn}

set core_width [expr {max(2 * [stack_half $core_l], ([llength $core_l_order] - 1) * 0.7 + 0.4)}]
set logic_width [expr {max(2 * [stack_half $logic_l], ([llength $logic_l_order] - 1) * 0.7 + 0.4)}]
set latch_left [expr {$centre + [stack_half $preamp_n] + 2.0}]
set columns {}
set x $latch_left
foreach {name devices order width dir} [list \
        logic_l $logic_l $logic_l_order $logic_width 1 \
        core_l $core_l $core_l_order $core_width 1 \
        core_r [mirrored $core_l] [mirrored_order $core_l_order] $core_width -1 \
        logic_r [mirrored $logic_l] [mirrored_order $logic_l_order] $logic_width -1] {
    set middle [expr {$x + $width / 2.0}]
    set span [expr {([llength $order] - 1) * 0.7}]
    channel $name [expr {$middle - $span / 2.0}] $order 0.7
    stack $name $middle $dir $devices
    lappend columns [list $x [expr {$x + $width}] {*}[pmos_rows $devices]]
    set x [expr {$x + $width + 1.0}]
}
set right_end [expr {$x - 1.0}]

# One n-well over the PMOS rows of each column, joined to its neighbour's where both have
# rows, because two separate wells would need 1.27 um between them.
rect nwell [expr {$preamp_p_left - 0.3}] 0 [expr {[dict get $lines preamp_p vdd] - 0.4}] [expr {$preamp_p_top + 0.6}]
set previous {}
foreach column $columns {
    lassign $column left right low high
    rect nwell [expr {$left - 0.3}] [expr {$low - 0.5}] [expr {$right + 0.3}] [expr {$high + 0.6}]
    if {$previous ne {}} {
        lassign $previous - previous_right previous_low previous_high
        rect nwell $previous_right [expr {max($low, $previous_low) - 0.5}] $left \
            [expr {min($high, $previous_high) + 0.6}]
    }
    set previous $column
}

# Straps on m4 below the stacks for the supplies and the bias, supplies widest
set strap_y -1.0
foreach net {pbias bfoot vdd vss} {
    set width [expr {$net in {vss vdd} ? 1.2 : 0.4}]
    set y [expr {$strap_y - $width / 2.0}]
    dict set strap_of $net $y
    set xs {}
    dict for {name line} $lines {
        if {[dict exists $line $net]} {
            set x [dict get $line $net]
            lappend xs $x
            via via3 $x $y 0 0 y
            touch $name $net $y
        }
    }
    rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {$y - $width / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$y + $width / 2.0}]
    set strap_y [expr {$strap_y - $width - 0.5}]
}

# Lines' common span of a net over several channels
proc common {net names} {
    global spans
    set lows {}
    set highs {}
    foreach name $names {
        lassign [dict get $spans $name $net] low high
        lappend lows $low
        lappend highs $high
    }
    return [list [tcl::mathfunc::max {*}$lows] [tcl::mathfunc::min {*}$highs]]
}

# One m4 jumper for a net across several channels, at the height asked or else in the middle
# of the lines' common span, moved on in 0.5 um steps until it keeps clear of every other
# net's jumper that it overlaps: 1 um in general, 1.6 um between the two nets of a
# differential pair and between a latch node and a clock line.
set jumpers {}
proc jumper {net names {preferred {}}} {
    global lines jumpers
    set xs {}
    foreach name $names {
        lappend xs [dict get $lines $name $net]
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$preferred eq {}} {
        lassign [common $net $names] low high
        set preferred [expr {($low + $high) / 2.0}]
    }
    set partner [string map {outp outn outn outp ap an an ap dout doutb doutb dout} $net]
    set quiet {outp outn ap an dout doutb}
    set clocks {clk clkb tail}
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 9 -9 10 -10 11 -11 12 -12} {
        set y [expr {$preferred + 0.5 * $step}]
        set free 1
        foreach placed $jumpers {
            lassign $placed other other_y other_left other_right
            if {$other eq $net} continue
            set clearance 1.0
            if {$other eq $partner || ($net in $quiet && $other in $clocks) || ($net in $clocks && $other in $quiet)} {
                set clearance 1.6
            }
            if {$other_left < $right + 0.5 && $left < $other_right + 0.5 && abs($other_y - $y) < $clearance} {
                set free 0
                break
            }
        }
        if {$free} break
    }
    lappend jumpers [list $net $y $left $right]
    foreach name $names x $xs {
        via via3 $x $y 0 0 y
        touch $name $net $y
    }
    rect metal4 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# Latch nodes first, each on one jumper across the four columns, both inside the row of the
# output latch's pull-down so that neither line grows there. The preamp's outputs run 4 um
# below them, since their coupling to the latch nodes must match on both sides or the reset
# leaves a decision-dependent offset on the preamp. The output latch's pair runs above.
lassign [common outn {logic_l core_l}] low high
jumper outn {logic_l core_l core_r logic_r} [expr {$low + 0.1}]
jumper outp {logic_l core_l core_r logic_r} [expr {$low + 1.65}]
jumper an {preamp_p preamp_n core_l core_r} [expr {$low - 3.9}]
jumper ap {preamp_p preamp_n core_l core_r} [expr {$low - 5.9}]
# test above every column, from the preamp's bias switches to the clock gate
lassign [common test {core_l}] - high
jumper test {preamp_p preamp_n logic_l core_l core_r logic_r} [expr {$high + 1.0}]
jumper clkb {logic_l core_l core_r logic_r}
jumper clk {logic_l core_l core_r logic_r}
jumper tail {core_l core_r}
set high [lindex [common dout {logic_l logic_r}] 1]
jumper doutb {logic_l logic_r} [expr {$high - 2.5}]
jumper dout {logic_l logic_r} [expr {$high - 4.5}]

# The vss line between dout and doutb ends at the last NMOS row of its column. Run it up to
# the top of both, so that it still shields them from each other where they pass the PMOS rows.
foreach name {logic_l logic_r} {
    foreach net {dout doutb} {
        touch $name vss [lindex [dict get $spans $name $net] 1]
    }
}

# m3 lines over their connections
dict for {name line} $lines {
    dict for {net x} $line {
        lassign [dict get $spans $name $net] low high
        rect metal3 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.3}]
    }
}

# ports, and labels on the inner nets that the benches probe
set index 1
foreach {net name} {clk logic_r inp preamp_p inn preamp_p dout logic_l test preamp_p vdd - vss -} {
    if {$name eq "-"} {
        set x [expr {[dict get $lines logic_r $net] + 0.4}]
        set y [dict get $strap_of $net]
        pin $net metal4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}] $index
    } else {
        set x [dict get $lines $name $net]
        set low [lindex [dict get $spans $name $net] 0]
        pin $net metal3 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$low + 0.1}] $index
    }
    incr index
}
foreach {net name} {ap core_l an core_l outp core_l outn core_l ptail preamp_p} {
    set x [dict get $lines $name $net]
    lassign [dict get $spans $name $net] low high
    set y [expr {($low + $high) / 2.0}]
    box values [u [expr {$x - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.2}]]
    label $net c metal3
}

select top cell
puts "comparator: [join [lrange [box values] 0 3]] size [box width] x [box height]"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
