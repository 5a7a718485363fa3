v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_stage.sch : degenerated cascode pair with back-terminations} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -160 0 0 {name=p12 lab=VCC}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=LP}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=LN}
C {devices/opin.sym} -300 0 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -300 40 0 0 {name=p5 lab=OUTN}
C {devices/ipin.sym} -300 80 0 0 {name=p6 lab=BP}
C {devices/ipin.sym} -300 120 0 0 {name=p7 lab=BN}
C {devices/ipin.sym} -300 160 0 0 {name=p8 lab=VCB}
C {devices/ipin.sym} -300 200 0 0 {name=p9 lab=VBN}
C {devices/iopin.sym} -300 240 0 0 {name=p10 lab=CP}
C {devices/iopin.sym} -300 280 0 0 {name=p11 lab=CN}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QPP1 model=npn13G2 spiceprefix=X Nx=10}
T {pair, 3.75 mA each, Nx=10 to halve the thermal tail, four for matching} 30 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=QPP2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=QPP3 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=QPP4 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QTP1 model=npn13G2 spiceprefix=X Nx=3}
T {split tail unit, 1.5 mA} 30 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l41 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l43 sig_type=std_logic lab=TEP1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RTP1 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {16.7 ohm, 25 mV degeneration} 290 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 170 0 0 {name=l45 sig_type=std_logic lab=TEP1}
C {devices/lab_pin.sym} 260 230 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 200 0 0 {name=QTP2 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 540 170 0 1 {name=l47 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 500 200 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 230 0 1 {name=l49 sig_type=std_logic lab=TEP2}
C {devices/lab_pin.sym} 540 200 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=RTP2 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 170 0 0 {name=l51 sig_type=std_logic lab=TEP2}
C {devices/lab_pin.sym} 780 230 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 200 0 0 {name=QTP3 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l53 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l55 sig_type=std_logic lab=TEP3}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=RTP3 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l57 sig_type=std_logic lab=TEP3}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 200 0 0 {name=QTP4 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l59 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l60 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l61 sig_type=std_logic lab=TEP4}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 200 0 0 {name=RTP4 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l63 sig_type=std_logic lab=TEP4}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 200 0 0 {name=QTP5 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l65 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l67 sig_type=std_logic lab=TEP5}
C {devices/lab_pin.sym} 2100 200 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 200 0 0 {name=RTP5 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 170 0 0 {name=l69 sig_type=std_logic lab=TEP5}
C {devices/lab_pin.sym} 2340 230 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QTP6 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 20 370 0 1 {name=l71 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l72 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l73 sig_type=std_logic lab=TEP6}
C {devices/lab_pin.sym} 20 400 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 400 0 0 {name=RTP6 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 370 0 0 {name=l75 sig_type=std_logic lab=TEP6}
C {devices/lab_pin.sym} 260 430 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 400 0 0 {name=QTP7 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 540 370 0 1 {name=l77 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 500 400 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 430 0 1 {name=l79 sig_type=std_logic lab=TEP7}
C {devices/lab_pin.sym} 540 400 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=RTP7 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 370 0 0 {name=l81 sig_type=std_logic lab=TEP7}
C {devices/lab_pin.sym} 780 430 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 400 0 0 {name=QTP8 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l83 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l84 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l85 sig_type=std_logic lab=TEP8}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RTP8 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l87 sig_type=std_logic lab=TEP8}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 400 0 0 {name=QTP9 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l89 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l91 sig_type=std_logic lab=TEP9}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 400 0 0 {name=RTP9 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l93 sig_type=std_logic lab=TEP9}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 400 0 0 {name=QTP10 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l95 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l96 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l97 sig_type=std_logic lab=TEP10}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 400 0 0 {name=RTP10 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 370 0 0 {name=l99 sig_type=std_logic lab=TEP10}
C {devices/lab_pin.sym} 2340 430 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QPN1 model=npn13G2 spiceprefix=X Nx=10}
T {pair, 3.75 mA each, Nx=10 to halve the thermal tail, four for matching} 30 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l101 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l102 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l103 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 600 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 600 0 0 {name=QPN2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 280 570 0 1 {name=l105 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 240 600 0 0 {name=l106 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 280 630 0 1 {name=l107 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 280 600 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 600 0 0 {name=QPN3 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 540 570 0 1 {name=l109 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 500 600 0 0 {name=l110 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 540 630 0 1 {name=l111 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 540 600 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 600 0 0 {name=QPN4 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 800 570 0 1 {name=l113 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 760 600 0 0 {name=l114 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 800 630 0 1 {name=l115 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 800 600 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QTN1 model=npn13G2 spiceprefix=X Nx=3}
T {split tail unit, 1.5 mA} 30 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 1 {name=l141 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -20 800 0 0 {name=l142 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l143 sig_type=std_logic lab=TEN1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=RTN1 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {16.7 ohm, 25 mV degeneration} 290 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 770 0 0 {name=l145 sig_type=std_logic lab=TEN1}
C {devices/lab_pin.sym} 260 830 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 800 0 0 {name=QTN2 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 540 770 0 1 {name=l147 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 500 800 0 0 {name=l148 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 830 0 1 {name=l149 sig_type=std_logic lab=TEN2}
C {devices/lab_pin.sym} 540 800 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 800 0 0 {name=RTN2 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 770 0 0 {name=l151 sig_type=std_logic lab=TEN2}
C {devices/lab_pin.sym} 780 830 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 800 0 0 {name=QTN3 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l153 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l154 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l155 sig_type=std_logic lab=TEN3}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=RTN3 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l157 sig_type=std_logic lab=TEN3}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 800 0 0 {name=QTN4 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l159 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l160 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l161 sig_type=std_logic lab=TEN4}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 800 0 0 {name=RTN4 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l163 sig_type=std_logic lab=TEN4}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 800 0 0 {name=QTN5 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l165 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2060 800 0 0 {name=l166 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l167 sig_type=std_logic lab=TEN5}
C {devices/lab_pin.sym} 2100 800 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 800 0 0 {name=RTN5 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 770 0 0 {name=l169 sig_type=std_logic lab=TEN5}
C {devices/lab_pin.sym} 2340 830 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=QTN6 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 20 970 0 1 {name=l171 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l172 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l173 sig_type=std_logic lab=TEN6}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 1000 0 0 {name=RTN6 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 970 0 0 {name=l175 sig_type=std_logic lab=TEN6}
C {devices/lab_pin.sym} 260 1030 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 1000 0 0 {name=QTN7 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 540 970 0 1 {name=l177 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l178 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l179 sig_type=std_logic lab=TEN7}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 1000 0 0 {name=RTN7 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 970 0 0 {name=l181 sig_type=std_logic lab=TEN7}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 1000 0 0 {name=QTN8 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l183 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l184 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l185 sig_type=std_logic lab=TEN8}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 1000 0 0 {name=RTN8 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l187 sig_type=std_logic lab=TEN8}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 1000 0 0 {name=QTN9 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l189 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l190 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l191 sig_type=std_logic lab=TEN9}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 1000 0 0 {name=RTN9 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l193 sig_type=std_logic lab=TEN9}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 1000 0 0 {name=QTN10 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 2100 970 0 1 {name=l195 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2060 1000 0 0 {name=l196 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2100 1030 0 1 {name=l197 sig_type=std_logic lab=TEN10}
C {devices/lab_pin.sym} 2100 1000 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 1000 0 0 {name=RTN10 w=12e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 970 0 0 {name=l199 sig_type=std_logic lab=TEN10}
C {devices/lab_pin.sym} 2340 1030 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QCP1 model=npn13G2 spiceprefix=X Nx=10}
T {cascode, 31 mA DC at the -0.4 V end, 41 mA at the crest, in Nx 30} 30 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l201 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l202 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l203 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 1200 0 0 {name=QCP2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l205 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l206 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l207 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 1200 0 0 {name=QCP3 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l209 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l210 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l211 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 1200 0 0 {name=RBP w=30e-6 l=5.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 ohm back-termination, 30 um for 35 mA at 1.2 mA/um} 810 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 1170 0 0 {name=l213 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l214 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/npn13G2.sym} 1040 1200 0 0 {name=QCN1 model=npn13G2 spiceprefix=X Nx=10}
T {cascode, 31 mA DC at the -0.4 V end, 41 mA at the crest, in Nx 30} 1070 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l215 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l216 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l217 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 1200 0 0 {name=QCN2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l219 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l220 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l221 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 1200 0 0 {name=QCN3 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l223 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l224 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=l225 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 1200 0 0 {name=RBN w=30e-6 l=5.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 ohm back-termination, 30 um for 35 mA at 1.2 mA/um} 1850 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l227 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l228 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 2080 1200 0 0 {name=REE w=33.4e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {6.0 ohm, trades 0.4 dB of gain for a smaller thermal tail, 0.33 ohm of wiring counted} 2110 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2080 1170 0 0 {name=l229 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 2080 1230 0 0 {name=l230 sig_type=std_logic lab=EN}
C {sg13g2_pr/cap_cmim.sym} 2340 1200 0 0 {name=CEE model=cap_cmim spiceprefix=X w=21.4e-6 l=21.4e-6 m=1}
T {0.69 pF emitter peaking, zero near 38 GHz with R_EE} 2370 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 1170 0 0 {name=l231 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 2340 1230 0 0 {name=l232 sig_type=std_logic lab=EN}
T {Bleed into CP and CN} 0 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 1500 0 0 {name=RBLP w=5u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {400 ohm, 5 mA lifts the output common mode by 0.25 V} 60 1490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l233 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l234 sig_type=std_logic lab=CP}
C {sg13g2_pr/rppd.sym} 1060 1500 0 0 {name=RBLN w=5u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {light side keeps about 0.5 mA at the 1.0 Vppd crest, fast_cold} 1100 1490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l235 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l236 sig_type=std_logic lab=CN}
