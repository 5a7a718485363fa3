differential rc port
* ---------------------------------------------------------------------------
* sparam.cir : 100 ohm port loaded by 50 ohm and 1.273 pF per side
* ---------------------------------------------------------------------------
* source emf split over both halves
vsp  sp  0    dc 0 ac 0.5 sin(0 0 1meg)
vsn  sn  0    dc 0 ac -0.5 sin(0 0 1meg)
rsp  sp  mp   50
rsn  sn  mn   50
vmp  mp  inp  0
vmn  mn  inn  0

* load, pole at 5 GHz
rtp  inp 0    50
rtn  inn 0    50
ctp  inp 0    1.2732395p
ctn  inn 0    1.2732395p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e7 4e10
let vout = v(inp) - v(inn)
let vsrc = v(sp) - v(sn)
let vin  = v(inp) - v(inn)
let iin  = (i(vmp) - i(vmn)) / 2
wrdata sparam.dat vout vsrc vin iin
destroy all

* DC sweeps of each source, then sines below 0.5 GHz
foreach source sp sn
  dc v{$source} -0.005 0.005 0.005
  let vout = v(inp) - v(inn)
  let vsrc = v(sp) - v(sn)
  let vin  = v(inp) - v(inn)
  let iin  = (i(vmp) - i(vmn)) / 2
  wrdata sparam_dc_{$source}.dat vout vsrc vin iin
  destroy all
end
foreach hz 20000000 300000000
  alter @vsp[sin] = [ 0 0.005 $hz ]
  alter @vsn[sin] = [ 0 -0.005 $hz ]
  let step = 0.01 / $hz
  let stop = 20e-9 + 2 / $hz
  tran $&step $&stop 0 $&step
  let vout = v(inp) - v(inn)
  let vsrc = v(sp) - v(sn)
  let vin  = v(inp) - v(inn)
  let iin  = (i(vmp) - i(vmn)) / 2
  wrdata sparam_sine_{$hz}.dat vout vsrc vin iin
  destroy all
end
.endc
.end
