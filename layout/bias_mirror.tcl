# ---------------------------------------------------------------------------
# bias_mirror.tcl : reference, helper, VCB and OB sources, mirror outputs
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Metal1 up to metal `to` over a box, each level painted so the cuts land
proc bias_pad {to x1 y1 x2 y2} {
    for {set level 1} {$level <= $to} {incr level} {
        rect [metal $level] $x1 $y1 $x2 $y2
    }
    if {$to > 1} { stack 1 $to $x1 $y1 $x2 $y2 }
}

# Painted levels from `from` to `to` with their vias over a box
proc bias_run {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        rect [metal $level] $x1 $y1 $x2 $y2
    }
    if {$to > $from} { stack $from $to $x1 $y1 $x2 $y2 }
}

# npn13G2 turned by 180 degrees about (x, y), the emitter of an Nx=1 at x:
# collector strip at y-1.46..-1.02, base strip at y+1.02..+1.26, emitter
# bar at y-0.77..+0.785. The base tab goes right, stacked to metal `to`.
proc bias_npn_down {cell x y name to} {
    place $cell $x $y $name 180
    rect metal1 [expr {$x + 0.925}] [expr {$y + 1.02}] [expr {$x + 2.3}] [expr {$y + 1.26}]
    set tab [list [expr {$x + 1.3}] [expr {$y + 1.02}] [expr {$x + 2.3}] [expr {$y + 1.8}]]
    rect metal1 {*}$tab
    stack 1 $to {*}$tab
    return $tab
}

# sg13_hv_nmos from the kit's PCell, which has no gate contact. Each
# source/drain strip (0.16 um) is widened to 0.34 um and strapped to Metal3
# along its length: the strips carry up to 0.8 mA, over a 0.16 um strip's
# Metal1 rating. The fingers are joined by a poly bar with contacts on the
# side `gate` (top or bottom), and the even strips by a Metal1 bar on the
# other side. Returns {gate bar} {even bar} {strip centres}.
proc bias_nmos {cell x y name gate} {
    place $cell $x $y $name
    regexp {_w([0-9p]+)_l[0-9p]+_ng([0-9]+)$} $cell -> wtag ng
    set w [expr {[tag_value $wtag] / $ng}]
    set centres {}
    for {set k 0} {$k <= $ng} {incr k} {
        set cx [expr {$x + 0.15 + 0.88 * $k}]
        lappend centres $cx
        rect metal1 [expr {$cx - 0.17}] $y [expr {$cx + 0.17}] [expr {$y + $w}]
        bias_run 1 3 [expr {$cx - 0.17}] [expr {$y + 0.05}] [expr {$cx + 0.17}] [expr {$y + $w - 0.05}]
    }
    set px1 [expr {$x + 0.34}]
    set px2 [expr {$x + 0.84 + 0.88 * ($ng - 1)}]
    if {$gate eq "top"} {
        set g1 [expr {$y + $w + 0.1}] ; set g2 [expr {$y + $w + 0.97}]
        set c1 [expr {$y + $w + 0.45}] ; set c2 [expr {$y + $w + 0.9}]
        set b1 [expr {$y - 1.1}] ; set b2 [expr {$y - 0.3}]
    } else {
        set g1 [expr {$y - 0.97}] ; set g2 [expr {$y - 0.1}]
        set c1 [expr {$y - 0.9}] ; set c2 [expr {$y - 0.45}]
        set b1 [expr {$y + $w + 0.3}] ; set b2 [expr {$y + $w + 1.1}]
    }
    rect poly $px1 $g1 $px2 $g2
    for {set k 0} {$k < $ng} {incr k} {
        set fx [expr {$x + 0.44 + 0.88 * $k}]
        rect polycont $fx $c1 [expr {$fx + 0.3}] $c2
    }
    rect metal1 $px1 $c1 $px2 $c2
    set e1 [expr {[lindex $centres 0] - 0.17}]
    set e2 [expr {[lindex $centres end] + 0.17}]
    for {set k 0} {$k <= $ng} {incr k 2} {
        set cx [lindex $centres $k]
        if {$gate eq "top"} {
            rect metal1 [expr {$cx - 0.17}] $b1 [expr {$cx + 0.17}] $y
        } else {
            rect metal1 [expr {$cx - 0.17}] [expr {$y + $w}] [expr {$cx + 0.17}] $b2
        }
    }
    bias_run 1 3 $e1 $b1 $e2 $b2
    return [list [list $px1 $c1 $px2 $c2] [list $e1 $b1 $e2 $b2] $centres]
}

# An sg13_hv_nmos with gate and drain on VCC (the helper's and the OB
# follower's collector cascodes): placed, diode-tied, and its gate padded up
# to Metal5. Returns the gate and source boxes.
proc bias_vcc_nmos {instance x y} {
    set name [dev bias_mirror $instance]
    set info [bias_nmos $name $x $y $instance top]
    regexp {_w([0-9p]+)_l[0-9p]+_ng([0-9]+)$} $name -> wtag ng
    set width [expr {[tag_value $wtag] / $ng}]
    bias_nmos_diode $info $y $width top
    lassign [lindex $info 0] gx1 gy1 gx2 gy2
    rect metal1 $gx1 $gy1 $gx2 [expr {$gy2 + 1.0}]
    bias_pad 5 $gx1 [expr {$gy2 + 0.1}] $gx2 [expr {$gy2 + 1.0}]
    return $info
}

# odd strips of an nmos tied to its gate bar (gate = drain)
proc bias_nmos_diode {info y w gate} {
    lassign [lindex $info 0] gx1 gy1 gx2 gy2
    set centres [lindex $info 2]
    for {set k 1} {$k < [llength $centres]} {incr k 2} {
        set cx [lindex $centres $k]
        if {$gate eq "top"} {
            rect metal1 [expr {$cx - 0.17}] [expr {$y + $w}] [expr {$cx + 0.17}] $gy2
        } else {
            rect metal1 [expr {$cx - 0.17}] $gy1 [expr {$cx + 0.17}] $y
        }
    }
}

