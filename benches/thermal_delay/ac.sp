* ---------------------------------------------------------------------------
* ac.sp : Sdd21 with self-heating, from 0.5 GHz only
* ---------------------------------------------------------------------------
* A deck body: blodrive/thermal_delay.py puts the netlist ahead of it and
* the supply after it. ngspice 45 inverts the npn13G2 self-heating in .ac,
* so this sweep starts above the thermal doublet and serves only as the
* check above 1 GHz.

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
ac dec 50 0.5g 40g
let vout = v(outp) - v(outn)
let vsrc = v(sp) - v(sn)
wrdata ac.dat vout vsrc
.endc
