box values 0 0 0 0
load core -force
units microns
box values 0 0 0 0

# DRAWING
proc snap {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}
proc square {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}
# a via box, centred; Magic's GDS output draws the cuts inside it
proc via {level x y {width 0.3} {height 0.3}} { square via$level $x $y $width $height }
proc pin_at {name pin} { goto $name/$pin; set r [box values]; return [list [lindex $r 0] [lindex $r 1]] }
proc port_label {net layer x y} {
    square $layer $x $y 0.4 0.4
    label $net c $layer
    port make
}

# CHANNEL TRACKS
# Metal3 runs horizontally and Metal4 vertically. Each terminal leaves on a Metal4 line to its net's track in
# the channel between the upper rows and the lower row. Rows from the bottom: the lower row's nets, then the
# nets that both rows use with AVDD lowest (their order keeps the lines from below clear of those from
# above), the upper rows' nets, and the phases at the top behind a VSS
# track. Every other net's line crosses all four phase tracks once, so each net couples alike to a phase and
# its complement, and no phase line runs beside a signal track.
set track_pitch 1.6
set track_rows {
    {t1} {t2} {vbp} {AVDD} {s2b} {s1a} {s1b} {s2a} {sa} {sb} {ga1} {gb1} {ga2} {gb2}
    {INP FB} {INN ref_ch2} {VSS} {p2b} {p2} {p1b} {p1}
}
set channel_height [expr {1.0 + [llength $track_rows] * $track_pitch}]
set row 0
foreach nets $track_rows {
    foreach net $nets { set track_y($net) [expr {1.0 + $track_pitch * ($row + 0.5)}] }
    incr row
}
set wide_nets {AVDD VSS t1 t2 s1a s1b s2a s2b}

# A terminal's exit: Via3 on its Metal3 at x y and a Metal4 line to its net's track. Nets that carry the tail
# or divider current leave on 0.8 um lines.
proc exit_to_track {net x y {width 0.4}} {
    set ty $::track_y($net)
    set cut [expr {$width > 0.5 ? 0.62 : 0.3}]
    square metal3 $x $y $width $width
    via 3 $x $y $cut $cut
    via 3 $x $ty $cut $cut
    rect metal4 [expr {$x - $width / 2}] [expr {min($y, $ty) - $width / 2}] [expr {$x + $width / 2}] [expr {max($y, $ty) + $width / 2}]
    if {[info exists ::track_span($net)]} {
        lassign $::track_span($net) left right
        set ::track_span($net) [list [expr {min($left, $x - $width / 2)}] [expr {max($right, $x + $width / 2)}]]
    } else {
        set ::track_span($net) [list [expr {$x - $width / 2}] [expr {$x + $width / 2}]]
    }
}

