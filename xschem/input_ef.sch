v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_ef.sch : input followers, level shift and terminations} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=VCC}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -40 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 0 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -300 40 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -300 80 0 0 {name=p6 lab=BP}
C {devices/opin.sym} -300 120 0 0 {name=p7 lab=BN}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTP w=10e-6 l=1.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 ohm termination, 10 um for 2 mA} 30 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=INP}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RTN w=10e-6 l=1.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 ohm termination} 290 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=INN}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=QEP1 model=npn13G2 spiceprefix=X Nx=3}
T {follower, 2 mA each, five of Nx=3 so its thermal tail offsets more of the pair's} 550 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=QEP2 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l9 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 800 30 0 1 {name=l11 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 800 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=QEP3 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l13 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l15 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=QEP4 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l17 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l19 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=QEP5 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l21 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l22 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l23 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 200 0 0 {name=QDP1 model=npn13G2 spiceprefix=X Nx=2}
T {level-shift diode, 1.43 mA each, seven to lift the pair by 9 mV} 550 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 170 0 1 {name=l45 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 500 200 0 0 {name=l46 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 540 230 0 1 {name=l47 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 540 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 200 0 0 {name=QDP2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 800 170 0 1 {name=l49 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 760 200 0 0 {name=l50 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 800 230 0 1 {name=l51 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 800 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 200 0 0 {name=QDP3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l53 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l54 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l55 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 200 0 0 {name=QDP4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l57 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l58 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l59 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 200 0 0 {name=QDP5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l61 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l62 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l63 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1820 200 0 0 {name=QDP6 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1840 170 0 1 {name=l65 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l66 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l67 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 200 0 0 {name=QDP7 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l69 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l70 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l71 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 2100 200 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=RCP w=10e-6 l=2.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {72 ohm, source Vce near the reference for 2 % matching} 550 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 370 0 0 {name=l85 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 520 430 0 0 {name=l86 sig_type=std_logic lab=SCP}
C {sg13g2_pr/npn13G2.sym} 780 400 0 0 {name=QSP1 model=npn13G2 spiceprefix=X Nx=2}
T {1 mA source unit, ten for matching} 810 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 370 0 1 {name=l87 sig_type=std_logic lab=SCP}
C {devices/lab_pin.sym} 760 400 0 0 {name=l88 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 800 430 0 1 {name=l89 sig_type=std_logic lab=SEP1}
C {devices/lab_pin.sym} 800 400 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=RSP1 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {25 ohm, 25 mV degeneration} 1070 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l91 sig_type=std_logic lab=SEP1}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 400 0 0 {name=QSP2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l93 sig_type=std_logic lab=SCP}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l95 sig_type=std_logic lab=SEP2}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1560 400 0 0 {name=RSP2 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 370 0 0 {name=l97 sig_type=std_logic lab=SEP2}
C {devices/lab_pin.sym} 1560 430 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1820 400 0 0 {name=QSP3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1840 370 0 1 {name=l99 sig_type=std_logic lab=SCP}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l100 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1840 430 0 1 {name=l101 sig_type=std_logic lab=SEP3}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2080 400 0 0 {name=RSP3 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 370 0 0 {name=l103 sig_type=std_logic lab=SEP3}
C {devices/lab_pin.sym} 2080 430 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2340 400 0 0 {name=QSP4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2360 370 0 1 {name=l105 sig_type=std_logic lab=SCP}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2360 430 0 1 {name=l107 sig_type=std_logic lab=SEP4}
C {devices/lab_pin.sym} 2360 400 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RSP4 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l109 sig_type=std_logic lab=SEP4}
C {devices/lab_pin.sym} 0 630 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 600 0 0 {name=QSP5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 280 570 0 1 {name=l111 sig_type=std_logic lab=SCP}
C {devices/lab_pin.sym} 240 600 0 0 {name=l112 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 280 630 0 1 {name=l113 sig_type=std_logic lab=SEP5}
C {devices/lab_pin.sym} 280 600 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=RSP5 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 570 0 0 {name=l115 sig_type=std_logic lab=SEP5}
C {devices/lab_pin.sym} 520 630 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 600 0 0 {name=QSP6 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 800 570 0 1 {name=l117 sig_type=std_logic lab=SCP}
C {devices/lab_pin.sym} 760 600 0 0 {name=l118 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 800 630 0 1 {name=l119 sig_type=std_logic lab=SEP6}
C {devices/lab_pin.sym} 800 600 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1040 600 0 0 {name=RSP6 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l121 sig_type=std_logic lab=SEP6}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 600 0 0 {name=QSP7 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l123 sig_type=std_logic lab=SCP}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l124 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l125 sig_type=std_logic lab=SEP7}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1560 600 0 0 {name=RSP7 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 570 0 0 {name=l127 sig_type=std_logic lab=SEP7}
C {devices/lab_pin.sym} 1560 630 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1820 600 0 0 {name=QSP8 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1840 570 0 1 {name=l129 sig_type=std_logic lab=SCP}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l130 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l131 sig_type=std_logic lab=SEP8}
C {devices/lab_pin.sym} 1840 600 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2080 600 0 0 {name=RSP8 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 570 0 0 {name=l133 sig_type=std_logic lab=SEP8}
C {devices/lab_pin.sym} 2080 630 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2340 600 0 0 {name=QSP9 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2360 570 0 1 {name=l135 sig_type=std_logic lab=SCP}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l136 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2360 630 0 1 {name=l137 sig_type=std_logic lab=SEP9}
C {devices/lab_pin.sym} 2360 600 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RSP9 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l139 sig_type=std_logic lab=SEP9}
C {devices/lab_pin.sym} 0 830 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 800 0 0 {name=QSP10 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 280 770 0 1 {name=l141 sig_type=std_logic lab=SCP}
C {devices/lab_pin.sym} 240 800 0 0 {name=l142 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 280 830 0 1 {name=l143 sig_type=std_logic lab=SEP10}
C {devices/lab_pin.sym} 280 800 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=RSP10 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 770 0 0 {name=l145 sig_type=std_logic lab=SEP10}
C {devices/lab_pin.sym} 520 830 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 800 0 0 {name=QEN1 model=npn13G2 spiceprefix=X Nx=3}
T {follower, 2 mA each, five of Nx=3 so its thermal tail offsets more of the pair's} 810 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 770 0 1 {name=l147 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 760 800 0 0 {name=l148 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 800 830 0 1 {name=l149 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 800 800 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 800 0 0 {name=QEN2 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l151 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l152 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l153 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 800 0 0 {name=QEN3 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l155 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l156 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l157 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 800 0 0 {name=QEN4 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l159 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l160 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l161 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1820 800 0 0 {name=QEN5 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1840 770 0 1 {name=l163 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l164 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1840 830 0 1 {name=l165 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 1840 800 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 1000 0 0 {name=QDN1 model=npn13G2 spiceprefix=X Nx=2}
T {level-shift diode, 1.43 mA each, seven to lift the pair by 9 mV} 810 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 970 0 1 {name=l187 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l188 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l189 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 1000 0 0 {name=QDN2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l191 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l192 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l193 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 1000 0 0 {name=QDN3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l195 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l196 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l197 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 1000 0 0 {name=QDN4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l199 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l200 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l201 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1820 1000 0 0 {name=QDN5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1840 970 0 1 {name=l203 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l204 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 1840 1030 0 1 {name=l205 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1840 1000 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 1000 0 0 {name=QDN6 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2100 970 0 1 {name=l207 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 2060 1000 0 0 {name=l208 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 2100 1030 0 1 {name=l209 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 2100 1000 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2340 1000 0 0 {name=QDN7 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2360 970 0 1 {name=l211 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l212 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 2360 1030 0 1 {name=l213 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 2360 1000 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 1200 0 0 {name=RCN w=10e-6 l=2.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {72 ohm, source Vce near the reference for 2 % matching} 810 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 1170 0 0 {name=l227 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l228 sig_type=std_logic lab=SCN}
C {sg13g2_pr/npn13G2.sym} 1040 1200 0 0 {name=QSN1 model=npn13G2 spiceprefix=X Nx=2}
T {1 mA source unit, ten for matching} 1070 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l229 sig_type=std_logic lab=SCN}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l230 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l231 sig_type=std_logic lab=SEN1}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 1200 0 0 {name=RSN1 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {25 ohm, 25 mV degeneration} 1330 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l233 sig_type=std_logic lab=SEN1}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 1200 0 0 {name=QSN2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l235 sig_type=std_logic lab=SCN}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l236 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=l237 sig_type=std_logic lab=SEN2}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 1200 0 0 {name=RSN2 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l239 sig_type=std_logic lab=SEN2}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 1200 0 0 {name=QSN3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l241 sig_type=std_logic lab=SCN}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l242 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l243 sig_type=std_logic lab=SEN3}
C {devices/lab_pin.sym} 2100 1200 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 1200 0 0 {name=RSN3 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 1170 0 0 {name=l245 sig_type=std_logic lab=SEN3}
C {devices/lab_pin.sym} 2340 1230 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=QSN4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l247 sig_type=std_logic lab=SCN}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l248 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l249 sig_type=std_logic lab=SEN4}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 1400 0 0 {name=RSN4 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 1370 0 0 {name=l251 sig_type=std_logic lab=SEN4}
C {devices/lab_pin.sym} 260 1430 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 1400 0 0 {name=QSN5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l253 sig_type=std_logic lab=SCN}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l254 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l255 sig_type=std_logic lab=SEN5}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 1400 0 0 {name=RSN5 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 1370 0 0 {name=l257 sig_type=std_logic lab=SEN5}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 1400 0 0 {name=QSN6 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l259 sig_type=std_logic lab=SCN}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l260 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l261 sig_type=std_logic lab=SEN6}
C {devices/lab_pin.sym} 1060 1400 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 1400 0 0 {name=RSN6 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 1370 0 0 {name=l263 sig_type=std_logic lab=SEN6}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 1400 0 0 {name=QSN7 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1580 1370 0 1 {name=l265 sig_type=std_logic lab=SCN}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l266 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1580 1430 0 1 {name=l267 sig_type=std_logic lab=SEN7}
C {devices/lab_pin.sym} 1580 1400 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 1400 0 0 {name=RSN7 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l269 sig_type=std_logic lab=SEN7}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 1400 0 0 {name=QSN8 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2100 1370 0 1 {name=l271 sig_type=std_logic lab=SCN}
C {devices/lab_pin.sym} 2060 1400 0 0 {name=l272 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2100 1430 0 1 {name=l273 sig_type=std_logic lab=SEN8}
C {devices/lab_pin.sym} 2100 1400 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 1400 0 0 {name=RSN8 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 1370 0 0 {name=l275 sig_type=std_logic lab=SEN8}
C {devices/lab_pin.sym} 2340 1430 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=QSN9 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l277 sig_type=std_logic lab=SCN}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l278 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l279 sig_type=std_logic lab=SEN9}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 1600 0 0 {name=RSN9 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 1570 0 0 {name=l281 sig_type=std_logic lab=SEN9}
C {devices/lab_pin.sym} 260 1630 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 1600 0 0 {name=QSN10 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l283 sig_type=std_logic lab=SCN}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l284 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l285 sig_type=std_logic lab=SEN10}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 1600 0 0 {name=RSN10 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 1570 0 0 {name=l287 sig_type=std_logic lab=SEN10}
C {devices/lab_pin.sym} 780 1630 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {Estimated wire loads, until the stage is drawn} 4000 1500 0 0 0.3 0.3 {}
C {devices/capa.sym} 4000 1600 0 0 {name=CWEFP m=1 value=40f footprint=1206 device="wire load"}
T {five emitters and ten diodes, two rows} 4030 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4000 1570 0 0 {name=l900a sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 4000 1630 0 0 {name=l900b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4260 1600 0 0 {name=CWEFN m=1 value=40f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4260 1570 0 0 {name=l901a sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 4260 1630 0 0 {name=l901b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4520 1600 0 0 {name=CWSCP m=1 value=30f footprint=1206 device="wire load"}
T {ten source collectors and RCP, as OA in the core} 4550 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4520 1570 0 0 {name=l902a sig_type=std_logic lab=SCP}
C {devices/lab_pin.sym} 4520 1630 0 0 {name=l902b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4780 1600 0 0 {name=CWSCN m=1 value=30f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4780 1570 0 0 {name=l903a sig_type=std_logic lab=SCN}
C {devices/lab_pin.sym} 4780 1630 0 0 {name=l903b sig_type=std_logic lab=VSS}
