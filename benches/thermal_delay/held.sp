* ---------------------------------------------------------------------------
* held.sp : Sdd21 with every npn13G2 held at its own temperature
* ---------------------------------------------------------------------------
* A deck body: blodrive/thermal_delay.py puts the held netlist ahead of it
* and the supply after it. Without self-heating .ac is right at every
* frequency, so this sweep starts at 1 MHz.

* supply and reference
VCC     vcc    0    {vdd}
IREF    vcc    iref 1m

* source EMFs at VCC - 0.2 V
VSP     sp     0    dc {vdd-0.2} ac 0.5
VSN     sn     0    dc {vdd-0.2} ac -0.5

* offset control
VOFS    vofsrc 0    1.2

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
op
let supply = v(vcc)
echo supply $&supply > supply_held.txt
write held_op.raw
ac dec 50 1meg 40g
let vout = v(outp) - v(outn)
let vsrc = v(sp) - v(sn)
wrdata held.dat vout vsrc
.endc
