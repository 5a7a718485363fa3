v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror.sch : reference mirror with VBN, VCB, OB and IBUF} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -460 0 0 {name=p1 lab=VCC}
C {devices/iopin.sym} -400 -420 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -380 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} -400 -300 0 0 {name=p5 lab=VCB}
C {devices/opin.sym} -400 -260 0 0 {name=p6 lab=OB}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=IBUF}
T {Reference and beta helper} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -460 0 0 {name=RX w=4u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -490 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l2 sig_type=std_logic lab=REF}
T {IREF pin sits 0.4 V over REF, lifts OB and the offset tail} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RZ w=2u l=0.885u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l3 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l4 sig_type=std_logic lab=CZ}
T {150 ohm zero near the VBN pole, about 4 pF of bases} 40 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -180 0 0 {name=CR model=cap_cmim spiceprefix=X w=31.6u l=31.6u m=1}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l5 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {1.5 pF dominant pole of the helper loop} 40 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -40 0 0 {name=RC w=4u l=17.45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l7 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l8 sig_type=std_logic lab=RCOL}
T {reference Vce near 0.5 V, as at the outputs} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=RCOL}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=ER1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {reference unit, 0.48 mA} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 210 0 0 {name=RR1 w=10u l=1.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 180 0 0 {name=l13 sig_type=std_logic lab=ER1}
C {devices/lab_pin.sym} 20 240 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {54 ohm, sets the sources' 0.5 mA per Nx with RPD drawing 4 % of IREF} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 sig_type=std_logic lab=RCOL}
C {devices/lab_pin.sym} -20 300 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l17 sig_type=std_logic lab=ER2}
C {devices/lab_pin.sym} 20 300 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {second reference unit} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 410 0 0 {name=RR2 w=10u l=1.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 380 0 0 {name=l19 sig_type=std_logic lab=ER2}
C {devices/lab_pin.sym} 20 440 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {54 ohm as RR1} 60 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=MH model=sg13_hv_nmos spiceprefix=X w=24u l=0.5u ng=2 m=1}
C {devices/lab_pin.sym} 20 510 0 1 {name=l21 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -20 540 0 0 {name=l22 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 20 570 0 1 {name=l23 sig_type=std_logic lab=HCOL}
C {devices/lab_pin.sym} 20 540 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {drops about 1.5 V, keeps QH under 1.4 V} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 660 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=HCOL}
C {devices/lab_pin.sym} -20 660 0 0 {name=l26 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 20 690 0 1 {name=l27 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 660 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {beta helper, drives every VBN base} 60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 770 0 0 {name=RB w=2u l=6.44u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 740 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 800 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {1 mA bleed keeps the helper fast} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 900 0 0 {name=RPD w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 k holds REF, and QH's and QF's bases, with IREF absent} 60 890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l237 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 20 930 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {OB follower} 700 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -460 0 0 {name=MF model=sg13_hv_nmos spiceprefix=X w=80u l=0.5u ng=4 m=1}
C {devices/lab_pin.sym} 720 -490 0 1 {name=l31 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 680 -460 0 0 {name=l32 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l33 sig_type=std_logic lab=FCOL}
C {devices/lab_pin.sym} 720 -460 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {drops about 1.35 V, keeps QF under 1.4 V} 760 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -340 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l35 sig_type=std_logic lab=FCOL}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l36 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l37 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 720 -340 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {OB follower, base on the IREF tap} 760 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -200 0 0 {name=QO1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l39 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l40 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l41 sig_type=std_logic lab=EO1}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {1.5 mA follower bias, OB moves under 10 mV} 760 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -90 0 0 {name=RO1 w=10u l=1.655u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l43 sig_type=std_logic lab=EO1}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {25 mV degeneration} 760 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QO2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l45 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 30 0 1 {name=l47 sig_type=std_logic lab=EO2}
C {devices/lab_pin.sym} 720 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 720 110 0 0 {name=RO2 w=10u l=1.655u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 80 0 0 {name=l49 sig_type=std_logic lab=EO2}
C {devices/lab_pin.sym} 720 140 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 200 0 0 {name=QO3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 170 0 1 {name=l51 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 680 200 0 0 {name=l52 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 230 0 1 {name=l53 sig_type=std_logic lab=EO3}
C {devices/lab_pin.sym} 720 200 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 720 310 0 0 {name=RO3 w=10u l=1.655u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 280 0 0 {name=l55 sig_type=std_logic lab=EO3}
C {devices/lab_pin.sym} 720 340 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {IBUF sink} 700 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 530 0 0 {name=MI model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=2 m=1}
C {devices/lab_pin.sym} 720 500 0 1 {name=l57 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 680 530 0 0 {name=l58 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 720 560 0 1 {name=l59 sig_type=std_logic lab=ICOL}
C {devices/lab_pin.sym} 720 530 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {cascode from REF, IBUF up to VCC - 0.6 V} 760 520 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 650 0 0 {name=QI model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 620 0 1 {name=l61 sig_type=std_logic lab=ICOL}
C {devices/lab_pin.sym} 680 650 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 680 0 1 {name=l63 sig_type=std_logic lab=EI}
C {devices/lab_pin.sym} 720 650 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {0.1 mA sink for the offset buffer} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 760 0 0 {name=RI w=1u l=2.825u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 730 0 0 {name=l65 sig_type=std_logic lab=EI}
C {devices/lab_pin.sym} 720 790 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {80 mV, unit at a fifth of the density} 760 750 0 0 0.2 0.2 {}
T {VCB from a replica of the output common mode} 1400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1400 -460 0 0 {name=RVCB w=2.15u l=5.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -490 0 0 {name=l201 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l202 sig_type=std_logic lab=VCB}
T {back-termination at 1/14 width, 700 ohm, tracks the rppd corner} 1440 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=CV model=cap_cmim spiceprefix=X w=25.8u l=25.8u m=1}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l203 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l204 sig_type=std_logic lab=VCC}
T {1 pF bypass, 0.23 GHz against the 700 ohm} 1440 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -140 0 0 {name=RSNKX w=4u l=39.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l205 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 1400 -110 0 0 {name=l206 sig_type=std_logic lab=VSNKX}
T {2.6 k keeps QV1 between 0.35 V and 1.4 V} 1440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 20 0 0 {name=QV1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l207 sig_type=std_logic lab=VSNKX}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l208 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l209 sig_type=std_logic lab=EV1}
C {devices/lab_pin.sym} 1420 20 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {replica sink at the tails' density} 1460 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 130 0 0 {name=RV1 w=10u l=1.655u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l211 sig_type=std_logic lab=EV1}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {25 mV degeneration} 1460 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 -140 0 0 {name=RSNK w=4u l=19.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=l217 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 1720 -110 0 0 {name=l218 sig_type=std_logic lab=VSNK}
T {1.3 k for two units} 1760 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 20 0 0 {name=QV2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1720 -10 0 1 {name=l219 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 1680 20 0 0 {name=l220 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l221 sig_type=std_logic lab=EV2}
C {devices/lab_pin.sym} 1720 20 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {1.5 mA through the replica in all} 1760 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 130 0 0 {name=RV2 w=10u l=1.655u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l223 sig_type=std_logic lab=EV2}
C {devices/lab_pin.sym} 1720 160 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1700 220 0 0 {name=QV3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1720 190 0 1 {name=l225 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 1680 220 0 0 {name=l226 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l227 sig_type=std_logic lab=EV3}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1720 330 0 0 {name=RV3 w=10u l=1.655u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l229 sig_type=std_logic lab=EV3}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l230 sig_type=std_logic lab=VSS}
