# injector layout, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/injector.tcl

set top injector
set gds build/layout/$top.gds

source layout/draw.tcl

load $top -silent

# Generator geometry with the gate contacts below the diffusion (um): gate contact row
# below the diffusion, diffusion centre above the origin, guard ring m1 row beyond half
# the width, guard ring beyond the diffusion, and m1 inset of the ring. Strips sit at a
# pitch of l + 0.29.
set families {
    n {gate 0.275 shift 0.155 ring_m1 0.63 ring_x 0.51 ring_y 0.715 inset 0.11 body vss}
    p {gate 0.32 shift 0.18 ring_m1 0.655 ring_x 0.51 ring_y 0.74 inset 0.11 body vdd}
    nvt {gate 0.275 shift 0.155 ring_m1 0.81 ring_x 0.67 ring_y 0.955 inset 0.17 body vss}
}
set generators {
    n sky130_fd_pr__nfet_01v8 lvt sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt nvt sky130_fd_pr__nfet_03v3_nvt
}

# kind: type, finger width, length, fingers
proc kind_family {type} {
    return [dict get {n n lvt n p p plvt p nvt nvt} $type]
}
proc geometry {kind} {
    global families
    lassign $kind type w l nf
    set f [dict get $families [kind_family $type]]
    set pitch [expr {$l + 0.29}]
    set half_x [expr {$nf * $pitch / 2.0 + 0.145 + [dict get $f ring_x]}]
    set half_y [expr {$w / 2.0 + [dict get $f ring_y]}]
    return [list $pitch $half_x $half_y $f]
}

# Terminals of a device centred at x: strips alternate source and drain and leave
# upwards, gates leave downwards, the guard ring leaves upwards from its left corner.
proc terminals {kind x nets} {
    lassign $kind type w l nf
    lassign [geometry $kind] pitch half_x half_y f
    lassign $nets source drain gate
    set result {}
    set strip_y [expr {$w / 2.0 + [dict get $f shift] - 0.16}]
    for {set j 0} {$j <= $nf} {incr j} {
        set net [expr {$j % 2 ? $drain : $source}]
        lappend result [list $net top [expr {$x + ($j - $nf / 2.0) * $pitch}] $strip_y strip]
    }
    set gate_y [expr {-$w / 2.0 + [dict get $f shift] - [dict get $f gate]}]
    for {set j 0} {$j < $nf} {incr j} {
        lappend result [list $gate bottom [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}] $gate_y gate]
    }
    set body_x [expr {$x - $half_x + [dict get $f inset] + 0.11}]
    lappend result [list [dict get $f body] top $body_x [expr {$w / 2.0 + [dict get $f ring_m1]}] strip]
    return $result
}

# Lay a row out left to right: each item is {name kind source drain gate}. Devices of one
# family sit 0.5 um apart, and a change of family leaves room for the well edge.
proc lay_row {items} {
    set x 0.0
    set previous ""
    set placed {}
    foreach item $items {
        lassign $item name kind source drain gate
        set family [kind_family [lindex $kind 0]]
        lassign [geometry $kind] pitch half_x half_y
        if {$previous ne ""} {
            set gap [expr {$family eq $previous ? 0.5 : 1.4}]
            if {$family eq "nvt" || $previous eq "nvt"} {set gap 2.0}
            set x [expr {$x + $gap}]
        }
        set centre [expr {$x + $half_x}]
        lappend placed [list $name $kind $centre [list $source $drain $gate]]
        set x [expr {$centre + $half_x}]
        set previous $family
    }
    return [list $placed $x]
}

# Shift a laid-out row so that its centre lands on x
proc centre_row {row x} {
    lassign $row placed width
    set shift [expr {$x - $width / 2.0}]
    set result {}
    foreach device $placed {
        lset device 2 [expr {[lindex $device 2] + $shift}]
        lappend result $device
    }
    return [list $result [expr {$shift + $width}] $shift]
}