# MOS DEVICES
# The kit's generator places the ring's centre line at x0 y0. Drains are the even finger columns and sources
# the odd ones, each joined by a Metal3 strap (Via2 on its Metal2 columns). With tie, the source strap runs
# over the ring's sides, so that the well is at the source. Exits are {terminal offset width}; the gate bar
# faces the channel (down for the upper rows, up for the lower row). A gate exit at a negative offset leaves
# outside the ring, beyond the bulk line.
proc mos {name type width length fingers x0 y0 nets exits direction {tie 0} {strap 0.6} {strap_offset 0}} {
    box values [snap $x0] [snap $y0] [snap $x0] [snap $y0]
    magic::gencell sg13g2::$type $name w $width l $length nf $fingers guard 1 conn_gates 1 viagl 100 viagr 100 viasrc 90 viadrn 90
    if {$fingers == 1} { set first [pin_at $name D]; set second [pin_at $name S] } else { set first [pin_at $name D0]; set second [pin_at $name S1] }
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    set x_first [lindex $first 0]
    set middle [lindex $first 1]
    set height [expr {2 * ($middle - $y0)}]
    set span [expr {2 * ($x_first - $x0) + $fingers * $pitch}]
    lassign $nets drain source gate bulk
    if {$strap_offset == 0} { set strap_offset [expr {$width / 5.0}] }
    set y_drain [expr {$middle + $strap_offset}]
    set y_source [expr {$middle - $strap_offset}]

    # straps
    set end(D) [expr {$span - 0.3}]
    set end(S) [expr {$tie ? $span + 0.2 : $span - 0.3}]
    foreach e $exits {
        lassign $e terminal offset exit_width
        if {$exit_width eq ""} { set exit_width 0.4 }
        if {$terminal in {D S}} { set end($terminal) [expr {max($end($terminal), $offset + $exit_width / 2)}] }
    }
    rect metal3 [expr {$x0 + 0.3}] [expr {$y_drain - $strap / 2}] [expr {$x0 + $end(D)}] [expr {$y_drain + $strap / 2}]
    if {$tie} {
        rect metal3 [expr {$x0 - 0.2}] [expr {$y_source - $strap / 2}] [expr {$x0 + $end(S)}] [expr {$y_source + $strap / 2}]
        via 2 $x0 $y_source 0.2 0.4
        via 2 [expr {$x0 + $span}] $y_source 0.2 0.4
    } else {
        rect metal3 [expr {$x0 + 0.3}] [expr {$y_source - $strap / 2}] [expr {$x0 + $end(S)}] [expr {$y_source + $strap / 2}]
    }
    for {set k 0} {$k <= $fingers} {incr k} {
        via 2 [expr {$x_first + $k * $pitch}] [expr {($k % 2) ? $y_source : $y_drain}] 0.2 0.4
    }

    # exits
    set y_gate [expr {$direction eq "down" ? $y0 + 0.37 : $y0 + $height - 0.37}]
    foreach e $exits {
        lassign $e terminal offset exit_width
        if {$exit_width eq ""} { set exit_width 0.4 }
        set x [expr {$x0 + $offset}]
        switch $terminal {
            D { exit_to_track $drain $x $y_drain $exit_width }
            S { exit_to_track $source $x $y_source $exit_width }
            G {
                set x_via [expr {$offset < 0 ? $x0 + 0.75 : $x}]
                via 2 $x_via $y_gate 0.3 0.2
                rect metal3 [expr {min($x, $x_via) - 0.22}] [expr {$y_gate - 0.22}] [expr {max($x, $x_via) + 0.22}] [expr {$y_gate + 0.22}]
                exit_to_track $gate $x $y_gate
            }
            B {
                # on the ring's side (offset 0 or the span), a fifth of the height from the channel side
                set y_bulk [expr {$direction eq "down" ? $y0 + 0.2 * $height : $y0 + 0.8 * $height}]
                via 2 $x $y_bulk 0.2 0.4
                square metal3 $x $y_bulk 0.44 0.5
                exit_to_track $bulk $x $y_bulk
            }
        }
    }
    return [list $span $height]
}

# RPPD UNITS
# The generator's bottom-left at x0 y0. Returns the centre x and the heads' inner Metal2 edges.
proc resistor {name width length x0 y0} {
    box values [snap $x0] [snap $y0] [snap $x0] [snap $y0]
    magic::gencell sg13g2::rppd $name w $width l $length bar 0 guard 0
    set top [pin_at $name R1]
    set bottom [pin_at $name R2]
    return [list [lindex $top 0] [expr {[lindex $bottom 1] + 0.04}] [expr {[lindex $top 1] - 0.04}]]
}
# a dummy with both heads joined over the body on Metal2
proc dummy {name width length x0 y0} {
    lassign [resistor $name $width $length $x0 $y0] xc bottom top
    rect metal2 [expr {$xc - 0.25}] $bottom [expr {$xc + 0.25}] $top
    return [list $xc $bottom $top]
}
# head Metal2 over each end of the body, with a Via2 array where the head joins a Metal3 bus or pad
proc heads {xc bottom top half_width depth} {
    rect metal2 [expr {$xc - $half_width}] [expr {$top - $depth}] [expr {$xc + $half_width}] [expr {$top + 0.18}]
    rect metal2 [expr {$xc - $half_width}] [expr {$bottom - 0.18}] [expr {$xc + $half_width}] [expr {$bottom + $depth}]
}

