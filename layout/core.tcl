# ---------------------------------------------------------------------------
# core.tcl : draws the core from its three leaves
# ---------------------------------------------------------------------------
# Run from the project root by `make layout`:
#   magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl
# Reads build/layout/devices.gds and writes build/layout/core.gds.

# Magic finds the device cells again at `gds write` by the path they were
# read from, so the path must stay valid after the cd below.
gds readonly true
gds rescale false
gds read [file normalize build/layout/devices.gds]
source build/layout/devices.tcl

source layout/lib.tcl
source layout/floorplan.tcl
source layout/output_stage.tcl
source layout/offset_stage.tcl
source layout/bias_mirror.tcl

load core -force
snap internal

# ---------------------------------------------------------------------------
# Leaves
# ---------------------------------------------------------------------------
draw_bias_mirror
draw_offset_stage
draw_output_stage

# ---------------------------------------------------------------------------
# Trunks between the bias band and their loads, Metal5
# ---------------------------------------------------------------------------
# VCB carries the cascodes' base current (under 1 mA), VBN every source's
# base current (about 0.3 mA), OB the offset pair's (under 0.2 mA), so 4 um
# is set by resistance and not by current.
rect metal5 {*}$fp(trunk_vcb)
rect metal5 {*}$fp(trunk_vbn)
rect metal5 {*}$fp(trunk_ob)

# ---------------------------------------------------------------------------
# VCC rail and risers to the bleeds
# ---------------------------------------------------------------------------
# The bleeds take 10.7 mA at fast_cold on top of the bias band's 12 mA,
# past the 5 mA of the band's Metal5 rail, so TopMetal1 and TopMetal2 of
# 2.5 um (37 and 40 mA) double it, joined to it by 490 TopVia1 cuts along
# its whole length. Each riser carries its bleed's 5.35 mA.
lassign $fp(vcc_rail) x1 y1 x2 y2
rect metal6 $x1 $y1 $x2 $y2
rect metal7 $x1 $y1 $x2 $y2
rect via5 -117.8 [expr {$y1 + 0.22}] 87.8 [expr {$y2 - 0.22}]
rect via6 $x1 $y1 $x2 $y2
rect metal7 {*}$fp(vcc_riser_p)
rect metal7 {*}$fp(vcc_riser_n)

# ---------------------------------------------------------------------------
# VSS spine, TopMetal2 on the axis
# ---------------------------------------------------------------------------
# The VSS pin, the one ground point of the core, sits on the spine between
# the two tail rows. Row T2 (24 mA) enters the spine below it and row T1
# (30 mA) above it, each over 13 um of 20 um TopMetal2 (0.65 squares at
# 0.011 ohm, 0.17 mV and 0.21 mV). The bias star at y 37 carries the bias
# band's 12.4 mA over 35 um (0.26 mV), 9 mA of it from the VCB replica's
# copy sinks. Along their straps the feet spread by 0.22 mV in row T1 and
# 0.17 mV in row T2.
rect metal7 {*}$fp(vss_spine)
rect metal7 {*}$fp(vss_pin)

# ---------------------------------------------------------------------------
# Ports, in the order of the core's .subckt line
# ---------------------------------------------------------------------------
netlabel 7 {*}$fp(vss_pin) VSS
make_ports {VCC VSS IREF LP LN OUTP OUTN BP BN OA OB VBN IBUF} [list VSS $fp(vss_pin)]

file mkdir build/layout
cd build/layout
save core
gds write core.gds
cd ../..
quit -noprompt