# Tracks of one channel: every net gets one m3 track spanning its terminals and, for a
# net with a spine, the spine. Nets whose spans do not overlap share a track. in and rin
# are assigned first, so they take the tracks nearest the devices. Logic nets go on
# tracks beyond the analog ones with one free track between: a bit line beside the
# follower gate or iref over the length of the row kicked them by tens of millivolts
# at every bit edge.
proc assign_tracks {terms spines} {
    set span {}
    foreach term $terms {
        lassign $term net side x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    foreach net [dict keys $span] {
        if {[dict exists $spines $net]} {
            set spine [dict get $spines $net]
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $spine)}] [expr {max($high, $spine)}]]
        }
    }
    set order [lsort -real -index 1 [lmap net [dict keys $span] {list $net [lindex [dict get $span $net] 0]}]]
    set logic {^(bit|code)[0-3]n?$|^testn?$}
    set first [lsearch -all -inline -regexp -index 0 $order {^r?in$}]
    set analog [lsearch -all -inline -not -regexp -index 0 $order {^r?in$}]
    set analog [lsearch -all -inline -not -regexp -index 0 $analog $logic]
    set order [concat $first $analog [lsearch -all -inline -regexp -index 0 $order $logic]]
    set used {}
    set track {}
    set floor 0
    foreach entry $order {
        set net [lindex $entry 0]
        lassign [dict get $span $net] low high
        if {[regexp $logic $net] && $floor == 0 && [dict size $used] > 0} {
            set floor [expr {[dict size $used] + 1}]
        }
        set index [expr {[regexp $logic $net] ? $floor : 0}]
        while 1 {
            set free 1
            foreach interval [expr {[dict exists $used $index] ? [dict get $used $index] : {}}] {
                if {[lindex $interval 0] - 1.0 < $high && [lindex $interval 1] + 1.0 > $low} {set free 0}
            }
            if {$free} break
            incr index
        }
        dict lappend used $index [list $low $high]
        dict set track $net [list $index $low $high]
    }
    return [list $track [expr {[tcl::mathfunc::max -1 {*}[dict keys $used]] + 1}]]
}

set track_pitch 0.75
set cells_drawn {}

proc draw_device {name kind x y} {
    global generators cells_drawn top
    lassign $kind type w l nf
    set cell "injector_${type}_[string map {. p} $w]_[string map {. p} $l]_$nf"
    if {[lsearch $cells_drawn $cell] < 0} {
        load $cell -silent
        box values 0 0 0 0
        set generator [dict get $generators $type]
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] \
            [list w $w l $l nf $nf guard 1 topc 0 botc 1 viagt 100]]
        lappend cells_drawn $cell
        load $top
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
}

# Draw a row at height y with its two channels: a stub on m2 from every terminal to its
# net's track, the tracks on m3, and the track ends recorded for the spines.
proc draw_row {placed y bottom_tracks top_tracks band} {
    global track_pitch spine_ends track_ends
    set wells {}
    foreach device $placed {
        lassign $device name kind x nets
        draw_device $name $kind $x $y
        if {[kind_family [lindex $kind 0]] eq "p"} {
            lassign [geometry $kind] pitch half_x half_y
            lappend wells [list [expr {$x - $half_x}] [expr {$x + $half_x}] $half_y]
        }
        foreach term [terminals $kind $x $nets] {
            lassign $term net side tx ty what
            set ty [expr {$y + $ty}]
            if {$side eq "top"} {
                set track_y [expr {$y + $band + 0.6 + [lindex [dict get $top_tracks $net] 0] * $track_pitch}]
                via via1 $tx $ty 0 0 y
            } else {
                set track_y [expr {$y - $band - 0.6 - [lindex [dict get $bottom_tracks $net] 0] * $track_pitch}]
                via via1 $tx $ty 0 0 x
            }
            rect metal2 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] $track_y
            via via2 $tx $track_y 0 0 y
        }
    }

    # one n-well over each group of PMOS
    set group {}
    foreach well [concat $wells {{end}}] {
        if {$group ne "" && ($well eq "end" || [lindex $well 0] - [lindex $group 1] > 1.0)} {
            lassign $group left right height
            rect nwell [expr {$left - 0.18}] [expr {$y - $height - 0.18}] [expr {$right + 0.18}] [expr {$y + $height + 0.18}]
            set group {}
        }
        if {$well eq "end"} break
        if {$group eq ""} {
            set group $well
        } else {
            lset group 1 [lindex $well 1]
            lset group 2 [expr {max([lindex $group 2], [lindex $well 2])}]
        }
    }

    foreach {tracks sign} [list $top_tracks 1 $bottom_tracks -1] {
        dict for {net track} $tracks {
            lassign $track index low high
            set track_y [expr {$y + $sign * ($band + 0.6 + $index * $track_pitch)}]
            rect metal3 [expr {$low - 0.2}] [expr {$track_y - 0.17}] [expr {$high + 0.2}] [expr {$track_y + 0.17}]
            dict lappend spine_ends $net $track_y
            dict set track_ends $net [list $high $track_y]
        }
    }
}

proc band_of {placed} {
    set band 0
    foreach device $placed {
        lassign [geometry [lindex $device 1]] pitch half_x half_y
        set band [expr {max($band, $half_y)}]
    }
    return $band
}

proc row_terms {placed} {
    set result {}
    foreach device $placed {
        lassign $device name kind x nets
        lappend result {*}[terminals $kind $x $nets]
    }
    return $result
}

proc side_terms {terms side} {
    return [lsearch -all -inline -index 1 $terms $side]
}

