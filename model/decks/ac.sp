* ---------------------------------------------------------------------------
* ac.sp : Sdd21 and Sdd11 of the lane or its model
* ---------------------------------------------------------------------------
* A deck body: model/bench.py puts the netlist ahead of it and the supply
* after it.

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
ac dec 50 10meg 100g
let vout = v(outp) - v(outn)
let vsrc = v(sp) - v(sn)
let vin  = v(inp) - v(inn)
let iin  = (i(vsn) - i(vsp)) / 2
wrdata ac.dat vout vsrc vin iin
.endc
