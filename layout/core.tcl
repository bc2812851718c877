box values 0 0 0 0
load core -force
units microns
box values 0 0 0 0

# HELPERS
proc snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc b {x1 y1 x2 y2} { box values [snap $x1] [snap $y1] [snap $x2] [snap $y2] }
proc rect {layer x1 y1 x2 y2} { b $x1 $y1 $x2 $y2; paint $layer }
proc at {name pin} { goto $name/$pin; set r [box values]; return [list [lindex $r 0] [lindex $r 1]] }

# shapes that the script itself checks: layer -> list of {net x1 y1 x2 y2}
set ::shapes [dict create metal2 {} metal3 {} metal4 {}]
proc reg {layer net x1 y1 x2 y2} { dict lappend ::shapes $layer [list $net $x1 $y1 $x2 $y2] }
proc wire {layer net x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer $x1 $y1 $x2 $y2
    reg $layer $net $x1 $y1 $x2 $y2
}
# a via box (the cut is drawn inside it by Magic's GDS output), centred at x y
proc via {k x y {wx 0.3} {wy 0.3}} { rect via$k [expr {$x - $wx/2}] [expr {$y - $wy/2}] [expr {$x + $wx/2}] [expr {$y + $wy/2}] }
proc pad {layer net x y {wx 0.44} {wy 0.44}} { wire $layer $net [expr {$x - $wx/2}] [expr {$y - $wy/2}] [expr {$x + $wx/2}] [expr {$y + $wy/2}] }

# EXITS
# Every device joins its fingers with Metal3 straps, and each terminal leaves on a vertical Metal4 line to
# its net's track, so Metal3 runs only horizontally and Metal4 only vertically. An exit is a Via3 on the
# net's Metal3 at x y. Nets that carry the tail currents or the divider's leave on 0.8 um lines with four
# cuts a via.
set ::exits {}
proc exit_at {net x y {w 0.4}} { lappend ::exits [list $net $x $y $w] }

# MOS DEVICES
# gencell at fixed box lower-left x0 y0 (the ring's centre line); the column pitch and height come from the pins.
# Fingers: columns 0, 2, ... are D, 1, 3, ... are S; each gets a Metal3 strap (Via2 on its Metal2 columns),
# long enough to reach its terminal's exits. With nf 1 the generator names the pins D and S.
# tie = 1 runs the S strap over the ring's sides (Via2 there): the device's well or tap ring is its source.
# nets: D S G B; exits: list of {terminal xoffset}; dir: down (upper rows, bottom gate bar) or up (lower row).
proc mos {name type w l nf x0 y0 nets exits dir {tie 0} {strap 0.6} {dy 0}} {
    box values [snap $x0] [snap $y0] [snap $x0] [snap $y0]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 conn_gates 1 viagl 100 viagr 100 viasrc 90 viadrn 90
    if {$nf == 1} { set c0 [at $name D]; set c1 [at $name S] } else { set c0 [at $name D0]; set c1 [at $name S1] }
    set pitch [expr {[lindex $c1 0] - [lindex $c0 0]}]
    set xc0 [lindex $c0 0]
    set mid [lindex $c0 1]
    set H [expr {2 * ($mid - $y0)}]
    set W [expr {2 * ($xc0 - $x0) + $nf * $pitch}]
    lassign $nets nD nS nG nB
    if {$dy == 0} { set dy [expr {$w / 5.0}] }
    set yD [expr {$mid + $dy}]
    set yS [expr {$mid - $dy}]
    # straps
    set end(D) [expr {$W - 0.3}]
    set end(S) [expr {$tie ? $W + 0.2 : $W - 0.3}]
    foreach e $exits {
        lassign $e term xo ew
        if {$ew eq ""} { set ew 0.4 }
        if {$term in {D S}} { set end($term) [expr {max($end($term), $xo + $ew/2)}] }
    }
    wire metal3 $nD [expr {$x0 + 0.3}] [expr {$yD - $strap/2}] [expr {$x0 + $end(D)}] [expr {$yD + $strap/2}]
    if {$tie} {
        wire metal3 $nS [expr {$x0 - 0.2}] [expr {$yS - $strap/2}] [expr {$x0 + $end(S)}] [expr {$yS + $strap/2}]
        via 2 $x0 $yS 0.2 0.4
        via 2 [expr {$x0 + $W}] $yS 0.2 0.4
    } else {
        wire metal3 $nS [expr {$x0 + 0.3}] [expr {$yS - $strap/2}] [expr {$x0 + $end(S)}] [expr {$yS + $strap/2}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$xc0 + $k * $pitch}]
        via 2 $xk [expr {($k % 2) ? $yS : $yD}] 0.2 0.4
    }
    # the gate bar that faces the channel
    if {$dir eq "down"} { set yG [expr {$y0 + 0.37}] } else { set yG [expr {$y0 + $H - 0.37}] }
    foreach e $exits {
        lassign $e term xo ew
        if {$ew eq ""} { set ew 0.4 }
        set x [expr {$x0 + $xo}]
        switch $term {
            D { exit_at $nD $x $yD $ew }
            S { exit_at $nS $x $yS $ew }
            G { via 2 $x $yG 0.3 0.2; pad metal3 $nG $x $yG 0.44 0.44; exit_at $nG $x $yG }
            B {
                # on the ring's side (xo is 0 or W), a fifth of the height from the channel side
                set yB [expr {$dir eq "down" ? $y0 + 0.2 * $H : $y0 + 0.8 * $H}]
                via 2 $x $yB 0.2 0.4; pad metal3 $nB $x $yB 0.44 0.5; exit_at $nB $x $yB
            }
        }
    }
    return [list $W $H]
}

