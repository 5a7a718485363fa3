blodrive vce bench
* ---------------------------------------------------------------------------
* vce.sp : collector-emitter voltages at 1.0 Vppd and both offset ends
* ---------------------------------------------------------------------------
.param vdd=3.3 vofs=1.2
.include driver.spice
.csparam vddc={vdd}

* supply and reference
VCC     vcc   0     {vdd}
IREF    vcc   iref  1m

* source EMFs, 5 GHz sine around VCC - 0.2 V
VSP     sp    0     dc {vdd-0.2} ac 0.5 sin({vdd-0.2} 0.1 5g)
VSN     sn    0     dc {vdd-0.2} ac -0.5 sin({vdd-0.2} -0.1 5g)

* offset control
VOFS    vofsrc 0    {vofs}

.control
set filetype=ascii
let dcin = vddc - 0.2

* both offset ends
foreach label low high
  strcmp ishigh $label high
  alter vofs dc = 0.6
  if $ishigh = 0
    alter vofs dc = 1.8
  end

* Output common mode less VCB at this end, idle.
  op
  let cm_less_vcb = (v(outp) + v(outn)) / 2 - v(xdut.xcore.vcb)
  echo "cm_less_vcb_{$label}_v = $&cm_less_vcb"

* Set the drive for 1.0 Vppd at the output from the gain at 5 GHz.
  ac lin 1 5g 5g
  let gain = mag((v(outp) - v(outn)) / (v(sp) - v(sn)))
  let drive = 0.25 / gain
  echo "drive_$label $&drive V per side for 1.0 Vppd"
  alter @vsp[sin] = [ $&dcin $&drive 5g ]
  alter @vsn[sin] = [ $&dcin -$&drive 5g ]
  tran 1p 1.2n 0 2p
  write vce_{$label}.raw
  destroy all
end
.endc
.end
