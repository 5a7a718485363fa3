vce and headroom test deck
* ---------------------------------------------------------------------------
* run.sp : two-level deck for the vce and headroom posts
* ---------------------------------------------------------------------------
.include cells.spice

V1      vdd  0    3.0
vin1    ina  0    1.7
vin2    inb  0    1.65
xdut    vdd  ina  inb  oa   ob   core
XQ9     VDD  ina  EM   0    NPN13G2 Nx=2
vem     em   0    0.95

.options savecurrents
.control
set num_threads=1
set filetype=ascii

* operating point at 3.0 V
op
write headroom.raw
write headroom_v.raw allv
write vce_a.raw allv

* transient at 2.8 V
alter v1 dc=2.8
tran 50p 2n 0 50p
write vce_b.raw allv
.endc
.end
