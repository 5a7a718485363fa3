blodrive power bench
* ---------------------------------------------------------------------------
* power.sp : supply power after a ramp, idle inputs
* ---------------------------------------------------------------------------
.param vdd=3.3 vofs=1.2
.include driver.spice

* supply ramp and reference
VCC     vcc   0     pwl(0 0 20n {vdd})
IREF    vcc   iref  pwl(0 0 20n 1m)

* idle source EMFs at VCC - 0.2 V
VSP     sp    0     pwl(0 0 20n {vdd-0.2})
VSN     sn    0     pwl(0 0 20n {vdd-0.2})

* offset control
VOFS    vofsrc 0    pwl(0 0 20n {vofs})

.control
save v(vcc) i(vcc) v(outp) v(outn)
* Gear integration, because the trapezoidal rule stalled at slow_hot while
* the supply ramped (timestep too small at 15.8 ns).
option method=gear
tran 0.1n 300n 0 1n uic
meas tran supply_a avg i(vcc) from=200n to=300n
meas tran supply_v avg v(vcc) from=200n to=300n
let power_mw = -supply_a * supply_v * 1000
print power_mw
.endc
.end