# RPPD UNITS
# gencell with its bottom-left at x0 y0; returns {xc ybot ytop} (centres of the heads' Metal2)
proc unit {name w l x0 y0} {
    box values [snap $x0] [snap $y0] [snap $x0] [snap $y0]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    set t [at $name R1]
    set u [at $name R2]
    return [list [lindex $t 0] [expr {[lindex $u 1] + 0.04}] [expr {[lindex $t 1] - 0.04}]]
}
# a dummy: both heads joined over the body by Metal2 (net: the one it is shorted on); returns as unit does
proc dummy {name w l x0 y0 net} {
    lassign [unit $name $w $l $x0 $y0] xc yb yt
    wire metal2 $net [expr {$xc - 0.25}] $yb [expr {$xc + 0.25}] $yt
    return [list $xc $yb $yt]
}

# UPPER ROWS
# One channel of horizontal Metal3 tracks runs across the cell. The two rows above it hold CH1, the input
# array and CH2, and the row below holds the tails, the degeneration and the R2/R1 units.
set H_in 21.18
set gap 3.6
# The channel holds ntracks rows of tracks (the allocation below stops the script if it needs more).
set ntracks 19
set pitchT 1.6
set Hc [expr {1.0 + $ntracks * $pitchT}]
set yUB [expr {$Hc + 2.0}]
set yUA [expr {$yUB + $H_in + $gap}]

# CHOPPERS
# Four columns each, a column being one transmission gate, PMOS in row B and NMOS in row A to its right
# exits: B 0, G 0.75, S 1.5, D 2.25 on both (PMOS W 2.68, NMOS W 1.85 with its D strap run on to the exit)
proc chopper {tag x0 ga gb in1 in2} {
    # columns: a (p1: in1 -> ga), b (p1: in2 -> gb), c (p2: in1 -> gb), d (p2: in2 -> ga)
    set cols [list a $ga $in1 p1 p1b  b $gb $in2 p1 p1b  c $gb $in1 p2 p2b  d $ga $in2 p2 p2b]
    set i 0
    foreach {c d s gn gp} $cols {
        set cx [expr {$x0 + 10.0 * $i}]
        mos XS${tag}${c}p sg13_hv_pmos 18 0.45 2 $cx $::yUB [list $d $s $gp AVDD] {{B 0} {G 0.75} {S 1.5} {D 2.25}} down 0 0.6 1.5
        mos XS${tag}${c}n sg13_hv_nmos 18 0.45 1 [expr {$cx + 5.8}] $::yUA [list $d $s $gn VSS] {{B 0} {G 0.75} {S 1.5} {D 2.25}} down 0 0.6 1.5
        incr i
    }
}
set xCH1 2.0
chopper 1 $xCH1 ga1 gb1 INP INN

