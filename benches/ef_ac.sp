blodrive ef_ac bench
* ---------------------------------------------------------------------------
* ef_ac.sp : input follower response with the output stage as load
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
ac dec 50 10meg 100g
let shift = (v(xdut.bp) - v(xdut.bn)) / (v(inp) - v(inn))
let shift_db = db(shift)
meas ac low_db find shift_db at=10meg
meas ac top_db max shift_db
let peaking_db = top_db - low_db
print peaking_db
.endc
.end
