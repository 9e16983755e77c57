# lo_core: polyphase network, four limiters and both mixers, drawn from the kit's device generators
# Run from the project's root with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lo_core.tcl
# It writes build/gds/lo_core.gds and exits non-zero if any step fails.

drc off
snap internal

# drawing helpers, in um on Magic's 5 nm grid
proc um {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Labelled port on metal, in the cell being edited. Its rectangle is kept, so
# that the assembly can line the cells up by their pins.
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    set ::pins([cellname list self],$name) [list $layer $x1 $y1 $x2 $y2]
}

# A generated device with its own origin (its centre) at (x, y).
# orient is one of r0 r90 r180 r270 mx my (mx mirrors about the x axis).
proc device {name type x y orient args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    switch $orient {
        r0 {}
        r90 {rotate 90}
        r180 {rotate 180}
        r270 {rotate 270}
        mx {upsidedown}
        my {sideways}
    }
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move to [expr {round([lindex $b 0] + [um $x] - $cx)}] [expr {round([lindex $b 1] + [um $y] - $cy)}]
    select clear
}

# Polyphase network: four mirrored phase slices round one centre

# A frame is {xc yc sx sy}. Slice coordinates u and v run away from the
# vertical and horizontal axes, so one drawing serves all four quadrants.
proc polyphase_point {frame u v} {
    lassign $frame xc yc sx sy
    return [list [expr {$xc + $sx * $u}] [expr {$yc + $sy * $v}]]
}