# INPUT ARRAY
# Common centroid, A B C D over D C B A, with dummies of 2 fingers at the ends. Each device is two segments
# of 10 fingers (w 20 l 1), one in each row. Each segment sits in its own n-well, its ring tied to its
# source strap.
# A = XM1a (sb, ga1, s1a), B = XM1b (sa, gb1, s1b), C = XM2a (sa, ga2, s2a), D = XM2b (sb, gb2, s2b)
set dev(A) {XM1a sb s1a ga1}
set dev(B) {XM1b sa s1b gb1}
set dev(C) {XM2a sa s2a ga2}
set dev(D) {XM2b sb s2b gb2}
set W_seg 14.82
set W_dum 3.78
set dxR 0.0      ;# nudge of the lower row, to keep its Metal4 lines clear of the upper rows' ones
set xIN [expr {$xCH1 + 30.0 + 5.8 + 1.85 + 5.0}]
foreach {row y order offs} [list A $yUA {A B C D} {{G 3.5} {S 6.5 0.8} {D 9.5 0.8}} B $yUB {D C B A} {{G 2.5} {S 5.0 0.8} {D 8.0 0.8}}] {
    set x $xIN
    mos XDM${row}0 sg13_hv_pmos 20 1 2 $x $y {AVDD AVDD AVDD AVDD} [list [list S [expr {$row eq "A" ? 1.2 : 2.4}]]] down 1 0.6 2.0
    set xd $x
    set x [expr {$x + $W_dum + $gap}]
    foreach s $order {
        lassign $dev($s) nm nD nS nG
        mos ${nm}_$row sg13_hv_pmos 20 1 10 $x $y [list $nD $nS $nG $nS] $offs down 1 1.0 2.0
        set x [expr {$x + $W_seg + $gap}]
    }
    mos XDM${row}1 sg13_hv_pmos 20 1 2 $x $y {AVDD AVDD AVDD AVDD} [list [list S [expr {$row eq "A" ? 1.2 : 2.4}]]] down 1 0.6 2.0
    # dummies: D strap, S strap and gate bar joined on Metal3 (all AVDD)
    foreach xx [list $xd $x] {
        set xj [expr {$xx + $W_dum - 0.6}]
        via 2 $xj [expr {$y + 0.37}] 0.3 0.2
        wire metal3 AVDD [expr {$xj - 0.22}] [expr {$y + 0.15}] [expr {$xj + 0.22}] [expr {$y + $H_in/2 + 2.0 + 0.3}]
    }
    set xINend [expr {$x + $W_dum}]
}
set xCH2 [expr {$xINend + 5.0}]
chopper 2 $xCH2 ga2 gb2 FB REF
set xRight [expr {$xCH2 + 30.0 + 5.8 + 1.85}]

# LOWER ROW
# The degeneration sits under the input array's centre, so that the source tracks of both transconductors
# are short and alike. Each tail is split in two halves of five fingers, placed T1 T2 | degeneration | T2 T1
# with mirrored exits, and AVDD's port label sits on its track at the centre: a drop along AVDD or a gradient
# then moves both tail currents alike (with the pin at its track's end, an RC extraction gave +0.16 % of gain error).
set H_t 26.18
set yT [expr {-2.0 - $H_t}]
set W_t 12.92
set xR [expr {($xIN + $xINend) / 2.0 - 8.5 + $dxR}]
set xMid [expr {$xR + 9.0}]
set xT [expr {$xR - 5.0 - $W_t}]
mos XT2a sg13_hv_pmos 25 2 5 $xT $yT {t2 AVDD vbp AVDD} {{D 3.5 0.8} {S 6.5 0.8} {G 9.5}} up 1 0.8 2.5
set xT [expr {$xT - 2.5 - $W_t}]
mos XT1a sg13_hv_pmos 25 2 5 $xT $yT {t1 AVDD vbp AVDD} {{D 3.5 0.8} {S 6.5 0.8} {G 9.5}} up 1 0.8 2.5
# degeneration: D R1a R2a R2b R1b D (w 2 l 11.4), top head = source side, bottom head = tail side
set yR [expr {-2.0 - 12.26}]
set i 0
foreach {nm top bot} {XRDL - -  XR1a s1a t1  XR2a s2a t2  XR2b s2b t2  XR1b s1b t1  XRDR - -} {
    set x [expr {$xR + 3.0 * $i}]
    if {$top eq "-"} {
        # a dummy, shorted on t1 (its neighbours' tail side) so that it leaves no floating node
        lassign [dummy $nm 2 11.4 $x $yR t1] xc yb yt
        via 2 $xc $yt 0.5 0.25; pad metal3 t1 $xc $yt 0.6 0.45; exit_at t1 $xc $yt
    } else {
        # each head: Metal2 and Metal3 1 um over the body's end, eight Via2 cuts, four Via3 cuts
        lassign [unit $nm 2 11.4 $x $yR] xc yb yt
        rect metal2 [expr {$xc - 0.9}] [expr {$yt - 1.0}] [expr {$xc + 0.9}] [expr {$yt + 0.18}]
        rect metal2 [expr {$xc - 0.9}] [expr {$yb - 0.18}] [expr {$xc + 0.9}] [expr {$yb + 1.0}]
        wire metal3 $top [expr {$xc - 0.9}] [expr {$yt - 1.0}] [expr {$xc + 0.9}] [expr {$yt + 0.18}]
        wire metal3 $bot [expr {$xc - 0.9}] [expr {$yb - 0.18}] [expr {$xc + 0.9}] [expr {$yb + 1.0}]
        via 2 $xc [expr {$yt - 0.41}] 1.6 0.98
        via 2 $xc [expr {$yb + 0.41}] 1.6 0.98
        exit_at $top [expr {$xc - 0.55}] [expr {$yt - 0.45}] 0.8
        exit_at $bot [expr {$xc + 0.55}] [expr {$yb + 0.45}] 0.8
    }
    incr i
}
set xT [expr {$xR + 3.0 * 6 + 5.0}]
set mirror [list [list D [expr {$W_t - 3.5}] 0.8] [list S [expr {$W_t - 6.5}] 0.8] [list G [expr {$W_t - 9.5}]]]
mos XT2b sg13_hv_pmos 25 2 5 $xT $yT {t2 AVDD vbp AVDD} $mirror up 1 0.8 2.5
set xT [expr {$xT + $W_t + 2.5}]
mos XT1b sg13_hv_pmos 25 2 5 $xT $yT {t1 AVDD vbp AVDD} $mirror up 1 0.8 2.5
set xTend [expr {$xT + $W_t}]

