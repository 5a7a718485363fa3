mirror_loop : beta-helper loop gain and outputs of bias_mirror
* ---------------------------------------------------------------------------
* mirror_loop.sp : loop gain and outputs of the bias mirror
* ---------------------------------------------------------------------------

.param vdd=3.3
.include ../build/xschem/bias_mirror.spice

* ---------------------------------------------------------------------------
* Supply, reference and probes
* ---------------------------------------------------------------------------

Vcc      vcc     0       {vdd}
Vsupply  vcc     vccm    0
Iref     vcc     iref    dc 1m    ac 1
Iinject  0       vbn     dc 0     ac 0
Iobload  ob      0       dc 0

Xdut     vccm    0       iref    vbn     vcb     ob      ibuf    bias_mirror

* wire estimates
Cwvbn    vbn     0       10f
Cwvcb    vcb     0       10f
Cwob     ob      0       10f
Cwibuf   ibuf    0       10f

* ---------------------------------------------------------------------------
* Output stage: cascodes on VCB, back-terminations, tails on VBN
* ---------------------------------------------------------------------------

Xrtp     vcc     outp    0       rppd w=24u l=4.35u m=1 b=0
Xrtn     vcc     outn    0       rppd w=24u l=4.35u m=1 b=0
Xcp1     outp    vcb     cp      0       npn13G2 Nx=10
Xcp2     outp    vcb     cp      0       npn13G2 Nx=10
Xcp3     outp    vcb     cp      0       npn13G2 Nx=10
Xcn1     outn    vcb     cn      0       npn13G2 Nx=10
Xcn2     outn    vcb     cn      0       npn13G2 Nx=10
Xcn3     outn    vcb     cn      0       npn13G2 Nx=10

* pair and R_EE as one drop of about 0.3 V
Xrpp     cp      tailp   0       rppd w=20u l=1.27u m=1 b=0
Xrpn     cn      tailn   0       rppd w=20u l=1.27u m=1 b=0

Xtp1     tailp   vbn     etp1    0       npn13G2 Nx=10
Xtp2     tailp   vbn     etp2    0       npn13G2 Nx=10
Xtp3     tailp   vbn     etp3    0       npn13G2 Nx=10
Xrtp1    etp1    0       0       rppd w=40u l=0.5u m=1 b=0
Xrtp2    etp2    0       0       rppd w=40u l=0.5u m=1 b=0
Xrtp3    etp3    0       0       rppd w=40u l=0.5u m=1 b=0
Xtn1     tailn   vbn     etn1    0       npn13G2 Nx=10
Xtn2     tailn   vbn     etn2    0       npn13G2 Nx=10
Xtn3     tailn   vbn     etn3    0       npn13G2 Nx=10
Xrtn1    etn1    0       0       rppd w=40u l=0.5u m=1 b=0
Xrtn2    etn2    0       0       rppd w=40u l=0.5u m=1 b=0
Xrtn3    etn3    0       0       rppd w=40u l=0.5u m=1 b=0

* ---------------------------------------------------------------------------
* Offset stage: pair on OB, collectors on CP and CN, 20 mA tail on VBN
* ---------------------------------------------------------------------------

* both halves sit on OB, the largest base load that OB sees
Xop1     cp      ob      eop1    0       npn13G2 Nx=5
Xop2     cp      ob      eop2    0       npn13G2 Nx=5
Xop3     cp      ob      eop3    0       npn13G2 Nx=5
Xop4     cp      ob      eop4    0       npn13G2 Nx=5
Xon1     cn      ob      eon1    0       npn13G2 Nx=5
Xon2     cn      ob      eon2    0       npn13G2 Nx=5
Xon3     cn      ob      eon3    0       npn13G2 Nx=5
Xon4     cn      ob      eon4    0       npn13G2 Nx=5
Xrop1    eop1    otail   0       rppd w=16u l=0.715u m=1 b=0
Xrop2    eop2    otail   0       rppd w=16u l=0.715u m=1 b=0
Xrop3    eop3    otail   0       rppd w=16u l=0.715u m=1 b=0
Xrop4    eop4    otail   0       rppd w=16u l=0.715u m=1 b=0
Xron1    eon1    otail   0       rppd w=16u l=0.715u m=1 b=0
Xron2    eon2    otail   0       rppd w=16u l=0.715u m=1 b=0
Xron3    eon3    otail   0       rppd w=16u l=0.715u m=1 b=0
Xron4    eon4    otail   0       rppd w=16u l=0.715u m=1 b=0

