* ---------------------------------------------------------------------------
* op.sp : operating point with self-heating, every node written
* ---------------------------------------------------------------------------
* A deck body: blodrive/thermal_delay.py puts the netlist ahead of it and
* the supply after it.

* supply and reference
VCC     vcc    0    {vdd}
IREF    vcc    iref 1m

* source EMFs at VCC - 0.2 V
VSP     sp     0    {vdd-0.2}
VSN     sn     0    {vdd-0.2}

* offset control
VOFS    vofsrc 0    1.2

.control
set filetype=ascii
op
let supply = v(vcc)
echo supply $&supply > supply_op.txt
write op.raw
.endc
