v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caps1: int1's MIM array. Top plates (c0) on the virtual-ground side, bottom plates (c1) on switched nodes (DR-2). Unit caps drawn as separate instances so each has its own mismatch draw.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=TOPP sim_pinnumber=1}
C {iopin.sym} -300 40 0 0 {name=p2 lab=TOPN sim_pinnumber=2}
C {iopin.sym} -300 80 0 0 {name=p3 lab=SBP sim_pinnumber=3}
C {iopin.sym} -300 120 0 0 {name=p4 lab=SBN sim_pinnumber=4}
C {iopin.sym} -300 160 0 0 {name=p5 lab=RAP sim_pinnumber=5}
C {iopin.sym} -300 200 0 0 {name=p6 lab=RBP sim_pinnumber=6}
C {iopin.sym} -300 240 0 0 {name=p7 lab=RAN sim_pinnumber=7}
C {iopin.sym} -300 280 0 0 {name=p8 lab=RBN sim_pinnumber=8}
C {iopin.sym} -300 320 0 0 {name=p9 lab=TP0 sim_pinnumber=9}
C {iopin.sym} -300 360 0 0 {name=p10 lab=TP1 sim_pinnumber=10}
C {iopin.sym} -300 400 0 0 {name=p11 lab=TP2 sim_pinnumber=11}
C {iopin.sym} -300 440 0 0 {name=p12 lab=TP3 sim_pinnumber=12}
C {iopin.sym} -300 480 0 0 {name=p13 lab=TP4 sim_pinnumber=13}
C {iopin.sym} -300 520 0 0 {name=p14 lab=TN0 sim_pinnumber=14}
C {iopin.sym} -300 560 0 0 {name=p15 lab=TN1 sim_pinnumber=15}
C {iopin.sym} -300 600 0 0 {name=p16 lab=TN2 sim_pinnumber=16}
C {iopin.sym} -300 640 0 0 {name=p17 lab=TN3 sim_pinnumber=17}
C {iopin.sym} -300 680 0 0 {name=p18 lab=TN4 sim_pinnumber=18}
C {iopin.sym} -300 720 0 0 {name=p19 lab=CAT sim_pinnumber=19}
C {iopin.sym} -300 760 0 0 {name=p20 lab=CAB sim_pinnumber=20}
C {iopin.sym} -300 800 0 0 {name=p21 lab=CBT sim_pinnumber=21}
C {iopin.sym} -300 840 0 0 {name=p22 lab=CBB sim_pinnumber=22}
C {iopin.sym} -300 880 0 0 {name=p23 lab=VSS sim_pinnumber=23}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP0 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=SBP}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CSP1 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=SBP}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CSP2 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=SBP}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CSP3 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=SBP}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CSP4 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=SBP}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} 1160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CSP5 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=SBP}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CSP6 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1800 30 0 0 {name=l14 sig_type=std_logic lab=SBP}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CSP7 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 2100 30 0 0 {name=l16 sig_type=std_logic lab=SBP}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CRAP model=cap_cmim w=25.27u l=25.27u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=RAP}
T {Cref1 half A 0.962 pF: with the 64 fF of code 16 the DAC is 0.6 % under Cs1/4, which centres code 16 against the 100 ohm source (-0.41 %) and the reference plates' wiring} -40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CRBP model=cap_cmim w=25.27u l=25.27u m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l19 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 300 330 0 0 {name=l20 sig_type=std_logic lab=RBP}
T {Cref1 half B 0.962 pF, precharged to VREFN} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CTP0_0 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l21 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 600 330 0 0 {name=l22 sig_type=std_logic lab=TP0}
T {trim bit 0: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CTP1_0 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l23 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 900 330 0 0 {name=l24 sig_type=std_logic lab=TP1}
T {trim bit 1: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CTP1_1 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l25 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1200 330 0 0 {name=l26 sig_type=std_logic lab=TP1}
T {trim bit 1: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=CTP2_0 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l27 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1500 330 0 0 {name=l28 sig_type=std_logic lab=TP2}
T {trim bit 2: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=CTP2_1 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l29 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1800 330 0 0 {name=l30 sig_type=std_logic lab=TP2}
T {trim bit 2: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 300 0 0 {name=CTP2_2 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l31 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 2100 330 0 0 {name=l32 sig_type=std_logic lab=TP2}
T {trim bit 2: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CTP2_3 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l33 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 630 0 0 {name=l34 sig_type=std_logic lab=TP2}
T {trim bit 2: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} -40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CTP3_0 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l35 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 300 630 0 0 {name=l36 sig_type=std_logic lab=TP3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CTP3_1 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l37 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 600 630 0 0 {name=l38 sig_type=std_logic lab=TP3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=CTP3_2 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l39 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 900 630 0 0 {name=l40 sig_type=std_logic lab=TP3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CTP3_3 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l41 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1200 630 0 0 {name=l42 sig_type=std_logic lab=TP3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=CTP3_4 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l43 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1500 630 0 0 {name=l44 sig_type=std_logic lab=TP3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CTP3_5 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l45 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1800 630 0 0 {name=l46 sig_type=std_logic lab=TP3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=CTP3_6 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l47 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 2100 630 0 0 {name=l48 sig_type=std_logic lab=TP3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CTP3_7 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l49 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 930 0 0 {name=l50 sig_type=std_logic lab=TP3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} -40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=CTP4_0 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l51 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 300 930 0 0 {name=l52 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CTP4_1 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l53 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 600 930 0 0 {name=l54 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=CTP4_2 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l55 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 900 930 0 0 {name=l56 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CTP4_3 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l57 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1200 930 0 0 {name=l58 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1160 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=CTP4_4 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l59 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1500 930 0 0 {name=l60 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=CTP4_5 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 870 0 0 {name=l61 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1800 930 0 0 {name=l62 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1760 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 900 0 0 {name=CTP4_6 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 870 0 0 {name=l63 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 2100 930 0 0 {name=l64 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CTP4_7 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l65 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 1230 0 0 {name=l66 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} -40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CTP4_8 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l67 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 300 1230 0 0 {name=l68 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CTP4_9 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l69 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 600 1230 0 0 {name=l70 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CTP4_10 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l71 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 900 1230 0 0 {name=l72 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CTP4_11 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l73 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1200 1230 0 0 {name=l74 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1160 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=CTP4_12 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l75 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1500 1230 0 0 {name=l76 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=CTP4_13 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l77 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1800 1230 0 0 {name=l78 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1760 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1200 0 0 {name=CTP4_14 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l79 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 2100 1230 0 0 {name=l80 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 2060 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CTP4_15 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l81 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 1530 0 0 {name=l82 sig_type=std_logic lab=TP4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} -40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=CSN0 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l83 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 300 1530 0 0 {name=l84 sig_type=std_logic lab=SBN}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} 260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=CSN1 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l85 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 600 1530 0 0 {name=l86 sig_type=std_logic lab=SBN}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} 560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1500 0 0 {name=CSN2 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1470 0 0 {name=l87 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 900 1530 0 0 {name=l88 sig_type=std_logic lab=SBN}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CSN3 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l89 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1200 1530 0 0 {name=l90 sig_type=std_logic lab=SBN}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} 1160 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1500 0 0 {name=CSN4 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l91 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1500 1530 0 0 {name=l92 sig_type=std_logic lab=SBN}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} 1460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1500 0 0 {name=CSN5 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 0 {name=l93 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1800 1530 0 0 {name=l94 sig_type=std_logic lab=SBN}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} 1760 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1500 0 0 {name=CSN6 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l95 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 2100 1530 0 0 {name=l96 sig_type=std_logic lab=SBN}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} 2060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CSN7 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l97 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 1830 0 0 {name=l98 sig_type=std_logic lab=SBN}
T {Cs1 unit 1 pF: 8 units = 8 pF a side, kT/C at -85 dBc (architecture 4)} -40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=CRAN model=cap_cmim w=25.27u l=25.27u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l99 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 300 1830 0 0 {name=l100 sig_type=std_logic lab=RAN}
T {Cref1 half A 0.962 pF: with the 64 fF of code 16 the DAC is 0.6 % under Cs1/4, which centres code 16 against the 100 ohm source (-0.41 %) and the reference plates' wiring} 260 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1800 0 0 {name=CRBN model=cap_cmim w=25.27u l=25.27u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l101 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 600 1830 0 0 {name=l102 sig_type=std_logic lab=RBN}
T {Cref1 half B 0.962 pF, precharged to VREFN} 560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1800 0 0 {name=CTN0_0 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l103 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 900 1830 0 0 {name=l104 sig_type=std_logic lab=TN0}
T {trim bit 0: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 860 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CTN1_0 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l105 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1200 1830 0 0 {name=l106 sig_type=std_logic lab=TN1}
T {trim bit 1: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1160 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1800 0 0 {name=CTN1_1 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 0 {name=l107 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1500 1830 0 0 {name=l108 sig_type=std_logic lab=TN1}
T {trim bit 1: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1460 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1800 0 0 {name=CTN2_0 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 0 {name=l109 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1800 1830 0 0 {name=l110 sig_type=std_logic lab=TN2}
T {trim bit 2: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1760 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1800 0 0 {name=CTN2_1 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 0 {name=l111 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 2100 1830 0 0 {name=l112 sig_type=std_logic lab=TN2}
T {trim bit 2: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 2060 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CTN2_2 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l113 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 2130 0 0 {name=l114 sig_type=std_logic lab=TN2}
T {trim bit 2: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} -40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2100 0 0 {name=CTN2_3 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2070 0 0 {name=l115 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 300 2130 0 0 {name=l116 sig_type=std_logic lab=TN2}
T {trim bit 2: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 260 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2100 0 0 {name=CTN3_0 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2070 0 0 {name=l117 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 600 2130 0 0 {name=l118 sig_type=std_logic lab=TN3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 560 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2100 0 0 {name=CTN3_1 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2070 0 0 {name=l119 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 900 2130 0 0 {name=l120 sig_type=std_logic lab=TN3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 860 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2100 0 0 {name=CTN3_2 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l121 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1200 2130 0 0 {name=l122 sig_type=std_logic lab=TN3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1160 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2100 0 0 {name=CTN3_3 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2070 0 0 {name=l123 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1500 2130 0 0 {name=l124 sig_type=std_logic lab=TN3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1460 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2100 0 0 {name=CTN3_4 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2070 0 0 {name=l125 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1800 2130 0 0 {name=l126 sig_type=std_logic lab=TN3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1760 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2100 0 0 {name=CTN3_5 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 0 {name=l127 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 2100 2130 0 0 {name=l128 sig_type=std_logic lab=TN3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 2060 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CTN3_6 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l129 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 2430 0 0 {name=l130 sig_type=std_logic lab=TN3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} -40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2400 0 0 {name=CTN3_7 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l131 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 300 2430 0 0 {name=l132 sig_type=std_logic lab=TN3}
T {trim bit 3: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 260 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2400 0 0 {name=CTN4_0 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l133 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 600 2430 0 0 {name=l134 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 560 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2400 0 0 {name=CTN4_1 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l135 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 900 2430 0 0 {name=l136 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 860 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=CTN4_2 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l137 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1200 2430 0 0 {name=l138 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1160 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2400 0 0 {name=CTN4_3 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=l139 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1500 2430 0 0 {name=l140 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1460 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2400 0 0 {name=CTN4_4 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2370 0 0 {name=l141 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1800 2430 0 0 {name=l142 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1760 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2400 0 0 {name=CTN4_5 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 0 {name=l143 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 2100 2430 0 0 {name=l144 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 2060 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=CTN4_6 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l145 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 2730 0 0 {name=l146 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} -40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2700 0 0 {name=CTN4_7 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2670 0 0 {name=l147 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 300 2730 0 0 {name=l148 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 260 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2700 0 0 {name=CTN4_8 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2670 0 0 {name=l149 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 600 2730 0 0 {name=l150 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 560 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2700 0 0 {name=CTN4_9 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2670 0 0 {name=l151 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 900 2730 0 0 {name=l152 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 860 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2700 0 0 {name=CTN4_10 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 0 {name=l153 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1200 2730 0 0 {name=l154 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1160 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2700 0 0 {name=CTN4_11 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2670 0 0 {name=l155 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1500 2730 0 0 {name=l156 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1460 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2700 0 0 {name=CTN4_12 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2670 0 0 {name=l157 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1800 2730 0 0 {name=l158 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 1760 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2700 0 0 {name=CTN4_13 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2670 0 0 {name=l159 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 2100 2730 0 0 {name=l160 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 2060 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=CTN4_14 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l161 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 3030 0 0 {name=l162 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} -40 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3000 0 0 {name=CTN4_15 model=cap_cmim w=1.581u l=1.581u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2970 0 0 {name=l163 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 300 3030 0 0 {name=l164 sig_type=std_logic lab=TN4}
T {trim bit 4: unit 4 fF = 0.2 % of 2 pF, one MIM >= 2.2 fF (DR-12)} 260 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3000 0 0 {name=CIA0 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2970 0 0 {name=l165 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 600 3030 0 0 {name=l166 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 560 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3000 0 0 {name=CIA1 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2970 0 0 {name=l167 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 900 3030 0 0 {name=l168 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 860 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3000 0 0 {name=CIA2 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 0 {name=l169 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 1200 3030 0 0 {name=l170 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 1160 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 3000 0 0 {name=CIA3 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2970 0 0 {name=l171 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 1500 3030 0 0 {name=l172 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 1460 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 3000 0 0 {name=CIA4 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2970 0 0 {name=l173 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 1800 3030 0 0 {name=l174 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 1760 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3000 0 0 {name=CIA5 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2970 0 0 {name=l175 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 2100 3030 0 0 {name=l176 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 2060 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=CIA6 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l177 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 0 3330 0 0 {name=l178 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} -40 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3300 0 0 {name=CIA7 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 300 3270 0 0 {name=l179 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 300 3330 0 0 {name=l180 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 260 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3300 0 0 {name=CIA8 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 600 3270 0 0 {name=l181 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 600 3330 0 0 {name=l182 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 560 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3300 0 0 {name=CIA9 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 900 3270 0 0 {name=l183 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 900 3330 0 0 {name=l184 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 860 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3300 0 0 {name=CIA10 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3270 0 0 {name=l185 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 1200 3330 0 0 {name=l186 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 1160 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 3300 0 0 {name=CIA11 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 3270 0 0 {name=l187 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 1500 3330 0 0 {name=l188 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 1460 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 3300 0 0 {name=CIA12 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 3270 0 0 {name=l189 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 1800 3330 0 0 {name=l190 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 1760 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3300 0 0 {name=CIA13 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3270 0 0 {name=l191 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 2100 3330 0 0 {name=l192 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 2060 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3600 0 0 {name=CIA14 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l193 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 0 3630 0 0 {name=l194 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} -40 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3600 0 0 {name=CIA15 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 300 3570 0 0 {name=l195 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 300 3630 0 0 {name=l196 sig_type=std_logic lab=CAB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 260 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3600 0 0 {name=CIB0 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 600 3570 0 0 {name=l197 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 600 3630 0 0 {name=l198 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 560 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3600 0 0 {name=CIB1 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 900 3570 0 0 {name=l199 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 900 3630 0 0 {name=l200 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 860 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3600 0 0 {name=CIB2 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3570 0 0 {name=l201 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 1200 3630 0 0 {name=l202 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 1160 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 3600 0 0 {name=CIB3 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 3570 0 0 {name=l203 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 1500 3630 0 0 {name=l204 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 1460 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 3600 0 0 {name=CIB4 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 3570 0 0 {name=l205 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 1800 3630 0 0 {name=l206 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 1760 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3600 0 0 {name=CIB5 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3570 0 0 {name=l207 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 2100 3630 0 0 {name=l208 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 2060 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3900 0 0 {name=CIB6 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3870 0 0 {name=l209 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 0 3930 0 0 {name=l210 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} -40 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3900 0 0 {name=CIB7 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 300 3870 0 0 {name=l211 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 300 3930 0 0 {name=l212 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 260 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3900 0 0 {name=CIB8 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 600 3870 0 0 {name=l213 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 600 3930 0 0 {name=l214 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 560 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3900 0 0 {name=CIB9 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 900 3870 0 0 {name=l215 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 900 3930 0 0 {name=l216 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 860 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3900 0 0 {name=CIB10 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3870 0 0 {name=l217 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 1200 3930 0 0 {name=l218 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 1160 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 3900 0 0 {name=CIB11 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 3870 0 0 {name=l219 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 1500 3930 0 0 {name=l220 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 1460 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 3900 0 0 {name=CIB12 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 3870 0 0 {name=l221 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 1800 3930 0 0 {name=l222 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 1760 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3900 0 0 {name=CIB13 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3870 0 0 {name=l223 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 2100 3930 0 0 {name=l224 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 2060 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4200 0 0 {name=CIB14 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4170 0 0 {name=l225 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 0 4230 0 0 {name=l226 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} -40 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 4200 0 0 {name=CIB15 model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 300 4170 0 0 {name=l227 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 300 4230 0 0 {name=l228 sig_type=std_logic lab=CBB}
T {Ci1 unit 1 pF: 16 units = 16 pF, a1 = Cs1/Ci1 = 0.5} 260 4240 0 0 0.2 0.2 {}
