# ---------------------------------------------------------------------------
# offset_stage.tcl : offset pair, degeneration and offset tail
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Metal1 to metal `to` over a box, every level painted so the cuts land
proc offset_pad {to x1 y1 x2 y2} {
    for {set level 1} {$level <= $to} {incr level} {
        rect [metal $level] $x1 $y1 $x2 $y2
    }
    stack 1 $to $x1 $y1 $x2 $y2
}

# Dummy npn13G2 tied to VSS through a ptap1 strip beside it. The collector
# and base strips are run out on Metal1 and the emitter bar on Metal2 to the
# strip on the side `side` (left or right). Returns the strip's Metal1 box.
proc offset_dummy {cell x y nx name side} {
    place $cell $x $y $name
    set span  [npn_span $nx]
    set left  [expr {$x - 0.925}]
    set right [expr {$x + $span + 0.925}]
    if {$side eq "left"} {
        set tap [expr {$x - 3.35 - 1.6}]
        set near $left
    } else {
        set tap [expr {$x + $span + 3.35 + 0.6}]
        set near $right
    }
    set ty [expr {$y - 6.0}]
    place ptap1_w1_l10 $tap $ty ${name}_tap
    set tx1 [expr {$tap + 0.08}]
    set tx2 [expr {$tap + 0.92}]
    npn_base $x $y $nx $side 1
    if {$side eq "left"} {
        set ex1 $tx1 ; set ex2 $near
    } else {
        set ex1 $near ; set ex2 $tx2
    }
    rect metal1 $ex1 [expr {$y + 1.02}] $ex2 [expr {$y + 1.46}]
    if {$side eq "left"} {
        rect metal1 $tx1 [expr {$y - 1.8}] [expr {$x - 2.3}] [expr {$y - 1.02}]
    } else {
        rect metal1 [expr {$x + $span + 2.3}] [expr {$y - 1.8}] $tx2 [expr {$y - 1.02}]
    }
    rect metal2 $ex1 [expr {$y - 0.785}] $ex2 [expr {$y + 0.77}]
    stack 1 2 $tx1 [expr {$y - 0.7}] $tx2 [expr {$y + 0.69}]
    return [list $tx1 [expr {$ty + 0.22}] $tx2 [expr {$ty + 9.78}]]
}

# ---------------------------------------------------------------------------
# Offset stage
# ---------------------------------------------------------------------------