# UPPER ROWS
# Row A holds the choppers' NMOS and the input array's upper segments, row B the PMOS and the lower segments.
set row_height 21.18
set row_gap 3.6
set y_row_b [expr {$channel_height + 2.0}]
set y_row_a [expr {$y_row_b + $row_height + $row_gap}]

# CHOPPERS
# A column is one transmission gate, its PMOS in row B and its NMOS in row A to the right. Exits from the left:
# gate outside the ring, bulk, source, drain, so that the bulk line lies between each phase line and the
# chopper's source net (INP, INN, FB, ref_ch2).
set chopper_exits {{G -1.0} {B 0} {S 0.75} {D 1.5}}
proc chopper {tag x0 out_a out_b in_a in_b} {
    # columns: a (phase 1, in_a to out_a), b (phase 1, in_b to out_b), c (phase 2, in_a to out_b), d (phase 2, in_b to out_a)
    set columns [list a $out_a $in_a p1 p1b  b $out_b $in_b p1 p1b  c $out_b $in_a p2 p2b  d $out_a $in_b p2 p2b]
    set i 0
    foreach {column drain source n_gate p_gate} $columns {
        set x [expr {$x0 + 10.0 * $i}]
        mos XS${tag}${column}p sg13_hv_pmos 18 0.45 2 $x $::y_row_b [list $drain $source $p_gate AVDD] $::chopper_exits down 0 0.6 1.5
        mos XS${tag}${column}n sg13_hv_nmos 18 0.45 1 [expr {$x + 5.8}] $::y_row_a [list $drain $source $n_gate VSS] $::chopper_exits down 0 0.6 1.5
        incr i
    }
}
set x_chopper1 3.0
chopper 1 $x_chopper1 ga1 gb1 INP INN

# INPUT ARRAY
# Common centroid, A B C D over D C B A, with two-finger dummies at the ends. Each device is two segments of
# ten fingers (w 20 l 1), one in each row, each in its own n-well tied to its source strap.
set device(A) {XM1a sb s1a ga1}
set device(B) {XM1b sa s1b gb1}
set device(C) {XM2a sa s2a ga2}
set device(D) {XM2b sb s2b gb2}
set segment_width 14.82
set dummy_width 3.78
set x_input [expr {$x_chopper1 + 30.0 + 5.8 + 1.85 + 5.0}]
foreach {row y order exits dummy_exit} [list \
        A $y_row_a {A B C D} {{G 3.5} {S 6.5 0.8} {D 9.5 0.8}} 1.2 \
        B $y_row_b {D C B A} {{G 2.5} {S 5.0 0.8} {D 8.0 0.8}} 2.4] {
    set x $x_input
    set dummies [list $x]
    mos XDM${row}0 sg13_hv_pmos 20 1 2 $x $y {AVDD AVDD AVDD AVDD} [list [list S $dummy_exit]] down 1 0.6 2.0
    set x [expr {$x + $dummy_width + $row_gap}]
    foreach s $order {
        lassign $device($s) name drain source gate
        mos ${name}_$row sg13_hv_pmos 20 1 10 $x $y [list $drain $source $gate $source] $exits down 1 1.0 2.0
        set x [expr {$x + $segment_width + $row_gap}]
    }
    lappend dummies $x
    mos XDM${row}1 sg13_hv_pmos 20 1 2 $x $y {AVDD AVDD AVDD AVDD} [list [list S $dummy_exit]] down 1 0.6 2.0
    # dummy gate bar joined to the drain and source straps
    foreach xd $dummies {
        set xj [expr {$xd + $dummy_width - 0.6}]
        via 2 $xj [expr {$y + 0.37}] 0.3 0.2
        rect metal3 [expr {$xj - 0.22}] [expr {$y + 0.15}] [expr {$xj + 0.22}] [expr {$y + $row_height / 2 + 2.3}]
    }
    set x_input_end [expr {$x + $dummy_width}]
}
set x_axis [expr {($x_input + $x_input_end) / 2.0}]
set x_chopper2 [expr {$x_input_end + 5.0}]
chopper 2 $x_chopper2 ga2 gb2 FB ref_ch2