# Unit sinks: 4/2 um (two 2 um fingers) with a 4/0.5 um cascode for the main set,
# 2/2 um with a 2/0.5 um cascode for the half-weight copy
set sink_main {n 2 2 2}
set cascode_main {n 2 0.5 2}
set sink_copy {n 2 2 1}
set cascode_copy {n 2 0.5 1}

# Common-centroid orders, mirrored about the centre. The reference and bit 0 take the
# two middle slots of the main row, bit 0 the middle slot of the copy.
set main_order {3 2 3 1 3 2 3 r 0 3 2 3 1 3 2 3}
set copy_order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}

# one unit: sink and cascode, cascode first right of the centre
proc unit_items {prefix sink cascode drain gate_local mirrored} {
    set sink_item [list ${prefix}s $sink vss $gate_local iref]
    set cascode_item [list ${prefix}c $cascode $gate_local $drain vcas]
    if {$mirrored} {return [list $cascode_item $sink_item]}
    return [list $sink_item $cascode_item]
}
# main row: dummy, two dump sinks, the 16 slots, two dump sinks, dummy
set items [list [list dummy_left $sink_main vss vss vss]]
set count {0 0 1 0 2 0 3 0}
set slot 0
foreach unit {d0 d1} {
    set index [string index $unit 1]
    lappend items {*}[unit_items $unit $sink_main $cascode_main dump dm$index 0]
}
foreach bit $main_order {
    set mirrored [expr {$slot >= [llength $main_order] / 2}]
    if {$bit eq "r"} {
        lappend items {*}[unit_items ref $sink_main $cascode_main iref rs $mirrored]
    } else {
        set n [dict get $count $bit]
        dict set count $bit [expr {$n + 1}]
        lappend items {*}[unit_items m${bit}u$n $sink_main $cascode_main id$bit im${bit}u$n $mirrored]
    }
    incr slot
}
foreach unit {d2 d3} {
    set index [string index $unit 1]
    lappend items {*}[unit_items $unit $sink_main $cascode_main dump dm$index 1]
}
lappend items [list dummy_right $sink_main vss vss vss]
set main_row [lay_row $items]

# copy row: dummy, 15 slots, dummy
set items [list [list copy_dummy_left $sink_copy vss vss vss]]
set count {0 0 1 0 2 0 3 0}
set slot 0
foreach bit $copy_order {
    set mirrored [expr {$slot > [llength $copy_order] / 2}]
    set n [dict get $count $bit]
    dict set count $bit [expr {$n + 1}]
    lappend items {*}[unit_items r${bit}u$n $sink_copy $cascode_copy rd$bit rm${bit}u$n $mirrored]
    incr slot
}
lappend items [list copy_dummy_right $sink_copy vss vss vss]
set copy_row [lay_row $items]

# Periphery: bias, test gate, OTA and inverters on the left, then the steering pairs
# with the in side first, so in stays short between the OTA input and its switches,
# and the native follower last.
set switch_width {0 0.42 1 0.42 2 0.5 3 1.0}
set copy_width {0 0.42 1 0.5 2 1.0 3 2.0}
set items {}
lappend items [list xmb $sink_main vss pb iref]
lappend items [list xmcb {n 0.5 2 1} vss vcas vcas]
lappend items [list xtestn {n 0.5 0.15 1} vss testn test]
lappend items [list xoff {n 1 0.15 1} vss iref testn]
lappend items [list xdma {n 2 2 1} vss dump_mirror dump_mirror]
lappend items [list xdmb {n 2 2 1} vss dump_gate dump_mirror]
foreach bit {3 2 1 0} {
    lappend items [list xiin$bit {n 0.5 0.15 1} vss bit${bit}n bit$bit]
    lappend items [list xrin$bit {n 0.5 0.15 1} vss code${bit}n code$bit]
}
lappend items [list xtestp {p 1 0.15 1} vdd testn test]
lappend items [list xmp0 {p 2 2 1} vdd pb pb]
lappend items [list xmp1 {p 2 2 1} vdd vcas pb]
lappend items [list xdt {p 2 2 2} vdd dump_tail pb]
lappend items [list xdpb {plvt 2 1 1} dump_tail dump_gate dump]
foreach bit {3 2 1 0} {
    lappend items [list xiip$bit {p 1 0.15 1} vdd bit${bit}n bit$bit]
    lappend items [list xrip$bit {p 1 0.15 1} vdd code${bit}n code$bit]
}
lappend items [list xdpa {plvt 2 1 1} dump_tail dump_mirror in]
foreach bit {3 2 1 0} {
    lappend items [list xion$bit [list lvt [dict get $switch_width $bit] 0.15 1] id$bit in bit$bit]
}
foreach bit {3 2 1 0} {
    lappend items [list xioff$bit [list lvt [dict get $switch_width $bit] 0.15 1] id$bit dump bit${bit}n]
}
foreach bit {3 2 1 0} {
    lappend items [list xron$bit [list lvt [dict get $copy_width $bit] 0.15 1] rd$bit rin code$bit]
    lappend items [list xroff$bit [list lvt [dict get $copy_width $bit] 0.15 1] rd$bit vdd code${bit}n]
}
lappend items [list xdf {nvt 5 0.5 4} dump vdd dump_gate]
set periphery_row [lay_row $items]

