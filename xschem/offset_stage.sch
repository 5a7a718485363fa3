v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset_stage.sch : degenerated pair steering current into CP and CN} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=CP}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=CN}
C {devices/ipin.sym} -300 0 0 0 {name=p4 lab=OA}
C {devices/ipin.sym} -300 40 0 0 {name=p5 lab=OB}
C {devices/ipin.sym} -300 80 0 0 {name=p6 lab=VBN}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QOA1 model=npn13G2 spiceprefix=X Nx=2}
T {offset pair, ten for matching} 30 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=OEA1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RDA1 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {40 ohm each, 4 ohm per side} 290 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=OEA1}
C {devices/lab_pin.sym} 260 30 0 0 {name=l6 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=QOA2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l7 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 500 0 0 0 {name=l8 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=OEA2}
C {devices/lab_pin.sym} 540 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RDA2 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l11 sig_type=std_logic lab=OEA2}
C {devices/lab_pin.sym} 780 30 0 0 {name=l12 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=QOA3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l13 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l15 sig_type=std_logic lab=OEA3}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RDA3 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=OEA3}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l18 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=QOA4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l19 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l20 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l21 sig_type=std_logic lab=OEA4}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RDA4 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=OEA4}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l24 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 2080 0 0 0 {name=QOA5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l25 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l26 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l27 sig_type=std_logic lab=OEA5}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 0 0 0 {name=RDA5 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 -30 0 0 {name=l29 sig_type=std_logic lab=OEA5}
C {devices/lab_pin.sym} 2340 30 0 0 {name=l30 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QOA6 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l31 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l32 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=OEA6}
C {devices/lab_pin.sym} 20 200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RDA6 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 170 0 0 {name=l35 sig_type=std_logic lab=OEA6}
C {devices/lab_pin.sym} 260 230 0 0 {name=l36 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 520 200 0 0 {name=QOA7 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 540 170 0 1 {name=l37 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 500 200 0 0 {name=l38 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 540 230 0 1 {name=l39 sig_type=std_logic lab=OEA7}
C {devices/lab_pin.sym} 540 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=RDA7 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 170 0 0 {name=l41 sig_type=std_logic lab=OEA7}
C {devices/lab_pin.sym} 780 230 0 0 {name=l42 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 1040 200 0 0 {name=QOA8 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l43 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l44 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l45 sig_type=std_logic lab=OEA8}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=RDA8 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l47 sig_type=std_logic lab=OEA8}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l48 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 1560 200 0 0 {name=QOA9 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l49 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l50 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l51 sig_type=std_logic lab=OEA9}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 200 0 0 {name=RDA9 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l53 sig_type=std_logic lab=OEA9}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l54 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 2080 200 0 0 {name=QOA10 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l55 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l56 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l57 sig_type=std_logic lab=OEA10}
C {devices/lab_pin.sym} 2100 200 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 200 0 0 {name=RDA10 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 170 0 0 {name=l59 sig_type=std_logic lab=OEA10}
C {devices/lab_pin.sym} 2340 230 0 0 {name=l60 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QOB1 model=npn13G2 spiceprefix=X Nx=2}
T {offset pair, ten for matching} 30 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l61 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l62 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l63 sig_type=std_logic lab=OEB1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 400 0 0 {name=RDB1 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {40 ohm each, 4 ohm per side} 290 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 370 0 0 {name=l65 sig_type=std_logic lab=OEB1}
C {devices/lab_pin.sym} 260 430 0 0 {name=l66 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 520 400 0 0 {name=QOB2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 540 370 0 1 {name=l67 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 500 400 0 0 {name=l68 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 540 430 0 1 {name=l69 sig_type=std_logic lab=OEB2}
C {devices/lab_pin.sym} 540 400 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=RDB2 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 370 0 0 {name=l71 sig_type=std_logic lab=OEB2}
C {devices/lab_pin.sym} 780 430 0 0 {name=l72 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 1040 400 0 0 {name=QOB3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l73 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l74 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l75 sig_type=std_logic lab=OEB3}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RDB3 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l77 sig_type=std_logic lab=OEB3}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l78 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 1560 400 0 0 {name=QOB4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l79 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l80 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l81 sig_type=std_logic lab=OEB4}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 400 0 0 {name=RDB4 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l83 sig_type=std_logic lab=OEB4}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l84 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 2080 400 0 0 {name=QOB5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l85 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l86 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l87 sig_type=std_logic lab=OEB5}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 400 0 0 {name=RDB5 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 370 0 0 {name=l89 sig_type=std_logic lab=OEB5}
C {devices/lab_pin.sym} 2340 430 0 0 {name=l90 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QOB6 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 570 0 1 {name=l91 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l92 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l93 sig_type=std_logic lab=OEB6}
C {devices/lab_pin.sym} 20 600 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 600 0 0 {name=RDB6 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 570 0 0 {name=l95 sig_type=std_logic lab=OEB6}
C {devices/lab_pin.sym} 260 630 0 0 {name=l96 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 520 600 0 0 {name=QOB7 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 540 570 0 1 {name=l97 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 500 600 0 0 {name=l98 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 540 630 0 1 {name=l99 sig_type=std_logic lab=OEB7}
C {devices/lab_pin.sym} 540 600 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=RDB7 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 570 0 0 {name=l101 sig_type=std_logic lab=OEB7}
C {devices/lab_pin.sym} 780 630 0 0 {name=l102 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 1040 600 0 0 {name=QOB8 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l103 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l104 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l105 sig_type=std_logic lab=OEB8}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=RDB8 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l107 sig_type=std_logic lab=OEB8}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l108 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 1560 600 0 0 {name=QOB9 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l109 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l110 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l111 sig_type=std_logic lab=OEB9}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 600 0 0 {name=RDB9 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l113 sig_type=std_logic lab=OEB9}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l114 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 2080 600 0 0 {name=QOB10 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l115 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l116 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l117 sig_type=std_logic lab=OEB10}
C {devices/lab_pin.sym} 2100 600 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 600 0 0 {name=RDB10 w=5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 570 0 0 {name=l119 sig_type=std_logic lab=OEB10}
C {devices/lab_pin.sym} 2340 630 0 0 {name=l120 sig_type=std_logic lab=OT}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QOT1 model=npn13G2 spiceprefix=X Nx=4}
T {tail unit, Nx 4 at 2 mA, the reference's 0.5 mA per Nx} 30 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 1 {name=l3011 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} -20 800 0 0 {name=l3012 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l3013 sig_type=std_logic lab=OTE1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l3014 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=ROT1 w=16e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {12.5 ohm, 25 mV as the reference} 290 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 770 0 0 {name=l3015 sig_type=std_logic lab=OTE1}
C {devices/lab_pin.sym} 260 830 0 0 {name=l3016 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 800 0 0 {name=QOT2 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 540 770 0 1 {name=l3021 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 500 800 0 0 {name=l3022 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 830 0 1 {name=l3023 sig_type=std_logic lab=OTE2}
C {devices/lab_pin.sym} 540 800 0 1 {name=l3024 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 800 0 0 {name=ROT2 w=16e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 770 0 0 {name=l3025 sig_type=std_logic lab=OTE2}
C {devices/lab_pin.sym} 780 830 0 0 {name=l3026 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 800 0 0 {name=QOT3 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l3031 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l3032 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l3033 sig_type=std_logic lab=OTE3}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l3034 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=ROT3 w=16e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l3035 sig_type=std_logic lab=OTE3}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l3036 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 800 0 0 {name=QOT4 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l3041 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l3042 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l3043 sig_type=std_logic lab=OTE4}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l3044 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 800 0 0 {name=ROT4 w=16e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l3045 sig_type=std_logic lab=OTE4}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l3046 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 800 0 0 {name=QOT5 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l3051 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 2060 800 0 0 {name=l3052 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l3053 sig_type=std_logic lab=OTE5}
C {devices/lab_pin.sym} 2100 800 0 1 {name=l3054 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 800 0 0 {name=ROT5 w=16e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 770 0 0 {name=l3055 sig_type=std_logic lab=OTE5}
C {devices/lab_pin.sym} 2340 830 0 0 {name=l3056 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 800 0 0 {name=QOT6 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2620 770 0 1 {name=l3061 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l3062 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2620 830 0 1 {name=l3063 sig_type=std_logic lab=OTE6}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l3064 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2860 800 0 0 {name=ROT6 w=16e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2860 770 0 0 {name=l3065 sig_type=std_logic lab=OTE6}
C {devices/lab_pin.sym} 2860 830 0 0 {name=l3066 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=QOT7 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 20 970 0 1 {name=l3071 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l3072 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l3073 sig_type=std_logic lab=OTE7}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l3074 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 1000 0 0 {name=ROT7 w=16e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 970 0 0 {name=l3075 sig_type=std_logic lab=OTE7}
C {devices/lab_pin.sym} 260 1030 0 0 {name=l3076 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 1000 0 0 {name=QOT8 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 540 970 0 1 {name=l3081 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l3082 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l3083 sig_type=std_logic lab=OTE8}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l3084 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 1000 0 0 {name=ROT8 w=16e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 970 0 0 {name=l3085 sig_type=std_logic lab=OTE8}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l3086 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 1000 0 0 {name=QOT9 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l3091 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l3092 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l3093 sig_type=std_logic lab=OTE9}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l3094 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 1000 0 0 {name=ROT9 w=16e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l3095 sig_type=std_logic lab=OTE9}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l3096 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 1000 0 0 {name=QOT10 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l3101 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l3102 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l3103 sig_type=std_logic lab=OTE10}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l3104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 1000 0 0 {name=ROT10 w=16e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l3105 sig_type=std_logic lab=OTE10}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l3106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 1000 0 0 {name=QOT11 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2100 970 0 1 {name=l3111 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 2060 1000 0 0 {name=l3112 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2100 1030 0 1 {name=l3113 sig_type=std_logic lab=OTE11}
C {devices/lab_pin.sym} 2100 1000 0 1 {name=l3114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 1000 0 0 {name=ROT11 w=16e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 970 0 0 {name=l3115 sig_type=std_logic lab=OTE11}
C {devices/lab_pin.sym} 2340 1030 0 0 {name=l3116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 1000 0 0 {name=QOT12 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2620 970 0 1 {name=l3121 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 2580 1000 0 0 {name=l3122 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2620 1030 0 1 {name=l3123 sig_type=std_logic lab=OTE12}
C {devices/lab_pin.sym} 2620 1000 0 1 {name=l3124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2860 1000 0 0 {name=ROT12 w=16e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2860 970 0 0 {name=l3125 sig_type=std_logic lab=OTE12}
C {devices/lab_pin.sym} 2860 1030 0 0 {name=l3126 sig_type=std_logic lab=VSS}
