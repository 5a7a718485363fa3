* ---------------------------------------------------------------------------
* dc.sp : offset, common mode and bias over the control range
* ---------------------------------------------------------------------------
* A deck body: model/bench.py puts the netlist ahead of it and the supply
* after it.

* supply and reference
VCC     vcc    0    {vdd}
IREF    vcc    iref 1m

* source EMFs at VCC - 0.2 V
VSP     sp     0    {vdd-0.2}
VSN     sn     0    {vdd-0.2}

* offset control
VOFS    vofsrc 0    1.2

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vcc)
echo supply $&supply > supply_dc.txt
dc vofs 0.6 1.8 0.02
let vpin    = v(vofs)
let offset  = v(outp) - v(outn)
let vcm     = (v(outp) + v(outn)) / 2
let iofs    = (v(vofsrc) - v(vofs)) / 1k
let vref    = v(iref)
let isupply = -i(vcc)
let vinp    = v(inp)
wrdata dc.dat vpin offset vcm iofs vref isupply vinp
.endc
