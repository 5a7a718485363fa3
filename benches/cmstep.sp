blodrive cmstep bench
* ---------------------------------------------------------------------------
* cmstep.sp : output common-mode step through the cascodes' loop
* ---------------------------------------------------------------------------
.param vdd=3.3 vofs=1.2 istep=2m
.include driver.spice
.csparam istepc={istep}

* supply and reference
VCC     vcc   0     {vdd}
IREF    vcc   iref  1m

* idle source EMFs at VCC - 0.2 V
VSP     sp    0     {vdd-0.2}
VSN     sn    0     {vdd-0.2}

* offset control
VOFS    vofsrc 0    {vofs}

* Equal current steps into both outputs, 50 ps edge at 1 ns. A 20 ps edge
* rings the coil against the pad and cascode capacitance near 28 GHz, about
* 12 % with VCB held by an ideal 100 pF, which is the passive network and no
* loop.
VSTEP   step  0     pwl(0 0 1n 0 1.05n 1)
GINJP   0     outp  step  0     {istep}
GINJN   0     outn  step  0     {istep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(step)
tran 1p 5n 0 2p
let cm = (v(outp) + v(outn)) / 2
let drive = istepc * v(step)
wrdata cmstep.dat cm drive
.endc
.end
