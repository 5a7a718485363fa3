core_ac : bandwidth of the drawn core into the EAM load
* ---------------------------------------------------------------------------
* core_ac.sp : bandwidth of the core alone into the EAM load
* ---------------------------------------------------------------------------
.param vdd=3.3
.include ../spice/coil.spice
.include ../spice/load.spice

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------
VCC     vcc     0       {vdd}
IREF    vcc     iref    1m

* ---------------------------------------------------------------------------
* Drive through the followers' source impedance
* ---------------------------------------------------------------------------
* Two diode-connected npn13G2 at 10 mA per side give the followers' DC level
* (VCC - 0.1 V less two Vbe) and their output impedance of about 5 ohm.
VTOPP   topp    0       dc {vdd-0.1} ac 0.5
VTOPN   topn    0       dc {vdd-0.1} ac -0.5
XDP1    topp    topp    midp    0       npn13G2 Nx=10
XDP2    topp    topp    midp    0       npn13G2 Nx=10
XDP3    midp    midp    bp      0       npn13G2 Nx=10
XDP4    midp    midp    bp      0       npn13G2 Nx=10
XDN1    topn    topn    midn    0       npn13G2 Nx=10
XDN2    topn    topn    midn    0       npn13G2 Nx=10
XDN3    midn    midn    bn      0       npn13G2 Nx=10
XDN4    midn    midn    bn      0       npn13G2 Nx=10
ISP     bp      0       10m
ISN     bn      0       10m

* ---------------------------------------------------------------------------
* Core, coils and load
* ---------------------------------------------------------------------------
* OA follows OB through 1 kohm, the middle of the offset range. IBUF sinks
* 0.1 mA from VCC through 6 kohm, as the buffer's diode would.
XDUT    vcc 0 iref lp ln outp outn bp bn oa ob vbn ibuf core
XLP     vcc     lp      0       coil
XLN     vcc     ln      0       coil
XLOAD   outp    outn    0       eam_load
ROA     ob      oa      1k
RIBUF   vcc     ibuf    6k

* The sweep starts at the 1 GHz reference, because .ac inverts the npn13G2
* self-heating below about 0.5 GHz.
.control
set num_threads=1
ac dec 50 1g 100g
let gain = db((v(outp) - v(outn)) / (v(topp) - v(topn)))
meas ac gain_db find gain at=1g
let edge = gain_db - 3
meas ac bw when gain=$&edge fall=1
let bw_ghz = bw / 1e9
print gain_db bw_ghz
.endc
.end