proc polyphase_area {layer frame u1 v1 u2 v2} {
    lassign [polyphase_point $frame $u1 $v1] x1 y1
    lassign [polyphase_point $frame $u2 $v2] x2 y2
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# square via stack from metal level from up to level to (li is 0)
proc polyphase_stack {x y from to {size 0.5}} {
    set cuts {mcon via1 via2 via3}
    set h [expr {$size / 2.0}]
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $cuts $level] [expr {$x - $h}] [expr {$y - $h}] \
            [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc polyphase_local_stack {frame u v from to {size 0.5}} {
    lassign [polyphase_point $frame $u $v] x y
    polyphase_stack $x $y $from $to $size
}

# One phase slice. Pad and plate positions are those of the generated cells.
proc polyphase_slice {phase frame} {
    lassign [lrange $frame 2 3] sx sy
    set flip [dict get {-1,1 r0 1,1 my -1,-1 mx 1,-1 r180} "$sx,$sy"]
    set flip_c1 [dict get {r0 my my r0 mx r180 r180 mx} $flip]

    # devices
    foreach {name type u v orient params} [list \
        r2 res_high_po_5p73 3.515 12.04 $flip {w 5.73 l 16.37} \
        r1 res_high_po_5p73 14.0 18.445 $flip {w 5.73 l 7.535} \
        c2 cap_mim_m3_1 14.0 5.51 $flip {w 8.62 l 8.62} \
        c1 cap_mim_m3_1 32.065 16.435 $flip_c1 {w 14.27 l 14.27}] {
        lassign [polyphase_point $frame $u $v] x y
        device x${name}_$phase sky130_fd_pr__$type $x $y $orient {*}$params
    }

    # mid: R2 inner pad to R1 inner pad, then up to the C1 top plate
    polyphase_area m1 $frame 4.5 3.0 5.0 14.2
    polyphase_area m1 $frame 4.5 13.2 11.6 14.2
    polyphase_local_stack $frame 16.0 13.7 1 4
    polyphase_area m4 $frame 15.75 13.4 24.6 14.0

    # out: R2 outer pad down to the C2 top plate, entering from above
    # because the plate's bottom contact strip faces the centre
    polyphase_local_stack $frame 2.0 21.2 1 4
    polyphase_area m4 $frame 1.75 10.3 2.25 21.45
    polyphase_area m4 $frame 1.75 10.3 12.5 10.8
    polyphase_area m4 $frame 11.0 9.4 12.5 10.8

    # Out jog on met2 to the trunk. Top slices keep to their own half. A
    # bottom slice's trunk lies 7 um into the other half, so its jog runs
    # below the slices, past the end of the resistors, and the two bottom
    # jogs pass each other on tracks 1.4 um apart. Jogs side by side couple
    # an I output to a Q output and turn the phases (1.2 deg with the first
    # drawing, whose jogs all ran the full width on neighbouring tracks).
    if {$sy > 0} {
        set v 18.5
        polyphase_area m2 $frame 1.2 [expr {$v - 0.2}] 21.3 [expr {$v + 0.2}]
    } else {
        set v [expr {$sx > 0 ? 24.0 : 25.4}]
        polyphase_area m4 $frame 1.75 21.2 2.25 [expr {$v + 0.25}]
        polyphase_area m2 $frame -7.3 [expr {$v - 0.2}] 2.25 [expr {$v + 0.2}]
    }
    polyphase_local_stack $frame 2.0 $v 2 4

    # mid stubs to both axes, from the R2 inner pad
    polyphase_local_stack $frame 6.0 2.86 1 2 0.4
    polyphase_area m2 $frame 0.5 2.66 6.2 3.06
    polyphase_area m2 $frame 5.8 0.5 6.2 3.06

    # C2 bottom plate stubs to both axes, from the plate margin by the strip
    polyphase_local_stack $frame 9.84 6.7 2 3
    polyphase_area m2 $frame 0.5 6.5 10.04 6.9
    polyphase_area m2 $frame 9.64 0.5 10.04 6.9

    # guard rings to the vss spine
    polyphase_area li $frame 0.0 1.125 0.295 22.955
    polyphase_area mcon $frame 0.0 4.0 0.2 9.5
    polyphase_area mcon $frame 0.0 14.0 0.2 19.5
    polyphase_area m1 $frame 0.0 15.1 10.75 15.6
    polyphase_area mcon $frame 6.92 15.1 7.22 15.6
    polyphase_area mcon $frame 10.42 15.1 10.72 15.6
}

proc polyphase_draw {} {
    load polyphase
    set width 84.0
    set height 57.3
    set xc [expr {$width / 2.0}]
    set yc 30.3

    # Quadrants: ip top left, qp top right, in bottom right, qn bottom left.
    # The ring ip, qp, in, qn then goes round the centre and each slice
    # meets the next phase across one axis. The slices are mirror images
    # about both axes, so every phase has the same devices, wiring and
    # neighbours. Only the output jogs and the mid links at the axes are
    # not mirrored.
    foreach {phase sx sy} {ip -1 1 qp 1 1 in 1 -1 qn -1 -1} {
        polyphase_slice $phase [list $xc $yc $sx $sy]
    }

    # Output trunks run the full height at the pin positions, so the out
    # nets differ only in which end of their equal jogs meets the trunk.
    # The outer trunks (ip, qp) are widened by 1.15 um on their outer side
    # below the top edge. The inner trunks pick up about 0.8 fF more from
    # the trunk 14 um away, the R2 pad edges and the C2 stubs, and the
    # extra width gives the outer ones the same total.
    set bottom [expr {$yc - 25.65}]
    foreach {name offset extra} {out_ip -21 1.15 out_in -7 0 out_qn 7 0 out_qp 21 1.15} {
        set x [expr {$xc + $offset}]
        rect m3 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $height
        if {$extra > 0} {
            set edge [expr {$x + ($offset > 0 ? 0.5 + $extra : -0.5 - $extra)}]
            rect m3 [expr {min($x, $edge)}] $bottom [expr {max($x, $edge)}] [expr {$height - 1.5}]
        }
        pin $name m3 [expr {$x - 0.5}] [expr {$height - 1.0}] [expr {$x + 0.5}] $height
    }
    polyphase_stack [expr {$xc - 21}] [expr {$yc + 18.5}] 2 3 0.4
    polyphase_stack [expr {$xc + 21}] [expr {$yc + 18.5}] 2 3 0.4
    polyphase_stack [expr {$xc - 7}] [expr {$yc - 24.0}] 2 3 0.4
    polyphase_stack [expr {$xc + 7}] [expr {$yc - 25.4}] 2 3 0.4

    # Mid ring. Each C2 bottom plate meets the next phase's mid node
    # through one met2 jog at an axis, vertical at the top and bottom and
    # horizontal left and right. The four jogs have the same length, and
    # each slice draws both stub pairs whether it uses them or not, so
    # every mid node carries the same wire.
    foreach {side from to} {1 -1 1  -1 1 -1} {
        set ya [expr {$yc + $side * 6.7}]
        set yb [expr {$yc + $side * 2.86}]
        rect m2 [expr {$xc + min($from * 0.5, $to * 0.2)}] [expr {$ya - 0.2}] \
            [expr {$xc + max($from * 0.5, $to * 0.2)}] [expr {$ya + 0.2}]
        rect m2 [expr {$xc - 0.2}] [expr {min($ya, $yb) - 0.2}] \
            [expr {$xc + 0.2}] [expr {max($ya, $yb) + 0.2}]
        rect m2 [expr {$xc + min($from * 0.2, $to * 0.5)}] [expr {$yb - 0.2}] \
            [expr {$xc + max($from * 0.2, $to * 0.5)}] [expr {$yb + 0.2}]
    }
    foreach {side from to} {1 1 -1  -1 -1 1} {
        set xa [expr {$xc + $side * 9.84}]
        set xb [expr {$xc + $side * 6.0}]
        set ya [expr {$yc + $from * 0.5}]
        set yb [expr {$yc + $to * 0.5}]
        rect m2 [expr {$xa - 0.2}] [expr {min($ya, $yc - 0.2)}] [expr {$xa + 0.2}] [expr {max($ya, $yc + 0.2)}]
        rect m2 [expr {min($xa, $xb) - 0.2}] [expr {$yc - 0.2}] [expr {max($xa, $xb) + 0.2}] [expr {$yc + 0.2}]
        rect m2 [expr {$xb - 0.2}] [expr {min($yb, $yc - 0.2)}] [expr {$xb + 0.2}] [expr {max($yb, $yc + 0.2)}]
    }

    # vss spine, bottom rail, and a met1 bar under the horizontal mid
    # jogs to match the spine under the vertical ones
    rect m1 [expr {$xc - 0.3}] 0.1 [expr {$xc + 0.3}] [expr {$yc + 23.2}]
    rect m1 [expr {$xc - 10.3}] [expr {$yc - 0.3}] [expr {$xc + 10.3}] [expr {$yc + 0.3}]
    polyphase_stack $xc 0.4 1 2 0.4
    pin vss m2 0 0 $width 0.8

    # Input ring and pins. The upper R1 pads sit between trunks, so in_ip
    # leaves to the left and in_qp to the right, each crossing the two
    # trunks of its half. The rest runs in edge lanes and below the trunks.
    set top [expr {$yc + 26.0}]
    set low1 [expr {$yc - 26.0}]
    set low2 [expr {$yc - 27.0}]
    set low3 [expr {$yc - 28.0}]
    foreach {side lane} {-1 1.4  1 82.6} {
        set x [expr {$xc + $side * 12}]
        polyphase_stack $x [expr {$yc + 23.5}] 1 2 0.4
        rect m2 [expr {$x - 0.2}] [expr {$yc + 23.3}] [expr {$x + 0.2}] [expr {$top + 0.2}]
        rect m2 [expr {min($lane, $xc + $side * 5.8) - 0.2}] [expr {$top - 0.2}] \
            [expr {max($lane, $xc + $side * 5.8) + 0.2}] [expr {$top + 0.2}]
    }

    # in_ip: left inner lane down past the qn C1 to its pin
    rect m2 1.2 2.7 1.6 [expr {$top + 0.2}]
    polyphase_stack [expr {$xc - 39.3}] [expr {$yc - 16.4}] 2 3
    rect m2 1.2 [expr {$yc - 16.6}] [expr {$xc - 39.05}] [expr {$yc - 16.2}]
    polyphase_stack 1.4 2.95 2 3
    rect m3 1.15 1.3 1.65 3.2
    rect m3 1.15 1.3 24.5 1.8
    pin in_ip m3 23.5 0 24.5 1.8

    # in_qp: ip C1 strip bridged over the in_ip lane to the left outer
    # lane, across below the trunks, up the right outer lane
    rect m4 [expr {$xc - 40.11}] [expr {$yc + 16.1}] 0.45 [expr {$yc + 16.7}]
    polyphase_stack 0.7 [expr {$yc + 16.4}] 2 4
    rect m2 0.5 [expr {$low3 - 0.2}] 0.9 [expr {$yc + 16.65}]
    rect m2 0.5 [expr {$low3 - 0.2}] [expr {$width - 0.5}] [expr {$low3 + 0.2}]
    rect m2 [expr {$width - 0.9}] [expr {$low3 - 0.2}] [expr {$width - 0.5}] [expr {$top + 0.2}]
    rect m2 [expr {$width - 1.6}] [expr {$top - 0.2}] [expr {$width - 0.5}] [expr {$top + 0.2}]
    polyphase_stack [expr {$xc + 10}] $low3 2 3
    pin in_qp m3 [expr {$xc + 9.5}] 0 [expr {$xc + 10.5}] [expr {$low3 + 0.25}]

    # in_in: qp C1 to the right inner lane, bottom channel, in R1 pad
    polyphase_stack [expr {$xc + 39.3}] [expr {$yc + 16.4}] 2 3
    rect m2 [expr {$xc + 39.05}] [expr {$yc + 16.2}] [expr {$width - 1.2}] [expr {$yc + 16.6}]
    rect m2 [expr {$width - 1.6}] [expr {$low1 - 0.2}] [expr {$width - 1.2}] [expr {$yc + 16.6}]
    polyphase_stack [expr {$xc + 12}] [expr {$yc - 23.5}] 1 2 0.4
    rect m2 [expr {$xc + 11.8}] [expr {$low1 - 0.2}] [expr {$xc + 12.2}] [expr {$yc - 23.3}]
    rect m2 [expr {$xc + 11.8}] [expr {$low1 - 0.2}] [expr {$width - 1.2}] [expr {$low1 + 0.2}]
    polyphase_stack [expr {$width - 24.0}] $low1 2 3
    pin in_in m3 [expr {$width - 24.5}] 0 [expr {$width - 23.5}] [expr {$low1 + 0.25}]

    # in_qn: in C1 through a met3 tail, bottom channel, qn R1 pad
    rect m3 [expr {$xc + 38.8}] [expr {$low2 - 0.25}] [expr {$xc + 39.8}] [expr {$yc - 23.5}]
    polyphase_stack [expr {$xc + 39.3}] $low2 2 3
    polyphase_stack [expr {$xc - 12}] [expr {$yc - 23.5}] 1 2 0.4
    rect m2 [expr {$xc - 12.2}] [expr {$low2 - 0.2}] [expr {$xc - 11.8}] [expr {$yc - 23.3}]
    rect m2 [expr {$xc - 12.2}] [expr {$low2 - 0.2}] [expr {$xc + 39.55}] [expr {$low2 + 0.2}]
    polyphase_stack [expr {$xc - 10}] $low2 2 3
    pin in_qn m3 [expr {$xc - 10.5}] 0 [expr {$xc - 9.5}] [expr {$low2 + 0.25}]
}

# Limiter cell, and the dummy that stands at the ends and the middle of the limiter row

# rail centres and cell height
set limiter_vss_low 8.6
set limiter_vdd 22.2
set limiter_vss_high 38.0
set limiter_height 39.0

proc limiter_via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc limiter_via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc limiter_via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# ring tie: mcon on the li ring side centred at y, via1 up to the rail above it
proc limiter_tie {x1 x2 y} {
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.2}] [expr {$x2 + 0.06}] [expr {$y + 0.2}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect via1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# One transistor with its ring side at ringy on the rail, which lies below
# (side bottom) or above (side top). Sources take the stripes at the rail end,
# drains those at the channel end. Its geometry is kept in limiter_geo.
proc limiter_mos {name type x ringy side nf w l} {
    global limiter_geo
    set nmos [string match n* $type]
    set reach [expr {$w / 2.0 + ($nmos ? 0.785 : 0.83)}]
    set y [expr {$side eq "bottom" ? $ringy + $reach : $ringy - $reach}]
    device $name sky130_fd_pr__$type $x $y r0 w $w l $l nf $nf

    set pitch [expr {$l < 0.2 ? 0.48 : 0.64}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set lo [expr {$y - $w / 2.0}]
    set hi [expr {$y + $w / 2.0}]
    if {$side eq "bottom"} {
        set source [list $lo [expr {$lo + 0.32}]]
        set drain [list [expr {$hi - 0.32}] $hi]
    } else {
        set source [list [expr {$hi - 0.32}] $hi]
        set drain [list $lo [expr {$lo + 0.32}]]
    }

    # gate contact rows
    # With l = 0.15 and more than one finger the generator puts the gate
    # contacts of even fingers below and of odd fingers above. Otherwise every
    # finger has both, and both rows still get a bar because a lone contact
    # pad is under the met1 minimum area.
    set gap [expr {$nmos ? {0.16 0.39} : {0.205 0.435}}]
    set padw [expr {$l < 0.2 ? 0.29 : 0.31}]
    set alternate [expr {$l < 0.2 && $nf > 1}]
    set bars {}
    foreach row {bottom top} {
        set fingers {}
        for {set j 0} {$j < $nf} {incr j} {
            if {$alternate && ($j % 2) != ($row eq "top")} continue
            lappend fingers [expr {$x + ($j - ($nf - 1) / 2.0) * $pitch}]
        }
        if {$row eq "bottom"} {
            set yb [list [expr {$lo - [lindex $gap 1]}] [expr {$lo - [lindex $gap 0]}]]
        } else {
            set yb [list [expr {$hi + [lindex $gap 0]}] [expr {$hi + [lindex $gap 1]}]]
        }
        dict set bars $row [list [expr {[lindex $fingers 0] - $padw / 2.0}] [lindex $yb 0] \
            [expr {[lindex $fingers end] + $padw / 2.0}] [lindex $yb 1]]
    }

    set ring [expr {$nf * $pitch / 2.0 + 0.655}]
    set limiter_geo($name) [dict create x $x y $y side $side stripes $stripes \
        lo $lo hi $hi source $source drain $drain bars $bars ring $ring ringy $ringy]
}

proc limiter_get {name key} {
    return [dict get $::limiter_geo($name) $key]
}

# Via1 on every stripe, the sources joined by a met2 block that reaches the
# rail edge at edge, and the drains by a strap. With short set, a link down
# the middle joins the drains to the sources for the dummy.
proc limiter_contacts {name edge {short 0}} {
    set stripes [limiter_get $name stripes]
    set source [limiter_get $name source]
    set drain [limiter_get $name drain]
    set i 0
    foreach sx $stripes {
        set ends [expr {$i % 2 ? $drain : $source}]
        limiter_via1 $sx [expr {([lindex $ends 0] + [lindex $ends 1]) / 2.0}]
        incr i
    }

    set sources {}
    set drains {}
    set i 0
    foreach sx $stripes {
        if {$i % 2} { lappend drains $sx } else { lappend sources $sx }
        incr i
    }
    set far [expr {[limiter_get $name side] eq "bottom" ? [lindex $source 1] : [lindex $source 0]}]
    rect m2 [expr {[lindex $sources 0] - 0.16}] [expr {min($edge, $far)}] \
        [expr {[lindex $sources end] + 0.16}] [expr {max($edge, $far)}]
    rect m2 [expr {[lindex $drains 0] - 0.16}] [lindex $drain 0] \
        [expr {[lindex $drains end] + 0.16}] [lindex $drain 1]
    if {$short} {
        set x [limiter_get $name x]
        rect m2 [expr {$x - 0.16}] [expr {min($far, [lindex $drain 0])}] \
            [expr {$x + 0.16}] [expr {max($far, [lindex $drain 1])}]
    }
}

# gate bars, stretched sideways to meet a spine from x1 to x2
proc limiter_bars {name x1 x2} {
    dict for {row bar} [limiter_get $name bars] {
        lassign $bar bx1 by1 bx2 by2
        rect m1 [expr {min($bx1, $x1)}] $by1 [expr {max($bx2, $x2)}] $by2
    }
}

proc limiter_bar {name row} {
    return [dict get [limiter_get $name bars] $row]
}

# spine column 0.26 wide, 0.15 clear of the outer via pads on one side
proc limiter_spine_x {name side} {
    set stripes [limiter_get $name stripes]
    if {$side eq "left"} {
        set edge [expr {[lindex $stripes 0] - 0.31}]
        return [list [expr {$edge - 0.26}] $edge]
    }
    set edge [expr {[lindex $stripes end] + 0.31}]
    return [list $edge [expr {$edge + 0.26}]]
}

# li ring side on the rail, in x
proc limiter_ring_x {name} {
    set x [limiter_get $name x]
    set ring [limiter_get $name ring]
    return [list [expr {$x - $ring + 0.1}] [expr {$x + $ring - 0.1}]]
}

# Devices, rails, ring ties and source/drain contacts, common to both cells.
# Stages 1 to 3 sit in a lower pair of rows (nfets on the low vss rail, pfets
# under vdd) and stages 4 and 5 in a mirrored upper pair (pfets on vdd, nfets
# under the high vss rail). Each stage is one column, nfet and pfet sharing x,
# so gate and drain meet in the channel between the rows.
proc limiter_frame {dummy} {
    global limiter_vss_low limiter_vdd limiter_vss_high limiter_height
    set vss_low $limiter_vss_low
    set vdd $limiter_vdd
    set vss_high $limiter_vss_high
    set vdd_low [expr {$vdd - 0.265}]
    set vdd_high [expr {$vdd + 0.265}]

    # devices
    limiter_mos xn1 nfet_01v8_lvt 5.225 $vss_low bottom 2 3 0.15
    limiter_mos xn2 nfet_01v8_lvt 8.175 $vss_low bottom 2 1 0.15
    limiter_mos xn3 nfet_01v8_lvt 11.125 $vss_low bottom 2 1 0.15
    limiter_mos xp1 pfet_01v8_lvt 5.225 $vdd_low top 2 6 0.35
    limiter_mos xp2 pfet_01v8_lvt 8.175 $vdd_low top 2 2 0.35
    limiter_mos xp3 pfet_01v8_lvt 11.125 $vdd_low top 2 2.5 0.35
    limiter_mos xp5 pfet_01v8 6.505 $vdd_high bottom 8 6.75 0.15
    limiter_mos xp4 pfet_01v8 11.055 $vdd_high bottom 4 4.5 0.15
    limiter_mos xn5 nfet_01v8 6.505 $vss_high top 4 4.5 0.15
    limiter_mos xn4 nfet_01v8 11.055 $vss_high top 2 3 0.15

    # The resistor is two series segments of half the length, joined at the
    # top, so both ends come out at the bottom next to stage 1.
    device xrf sky130_fd_pr__res_high_po_0p35 1.665 [expr {$vss_low + 14.9725}] r0 \
        w 0.35 l 24.65 nx 2
    device xcc sky130_fd_pr__cap_mim_m3_1 7.0 4.15 r0 w 6.9 l 6.9
    rect m1 1.125 37.6 2.205 37.95

    # rails
    # The high vss rail is joined to the low one by a strap on the left edge,
    # which also sets the cell outline from y = 0 to the top.
    rect m2 0 [expr {$vss_low - 0.5}] 14.0 [expr {$vss_low + 0.5}]
    rect m2 0 [expr {$vdd - 0.6}] 14.0 [expr {$vdd + 0.6}]
    rect m2 0 [expr {$vss_high - 0.5}] 14.0 [expr {$vss_high + 0.5}]
    rect m1 0.1 0 0.5 $limiter_height
    limiter_via1 0.3 $vss_low
    limiter_via1 0.3 $vss_high

    # ring ties
    # Column 1's gate crosses the low rail and column 4's gate crosses vdd,
    # so the ties leave a gap there.
    limiter_tie 1.65 2.8 $vss_low
    limiter_tie 4.645 [lindex [limiter_ring_x xn1] 1] $vss_low
    foreach name {xn2 xn3} {
        limiter_tie {*}[limiter_ring_x $name] $vss_low
    }
    rect m1 3.95 [expr {$vdd_low - 0.2}] 12.175 [expr {$vdd_high + 0.2}]
    foreach name {xp1 xp2 xp3 xp5 xp4} {
        lassign [limiter_ring_x $name] x1 x2
        set x2 [expr {min($x2, 12.115)}]
        limiter_tie $x1 $x2 [limiter_get $name ringy]
    }
    foreach name {xn5 xn4} {
        limiter_tie {*}[limiter_ring_x $name] $vss_high
    }

    # source and drain contacts
    foreach name {xn1 xn2 xn3} {
        limiter_contacts $name [expr {$vss_low + 0.5}] $dummy
    }
    foreach name {xp1 xp2 xp3} {
        limiter_contacts $name [expr {$vdd - 0.6}] $dummy
    }
    foreach name {xp5 xp4} {
        limiter_contacts $name [expr {$vdd + 0.6}] $dummy
    }
    foreach name {xn5 xn4} {
        limiter_contacts $name [expr {$vss_high - 0.5}] $dummy
    }
}

# Every limiter in the row is this cell translated, with no mirrored copy, so
# the four phases get the same wiring and the same neighbours.
proc limiter_draw {} {
    global limiter_vss_low limiter_vdd limiter_vss_high limiter_height
    load limiter
    limiter_frame 0
    set channel_low 13.7
    set channel_high 31.5

    # gate spines, one per column
    # Columns 1 to 3 run theirs on the left and columns 4 and 5 on the right,
    # so that each drain reaches the next gate without crossing a spine.
    set spine1 [list 4.175 4.435]
    rect m1 [lindex $spine1 0] 6.05 [lindex $spine1 1] [lindex [limiter_bar xp1 bottom] 3]
    limiter_bars xn1 {*}$spine1
    limiter_bars xp1 {*}$spine1
    foreach {n p} {xn2 xp2 xn3 xp3} {
        set spine [limiter_spine_x $n left]
        rect m1 [lindex $spine 0] [lindex [limiter_bar $n bottom] 1] \
            [lindex $spine 1] [lindex [limiter_bar $p bottom] 3]
        limiter_bars $n {*}$spine
        limiter_bars $p {*}$spine
    }
    set spine4 [limiter_spine_x xp4 right]
    rect m1 [lindex $spine4 0] [expr {$channel_low - 0.16}] \
        [lindex $spine4 1] [lindex [limiter_bar xn4 top] 3]
    limiter_bars xp4 {*}$spine4
    limiter_bars xn4 {*}$spine4
    set spine5 [limiter_spine_x xp5 right]
    rect m1 [lindex $spine5 0] [lindex [limiter_bar xp5 bottom] 1] \
        [lindex $spine5 1] [lindex [limiter_bar xn5 top] 3]
    limiter_bars xp5 {*}$spine5
    limiter_bars xn5 {*}$spine5

    # drain links, nfet to pfet
    foreach {n p} {xn1 xp1 xn2 xp2 xn3 xp3} {
        set x [limiter_get $n x]
        rect m2 [expr {$x - 0.16}] [lindex [limiter_get $n drain] 0] \
            [expr {$x + 0.16}] [lindex [limiter_get $p drain] 1]
    }
    set x [limiter_get xn4 x]
    rect m2 [expr {$x - 0.16}] [lindex [limiter_get xp4 drain] 0] \
        [expr {$x + 0.16}] [lindex [limiter_get xn4 drain] 1]
    rect m2 6.84 [lindex [limiter_get xp5 drain] 0] 7.16 [lindex [limiter_get xn5 drain] 1]

    # stage to stage
    rect m2 3.17 [expr {$channel_low - 0.16}] [lindex [limiter_spine_x xn2 left] 1] \
        [expr {$channel_low + 0.16}]
    limiter_via1 [expr {[lindex [limiter_spine_x xn2 left] 0] + 0.13}] $channel_low
    rect m2 [expr {[limiter_get xn2 x] - 0.16}] [expr {$channel_low - 0.16}] \
        [lindex [limiter_spine_x xn3 left] 1] [expr {$channel_low + 0.16}]
    limiter_via1 [expr {[lindex [limiter_spine_x xn3 left] 0] + 0.13}] $channel_low
    rect m2 [expr {[limiter_get xn3 x] - 0.16}] [expr {$channel_low - 0.16}] \
        [lindex $spine4 1] [expr {$channel_low + 0.16}]
    limiter_via1 [expr {[lindex $spine4 0] + 0.13}] $channel_low
    rect m2 [lindex $spine5 0] [expr {$channel_high - 0.16}] \
        [expr {[limiter_get xn4 x] + 0.16}] [expr {$channel_high + 0.16}]
    limiter_via1 [expr {[lindex $spine5 0] + 0.13}] $channel_high

    # feedback resistor
    # The left segment's foot is the gate node and runs down under the low
    # rail to the capacitor's top plate. The right one is the first stage's
    # output.
    rect m1 1.125 5.9 1.375 9.3
    rect m1 1.955 10.0 3.46 10.3
    rect m1 3.2 10.0 3.46 $channel_low
    limiter_via1 3.33 $channel_low
    rect m1 0.85 5.9 1.4 6.5
    rect m1 1.125 6.05 [lindex $spine1 1] 6.35

    # gate node up to the top plate
    # The met3 landing stays 1.34 um from the capacitor, as capm.11 asks of
    # unrelated met3.
    rect m2 0.85 5.9 1.4 6.5
    rect via1 0.95 6.05 1.25 6.35
    limiter_via2 1.05 6.2
    limiter_via3 1.05 6.2
    rect m4 0.8 5.95 3.2 6.45

    # pins
    pin in m3 6.5 0 7.5 1.0
    limiter_via2 7.0 $channel_high
    pin out m3 6.5 [expr {$channel_high - 0.3}] 7.5 $limiter_height
    pin vss m2 0 [expr {$limiter_vss_low - 0.5}] 14.0 [expr {$limiter_vss_low + 0.5}]
    pin vdd m2 0 [expr {$limiter_vdd - 0.6}] 14.0 [expr {$limiter_vdd + 0.6}]
    pin vss m2 0 [expr {$limiter_vss_high - 0.5}] 14.0 [expr {$limiter_vss_high + 0.5}]
}

# The dummy repeats the limiter's devices, rails and outline, so that every
# limiter in the row has a cell of the same shape on each side.
# Every terminal sits on a rail, and netgen drops the devices as shorted.
proc limiter_draw_dummy {} {
    global limiter_vss_low limiter_vdd limiter_vss_high
    load limiter_dummy
    limiter_frame 1

    # gates to the ring ties
    foreach {name side} {xn1 left xn2 left xn3 left xp1 left xp2 left xp3 left
            xp5 right xp4 right xn5 right xn4 right} {
        set spine [limiter_spine_x $name $side]
        set row [expr {[limiter_get $name side] eq "bottom" ? "top" : "bottom"}]
        set bar [limiter_bar $name $row]
        set far [expr {$row eq "top" ? [lindex $bar 3] : [lindex $bar 1]}]
        set tie [limiter_get $name ringy]
        rect m1 [lindex $spine 0] [expr {min($far, $tie)}] [lindex $spine 1] [expr {max($far, $tie)}]
        limiter_bars $name {*}$spine
    }
    rect m1 4.175 [expr {$limiter_vss_low - 0.2}] 4.645 [expr {$limiter_vss_low + 0.2}]
    rect m1 12.0 [expr {$limiter_vdd - 0.465}] 12.585 [expr {$limiter_vdd + 0.465}]

    # resistor ends to the low rail
    rect m1 1.125 [expr {$limiter_vss_low - 0.2}] 1.375 9.3
    rect m1 1.955 [expr {$limiter_vss_low - 0.2}] 2.205 9.3
    limiter_via1 1.25 $limiter_vss_low
    limiter_via1 2.08 $limiter_vss_low

    # both plates to the low rail
    rect m4 0.8 5.95 3.2 6.45
    limiter_via3 1.05 6.2
    limiter_via2 1.05 6.2
    rect m2 0.8 5.95 1.3 [expr {$limiter_vss_low - 0.2}]
    limiter_via2 10.2 7.2
    rect m2 9.95 6.95 10.45 [expr {$limiter_vss_low - 0.2}]
}

# Passive double-balanced mixer, four nfet switches in a 2 x 2 array

# rect in a switch's own frame, centred at (cx, cy), mirrored in x when side is -1
proc mixer_local {layer cx cy side x1 y1 x2 y2} {
    set a [expr {$cx + $side * $x1}]
    set b [expr {$cx + $side * $x2}]
    rect $layer [expr {min($a, $b)}] [expr {$cy + min($y1, $y2)}] \
        [expr {max($a, $b)}] [expr {$cy + max($y1, $y2)}]
}

# One switch with its gate straps, ring tie and source/drain vias.
# Stripe k of the 15 sits at x = -3.36 + 0.48 k, so odd stripes (7) are the
# drain (rf) and even stripes (8) the source (bb), as ad and as assume.
proc mixer_switch {name cx cy side} {
    set orient [expr {$side > 0 ? "r0" : "my"}]
    device $name sky130_fd_pr__nfet_01v8 $cx $cy $orient w 5 l 0.15 nf 14

    # gate straps
    # Fingers of l = 0.15 alternate their gate contact between the top and
    # the bottom row, so both rows are strapped and each one meets the lo wire.
    foreach dir {1 -1} {
        set y1 [expr {$dir * 2.66}]
        set y2 [expr {$dir * 2.89}]
        mixer_local m1 $cx $cy $side [expr {-$dir * 2.785}] $y1 [expr {$dir * 3.265}] $y2
        mixer_local m1 $cx $cy $side -0.39 [expr {$dir * 2.66}] -0.05 [expr {$dir * 2.95}]
        mixer_local via1 $cx $cy $side -0.35 [expr {$dir * 2.66}] -0.09 [expr {$dir * 2.92}]
        mixer_local m2 $cx $cy $side -0.45 [expr {$dir * 2.62}] 0.45 [expr {$dir * 2.98}]
        mixer_local via2 $cx $cy $side 0.07 [expr {$dir * 2.66}] 0.35 [expr {$dir * 2.94}]
    }

    # ring tie on the outer side
    mixer_local mcon $cx $cy $side -4.015 -3.0 -3.845 3.0

    # source and drain vias
    # Each via1 gets a met1 patch wider than the 0.23 um stripe, because via.5a
    # wants 0.085 um of met1 past the cut on two opposite sides.
    for {set k 0} {$k < 15} {incr k} {
        set x [expr {-3.36 + 0.48 * $k}]
        set rows [expr {$k % 2 ? {-1.0 1.0} : {-2.0 0.0 2.0}}]
        foreach y $rows {
            mixer_local m1 $cx $cy $side [expr {$x - 0.13}] [expr {$y - 0.16}] \
                [expr {$x + 0.13}] [expr {$y + 0.16}]
            mixer_local via1 $cx $cy $side [expr {$x - 0.13}] [expr {$y - 0.13}] \
                [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
    }
}

proc mixer_draw {} {
    load mixer

    # The cell is symmetric about x = 13. The lo_n half is the lo_p half
    # mirrored, with bb_p and bb_n exchanged, so lo_p and lo_n (and bb_p and
    # bb_n) see the same wiring and the same loads. rf_p takes the top row and
    # rf_n the bottom row, and both rows are drawn alike.
    set width 26.0
    set height 16.4
    set left 6.0
    set right 20.0
    set bottom 4.7
    set top 12.7
    set bbp_x 12.0
    set bbn_x 14.0

    # lo_p switches left, lo_n switches right
    mixer_switch s_pp $left $top 1
    mixer_switch s_nn $left $bottom 1
    mixer_switch s_pn $right $top -1
    mixer_switch s_np $right $bottom -1

    # vss rail along the bottom edge, ring ties
    rect m2 0 0 $width 0.8
    foreach x [list [expr {$left - 4.8}] [expr {$right + 3.785}]] {
        rect m1 $x 0 [expr {$x + 1.015}] [expr {$top + 3.37}]
        rect via1 [expr {$x + 0.1}] 0.2 [expr {$x + 0.9}] 0.6
    }
    pin vss m2 0 0 $width 0.8

    # lo wires, one over the centre of each column
    foreach {net x} [list lo_p $left lo_n $right] {
        rect m3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$top + 2.98}]
        pin $net m3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
    }

    # rf bars, through both switches of a row to the right edge
    foreach {net y} [list rf_p $top rf_n $bottom] {
        foreach dy {-1.0 1.0} {
            set yb [expr {$y + $dy}]
            rect m2 [expr {$left - 2.88 - 0.13}] [expr {$yb - 0.17}] $width [expr {$yb + 0.17}]
            rect via2 25.31 [expr {$yb - 0.14}] 25.59 [expr {$yb + 0.14}]
        }
        pin $net m3 24.9 [expr {$y - 1.3}] $width [expr {$y + 1.3}]
    }

    # bb bars
    # Each switch meets the bb wire on its own side of the axis, which carries
    # bb_p above the crossover and bb_n below it on the left, and the reverse
    # on the right.
    foreach y [list $top $bottom] {
        foreach dy {-2.0 0.0 2.0} {
            set yb [expr {$y + $dy}]
            rect m2 [expr {$left - 3.36 - 0.13}] [expr {$yb - 0.17}] [expr {$bbp_x + 0.5}] [expr {$yb + 0.17}]
            rect m2 [expr {$bbn_x - 0.5}] [expr {$yb - 0.17}] [expr {$right + 3.36 + 0.13}] [expr {$yb + 0.17}]
            rect via2 [expr {$bbp_x - 0.14}] [expr {$yb - 0.14}] [expr {$bbp_x + 0.14}] [expr {$yb + 0.14}]
            rect via2 [expr {$bbn_x - 0.14}] [expr {$yb - 0.14}] [expr {$bbn_x + 0.14}] [expr {$yb + 0.14}]
        }
    }

    # bb crossover between the rows
    # The two bb wires change sides at mid height so that every switch reaches
    # its bb wire over the same short bar. bb_p drops on met1 from level c to
    # a and bb_n from c to b, both crossing on met2, so their lengths agree.
    set level_c 9.7
    set level_a 8.7
    set level_b 7.7
    set low [expr {$bottom - 2.3}]

    # upper halves to the top edge
    rect m3 [expr {$bbp_x - 0.5}] [expr {$level_c - 0.25}] [expr {$bbp_x + 0.5}] $height
    rect m3 [expr {$bbn_x - 0.5}] [expr {$level_c - 0.25}] [expr {$bbn_x + 0.5}] $height
    pin bb_p m3 [expr {$bbp_x - 0.5}] [expr {$height - 1.0}] [expr {$bbp_x + 0.5}] $height
    pin bb_n m3 [expr {$bbn_x - 0.5}] [expr {$height - 1.0}] [expr {$bbn_x + 0.5}] $height

    # lower halves, exchanged
    rect m3 [expr {$bbn_x - 0.5}] $low [expr {$bbn_x + 0.5}] [expr {$level_a + 0.25}]
    rect m3 [expr {$bbp_x - 0.5}] $low [expr {$bbp_x + 0.5}] [expr {$level_b + 0.25}]

    # drops at level c
    rect m2 [expr {$bbp_x - 0.5}] [expr {$level_c - 0.2}] [expr {$bbp_x + 0.5}] [expr {$level_c + 0.2}]
    rect m2 [expr {$bbn_x - 0.5}] [expr {$level_c - 0.2}] [expr {$bbn_x + 0.5}] [expr {$level_c + 0.2}]
    rect via2 [expr {$bbp_x + 0.1}] [expr {$level_c - 0.14}] [expr {$bbp_x + 0.38}] [expr {$level_c + 0.14}]
    rect via2 [expr {$bbn_x - 0.38}] [expr {$level_c - 0.14}] [expr {$bbn_x - 0.1}] [expr {$level_c + 0.14}]
    rect via1 [expr {$bbp_x - 0.45}] [expr {$level_c - 0.13}] [expr {$bbp_x - 0.19}] [expr {$level_c + 0.13}]
    rect via1 [expr {$bbn_x + 0.19}] [expr {$level_c - 0.13}] [expr {$bbn_x + 0.45}] [expr {$level_c + 0.13}]
    rect m1 [expr {$bbp_x - 0.5}] [expr {$level_a - 0.2}] [expr {$bbp_x - 0.14}] [expr {$level_c + 0.2}]
    rect m1 [expr {$bbn_x + 0.14}] [expr {$level_b - 0.2}] [expr {$bbn_x + 0.5}] [expr {$level_c + 0.2}]

    # bb_p crosses at level a, bb_n at level b
    rect m2 [expr {$bbp_x - 0.5}] [expr {$level_a - 0.2}] [expr {$bbn_x + 0.5}] [expr {$level_a + 0.2}]
    rect via1 [expr {$bbp_x - 0.45}] [expr {$level_a - 0.13}] [expr {$bbp_x - 0.19}] [expr {$level_a + 0.13}]
    rect via2 [expr {$bbn_x - 0.38}] [expr {$level_a - 0.14}] [expr {$bbn_x - 0.1}] [expr {$level_a + 0.14}]
    rect m2 [expr {$bbp_x - 0.5}] [expr {$level_b - 0.2}] [expr {$bbn_x + 0.5}] [expr {$level_b + 0.2}]
    rect via1 [expr {$bbn_x + 0.19}] [expr {$level_b - 0.13}] [expr {$bbn_x + 0.45}] [expr {$level_b + 0.13}]
    rect via2 [expr {$bbp_x + 0.1}] [expr {$level_b - 0.14}] [expr {$bbp_x + 0.38}] [expr {$level_b + 0.14}]
}

# lo_core assembly

# size of a drawn cell, as {width height}, from its bounding box
proc lo_core_size {cell} {
    load $cell
    select top cell
    set b [box values]
    return [list [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
}

# a pin rectangle of a cell, moved by (dx, dy), mirrored about x = mirror when given
proc lo_core_pin {cell name dx dy {mirror ""}} {
    lassign $::pins($cell,$name) layer x1 y1 x2 y2
    if {$mirror ne ""} {
        lassign [list [expr {2 * $mirror - $x2}] [expr {2 * $mirror - $x1}]] x1 x2
    }
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc lo_core_centre {rectangle} {
    lassign $rectangle x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# one use of a cell with its lower-left corner at (x, y); my mirrors it about a vertical axis
proc lo_core_place {cell use x y {orient r0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $use
    if {$orient eq "my"} { sideways }
    select cell $use
    move to [um $x] [um $y]
    select clear
}

# via stack from met2 up to met4 over a rectangle
proc lo_core_stack {x1 y1 x2 y2} {
    rect m3 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect via2 $x1 $y1 $x2 $y2
    rect via3 $x1 $y1 $x2 $y2
}

proc lo_core_snap {x} { return [expr {round($x * 200.0) / 200.0}] }

proc lo_core_draw {} {
    polyphase_draw
    limiter_draw
    limiter_draw_dummy
    mixer_draw

    lassign [lo_core_size polyphase] poly_w poly_h
    lassign [lo_core_size limiter] lim_w lim_h
    lassign [lo_core_size mixer] mix_w mix_h

    load lo_core

    # The block is mirror-symmetric about x = centre, apart from the polyphase
    # network's inner ring: the I side (ip, in) lies left of the axis and the
    # Q side (qp, qn) right of it, so every I wire has a Q twin of equal length.
    set centre 65.0
    set width 130.0
    set gap 4.0
    set vss_left {2.0 6.0}
    set vdd_left {8.0 12.0}
    set bottom_rail {2.0 3.5}

    # polyphase, outputs under the limiter inputs
    set poly_x [lo_core_snap [expr {$centre - 7.0 - [lo_core_centre [lo_core_pin polyphase out_in 0 0]]}]]
    set poly_y 6.0
    lo_core_place polyphase xpoly $poly_x $poly_y

    # Limiter row: dummy, ip, in, dummy, qn, qp, dummy. The middle dummy
    # keeps in and qn, which are neighbours in the ring, apart, so that each
    # limiter's only live neighbour is its opposite phase.
    set row_x [expr {$centre - 3.5 * $lim_w}]
    set row_y [expr {$poly_y + $poly_h + $gap}]
    set row {dummy ip in dummy qn qp dummy}
    for {set k 0} {$k < 7} {incr k} {
        set phase [lindex $row $k]
        if {$phase eq "dummy"} {
            lo_core_place limiter_dummy xdummy_$k [expr {$row_x + $k * $lim_w}] $row_y
        } else {
            lo_core_place limiter xlim_$phase [expr {$row_x + $k * $lim_w}] $row_y
        }
    }

    # mixers, Q the mirror image of I
    set mix_y [expr {$row_y + $lim_h + $gap}]
    set mix_i_x [lo_core_snap [expr {$centre - 2 * $lim_w - [lo_core_centre [lo_core_pin mixer lo_p 0 0]]}]]
    set mix_q_x [lo_core_snap [expr {2 * $centre - $mix_i_x - $mix_w}]]
    lo_core_place mixer xmix_i $mix_i_x $mix_y
    lo_core_place mixer xmix_q $mix_q_x $mix_y my
    set height [expr {$mix_y + $mix_h + 6.0}]

    # supply straps on met4 at both sides, mirrored
    foreach {net span} [list vss $vss_left vdd $vdd_left] {
        lassign $span a b
        rect m4 $a 0 $b $height
        rect m4 [expr {$width - $b}] 0 [expr {$width - $a}] $height
    }
    pin vss m4 {*}[lindex $vss_left 0] [expr {$height - 2.0}] {*}[lindex $vss_left 1] $height
    pin vdd m4 {*}[lindex $vdd_left 0] [expr {$height - 2.0}] {*}[lindex $vdd_left 1] $height

    # met2 rails carried out to the straps of their net
    set rails {}
    foreach y [list $::limiter_vss_low $::limiter_vss_high] {
        lappend rails vss [expr {$row_y + $y - 0.5}] [expr {$row_y + $y + 0.5}]
    }
    lappend rails vdd [expr {$row_y + $::limiter_vdd - 0.6}] [expr {$row_y + $::limiter_vdd + 0.6}]
    lappend rails vss $mix_y [expr {$mix_y + 0.8}]
    lappend rails vss {*}$bottom_rail
    foreach {net y1 y2} $rails {
        lassign [set ${net}_left] a b
        rect m2 $a $y1 [expr {$width - $a}] $y2
        lo_core_stack [expr {$a + 0.5}] $y1 [expr {$b - 0.5}] $y2
        lo_core_stack [expr {$width - $b + 0.5}] $y1 [expr {$width - $a - 0.5}] $y2
    }

    # polyphase vss to the bottom rail
    lassign [lo_core_pin polyphase vss $poly_x $poly_y] x1 y1 x2 y2
    rect m2 $x1 [lindex $bottom_rail 0] $x2 $y2

    # LO inputs, and the Q inputs to vss
    foreach {port net} {in_ip lo_p in_in lo_n} {
        lassign [lo_core_pin polyphase $port $poly_x $poly_y] x1 y1 x2 y2
        rect m3 $x1 0 $x2 $y2
        pin $net m3 $x1 0 $x2 1.0
    }
    foreach port {in_qp in_qn} {
        lassign [lo_core_pin polyphase $port $poly_x $poly_y] x1 y1 x2 y2
        rect m3 $x1 [lindex $bottom_rail 0] $x2 $y2
        rect via2 [expr {$x1 + 0.2}] [expr {[lindex $bottom_rail 0] + 0.2}] [expr {$x2 - 0.2}] [expr {[lindex $bottom_rail 1] - 0.2}]
    }

    # Polyphase outputs to the limiter inputs, and limiter outputs to the switch
    # gates, in met3. Each polyphase output steps 7 um outwards to its
    # limiter over the same jog, and each gate line is straight. The lines over
    # the dummies are tied to vss, so that every line sees the same neighbours.
    set jog [expr {$row_y - $gap / 2.0}]
    for {set k 0} {$k < 7} {incr k} {
        set phase [lindex $row $k]
        set x [expr {$row_x + $k * $lim_w}]
        if {$phase eq "dummy"} {
            lassign [lo_core_pin limiter in $x $row_y] x1 y1 x2 y2
            rect m3 $x1 [expr {$jog - 0.5}] $x2 $y2
            lassign [lo_core_pin limiter out $x $row_y] x1 y1 x2 y2
            rect m3 $x1 [expr {$row_y + $lim_h}] $x2 [expr {$mix_y + 0.8}]
            rect via2 [expr {$x1 + 0.2}] [expr {$mix_y + 0.1}] [expr {$x2 - 0.2}] [expr {$mix_y + 0.7}]
            continue
        }
        lassign [lo_core_pin limiter in $x $row_y] x1 y1 x2 y2
        set to [expr {($x1 + $x2) / 2.0}]
        lassign [lo_core_pin polyphase out_$phase $poly_x $poly_y] x1 y1 x2 y2
        set from [expr {($x1 + $x2) / 2.0}]
        rect m3 $x1 $y2 $x2 [expr {$jog + 0.5}]
        rect m3 [expr {min($from, $to) - 0.5}] [expr {$jog - 0.5}] [expr {max($from, $to) + 0.5}] [expr {$jog + 0.5}]
        rect m3 [expr {$to - 0.5}] [expr {$jog - 0.5}] [expr {$to + 0.5}] [expr {$row_y + 1.0}]
        lassign [lo_core_pin limiter out $x $row_y] x1 y1 x2 y2
        rect m3 $x1 $y1 $x2 [expr {$mix_y + 1.0}]
        label lo_$phase c m3
    }

    # RF: the mixers' rf pins face each other across the axis and are bridged on
    # met3; rf_p rises from its bridge on met4 and rf_n from its bridge on met5,
    # both on the axis, so each mixer sees the same RF wiring.
    foreach {port top} {rf_p m4 rf_n m5} {
        lassign [lo_core_pin mixer $port $mix_i_x $mix_y] x1 y1 x2 y2
        rect m3 $x1 $y1 [expr {2 * $centre - $x1}] $y2
        set t1 [expr {$centre - 0.8}]
        set t2 [expr {$centre + 0.8}]
        rect via3 $t1 [expr {$y1 + 0.3}] $t2 [expr {$y2 - 0.3}]
        if {$top eq "m5"} { rect via4 $t1 [expr {$y1 + 0.3}] $t2 [expr {$y2 - 0.3}] }
        rect $top $t1 [expr {$y1 + 0.3}] $t2 $height
        pin $port $top $t1 [expr {$height - 2.0}] $t2 $height
    }

    # baseband outputs straight up to the top edge
    foreach {port net_i net_q} {bb_p bbi_p bbq_p bb_n bbi_n bbq_n} {
        lassign [lo_core_pin mixer $port $mix_i_x $mix_y] x1 y1 x2 y2
        rect m3 $x1 $y1 $x2 $height
        pin $net_i m3 $x1 [expr {$height - 1.0}] $x2 $height
        lassign [lo_core_pin mixer $port $mix_q_x $mix_y [expr {$mix_w / 2.0}]] x1 y1 x2 y2
        rect m3 $x1 $y1 $x2 $height
        pin $net_q m3 $x1 [expr {$height - 1.0}] $x2 $height
    }
}

# one GDS a session: a second gds write in the same session loses the
# res_high_po marker layer, and the resistors then extract as generic poly
if {[catch {
    lo_core_draw
    load lo_core
    select top cell
    file mkdir build/gds
    gds write build/gds/lo_core.gds
} err]} {
    puts stderr "error: $err"
    exit 1
}
quit -noprompt
