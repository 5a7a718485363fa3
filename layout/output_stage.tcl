# ---------------------------------------------------------------------------
# output_stage.tcl : split tails, pair, cascodes and back-terminations
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Via stack from metal level `from` to `to`: the metals cover the box and
# the cuts stay 0.06 um inside it, clear of the endcap rules (M3.c1, V2.c1)
proc output_stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        rect [metal $level] $x1 $y1 $x2 $y2
    }
    stack $from $to [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# Interleave order of a row T1 half, outer end first: P N N P P N N P P N.
# The other half mirrors it, so the whole row reads P N N P ... N P.
proc output_side {j} { lindex {P N N P P N N P P N} [expr {$j - 1}] }

# Slots of a row from the left end to the right end, as {half j} pairs
proc output_order {} {
    set order {}
    for {set j 1} {$j <= 10} {incr j} { lappend order [list -1 $j] }
    for {set j 10} {$j >= 1} {incr j -1} { lappend order [list 1 $j] }
    return $order
}

# Origin x of slot j (0 is the dummy, 10 the slot next to the axis) in a
# half row of abutting npn13G2 boxes of width pitch. half is -1 (left) or 1
# (right), outer the row's end.
proc output_slot_x {half j pitch outer} {
    set box [expr {abs($outer) - $pitch * ($j + 1)}]
    if {$half < 0} {
        return [expr {-$box - $pitch + 3.35}]
    }
    return [expr {$box + 3.35}]
}

# ptap1 strip laid along x (rotated), Metal1 at y - 0.92 .. y - 0.08
proc output_tap {cell x y name} {
    place $cell $x $y $name 90
}

# ---------------------------------------------------------------------------
# Budgets
# ---------------------------------------------------------------------------
# Figures of this layout. Capacitances are from `signoff extract` of the
# core. Resistances and drops are computed from the drawn geometry with
# the process specification's sheet resistances (Metal5 0.088, TopMetal1
# 0.018, TopMetal2 0.011 ohm/sq) and the kit's typical via resistances
# (Via1 to Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm a cut), with the
# pair emitters' current shared equally.
#
#   output wiring, OUTP and OUTN   51.4 fF each, limit 25 fF (not met; see
#                                  below), 4.0 fF of it to the rppd body
#   BP and BN                      34.3 fF and 34.5 fF, limit 30 fF (not
#                                  met; see below)
#   CP and CN                      223 fF and 221 fF, 4.9 fF of each from
#                                  the bleed, no limit
#   EP and EN                      340 fF and 326 fF, 128 fF of it EP to EN
#   pair emitters to R_EE          EP 0.166 ohm, EN 0.184 ohm, limit 0.2 ohm
#                                  a side
#     device stacks                EP 0.065, EN 0.066 ohm
#     straps and bridges           EP 0.060, EN 0.047 ohm
#     R_EE ends                    EP 0.041, EN 0.071 ohm
#   R_EE                           33.4 um wide, 6.0 ohm, 6.35 ohm with
#                                  the wiring (solved at 36.6 um)
#   BP and BN route length         within 5 % on every layer, limit 10 %
#   EP and EN route length         Metal1 to Metal4 within 5 %, Metal5 EN
#                                  17 % longer, TopMetal1 EP 19 % and
#                                  TopMetal2 EP 31 % longer, limit 10 %
#                                  (not met; see below)
#   tail feet on the VSS strap     0.22 mV apart at 20 x 1.5 mA, limit 0.3 mV
#
# Each cascode's collector strap (PCell strip, widened Metal1, stack to
# TopMetal1) measures about 10 fF by itself, 3 fF of it the PCell's own
# collector to emitter metal, so three of them fill the output budget
# before any routing.
#
# BP and BN each carry 7 to 8 fF of their own devices' base to emitter
# metal, which grew with the pair's emitter count (40 a side against 20),
# and about 7 fF to the N emitters' Metal5 where it crosses the base lines.
#
# The emitter resistance is the series resistance that dissipates the same
# power at 1 A differential, solved on a 0.2 um grid of each net's drawn
# metal and counted cuts, from the emitter bars (the PCell's own Via1 is
# left to the device) to R_EE's contact strip, which takes the current
# evenly along its width. Each Nx=10 stack is about 0.26 ohm by itself.
# The EN end of R_EE costs more than the EP end because its stack reaches
# only 4.6 um below the strip before the upper base line. The wiring adds
# 0.02 ohm to the 0.33 ohm that the schematic leaves for it (about 0.02 dB
# of gain). R_EE was narrowed to 33.4 um after this solve (not redone).
#
# Route length is half the perimeter of each net's merged metal, layer by
# layer. EP crosses the EN plate on TopMetal2 at the axis and EN reaches
# over the base lines on Metal5, so the two cannot share those layers in
# one row. Their capacitances are within 5 %.
#
# Every wire of the back-termination, cascode and output path is sized
# for 35 mA DC per side at 85 C (44 mA at the crest), with the widths and
# cut counts stated where it is drawn.

# ---------------------------------------------------------------------------
# Output stage
# ---------------------------------------------------------------------------

proc draw_output_stage {} {
    output_tail_row
    output_emitter_runs
    output_pair_row
    output_buses
    output_cascodes
    output_bleeds
    output_terminations
}

# ---------------------------------------------------------------------------
# Row T1: split tails with their emitter rppd
# ---------------------------------------------------------------------------
# 22 Nx=3 boxes abut at 10.4 um, 11 on each side of fp(ref_slot_t1). The
# emitter rppd (12 um wide, wider than the pitch) sit in two staggered
# sub-rows under the devices, odd slots in the upper one.

proc output_tail_row {} {
    global fp
    set pitch  10.4
    set nx     3
    set span   [npn_span $nx]
    set yd     $fp(row_y_t1)             ;# npn origin, collector strip 89.52..89.96
    set rname  [dev output_stage XRTP1]
    set rw     [rppd_width $rname]
    set rl     [rppd_length $rname]
    set yra    81.9                      ;# upper sub-row rppd origin
    set yrb    78.7                      ;# lower sub-row rppd origin
    set outer  119.4

    # VBN under the devices, 0.6 um Metal4, base current only
    set vbn_y1 84.0 ; set vbn_y2 84.6

    # EP and EN collector straps, Metal3 and Metal4 2.5 um each: 7.5 mA
    # per half on 10 mA. The left half takes EP on the near strap, the right
    # half EN, so the two halves are mirror images.
    set near_y1 92.2 ; set near_y2 94.7
    set far_y1  95.2 ; set far_y2  97.7

    set count(P) 0 ; set count(N) 0
    set order [output_order]

    set vbn_right -1e9
    foreach item $order {
        lassign $item half j
        set side [output_side $j]
        set index [incr count($side)]
        set name XQT$side$index
        set x  [output_slot_x $half $j $pitch $outer]
        set xc [expr {$x + 1.85}]
        place [dev output_stage $name] $x $yd $name

        # emitter rppd, staggered; shifted 1.2 um away from the axis so the
        # innermost one clears the reference slot
        if {$half < 0} {
            set xr [expr {$xc - $rw / 2.0 - 1.2}]
        } else {
            set xr [expr {$xc - $rw / 2.0 + 1.2}]
        }
        set yr [expr {($j % 2) ? $yra : $yrb}]
        place $rname $xr $yr XRT$side$index

        # emitter bar down to the rppd top, 1.5 mA on 4 um of Metal2
        rppd_top $xr $yr $rw $rl 2
        netlabel 2 [expr {$xc - 2.0}] [expr {$yr + $rl + 0.13}] [expr {$xc + 2.0}] [expr {$yd - 0.5}] TE[string range $side 0 0]$index

        # rppd foot, 1.5 mA: Metal2 to Metal5 below the strip, 13 TopVia1
        # cuts to the strap
        rppd_bottom $xr $yr $rw 2
        set fy1 [expr {$yr - 1.6}]
        set fy2 [expr {$yr - 0.13}]
        output_stack 2 5 [expr {$xr + 0.02}] $fy1 [expr {$xr + $rw - 0.02}] $fy2
        rect via5 [expr {$xr + 0.4}] [expr {$fy1 + 0.1}] [expr {$xr + $rw - 0.4}] [expr {$fy2 - 0.1}]

        # base tab on the left, Metal4 down to VBN
        lassign [npn_base $x $yd $nx left 4] bx1 by1 bx2 by2
        rect metal4 $bx1 $vbn_y1 $bx2 $by2
        set vbn_right [expr {max($vbn_right, $bx2)}]

        # collector riser, 1.5 mA on 2 um of Metal2
        npn_collector $x $yd $nx 2
        if {($side eq "P") == ($half < 0)} {
            set sy1 $near_y1 ; set sy2 $near_y2
        } else {
            set sy1 $far_y1 ; set sy2 $far_y2
        }
        rect metal2 [expr {$xc - 1.0}] [expr {$yd + 1.02}] [expr {$xc + 1.0}] $sy2
        output_stack 2 4 [expr {$xc - 1.0}] [expr {$sy1 + 0.2}] [expr {$xc + 1.0}] [expr {$sy2 - 0.2}]
    }

    # collector straps, outermost riser to the runs beside the slot
    set xend [expr {[output_slot_x -1 1 $pitch $outer] + 1.85 - 1.0}]
    foreach half {-1 1} {
        foreach {y1 y2} [list $near_y1 $near_y2 $far_y1 $far_y2] {
            set a [expr {$half * -$xend}]
            set b [expr {$half * 5.6}]
            rect metal3 $a $y1 $b $y2
            rect metal4 $a $y1 $b $y2
        }
    }

    # dummies: C, B and E joined on Metal2 and taken up to the VSS strap
    foreach half {-1 1} {
        set x [output_slot_x $half 0 $pitch $outer]
        set name [expr {$half < 0 ? "XQTDL" : "XQTDR"}]
        place [dev output_stage XQTP1] $x $yd $name
        npn_collector $x $yd $nx 2
        npn_base $x $yd $nx [expr {$half < 0 ? "left" : "right"}] 2
        rect metal2 [expr {$x - 2.3}] [expr {$yd - 1.8}] [expr {$x + $span + 2.3}] [expr {$yd + 1.46}]
        output_stack 2 6 [expr {$x - 0.925}] [expr {$yd - 0.785}] [expr {$x + $span + 0.925}] [expr {$yd + 0.77}]
    }

    # VBN line along the row to the trunk, via4 inside the trunk
    lassign $fp(trunk_vbn) tx1 ty1 tx2 ty2
    rect metal4 $tx1 $vbn_y1 $vbn_right $vbn_y2
    rect metal4 $tx1 [expr {$vbn_y1 - 0.3}] $tx2 [expr {$vbn_y2 + 0.3}]
    rect via4 [expr {$tx1 + 0.4}] [expr {$vbn_y1 - 0.2}] [expr {$tx2 - 0.4}] [expr {$vbn_y2 + 0.2}]
    netlabel 4 $tx1 $vbn_y1 $tx2 $vbn_y2 VBN

    # substrate taps along the bottom, joined to the lower rppd feet
    foreach half {-1 1} {
        for {set k 0} {$k < 5} {incr k} {
            set x [expr {-119.0 + 20.5 * $k}]
            if {$half > 0} { set x [expr {-$x - 20.0}] }
            output_tap ptap1_w1_l20 $x 77.05 XTT[expr {$half < 0 ? "L" : "R"}]$k
        }
        set x [expr {$half < 0 ? -16.0 : 6.0}]
        output_tap ptap1_w1_l10 $x 77.05 XTT[expr {$half < 0 ? "L" : "R"}]5
    }
    for {set j 2} {$j <= 10} {incr j 2} {
        foreach half {-1 1} {
            set xc [expr {[output_slot_x $half $j $pitch $outer] + 1.85}]
            rect metal1 [expr {$xc - 1.0}] 76.3 [expr {$xc + 1.0}] [expr {$yrb - 0.3}]
        }
    }

    # VSS strap over the row, through the reference slot and over the
    # spine: 30 mA on 22 um of TopMetal1 and 21.5 um of TopMetal2 (330 and
    # 344 mA); the TopMetal2 box is the floorplan's, 5 um above row T2's.
    rect metal6 -119.6 76.0 119.6 98.0
    rect metal7 {*}$fp(vss_tm2_t1)
    rect via6 -119.1 90.0 119.1 97.5
    netlabel 7 -2.0 90.0 2.0 97.0 VSS
}

# ---------------------------------------------------------------------------
# EP and EN from row T1 to the pair band
# ---------------------------------------------------------------------------
# Four Metal5 runs of 5.9 um (7.5 mA each on 11.8 mA), two per half, in
# columns that clear the offset stage's bus risers. EP_L and EN_R mirror
# each other up to the buses, as do EN_L and EP_R (DC drop about 5 mV at
# 7.5 mA). Above the buses EN_L, EN_R and EP_R step in on Metal4, EN into
# the MIM's bottom plate and EP_R under the MIM to its landing beside it.
# EP_L stays on Metal5 beside the MIM up to its own landing, which keeps
# EP's Metal4 within 5 % of EN's.

proc output_emitter_runs {} {
    set outer_x1 14.15 ; set outer_x2 20.05
    set inner_x1 5.6   ; set inner_x2 11.5
    set near_y1 92.2 ; set far_y1 95.2
    set top 141.8

    foreach half {-1 1} {
        # outer run starts on the near strap of its half, inner on the far
        set ox1 [expr {$half * $outer_x1}] ; set ox2 [expr {$half * $outer_x2}]
        set ix1 [expr {$half * $inner_x1}] ; set ix2 [expr {$half * $inner_x2}]
        output_stack 3 5 $ox1 [expr {$near_y1 + 0.2}] $ox2 [expr {$near_y1 + 2.3}]
        output_stack 3 5 $ix1 [expr {$far_y1 + 0.2}] $ix2 [expr {$far_y1 + 2.3}]
        rect metal5 $ix1 $far_y1 $ix2 139.5

        # step in above the buses, Metal4 and Metal5 of 2 um (8 mA)
        set a1 [expr {$half * 1.3}]
        set b1 [expr {$half * 7.5}]
        output_stack 4 5 $ix2 137.5 $a1 139.5
        if {$half > 0} {
            rect metal5 $ox1 $near_y1 $ox2 $top
            output_stack 4 5 $ox2 139.8 $b1 $top
        }
    }

    # EP_L goes on up beside the MIM to its landing, narrowed to 5.5 um
    # past the inner P device's collector stack
    rect metal5 -$outer_x1 $near_y1 -$outer_x2 158.0
    rect metal5 -$outer_x1 158.0 -19.65 168.8
    netlabel 5 -20.05 110.0 -14.15 112.0 EP
    netlabel 5 14.15 110.0 20.05 112.0 EN
}

# ---------------------------------------------------------------------------
# Pair band: pair row, EP and EN straps, R_EE and its MIM
# ---------------------------------------------------------------------------
# Four Nx=10 per side, two P and two N in each half row, abut at 23.35 um
# from the 35 um gap on the axis, with an Nx=1 dummy at each outer end
# (the row ends at x = +/-117.6, clear of the VCB trunk). The devices are
# flipped (collector strip down) so each collector drops straight onto its
# bus on TopMetal2. The P emitters stack up into the EP strap over the
# row, the N emitters reach the EN strap above it on Metal5. R_EE lies
# across the axis above the EN plate, the MIM in the gap, its top plate on
# EP and its bottom plate on EN. The bottom plate (about 6 fF to the
# substrate by its area) sits on EN alone.
#
# R_EE (y 178.8 to 179.3), the EN strap (up to 182) and R_EE's EP pad (up
# to 187.5, |x| < 18.3) reach past the top of fp(pair). The pad fills the
# empty middle of the cascode band, where only VCB passes at 189.3.

# Pair devices of one half row, outer end first. The other half mirrors
# it, so the row reads P N N P, the gap, P N N P.
set ::pair_order {P N N P}

# Origin x of an npn13G2 whose box, pitch wide, starts `inner` um from the
# axis on side half (-1 left, 1 right)
proc pair_box_x {half inner pitch} {
    if {$half < 0} {
        return [expr {-$inner - $pitch + 3.35}]
    }
    return [expr {$inner + 3.35}]
}

proc output_pair_row {} {
    global fp
    set nx     10
    set span   [npn_span $nx]
    set pitch  23.35
    set gap    17.5                      ;# half the gap on the axis
    set yp     168.0                     ;# npn origin, flipped
    set slots  [llength $::pair_order]

    # Emitter straps, 15 mA DC each, sized for resistance. EP is 2.43 um of
    # TopMetal1 under 6 um of TopMetal2 over the row. EN is a TopMetal1
    # plate under R_EE (6.95 um) and 8.5 um of TopMetal1 with 6 um of
    # TopMetal2 over the row. EN's TopMetal2 keeps 5.6 um from EP's (TM2.bR).
    set ep_y1  166.72 ; set ep_y2  169.15
    set ep2_y1 164.4  ; set ep2_y2 170.4
    set en_y1  170.8  ; set en_y2  177.75
    set eo_y1  173.5  ; set eo_y2  182.0
    set eo2_y1 176.0
    set plate  23.9                      ;# half width of the EN plate
    set outer_start 20.0                 ;# EN outer strap, 1.72 um from R_EE's EP pad

    # Base lines, 0.24 um Metal3 on two levels 2.3 um apart. They cross on
    # the axis, BP low on the left and high on the right and BN the other
    # way round, so every P riser has an N riser of the same length.
    set low_y1  170.4  ; set low_y2  170.64
    set high_y1 172.94 ; set high_y2 173.18
    set mid_y1  171.67 ; set mid_y2  171.91

    lassign $fp(bus_cn) cnx1 cny1 cnx2 cny2
    lassign $fp(bus_cp) cpx1 cpy1 cpx2 cpy2

    # slots from the left end to the right end, as {half j}
    set row {}
    for {set j 1} {$j <= $slots} {incr j} { lappend row [list -1 $j] }
    for {set j $slots} {$j >= 1} {incr j -1} { lappend row [list 1 $j] }

    set count(P) 0 ; set count(N) 0
    set bp_end -1e9
    foreach item $row {
        lassign $item half j
        set side [lindex $::pair_order [expr {$j - 1}]]
        set index [incr count($side)]
        set name XQP$side$index
        set x  [pair_box_x $half [expr {$gap + $pitch * ($slots - $j)}] $pitch]
        set xl [expr {$x - 0.925}]
        set xh [expr {$x + $span + 0.925}]
        place [dev output_stage $name] $x $yp $name v
        if {[npn_nx [dev output_stage $name]] != $nx} {
            error "output_pair_row: $name is not Nx=$nx"
        }

        # collector, 3.75 mA DC (5 mA at the crest): strip on 45 Via1 cuts
        # (18 mA), Metal2 to Metal5 below it, 42 TopVia1 and 9 TopVia2 cuts,
        # 18.5 um TopMetal2 drop onto its bus
        stack 1 2 $xl [expr {$yp - 1.46}] $xh [expr {$yp - 1.02}]
        rect metal2 $xl 162.4 $xh [expr {$yp - 1.02}]
        output_stack 2 5 $xl 162.4 $xh 166.3
        rect metal6 $xl 160.0 $xh 165.0
        rect via5 [expr {$xl + 0.35}] 162.6 [expr {$xh - 0.35}] 164.65
        rect metal5 $xl 160.0 $xh 166.3
        if {$side eq "P"} {
            set by1 $cny1 ; set by2 $cny2
        } else {
            set by1 $cpy1 ; set by2 $cpy2
        }
        rect metal7 $xl $by1 $xh 162.3
        rect via6 $xl 160.2 $xh 162.1
        rect via6 $xl [expr {$by1 + 0.55}] $xh [expr {$by2 - 0.55}]

        # emitter, 3.75 mA: 129 cuts a level up from the bar, then P straight
        # into the EP strap on 50 TopVia1 cuts, N on 18.5 um of Metal5 to the
        # EN strap on 198. The stack is widened to the right, 1.05 um short
        # of the next base tab, for more cuts.
        set ey1 [expr {$yp - 0.77}]
        set ey2 [expr {$yp + 0.785}]
        set xe [expr {$x + $span + 3.35}]
        output_stack 2 5 $xl $ey1 $xe $ey2
        if {$side eq "P"} {
            rect via5 $xl $ey1 $xe $ey2
        } else {
            rect metal5 $xl $ey1 $xh 181.8
            set vx1 [expr {$half < 0 ? $xl : max($xl, $outer_start + 0.2)}]
            set vx2 [expr {$half < 0 ? min($xh, -$outer_start - 0.2) : $xh}]
            rect via5 $vx1 173.85 $vx2 181.6
        }

        # base tab at the left end, Metal2 up to its line
        set tx1 [expr {$x - 2.3}]
        set tx2 [expr {$x - 1.3}]
        rect metal1 $tx1 [expr {$yp + 1.02}] $xl [expr {$yp + 1.26}]
        rect metal1 $tx1 [expr {$yp + 1.02}] $tx2 [expr {$yp + 1.8}]
        stack 1 2 $tx1 [expr {$yp + 1.02}] $tx2 [expr {$yp + 1.8}]

        # the riser keeps to the outer 0.4 um of the tab, 1 um from the
        # emitter stack, to keep base to emitter coupling down
        set sx2 [expr {$tx1 + 0.4}]
        if {($side eq "P") == ($half < 0)} {
            set ly1 $low_y1 ; set ly2 $low_y2
        } else {
            set ly1 $high_y1 ; set ly2 $high_y2
        }
        rect metal2 $tx1 [expr {$yp + 1.02}] $sx2 [expr {$ly2 + 0.12}]
        output_stack 2 3 $tx1 [expr {$ly1 - 0.12}] $sx2 [expr {$ly2 + 0.12}]
        if {$side eq "P"} {
            set bp_end [expr {max($bp_end, $tx2)}]
        }
    }

    # straps over the row, each from just past its outermost widened stack.
    # TopMetal2 stops at x2, 2 um clear of the cascodes' drops at the ends.
    set xend [expr {[pair_box_x -1 [expr {$gap + $pitch * ($slots - 1)}] $pitch] - 0.925}]
    set x1 [expr {$xend - 3.0}]
    set x2 -110.0
    rect metal6 $x1 $ep_y1 [expr {-$x1}] $ep_y2
    rect metal6 -$plate $en_y1 $plate $en_y2
    rect metal6 $x1 $eo_y1 -$outer_start $eo_y2
    rect metal6 $outer_start $eo_y1 [expr {-$x1}] $eo_y2
    netlabel 6 -60.0 $ep_y1 -58.0 $ep_y2 EP
    netlabel 6 58.0 $eo_y1 60.0 $eo_y2 EN

    # TopMetal2 over the EP strap and the outer EN strap
    rect metal7 $x2 $ep2_y1 [expr {-$x2}] $ep2_y2
    rect via6 [expr {$x2 + 0.2}] [expr {$ep_y1 + 0.2}] [expr {-$x2 - 0.2}] [expr {$ep_y2 - 0.2}]
    foreach {a b} [list $x2 -$plate $plate [expr {-$x2}]] {
        rect metal7 $a $eo2_y1 $b $eo_y2
        rect via6 [expr {$a + 0.2}] [expr {$eo2_y1 + 0.2}] [expr {$b - 0.2}] [expr {$eo_y2 - 0.2}]
    }

    # Base lines. BP enters at the left edge and BN at the right edge, both
    # on the low level. On the axis BP climbs on Metal2 and BN drops in two
    # Metal2 steps joined on Metal3 between the levels, so each takes about
    # 3 um of Metal2 there. BN ends 0.4 um short of BP's mirror image, which
    # evens out the Metal3 of the crossing.
    set bn_end [expr {$bp_end - 0.4}]
    rect metal3 $fp(left) $low_y1 -0.8 $low_y2
    rect metal2 -1.2 [expr {$low_y1 - 0.12}] -0.8 [expr {$high_y2 + 0.12}]
    output_stack 2 3 -1.2 [expr {$low_y1 - 0.12}] -0.8 [expr {$low_y2 + 0.12}]
    output_stack 2 3 -1.2 [expr {$high_y1 - 0.12}] -0.8 [expr {$high_y2 + 0.12}]
    rect metal3 -1.2 $high_y1 $bp_end $high_y2

    rect metal3 -$bn_end $high_y1 -2.0 $high_y2
    rect metal2 -2.4 [expr {$mid_y1 - 0.12}] -2.0 [expr {$high_y2 + 0.12}]
    output_stack 2 3 -2.4 [expr {$high_y1 - 0.12}] -2.0 [expr {$high_y2 + 0.12}]
    output_stack 2 3 -2.4 [expr {$mid_y1 - 0.12}] -2.0 [expr {$mid_y2 + 0.12}]
    rect metal3 -2.4 $mid_y1 0.4 $mid_y2
    rect metal2 0.0 [expr {$low_y1 - 0.12}] 0.4 [expr {$mid_y2 + 0.12}]
    output_stack 2 3 0.0 [expr {$mid_y1 - 0.12}] 0.4 [expr {$mid_y2 + 0.12}]
    output_stack 2 3 0.0 [expr {$low_y1 - 0.12}] 0.4 [expr {$low_y2 + 0.12}]
    rect metal3 0.0 $low_y1 $fp(right) $low_y2
    netlabel 3 $fp(left) $low_y1 [expr {$fp(left) + 1.0}] $low_y2 BP
    netlabel 3 [expr {$fp(right) - 1.0}] $low_y1 $fp(right) $low_y2 BN

    # Nx=1 dummies at the outer ends, C B E on Metal2 and down to the tap
    # strip on Metal1
    set dummy npn13G2_nx1
    set dpitch 6.7
    foreach half {-1 1} {
        set x [pair_box_x $half [expr {$gap + $pitch * $slots}] $dpitch]
        set xl [expr {$x - 0.925}]
        set xh [expr {$x + 0.925}]
        set name [expr {$half < 0 ? "XQPDL" : "XQPDR"}]
        place $dummy $x $yp $name v
        stack 1 2 $xl [expr {$yp - 1.46}] $xh [expr {$yp - 1.02}]
        rect metal1 [expr {$x - 2.3}] [expr {$yp + 1.02}] $xl [expr {$yp + 1.26}]
        rect metal1 [expr {$x - 2.3}] [expr {$yp + 1.02}] [expr {$x - 1.3}] [expr {$yp + 1.8}]
        stack 1 2 [expr {$x - 2.3}] [expr {$yp + 1.02}] [expr {$x - 1.3}] [expr {$yp + 1.8}]
        rect metal2 [expr {$x - 2.3}] [expr {$yp - 1.46}] $xh [expr {$yp + 1.8}]
        rect metal1 $xl 157.3 [expr {$xl + 1.5}] [expr {$yp - 1.02}]
    }

    # substrate taps under the row, out to the dummies
    foreach half {-1 1} {
        for {set k 0} {$k < 4} {incr k} {
            set x [expr {-117.5 + 20.5 * $k}]
            if {$half > 0} { set x [expr {-$x - 20.0}] }
            output_tap ptap1_w1_l20 $x 158.0 XTP[expr {$half < 0 ? "L" : "R"}]$k
        }
        set x [expr {$half < 0 ? -35.5 : 25.5}]
        output_tap ptap1_w1_l10 $x 158.0 XTP[expr {$half < 0 ? "L" : "R"}]4
    }

    # MIM in the gap, 2.2 um right of the axis so that both EN columns land
    # under its bottom plate. The top plate joins the EP strap on TopMetal1,
    # the bottom plate (Metal5) takes the EN runs from below and reaches
    # the EN plate above.
    set cname [dev output_stage XCEE]
    lassign $::devbox($cname) cx1 cy1 cx2 cy2
    set side_mim [expr {$cy2 - 0.6}]
    set xm [expr {13.5 - $cx2}]
    set ym 143.65
    place $cname $xm $ym XCEE
    set mx1 [expr {$xm + $cx1}]
    set mx2 [expr {$xm + $cx2}]
    rect metal6 [expr {$xm - 0.01}] [expr {$ym + $side_mim - 0.2}] [expr {$xm + $side_mim + 0.01}] [expr {$ep_y1 + 0.1}]
    rect metal5 $mx1 [expr {$ym + $side_mim + 0.2}] $mx2 $en_y2
    rect via5 [expr {$mx1 + 1.0}] 171.3 [expr {$mx2 - 1.0}] [expr {$en_y2 - 0.45}]
    foreach x1 {-7.2 7.5} {
        rect via4 $x1 144.2 [expr {$x1 + 5.9}] 149.0
    }
    rect metal4 -7.2 137.5 -1.3 149.2
    rect metal4 7.5 139.8 13.4 149.2

    # EP_R runs under the MIM on 5.9 um of Metal4 to its landing, EP_L
    # reaches its landing on Metal5. 7.5 mA each, 36 Via4 and 10 TopVia1
    # cuts (14 mA).
    rect metal4 1.3 137.5 7.2 168.8
    rect metal4 1.3 166.9 18.5 168.8
    foreach x1 {-18.5 14.0} {
        output_stack 4 5 $x1 166.9 [expr {$x1 + 4.5}] 168.8
        rect via5 [expr {$x1 + 0.1}] 167.1 [expr {$x1 + 4.4}] 168.6
    }

    # R_EE above the EN plate, with both strips stacked over their whole
    # width: the bottom strip (EN) down into the plate, the top strip (EP)
    # up into a pad in the empty middle of the cascode band. Metal2 to
    # Metal4 start 0.92 um above the high base line, and Metal5 reaches on
    # down for seven rows of TopVia1. The pad is bridged on TopMetal2 down
    # onto the EP strap and the MIM top plate.
    set rname [dev output_stage XREE]
    set rw [rppd_width $rname]
    set rl [rppd_length $rname]
    set xr [expr {-$rw / 2.0}]
    set yr 178.8
    place $rname $xr $yr XREE
    set a [expr {$xr + 0.02}]
    set b [expr {$xr + $rw - 0.02}]

    # EN end
    set foot [expr {$yr - 0.13}]
    set floor 174.1
    rppd_bottom $xr $yr $rw 2
    rect metal1 $a $floor $b $foot
    stack 1 2 [expr {$a + 0.1}] [expr {$floor + 0.06}] [expr {$b - 0.1}] [expr {$foot - 0.07}]
    output_stack 2 5 $a $floor $b $foot
    rect metal5 $a 170.9 $b $floor
    rect via5 [expr {$a + 0.4}] 171.3 [expr {$b - 0.4}] [expr {$en_y2 - 0.45}]

    # EP end and pad
    set top [expr {$yr + $rl + 0.13}]
    set pad 187.5
    rppd_top $xr $yr $rw $rl 2
    rect metal1 $a $top $b $pad
    stack 1 2 [expr {$a + 0.1}] [expr {$top + 0.07}] [expr {$b - 0.1}] [expr {$pad - 0.07}]
    output_stack 2 5 $a $top $b $pad
    rect metal6 $a $top $b $pad
    rect via5 [expr {$a + 0.4}] [expr {$top + 0.4}] [expr {$b - 0.4}] [expr {$pad - 0.4}]
    rect metal7 $a [expr {$top + 0.2}] $b $pad
    rect via6 [expr {$a + 0.2}] [expr {$top + 0.4}] [expr {$b - 0.2}] [expr {$pad - 0.2}]
    foreach {x1 x2} [list $a -2.0 2.0 $b] {
        rect metal7 $x1 $ep2_y1 $x2 $pad
    }
    foreach {x1 x2} [list [expr {$xm + 0.6}] 1.0 3.2 [expr {$xm + $side_mim - 0.6}]] {
        rect metal7 $x1 160.0 $x2 $ep2_y1
        rect via6 [expr {$x1 + 0.2}] 160.5 [expr {$x2 - 0.2}] [expr {$ep_y2 - 0.2}]
    }
}

# ---------------------------------------------------------------------------
# CP and CN buses
# ---------------------------------------------------------------------------

proc output_buses {} {
    global fp
    rect metal6 {*}$fp(bus_cn)
    rect metal6 {*}$fp(bus_cp)
    lassign $fp(bus_cn) x1 y1 x2 y2
    netlabel 6 -1.0 $y1 1.0 $y2 CN
    lassign $fp(bus_cp) x1 y1 x2 y2
    netlabel 6 -1.0 $y1 1.0 $y2 CP
}

# ---------------------------------------------------------------------------
# Cascodes
# ---------------------------------------------------------------------------
# Three Nx=10 per side, abutting. Emitters go down onto a TopMetal1 strap
# that drops on TopMetal2 past the bus end, collectors up onto a TopMetal1
# bar. Sized for 35 mA DC per side (44 mA at the crest), 11.7 mA per
# device; with the bleed the cascodes carry 31 mA DC at the -0.4 V end.

proc output_cascodes {} {
    global fp
    set pitch 23.35
    set nx    10
    set span  [npn_span $nx]
    set yc    195.5                      ;# npn origin, collector strip 196.52..196.96
    set vcb_y1 189.3 ; set vcb_y2 189.9
    set cs_y1  190.35 ; set cs_y2  193.55 ;# emitter strap, 3.2 um TopMetal1 (48 mA)

    set vcb_right -1e9
    foreach half {-1 1} {
        if {$half < 0} {
            set names {XQCP1 XQCP2 XQCP3}
        } else {
            set names {XQCN1 XQCN2 XQCN3}
        }
        set k 0
        foreach name $names {
            if {$half < 0} {
                set x [expr {-110.0 + 3.35 + $pitch * $k}]
            } else {
                set x [expr {39.95 + 3.35 + $pitch * $k}]
            }
            incr k
            set xl [expr {$x - 0.925}]
            set xh [expr {$x + $span + 0.925}]
            place [dev output_stage $name] $x $yc $name

            # emitter: Metal2 down from the bar, 152 cuts a level and 42
            # TopVia1 cuts onto the strap
            rect metal2 $xl 191.2 $xh [expr {$yc - 0.785}]
            output_stack 2 5 $xl 191.2 $xh 193.4
            rect via5 [expr {$xl + 0.3}] 191.4 [expr {$xh - 0.3}] 193.2

            # collector: the strip is widened upwards on Metal1 and strapped
            # there (45 cuts a level, 18 mA; 21 TopVia1 cuts, 29 mA), so no
            # Metal2 runs beside the emitter bar to add OUTP to CP capacitance
            rect metal1 $xl [expr {$yc + 1.02}] $xh [expr {$yc + 1.9}]
            stack 1 2 [expr {$xl + 0.1}] [expr {$yc + 1.55}] [expr {$xh - 0.1}] [expr {$yc + 1.8}]
            output_stack 2 5 $xl [expr {$yc + 1.5}] $xh [expr {$yc + 2.15}]
            rect via5 [expr {$xl + 0.35}] [expr {$yc + 1.5}] [expr {$xh - 0.35}] [expr {$yc + 2.15}]

            # base tab on the left, Metal4 down to VCB
            lassign [npn_base $x $yc $nx left 4] bx1 by1 bx2 by2
            rect metal4 $bx1 $vcb_y1 $bx2 $by2
            set vcb_right [expr {max($vcb_right, $bx2)}]
        }
        if {$half < 0} {
            set g1 [expr {-110.0 + 3.35 - 0.925}]
        } else {
            set g1 [expr {39.95 + 3.35 - 0.925}]
        }
        set g2 [expr {$g1 + 2 * $pitch + $span + 1.85}]

        # collector bar, 1.64 um TopMetal1 (24 mA), at most 23 mA either
        # side of the riser to the back-termination
        rect metal6 $g1 [expr {$yc + 1.0}] $g2 [expr {$yc + 2.64}]
    }

    # emitter straps and the drops past the bus ends: 8 um TopMetal2
    # (128 mA), TopVia2 pads of 6 to 9 cuts (60 mA or more)
    lassign $fp(bus_cp) px1 py1 px2 py2
    lassign $fp(bus_cn) nx1 ny1 nx2 ny2
    rect metal6 -120.0 $cs_y1 -41.0 $cs_y2
    rect metal6 41.0 $cs_y1 120.0 $cs_y2
    foreach half {-1 1} {
        rect metal6 [expr {$half * 120.0}] $cs_y1 [expr {$half * 111.0}] 197.0
        rect via6 [expr {$half * 119.5}] 191.3 [expr {$half * 112.5}] 196.5
    }
    rect metal7 -120.0 $py1 -112.0 197.0
    rect metal6 -120.0 $py1 $px1 $py2
    rect metal6 -120.0 $py1 -112.0 140.0
    rect via6 -119.5 134.5 -112.5 139.5
    rect metal7 112.0 $ny1 120.0 197.0
    rect metal6 $nx2 $ny1 120.0 $ny2
    rect metal6 112.0 $ny1 120.0 140.0
    rect via6 112.5 132.5 119.5 139.5

    # VCB from both groups to the trunk
    lassign $fp(trunk_vcb) tx1 ty1 tx2 ty2
    rect metal4 $tx1 $vcb_y1 $vcb_right $vcb_y2
    rect metal4 $tx1 [expr {$vcb_y1 - 0.3}] $tx2 [expr {$vcb_y2 + 0.3}]
    rect via4 [expr {$tx1 + 0.4}] [expr {$vcb_y1 - 0.2}] [expr {$tx2 - 0.4}] [expr {$vcb_y2 + 0.2}]
    netlabel 4 $tx1 $vcb_y1 $tx2 $vcb_y2 VCB

    # substrate taps under each group
    foreach half {-1 1} {
        for {set k 0} {$k < 3} {incr k} {
            set x [expr {-109.0 + 20.5 * $k}]
            if {$half > 0} { set x [expr {-$x - 20.0}] }
            output_tap ptap1_w1_l20 $x 186.0 XTC[expr {$half < 0 ? "L" : "R"}]$k
        }
    }
}

# ---------------------------------------------------------------------------
# Bleeds into CP and CN
# ---------------------------------------------------------------------------
# XRBLP beside the P cascodes' emitter drop at the left edge, XRBLN its
# mirror image at the right, both below the BP and BN lines and far from
# the outputs. 5.1 mA each (5.35 mA at fast_cold) on 5 um of rppd (1.07
# mA/um, under the 1.2 mA/um of the back-terminations). Each end is widened on Metal1 for three rows of Via1 (36 cuts,
# 14 mA) and stacked to TopMetal2 with 10 TopVia1 cuts (14 mA) and 2
# TopVia2 cuts (20 mA). The CP or CN end at the top reaches its drop over
# 3 um of TopMetal2 4.5 um wide (72 mA); the VCC end at the bottom meets
# the side's VCC riser, 2.5 um of TopMetal2 (40 mA), which drops 3.3 mV
# over its 140 um.

proc output_bleeds {} {
    global fp
    set yr 141.0
    foreach half {-1 1} {
        if {$half < 0} {
            set name XRBLP ; set riser $fp(vcc_riser_p)
        } else {
            set name XRBLN ; set riser $fp(vcc_riser_n)
        }
        set rname [dev output_stage $name]
        set rw [rppd_width $rname]
        set rl [rppd_length $rname]
        set xr [expr {$half < 0 ? -128.0 : 128.0 - $rw}]
        place $rname $xr $yr $name
        set a [expr {$xr + 0.02}]
        set b [expr {$xr + $rw - 0.02}]

        # CP or CN end, up to TopMetal2 and across to the drop
        set top [expr {$yr + $rl + 0.13}]
        rect metal1 $a $top $b [expr {$top + 1.5}]
        stack 1 2 [expr {$a + 0.1}] [expr {$top + 0.07}] [expr {$b - 0.1}] [expr {$top + 1.4}]
        output_stack 2 5 $a $top $b [expr {$top + 3.0}]
        rect metal6 $a $top $b [expr {$top + 5.0}]
        rect via5 [expr {$a + 0.4}] [expr {$top + 0.4}] [expr {$b - 0.4}] [expr {$top + 2.6}]
        set drop [expr {$half * 120.0}]
        set x1 [expr {$half < 0 ? $a : $drop}]
        set x2 [expr {$half < 0 ? $drop : $b}]
        rect metal7 $x1 [expr {$top + 0.5}] $x2 [expr {$top + 5.0}]
        rect via6 [expr {$a + 0.5}] [expr {$top + 1.0}] [expr {$b - 0.5}] [expr {$top + 4.5}]

        # VCC end, up to TopMetal2 and across to the riser
        set foot [expr {$yr - 0.13}]
        rect metal1 $a [expr {$foot - 1.5}] $b $foot
        stack 1 2 [expr {$a + 0.1}] [expr {$foot - 1.4}] [expr {$b - 0.1}] [expr {$foot - 0.07}]
        output_stack 2 5 $a [expr {$foot - 3.0}] $b $foot
        rect metal6 $a [expr {$foot - 5.0}] $b $foot
        rect via5 [expr {$a + 0.4}] [expr {$foot - 2.6}] [expr {$b - 0.4}] [expr {$foot - 0.4}]
        lassign $riser rx1 ry1 rx2 ry2
        set x1 [expr {$half < 0 ? $rx1 : $a}]
        set x2 [expr {$half < 0 ? $b : $rx2}]
        rect metal7 $x1 [expr {$foot - 5.0}] $x2 [expr {$foot - 0.5}]
        rect via6 [expr {$a + 0.5}] [expr {$foot - 4.5}] [expr {$b - 0.5}] [expr {$foot - 1.0}]
    }
}

# ---------------------------------------------------------------------------
# Back-terminations and output lines
# ---------------------------------------------------------------------------
# XRBP over the P cascodes, XRBN over the N ones, 30 um wide for 35 mA
# (1.17 mA/um). The output end is widened on Metal1 for two rows of Via1
# (146 cuts, 58 mA; 34 TopVia1 cuts, 48 mA) and joins the cascode
# collector bar on 4 um of TopMetal1 (60 mA). OUTP and OUTN leave on 3 um
# of TopMetal2 (48 mA) from a pad of 4 TopVia2 cuts (40 mA), LP and LN on
# 10 um (160 mA) from 13 TopVia2 cuts.

proc output_terminations {} {
    global fp
    set yr 207.0
    foreach half {-1 1} {
        if {$half < 0} {
            set name XRBP ; set out OUTP ; set supply LP
        } else {
            set name XRBN ; set out OUTN ; set supply LN
        }
        set rname [dev output_stage $name]
        set rw [rppd_width $rname]
        set rl [rppd_length $rname]
        set xr [expr {$half < 0 ? -90.0 : 90.0 - $rw}]
        place $rname $xr $yr $name
        set a [expr {$xr + 0.02}]
        set b [expr {$xr + $rw - 0.02}]

        # output end
        rect metal1 $a [expr {$yr - 1.1}] $b [expr {$yr - 0.13}]
        stack 1 2 [expr {$a + 0.1}] [expr {$yr - 1.05}] [expr {$b - 0.1}] [expr {$yr - 0.2}]
        output_stack 2 5 $a [expr {$yr - 1.1}] $b [expr {$yr - 0.13}]
        rect via5 [expr {$a + 0.4}] [expr {$yr - 1.0}] [expr {$b - 0.4}] [expr {$yr - 0.3}]
        rect metal6 $a [expr {$yr - 1.5}] $b [expr {$yr + 0.14}]

        # down to the collector bar, and the pad of the output line
        set c [expr {$half * 75.0}]
        rect metal6 [expr {$c - 2.0}] 197.0 [expr {$c + 2.0}] $yr
        set o1 [expr {$half < 0 ? -58.3 : 52.3}]
        set o2 [expr {$o1 + 6.0}]
        rect metal6 [expr {$half < 0 ? $b : $o1}] [expr {$yr - 1.5}] [expr {$half < 0 ? $o2 : $a}] [expr {$yr + 0.14}]
        rect metal6 $o1 [expr {$yr - 5.6}] $o2 [expr {$yr + 0.14}]
        rect metal7 $o1 [expr {$yr - 5.6}] $o2 [expr {$yr + 0.14}]
        rect via6 [expr {$o1 + 0.1}] [expr {$yr - 5.5}] [expr {$o2 - 0.1}] $yr
        set l1 [expr {$o1 + 1.5}]
        rect metal7 $l1 $yr [expr {$l1 + 3.0}] $fp(top)
        netlabel 7 $l1 [expr {$fp(top) - 1.0}] [expr {$l1 + 3.0}] $fp(top) $out

        # supply end: Metal1 widened up, stack to TopMetal2, line to the edge
        set top [expr {$yr + $rl + 0.13}]
        rect metal1 $a $top $b [expr {$top + 1.7}]
        stack 1 2 [expr {$a + 0.1}] [expr {$top + 0.07}] [expr {$b - 0.1}] [expr {$top + 1.6}]
        output_stack 2 5 $a $top $b [expr {$top + 3.4}]
        rect metal6 $a [expr {$top + 1.0}] $b [expr {$top + 7.5}]
        rect via5 [expr {$a + 0.4}] [expr {$top + 1.4}] [expr {$b - 0.4}] [expr {$top + 3.0}]
        rect metal7 [expr {$a + 1.5}] [expr {$top + 3.6}] [expr {$b - 1.5}] [expr {$top + 7.5}]
        rect via6 [expr {$a + 1.6}] [expr {$top + 3.8}] [expr {$b - 1.6}] [expr {$top + 7.2}]
        set s1 [expr {$half < 0 ? -83.0 : 73.0}]
        rect metal7 $s1 [expr {$top + 3.6}] [expr {$s1 + 10.0}] $fp(top)
        netlabel 7 $s1 [expr {$fp(top) - 1.0}] [expr {$s1 + 10.0}] $fp(top) $supply
    }
}
