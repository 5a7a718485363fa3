* ---------------------------------------------------------------------------
* cells.spice : pair and core with a stand-in npn13G2
* ---------------------------------------------------------------------------
.model qmod npn is=1e-17 bf=100

* stand-in for the kit model
.subckt npn13G2 c b e s Nx=1
qnpn13g2 c b e s qmod
.ends

* pair, node voltages forced by sources
.subckt pair vcc inp inn outp outn
XQA1    outp inp  net3 0   npn13G2 Nx=10
xqa2    outn inn  net3 0   npn13g2 nx = 10
xqtail1 net3 vbn 0    0   npn13G2 nx=5
xqtail2 net3 vbn 0    gnd npn13G2 nx=5
vb      vbn 0    0.86
vt      net3 0    0.9
.ends

* core, outn dips by 0.5 V at 1 ns
.subckt core vcc inp inn outp outn
x1      vcc  inp  inn  outp outn pair
vcp     vcc  outp 0.7
vcn     vcc  outn dc 1.0 pwl(0 1.0 1n 1.5 2n 1.0)
.ends

* second definition, ngspice keeps the first
.subckt pair vcc inp inn outp outn
xqa1    outp inp  other 0  npn13G2 Nx=10
.ends
