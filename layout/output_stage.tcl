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

# Interleave order of one half row, outer end first: P N N P P N N P P N.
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
#   BP                             29.7 fF, limit 30 fF
#   BN                             32.8 fF, limit 30 fF (not met)
#   CP and CN                      199 fF and 190 fF, 4.9 fF of each from
#                                  the bleed, no limit
#   EP and EN                      323 fF and 302 fF, 124 fF of it EP to EN
#   pair emitters to R_EE          EP 0.148 ohm, EN 0.179 ohm, limit 0.2 ohm
#                                  a side
#     device stacks                EP 0.087, EN 0.103 ohm
#     straps and bridges           EP 0.024, EN 0.029 ohm
#     R_EE ends                    EP 0.037, EN 0.047 ohm
#   R_EE                           54.43 um wide, 3.674 ohm, 4.0 ohm with
#                                  the wiring
#   EP and EN route length         EP 6 % longer (Metal4 6 %), limit 10 %
#   tail feet on the VSS strap     0.22 mV apart at 20 x 1.5 mA, limit 0.3 mV
#
# Each cascode's collector strap (PCell strip, widened Metal1, stack to
# TopMetal1) measures about 10 fF by itself, 3 fF of it the PCell's own
# collector to emitter metal, so three of them fill the output budget
# before any routing.
#
# The emitter resistance is the series resistance that dissipates the same
# power at 1 A differential, with every via stack solved as a grid of its
# drawn metal and counted cuts. The stacks over the emitter bars still
# dominate, at 0.87 ohm for a P device and 0.85 to 1.25 ohm for an N
# device, because Via2 and Via3 can only be widened along the row: Metal2
# and Metal3 above the bar would add base capacitance. Route length is
# half the perimeter of each net's merged metal, layer by layer.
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
    # spine: 30 mA on 22 um of TopMetal1 and TopMetal2 (330 and 352 mA)
    rect metal6 -119.6 76.0 119.6 98.0
    rect metal7 -119.6 76.0 119.6 98.0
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
# EP's Metal4 within 6 % of EN's.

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
    # past the last N device
    rect metal5 -$outer_x1 $near_y1 -$outer_x2 158.0
    rect metal5 -$outer_x1 158.0 -19.65 168.8
    netlabel 5 -20.05 110.0 -14.15 112.0 EP
    netlabel 5 14.15 110.0 20.05 112.0 EN
}

# ---------------------------------------------------------------------------
# Pair band: pair row, EP and EN straps, R_EE and its MIM
# ---------------------------------------------------------------------------
# The pair devices are flipped (collector strip down) so each collector
# drops straight onto its bus on TopMetal2. The P emitters stack up into
# the EP strap over the row, the N emitters reach the EN strap above it on
# Metal5. R_EE lies across the axis above the EN plate, the MIM in the
# 35 um gap of the row, its top plate on EP and its bottom plate on EN.
# The bottom plate (about 8 fF to the substrate) sits on EN alone.
#
# R_EE (y 178.0 to 178.5), the EN strap (up to 182) and R_EE's EP pad (up
# to 187.5, |x| < 27.3) reach past the top of fp(pair). The pad fills the
# empty middle of the cascode band, where only VCB passes at 189.3.

