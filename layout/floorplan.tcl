# ---------------------------------------------------------------------------
# floorplan.tcl : bands, trunks and buses of the core
# ---------------------------------------------------------------------------
# The core is split about the vertical axis x = 0, P side on the left. Every
# leaf script draws inside its bands and meets the others only at the trunks
# and buses below, whose boxes are {x1 y1 x2 y2} in um.

# ---------------------------------------------------------------------------
# Outline
# ---------------------------------------------------------------------------
set fp(left)    -140
set fp(right)    140
set fp(bottom)     0
set fp(top)      245

# ---------------------------------------------------------------------------
# Bands, bottom to top         owner
# ---------------------------------------------------------------------------
set fp(bias)        {-120   0  120  45}  ;# bias_mirror
set fp(offset_tail) {-120  50  120  72}  ;# offset_stage, row T2
set fp(output_tail) {-120  76  120  98}  ;# output_stage, row T1
set fp(offset)      {-120 102  120 127}  ;# offset_stage
set fp(pair)        {-120 140  120 182}  ;# output_stage, with R_EE and its MIM
set fp(cascode)     {-120 182  120 202}  ;# output_stage
set fp(output)      {-120 206  120 245}  ;# output_stage, back-terminations

# R_EE's EP pad reaches up to y 187.5 within |x| < 27.3, the empty middle
# of the cascode band, which only the VCB line (Metal4) crosses.

# Reference units of the mirror sit at the centroid of the tail rows: one
# slot on the axis in each tail row is left to bias_mirror, and the unit in
# it takes the row's device height.
set fp(ref_slot_t1) { -5  76    5  98}
set fp(ref_slot_t2) { -5  50    5  72}
set fp(row_y_t1)     88.5                ;# npn origin of row T1
set fp(row_y_t2)     66.0                ;# npn origin of row T2

# ---------------------------------------------------------------------------
# Buses between the pair and offset bands, TopMetal1 (metal6)
# ---------------------------------------------------------------------------
# CN collects the P-side pair devices, the B-side offset devices, the
# N-side cascodes and the N bleed, CP the mirror set. The cascodes and the
# bleed feed each bus from its outer end, 35 mA DC at the -0.4 V end (30
# mA and 5.1 mA), so 3 um of TopMetal1 (45 mA at 15 mA/um).
set fp(bus_cn) {-110 129.0 110 132.0}
set fp(bus_cp) {-110 134.0 110 137.0}

# ---------------------------------------------------------------------------
# Trunks, Metal5 (metal5), vertical, drawn by core.tcl
# ---------------------------------------------------------------------------
# The driving leaf ends its net on the trunk's bottom, each load reaches it
# with a Metal4 line and a via4 inside the trunk's x range.
set fp(trunk_vcb) {-136   5 -132 200}
set fp(trunk_vbn) {-129   5 -125 100}
set fp(trunk_ob)  { 125   5  129 127}

# ---------------------------------------------------------------------------
# VSS
# ---------------------------------------------------------------------------
# Every tail and reference emitter-resistor foot returns to one point. Each
# tail row carries its own TopMetal1 and TopMetal2 strap (under 28 um wide)
# over the row, and core.tcl joins the straps and the bias band's star on a
# TopMetal2 spine on the axis, with the VSS pin between the two tail rows.
set fp(vss_spine) {-10 35 10 100}
set fp(vss_pin)   {-10 72 10 76}

# The tail rows' TopMetal2 straps keep 5 um apart, the kit's TM2.bR space
# beside a line wider than 5 um over a run of more than 50 um (108 um each
# side of the spine). Joined, they would make a plate over 35 um by 35 um,
# which the kit's Slt.i_TM2 wants slit. The kit's KLayout deck runs TM2.bR
# but reports no such space at 4.5 um, whether the straps are apart or
# joined by the spine, so these two boxes alone keep it.
set fp(vss_tm2_t2) {-118.0 50.5 118.0 71.5}  ;# offset_stage, row T2
set fp(vss_tm2_t1) {-119.6 76.5 119.6 98.0}  ;# output_stage, row T1

# ---------------------------------------------------------------------------
# VCC
# ---------------------------------------------------------------------------
# The bias band's Metal5 rail is doubled on TopMetal1 and TopMetal2 along
# the bottom edge, and a TopMetal2 riser on each side takes VCC up to the
# bleed of its side, below the BP and BN lines. output_stage ends each
# bleed's VCC pad on its riser.
set fp(vcc_rail)    {-139.0 0.5  139.0   3.0}
set fp(vcc_riser_p) {-139.0 0.5 -136.5 140.0}
set fp(vcc_riser_n) { 136.5 0.5  139.0 140.0}
