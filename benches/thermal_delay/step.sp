* ---------------------------------------------------------------------------
* step.sp : small differential step with self-heating, 100 ns record
* ---------------------------------------------------------------------------
* A deck body: blodrive/thermal_delay.py puts the netlist ahead of it and
* the supply after it. The edge is at 1 ns and 10 ps long. Each EMF moves
* by only 5 mV, because at 25 mV the lane's compression already takes about
* 0.3 % off the settled gain. The time step is capped at 50 ps, which fits
* the tail as closely as 20 ps does.

* supply and reference
VCC     vcc    0    {vdd}
IREF    vcc    iref 1m

* source EMFs at VCC - 0.2 V, stepping apart
VSP     sp     0    pwl(0 {vdd-0.2} 1n {vdd-0.2} 1.01n {vdd-0.2+0.005})
VSN     sn     0    pwl(0 {vdd-0.2} 1n {vdd-0.2} 1.01n {vdd-0.2-0.005})

* offset control
VOFS    vofsrc 0    1.2

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(sp) v(sn) v(vcc)
tran 1p 101n 0 50p
let vout = v(outp) - v(outn)
let vsrc = v(sp) - v(sn)
wrdata step.dat vout vsrc
let supply = v(vcc)[0]
echo supply $&supply > supply_step.txt
.endc