# R2/R1 ROW
set Lu 34.8
set Hu [expr {$Lu + 0.86}]
set pitchU 2.0
set yU [expr {-1.5 - 7.0 - $Hu}]
# The row's right end is under CH2's, unless that brings it within 5 um of the right tail
set xU0 [expr {max($xRight - 23 * $pitchU, $xTend + 5.0)}]
# 21 slots at 2 um (the centre one a dummy) between two dummies a side. R1's nine units sit at these
# slots so that their centroid and spread equal R2's.
set r1slots {0 2 5 9 11 13 14 17 19}
set r2slots {1 3 4 6 7 8 12 15 16 18 20}
# unit lengths by slot (all the same: the row's matching rests on it)
foreach s [concat $r1slots $r2slots] { set ulen($s) $Lu }
# dummies: shorted on FB (their bottom heads on the FB bus), so that they leave no floating node
foreach s {-2 -1 10 21 22} {
    lassign [dummy XUD[expr {$s + 2}] 1 $Lu [expr {$xU0 + $pitchU * ($s + 2)}] $yU FB] xc yb yt
    via 2 $xc $yb 0.5 0.25
}
# every unit's heads get Metal2 3 um over the body's ends; R1's carry 14 Via2 cuts each into its buses
# (9 Ohm a cut), so that R1's wiring stays under 0.5 Ohm
proc heads {xc yb yt} {
    rect metal2 [expr {$xc - 0.43}] [expr {$yt - 3.0}] [expr {$xc + 0.43}] [expr {$yt + 0.18}]
    rect metal2 [expr {$xc - 0.43}] [expr {$yb - 0.18}] [expr {$xc + 0.43}] [expr {$yb + 3.0}]
}
set i 0
foreach s $r1slots {
    lassign [unit XU1_$i 1 $ulen($s) [expr {$xU0 + $pitchU * ($s + 2)}] $yU] xc yb yt
    set head($s) [list $xc $yb $yt]
    heads $xc $yb $yt
    via 2 $xc [expr {$yt - 1.41}] 0.7 2.98
    via 2 $xc [expr {$yb + 1.41}] 0.7 2.98
    incr i
}
set i 0
foreach s $r2slots {
    lassign [unit XU2_$i 1 $ulen($s) [expr {$xU0 + $pitchU * ($s + 2)}] $yU] xc yb yt
    set head($s) [list $xc $yb $yt]
    heads $xc $yb $yt
    incr i
}
set xs0 [expr {[lindex $head(0) 0] - 0.7}]
set xs20 [expr {[lindex $head(20) 0] + 0.7}]
set xsC [expr {$xU0 + $pitchU * 12 + 0.5}]
set yTop [expr {$yU + $Hu}]
# REF bus over the tops, FB bus under the bottoms: Metal3 and Metal4 joined by Via3 arrays. REF's port label
# sits on its bus, so that the divider's current reaches the pin without passing CH2's REF tap (Kelvin).
proc bus {net x1 y1 x2 y2} {
    wire metal3 $net $x1 $y1 $x2 $y2
    wire metal4 $net $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}
