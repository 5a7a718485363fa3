* ---------------------------------------------------------------------------
* steps.sp : ten 5 GHz amplitude steps at VOFS 1.2 V
* ---------------------------------------------------------------------------
* A deck body: model/bench.py puts the netlist ahead of it and the supply
* after it.
.csparam vddc={vdd}

* supply and reference
VCC     vcc    0    {vdd}
IREF    vcc    iref 1m

* source EMFs, 5 GHz sine around VCC - 0.2 V
VSP     sp     0    dc {vdd-0.2} sin({vdd-0.2} 0.03 5g)
VSN     sn     0    dc {vdd-0.2} sin({vdd-0.2} -0.03 5g)

* offset control
VOFS    vofsrc 0    1.2

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(sp) v(sn) v(vcc)
let step = 0
foreach amp 0.03 0.06 0.09 0.12 0.15 0.18 0.21 0.24 0.27 0.30
  let dcin = vddc - 0.2
  alter @vsp[sin] = [ $&dcin $amp 5g ]
  alter @vsn[sin] = [ $&dcin -$amp 5g ]
  tran 1p 1.4n 0 2p
  let vout = v(outp) - v(outn)
  let vsrc = v(sp) - v(sn)
  wrdata step_{$&step}.dat vout vsrc
  let supply = v(vcc)[0]
  echo supply $&supply > supply_steps.txt
  let step = step + 1
  destroy all
end
.endc
