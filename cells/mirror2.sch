v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror2: int2's mirror, Ci2 = 2 pF (1/8 of Ci1), switches scaled about 1/4 (budget 200 ohm).} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VGP sim_pinnumber=1}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VGN sim_pinnumber=2}
C {iopin.sym} -300 80 0 0 {name=p3 lab=OUTP sim_pinnumber=3}
C {iopin.sym} -300 120 0 0 {name=p4 lab=OUTN sim_pinnumber=4}
C {iopin.sym} -300 160 0 0 {name=p5 lab=CAT sim_pinnumber=5}
C {iopin.sym} -300 200 0 0 {name=p6 lab=CAB sim_pinnumber=6}
C {iopin.sym} -300 240 0 0 {name=p7 lab=CBT sim_pinnumber=7}
C {iopin.sym} -300 280 0 0 {name=p8 lab=CBB sim_pinnumber=8}
C {ipin.sym} -300 320 0 0 {name=p9 lab=MIRA sim_pinnumber=9}
C {ipin.sym} -300 360 0 0 {name=p10 lab=MIRB sim_pinnumber=10}
C {ipin.sym} -300 400 0 0 {name=p11 lab=MIRAE sim_pinnumber=11}
C {ipin.sym} -300 440 0 0 {name=p13 lab=MIRBE sim_pinnumber=12}
C {ipin.sym} -300 480 0 0 {name=p14 lab=RST sim_pinnumber=13}
C {iopin.sym} -300 520 0 0 {name=p12 lab=VSS sim_pinnumber=14}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MAT0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=CAT}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=MIRAE}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {orientation A: Ci_a top to VGP; top plate at VG 0.20 V: unit R*W 1.4 kohm*um at slow_cold gives about 173 ohm (budget 200)} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MAB0 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=MIRA}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {orientation A: Ci_a bottom to OUTN; bottom plate on an output up to 0.38 V: unit R*W 3.8 kohm*um at slow_cold gives at most 190 ohm (budget 200)} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MBT0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=MIRAE}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {orientation A: Ci_b top to VGN; top plate at VG 0.20 V: unit R*W 1.4 kohm*um at slow_cold gives about 173 ohm (budget 200)} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MBB0 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=CBB}
C {lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=MIRA}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {orientation A: Ci_b bottom to OUTP; bottom plate on an output up to 0.38 V: unit R*W 3.8 kohm*um at slow_cold gives at most 190 ohm (budget 200)} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MAT1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=MIRBE}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {orientation B: Ci_a top to VGN; top plate at VG 0.20 V: unit R*W 1.4 kohm*um at slow_cold gives about 173 ohm (budget 200)} 1160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MAB1 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 1480 0 0 1 {name=l22 sig_type=std_logic lab=MIRB}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {orientation B: Ci_a bottom to OUTP; bottom plate on an output up to 0.38 V: unit R*W 3.8 kohm*um at slow_cold gives at most 190 ohm (budget 200)} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MBT1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 1780 0 0 1 {name=l26 sig_type=std_logic lab=MIRBE}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {orientation B: Ci_b top to VGP; top plate at VG 0.20 V: unit R*W 1.4 kohm*um at slow_cold gives about 173 ohm (budget 200)} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MBB1 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 sig_type=std_logic lab=CBB}
C {lab_pin.sym} 2080 0 0 1 {name=l30 sig_type=std_logic lab=MIRB}
C {lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {orientation B: Ci_b bottom to OUTN; bottom plate on an output up to 0.38 V: unit R*W 3.8 kohm*um at slow_cold gives at most 190 ohm (budget 200)} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MRA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=CAT}
C {lab_pin.sym} -20 300 0 1 {name=l34 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {reset: clears Ci_a over >= 64 cycles, no speed need} -40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MRB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l37 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 280 300 0 1 {name=l38 sig_type=std_logic lab=RST}
C {lab_pin.sym} 320 330 0 0 {name=l39 sig_type=std_logic lab=CBB}
C {lab_pin.sym} 320 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {reset: clears Ci_b over >= 64 cycles, no speed need} 260 340 0 0 0.2 0.2 {}
C {capa.sym} 0 820 0 0 {name=CW1 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 790 0 0 {name=l41 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 0 850 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {virtual-ground route to ota2, 50 um of Metal2 at 75 aF/um} -40 860 0 0 0.2 0.2 {}
C {capa.sym} 300 820 0 0 {name=CW2 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 790 0 0 {name=l43 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 300 850 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {as CW1} 260 860 0 0 0.2 0.2 {}
C {capa.sym} 600 820 0 0 {name=CW3 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 790 0 0 {name=l45 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 600 850 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {output route to ota2, 50 um} 560 860 0 0 0.2 0.2 {}
C {capa.sym} 900 820 0 0 {name=CW4 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 790 0 0 {name=l47 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 900 850 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {as CW3} 860 860 0 0 0.2 0.2 {}
