buffer_loop
* ---------------------------------------------------------------------------
* buffer_loop.sp : loop gain and transfer of offset_buffer
* ---------------------------------------------------------------------------
.param vdd = 3.3
.param vcp = 0.9
.include ../build/xschem/offset_buffer.spice

* ---------------------------------------------------------------------------
* supply, references and control
* ---------------------------------------------------------------------------
vcc     vcc     0       {vdd}
vob     ob      0       1.22
ibuf    ibuf    0       100u
vctl    ctl     0       1.2
rctl    ctl     vofs    1k

xdut    vcc 0 vofs ob ibuf oa   offset_buffer
cwire   oa      0       10f

* ---------------------------------------------------------------------------
* offset pair
* ---------------------------------------------------------------------------
* The collectors sit at the CP level of the output stage. Tied to VCC through
* 25 ohm they would pass BVceo, and avalanche would reverse the base current.
xqa1    cpa     oa      ea      0       npn13G2 Nx=5
xqa2    cpa     oa      ea      0       npn13G2 Nx=5
xqa3    cpa     oa      ea      0       npn13G2 Nx=5
xqa4    cpa     oa      ea      0       npn13G2 Nx=5
xqb1    cpb     ob      eb      0       npn13G2 Nx=5
xqb2    cpb     ob      eb      0       npn13G2 Nx=5
xqb3    cpb     ob      eb      0       npn13G2 Nx=5
xqb4    cpb     ob      eb      0       npn13G2 Nx=5
xrea    ea      tail    0       rppd w=60e-6 l=0.65e-6 b=0 m=1
xreb    eb      tail    0       rppd w=60e-6 l=0.65e-6 b=0 m=1
itail   tail    0       20m
vcpa    cpa     0       {vcp}
vcpb    cpb     0       {vcp}

* Start near the operating point. Without it the ideal tail drives its node
* far below ground in the first iterations, and the hot corners hit a
* singular matrix on the way.
.nodeset v(tail)=0.35 v(ea)=0.4 v(eb)=0.4 v(oa)=1.27 v(ibuf)=2.2

* ---------------------------------------------------------------------------
* loop break at the inverting input
* ---------------------------------------------------------------------------
* The inductor carries the DC feedback once the cell's own series resistor
* is opened in the control block, so the operating point does not move.
lbreak  oa      xdut.fb 1g
cinject xdut.fb inject  1
vinject inject  0       dc 0 ac 1

.control
set num_threads = 1

* transfer at the control ends
dc vctl 0.6 1.8 0.6
let transfer = v(oa) - v(ob)
meas dc transfer_low  find transfer at = 0.6
meas dc transfer_mid  find transfer at = 1.2
meas dc transfer_high find transfer at = 1.8
let oa_ob_low_v  = transfer_low
let oa_ob_v      = transfer_mid
let oa_ob_high_v = transfer_high
print oa_ob_low_v oa_ob_v oa_ob_high_v

* gain, input resistance and supply at 1.2 V
dc vctl 1.19 1.21 0.02
let transfer = v(oa) - v(ob)
let gain_k = (transfer[1] - transfer[0]) / (v(vofs)[1] - v(vofs)[0])
let vofs_rin_kohm = -(v(vofs)[1] - v(vofs)[0]) / (i(vctl)[1] - i(vctl)[0]) / 1e3
let supply_ma = -(i(vcc)[0] + i(vcc)[1]) / 2 * 1e3
print gain_k vofs_rin_kohm supply_ma

* loop gain at both ends and the middle
alter n.xdut.xr2.nr1 m = 1e-9
set margin_list = ( )
foreach control 0.6 1.2 1.8
  alter vctl dc = $control
  ac dec 50 1k 10g
  let loop = -v(oa) / v(xdut.fb)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac crossover when loop_db = 0 fall = 1
  meas ac crossover_deg find loop_deg at = crossover
  let margin = 180 + crossover_deg
  set margin_list = ( $margin_list $&margin )
end
compose margins values $margin_list
let phase_margin_deg = vecmin(margins)
print phase_margin_deg
.endc
