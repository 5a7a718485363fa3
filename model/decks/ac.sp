* ---------------------------------------------------------------------------
* ac.sp : Sdd21 and Sdd11 of the lane or its model
* ---------------------------------------------------------------------------
* A deck body: model/bench.py puts the netlist ahead of it and the supply
* after it.
.csparam vddc={vdd}

* supply and reference
VCC     vcc    0    {vdd}
IREF    vcc    iref 1m

* source EMFs at VCC - 0.2 V
VSP     sp     0    dc {vdd-0.2} ac 0.5
VSN     sn     0    dc {vdd-0.2} ac -0.5

* offset control
VOFS    vofsrc 0    1.2

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vcc)
echo supply $&supply > supply_ac.txt

* input resistance from DC sweeps of each source
destroy all
foreach source sp sn
  let dcin = vddc - 0.2
  let low = dcin - 0.005
  let high = dcin + 0.005
  dc v{$source} $&low $&high 0.005
  let vin  = v(inp) - v(inn)
  let iin  = (i(vsn) - i(vsp)) / 2
  wrdata input_dc_{$source}.dat vin iin
  destroy all
end

* .ac inverts the npn13G2 self-heating below about 0.5 GHz, so the sweep
* starts there.
ac dec 50 0.5g 100g
let vout = v(outp) - v(outn)
let vsrc = v(sp) - v(sn)
let vin  = v(inp) - v(inn)
let iin  = (i(vsn) - i(vsp)) / 2
wrdata ac.dat vout vsrc vin iin
.endc
