v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror1: Ci_a and Ci_b swap halves at each P2 start. MIRAE/MIRBE open the virtual-ground side before MIRA/MIRB open the output side, so the output switch charge cannot reach Ci.} -150 -420 0 0 0.3 0.3 {}
C {iopin.sym} -150 100 0 1 {name=p1 lab=VGP sim_pinnumber=1}
C {iopin.sym} -150 130 0 1 {name=p2 lab=VGN sim_pinnumber=2}
C {iopin.sym} -150 160 0 1 {name=p3 lab=OUTP sim_pinnumber=3}
C {iopin.sym} -150 190 0 1 {name=p4 lab=OUTN sim_pinnumber=4}
C {iopin.sym} 2850 -100 0 0 {name=p5 lab=CAT sim_pinnumber=5}
C {iopin.sym} 2850 -130 0 0 {name=p6 lab=CAB sim_pinnumber=6}
C {iopin.sym} 2850 -160 0 0 {name=p7 lab=CBT sim_pinnumber=7}
C {iopin.sym} 2850 -190 0 0 {name=p8 lab=CBB sim_pinnumber=8}
C {ipin.sym} -150 300 0 0 {name=p9 lab=MIRA sim_pinnumber=9}
C {ipin.sym} -150 340 0 0 {name=p10 lab=MIRB sim_pinnumber=10}
C {ipin.sym} -150 380 0 0 {name=p11 lab=MIRAE sim_pinnumber=11}
C {ipin.sym} -150 420 0 0 {name=p12 lab=MIRBE sim_pinnumber=12}
C {ipin.sym} -150 460 0 0 {name=p13 lab=RST sim_pinnumber=13}
C {iopin.sym} -150 500 0 0 {name=p14 lab=VSS sim_pinnumber=14}
T {orientation A: MIRAE, then MIRA} -20 -290 0 0 0.3 0.3 {}
T {orientation B: MIRBE, then MIRB} 1180 -290 0 0 0.3 0.3 {}
T {reset: RST} 2380 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MAT0 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 0 -50 0 {lab=MIRAE}
C {lab_pin.sym} -50 0 0 0 {name=l1 sig_type=std_logic lab=MIRAE}
N 20 0 90 0 {lab=VSS}
C {lab_pin.sym} 90 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 20 -30 20 -100 {lab=CAT}
N 20 30 20 100 {lab=VGP}
T {MAT0: W=32u L=0.13u ng=4. Ci_a
top to VGP; top plate at VG
0.20 V: unit R*W 1.4 kohm*um
at slow_cold gives about 43
ohm (budget 50)} -40 230 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MBT0 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 0 230 0 {lab=MIRAE}
C {lab_pin.sym} 230 0 0 0 {name=l3 sig_type=std_logic lab=MIRAE}
N 300 0 370 0 {lab=VSS}
C {lab_pin.sym} 370 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 300 -30 300 -160 {lab=CBT}
N 300 30 300 130 {lab=VGN}
T {MBT0: W=32u L=0.13u ng=4. Ci_b
top to VGN; top plate at VG
0.20 V: unit R*W 1.4 kohm*um
at slow_cold gives about 43
ohm (budget 50)} 240 230 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MAB0 l=0.13u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 0 510 0 {lab=MIRA}
C {lab_pin.sym} 510 0 0 0 {name=l5 sig_type=std_logic lab=MIRA}
N 580 0 650 0 {lab=VSS}
C {lab_pin.sym} 650 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 580 -30 580 -130 {lab=CAB}
N 580 30 580 190 {lab=OUTN}
T {MAB0: W=80u L=0.13u ng=10.
Ci_a bottom to OUTN; bottom
plate on an output up to 0.38
V: unit R*W 3.8 kohm*um at
slow_cold gives at most 48 ohm
(budget 50)} 520 230 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MBB0 l=0.13u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 0 790 0 {lab=MIRA}
C {lab_pin.sym} 790 0 0 0 {name=l7 sig_type=std_logic lab=MIRA}
N 860 0 930 0 {lab=VSS}
C {lab_pin.sym} 930 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 860 -30 860 -190 {lab=CBB}
N 860 30 860 160 {lab=OUTP}
T {MBB0: W=80u L=0.13u ng=10.
Ci_b bottom to OUTP; bottom
plate on an output up to 0.38
V: unit R*W 3.8 kohm*um at
slow_cold gives at most 48 ohm
(budget 50)} 800 230 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MAT1 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 0 1150 0 {lab=MIRBE}
C {lab_pin.sym} 1150 0 0 0 {name=l9 sig_type=std_logic lab=MIRBE}
N 1220 0 1290 0 {lab=VSS}
C {lab_pin.sym} 1290 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 1220 -30 1220 -100 {lab=CAT}
N 1220 30 1220 130 {lab=VGN}
T {MAT1: W=32u L=0.13u ng=4. Ci_a
top to VGN; top plate at VG
0.20 V: unit R*W 1.4 kohm*um
at slow_cold gives about 43
ohm (budget 50)} 1160 230 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MBT1 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 0 1430 0 {lab=MIRBE}
C {lab_pin.sym} 1430 0 0 0 {name=l11 sig_type=std_logic lab=MIRBE}
N 1500 0 1570 0 {lab=VSS}
C {lab_pin.sym} 1570 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 1500 -30 1500 -160 {lab=CBT}
N 1500 30 1500 100 {lab=VGP}
T {MBT1: W=32u L=0.13u ng=4. Ci_b
top to VGP; top plate at VG
0.20 V: unit R*W 1.4 kohm*um
at slow_cold gives about 43
ohm (budget 50)} 1440 230 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MAB1 l=0.13u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1740 0 1710 0 {lab=MIRB}
C {lab_pin.sym} 1710 0 0 0 {name=l13 sig_type=std_logic lab=MIRB}
N 1780 0 1850 0 {lab=VSS}
C {lab_pin.sym} 1850 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 1780 -30 1780 -130 {lab=CAB}
N 1780 30 1780 160 {lab=OUTP}
T {MAB1: W=80u L=0.13u ng=10.
Ci_a bottom to OUTP; bottom
plate on an output up to 0.38
V: unit R*W 3.8 kohm*um at
slow_cold gives at most 48 ohm
(budget 50)} 1720 230 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 0 0 0 {name=MBB1 l=0.13u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 0 1990 0 {lab=MIRB}
C {lab_pin.sym} 1990 0 0 0 {name=l15 sig_type=std_logic lab=MIRB}
N 2060 0 2130 0 {lab=VSS}
C {lab_pin.sym} 2130 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 2060 -30 2060 -190 {lab=CBB}
N 2060 30 2060 190 {lab=OUTN}
T {MBB1: W=80u L=0.13u ng=10.
Ci_b bottom to OUTN; bottom
plate on an output up to 0.38
V: unit R*W 3.8 kohm*um at
slow_cold gives at most 48 ohm
(budget 50)} 2000 230 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MRA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2380 0 2350 0 {lab=RST}
C {lab_pin.sym} 2350 0 0 0 {name=l17 sig_type=std_logic lab=RST}
N 2420 0 2490 0 {lab=VSS}
C {lab_pin.sym} 2490 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 2420 -30 2420 -100 {lab=CAT}
N 2420 30 2470 30 {lab=CAB}
N 2470 30 2470 -130 {lab=CAB}
T {MRA: W=2u L=0.13u ng=1. clears
Ci_a over >= 64 cycles, no
speed need} 2360 230 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 0 0 0 {name=MRB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2660 0 2630 0 {lab=RST}
C {lab_pin.sym} 2630 0 0 0 {name=l19 sig_type=std_logic lab=RST}
N 2700 0 2770 0 {lab=VSS}
C {lab_pin.sym} 2770 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 2700 -30 2700 -160 {lab=CBT}
N 2700 30 2750 30 {lab=CBB}
N 2750 30 2750 -190 {lab=CBB}
T {MRB: W=2u L=0.13u ng=1. clears
Ci_b over >= 64 cycles, no
speed need} 2640 230 0 0 0.22 0.22 {}
N 20 -100 2850 -100 {lab=CAT}
N 580 -130 2850 -130 {lab=CAB}
N 300 -160 2850 -160 {lab=CBT}
N 860 -190 2850 -190 {lab=CBB}
N -150 100 1500 100 {lab=VGP}
N -150 130 1220 130 {lab=VGN}
N -150 160 1780 160 {lab=OUTP}
N -150 190 2060 190 {lab=OUTN}