* the 5 mA unit of the ratio
Vratio   otail   ot1     0
Xot1     ot1     vbn     eot1    0       npn13G2 Nx=10
Xot2     otail   vbn     eot2    0       npn13G2 Nx=10
Xot3     otail   vbn     eot3    0       npn13G2 Nx=10
Xot4     otail   vbn     eot4    0       npn13G2 Nx=10
Xrot1    eot1    0       0       rppd w=40u l=0.5u m=1 b=0
Xrot2    eot2    0       0       rppd w=40u l=0.5u m=1 b=0
Xrot3    eot3    0       0       rppd w=40u l=0.5u m=1 b=0
Xrot4    eot4    0       0       rppd w=40u l=0.5u m=1 b=0

* ---------------------------------------------------------------------------
* Input followers: 2 x 10 mA sources on VBN
* ---------------------------------------------------------------------------

* collector rppd puts the sources near their real 1 V Vce
Xrefp    vcc     efp     0       rppd w=10u l=8.58u m=1 b=0
Xrefn    vcc     efn     0       rppd w=10u l=8.58u m=1 b=0
Xep1     efp     vbn     eep1    0       npn13G2 Nx=10
Xep2     efp     vbn     eep2    0       npn13G2 Nx=10
Xrep1    eep1    0       0       rppd w=40u l=0.5u m=1 b=0
Xrep2    eep2    0       0       rppd w=40u l=0.5u m=1 b=0
Xen1     efn     vbn     een1    0       npn13G2 Nx=10
Xen2     efn     vbn     een2    0       npn13G2 Nx=10
Xren1    een1    0       0       rppd w=40u l=0.5u m=1 b=0
Xren2    een2    0       0       rppd w=40u l=0.5u m=1 b=0

* ---------------------------------------------------------------------------
* Offset buffer input mirror on IBUF
* ---------------------------------------------------------------------------

Xmbuf    ibufd   ibufd   vcc     vcc     sg13_hv_pmos w=80u l=2u ng=8 m=1
Vibuf    ibufd   ibuf    0

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set num_threads=1

* operating point
op
set dc_plot = $curplot
let vbn_v        = v(vbn)
let vcb_v        = v(vcb)
let ob_v         = v(ob)
let ibuf_ma      = 1000*i(vibuf)
let mirror_ratio = i(vratio)/5m
let supply_ma    = 1000*i(vsupply)
echo "vbn_v = $&vbn_v"
echo "vcb_v = $&vcb_v"
echo "ob_v = $&ob_v"
echo "ibuf_ma = $&ibuf_ma"
echo "mirror_ratio = $&mirror_ratio"
echo "supply_ma = $&supply_ma"

* OB with 0.2 mA more load
alter iobload dc = 0.2m
op
let ob_shift_mv = 1000*({$dc_plot}.ob_v - v(ob))
echo "ob_shift_mv = $&ob_shift_mv"
alter iobload dc = 0

* loop gain
* The loop closes inside the cell, so current is injected at REF through IREF
* and then at VBN. The loop gain is minus the product of the two voltage ratios.
ac dec 50 1meg 100g
set forward_plot = $curplot
let forward = v(vbn)/v(xdut.ref)
alter iref acmag = 0
alter iinject acmag = 1
ac dec 50 1meg 100g
let back     = v(xdut.ref)/v(vbn)
let loop     = -back*{$forward_plot}.forward
let loop_db  = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_cross when loop_db=0 fall=1
meas ac phase_cross find loop_deg at=f_cross
let phase_margin_deg = 180 + phase_cross
let crossover_ghz    = f_cross/1g
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_ghz = $&crossover_ghz"
.endc

.end
