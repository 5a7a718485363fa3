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

* probes at both ends of XRC (RCOL to REF). The names are the extracted
* core's (xbias_ref for xbias.ref), because the lane runs on the drawn core.
IPREF   0     xdut.xcore.xbias_ref   dc 0 ac 0 sin(0 0 1meg)
IPCOL   0     xdut.xcore.xbias_rcol  dc 0 ac 0 sin(0 0 1meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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

echo "xrc = $&rc" > mirror_resistance.txt
destroy all

* ---------------------------------------------------------------------------
* loop gain, broken between XRC and the REF node
* ---------------------------------------------------------------------------
* Every element stays in place. Current probes at REF and RCOL give the lane's
* 2 x 2 impedance there, and the post step takes XRC out of it as 1/R.
* Accuracy limit: XRC counts as a pure resistance, R from its DC drop over its
* current, and its end capacitances stay with REF and RCOL.
* The crossover lies above 1 GHz, so it is read from .ac above 0.5 GHz,
* where .ac holds. Below, the loop gain comes from DC sweeps and small
* sines settled in transients, and the post step shows that it stays above
* 0 dB there.

* loop at DC, before any transient
foreach probe ref col
  dc ip{$probe} -10u 10u 10u
  let ref = v(xdut.xcore.xbias_ref)
  let col = v(xdut.xcore.xbias_rcol)
  wrdata mirror_dc_{$probe}.dat ref col
  destroy all
end

* crossover
foreach probe ref col
  alter ip{$probe} acmag = 1
  ac dec 50 0.5g 100g
  let ref = v(xdut.xcore.xbias_ref)
  let col = v(xdut.xcore.xbias_rcol)
  wrdata mirror_ac_{$probe}.dat ref col
  alter ip{$probe} acmag = 0
  destroy all
end

* 10 uA sines below 0.5 GHz at each probe in turn, 50 ns to settle
foreach hz 30000000 100000000 250000000
  foreach probe ref col
    alter @ip{$probe}[sin] = [ 0 10u $hz ]
    let step = 0.02 / $hz
    let stop = 50e-9 + 2 / $hz
    tran $&step $&stop 0 $&step
    let ref = v(xdut.xcore.xbias_ref)
    let col = v(xdut.xcore.xbias_rcol)
    let drive = 10u * sin(2 * pi * $hz * time)
    wrdata mirror_{$probe}_{$hz}.dat ref col drive
    alter @ip{$probe}[sin] = [ 0 0 $hz ]
    destroy all
  end
end
.endc
.end