bus REF $xs0 [expr {$yTop - 3.3}] $xs20 [expr {$yTop + 5.5}]
bus FB [expr {$xU0 - 0.2}] [expr {$yU - 5.5}] [expr {$xU0 + 24 * $pitchU + 3.0}] [expr {$yU + 3.3}]
# R2: OUT -> slot 1 top; links alternate bottom, top in slot order; slot 20 bottom -> FB bus
set yLt [expr {$yTop + 6.5}]
set yLb [expr {$yU - 6.5}]
set prev {}
set side bot
set k 0
foreach s $r2slots {
    lassign $head($s) xc yb yt
    if {$k == 0} {
        wire metal2 OUT [expr {$xc - 0.4}] $yt [expr {$xc + 0.4}] [expr {$yLt + 0.4}]
        via 2 $xc $yLt 0.62 0.62; pad metal3 OUT $xc $yLt 0.8 0.8; exit_at OUT $xc $yLt 0.8
    }
    if {$prev ne ""} {
        set net r2n$k
        lassign $head($prev) xp ybp ytp
        if {$side eq "bot"} {
            wire metal2 $net [expr {$xp - 0.25}] [expr {$yLb - 0.25}] [expr {$xp + 0.25}] $ybp
            wire metal2 $net [expr {$xc - 0.25}] [expr {$yLb - 0.25}] [expr {$xc + 0.25}] $yb
            wire metal2 $net [expr {$xp - 0.25}] [expr {$yLb - 0.25}] [expr {$xc + 0.25}] [expr {$yLb + 0.25}]
            set side top
        } else {
            wire metal2 $net [expr {$xp - 0.25}] $ytp [expr {$xp + 0.25}] [expr {$yLt + 0.25}]
            wire metal2 $net [expr {$xc - 0.25}] $yt [expr {$xc + 0.25}] [expr {$yLt + 0.25}]
            wire metal2 $net [expr {$xp - 0.25}] [expr {$yLt - 0.25}] [expr {$xc + 0.25}] [expr {$yLt + 0.25}]
            set side bot
        }
    }
    set prev $s
    incr k
}
lassign $head(20) xc yb yt
via 2 $xc [expr {$yb + 1.41}] 0.7 2.98
# FB leaves from the bus's right end, REF from its bus's centre; CH2 draws no current through either
exit_at FB [expr {$xU0 + 24 * $pitchU + 2.2}] [expr {$yU - 2.5}] 0.8
exit_at REF [expr {$xsC + 0.2}] [expr {$yTop + 2.5}] 0.8
b [expr {$xsC - 0.5}] [expr {$yTop + 4.0}] [expr {$xsC + 0.5}] [expr {$yTop + 5.0}]
label REF c metal3
port make

