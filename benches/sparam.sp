blodrive sparam bench
* ---------------------------------------------------------------------------
* sparam.sp : Sdd21, Sdd11 and group delay into the EAM load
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

* .ac inverts the npn13G2 self-heating below about 0.5 GHz. Sdd11 and Sdd21
* there come from DC sweeps of each source and from small sines settled in
* transients. gd_dev_ps alone is still read from .ac from 0.1 GHz, as its
* stretch row defines it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DC, one source at a time
foreach source sp sn
  let dcin = vddc - 0.2
  let low = dcin - 0.005
  let high = dcin + 0.005
  dc v{$source} $&low $&high 0.005
  let vout = v(outp) - v(outn)
  let vsrc = v(sp) - v(sn)
  let vin  = v(inp) - v(inn)
  let iin  = (i(vsn) - i(vsp)) / 2
  wrdata sparam_dc_{$source}.dat vout vsrc vin iin
  destroy all
end

* sweep
ac dec 50 10meg 100g
let vout = v(outp) - v(outn)
let vsrc = v(sp) - v(sn)
let vin  = v(inp) - v(inn)
let iin  = (i(vsn) - i(vsp)) / 2
wrdata sparam.dat vout vsrc vin iin
destroy all

* 5 mV sines on each side, 50 ns to settle, then two periods
save v(outp) v(outn) v(sp) v(sn) v(inp) v(inn) i(vsp) i(vsn)
foreach hz 20000000 60000000 200000000
  let dcin = vddc - 0.2
  alter @vsp[sin] = [ $&dcin 0.005 $hz ]
  alter @vsn[sin] = [ $&dcin -0.005 $hz ]
  let step = 0.01 / $hz
  let stop = 50e-9 + 2 / $hz
  tran $&step $&stop 0 $&step
  let vout = v(outp) - v(outn)
  let vsrc = v(sp) - v(sn)
  let vin  = v(inp) - v(inn)
  let iin  = (i(vsn) - i(vsp)) / 2
  wrdata sparam_sine_{$hz}.dat vout vsrc vin iin
  destroy all
end
.endc
.end
