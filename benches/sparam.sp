blodrive sparam bench
* ---------------------------------------------------------------------------
* sparam.sp : Sdd21, Sdd11 and group delay into the EAM load
* ---------------------------------------------------------------------------
.param vdd=3.3 vofs=1.2
.include ../spice/blodrive.spice
.include ../spice/load.spice

* supply and reference
VCC     vcc   0     {vdd}
IREF    vcc   iref  1m

* 100 ohm differential source at VCC - 0.2 V
VSP     sp    0     dc {vdd-0.2} ac 0.5
VSN     sn    0     dc {vdd-0.2} ac -0.5
RSP     sp    inp   50
RSN     sn    inn   50
XPADS   inp   inn   0     input_pads

* offset control through its source impedance
VOFS    vofsrc 0    {vofs}
ROFS    vofsrc vofs 1k

XDUT    vcc 0 inp inn outp outn vofs iref blodrive
XLOAD   outp outn 0 eam_load

.control
set wr_singlescale
set wr_vecnames
op
ac dec 50 10meg 100g
let vout = v(outp) - v(outn)
let vsrc = v(sp) - v(sn)
let vin  = v(inp) - v(inn)
let iin  = (i(vsn) - i(vsp)) / 2
wrdata sparam.dat vout vsrc vin iin
.endc
.end
