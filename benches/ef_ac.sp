blodrive ef_ac bench
* ---------------------------------------------------------------------------
* ef_ac.sp : input follower response with the output stage as load
* ---------------------------------------------------------------------------
.param vdd=3.3 vofs=1.2
.include driver.spice
.csparam vddc={vdd}

* supply and reference
VCC     vcc   0     {vdd}
IREF    vcc   iref  1m

* source EMFs at VCC - 0.2 V
VSP     sp    0     dc {vdd-0.2} ac 0.5 sin({vdd-0.2} 0 1meg)
VSN     sn    0     dc {vdd-0.2} ac -0.5 sin({vdd-0.2} 0 1meg)

* offset control
VOFS    vofsrc 0    {vofs}

* The post step takes the peaking over the DC level. .ac inverts the
* npn13G2 self-heating below about 0.5 GHz, so the response there comes
* from DC sweeps of each source and from small sines settled in transients.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(xdut.bp) v(xdut.bn)
let dcin = vddc - 0.2

* DC level, one source at a time
foreach source sp sn
  let low = dcin - 0.005
  let high = dcin + 0.005
  dc v{$source} $&low $&high 0.005
  let vout = v(xdut.bp) - v(xdut.bn)
  let vin = v(inp) - v(inn)
  wrdata ef_dc_{$source}.dat vout vin
  destroy all
  let dcin = vddc - 0.2
end

* response above 0.5 GHz
ac dec 50 0.5g 100g
let vout = v(xdut.bp) - v(xdut.bn)
let vin = v(inp) - v(inn)
wrdata ef_ac.dat vout vin
destroy all

* 5 mV sines on each side, 50 ns to settle, then two periods
foreach hz 20000000 60000000 200000000
  let dcin = vddc - 0.2
  alter @vsp[sin] = [ $&dcin 0.005 $hz ]
  alter @vsn[sin] = [ $&dcin -0.005 $hz ]
  let step = 0.01 / $hz
  let stop = 50e-9 + 2 / $hz
  tran $&step $&stop 0 $&step
  let vout = v(xdut.bp) - v(xdut.bn)
  let vin = v(inp) - v(inn)
  wrdata ef_sine_{$hz}.dat vout vin
  destroy all
end
.endc
.end
