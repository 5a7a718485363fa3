blodrive ef_ac bench
* ---------------------------------------------------------------------------
* ef_ac.sp : input follower response with the output stage as load
* ---------------------------------------------------------------------------
.param vdd=3.3 vofs=1.2
.include driver.spice

* supply and reference
VCC     vcc   0     {vdd}
IREF    vcc   iref  1m

* source EMFs at VCC - 0.2 V
VSP     sp    0     dc {vdd-0.2} ac 0.5
VSN     sn    0     dc {vdd-0.2} ac -0.5

* offset control
VOFS    vofsrc 0    {vofs}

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
