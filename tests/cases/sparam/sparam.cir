differential rc port
* ---------------------------------------------------------------------------
* sparam.cir : 100 ohm port loaded by 50 ohm and 1.273 pF per side
* ---------------------------------------------------------------------------
* source emf split over both halves
vsp  sp  0    dc 0 ac 0.5
vsn  sn  0    dc 0 ac -0.5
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
.endc
.end
