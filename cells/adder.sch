v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {adder: passive 1:4:8 capacitor adder, q = u + 4 y1 + 8 y2 (attenuation 13 with parasitics on top); top plates reset to VCMI in P2, sum in P1, held when P1 falls.} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=UP sim_pinnumber=1}
C {ipin.sym} -300 40 0 0 {name=p2 lab=UN sim_pinnumber=2}
C {ipin.sym} -300 80 0 0 {name=p3 lab=Y1P sim_pinnumber=3}
C {ipin.sym} -300 120 0 0 {name=p4 lab=Y1N sim_pinnumber=4}
C {ipin.sym} -300 160 0 0 {name=p5 lab=Y2P sim_pinnumber=5}
C {ipin.sym} -300 200 0 0 {name=p6 lab=Y2N sim_pinnumber=6}
C {opin.sym} -300 240 0 0 {name=p7 lab=SUMP sim_pinnumber=7}
C {opin.sym} -300 280 0 0 {name=p8 lab=SUMN sim_pinnumber=8}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VCMI sim_pinnumber=9}
C {ipin.sym} -300 360 0 0 {name=p10 lab=P1 sim_pinnumber=10}
C {ipin.sym} -300 400 0 0 {name=p11 lab=P2 sim_pinnumber=11}
C {iopin.sym} -300 440 0 0 {name=p12 lab=VSS sim_pinnumber=12}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CUP model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=UP}
T {Cu 50 fF: weight 1 (u); u's own bottom plates are Cs1's, shorted in P2 by front1} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1P model=cap_cmim w=11.494u l=11.494u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=A1P}
T {C1 200 fF: weight 4 (y1)} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2P model=cap_cmim w=16.277u l=16.277u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=A2P}
T {C2 400 fF: weight 8 (y2)} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MY1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l7 sig_type=std_logic lab=A1P}
C {lab_pin.sym} 880 0 0 1 {name=l8 sig_type=std_logic lab=P1}
C {lab_pin.sym} 920 30 0 0 {name=l9 sig_type=std_logic lab=Y1P}
C {lab_pin.sym} 920 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {y1 onto C1 in P1: 4 kohm * 0.2 pF = 0.8 ns} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MY2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 sig_type=std_logic lab=A2P}
C {lab_pin.sym} 1180 0 0 1 {name=l12 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=Y2P}
C {lab_pin.sym} 1220 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {y2 onto C2 in P1: 2 kohm * 0.4 pF = 0.8 ns} 1160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 30 0 0 {name=l17 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1520 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {top plate reset to VCMI in P2: 1.4 kohm * 0.7 pF = 1 ns} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CUN model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1800 30 0 0 {name=l20 sig_type=std_logic lab=UN}
T {Cu 50 fF: weight 1 (u); u's own bottom plates are Cs1's, shorted in P2 by front1} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C1N model=cap_cmim w=11.494u l=11.494u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l21 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2100 30 0 0 {name=l22 sig_type=std_logic lab=A1N}
T {C1 200 fF: weight 4 (y1)} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C2N model=cap_cmim w=16.277u l=16.277u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l23 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 0 330 0 0 {name=l24 sig_type=std_logic lab=A2N}
T {C2 400 fF: weight 8 (y2)} -40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MY1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l25 sig_type=std_logic lab=A1N}
C {lab_pin.sym} 280 300 0 1 {name=l26 sig_type=std_logic lab=P1}
C {lab_pin.sym} 320 330 0 0 {name=l27 sig_type=std_logic lab=Y1N}
C {lab_pin.sym} 320 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {y1 onto C1 in P1: 4 kohm * 0.2 pF = 0.8 ns} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MY2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l29 sig_type=std_logic lab=A2N}
C {lab_pin.sym} 580 300 0 1 {name=l30 sig_type=std_logic lab=P1}
C {lab_pin.sym} 620 330 0 0 {name=l31 sig_type=std_logic lab=Y2N}
C {lab_pin.sym} 620 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {y2 onto C2 in P1: 2 kohm * 0.4 pF = 0.8 ns} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l33 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 880 300 0 1 {name=l34 sig_type=std_logic lab=P2}
C {lab_pin.sym} 920 330 0 0 {name=l35 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 920 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {top plate reset to VCMI in P2: 1.4 kohm * 0.7 pF = 1 ns} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 sig_type=std_logic lab=A1P}
C {lab_pin.sym} 1180 300 0 1 {name=l38 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1220 330 0 0 {name=l39 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {C1 bottom plates to VCMI in P2, not shorted together: a floating short keeps the CM kick of each cycle and the sum node's CM walks away} 1160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l41 sig_type=std_logic lab=A2P}
C {lab_pin.sym} 1480 300 0 1 {name=l42 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 330 0 0 {name=l43 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1520 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {C2 bottom plates to VCMI in P2} 1460 340 0 0 0.2 0.2 {}
C {capa.sym} 0 740 0 0 {name=CW1 m=1 value=12f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 710 0 0 {name=l45 sig_type=std_logic lab=UP}
C {lab_pin.sym} 0 770 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {u route from int1's Cs1 bottom plates, 150 um at 75 aF/um, plus the Cu bottom plate 1.1 fF} -40 780 0 0 0.2 0.2 {}
C {capa.sym} 300 740 0 0 {name=CW2 m=1 value=12f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 710 0 0 {name=l47 sig_type=std_logic lab=UN}
C {lab_pin.sym} 300 770 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {as CW1} 260 780 0 0 0.2 0.2 {}
C {capa.sym} 600 740 0 0 {name=CW3 m=1 value=3.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 710 0 0 {name=l49 sig_type=std_logic lab=A1P}
C {lab_pin.sym} 600 770 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {C1 bottom plate 2.6 fF (Metal5 plate 12.7 um square) plus 10 um route} 560 780 0 0 0.2 0.2 {}
C {capa.sym} 900 740 0 0 {name=CW4 m=1 value=3.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 710 0 0 {name=l51 sig_type=std_logic lab=A1N}
C {lab_pin.sym} 900 770 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {as CW3} 860 780 0 0 0.2 0.2 {}
C {capa.sym} 1200 740 0 0 {name=CW5 m=1 value=4.9f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 710 0 0 {name=l53 sig_type=std_logic lab=A2P}
C {lab_pin.sym} 1200 770 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {C2 bottom plate 4.1 fF (Metal5 plate 17.5 um square) plus 10 um route} 1160 780 0 0 0.2 0.2 {}
C {capa.sym} 1500 740 0 0 {name=CW6 m=1 value=4.9f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 710 0 0 {name=l55 sig_type=std_logic lab=A2N}
C {lab_pin.sym} 1500 770 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {as CW5} 1460 780 0 0 0.2 0.2 {}
C {capa.sym} 1800 740 0 0 {name=CW7 m=1 value=7.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 710 0 0 {name=l57 sig_type=std_logic lab=Y2P}
C {lab_pin.sym} 1800 770 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {y2 route from int2, 100 um} 1760 780 0 0 0.2 0.2 {}
C {capa.sym} 2100 740 0 0 {name=CW8 m=1 value=7.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 710 0 0 {name=l59 sig_type=std_logic lab=Y2N}
C {lab_pin.sym} 2100 770 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {as CW7} 2060 780 0 0 0.2 0.2 {}
C {capa.sym} 2400 740 0 0 {name=CW9 m=1 value=2.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 710 0 0 {name=l61 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 2400 770 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {sum node to comp, 30 um} 2360 780 0 0 0.2 0.2 {}
C {capa.sym} 2700 740 0 0 {name=CW10 m=1 value=2.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2700 710 0 0 {name=l63 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2700 770 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {as CW9} 2660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MS1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l201 sig_type=std_logic lab=A1N}
C {lab_pin.sym} 1780 300 0 1 {name=l202 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1820 330 0 0 {name=l203 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1820 300 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {as MS1} 1760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MS2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l205 sig_type=std_logic lab=A2N}
C {lab_pin.sym} 2080 300 0 1 {name=l206 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2120 330 0 0 {name=l207 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 2120 300 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {as MS2} 2060 340 0 0 0.2 0.2 {}