# LOWER ROW
# T1 T2 | degeneration | T2 T1, mirrored about the input array's axis. Each tail half is five fingers of
# 50u/4u with its gate bar towards the channel.
set tail_span 22.92
set tail_height 51.18
set y_lower_top -2.0
set y_tail [expr {$y_lower_top - 0.77 - $tail_height}]
set degeneration_pitch 3.0
set degeneration_length 46.2
set degeneration_half [expr {9 * $degeneration_pitch}]
set tail_exits {{D 5.0 0.8} {S 11.0 0.8} {G 17.0}}
set tail_exits_mirrored {}
foreach e $tail_exits {
    lassign $e terminal offset exit_width
    lappend tail_exits_mirrored [list $terminal [expr {$tail_span - $offset}] $exit_width]
}
set x [expr {$x_axis - $degeneration_half - 4.0 - $tail_span}]
mos XT2a sg13_hv_pmos 50 4 5 $x $y_tail {t2 AVDD vbp AVDD} $tail_exits up 1 0.8 2.5
mos XT1a sg13_hv_pmos 50 4 5 [expr {$x - 3.0 - $tail_span}] $y_tail {t1 AVDD vbp AVDD} $tail_exits up 1 0.8 2.5
set x [expr {$x_axis + $degeneration_half + 4.0}]
mos XT2b sg13_hv_pmos 50 4 5 $x $y_tail {t2 AVDD vbp AVDD} $tail_exits_mirrored up 1 0.8 2.5
mos XT1b sg13_hv_pmos 50 4 5 [expr {$x + 3.0 + $tail_span}] $y_tail {t1 AVDD vbp AVDD} $tail_exits_mirrored up 1 0.8 2.5
set x_lower_end [expr {$x + 3.0 + 2 * $tail_span + 0.77}]

# DEGENERATION
# Sixteen units in one row, A B C D D C B A twice, between two dummies: A = R1a (s1a), B = R2a (s2a),
# C = R2b (s2b), D = R1b (s1b). Both transconductors and all four legs share the row's centre. Top heads
# leave to the source tracks, bottom heads join the t1 and t2 bars below the row.
set leg(A) {XR1a s1a t1}
set leg(B) {XR2a s2a t2}
set leg(C) {XR2b s2b t2}
set leg(D) {XR1b s1b t1}
set y_degeneration [expr {$y_lower_top - 1.0 - 47.06}]
set y_bar(t1) [expr {$y_degeneration - 1.6}]
set y_bar(t2) [expr {$y_degeneration - 3.2}]
set order {- A B C D D C B A A B C D D C B A -}
foreach name {A B C D} { set count($name) 0 }
set slot 0
foreach s $order {
    set x [expr {$x_axis - $degeneration_half + $degeneration_pitch * $slot + 0.5}]
    if {$s eq "-"} {
        lassign [dummy XRD$slot 2 $degeneration_length $x $y_degeneration] xc bottom top
        set tail t1
    } else {
        lassign $leg($s) name source tail
        lassign [resistor ${name}_$count($s) 2 $degeneration_length $x $y_degeneration] xc bottom top
        incr count($s)
        heads $xc $bottom $top 0.9 1.0
        via 2 $xc [expr {$top - 0.41}] 1.6 0.98
        rect metal3 [expr {$xc - 0.9}] [expr {$top - 1.0}] [expr {$xc + 0.9}] [expr {$top + 0.18}]
        exit_to_track $source $xc [expr {$top - 0.45}] 0.8
        # bottom head down to its bar
        rect metal2 [expr {$xc - 0.6}] [expr {$y_bar($tail) - 0.4}] [expr {$xc + 0.6}] $bottom
    }
    if {$s eq "-"} {
        rect metal2 [expr {$xc - 0.6}] [expr {$y_bar(t1) - 0.4}] [expr {$xc + 0.6}] $bottom
    }
    via 2 $xc $y_bar($tail) 1.0 0.5
    incr slot
}
# bars, each leaving at both ends of the row
set bar_left [expr {$x_axis - $degeneration_half - 1.5}]
set bar_right [expr {$x_axis + $degeneration_half + 1.5}]
foreach tail {t1 t2} {
    rect metal3 $bar_left [expr {$y_bar($tail) - 0.4}] $bar_right [expr {$y_bar($tail) + 0.4}]
}
exit_to_track t1 [expr {$bar_left + 0.4}] $y_bar(t1) 0.8
exit_to_track t1 [expr {$bar_right - 0.4}] $y_bar(t1) 0.8
exit_to_track t2 [expr {$bar_left + 1.6}] $y_bar(t2) 0.8
exit_to_track t2 [expr {$bar_right - 1.6}] $y_bar(t2) 0.8

