v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset_buffer.sch : offset-control buffer, OA = OB + k (VOFS - V0)} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VCC}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VOFS}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=OB}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=IBUF}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=OA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 model=sg13_hv_pmos spiceprefix=X w=80u l=2u ng=8 m=1}
T {IBUF diode, 0.1 mA, 8 fingers of 10u/2u} 60 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M2 model=sg13_hv_pmos spiceprefix=X w=32u l=2u ng=4 m=1}
T {tail, 0.4 x M1 = 40 uA} 660 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M3 model=sg13_hv_pmos spiceprefix=X w=120u l=2u ng=12 m=1}
T {1.5 x M1 = 150 uA, also feeds QF's base and R14} 1260 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M4 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
T {level-shift current into SHIFT sets V0} 1860 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 sig_type=std_logic lab=SHIFT}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M5 model=sg13_hv_pmos spiceprefix=X w=40u l=2u ng=4 m=1}
T {input pair, 40u/2u for low offset, well on TAIL} 2460 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l19 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=M6 model=sg13_hv_pmos spiceprefix=X w=40u l=2u ng=4 m=1}
T {input pair, 40u/2u for low offset, well on TAIL} 3060 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l22 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l23 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l24 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M7 model=sg13_hv_nmos spiceprefix=X w=16u l=4u ng=2 m=1}
T {mirror load, 20 uA, 64 um2 for matching} 60 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M8 model=sg13_hv_nmos spiceprefix=X w=16u l=4u ng=2 m=1}
T {mirror load, 20 uA, 64 um2 for matching} 660 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 1 {name=l29 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 620 330 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M9 model=sg13_hv_nmos spiceprefix=X w=30u l=1u ng=6 m=1}
T {7.5 x M7, same density for no systematic offset} 1260 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l33 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=C1 model=cap_cmim spiceprefix=X w=26e-6 l=26e-6 m=1}
T {1 pF Miller on OD, crossover near 19 MHz} 1860 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l37 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l38 sig_type=std_logic lab=CZ}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=R1 w=1e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1 kohm, about 1/gm of M9, moves the zero} 2460 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 270 0 1 {name=l39 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 2400 330 0 1 {name=l40 sig_type=std_logic lab=N1}
C {sg13g2_pr/rppd.sym} 3000 300 0 0 {name=R2 w=1e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1 kohm from OA, no DC current, buffer_loop breaks the loop here} 3060 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 270 0 1 {name=l41 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 3000 330 0 1 {name=l42 sig_type=std_logic lab=FB}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R3 w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm unit, k = 2 / 9} 60 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 1 {name=l43 sig_type=std_logic lab=VOFS}
C {devices/lab_pin.sym} 0 630 0 1 {name=l44 sig_type=std_logic lab=D1}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R4 w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm unit, k = 2 / 9} 660 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 570 0 1 {name=l45 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 600 630 0 1 {name=l46 sig_type=std_logic lab=D2}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R5 w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm unit, k = 2 / 9} 1260 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l47 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l48 sig_type=std_logic lab=D3}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=R6 w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm unit, k = 2 / 9} 1860 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l49 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l50 sig_type=std_logic lab=D4}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=R7 w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm unit, k = 2 / 9} 2460 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l51 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l52 sig_type=std_logic lab=D5}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=R8 w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm unit, k = 2 / 9} 3060 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 570 0 1 {name=l53 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 3000 630 0 1 {name=l54 sig_type=std_logic lab=D6}
C {sg13g2_pr/rppd.sym} 3600 600 0 0 {name=R9 w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm unit, k = 2 / 9} 3660 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3600 570 0 1 {name=l90 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 3600 630 0 1 {name=l91 sig_type=std_logic lab=INP}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R11 w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm unit, k = 2 / 9} 60 950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 870 0 1 {name=l55 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 930 0 1 {name=l56 sig_type=std_logic lab=SHIFT}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R12 w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm unit, level shift above OB} 660 950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 870 0 1 {name=l57 sig_type=std_logic lab=SHIFT}
C {devices/lab_pin.sym} 600 930 0 1 {name=l58 sig_type=std_logic lab=OB}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
T {output follower, 1 mA, OA 55 ohm to 115 ohm up to 2 GHz} 60 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l59 sig_type=std_logic lab=FCOL}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l60 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l61 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=R13 w=4e-6 l=11.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {740 ohm, FCOL about 1.05 V below VCC} 660 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l63 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l64 sig_type=std_logic lab=FCOL}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R14 w=1e-6 l=153.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {40 kohm, DC path for QF's base} 1260 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l65 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l66 sig_type=std_logic lab=OA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1200 0 0 {name=M10 model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=2 m=1}
T {0.25 x M1 = 25 uA into the sink diode} 1860 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l67 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l68 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l69 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l70 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1200 0 0 {name=M11 model=sg13_hv_nmos spiceprefix=X w=5u l=1u ng=1 m=1}
T {sink diode, density of M9} 2460 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l71 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l72 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1200 0 0 {name=M12 model=sg13_hv_nmos spiceprefix=X w=200u l=1u ng=40 m=1}
T {40 x M11 = 1 mA, QF's emitter sink} 3060 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l75 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l76 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3600 1200 0 0 {name=R15 w=2e-6 l=44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {5.7 kohm. R13 and R15 set part of FCOL's drop by ratio, so the sink current's spread
moves QF's Vce less; R13 alone could not hold it between 0.35 V and 1.4 V.} 3660 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3600 1170 0 1 {name=l79 sig_type=std_logic lab=FCOL}
C {devices/lab_pin.sym} 3600 1230 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {Estimated wire loads, until the buffer is drawn} 5000 1300 0 0 0.3 0.3 {}
C {devices/capa.sym} 5000 1400 0 0 {name=CWN1 m=1 value=15f footprint=1206 device="wire load"}
T {first-stage output, compensation and second-stage gate} 5030 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5000 1370 0 0 {name=l900a sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 5000 1430 0 0 {name=l900b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5260 1400 0 0 {name=CWNM m=1 value=10f footprint=1206 device="wire load"}
T {mirror gates} 5290 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5260 1370 0 0 {name=l901a sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 5260 1430 0 0 {name=l901b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5520 1400 0 0 {name=CWTAIL m=1 value=15f footprint=1206 device="wire load"}
T {input-pair sources} 5550 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5520 1370 0 0 {name=l902a sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 5520 1430 0 0 {name=l902b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5780 1400 0 0 {name=CWIBUF m=1 value=10f footprint=1206 device="wire load"}
T {PMOS gates} 5810 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5780 1370 0 0 {name=l903a sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 5780 1430 0 0 {name=l903b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 6040 1400 0 0 {name=CWINP m=1 value=10f footprint=1206 device="wire load"}
T {attenuator tap} 6070 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6040 1370 0 0 {name=l904a sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 6040 1430 0 0 {name=l904b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 6300 1400 0 0 {name=CWSHIFT m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6300 1370 0 0 {name=l905a sig_type=std_logic lab=SHIFT}
C {devices/lab_pin.sym} 6300 1430 0 0 {name=l905b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 6560 1400 0 0 {name=CWFB m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6560 1370 0 0 {name=l906a sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 6560 1430 0 0 {name=l906b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 6820 1400 0 0 {name=CWOD m=1 value=10f footprint=1206 device="wire load"}
T {follower base} 6850 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6820 1370 0 0 {name=l907a sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 6820 1430 0 0 {name=l907b sig_type=std_logic lab=VSS}
