blodrive mirror_loop bench
* ---------------------------------------------------------------------------
* mirror_loop.sp : beta-helper loop gain and bias levels in the lane
* ---------------------------------------------------------------------------
.param vdd=3.3 vofs=1.2
.include driver.spice
.csparam rshc={rsh_rppd}

* supply and reference
VCC     vcc   0     {vdd}
IREF    vcc   iref  1m

* idle source EMFs at VCC - 0.2 V
VSP     sp    0     {vdd-0.2}
VSN     sn    0     {vdd-0.2}

* offset control
VOFS    vofsrc 0    {vofs}

* AC probes at both ends of XRC (RCOL to REF). The names are the extracted
* core's (xbias_ref for xbias.ref), because the lane runs on the drawn core.
IPREF   0     xdut.xcore.xbias_ref   dc 0 ac 0
IPCOL   0     xdut.xcore.xbias_rcol  dc 0 ac 0

.control
set num_threads=1
save xdut.vbn xdut.xcore.vcb xdut.ob xdut.xcore.xbias_ref xdut.xcore.xbias_rcol

* ---------------------------------------------------------------------------
* bias levels
* ---------------------------------------------------------------------------
op
set op_plot = $curplot
let vbn_v = v(xdut.vbn)
let vcb_v = v(xdut.xcore.vcb)
let ob_v  = v(xdut.ob)
print vbn_v vcb_v ob_v

* XRC carries IREF less the base currents of the OB follower and the helper,
* the two single devices that keep their names in the extracted core, and
* less XRPD's current. XRPD (0.5 um by 96 um) is taken at the corner's sheet
* resistance plus the kit's 35 ohm um at each end, without its 1 % rise at
* 85 C.
let rpd = rshc * 96e-6 / 0.506e-6 + 70e-6 / 0.5e-6
let column_a = 1m - @q.xdut.xcore.xbias_xqf.qnpn13g2[ib] - @q.xdut.xcore.xbias_xqh.qnpn13g2[ib] - v(xdut.xcore.xbias_ref) / rpd
let rc = (v(xdut.xcore.xbias_ref) - v(xdut.xcore.xbias_rcol)) / column_a

* ---------------------------------------------------------------------------
* loop gain, broken between XRC and the REF node
* ---------------------------------------------------------------------------
* Every element stays in place. Current probes at REF and RCOL give the lane's
* 2 x 2 impedance there, XRC is taken out of it as 1/R, and Middlebrook's
* voltage and current ratios follow for a break at the REF end of XRC.
* Accuracy limit: XRC counts as a pure resistance, R from its DC drop over its
* current, and its end capacitances stay with REF and RCOL.
alter ipref acmag = 1
alter ipcol acmag = 0
ac dec 50 1k 100g
set ref_plot = $curplot
let z11 = v(xdut.xcore.xbias_ref)
let z21 = v(xdut.xcore.xbias_rcol)

alter ipref acmag = 0
alter ipcol acmag = 1
ac dec 50 1k 100g
let z11 = {$ref_plot}.z11
let z21 = {$ref_plot}.z21
let z12 = v(xdut.xcore.xbias_ref)
let z22 = v(xdut.xcore.xbias_rcol)

* lane admittance, then the lane without XRC
let det = z11 * z22 - z12 * z21
let y11 = z22 / det
let y12 = -z12 / det
let y21 = -z21 / det
let y22 = z11 / det
let rc = {$op_plot}.rc
let yr = 1 / rc
let n11 = y11 - yr
let n12 = y12 + yr
let n21 = y21 + yr
let n22 = y22 - yr

* Middlebrook ratios and their combination
let ratio = -(n11 + n21) / (n12 + n22)
let voltage_loop = -ratio + (n11 + n12 * ratio) / yr
let ratio = (yr - n21) / (n22 + yr)
let current_loop = yr * (1 - ratio) / (n11 + n12 * ratio)
let loop = (voltage_loop * current_loop - 1) / (voltage_loop + current_loop + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover_hz when loop_db = 0 fall = 1
meas ac crossover_phase_deg find loop_deg at = crossover_hz
let phase_margin_deg = 180 + crossover_phase_deg
let crossover_ghz = crossover_hz / 1g
let low_db = loop_db[0]
echo "XRC $&rc ohm, loop $&low_db dB at 1 kHz"
print phase_margin_deg crossover_ghz
.endc
.end
