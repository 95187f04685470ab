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
C {lab_pin.sym} 1220 330 0 0 {name=l39 sig_type=std_logic lab=A1N}
C {lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {C1 bottom plates shorted in P2 (sum relative to zero)} 1160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l41 sig_type=std_logic lab=A2P}
C {lab_pin.sym} 1480 300 0 1 {name=l42 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 330 0 0 {name=l43 sig_type=std_logic lab=A2N}
C {lab_pin.sym} 1520 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {C2 bottom plates shorted in P2} 1460 340 0 0 0.2 0.2 {}
