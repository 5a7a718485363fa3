blodrive sparam bench
* ---------------------------------------------------------------------------
* sparam.sp : Sdd21, Sdd11 and group delay into the EAM load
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
set wr_singlescale
set wr_vecnames
ac dec 50 10meg 100g
let vout = v(outp) - v(outn)
let vsrc = v(sp) - v(sn)
let vin  = v(inp) - v(inn)
let iin  = (i(vsn) - i(vsp)) / 2
wrdata sparam.dat vout vsrc vin iin
.endc
.end
