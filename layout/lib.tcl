# ---------------------------------------------------------------------------
# lib.tcl : drawing procedures shared by the core's layout scripts
# ---------------------------------------------------------------------------
# Coordinates are in um. Device cells come from layout/devices.py and keep
# the kit's layers because they are read after `gds readonly true`.

# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc place {cell x y name {orient 0}} {
    set inst [getcell $cell child 0 0 parent ${x}um ${y}um $orient]
    select cell $inst
    identify $name
    select clear
}

# Metal plane names from the bottom, Magic's names for TopMetal1 and 2 last
set ::metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set ::vias   {via1 via2 via3 via4 via5 via6}

proc metal {level} { lindex $::metals [expr {$level - 1}] }

# Via stack over one box from metal level `from` up to level `to`. Magic
# fills each via area with a cut array, so the box sets the current rating
# (0.4 mA a cut for Via1 to Via4, 1.4 mA for TopVia1).
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $::vias [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
}

proc pin {level x1 y1 x2 y2 name} {
    rect [metal $level] $x1 $y1 $x2 $y2
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    label $name FreeSans 0.5 0 0 0 c [metal $level]
    port make
}

# ---------------------------------------------------------------------------
# npn13G2 terminals
# ---------------------------------------------------------------------------
# The PCell puts emitter k at x = 1.85 k from its origin. The collector is a
# 0.44 um Metal1 strip at y 1.02 to 1.46, the base a 0.24 um Metal1 strip at
# y -1.26 to -1.02, and the emitters a Metal2 bar at y -0.785 to 0.77.

proc npn_span {nx} { expr {($nx - 1) * 1.85} }

# emitter count of a device cell, from its name (npn13G2_nx4)
proc npn_nx {name} {
    regexp {^npn13G2_nx([0-9]+)$} $name -> nx
    return $nx
}

# collector strap: Metal1 strip up to metal level `to`, cuts along its length
proc npn_collector {x y nx to} {
    set right [expr {$x + [npn_span $nx] + 0.925}]
    stack 1 $to [expr {$x - 0.925}] [expr {$y + 1.02}] $right [expr {$y + 1.46}]
}

# emitter strap: Metal2 bar up to metal level `to`, cuts along its length
proc npn_emitter {x y nx to} {
    set right [expr {$x + [npn_span $nx] + 0.925}]
    stack 2 $to [expr {$x - 0.925}] [expr {$y - 0.785}] $right [expr {$y + 0.77}]
}

# base tab: the 0.24 um strip is too thin for cuts, so it is widened on
# Metal1 beyond the emitters at one end (side left or right) and stacked
# up to level `to` there. Returns the tab box.
proc npn_base {x y nx side to} {
    if {$side eq "left"} {
        set x1 [expr {$x - 2.3}]
        set x2 [expr {$x - 0.925}]
    } else {
        set x1 [expr {$x + [npn_span $nx] + 0.925}]
        set x2 [expr {$x1 + 1.375}]
    }
    rect metal1 $x1 [expr {$y - 1.26}] $x2 [expr {$y - 1.02}]
    set tab [list $x1 [expr {$y - 1.8}] [expr {$x1 + 1.0}] [expr {$y - 1.02}]]
    if {$side eq "right"} {
        set tab [list [expr {$x2 - 1.0}] [expr {$y - 1.8}] $x2 [expr {$y - 1.02}]]
    }
    rect metal1 {*}$tab
    if {$to > 1} { stack 1 $to {*}$tab }
    return $tab
}

# ---------------------------------------------------------------------------
# rppd terminals
# ---------------------------------------------------------------------------
# The PCell draws the body from y 0 to l and x 0 to w, with a 0.3 um Metal1
# strip at each end (y -0.43 to -0.13 and l + 0.13 to l + 0.43).

proc rppd_bottom {x y w to} {
    if {$to > 1} { stack 1 $to [expr {$x + 0.02}] [expr {$y - 0.43}] [expr {$x + $w - 0.02}] [expr {$y - 0.13}] }
}

proc rppd_top {x y w l to} {
    if {$to > 1} { stack 1 $to [expr {$x + 0.02}] [expr {$y + $l + 0.13}] [expr {$x + $w - 0.02}] [expr {$y + $l + 0.43}] }
}

# ---------------------------------------------------------------------------
# Devices by schematic instance
# ---------------------------------------------------------------------------
# dev output_stage XQPP1 gives the device cell of that instance, and
# rppd_length and rppd_width read its size back from the cell name.

proc dev {cell instance} { return $::devof($cell.$instance) }

proc tag_value {text} { string map {p .} $text }

proc rppd_width {name} {
    regexp {^rppd_w([0-9p]+)_l([0-9p]+)$} $name -> w l
    tag_value $w
}

proc rppd_length {name} {
    regexp {^rppd_w([0-9p]+)_l([0-9p]+)$} $name -> w l
    tag_value $l
}

# net label on a drawn shape, made a port later by make_ports
proc netlabel {level x1 y1 x2 y2 name} {
    rect [metal $level] $x1 $y1 $x2 $y2
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    label $name FreeSans 0.5 0 0 0 c [metal $level]
}

# Ports in .subckt order. A net labelled in several places takes the first
# label found, unless `boxes` names the box of the label meant.
proc make_ports {names {boxes {}}} {
    set index 1
    foreach name $names {
        select clear
        if {[dict exists $boxes $name]} {
            lassign [dict get $boxes $name] x1 y1 x2 y2
            box ${x1}um ${y1}um ${x2}um ${y2}um
        } else {
            findlabel $name
        }
        port make $index
        incr index
    }
    select clear
}
