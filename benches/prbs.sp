blodrive prbs bench
* ---------------------------------------------------------------------------
* prbs.sp : PRBS13Q record at 28 GBaud on the transistors
* ---------------------------------------------------------------------------
.param vdd=3.3 vofs=1.2
.include driver.spice

* supply and reference
VCC     vcc    0      {vdd}
IREF    vcc    iref   1m

* source EMFs around VCC - 0.2 V, each a scaled copy of the 1 Vpp pattern
VSPDC   spdc   0      {vdd-0.2} ac 0.5
VSNDC   sndc   0      {vdd-0.2} ac -0.5
ESP     sp     spdc   pattern 0  0
ESN     sn     sndc   pattern 0  0
.include ../build/prbs_source.spice

* offset control
VOFS    vofsrc 0      {vofs}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* drive for 0.8 Vppd at the output
* Sized from Sdd21 at 1 GHz, where gain_db is read, because below about
* 0.5 GHz ngspice's ac analysis inverts the HBT self-heating.
ac lin 1 1g 1g
let sdd21      = mag(2 * (v(outp) - v(outn)))
let gain_db    = db(sdd21)
let drive      = 0.8 / sdd21
let drive_n    = -drive
alter esp gain = $&drive
alter esn gain = $&drive_n
echo gain_db = $&gain_db > prbs_drive.txt
echo drive_v = $&drive >> prbs_drive.txt

* record, with the .tran card of the pattern file
run
let vout = v(outp) - v(outn)
wrdata prbs.dat vout
.endc
.end
