blodrive powerup bench
* ---------------------------------------------------------------------------
* powerup.sp : start-up with the reference current late and absent
* ---------------------------------------------------------------------------
.param vdd=3.3 vofs=1.2
.include driver.spice
.csparam vddc={vdd}
.csparam sourcec={vdd-0.2}

* supply first, then the reference current over one microsecond
VCC     vcc   0     pwl(0 0 20n {vdd})
IREF    vcc   iref  pwl(0 0 100n 0 1.1u 1m)

* idle source EMFs ramp to VCC - 0.2 V
VSP     sp    0     pwl(0 0 20n {vdd-0.2})
VSN     sn    0     pwl(0 0 20n {vdd-0.2})

* offset control, present from the start
VOFS    vofsrc 0    {vofs}

.control
set num_threads=1
set filetype=ascii

* Every node is saved (no save list), so the Vce scan reads the collector and
* emitter of every npn13G2 whether the core is extracted or schematic.

* ---------------------------------------------------------------------------
* reference current late
* ---------------------------------------------------------------------------
tran 0.1n 1.4u 0 1n uic
write powerup_iref.raw
let cm = (v(outp) + v(outn)) / 2
let offset = v(outp) - v(outn)
meas tran powerup_vbn_v avg v(xdut.vbn) from=1.3u to=1.4u
meas tran powerup_vcb_v avg v(xdut.xcore.vcb) from=1.3u to=1.4u
meas tran powerup_cm_v avg cm from=1.3u to=1.4u
meas tran powerup_offset_v avg offset from=1.3u to=1.4u
destroy all

* ---------------------------------------------------------------------------
* reference current absent
* ---------------------------------------------------------------------------
alter @iref[pwl] = [ 0 0 600n 0 ]
tran 0.1n 600n 0 1n uic
write powerup_noiref.raw
let cm = (v(outp) + v(outn)) / 2
let offset = v(outp) - v(outn)
meas tran noiref_powerup_vbn_v avg v(xdut.vbn) from=500n to=600n
meas tran noiref_powerup_vcb_v avg v(xdut.xcore.vcb) from=500n to=600n
meas tran noiref_powerup_cm_v avg cm from=500n to=600n
meas tran noiref_powerup_offset_v avg offset from=500n to=600n
destroy all

* ---------------------------------------------------------------------------
* operating point for comparison
* ---------------------------------------------------------------------------
alter @vcc[pwl] = [ 0 $&vddc 1 $&vddc ]
alter @vsp[pwl] = [ 0 $&sourcec 1 $&sourcec ]
alter @vsn[pwl] = [ 0 $&sourcec 1 $&sourcec ]
alter @iref[pwl] = [ 0 1m 1 1m ]
op
let vbn = v(xdut.vbn)
let vcb = v(xdut.xcore.vcb)
let cm = (v(outp) + v(outn)) / 2
let offset = v(outp) - v(outn)
echo "operating point: VBN $&vbn V, VCB $&vcb V, output CM $&cm V, offset $&offset V"
.endc
.end
