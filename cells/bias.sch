v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: cascoded NMOS mirror from IBIAS} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=IBIAS sim_pinnumber=1}
C {iopin.sym} -300 40 0 0 {name=p2 lab=IB1 sim_pinnumber=2}
C {iopin.sym} -300 80 0 0 {name=p3 lab=IB2 sim_pinnumber=3}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDDA sim_pinnumber=4}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI l=4u w=2.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=YI}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {MNI: W=2.5u L=4u ng=4. IBIAS diode (10 uA in), L=4 u, four 0.625 u fingers: the same finger as MO2, so the 1:1:1/4 ratios hold} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MCI l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=YI}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {MCI: W=20u L=0.5u ng=2. self-biased cascode: low-density, Vgs about 0.25 V below MNI's} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MO1 l=4u w=2.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {MO1: W=2.5u L=4u ng=4. IB1 = 1x IBIAS = 10 uA, the ota1 reference} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MOC1 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {MOC1: W=20u L=0.5u ng=2. cascode: Vds of MO1 equals MNI's, so the ratio holds over VDDA} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MO2 l=4u w=0.625u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {MO2: W=0.625u L=4u ng=1. IB2 = IBIAS/4 = 2.5 uA for ota2: one finger of MNI} 1160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MOC2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 1480 0 0 1 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {MOC2: W=5u L=0.5u ng=1. cascode of MO2, MCI's density} 1460 40 0 0 0.2 0.2 {}
C {capa.sym} 0 460 0 0 {name=CW1 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 430 0 0 {name=l25 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 0 490 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {bias line to ota1, 200 um of Metal2 at 75 aF/um} -40 500 0 0 0.2 0.2 {}
C {capa.sym} 300 460 0 0 {name=CW2 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 430 0 0 {name=l27 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 300 490 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {bias line to ota2, 200 um} 260 500 0 0 0.2 0.2 {}
C {capa.sym} 600 460 0 0 {name=CW3 m=1 value=7.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 430 0 0 {name=l29 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 600 490 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {pin route, 100 um} 560 500 0 0 0.2 0.2 {}
