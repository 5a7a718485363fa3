blodrive pam4 bench
* ---------------------------------------------------------------------------
* pam4.sp : 28 GBaud PAM-4 eye, order-3 de Bruijn sequence
* ---------------------------------------------------------------------------
.param vdd=3.3 vofs=1.2
.include driver.spice

* supply and reference
VCC     vcc   0     {vdd}
IREF    vcc   iref  1m

* source EMFs around VCC - 0.2 V, 10 ps edges
VSPDC   spdc  0     {vdd-0.2}
VSNDC   sndc  0     {vdd-0.2}
.include ../build/pam4_source.spice

* offset control
VOFS    vofsrc 0    {vofs}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.5p 2.75n 0 1p
let vout = v(outp) - v(outn)
wrdata pam4.dat vout
.endc
.end
