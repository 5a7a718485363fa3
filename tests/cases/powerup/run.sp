powerup post test deck
* ---------------------------------------------------------------------------
* run.sp : an open base, a held base, a diode and a floating emitter
* ---------------------------------------------------------------------------
.subckt bias VCC VSS IREF VBN
XRX     IREF  REF   VSS   rppd w=4u l=6u b=0
XCR     REF   VSS   cap_cmim w=30u l=30u
XMI     IBUF  REF   VSS   VSS   sg13_hv_nmos w=10u l=0.5u
XMH     VCC   VCC   HCOL  VSS   sg13_hv_nmos w=12u l=0.5u
XQH     HCOL  REF   VBN   VSS   npn13G2 Nx=2
XRB     VBN   VSS   VSS   rppd w=2u l=6u b=0
RS      VCC   SCOL  2k
XQS     SCOL  HOLD  SE    VSS   npn13G2 Nx=1
RHOLD   HOLD  VSS   10k
RE      SE    VSS   100
RD      VCC   DCOL  5k
XQD     DCOL  DCOL  VSS   VSS   npn13G2 Nx=1
XQF     VCC   FB    FE    VSS   npn13G2 Nx=1
CB      FB    VSS   1p
CF      FE    VSS   1p
RFLOAT  FE    VSS   1e15
.ends bias

VCC     vcc   0     3.3
IREF    vcc   iref  pwl(0 0 1u 1m)
XDUT    vcc   0     iref  vbn   bias
.end
