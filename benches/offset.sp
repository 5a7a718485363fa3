blodrive offset bench
* ---------------------------------------------------------------------------
* offset.sp : DC offset and gain over the offset control range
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

* control sweep
dc vofs 0.6 1.8 0.02
let vofs = v(vofsrc)
let offset = v(outp) - v(outn)
wrdata offset_dc.dat vofs offset
destroy all

* Gain at each setting, read at 1 GHz. The sweep starts there, because .ac
* inverts the npn13G2 self-heating below about 0.5 GHz.
foreach mv 0600 0700 0800 0900 1000 1100 1200 1300 1400 1500 1600 1700 1800
  let volts = $mv / 1000
  alter vofs dc = $&volts
  ac dec 20 1g 10g
  let vout = v(outp) - v(outn)
  let vsrc = v(sp) - v(sn)
  wrdata offset_ac_{$mv}.dat vout vsrc
  destroy all
end
.endc
.end
