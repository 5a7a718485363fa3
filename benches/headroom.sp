blodrive headroom bench
* ---------------------------------------------------------------------------
* headroom.sp : operating points, stack budget and mirror ratios
* ---------------------------------------------------------------------------
.param vdd=3.3 vofs=1.2
.include driver.spice
.options savecurrents

* supply and reference
VCC     vcc   0     {vdd}
IREF    vcc   iref  1m

* idle source EMFs at VCC - 0.2 V
VSP     sp    0     {vdd-0.2}
VSN     sn    0     {vdd-0.2}

* offset control
VOFS    vofsrc 0    {vofs}

.control
set filetype=ascii
op
write headroom.raw

* stack budget at 1.0 Vppd and the nominal offset
let vbe_sum_v      = v(inp) - v(xdut.xcore.xout.ep)
let pair_emitter_v = v(xdut.xcore.xout.ep)
let output_cm_v    = (v(outp) + v(outn)) / 2
let trough_v       = output_cm_v - abs(v(outp) - v(outn)) / 2 - 0.25
let room_v         = trough_v - pair_emitter_v - 0.045
let cp_v           = v(xdut.xcore.cp)
let cn_v           = v(xdut.xcore.cn)
let ot_v           = v(xdut.xcore.xofs.ot)
let vcb_v          = v(xdut.xcore.vcb)
let cm_less_vcb_v  = output_cm_v - vcb_v
print vbe_sum_v pair_emitter_v output_cm_v trough_v room_v cp_v cn_v ot_v vcb_v cm_less_vcb_v
.endc
.end
