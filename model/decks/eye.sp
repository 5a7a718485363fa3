* ---------------------------------------------------------------------------
* eye.sp : PRBS13Q at 28 GBaud through the lane or its model
* ---------------------------------------------------------------------------
* A deck body: model/bench.py puts the netlist ahead of it and the supply
* after it, and writes the pattern's PWL sources and .tran card.

* supply and reference
VCC     vcc    0    {vdd}
IREF    vcc    iref 1m

* source EMFs around VCC - 0.2 V
VSPDC   spdc   0    {vdd-0.2}
VSNDC   sndc   0    {vdd-0.2}
.include eye_source.spice

* offset control
VOFS    vofsrc 0    1.2

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vcc)
run
let vout = v(outp) - v(outn)
wrdata eye.dat vout
let supply = v(vcc)[0]
echo supply $&supply > supply_eye.txt
.endc