# R2/R1 ARRAY
# 21 slots at 3 um (the centre one a dummy) between two dummies a side, right of the lower row. R1's nine
# units sit at the slots whose centroid and spread equal R2's. The FB bus runs over the tops and the REF bus
# under the bottoms, each Metal3 and Metal4 joined by a Via3 array.
set unit_length 69.6
set unit_pitch 3.0
set r1_slots {0 2 5 9 11 13 14 17 19}
set r2_slots {1 3 4 6 7 8 12 15 16 18 20}
set x_array [expr {max($x_lower_end + 8.0, $x_chopper2 + 42.5)}]
set y_fb_bus_top [expr {$track_y(FB) - 1.2}]
set y_unit_top [expr {$y_fb_bus_top - 6.0}]
set y_units [expr {$y_unit_top - $unit_length - 0.86}]
proc slot_x {slot} { return [expr {$::x_array + $::unit_pitch * ($slot + 2)}] }
proc bus {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}
# dummies shorted on FB, their tops on its bus
foreach slot {-2 -1 10 21 22} {
    lassign [dummy XUD[expr {$slot + 2}] 2 $unit_length [slot_x $slot] $y_units] xc bottom top
    via 2 $xc [expr {$top - 0.2}] 0.5 0.25
}
set i 0
foreach slot $r1_slots {
    lassign [resistor XU1_$i 2 $unit_length [slot_x $slot] $y_units] xc bottom top
    set head($slot) [list $xc $bottom $top]
    heads $xc $bottom $top 0.9 3.0
    via 2 $xc [expr {$top - 1.41}] 1.6 2.98
    via 2 $xc [expr {$bottom + 1.41}] 1.6 2.98
    incr i
}
set i 0
foreach slot $r2_slots {
    lassign [resistor XU2_$i 2 $unit_length [slot_x $slot] $y_units] xc bottom top
    set head($slot) [list $xc $bottom $top]
    heads $xc $bottom $top 0.9 3.0
    incr i
}
set y_top [lindex $head(0) 2]
set y_bottom [lindex $head(0) 1]
bus [expr {[slot_x -2] - 0.2}] [expr {$y_top - 3.3}] [expr {[slot_x 22] + 2.2}] [expr {$y_top + 5.5}]
bus [expr {[lindex $head(0) 0] - 1.2}] [expr {$y_bottom - 5.5}] [expr {[lindex $head(20) 0] + 1.2}] [expr {$y_bottom + 3.3}]