proc output_pair_row {} {
    global fp
    set pitch  8.55
    set nx     2
    set span   [npn_span $nx]
    set yp     168.0                     ;# npn origin, flipped
    set outer  111.55                    ;# leaves a 35 um gap on the axis

    # Emitter straps, 15 mA DC each, sized for resistance. EP is 2.43 um of
    # TopMetal1 under 6 um of TopMetal2 over the row. EN is a TopMetal1
    # plate under R_EE (4.23 um) and 6.5 um of TopMetal1 with 6 um of
    # TopMetal2 over the row. EN's TopMetal2 keeps 5.6 um from EP's (TM2.bR).
    set ep_y1  166.72 ; set ep_y2  169.15
    set ep2_y1 164.4  ; set ep2_y2 170.4
    set en_y1  172.72 ; set en_y2  176.95
    set eo_y1  175.5  ; set eo_y2  182.0
    set eo2_y1 176.0
    set plate  31.9                      ;# half width of the EN plate
    set outer_start 29.6                 ;# EN outer strap, 1.64 um from R_EE's EP pad
    set inner  26.7                      ;# N devices inside this land on the plate

    # base lines, 0.24 um Metal3. BN keeps 2.3 um from BP except beside
    # R_EE, where it steps down to keep 1.1 um from the EN end's Metal3.
    set bp_y1 170.4  ; set bp_y2 170.64
    set bn_y1 171.98 ; set bn_y2 172.22
    set bo_y1 172.94 ; set bo_y2 173.18
    set bend  30.0

    lassign $fp(bus_cn) cnx1 cny1 cnx2 cny2
    lassign $fp(bus_cp) cpx1 cpy1 cpx2 cpy2

    set count(P) 0 ; set count(N) 0
    set order [output_order]

    set bp_right -1e9
    foreach item $order {
        lassign $item half j
        set side [output_side $j]
        set index [incr count($side)]
        set name XQP$side$index
        set x  [output_slot_x $half $j $pitch $outer]
        set xl [expr {$x - 0.925}]
        set xh [expr {$x + $span + 0.925}]
        place [dev output_stage $name] $x $yp $name v

        # collector, 1.5 mA DC (2.5 mA at the crest): strip on 9 Via1 cuts,
        # Metal2 to Metal5 below it, 6 TopVia1 and 1 TopVia2 cuts, 3.7 um
        # TopMetal2 drop onto its bus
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

        # emitter, 1.5 mA: P straight up into the EP strap, N on 3.7 um of
        # Metal5 to the EN strap. The stack is widened to the right, 1.05 um
        # short of the next base tab, for more cuts. The innermost left
        # device has EP_L beside it and keeps the bar's width.
        set ey1 [expr {$yp - 0.77}]
        set ey2 [expr {$yp + 0.785}]
        set xe [expr {($half < 0 && $j == 10) ? $xh : $x + 5.2}]
        output_stack 2 5 $xl $ey1 $xe $ey2
        if {$side eq "P"} {
            rect via5 $xl $ey1 $xe $ey2
        } else {
            if {abs($x) < $inner} {
                rect metal5 $xl $ey1 $xh 176.8
                rect via5 $xl 173.1 $xh 176.5
            } else {
                rect metal5 $xl $ey1 $xh 181.8
                rect via5 $xl 175.9 $xh 181.6
            }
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
        if {$side eq "P"} {
            rect metal2 $tx1 [expr {$yp + 1.02}] $sx2 [expr {$bp_y2 + 0.12}]
            output_stack 2 3 $tx1 [expr {$bp_y1 - 0.12}] $sx2 [expr {$bp_y2 + 0.12}]
            set bp_right [expr {max($bp_right, $tx2)}]
        } else {
            if {abs($x) < $bend} {
                set ly1 $bn_y1 ; set ly2 $bn_y2
            } else {
                set ly1 $bo_y1 ; set ly2 $bo_y2
            }
            rect metal2 $tx1 [expr {$yp + 1.02}] $sx2 [expr {$ly2 + 0.12}]
            output_stack 2 3 $tx1 [expr {$ly1 - 0.12}] $sx2 [expr {$ly2 + 0.12}]
        }
    }

    # straps over the row, each from just past its outermost widened stack
    set xend [expr {[output_slot_x -1 1 $pitch $outer] - 0.925}]
    set x1 [expr {$xend - 3.0}]
    rect metal6 $x1 $ep_y1 [expr {-$x1}] $ep_y2
    rect metal6 -$plate $en_y1 $plate $en_y2
    rect metal6 $x1 $eo_y1 -$outer_start $eo_y2
    rect metal6 $outer_start $eo_y1 [expr {-$x1}] $eo_y2
    netlabel 6 -60.0 $ep_y1 -58.0 $ep_y2 EP
    netlabel 6 58.0 $eo_y1 60.0 $eo_y2 EN

    # TopMetal2 over the EP strap and the outer EN strap
    rect metal7 $x1 $ep2_y1 [expr {-$x1}] $ep2_y2
    rect via6 [expr {$x1 + 0.2}] [expr {$ep_y1 + 0.2}] [expr {-$x1 - 0.2}] [expr {$ep_y2 - 0.2}]
    foreach {a b} [list $x1 -$plate $plate [expr {-$x1}]] {
        rect metal7 $a $eo2_y1 $b $eo_y2
        rect via6 [expr {$a + 0.2}] [expr {$eo2_y1 + 0.2}] [expr {$b - 0.2}] [expr {$eo_y2 - 0.2}]
    }

    # BP from the left edge and BN from the right edge, of equal length
    # (238.4 um): BN runs past its last tap, BP past its last by the length
    # of BN's two risers
    set rise   [expr {$bo_y1 - $bn_y1}]
    set length [expr {$bp_right - $fp(left) + 2.0 * $rise}]
    rect metal3 $fp(left) $bp_y1 [expr {$bp_right + 2.0 * $rise}] $bp_y2
    set bn_end [expr {$fp(right) - $length + 2.0 * $rise}]
    rect metal3 [expr {$bend + 0.3}] $bo_y1 $fp(right) $bo_y2
    rect metal3 -$bend $bn_y1 [expr {$bend + 0.3}] $bn_y2
    rect metal3 $bn_end $bo_y1 [expr {-$bend + 0.3}] $bo_y2
    rect metal3 $bend $bn_y1 [expr {$bend + 0.3}] $bo_y2
    rect metal3 -$bend $bn_y1 [expr {-$bend + 0.3}] $bo_y2
    netlabel 3 $fp(left) $bp_y1 [expr {$fp(left) + 1.0}] $bp_y2 BP
    netlabel 3 [expr {$fp(right) - 1.0}] $bo_y1 $fp(right) $bo_y2 BN

    # dummies, C B E on Metal2 and down to the tap strip on Metal1
    foreach half {-1 1} {
        set x [output_slot_x $half 0 $pitch $outer]
        set xl [expr {$x - 0.925}]
        set xh [expr {$x + $span + 0.925}]
        set name [expr {$half < 0 ? "XQPDL" : "XQPDR"}]
        place [dev output_stage XQPP1] $x $yp $name v
        stack 1 2 $xl [expr {$yp - 1.46}] $xh [expr {$yp - 1.02}]
        rect metal1 [expr {$x - 2.3}] [expr {$yp + 1.02}] $xl [expr {$yp + 1.26}]
        rect metal1 [expr {$x - 2.3}] [expr {$yp + 1.02}] [expr {$x - 1.3}] [expr {$yp + 1.8}]
        stack 1 2 [expr {$x - 2.3}] [expr {$yp + 1.02}] [expr {$x - 1.3}] [expr {$yp + 1.8}]
        rect metal2 [expr {$x - 2.3}] [expr {$yp - 1.46}] $xh [expr {$yp + 1.8}]
        rect metal1 $xl 157.3 [expr {$xl + 1.5}] [expr {$yp - 1.02}]
    }

    # substrate taps under the row
    foreach half {-1 1} {
        for {set k 0} {$k < 4} {incr k} {
            set x [expr {-111.5 + 20.5 * $k}]
            if {$half > 0} { set x [expr {-$x - 20.0}] }
            output_tap ptap1_w1_l20 $x 158.0 XTP[expr {$half < 0 ? "L" : "R"}]$k
        }
        set x [expr {$half < 0 ? -29.0 : 19.0}]
        output_tap ptap1_w1_l10 $x 158.0 XTP[expr {$half < 0 ? "L" : "R"}]4
    }

    # MIM on the axis: top plate joins the EP strap, bottom plate (Metal5)
    # takes the EN runs from below (120 Via4 cuts each) and reaches the EN
    # strap above
    set cname [dev output_stage XCEE]
    set ym 143.65
    place $cname -12.9 $ym XCEE
    rect metal5 -13.5 [expr {$ym + 26.0}] 13.5 $en_y2
    rect via5 -12.5 173.1 12.5 176.5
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
    # up into a pad in the empty middle of the cascode band. Metal3 stays
    # 1.1 um above the BN line. The pad is bridged on TopMetal2 down onto
    # the EP strap and the MIM top plate.
    set rname [dev output_stage XREE]
    set rw [rppd_width $rname]
    set rl [rppd_length $rname]
    set xr [expr {-$rw / 2.0}]
    set yr 178.0
    place $rname $xr $yr XREE
    set a [expr {$xr + 0.02}]
    set b [expr {$xr + $rw - 0.02}]

    # EN end
    set foot [expr {$yr - 0.13}]
    rppd_bottom $xr $yr $rw 2
    rect metal1 $a 173.35 $b $foot
    stack 1 2 [expr {$a + 0.1}] 173.41 [expr {$b - 0.1}] [expr {$foot - 0.07}]
    output_stack 2 5 $a 173.35 $b $foot
    rect via5 [expr {$a + 0.4}] 173.45 [expr {$b - 0.4}] 176.5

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
    foreach {x1 x2} {-24.0 -2.0 2.0 24.0} {
        rect metal7 $x1 $ep2_y1 $x2 $pad
    }
    foreach x1 {-12.0 3.0} {
        rect metal7 $x1 160.0 [expr {$x1 + 9.0}] $ep2_y1
        rect via6 [expr {$x1 + 0.2}] 160.5 [expr {$x1 + 8.8}] [expr {$ep_y2 - 0.2}]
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