proc draw_offset_stage {} {
    global fp

    # -----------------------------------------------------------------------
    # Offset pair row, band fp(offset)
    # -----------------------------------------------------------------------
    # 22 Nx=2 boxes abut at 8.55 um, P and N sides in A B B A order about
    # the axis, a dummy at each end. Each degeneration rppd sits under its
    # device with the top contact fixed, so a new length moves only its foot.
    set pitch  8.55
    set yo     122.5                         ;# npn origin, collector strip 123.52..123.96
    set rname  [dev offset_stage XRDA1]
    set rw     [rppd_width $rname]
    set rl     [rppd_length $rname]
    set yr     [expr {116.5 - $rl}]          ;# rppd origin, top strip 116.63..116.93
    set first  [expr {-($pitch * 21) / 2.0}] ;# centre of the left dummy
    set ot_top [expr {$yr - 0.13}]
    set ot_bot 110.5
    lassign $fp(bus_cn) cnx1 cny1 cnx2 cny2
    lassign $fp(bus_cp) cpx1 cpy1 cpx2 cpy2

    # OA above OB, both 0.4 um Metal4 under the row, equal length and 2 um
    # apart to keep their mutual capacitance small
    set oa_y1 120.0 ; set oa_y2 120.4
    set ob_y1 117.6 ; set ob_y2 118.0

    set pattern {A B B A}
    set count(A) 0
    set count(B) 0
    set a_right -1e9
    set b_left   1e9
    for {set slot 0} {$slot < 20} {incr slot} {
        set side [lindex $pattern [expr {$slot % 4}]]
        set index [incr count($side)]
        set xc [expr {$first + $pitch * ($slot + 1)}]
        set x  [expr {$xc - 0.925}]
        place [dev offset_stage XQO$side$index] $x $yo XQO$side$index
        set xr [expr {$xc - $rw / 2.0}]
        place $rname $xr $yr XRD$side$index

        # emitter bar down to the rppd top, 1.2 mA at idle and 2.4 mA at
        # full steering on 3.7 um of Metal2 (7.4 mA)
        rppd_top $xr $yr $rw $rl 2
        rect metal2 [expr {$xc - 1.85}] [expr {$yr + $rl + 0.13}] [expr {$xc + 1.85}] [expr {$yo - 0.5}]
        netlabel 2 [expr {$xc - 1.0}] 118.5 [expr {$xc + 1.0}] 119.0 OE$side$index

        # rppd foot onto the OT strap
        rppd_bottom $xr $yr $rw 3

        # base tab on the left, Metal2 stub down to its line
        lassign [npn_base $x $yo 2 left 2] bx1 by1 bx2 by2
        if {$side eq "A"} {
            set ly1 $oa_y1 ; set ly2 $oa_y2
            set a_right [expr {max($a_right, $bx2)}]
        } else {
            set ly1 $ob_y1 ; set ly2 $ob_y2
            set b_left [expr {min($b_left, $bx1)}]
        }
        rect metal2 $bx1 $ly1 $bx2 $by2
        stack 2 4 $bx1 $ly1 $bx2 $ly2

        # collector riser, up to 2.4 mA on 1.5 um of Metal3 (3 mA), landing
        # with 6 TopVia1 cuts (8.4 mA). CP risers pass under bus_cn on Metal3.
        npn_collector $x $yo 2 3
        if {$side eq "A"} {
            set bus1 $cpy1 ; set bus2 $cpy2
        } else {
            set bus1 $cny1 ; set bus2 $cny2
        }
        set rx1 [expr {$xc - 1.0}]
        set rx2 [expr {$xc + 1.0}]
        set py1 [expr {$bus1 + 0.2}]
        set py2 [expr {$bus2 - 0.2}]
        rect metal3 [expr {$xc - 0.75}] [expr {$yo + 1.02}] [expr {$xc + 0.75}] $py2
        foreach layer {metal3 metal4 metal5 metal6} { rect $layer $rx1 $py1 $rx2 $py2 }
        stack 3 6 $rx1 $py1 $rx2 $py2
    }

    # dummies, C B E on VSS through the end taps
    set xl [expr {$first - 0.925}]
    set xr [expr {-$first - 0.925}]
    set tapl [offset_dummy [dev offset_stage XQOA1] $xl $yo 2 XQODL left]
    set tapr [offset_dummy [dev offset_stage XQOA1] $xr $yo 2 XQODR right]

    # OA from the left edge, OB from the trunk, both 219 um of Metal4
    set line [expr {$a_right - $fp(left)}]
    rect metal4 $fp(left) $oa_y1 $a_right $oa_y2
    lassign $fp(trunk_ob) tx1 ty1 tx2 ty2
    set ob_end [expr {min($b_left, $tx2 - $line)}]
    rect metal4 $ob_end $ob_y1 $tx2 $ob_y2
    rect metal4 $tx1 [expr {$ob_y1 - 0.3}] $tx2 [expr {$ob_y2 + 0.3}]
    rect metal5 $tx1 [expr {$ob_y1 - 0.3}] $tx2 [expr {$ob_y2 + 0.3}]
    stack 4 5 [expr {$tx1 + 0.3}] [expr {$ob_y1 - 0.2}] [expr {$tx2 - 0.3}] [expr {$ob_y2 + 0.2}]
    netlabel 4 $fp(left) $oa_y1 [expr {$fp(left) + 1.0}] $oa_y2 OA
    netlabel 4 $tx1 $ob_y1 $tx2 $ob_y2 OB

    # OT strap along the row, Metal2 and Metal3 5.37 um each (21 mA against
    # 12 mA at each end), down to row T2 at both ends outside the bands. At
    # idle the strap lifts the end devices' feet 4.1 mV and the middle ones'
    # 7.9 mV; the profile is even about the axis, so the A and B sets' means
    # differ by only 0.08 mV.
    set edge1 122.0
    set edge2 124.5
    rect metal2 -$edge2 $ot_bot $edge2 $ot_top
    rect metal3 -$edge2 $ot_bot $edge2 $ot_top
    stack 2 3 [expr {-$edge1 + 2.0}] [expr {$ot_bot + 0.2}] [expr {$edge1 - 2.0}] [expr {$ot_top - 0.2}]
    netlabel 3 -2.0 $ot_bot 2.0 [expr {$ot_bot + 2.0}] OT

    # labels on the landings of the innermost devices
    set xa [expr {$first + $pitch * 12}]
    set xb [expr {$first + $pitch * 10}]
    netlabel 6 [expr {$xa - 1.0}] [expr {$cpy1 + 0.2}] [expr {$xa + 1.0}] [expr {$cpy2 - 0.2}] CP
    netlabel 6 [expr {$xb - 1.0}] [expr {$cny1 + 0.2}] [expr {$xb + 1.0}] [expr {$cny2 - 0.2}] CN

    # substrate ties along the bottom of the band
    set yt 103.0
    for {set x -100.0} {$x < 100.0} {set x [expr {$x + 20.5}]} {
        place ptap1_w1_l20 $x [expr {$yt + 1.0}] tap_offset_[expr {int($x)}] 90
    }
    rect metal1 -100.0 [expr {$yt + 0.08}] 103.0 [expr {$yt + 0.92}]
    rect metal1 [lindex $tapl 0] $yt [lindex $tapl 2] [lindex $tapl 3]
    rect metal1 [lindex $tapr 0] $yt [lindex $tapr 2] [lindex $tapr 3]
    rect metal1 [lindex $tapl 0] $yt -100.0 [expr {$yt + 0.92}]
    rect metal1 103.0 $yt [lindex $tapr 2] [expr {$yt + 0.92}]

    # -----------------------------------------------------------------------
    # Offset tail row T2, band fp(offset_tail)
    # -----------------------------------------------------------------------
    # Twelve Nx=4 tails at 2 mA (0.5 mA per Nx, the mirror's density), six
    # each side of the reference slot at 17 um, so the 16 um emitter rppd
    # fits under each; dummies at both ends, which reach 2.6 um past the
    # band into the margin beside the trunks.
    set nx     [npn_nx [dev offset_stage XQOT1]]
    set units  [expr {[llength [array names ::devof offset_stage.XQOT*]] / 2}]
    set half   [expr {($nx - 1) * 1.85 / 2.0}]
    set tail   17.0
    set inner  14.5
    set yq     $fp(row_y_t2)                 ;# npn origin, collector 67.02..67.46
    set ename  [dev offset_stage XROT1]
    set ew     [rppd_width $ename]
    set el     [rppd_length $ename]
    set ye     [expr {58.5 - $el}]           ;# rppd origin, top strip 58.63..58.93
    set foot1  50.9
    set foot2  [expr {min(57.2, $ye - 0.75)}]
    set vbn_y1 62.3 ; set vbn_y2 64.98        ;# VBN, Metal4
    set ot2_y1 67.02 ; set ot2_y2 71.5       ;# OT, Metal2 and Metal3

    set centres {}
    for {set k [expr {$units - 1}]} {$k >= 0} {incr k -1} { lappend centres [expr {-$inner - $tail * $k}] }
    for {set k 0} {$k < $units} {incr k} { lappend centres [expr {$inner + $tail * $k}] }
    set index 0
    set vbn_right -1e9
    foreach xc $centres {
        incr index
        set x  [expr {$xc - $half}]
        place [dev offset_stage XQOT$index] $x $yq XQOT$index
        set xr [expr {$xc - $ew / 2.0}]
        place [dev offset_stage XROT$index] $xr $ye XROT$index

        # emitter to rppd, 2 mA on 7.4 um of Metal2
        rppd_top $xr $ye $ew $el 2
        rect metal2 [expr {$xc - 3.7}] [expr {$ye + $el + 0.13}] [expr {$xc + 3.7}] [expr {$yq - 0.5}]
        netlabel 2 [expr {$xc - 1.0}] 60.5 [expr {$xc + 1.0}] 61.0 OTE$index

        # collector onto the OT strap
        npn_collector $x $yq $nx 3

        # base tab up to the VBN line
        lassign [npn_base $x $yq $nx left 4] bx1 by1 bx2 by2
        set vbn_right [expr {max($vbn_right, $bx2)}]

        # foot: Metal1 plate over a ptap strip, stacked to TopMetal1 over
        # 15 by 6.3 um (0.105 ohm, 0.21 mV at 2 mA)
        set fx1 [expr {$xr + 0.02}]
        set fx2 [expr {$xr + $ew - 0.02}]
        place ptap1_w1_l10 [expr {$xc - 5.0}] 51.6 XROT${index}_tap 90
        rect metal1 $fx1 50.7 $fx2 [expr {$ye - 0.13}]
        rppd_bottom $xr $ye $ew 2
        rect metal2 $fx1 $foot1 $fx2 [expr {$ye - 0.13}]
        offset_pad 7 [expr {$xc - 7.5}] $foot1 [expr {$xc + 7.5}] $foot2
    }

    # dummies, each on its own tap and a stack to the strap
    set first_t [expr {[lindex $centres 0] - $tail}]
    foreach {xc side name} [list $first_t left XQOTDL [expr {-$first_t}] right XQOTDR] {
        set x [expr {$xc - $half}]
        lassign [offset_dummy [dev offset_stage XQOT1] $x $yq $nx $name $side] tx1 ty1 tx2 ty2
        rect metal1 $tx1 $foot1 $tx2 $ty2
        if {$side eq "left"} {
            set px1 $tx1 ; set px2 [expr {$xc + 4.0}]
        } else {
            set px1 [expr {$xc - 4.0}] ; set px2 $tx2
        }
        place ptap1_w1_l10 [expr {$xc - 5.0}] 51.6 ${name}_foot 90
        rect metal1 $px1 50.7 $px2 $foot2
        offset_pad 7 [expr {$px1 + 0.5}] $foot1 [expr {$px2 - 0.5}] $foot2
    }

    # VBN line, 2.68 um Metal4 from trunk_vbn; 0.32 mV at the far tail for
    # a beta of 300
    lassign $fp(trunk_vbn) tx1 ty1 tx2 ty2
    rect metal4 $tx1 $vbn_y1 $vbn_right $vbn_y2
    rect metal5 $tx1 $vbn_y1 $tx2 $vbn_y2
    stack 4 5 [expr {$tx1 + 0.3}] [expr {$vbn_y1 + 0.2}] [expr {$tx2 - 0.3}] [expr {$vbn_y2 - 0.2}]
    netlabel 4 [expr {$tx2 + 1.0}] $vbn_y1 [expr {$tx2 + 2.0}] $vbn_y2 VBN

    # OT strap, Metal2 and Metal3 4.48 um each per half (17.9 mA against
    # 12 mA), left and right of the slot
    set in [expr {$inner - 3.7}]
    foreach {x1 x2} [list -$edge2 -$in $in $edge2] {
        rect metal2 $x1 $ot2_y1 $x2 $ot2_y2
        rect metal3 $x1 $ot2_y1 $x2 $ot2_y2
    }

    # OT risers at both ends, 2.5 um TopMetal1 (37 mA against 12 mA, 0.35
    # ohm), with 15 or more TopVia1 cuts (21 mA) at each end. The TopMetal1
    # pad grows 0.4 um round each stack for the TopVia1 enclosure.
    foreach sign {-1 1} {
        set x1 [expr {$sign * $edge1}]
        set x2 [expr {$sign * $edge2}]
        rect metal6 $x1 $ot2_y1 $x2 $ot_top
        foreach layer {metal4 metal5} {
            rect $layer $x1 $ot2_y1 $x2 $ot2_y2
            rect $layer $x1 $ot_bot $x2 $ot_top
        }
        foreach {y1 y2} [list $ot2_y1 $ot2_y2 $ot_bot $ot_top] {
            stack 2 5 $x1 $y1 $x2 $y2
            rect metal6 [expr {$x1 - $sign * 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + $sign * 0.4}] [expr {$y2 + 0.4}]
            rect via5 $x1 $y1 $x2 $y2
        }
    }

    # VSS strap over row T2, TopMetal1 and TopMetal2 21 um wide, joined by
    # TopVia2 over its whole area so the feet see both layers in parallel.
    # 12 mA each side; the far foot sits 0.18 mV above the spine's edge.
    rect metal6 -118 50.5 118 71.5
    rect metal7 {*}$fp(vss_tm2_t2)
    rect via6 -117.4 51.1 117.4 70.9
    netlabel 7 -2 50.5 2 52.5 VSS
}