# rows share one centre line
set centre [expr {[lindex $main_row 1] / 2.0}]
set main_row [centre_row $main_row $centre]
set copy_row [centre_row $copy_row $centre]
set periphery_row [centre_row $periphery_row $centre]
set right_edge 0
foreach row [list $main_row $copy_row $periphery_row] {
    set right_edge [expr {max($right_edge, [lindex $row 1])}]
}

# Spines on m4 right of the rows join a net's tracks across channels: logic first, vdd
# between logic and analog, then dump_gate and vss with the MIM between them. in gets its
# own short spine between the OTA input and its switches.
set spine_nets {testn bit3n bit2n bit1n bit0n code3n code2n code1n code0n vdd
    pb vcas iref dump_mirror dump id3 id2 id1 id0 rd3 rd2 rd1 rd0 dump_gate}
set spines {}
set x [expr {$right_edge + 1.0}]
foreach net $spine_nets {
    dict set spines $net $x
    set x [expr {$x + 1.0}]
}
set mim_x [expr {$x + 3.5}]
dict set spines vss [expr {$mim_x + 5.0}]
foreach device [lindex $periphery_row 0] {
    lassign $device name kind x
    if {$name eq "xdpa"} {set in_spine [expr {$x + [lindex [geometry $kind] 1] + 0.7}]}
}
dict set spines in $in_spine

# tracks and heights of every channel, rows stacked from the bottom
set spine_ends {}
set track_ends {}
set y 0.0
set row_index 0
foreach row [list $main_row $copy_row $periphery_row] {
    set placed [lindex $row 0]
    set terms [row_terms $placed]
    lassign [assign_tracks [side_terms $terms bottom] $spines] bottom_tracks bottom_count
    lassign [assign_tracks [side_terms $terms top] $spines] top_tracks top_count
    set band [band_of $placed]
    set y [expr {$y + 0.6 + $bottom_count * $track_pitch + $band + 0.6}]
    draw_row $placed $y $bottom_tracks $top_tracks $band
    lappend row_y $y
    set y [expr {$y + $band + 0.6 + $top_count * $track_pitch + 0.6}]
}
set height $y

# spines
dict for {net x} $spines {
    if {![dict exists $spine_ends $net]} continue
    set ends [dict get $spine_ends $net]
    set low [tcl::mathfunc::min {*}$ends]
    set high [expr {max([tcl::mathfunc::max {*}$ends], $low + 0.6)}]
    rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach track_y $ends {
        via via3 $x $track_y 0 0 x
    }
}

# level loop MIM in the periphery band: top plate to dump_gate, bottom plate to vss
set mim_y [lindex $row_y 2]
place injector_cdump sky130_fd_pr__cap_mim_m3_1 {w 5 l 5} $mim_x $mim_y
set x [dict get $spines dump_gate]
rect metal4 [expr {$x - 0.2}] [expr {$mim_y - 0.4}] [expr {$mim_x - 2.5}] [expr {$mim_y + 0.4}]
set ends [dict get $spine_ends dump_gate]
rect metal4 [expr {$x - 0.2}] [expr {min($mim_y, [tcl::mathfunc::min {*}$ends]) - 0.2}] [expr {$x + 0.2}] \
    [expr {max($mim_y, [tcl::mathfunc::max {*}$ends]) + 0.2}]
set x [dict get $spines vss]
rect metal4 [expr {$mim_x + 3.0}] [expr {$mim_y - 0.4}] [expr {$x + 0.2}] [expr {$mim_y + 0.4}]

# ports: on the spines where there is one, else at the right end of the net's track
set port_index 1
foreach net {iref bit3 bit2 bit1 bit0 code3 code2 code1 code0 in rin test vdd vss} {
    if {[dict exists $spines $net]} {
        set x [dict get $spines $net]
        set track_y [lindex [dict get $spine_ends $net] 0]
        pin $net metal4 [expr {$x - 0.2}] [expr {$track_y - 0.2}] [expr {$x + 0.2}] [expr {$track_y + 0.2}] $port_index
    } else {
        lassign [dict get $track_ends $net] x track_y
        pin $net metal3 [expr {$x - 0.2}] [expr {$track_y - 0.17}] [expr {$x + 0.2}] [expr {$track_y + 0.17}] $port_index
    }
    incr port_index
}

select top cell
puts "injector: [join [lrange [box values] 0 3]] size [box width] x [box height]"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