# Turned npn13G2 of any Nx (emitters run to the left of x): collector
# strap stacked to metal `cto`, base tab stacked to `bto`. Returns the
# emitter span {x1 x2}.
proc bias_npn_turned {instance x y cto bto} {
    set name [dev bias_mirror $instance]
    bias_npn_down $name $x $y $instance $bto
    set x1 [expr {$x - [npn_span [npn_nx $name]] - 0.925}]
    set x2 [expr {$x + 0.925}]
    rect metal1 $x1 [expr {$y - 1.46}] $x2 [expr {$y - 1.02}]
    stack 1 $cto $x1 [expr {$y - 1.46}] $x2 [expr {$y - 1.02}]
    return [list $x1 $x2]
}

# rppd of this leaf placed with its top contact strip at `top`; returns
# the origin y
proc bias_rppd_top_at {name x top instance} {
    set l [rppd_length $name]
    set y [expr {$top - 0.13 - $l}]
    place $name $x $y $instance
    return $y
}

# rppd of this leaf placed at {x y} with its bottom strip stacked to metal
# `to`. Returns {w l}.
proc bias_rppd {instance x y to} {
    set name [dev bias_mirror $instance]
    place $name $x $y $instance
    rppd_bottom $x $y [rppd_width $name] $to
    return [list [rppd_width $name] [rppd_length $name]]
}

# rppd of this leaf fed from the VCC rail: its bottom strip stacked to
# Metal5 and a Metal5 riser down to the rail, as wide as the strip unless
# `riser` gives the riser's right edge. Returns {w l}.
proc bias_rppd_from_vcc {instance x y {riser ""}} {
    lassign [bias_rppd $instance $x $y 5] w l
    if {$riser eq ""} { set riser [expr {$x + $w - 0.02}] }
    rect metal5 [expr {$x + 0.02}] 0.5 $riser [expr {$y - 0.13}]
    rppd_top $x $y $w $l 2
    return [list $w $l]
}

# ---------------------------------------------------------------------------
# Bias mirror
# ---------------------------------------------------------------------------

