blodrive buffer_loop bench
* ---------------------------------------------------------------------------
* buffer_loop.sp : offset buffer loop gain and transfer in the lane
* ---------------------------------------------------------------------------
.param vdd=3.3 vofs=1.2
.include driver.spice

* supply and reference
VCC     vcc   0     {vdd}
IREF    vcc   iref  1m

* idle source EMFs at VCC - 0.2 V
VSP     sp    0     {vdd-0.2}
VSN     sn    0     {vdd-0.2}

* offset control
VOFS    vofsrc 0    {vofs}

* AC probes at both ends of XR2 (OA to FB)
IPFB    0     xdut.xbuf.fb  dc 0 ac 0
IPOA    0     xdut.oa       dc 0 ac 0

.control
set num_threads=1
save vofs xdut.oa xdut.ob xdut.xbuf.fb

* transfer at the control ends
dc vofs 0.6 1.8 0.6
let transfer = v(xdut.oa) - v(xdut.ob)
let oa_ob_low_v  = transfer[0]
let oa_ob_v      = transfer[1]
let oa_ob_high_v = transfer[2]
print oa_ob_low_v oa_ob_v oa_ob_high_v

* attenuation at 1.2 V
dc vofs 1.19 1.21 0.02
let transfer = v(xdut.oa) - v(xdut.ob)
let gain_k = (transfer[1] - transfer[0]) / (v(vofs)[1] - v(vofs)[0])
print gain_k

* ---------------------------------------------------------------------------
* loop gain, broken between XR2 and the gate of XM6
* ---------------------------------------------------------------------------
* Every element stays in place. Current probes at FB and OA give the lane's
* 2 x 2 impedance there, XR2 is taken out of it as 1/R, and Middlebrook's
* voltage and current ratios follow for a break at the FB end of XR2.
* Accuracy limit: XR2 counts as a pure resistance, R from the FB admittance at
* 10 Hz where the gate draws nothing, and its end capacitances stay with FB and OA.
set margin_list = ( )
foreach control 0.6 1.2 1.8
  alter vofs dc = $control

  alter ipfb acmag = 1
  alter ipoa acmag = 0
  ac dec 50 10 10g
  set fb_plot = $curplot
  let z11 = v(xdut.xbuf.fb)
  let z21 = v(xdut.oa)

  alter ipfb acmag = 0
  alter ipoa acmag = 1
  ac dec 50 10 10g
  let z11 = {$fb_plot}.z11
  let z21 = {$fb_plot}.z21
  let z12 = v(xdut.xbuf.fb)
  let z22 = v(xdut.oa)

  * lane admittance, then the lane without XR2
  let det = z11 * z22 - z12 * z21
  let y11 = z22 / det
  let y12 = -z12 / det
  let y21 = -z21 / det
  let y22 = z11 / det
  let r2 = 1 / real(y11[0])
  let yr = 1 / r2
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
  let margin = 180 + crossover_phase_deg
  let low_db = loop_db[0]
  echo "VOFS $control V: XR2 $&r2 ohm, loop $&low_db dB at 10 Hz, margin $&margin deg"
  set margin_list = ( $margin_list $&margin )
end
compose margins values $margin_list
let phase_margin_deg = vecmin(margins)
print phase_margin_deg
.endc
.end
