v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {front2: samples y1 on Cs2 in P1 (bottom plate), transfers to int2 in P2.} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=Y1P sim_pinnumber=1}
C {ipin.sym} -300 40 0 0 {name=p2 lab=Y1N sim_pinnumber=2}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VCMI sim_pinnumber=3}
C {iopin.sym} -300 120 0 0 {name=p4 lab=TOPP sim_pinnumber=4}
C {iopin.sym} -300 160 0 0 {name=p5 lab=TOPN sim_pinnumber=5}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VGP sim_pinnumber=6}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VGN sim_pinnumber=7}
C {iopin.sym} -300 280 0 0 {name=p8 lab=SBP sim_pinnumber=8}
C {iopin.sym} -300 320 0 0 {name=p9 lab=SBN sim_pinnumber=9}
C {ipin.sym} -300 360 0 0 {name=p10 lab=P1 sim_pinnumber=10}
C {ipin.sym} -300 400 0 0 {name=p11 lab=P1E sim_pinnumber=11}
C {ipin.sym} -300 440 0 0 {name=p12 lab=P2 sim_pinnumber=12}
C {iopin.sym} -300 480 0 0 {name=p13 lab=VSS sim_pinnumber=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=SBP}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=Y1P}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {samples y1+ (<= 0.38 V) on Cs2 0.5 pF: 1.3 kohm, 0.6 ns} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MSN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=P1}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=Y1N}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {samples y1- on Cs2, as MSP} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MTP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {top plate to VCMI in P1E: 0.7 kohm, 0.35 ns on 0.5 pF} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MTN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as MTP1} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MTP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {top plate to VG2 in P2: 350 ohm, 0.2 ns on 0.5 pF} 1160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MTN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1480 0 0 1 {name=l22 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {as MTP2} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSH2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=SBP}
C {lab_pin.sym} 1780 0 0 1 {name=l26 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {Cs2 bottom plates shorted in P2: 560 ohm at 0.3 V} 1760 40 0 0 0.2 0.2 {}
C {capa.sym} 0 780 0 0 {name=CW1 m=1 value=11f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 750 0 0 {name=l29 sig_type=std_logic lab=Y1P}
C {lab_pin.sym} 0 810 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {y1 route from int1 to int2, 150 um of Metal2 at 75 aF/um} -40 820 0 0 0.2 0.2 {}
C {capa.sym} 300 780 0 0 {name=CW2 m=1 value=11f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 750 0 0 {name=l31 sig_type=std_logic lab=Y1N}
C {lab_pin.sym} 300 810 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {as CW1} 260 820 0 0 0.2 0.2 {}
C {capa.sym} 600 780 0 0 {name=CW3 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 750 0 0 {name=l33 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 600 810 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {virtual-ground route, 50 um} 560 820 0 0 0.2 0.2 {}
C {capa.sym} 900 780 0 0 {name=CW4 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 750 0 0 {name=l35 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 900 810 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {as CW3} 860 820 0 0 0.2 0.2 {}