proc draw_bias_mirror {} {
    global fp

    # -----------------------------------------------------------------------
    # Mirror outputs, a row on the axis with the emitter feet on a strap
    # -----------------------------------------------------------------------
    # Devices turned over so the collectors face down to their loads and the
    # rppd feet meet on one VSS strap, whose middle is the star point.
    set feet    34.13                        ;# top contact strips, 34.13..34.43
    set strap2  40.6
    set unit    [dev bias_mirror XRO1]
    set ul      [rppd_length $unit]
    set yu      [expr {$feet - 0.13 - $ul}]
    set yq      [expr {$yu - 4.34}]          ;# npn origin under its rppd
    set row     {XQI 0 XRI XQO1 11.5 XRO1 XQO2 23 XRO2 XQO3 34.5 XRO3}
    set vbn_y1  [expr {$yq + 1.02}]
    set vbn_y2  [expr {$yq + 2.3}]

    foreach {q x r} $row {
        set rname [dev bias_mirror $r]
        set rw [rppd_width $rname]
        set rl [rppd_length $rname]
        set yr [expr {$feet - 0.13 - $rl}]
        set y  [expr {$yr - 4.34}]
        set cy($q) $y
        place $rname [expr {$x - $rw / 2.0}] $yr $r
        set tab [bias_npn_down [dev bias_mirror $q] $x $y $q 4]

        # emitter up to the rppd, 0.5 mA on 1.85 um of Metal2
        rppd_bottom [expr {$x - $rw / 2.0}] $yr $rw 2
        rect metal2 [expr {$x - 0.925}] [expr {$y + 0.5}] [expr {$x + 0.925}] [expr {$yr - 0.13}]
        netlabel 2 [expr {$x - 0.925}] [expr {$y + 2.0}] [expr {$x + 0.925}] [expr {$y + 2.5}] E[string range $q 2 end]

        # foot onto the strap through a Metal1 plate, so Via1 is an array
        # rather than one row along the contact strip
        set fx1 [expr {$x - $rw / 2.0 + 0.02}]
        set fx2 [expr {$x + $rw / 2.0 - 0.02}]
        rect metal1 $fx1 $feet $fx2 [expr {$feet + 2.3}]
        stack 1 4 $fx1 $feet $fx2 [expr {$feet + 2.3}]

        # collector strap, riser added per net below
        stack 1 3 [expr {$x - 0.925}] [expr {$y - 1.46}] [expr {$x + 0.925}] [expr {$y - 1.02}]
        rect metal1 [expr {$x - 0.925}] [expr {$y - 1.46}] [expr {$x + 0.925}] [expr {$y - 1.02}]
        if {$y < $yq} {
            rect metal4 [lindex $tab 0] [lindex $tab 1] [lindex $tab 2] $vbn_y1
        }
    }

    # VSS strap, Metal2 to Metal4 6.47 um wide (38 mA). Along the mirror
    # outputs every foot, the references' included, sits 0.08 to 0.21 mV
    # above the star point. It runs on to the left under the replica's copy
    # sinks, whose 9 mA would lift their far feet by about 1.8 mV on Metal2
    # to Metal4 alone, so there it is doubled on Metal5 to TopMetal2 into
    # the VSS spine (about 0.006 ohm per square): the copies' feet sit 0.05
    # to 0.35 mV above the spine's foot. Metal5 breaks for XRVB's VCB
    # riser, which TopMetal1 and TopMetal2 bridge.
    bias_run 2 4 -92.0 $feet 40.5 $strap2
    set sv1 [expr {$feet + 0.5}]
    foreach {x1 x2} {-90.5 -41.8 -39.1 -9.5} {
        rect metal5 $x1 $sv1 $x2 $strap2
        stack 4 6 [expr {$x1 + 0.3}] [expr {$sv1 + 0.3}] [expr {$x2 - 0.3}] [expr {$strap2 - 0.3}]
    }
    rect metal6 -90.5 $sv1 -9.5 $strap2
    rect metal7 -90.5 $sv1 -9.5 $strap2
    rect via6 -90.0 [expr {$sv1 + 0.5}] -10.0 [expr {$strap2 - 0.5}]

    # VBN along the row and under the copy sinks, 1.28 um Metal4; XQH's
    # 1.1 mA reaches XRB over 10 um of it (2.6 mA)
    rect metal4 -92.0 $vbn_y1 43.0 $vbn_y2

    # star point: the lane from the reference slots lands here, and a stack
    # up to TopMetal2 meets the VSS spine
    bias_run 4 7 -4.0 35.0 0.6 39.8
    rect metal6 -4.42 34.58 1.02 40.22
    netlabel 3 -4.0 39.6 0.6 40.6 VSS

    # -----------------------------------------------------------------------
    # Reference units in the tail-row slots
    # -----------------------------------------------------------------------
    # Lanes down the axis: VSS on Metal3 (x -5..1.6) and Metal2 (narrowed
    # beside each unit's emitter), RCOL on Metal2 (x 2..3.4), VBN on Metal4
    # (x 3.8..5). The tail rows' VBN lines cross on Metal4, the same net.
    #
    # Each unit sits at its row's device height, 0.48 mA in Nx=1 against
    # the tails' 0.5 mA per Nx. Each rppd has its top strip fixed: in row
    # T1 it stays above the tails' lower sub-row of emitter rppd, whose
    # boxes it would meet at x = 5.2 um.
    set rref [dev bias_mirror XRR1]
    set rrw  [rppd_width $rref]
    set rrl  [rppd_length $rref]
    set lane_top 0
    set vbn_top  0
    set zones {}
    foreach {q r row top} {XQR1 XRR1 row_y_t1 84.23 XQR2 XRR2 row_y_t2 58.23} {
        set y  $fp($row)
        set yr [expr {$top - 0.13 - $rrl}]
        place [dev bias_mirror $q] 0.0 $y $q
        place $rref [expr {-$rrw / 2.0}] $yr $r

        # emitter down to the rppd, Metal2 1.85 um
        stack 1 2 -0.9 [expr {$yr + $rrl + 0.13}] 0.9 [expr {$yr + $rrl + 0.43}]
        rect metal2 -0.925 [expr {$yr + $rrl + 0.13}] 0.925 [expr {$y - 0.5}]
        netlabel 2 -0.925 [expr {$y - 4.0}] 0.925 [expr {$y - 3.5}] E[string range $q 2 end]

        # foot to the VSS lane through a Metal1 plate under the strip
        set fx1 [expr {-$rrw / 2.0 + 0.02}]
        rect metal1 $fx1 [expr {$yr - 2.43}] [expr {-$fx1}] [expr {$yr - 0.13}]
        bias_run 1 3 $fx1 [expr {$yr - 2.43}] 1.6 [expr {$yr - 0.13}]

        # collector to the RCOL lane, 0.48 mA on 0.88 um of Metal2
        stack 1 2 -0.925 [expr {$y + 1.02}] 0.925 [expr {$y + 1.46}]
        rect metal2 -0.925 [expr {$y + 1.02}] 3.4 [expr {$y + 1.9}]

        # base to the VBN lane on Metal1, stacked at the lane
        rect metal1 0.925 [expr {$y - 1.8}] 5.0 [expr {$y - 1.02}]
        stack 1 4 3.8 [expr {$y - 1.8}] 5.0 [expr {$y - 1.02}]
        rect metal4 3.8 [expr {$y - 1.8}] 5.0 [expr {$y - 1.02}]

        lappend zones [expr {$yr - 2.43}] [expr {$y + 3.8}]
        set lane_top [expr {max($lane_top, $y + 1.9)}]
        set vbn_top  [expr {max($vbn_top, $y - 1.02)}]
    }
    lassign $zones t1_lo t1_hi t2_lo t2_hi

    # VSS lane, 0.48 mA from the upper unit and 0.96 mA below the lower one
    # (0.13 and 0.07 mV to the star point)
    rect metal3 -5.0 $strap2 1.6 $t1_lo
    rect metal2 -5.0 $strap2 1.6 $t2_lo
    rect metal2 -5.0 $t2_lo -1.35 $t1_lo
    stack 2 3 -4.8 [expr {$strap2 + 0.2}] 1.4 [expr {$t2_lo - 0.2}]
    stack 2 3 -4.8 $t2_hi -1.55 [expr {$t1_lo - 0.1}]

    # Metal4 joins the VSS lane clear of the VBN crossings: its own turn at
    # the band's top, the offset tail row's line, and all of row T1, which
    # the output stage draws
    lassign $fp(ref_slot_t1) sx1 t1_bottom sx2 sy2
    set cross1 [expr {$t2_hi - 8.0}]
    set cross2 [expr {$t2_hi - 4.3}]
    foreach {y1 y2} [list 44.8 $cross1 $cross2 [expr {$t1_bottom - 0.5}]] {
        rect metal4 -5.0 $y1 3.4 $y2
        stack 3 4 -4.8 [expr {$y1 + 0.2}] 1.4 [expr {$y2 - 0.2}]
    }

    # RCOL lane and its turn to XRC, 1 mA on 1.4 um Metal2 (2.8 mA)
    rect metal2 2.0 41.2 3.4 $lane_top
    netlabel 2 2.0 46.0 3.4 47.0 RCOL

    # VBN lane, dropped on Metal5 across the strap onto the row's line
    rect metal4 3.8 43.0 5.0 $vbn_top
    rect metal5 3.8 [expr {$vbn_y1 + 0.1}] 5.0 44.2
    rect via4 3.9 43.2 4.9 44.1
    rect via4 3.9 [expr {$vbn_y1 + 0.2}] 4.9 [expr {$vbn_y2 - 0.2}]

    # -----------------------------------------------------------------------
    # Reference node, helper and VBN pull-down (right of the row)
    # -----------------------------------------------------------------------
    # XRC, top contact fixed under the RCOL turn
    set name [dev bias_mirror XRC]
    set w [rppd_width $name]
    set l [rppd_length $name]
    set yc [bias_rppd_top_at $name 44.0 39.08 XRC]
    rppd_top 44.0 $yc $w $l 2
    rect metal2 44.02 [expr {$yc + $l + 0.13}] 47.98 42.6
    rect metal2 2.0 41.2 47.98 42.6
    rppd_bottom 44.0 $yc $w 2

    # REF line, Metal2 from the XMI gate to XRX; 1 mA from XRX to XRC on
    # 1.2 um (2.4 mA). It runs under the OB line's edge rather than under
    # the line, to keep REF's coupling to OB small.
    set ref_y1 18.6
    set ref_y2 19.8
    rect metal2 2.0 $ref_y1 66.2 $ref_y2
    rect metal2 44.02 [expr {$yc - 0.43}] 47.98 $ref_y2
    netlabel 2 30.0 $ref_y1 31.0 $ref_y2 REF

    # XQH helper, Nx=2: base on REF, emitter on VBN (1.1 mA), collector HCOL
    set xh 52.0
    set yh 28.0
    place [dev bias_mirror XQH] $xh $yh XQH
    lassign [npn_base $xh $yh 2 left 2] bx1 by1 bx2 by2
    rect metal2 $bx1 $ref_y1 $bx2 $by2
    npn_emitter $xh $yh 2 4
    rect metal4 [expr {$xh - 0.925}] [expr {$yh - 0.785}] [expr {$xh + 2.775}] $vbn_y2
    rect metal4 40.6 $vbn_y1 [expr {$xh + 2.775}] $vbn_y2

    # XRB pull-down, VBN at the bottom, foot back to the star point on
    # its own Metal3 line (1 mA on 1.6 um) so its current stays off the strap
    set xb 40.8
    set yb 31.8
    lassign [bias_rppd XRB $xb $yb 4] w l
    rect metal4 $xb $vbn_y1 [expr {$xb + $w}] [expr {$yb - 0.13}]
    rppd_top $xb $yb $w $l 3
    rect metal3 [expr {$xb + 0.02}] [expr {$yb + $l + 0.13}] [expr {$xb + $w - 0.02}] 42.6
    rect metal3 -1.0 41.0 [expr {$xb + $w - 0.02}] 42.6

    # XMH, VCC to HCOL (1.1 mA), gate and drain on VCC
    set info [bias_vcc_nmos XMH 59.2 25.5]
    lassign [lindex $info 0] gx1 gy1 gx2 gy2
    lassign [lindex $info 1] ex1 ey1 ex2 ey2
    # 1.1 mA down a 1.5 um Metal5 riser (3 mA) to the rail
    set vcc_h [list $gx1 [expr {$gy2 + 0.1}] 63.5 [expr {$gy2 + 1.0}]]
    rect metal5 {*}$vcc_h
    rect metal5 62.0 0.5 63.5 [lindex $vcc_h 3]

    # HCOL: collector strap to Metal3, 1.1 mA on 0.88 um (1.76 mA) over to
    # the sources' bar
    npn_collector $xh $yh 2 3
    rect metal3 [expr {$xh - 0.925}] [expr {$yh + 1.02}] 58.7 [expr {$yh + 1.9}]
    rect metal3 57.9 $ey1 58.7 [expr {$yh + 1.9}]
    rect metal3 57.9 $ey1 $ex2 $ey2
    netlabel 3 57.9 26.0 58.7 26.5 HCOL

    # XRZ and the CZ riser to the TopMetal1 line
    set xz 55.8
    set yz 22.0
    lassign [bias_rppd XRZ $xz $yz 2] w l
    rect metal2 [expr {$xz + 0.02}] $ref_y1 [expr {$xz + $w - 0.02}] [expr {$yz - 0.13}]
    rppd_top $xz $yz $w $l 4
    set cz_y1 43.0                           ;# 0.6 um over XCR's MIM edge
    set cz_y2 44.8
    set cz_x2 [expr {$xz + $w + 0.5}]
    rect metal4 $xz [expr {$yz + $l + 0.13}] [expr {$xz + $w}] 44.6
    bias_run 4 5 $xz 43.2 [expr {$xz + $w}] 44.6
    rect via5 [expr {$xz + 0.1}] 43.4 [expr {$xz + $w - 0.1}] 44.4
    netlabel 4 $xz 30.0 [expr {$xz + $w}] 31.0 CZ

    # XRPD, REF to VSS, lies along x just above the band, where no device
    # or Metal1 runs. REF rises to its right end on Metal2 from XQH's base
    # tab, and its left end drops onto the VSS line. 35 uA.
    set name [dev bias_mirror XRPD]
    set w [rppd_width $name]
    set l [rppd_length $name]
    set rx1 [expr {$xh - 2.3}]
    set rx2 [expr {$xh - 1.3}]
    set py  47.6
    set px  [expr {$rx1 + 0.17 - $l}]
    place $name $px $py XRPD 90
    set pl [expr {$px - 0.43}]
    set pr [expr {$px + $l + 0.13}]
    rect metal2 $rx1 $ref_y1 $rx2 [expr {$py + 0.2}]
    bias_run 1 2 $pr [expr {$py - 0.7}] [expr {$pr + 0.9}] [expr {$py + 0.2}]
    rect metal1 [expr {$pl - 0.6}] 43.6 [expr {$pl + 0.3}] [expr {$py + 0.2}]
    bias_run 1 2 [expr {$pl - 0.6}] 43.6 [expr {$pl + 0.3}] 44.6

    # XRX, IREF at the bottom and REF at the top
    set name [dev bias_mirror XRX]
    set w [rppd_width $name]
    set l [rppd_length $name]
    set xx 61.8
    set yx [bias_rppd_top_at $name $xx 20.13 XRX]
    rppd_top $xx $yx $w $l 2
    rect metal2 [expr {$xx + 0.02}] $ref_y1 [expr {$xx + $w - 0.02}] [expr {$yx + $l + 0.43}]
    rppd_bottom $xx $yx $w 2

    # XQF follower, Nx=3: base IREF, emitter OB (1.57 mA), collector FCOL
    set xf 71.0
    set yf 14.0
    place [dev bias_mirror XQF] $xf $yf XQF
    lassign [npn_base $xf $yf 3 left 2] bx1 by1 bx2 by2
    rect metal2 [expr {$xx + 0.02}] $by1 $bx2 $by2
    rect metal2 [expr {$xx + 0.02}] $by1 [expr {$xx + $w - 0.02}] [expr {$yx - 0.13}]
    # IREF pin stub, 1 mA on 1.5 um Metal2 (3 mA)
    rect metal2 63.0 0.5 64.5 $by2
    netlabel 2 63.0 0.5 64.5 2.5 IREF

    # XMF, VCC to FCOL (1.57 mA), gate and drain on VCC
    set info [bias_vcc_nmos XMF 81.0 11.0]
    lassign [lindex $info 0] gx1 gy1 gx2 gy2
    lassign [lindex $info 1] ex1 ey1 ex2 ey2
    # 1.57 mA down a 2 um Metal5 riser (4 mA) to the rail
    rect metal5 $gx1 [expr {$gy2 + 0.1}] 88.0 [expr {$gy2 + 1.0}]
    rect metal5 86.0 0.5 88.0 [expr {$gy2 + 1.0}]

    # FCOL: collector strap, 1.2 um Metal3 (2.4 mA) down to the sources' bar
    npn_collector $xf $yf 3 3
    rect metal3 [expr {$xf - 0.925}] [expr {$yf + 1.02}] 80.5 [expr {$yf + 2.2}]
    rect metal3 79.3 $ey1 80.5 [expr {$yf + 2.2}]
    rect metal3 79.3 $ey1 $ex2 $ey2
    netlabel 3 79.3 12.0 80.5 12.5 FCOL

    # -----------------------------------------------------------------------
    # OB and ICOL from the row's collectors
    # -----------------------------------------------------------------------
    # OB collects 3 x 0.525 mA on 1.5 um Metal3, with XQF's 1.57 mA down a
    # 1.9 um Metal4 riser to the trunk line
    set ob_y1 20.5
    set ob_y2 22.0
    foreach q {XQO1 XQO2 XQO3} x {11.5 23 34.5} {
        rect metal3 [expr {$x - 0.6}] $ob_y1 [expr {$x + 0.6}] [expr {$cy($q) - 1.02}]
    }
    rect metal3 10.9 $ob_y1 72.0 $ob_y2
    npn_emitter $xf $yf 3 4
    rect metal4 70.1 5.5 72.0 $ob_y2
    stack 3 4 70.3 [expr {$ob_y1 + 0.1}] 71.8 [expr {$ob_y2 - 0.1}]
    lassign $fp(trunk_ob) tx1 ty1 tx2 ty2
    rect metal4 70.1 5.5 $tx2 7.0
    rect metal5 $tx1 5.2 $tx2 7.3
    stack 4 5 [expr {$tx1 + 0.3}] 5.7 [expr {$tx2 - 0.3}] 6.8
    netlabel 4 [expr {$tx1 - 2.0}] 5.5 [expr {$tx1 - 1.0}] 7.0 OB

    # ICOL from XQI down to XMI's sources
    set name [dev bias_mirror XMI]
    set xi -1.03
    set yi 12.0
    set info [bias_nmos $name $xi $yi XMI bottom]
    lassign [lindex $info 0] gx1 gy1 gx2 gy2
    lassign [lindex $info 1] ex1 ey1 ex2 ey2
    rect metal3 -0.9 $ey1 0.9 [expr {$cy(XQI) - 1.02}]
    netlabel 3 -0.9 19.0 0.9 19.5 ICOL

    # XMI gate from REF, drain (middle strip) down to IBUF
    rect metal1 $gx1 $gy1 2.6 $gy2
    stack 1 2 2.0 $gy1 2.6 $gy2
    rect metal2 2.0 $gy1 2.6 $ref_y2
    rect metal3 -0.3 0.5 0.3 [expr {$yi + 0.5}]
    netlabel 3 -0.3 0.5 0.3 2.5 IBUF

    # -----------------------------------------------------------------------
    # VCB replica (left of the row)
    # -----------------------------------------------------------------------
    # A third of one output: XRVCB is the back-termination at a third of its
    # width, fed by a pair branch (XQVP, XQPK, XQPS) and an offset branch
    # (XQVO, XQOK, XQOS) less the bleed copy XRVL. The copy sinks hang from
    # the strap like the mirror outputs, their cascodes below them and the
    # replica cascodes below those, just above the VCB line.
    set ys [expr {$feet - 0.13 - 0.5 - 4.34}]   ;# copy sinks, 0.5 um rppd
    set yk 21.0                                ;# cascodes
    set yv 12.85                               ;# replica cascodes
    set xo -63.0                               ;# offset branch, first emitter
    set xp -15.0                               ;# pair branch, first emitter

    # copy sinks, four Nx=2 units in the offset branch and five in the pair
    # branch, boxes abutting at 8.55 um, each under its own rppd from the
    # strap. Units of Nx=1 would match better, but eighteen of them take
    # 121 um of row against the 85 um between the offset branch's tie and
    # XMI's tie. The rppd sit 0.85 um apart to keep SalBlock spacing, so
    # each row of them is slightly wider than its devices.
    set pitch  8.55
    set rgap   0.85
    set yr     [expr {$feet - 0.63}]
    foreach {branch count left} {O 4 -90.0 P 5 -49.75} {
        set centre [expr {$left + $count * $pitch / 2.0}]
        set rw     [rppd_width [dev bias_mirror XR${branch}S1]]
        set rleft  [expr {$centre - ($count * $rw + ($count - 1) * $rgap) / 2.0}]
        for {set k 1} {$k <= $count} {incr k} {
            set q  XQ${branch}S$k
            set r  XR${branch}S$k
            set x  [expr {$left + 5.2 + ($k - 1) * $pitch}]
            set rx [expr {$rleft + ($k - 1) * ($rw + $rgap)}]
            place [dev bias_mirror $r] $rx $yr $r
            lassign [bias_npn_turned $q $x $ys 3 4] ex1 ex2
            lappend span(XQ${branch}S) $ex1 $ex2

            # emitter up to its rppd, 1 mA on 3.7 um of Metal2
            stack 1 2 $ex1 [expr {$yr - 0.43}] $ex2 [expr {$yr - 0.13}]
            rect metal2 $ex1 [expr {$ys + 0.5}] $ex2 [expr {$yr - 0.13}]
            netlabel 2 $ex1 [expr {$ys + 2.0}] [expr {$ex1 + 1.0}] [expr {$ys + 2.5}] E[string range $q 2 end]

            # foot onto the strap through a Metal1 plate
            rect metal1 [expr {$rx + 0.02}] $feet [expr {$rx + $rw - 0.02}] [expr {$feet + 2.3}]
            stack 1 4 [expr {$rx + 0.02}] $feet [expr {$rx + $rw - 0.02}] [expr {$feet + 2.3}]
        }
    }

    # collector bus of each branch, Metal3 1.64 um under the units' straps:
    # at most 3 mA where the pair units left of XQPK's drop join it (3.3 mA)
    foreach q {XQOS XQPS} {
        rect metal3 [lindex $span($q) 0] [expr {$ys - 2.66}] [lindex $span($q) end] [expr {$ys - 1.02}]
    }

    # cascodes: XQOK (base OB) and XQPK (base BPR), each collector strap of
    # a copy sink dropped on Metal3 onto its emitter bar
    set span(XQOK) [bias_npn_turned XQOK $xo $yk 3 2]
    set span(XQPK) [bias_npn_turned XQPK $xp $yk 3 4]
    set tabok [list [expr {$xo + 1.3}] [expr {$yk + 1.02}] [expr {$xo + 2.3}] [expr {$yk + 1.8}]]
    set tabpk [list [expr {$xp + 1.3}] [expr {$yk + 1.02}] [expr {$xp + 2.3}] [expr {$yk + 1.8}]]
    foreach cascode {XQOK XQPK} {
        lassign $span($cascode) kx1 kx2
        set x1 [expr {$kx1 + 0.3}]
        set x2 [expr {$kx2 - 0.3}]
        rect metal3 $x1 [expr {$yk - 0.6}] $x2 [expr {$ys - 1.02}]
        stack 2 3 $x1 [expr {$yk - 0.6}] $x2 [expr {$yk + 0.6}]
    }
    netlabel 3 -72.0 24.0 -71.0 25.0 EOK
    netlabel 3 -24.0 24.0 -23.0 25.0 EPK

    # replica cascodes: XQVO (base BVO through XRVB) and XQVP (diode), each
    # under its cascode, whose collector strap drops onto its emitter bar
    lassign [bias_npn_turned XQVO $xo $yv 4 4] vx1 vx2
    set span(XQVO) [list $vx1 $vx2]
    lassign [bias_npn_turned XQVP [expr {$xp + 1.0}] $yv 4 2] vx1 vx2
    set span(XQVP) [list $vx1 $vx2]
    foreach {cascode replica} {XQOK XQVO XQPK XQVP} {
        lassign $span($replica) vx1 vx2
        lassign $span($cascode) kx1 kx2
        set x1 [expr {max($vx1, $kx1) + 0.3}]
        set x2 [expr {min($vx2, $kx2) - 0.3}]
        rect metal3 $x1 [expr {$yv - 0.6}] $x2 [expr {$yk - 1.02}]
        stack 2 3 $x1 [expr {$yv - 0.6}] $x2 [expr {$yv + 0.6}]
    }
    netlabel 3 -66.0 16.0 -65.0 17.0 CPR
    netlabel 3 -20.0 16.0 -19.0 17.0 CPK

    # XQVP's base tab down to its collector on Metal2, the diode
    set bx1 [expr {$xp + 1.0 + 1.3}]
    set bx2 [expr {$xp + 1.0 + 2.3}]
    rect metal2 $bx1 [expr {$yv - 1.46}] $bx2 [expr {$yv + 1.8}]
    rect metal2 [lindex $span(XQVP) 1] [expr {$yv - 1.46}] $bx2 [expr {$yv - 1.02}]

    # VCB line along the bottom, 1.5 um Metal4 with each replica
    # collector dropped onto it. XQVP's 5 mA runs from XRVCB on Metal3 and
    # Metal4 together (6 mA), XQVO's 2.3 mA on Metal4 alone (3 mA).
    set vcb_y1 8.0
    set vcb_y2 9.5
    lassign $fp(trunk_vcb) tx1 ty1 tx2 ty2
    rect metal4 $tx1 $vcb_y1 [expr {$xp + 3.3}] $vcb_y2
    rect metal3 -48.0 $vcb_y1 [expr {$xp + 3.3}] $vcb_y2
    stack 3 4 -47.8 [expr {$vcb_y1 + 0.2}] [expr {$xp + 3.1}] [expr {$vcb_y2 - 0.2}]
    foreach q {XQVO XQVP} {
        lassign $span($q) vx1 vx2
        rect metal4 $vx1 $vcb_y1 $vx2 [expr {$yv - 1.02}]
    }
    rect metal5 $tx1 7.7 $tx2 9.8
    stack 4 5 [expr {$tx1 + 0.3}] 8.2 [expr {$tx2 - 0.3}] 9.3
    netlabel 4 [expr {$tx2 + 1.0}] $vcb_y1 [expr {$tx2 + 2.0}] $vcb_y2 VCB

    # XRVCB, VCB at the bottom onto the line and VCC at the top: 7.3 mA
    # on 10 um of rppd (0.73 mA/um), with a 6 um Metal5 riser from the
    # rail (12 mA) that keeps clear of BVI
    set xr -48.0
    set yr 8.6
    lassign [bias_rppd XRVCB $xr $yr 4] w l
    rect metal1 [expr {$xr + 0.02}] [expr {$yr + $l + 0.13}] [expr {$xr + $w - 0.02}] [expr {$yr + $l + 0.43}]
    stack 1 5 [expr {$xr + 0.02}] [expr {$yr + $l + 0.13}] [expr {$xr + 3.0}] [expr {$yr + $l + 0.43}]
    rect metal5 [expr {$xr - 3.0}] 0.5 [expr {$xr + 3.0}] [expr {$yr + $l + 0.43}]

    # XRVL, the bleed copy: VCC at the bottom from a Metal5 riser, CPR at
    # the top across to XQOK's collector strap on Metal2 (0.8 mA)
    set xl -80.0
    set yl 10.5
    lassign [bias_rppd_from_vcc XRVL $xl $yl] w l
    lassign $span(XQOK) kx1 kx2
    rect metal2 [expr {$xl + 0.02}] [expr {$yl + $l + 0.13}] [expr {$kx1 + 1.0}] [expr {$yl + $l + 0.73}]
    rect metal2 $kx1 [expr {$yl + $l + 0.13}] [expr {$kx1 + 1.0}] [expr {$yk - 1.02}]
    stack 1 2 $kx1 [expr {$yk - 1.46}] [expr {$kx1 + 1.0}] [expr {$yk - 1.02}]

    # XRVB above the strap along x: VCB at its right end, a Metal5 riser
    # down to the VCB line; BVO at its left end, a Metal5 riser down to a
    # Metal4 line into XQVO's base tab. 9 uA at slow_hot.
    set name [dev bias_mirror XRVB]
    set w [rppd_width $name]
    set l [rppd_length $name]
    set bx [expr {-91.5 + 0.43}]
    set by 42.4
    place $name $bx $by XRVB 90
    set left  [expr {$bx - 0.43}]
    set right [expr {$bx + $l + 0.13}]
    bias_run 1 5 $right [expr {$by - 1.0}] [expr {$right + 1.0}] [expr {$by + 0.2}]
    rect metal5 $right $vcb_y1 [expr {$right + 1.0}] [expr {$by + 0.2}]
    stack 4 5 $right [expr {$vcb_y1 + 0.2}] [expr {$right + 1.0}] [expr {$vcb_y2 - 0.2}]
    bias_run 1 5 [expr {$left - 0.7}] [expr {$by - 1.0}] [expr {$left + 0.3}] [expr {$by + 0.2}]
    rect metal5 [expr {$left - 0.7}] 13.6 [expr {$left + 0.3}] [expr {$by + 0.2}]
    set tab [list [expr {$xo + 1.3}] [expr {$yv + 1.02}] [expr {$xo + 2.3}] [expr {$yv + 1.8}]]
    rect metal4 [expr {$left - 0.7}] 13.6 [lindex $tab 2] 14.6
    stack 4 5 [expr {$left - 0.7}] 13.8 [expr {$left + 0.3}] 14.4
    netlabel 4 -88.0 13.6 -87.0 14.6 BVO

    # OB from its Metal3 line at the row to XQOK's base tab, 0.8 um Metal2
    # at y 23.1 above the cascodes' tabs
    rect metal2 10.9 $ob_y1 12.1 23.9
    stack 2 3 10.9 [expr {$ob_y1 + 0.1}] 12.1 [expr {$ob_y2 - 0.1}]
    lassign $tabok ox1 oy1 ox2 oy2
    rect metal2 $ox1 23.1 12.1 23.9
    rect metal2 $ox1 $oy1 $ox2 23.9

    # ---------------------------------------------------------------------
    # Input level for the pair copy (XRVI, XQVE, XQVD, XRVD)
    # ---------------------------------------------------------------------
    # The two diodes at the cascodes' height, left of XQPK; BPR runs on a
    # Metal4 line at y 18.2 from XRVD past XQVD's emitter to XQPK's tab.
    set xe -44.0
    set xd -35.0
    set ylo 18.2
    set yhi 18.9
    foreach q {XQVE XQVD} x [list $xe $xd] {
        lassign [bias_npn_turned $q $x $yk 2 2] dx1 dx2
        set span($q) [list $dx1 $dx2]
    }

    # XRVI: VCC at the bottom from a Metal5 riser, BVI at the top
    set xi2 -36.0
    set yi2 10.6
    lassign [bias_rppd_from_vcc XRVI $xi2 $yi2 [expr {$xi2 + 3.0}]] w l

    # BVI: XRVI's top over to XQVE's collector strap and base tab (diode)
    set top [expr {$yi2 + $l + 0.13}]
    rect metal2 [expr {$xe - 0.5}] $top [expr {$xi2 + $w - 0.02}] [expr {$top + 0.3}]
    rect metal2 [expr {$xe - 0.5}] $top [expr {$xe + 0.5}] [expr {$yk - 1.02}]
    rect metal2 [expr {$xe + 1.3}] [expr {$yk - 1.46}] [expr {$xe + 2.1}] [expr {$yk + 1.8}]
    rect metal2 [expr {$xe + 0.5}] [expr {$yk - 1.46}] [expr {$xe + 2.1}] [expr {$yk - 1.02}]
    netlabel 2 [expr {$xe - 0.5}] 15.0 [expr {$xe + 0.5}] 15.5 BVI

    # BVE: XQVE's emitter bar across on Metal3 to XQVD's collector strap
    # and base tab (diode)
    set e2 [expr {$yk + 0.6}]
    stack 2 3 [expr {$xe - 0.925}] [expr {$yk - 0.6}] [expr {$xe + 0.925}] $e2
    rect metal3 [expr {$xe - 0.925}] [expr {$yk - 0.6}] [expr {$xd - 1.0}] $e2
    rect metal3 [expr {$xd - 1.8}] [expr {$yk - 1.46}] [expr {$xd - 1.0}] $e2
    stack 1 3 [expr {$xd - 0.925}] [expr {$yk - 1.46}] [expr {$xd - 0.6}] [expr {$yk - 1.02}]
    rect metal3 [expr {$xd - 1.8}] [expr {$yk - 1.46}] [expr {$xd - 0.6}] [expr {$yk - 1.02}]
    rect metal3 [expr {$xd + 1.3}] [expr {$yk - 1.46}] [expr {$xd + 2.3}] [expr {$yk + 1.8}]
    stack 2 3 [expr {$xd + 1.3}] [expr {$yk + 1.02}] [expr {$xd + 2.3}] [expr {$yk + 1.8}]
    rect metal3 [expr {$xd + 0.6}] [expr {$yk - 1.46}] [expr {$xd + 2.3}] [expr {$yk - 1.02}]
    stack 1 3 [expr {$xd + 0.6}] [expr {$yk - 1.46}] [expr {$xd + 0.925}] [expr {$yk - 1.02}]
    netlabel 3 [expr {$xd - 1.8}] [expr {$yk - 0.5}] [expr {$xd - 1.0}] $yk BVE

    # BPR: XQVD's emitter down to the Metal4 line, on to XQPK's tab and to
    # XRVD's bottom
    stack 2 4 [expr {$xd - 0.3}] [expr {$yk - 0.6}] [expr {$xd + 0.925}] [expr {$yk + 0.6}]
    rect metal4 [expr {$xd - 0.3}] $ylo [expr {$xd + 0.925}] [expr {$yk + 0.6}]
    lassign $tabpk px1 py1 px2 py2
    set xdr -54.5
    set ydr 19.6
    lassign [bias_rppd XRVD $xdr $ydr 4] w l
    rect metal4 $xdr $ylo $px2 $yhi
    rect metal4 $xdr $ylo [expr {$xdr + $w}] [expr {$ydr - 0.13}]
    rect metal4 $px1 $ylo $px2 $py2
    netlabel 4 -30.0 $ylo -29.0 $yhi BPR

    # XRVD's foot up to the strap on Metal3 (0.5 mA)
    rppd_top $xdr $ydr $w $l 3
    rect metal3 [expr {$xdr + 0.02}] [expr {$ydr + $l + 0.13}] [expr {$xdr + $w - 0.02}] [expr {$feet + 1.0}]
    stack 2 3 [expr {$xdr + 0.02}] [expr {$feet + 0.1}] [expr {$xdr + $w - 0.02}] [expr {$feet + 0.9}]

    # VBN from the row's line down the gap between the branches to its
    # trunk, on Metal5 across the VCB line
    lassign $fp(trunk_vbn) tx1 ty1 tx2 ty2
    rect metal4 -57.2 9.9 -55.8 $vbn_y2
    rect metal5 -57.2 5.5 -55.8 10.6
    stack 4 5 -57.0 5.7 -56.0 6.8
    stack 4 5 -57.0 10.0 -56.0 10.4
    rect metal4 $tx1 5.5 -55.8 7.0
    rect metal5 $tx1 5.2 $tx2 7.3
    stack 4 5 [expr {$tx1 + 0.3}] 5.7 [expr {$tx2 - 0.3}] 6.8
    netlabel 4 [expr {$tx2 + 1.0}] 5.5 [expr {$tx2 + 2.0}] 7.0 VBN

    # -----------------------------------------------------------------------
    # MIMs at the ends of the band
    # -----------------------------------------------------------------------
    # XCV at the left end: VCB on the top plate, dropped below the MIM
    # onto the VCB line; VCC on the bottom plate
    set name [dev bias_mirror XCV]
    lassign $::devbox($name) bx1 by1 bx2 by2
    set vx0 [expr {-120.5 - $bx1}]
    set vy0 10.8
    place $name $vx0 $vy0 XCV
    rect metal6 -101.0 7.7 -97.0 [expr {$vy0 + 2.0}]
    rect via5 -100.7 8.0 -97.3 9.5
    rect metal5 -101.0 7.7 -97.0 9.8
    stack 4 5 -100.7 8.2 -97.3 9.3
    rect metal5 [expr {$vx0 + $bx1 + 2.0}] 0.5 [expr {$vx0 + $bx1 + 6.0}] [expr {$vy0 + 1.0}]

    # XCR at the right end: CZ on the top plate from XRZ's TopMetal1 line,
    # VSS on the bottom plate (Metal5) up to the VSS line
    set name [dev bias_mirror XCR]
    lassign $::devbox($name) bx1 by1 bx2 by2
    set cx [expr {89.8 - $bx1}]
    set cyr 10.8
    place $name $cx $cyr XCR
    set plate_top [expr {$cyr + $by2}]
    rect metal6 [expr {$xz - 0.6}] $cz_y1 [expr {$cx + 12.0}] $cz_y2
    rect metal6 [expr {$cx - 0.6}] [expr {$plate_top - 3.0}] [expr {$cx + 12.0}] $cz_y2

    # -----------------------------------------------------------------------
    # VCC rail and VSS line
    # -----------------------------------------------------------------------
    # VCC, the band's own 12 mA, on a 2.5 um Metal5 rail along the bottom
    # edge, which core.tcl doubles on TopMetal1 and TopMetal2
    rect metal5 -118.0 0.5 88.0 3.0
    netlabel 5 -20.0 0.5 -18.0 2.5 VCC

    # VSS line along the top edge for the taps, XCR's bottom plate and
    # XRPD's foot; it carries only XRPD's 35 uA
    rect metal2 -118.0 43.6 -5.0 44.6
    rect metal1 -1.0 43.6 118.0 44.6
    stack 1 2 -0.9 43.7 1.5 44.5
    rect metal2 -1.0 43.6 1.6 44.6
    set plate [expr {$cx + 20.0}]
    rect metal5 $plate [expr {$plate_top - 0.6}] [expr {$plate + 6.0}] 44.6
    bias_run 1 5 $plate 43.6 [expr {$plate + 6.0}] 44.6

    # substrate ties beside the MOS devices, the row and the replica
    foreach {cell x y name} {ptap1_w1_l10 -5.5 8.0 tap_xmi ptap1_w1_l20 62.3 24.0 tap_xmh
                             ptap1_w1_l20 86.6 12.0 tap_xmf} {
        place $cell $x $y $name
        set top [expr {$y + [lindex $::devbox($cell) 3] - 0.25}]
        rect metal1 [expr {$x + 0.08}] [expr {$top - 0.5}] [expr {$x + 0.92}] 44.6
        bias_run 1 2 [expr {$x + 0.08}] 43.7 [expr {$x + 0.92}] 44.5
    }

    # the replica's ties reach the strap on Metal2, clear of its rppd ends
    foreach {x y name} {-91.8 26.0 tap_ofs -52.3 25.6 tap_pair} {
        place ptap1_w1_l4 $x $y $name
        set top [expr {$y + [lindex $::devbox(ptap1_w1_l4) 3] - 0.25}]
        stack 1 2 [expr {$x + 0.08}] [expr {$top - 0.5}] [expr {$x + 0.92}] $top
        rect metal2 [expr {$x + 0.08}] [expr {$top - 0.5}] [expr {$x + 0.92}] [expr {$feet + 1.0}]
    }
}
