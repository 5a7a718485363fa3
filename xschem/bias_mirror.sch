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
T {VCB from a replica of one output at a third of its current} 1400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1400 -460 0 0 {name=RVCB w=10u l=5.48u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -490 0 0 {name=l301 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l302 sig_type=std_logic lab=VCB}
T {150 ohm, the back-termination at a third of its width, 20 nm shorter to set the split} 1440 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -330 0 0 {name=CV model=cap_cmim spiceprefix=X w=25.8u l=25.8u m=1}
C {devices/lab_pin.sym} 1400 -360 0 0 {name=l303 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 1400 -300 0 0 {name=l304 sig_type=std_logic lab=VCC}
T {1 pF bypass, 1 GHz against the 150 ohm} 1440 -340 0 0 0.2 0.2 {}
T {Pair branch} 1400 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1400 -120 0 0 {name=QVP model=npn13G2 spiceprefix=X Nx=7}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l305 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=l306 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l307 sig_type=std_logic lab=CPK}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {replica cascode, 5 mA in Nx 7 at the cascodes' 0.73 mA per Nx} 1460 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 20 0 0 {name=QPK model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l309 sig_type=std_logic lab=CPK}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l310 sig_type=std_logic lab=BPR}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l311 sig_type=std_logic lab=EPK}
C {devices/lab_pin.sym} 1420 20 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {copy's cascode, Nx 6 at the pair's density, holds the copy at the tails' Vce} 1460 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 160 0 0 {name=QPS1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l410 sig_type=std_logic lab=EPK}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l411 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l412 sig_type=std_logic lab=EPS1}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l413 sig_type=std_logic lab=VSS}
T {a fifth of the pair copy, 1 mA at the tails' 0.5 mA per Nx, so each unit draws its own mismatch} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 270 0 0 {name=RPS1 w=8.14u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l414 sig_type=std_logic lab=EPS1}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l415 sig_type=std_logic lab=VSS}
T {24.6 ohm, 25 mV, 8.14 um wide so the five units sum to what one Nx 10 carried} 1460 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 360 0 0 {name=QPS2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l420 sig_type=std_logic lab=EPK}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l421 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l422 sig_type=std_logic lab=EPS2}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l423 sig_type=std_logic lab=VSS}
T {as QPS1, its own mismatch draw} 1460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 470 0 0 {name=RPS2 w=8.14u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l424 sig_type=std_logic lab=EPS2}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l425 sig_type=std_logic lab=VSS}
T {24.6 ohm as RPS1} 1460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 560 0 0 {name=QPS3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l430 sig_type=std_logic lab=EPK}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l431 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l432 sig_type=std_logic lab=EPS3}
C {devices/lab_pin.sym} 1420 560 0 1 {name=l433 sig_type=std_logic lab=VSS}
T {as QPS1, its own mismatch draw} 1460 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 670 0 0 {name=RPS3 w=8.14u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l434 sig_type=std_logic lab=EPS3}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l435 sig_type=std_logic lab=VSS}
T {24.6 ohm as RPS1} 1460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 760 0 0 {name=QPS4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l440 sig_type=std_logic lab=EPK}
C {devices/lab_pin.sym} 1380 760 0 0 {name=l441 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 790 0 1 {name=l442 sig_type=std_logic lab=EPS4}
C {devices/lab_pin.sym} 1420 760 0 1 {name=l443 sig_type=std_logic lab=VSS}
T {as QPS1, its own mismatch draw} 1460 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 870 0 0 {name=RPS4 w=8.14u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 840 0 0 {name=l444 sig_type=std_logic lab=EPS4}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l445 sig_type=std_logic lab=VSS}
T {24.6 ohm as RPS1} 1460 860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 960 0 0 {name=QPS5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l450 sig_type=std_logic lab=EPK}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l451 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l452 sig_type=std_logic lab=EPS5}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l453 sig_type=std_logic lab=VSS}
T {as QPS1, its own mismatch draw} 1460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 1070 0 0 {name=RPS5 w=8.14u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l454 sig_type=std_logic lab=EPS5}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l455 sig_type=std_logic lab=VSS}
T {24.6 ohm as RPS1} 1460 1060 0 0 0.2 0.2 {}
T {Offset and bleed branch} 2000 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2000 -460 0 0 {name=RVB w=0.5u l=50u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -490 0 0 {name=l319 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l320 sig_type=std_logic lab=BVO}
T {26 k, QVO's base current lowers CPR so the bleed copy cancels the cascodes' base current} 2040 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -120 0 0 {name=QVO model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l321 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 1980 -120 0 0 {name=l322 sig_type=std_logic lab=BVO}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l323 sig_type=std_logic lab=CPR}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {replica cascode, 2.3 mA in Nx 3 near the cascodes' density} 2060 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -120 0 0 {name=RVL w=1.665u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 -150 0 0 {name=l325 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2300 -90 0 0 {name=l326 sig_type=std_logic lab=CPR}
T {bleed copy at a third of the bleed's width, 1.2 k} 2340 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 20 0 0 {name=QOK model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} 2020 -10 0 1 {name=l327 sig_type=std_logic lab=CPR}
C {devices/lab_pin.sym} 1980 20 0 0 {name=l328 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l329 sig_type=std_logic lab=EOK}
C {devices/lab_pin.sym} 2020 20 0 1 {name=l330 sig_type=std_logic lab=VSS}
T {copy's cascode on OB, Nx 6 near the offset pair's density, emitter where OT sits} 2060 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 160 0 0 {name=QOS1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l510 sig_type=std_logic lab=EOK}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l511 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l512 sig_type=std_logic lab=EOS1}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l513 sig_type=std_logic lab=VSS}
T {a quarter of the offset copy, 1 mA at 0.5 mA per Nx, so each unit draws its own mismatch} 2060 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 270 0 0 {name=ROS1 w=8.14u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 240 0 0 {name=l514 sig_type=std_logic lab=EOS1}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l515 sig_type=std_logic lab=VSS}
T {24.6 ohm as RPS1, the four units sum to what one Nx 8 carried} 2060 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 360 0 0 {name=QOS2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l520 sig_type=std_logic lab=EOK}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l521 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2020 390 0 1 {name=l522 sig_type=std_logic lab=EOS2}
C {devices/lab_pin.sym} 2020 360 0 1 {name=l523 sig_type=std_logic lab=VSS}
T {as QOS1, its own mismatch draw} 2060 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 470 0 0 {name=ROS2 w=8.14u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 440 0 0 {name=l524 sig_type=std_logic lab=EOS2}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l525 sig_type=std_logic lab=VSS}
T {24.6 ohm as ROS1} 2060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 560 0 0 {name=QOS3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l530 sig_type=std_logic lab=EOK}
C {devices/lab_pin.sym} 1980 560 0 0 {name=l531 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2020 590 0 1 {name=l532 sig_type=std_logic lab=EOS3}
C {devices/lab_pin.sym} 2020 560 0 1 {name=l533 sig_type=std_logic lab=VSS}
T {as QOS1, its own mismatch draw} 2060 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 670 0 0 {name=ROS3 w=8.14u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l534 sig_type=std_logic lab=EOS3}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l535 sig_type=std_logic lab=VSS}
T {24.6 ohm as ROS1} 2060 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 760 0 0 {name=QOS4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l540 sig_type=std_logic lab=EOK}
C {devices/lab_pin.sym} 1980 760 0 0 {name=l541 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2020 790 0 1 {name=l542 sig_type=std_logic lab=EOS4}
C {devices/lab_pin.sym} 2020 760 0 1 {name=l543 sig_type=std_logic lab=VSS}
T {as QOS1, its own mismatch draw} 2060 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 870 0 0 {name=ROS4 w=8.14u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 840 0 0 {name=l544 sig_type=std_logic lab=EOS4}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l545 sig_type=std_logic lab=VSS}
T {24.6 ohm as ROS1} 2060 860 0 0 0.2 0.2 {}
T {Input level for the pair copy} 2600 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2600 -120 0 0 {name=RVI w=4u l=2.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 -150 0 0 {name=l337 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2600 -90 0 0 {name=l338 sig_type=std_logic lab=BVI}
T {206 ohm, 0.1 V as the input terminations} 2640 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=QVE model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l339 sig_type=std_logic lab=BVI}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l340 sig_type=std_logic lab=BVI}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l341 sig_type=std_logic lab=BVE}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l342 sig_type=std_logic lab=VSS}
T {follower copy at 0.5 mA per Nx} 2660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 140 0 0 {name=QVD model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 110 0 1 {name=l343 sig_type=std_logic lab=BVE}
C {devices/lab_pin.sym} 2580 140 0 0 {name=l344 sig_type=std_logic lab=BVE}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l345 sig_type=std_logic lab=BPR}
C {devices/lab_pin.sym} 2620 140 0 1 {name=l346 sig_type=std_logic lab=VSS}
T {level-shift diode copy, BPR sits where BP sits} 2660 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2620 250 0 0 {name=RVD w=1u l=11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l347 sig_type=std_logic lab=BPR}
C {devices/lab_pin.sym} 2620 280 0 0 {name=l348 sig_type=std_logic lab=VSS}
T {2.9 k, 0.5 mA, holds QPK's base} 2660 240 0 0 0.2 0.2 {}