# CHANNEL
# One track a net, assigned left edge first. Nets whose spans do not meet share a row.
set ports {AVDD VSS INP INN OUT REF p1 p1b p2 p2b vbp sa sb}
set span [dict create]
set below [dict create]
set above [dict create]
set wide [dict create VSS 1]
foreach e $::exits {
    lassign $e net x y w
    if {$w > 0.5} { dict set wide $net 1 }
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a c
        dict set span $net [list [expr {min($a, $x)}] [expr {max($c, $x)}]]
    } else { dict set span $net [list $x $x] }
}
# bands, from the bottom: nets with exits only below (lower row), then nets with exits on both sides, then
# nets with exits only above, so that no Metal4 line from above meets one from below at the same x
foreach e $::exits {
    lassign $e net x y
    if {$y < 0} { dict set below $net 1 } else { dict set above $net 1 }
}
# Sub-bands with a fixed order of their own rows: AVDD tops the both band and VSS sits over the chopper
# phases, so that no signal track runs beside a phase line. With the phases packed among the signals, the
# extraction gave 5-7 fF from p1, p1b, p2 and p2b to one of each pair of gate and output nets (against
# ~1 fF to the other), and the offset bench at tt -31.7 uV where the schematic gave -2.1 uV.
set fixed [dict create both_top {AVDD} upper_shielded {p1 p1b p2 p2b VSS}]
set rows {}
set base 0
foreach band {lower both both_top upper_shielded upper} {
    set nets {}
    if {[dict exists $fixed $band]} {
        set nets [dict get $fixed $band]
    } else {
        foreach net [dict keys $span] {
            set lo [dict exists $below $net]; set hi [dict exists $above $net]
            set kind [expr {$lo && $hi ? "both" : ($lo ? "lower" : "upper")}]
            if {$kind eq $band && [lsearch [concat {*}[dict values $fixed]] $net] < 0} { lappend nets $net }
        }
        set nets [lsort -command {apply {{a b} {
            set sa [lindex [dict get $::span $a] 0]; set sb [lindex [dict get $::span $b] 0]
            expr {$sa < $sb ? -1 : ($sa > $sb ? 1 : 0)}
        }}} $nets]
    }
    set brow {}
    foreach net $nets {
        lassign [dict get $span $net] a c
        set a [expr {$a - 0.6}]; set c [expr {$c + 0.6}]
        set placed -1
        if {![dict exists $fixed $band]} {
            for {set r 0} {$r < [llength $brow]} {incr r} {
                if {[lindex $brow $r] + 1.0 < $a} { set placed $r; break }
            }
        }
        if {$placed < 0} { lappend brow $c; set placed [expr {[llength $brow] - 1}] } else { lset brow $placed $c }
        set track($net) [list [expr {$base + $placed}] $a $c]
    }
    set base [expr {$base + [llength $brow]}]
    set rows [concat $rows $brow]
}
puts "TRACKS [llength $rows] of $ntracks"
if {[llength $rows] > $ntracks} { error "channel needs [llength $rows] tracks, $ntracks drawn" }
foreach net [dict keys $span] {
    lassign $track($net) r a c
    set y [expr {1.0 + $pitchT * ($r + 0.5)}]
    set tw [expr {[dict exists $wide $net] ? 1.0 : 0.6}]
    wire metal3 $net $a [expr {$y - $tw/2}] $c [expr {$y + $tw/2}]
    set ytrack($net) $y
    if {[lsearch $ports $net] >= 0 && $net ne "REF"} {
        set xl [expr {$net eq "AVDD" ? $xMid - 0.2 : $a + 0.1}]
        b $xl [expr {$y - 0.2}] [expr {$xl + 0.4}] [expr {$y + 0.2}]
        label $net c metal3
        port make
    }
}
foreach e $::exits {
    lassign $e net x y w
    set yt $ytrack($net)
    set v [expr {$w > 0.5 ? 0.62 : 0.3}]
    set h [expr {$w / 2}]
    pad metal3 $net $x $y $w $w
    via 3 $x $y $v $v
    via 3 $x $yt $v $v
    if {$y > $yt} { wire metal4 $net [expr {$x - $h}] [expr {$yt - $h}] [expr {$x + $h}] [expr {$y + $h}] } \
    else { wire metal4 $net [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$yt + $h}] }
}

# SPACING SELF-CHECK
# Metal2-4 shapes of two nets closer than the spacing rule are counted and printed. The GDS is still
# written, and make layout stops unless the last line reads LAYOUT DONE conflicts=0.
set bad 0
foreach layer {metal2 metal3 metal4} {
    set L [dict get $::shapes $layer]
    set n [llength $L]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $L $i] ni ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $L $j] nj bx1 by1 bx2 by2
            set near [expr {$ax1 < $bx2 + 0.25 && $bx1 < $ax2 + 0.25 && $ay1 < $by2 + 0.25 && $by1 < $ay2 + 0.25}]
            if {$ni eq $nj} {
                # one net: shapes that touch merge, but a gap under the spacing rule is a notch
                set touch [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
                if {!$near || $touch} continue
            }
            if {$near} {
                puts "CHECK: $layer $ni ($ax1 $ay1 $ax2 $ay2) near $nj ($bx1 $by1 $bx2 $by2)"
                incr bad
            }
        }
    }
}
if {$bad} { puts "CHECK: $bad conflicts" }

select top cell
writeall force
gds write core_raw.gds
puts "LAYOUT DONE conflicts=$bad"
quit -noprompt
