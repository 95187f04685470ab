v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caps2: int2's MIM array, unit 0.5 pF, separate instances.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=TOPP sim_pinnumber=1}
C {iopin.sym} -300 40 0 0 {name=p2 lab=TOPN sim_pinnumber=2}
C {iopin.sym} -300 80 0 0 {name=p3 lab=SBP sim_pinnumber=3}
C {iopin.sym} -300 120 0 0 {name=p4 lab=SBN sim_pinnumber=4}
C {iopin.sym} -300 160 0 0 {name=p5 lab=CAT sim_pinnumber=5}
C {iopin.sym} -300 200 0 0 {name=p6 lab=CAB sim_pinnumber=6}
C {iopin.sym} -300 240 0 0 {name=p7 lab=CBT sim_pinnumber=7}
C {iopin.sym} -300 280 0 0 {name=p8 lab=CBB sim_pinnumber=8}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VSS sim_pinnumber=9}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP model=cap_cmim w=18.204u l=18.204u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=SBP}
T {Cs2 0.5 pF: a2 = Cs2/Ci2 = 0.25} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CSN model=cap_cmim w=18.204u l=18.204u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=SBN}
T {Cs2 0.5 pF: a2 = Cs2/Ci2 = 0.25} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CIA0 model=cap_cmim w=18.204u l=18.204u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=CAB}
T {Ci2 unit 0.5 pF: 4 units = 2 pF} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CIA1 model=cap_cmim w=18.204u l=18.204u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=CAB}
T {Ci2 unit 0.5 pF: 4 units = 2 pF} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CIA2 model=cap_cmim w=18.204u l=18.204u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=CAB}
T {Ci2 unit 0.5 pF: 4 units = 2 pF} 1160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CIA3 model=cap_cmim w=18.204u l=18.204u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=CAB}
T {Ci2 unit 0.5 pF: 4 units = 2 pF} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CIB0 model=cap_cmim w=18.204u l=18.204u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 1800 30 0 0 {name=l14 sig_type=std_logic lab=CBB}
T {Ci2 unit 0.5 pF: 4 units = 2 pF} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CIB1 model=cap_cmim w=18.204u l=18.204u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 2100 30 0 0 {name=l16 sig_type=std_logic lab=CBB}
T {Ci2 unit 0.5 pF: 4 units = 2 pF} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CIB2 model=cap_cmim w=18.204u l=18.204u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=CBB}
T {Ci2 unit 0.5 pF: 4 units = 2 pF} -40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CIB3 model=cap_cmim w=18.204u l=18.204u m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l19 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 300 330 0 0 {name=l20 sig_type=std_logic lab=CBB}
T {Ci2 unit 0.5 pF: 4 units = 2 pF} 260 340 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=CW1 m=1 value=12f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 670 0 0 {name=l21 sig_type=std_logic lab=SBP}
C {lab_pin.sym} 0 730 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {Cs2 bottom plate 4.8 fF (Metal5 plate 19.4 um square, 7.1 aF/um2 and 27.5 aF/um from the kit's extraction rules) plus 100 um of Metal2 route at 75 aF/um} -40 740 0 0 0.2 0.2 {}
C {capa.sym} 300 700 0 0 {name=CW2 m=1 value=12f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 670 0 0 {name=l23 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 300 730 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {as CW1} 260 740 0 0 0.2 0.2 {}
C {capa.sym} 600 700 0 0 {name=CW3 m=1 value=27f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 670 0 0 {name=l25 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 600 730 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {Ci2 bottom plates 4 x 4.8 fF plus 100 um of Metal2 route} 560 740 0 0 0.2 0.2 {}
C {capa.sym} 900 700 0 0 {name=CW4 m=1 value=27f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 670 0 0 {name=l27 sig_type=std_logic lab=CBB}
C {lab_pin.sym} 900 730 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {as CW3} 860 740 0 0 0.2 0.2 {}
C {capa.sym} 1200 700 0 0 {name=CW5 m=1 value=7.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 670 0 0 {name=l29 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1200 730 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {top-plate route 100 um at 75 aF/um} 1160 740 0 0 0.2 0.2 {}
C {capa.sym} 1500 700 0 0 {name=CW6 m=1 value=7.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 670 0 0 {name=l31 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1500 730 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {as CW5} 1460 740 0 0 0.2 0.2 {}
C {capa.sym} 1800 700 0 0 {name=CW7 m=1 value=7.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 670 0 0 {name=l33 sig_type=std_logic lab=CAT}
C {lab_pin.sym} 1800 730 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {as CW5} 1760 740 0 0 0.2 0.2 {}
C {capa.sym} 2100 700 0 0 {name=CW8 m=1 value=7.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 670 0 0 {name=l35 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 2100 730 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {as CW5} 2060 740 0 0 0.2 0.2 {}
