blodrive compression bench
* ---------------------------------------------------------------------------
* compression.sp : stepped 5 GHz sine at three offset settings
* ---------------------------------------------------------------------------
.param vdd=3.3 vofs=1.2
.include driver.spice
.csparam vddc={vdd}

* supply and reference
VCC     vcc   0     {vdd}
IREF    vcc   iref  1m

* source EMFs, 5 GHz sine around VCC - 0.2 V
VSP     sp    0     dc {vdd-0.2} sin({vdd-0.2} 0.03 5g)
VSN     sn    0     dc {vdd-0.2} sin({vdd-0.2} -0.03 5g)

* offset control
VOFS    vofsrc 0    {vofs}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(sp) v(sn)
echo 0.4e-9 1.4e-9 > compression_window.txt

* ten amplitude steps at each offset setting
foreach label mid low high
  strcmp islow $label low
  strcmp ishigh $label high
  alter vofs dc = 1.2
  if $islow = 0
    alter vofs dc = 0.6
  end
  if $ishigh = 0
    alter vofs dc = 1.8
  end
  let step = 0
  foreach amp 0.03 0.06 0.09 0.12 0.15 0.18 0.21 0.24 0.27 0.30
    let dcin = vddc - 0.2
    alter @vsp[sin] = [ $&dcin $amp 5g ]
    alter @vsn[sin] = [ $&dcin -$amp 5g ]
    tran 1p 1.4n 0 2p
    let vout = v(outp) - v(outn)
    let vsrc = v(sp) - v(sn)
    wrdata compression_{$label}_{$&step}.dat vout vsrc
    let step = step + 1
    destroy all
  end
end
.endc
.end