# R2: OUT at slot 1's bottom, links alternating top and bottom in slot order, slot 20's top on the FB bus
set y_link_top [expr {$y_top + 6.5}]
set y_link_bottom [expr {$y_bottom - 6.5}]
set previous {}
set side top
set k 0
foreach slot $r2_slots {
    lassign $head($slot) xc bottom top
    if {$previous ne ""} {
        set net r2n$k
        lassign $head($previous) xp
        if {$side eq "bottom"} {
            rect metal2 [expr {$xp - 0.25}] [expr {$y_link_bottom - 0.25}] [expr {$xp + 0.25}] $bottom
            rect metal2 [expr {$xc - 0.25}] [expr {$y_link_bottom - 0.25}] [expr {$xc + 0.25}] $bottom
            rect metal2 [expr {$xp - 0.25}] [expr {$y_link_bottom - 0.25}] [expr {$xc + 0.25}] [expr {$y_link_bottom + 0.25}]
            set side top
        } else {
            rect metal2 [expr {$xp - 0.25}] $top [expr {$xp + 0.25}] [expr {$y_link_top + 0.25}]
            rect metal2 [expr {$xc - 0.25}] $top [expr {$xc + 0.25}] [expr {$y_link_top + 0.25}]
            rect metal2 [expr {$xp - 0.25}] [expr {$y_link_top - 0.25}] [expr {$xc + 0.25}] [expr {$y_link_top + 0.25}]
            set side bottom
        }
    }
    set previous $slot
    incr k
}
lassign $head(1) xc bottom top
rect metal2 [expr {$xc - 0.4}] [expr {$y_link_bottom - 0.4}] [expr {$xc + 0.4}] $bottom
via 2 $xc $y_link_bottom 0.62 0.62
square metal3 $xc $y_link_bottom 0.8 0.8
lassign $head(20) xc bottom top
via 2 $xc [expr {$top - 1.41}] 1.6 2.98

# FB rises from its bus to its track. REF's port label sits on its bus, so that the divider's current
# reaches the pin without passing CH2's REF side, which is reached through the balancing resistor left of
# the array and a riser to its track.
set x_fb_riser [expr {[lindex $head(0) 0] + 0.6}]
rect metal4 [expr {$x_fb_riser - 0.4}] [expr {$y_top + 5.0}] [expr {$x_fb_riser + 0.4}] [expr {$track_y(FB) + 0.4}]
via 3 $x_fb_riser $track_y(FB) 0.62 0.62
set track_span(FB) [list [lindex $track_span(FB) 0] [expr {$x_fb_riser + 0.4}]]

lassign [resistor XRbalance 2 7.4 [expr {$x_array - 3.0}] [expr {$y_bottom - 5.0}]] xc bottom top
heads $xc $bottom $top 0.9 1.0
via 2 $xc [expr {$bottom + 0.41}] 1.6 0.98
via 2 $xc [expr {$top - 0.41}] 1.6 0.98
rect metal3 [expr {$xc - 0.9}] [expr {$bottom - 0.18}] [expr {[lindex $head(0) 0] - 0.6}] [expr {$bottom + 1.0}]
rect metal3 [expr {$xc - 0.9}] [expr {$top - 1.0}] [expr {$xc + 0.9}] [expr {$top + 0.18}]
via 3 $xc [expr {$top - 0.45}] 0.62 0.62
rect metal4 [expr {$xc - 0.4}] [expr {$top - 0.85}] [expr {$xc + 0.4}] [expr {$track_y(ref_ch2) + 0.4}]
via 3 $xc $track_y(ref_ch2) 0.62 0.62
set track_span(ref_ch2) [list [lindex $track_span(ref_ch2) 0] [expr {$xc + 0.4}]]

# TRACKS AND PORTS
foreach net [array names track_span] {
    lassign $track_span($net) left right
    set half [expr {$net in $wide_nets ? 0.5 : 0.3}]
    rect metal3 [expr {$left - 0.2}] [expr {$track_y($net) - $half}] [expr {$right + 0.2}] [expr {$track_y($net) + $half}]
}
foreach net {VSS INP INN p1 p1b p2 p2b vbp sa sb} {
    port_label $net metal3 [expr {[lindex $track_span($net) 0] + 0.1}] $track_y($net)
}
# AVDD's label at the axis, so that a drop along its track moves both tails alike
port_label AVDD metal3 $x_axis $track_y(AVDD)
port_label REF metal3 [expr {([lindex $head(9) 0] + [lindex $head(11) 0]) / 2}] [expr {$y_bottom - 4.5}]
lassign $head(1) xc
port_label OUT metal3 $xc $y_link_bottom

select top cell
writeall force
gds write core_raw.gds
puts "LAYOUT DONE"
quit -noprompt
