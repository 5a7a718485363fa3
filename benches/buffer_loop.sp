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

* probes at both ends of XR2 (OA to FB)
IPFB    0     xdut.xbuf.fb  dc 0 sin(0 0 1meg)
IPOA    0     xdut.oa       dc 0 sin(0 0 1meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
destroy all

* ---------------------------------------------------------------------------
* loop gain, broken between XR2 and the gate of XM6
* ---------------------------------------------------------------------------
* Every element stays in place. Current probes at FB and OA give the lane's
* 2 x 2 impedance there, and the post step takes XR2 out of it as 1/R, R
* being the resistor's DC value at the operating point. The crossover lies
* near 20 MHz, where .ac inverts the npn13G2 self-heating, so the
* impedances come from small sines settled in transients and projected over
* whole periods.

* DC value of XR2 and the loop at DC
* The DC sweeps run before any transient: started after one, a sweep has
* come to rest on another bias point, with OB 17 mV high.
echo > buffer_resistance.txt
foreach mv 0600 1200 1800
  let volts = $mv / 1000
  alter vofs dc = $&volts
  op
  let r2 = @n.xdut.xbuf.xr2.nr1[r_dc]
  echo "$mv = $&r2" >> buffer_resistance.txt
  destroy all
  foreach probe fb oa
    dc ip{$probe} -10u 10u 10u
    let fb = v(xdut.xbuf.fb)
    let oa = v(xdut.oa)
    wrdata buffer_dc_{$mv}_{$probe}.dat fb oa
    destroy all
  end
end

* 10 uA sines at each probe in turn, 50 ns to settle, then two periods
foreach mv 0600 1200 1800
  let volts = $mv / 1000
  alter vofs dc = $&volts
  foreach hz 8000000 11000000 15000000 21000000 29000000 40000000
    foreach probe fb oa
      alter @ip{$probe}[sin] = [ 0 10u $hz ]
      let step = 0.02 / $hz
      let stop = 50e-9 + 2 / $hz
      tran $&step $&stop 0 $&step
      let fb = v(xdut.xbuf.fb)
      let oa = v(xdut.oa)
      let drive = 10u * sin(2 * pi * $hz * time)
      wrdata buffer_{$mv}_{$probe}_{$hz}.dat fb oa drive
      alter @ip{$probe}[sin] = [ 0 0 $hz ]
      destroy all
    end
  end
end
.endc
.end
