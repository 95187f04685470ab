v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {front1: input chopper and bottom-plate sampling of Cs1 (P1S/P1X then P1E first to open), charge transfer in P2, split-cap DAC at P2D: + side halves to VREFP for v=+1 and to VREFN for v=-1, - side the complement (DR-9); trim caps unsplit, in parallel with half B (precharged to VREFN, taken to VREFP on the side v selects, DR-12). Code 16 is nominal.} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {ipin.sym} -300 40 0 0 {name=p2 lab=INN sim_pinnumber=2}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VCMI sim_pinnumber=3}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VREFP sim_pinnumber=4}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VREFN sim_pinnumber=5}
C {iopin.sym} -300 200 0 0 {name=p6 lab=TOPP sim_pinnumber=6}
C {iopin.sym} -300 240 0 0 {name=p7 lab=TOPN sim_pinnumber=7}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VGP sim_pinnumber=8}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VGN sim_pinnumber=9}
C {iopin.sym} -300 360 0 0 {name=p10 lab=SBP sim_pinnumber=10}
C {iopin.sym} -300 400 0 0 {name=p11 lab=SBN sim_pinnumber=11}
C {iopin.sym} -300 440 0 0 {name=p12 lab=RAP sim_pinnumber=12}
C {iopin.sym} -300 480 0 0 {name=p13 lab=RBP sim_pinnumber=13}
C {iopin.sym} -300 520 0 0 {name=p14 lab=RAN sim_pinnumber=14}
C {iopin.sym} -300 560 0 0 {name=p15 lab=RBN sim_pinnumber=15}
C {iopin.sym} -300 600 0 0 {name=p16 lab=TP0 sim_pinnumber=16}
C {iopin.sym} -300 640 0 0 {name=p17 lab=TP1 sim_pinnumber=17}
C {iopin.sym} -300 680 0 0 {name=p18 lab=TP2 sim_pinnumber=18}
C {iopin.sym} -300 720 0 0 {name=p19 lab=TP3 sim_pinnumber=19}
C {iopin.sym} -300 760 0 0 {name=p20 lab=TP4 sim_pinnumber=20}
C {iopin.sym} -300 800 0 0 {name=p21 lab=TN0 sim_pinnumber=21}
C {iopin.sym} -300 840 0 0 {name=p22 lab=TN1 sim_pinnumber=22}
C {iopin.sym} -300 880 0 0 {name=p23 lab=TN2 sim_pinnumber=23}
C {iopin.sym} -300 920 0 0 {name=p24 lab=TN3 sim_pinnumber=24}
C {iopin.sym} -300 960 0 0 {name=p25 lab=TN4 sim_pinnumber=25}
C {ipin.sym} -300 1000 0 0 {name=p26 lab=P1 sim_pinnumber=26}
C {ipin.sym} -300 1040 0 0 {name=p27 lab=P1E sim_pinnumber=27}
C {ipin.sym} -300 1080 0 0 {name=p28 lab=P1S sim_pinnumber=28}
C {ipin.sym} -300 1120 0 0 {name=p29 lab=P1X sim_pinnumber=29}
C {ipin.sym} -300 1160 0 0 {name=p30 lab=P2 sim_pinnumber=30}
C {ipin.sym} -300 1200 0 0 {name=p31 lab=P2D sim_pinnumber=31}
C {ipin.sym} -300 1240 0 0 {name=p32 lab=D sim_pinnumber=32}
C {ipin.sym} -300 1280 0 0 {name=p33 lab=DB sim_pinnumber=33}
C {ipin.sym} -300 1320 0 0 {name=p34 lab=TRIM4 sim_pinnumber=34}
C {ipin.sym} -300 1360 0 0 {name=p35 lab=TRIM3 sim_pinnumber=35}
C {ipin.sym} -300 1400 0 0 {name=p36 lab=TRIM2 sim_pinnumber=36}
C {ipin.sym} -300 1440 0 0 {name=p37 lab=TRIM1 sim_pinnumber=37}
C {ipin.sym} -300 1480 0 0 {name=p38 lab=TRIM0 sim_pinnumber=38}
C {iopin.sym} -300 1520 0 0 {name=p39 lab=VDDD sim_pinnumber=39}
C {iopin.sym} -300 1560 0 0 {name=p40 lab=VSS sim_pinnumber=40}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSPP l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=SBP}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=P1S}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {sampling INP -> Cs1+ (s=+1): 0.35 V max, 3.0 kohm*um/10 um = 300 ohm, with top switch (R+Rt) Cs1 < 7 ns} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MSNN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=P1S}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {sampling INN -> Cs1- (s=+1), as MSPP} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSPX l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=P1X}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {chopper: INP -> Cs1- (s=-1), as MSPP} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MSNX l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=SBP}
C {lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=P1X}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {chopper: INN -> Cs1+ (s=-1), as MSPP} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MTP1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {top plate to VCMI in P1E (opens first): 0.20 V, 87 ohm at slow_cold} 1160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MTN1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1480 0 0 1 {name=l22 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {top plate to VCMI in P1E, as MTP1} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MTP2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1780 0 0 1 {name=l26 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {top plate to VG in P2: 0.20 V, about 43 ohm at slow_cold; P2 path (Rt + Rb/2) Cs1 <= 1 ns (DR-11)} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MTN2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 2080 0 0 1 {name=l30 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {top plate to VG in P2, as MTP2} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MSH2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=SBP}
C {lab_pin.sym} -20 300 0 1 {name=l34 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {Cs1 bottom plates shorted in P2 (no CM charge moved): 0.30 V, about 70 ohm at slow_cold} -40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MNAX l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l37 sig_type=std_logic lab=XB}
C {lab_pin.sym} 280 300 0 1 {name=l38 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 320 330 0 0 {name=l39 sig_type=std_logic lab=n_X}
C {lab_pin.sym} 320 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {XB = !(P2D & D)} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNBX l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 sig_type=std_logic lab=n_X}
C {lab_pin.sym} 580 300 0 1 {name=l42 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {XB = !(P2D & D)} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPAX l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l45 sig_type=std_logic lab=XB}
C {lab_pin.sym} 880 300 0 1 {name=l46 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 920 270 0 0 {name=l47 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 300 0 0 {name=l48 sig_type=std_logic lab=VDDD}
T {XB = !(P2D & D)} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPBX l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l49 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1180 300 0 1 {name=l50 sig_type=std_logic lab=D}
C {lab_pin.sym} 1220 270 0 0 {name=l51 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 300 0 0 {name=l52 sig_type=std_logic lab=VDDD}
T {XB = !(P2D & D)} 1160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNAY l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l53 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1480 300 0 1 {name=l54 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1520 330 0 0 {name=l55 sig_type=std_logic lab=n_Y}
C {lab_pin.sym} 1520 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {YB = !(P2D & DB)} 1460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MNBY l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l57 sig_type=std_logic lab=n_Y}
C {lab_pin.sym} 1780 300 0 1 {name=l58 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1820 330 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {YB = !(P2D & DB)} 1760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPAY l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l61 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2080 300 0 1 {name=l62 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 2120 270 0 0 {name=l63 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2120 300 0 0 {name=l64 sig_type=std_logic lab=VDDD}
T {YB = !(P2D & DB)} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPBY l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l65 sig_type=std_logic lab=YB}
C {lab_pin.sym} -20 600 0 1 {name=l66 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 570 0 0 {name=l67 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=VDDD}
T {YB = !(P2D & DB)} -40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l69 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 600 0 1 {name=l70 sig_type=std_logic lab=XB}
C {lab_pin.sym} 320 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {X = P2D & D (v = +1 in P2D)} 260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPX l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l73 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 600 0 1 {name=l74 sig_type=std_logic lab=XB}
C {lab_pin.sym} 620 570 0 0 {name=l75 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 600 0 0 {name=l76 sig_type=std_logic lab=VDDD}
T {X = P2D & D (v = +1 in P2D)} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNY l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l77 sig_type=std_logic lab=Y}
C {lab_pin.sym} 880 600 0 1 {name=l78 sig_type=std_logic lab=YB}
C {lab_pin.sym} 920 630 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {Y = P2D & DB (v = -1 in P2D)} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPY l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l81 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1180 600 0 1 {name=l82 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1220 570 0 0 {name=l83 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 600 0 0 {name=l84 sig_type=std_logic lab=VDDD}
T {Y = P2D & DB (v = -1 in P2D)} 1160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNAOX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l85 sig_type=std_logic lab=NOX}
C {lab_pin.sym} 1480 600 0 1 {name=l86 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1520 630 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {NOX = !(P1 | X), gate of PMOS VREFP switches} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNBOX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l89 sig_type=std_logic lab=NOX}
C {lab_pin.sym} 1780 600 0 1 {name=l90 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 630 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {NOX = !(P1 | X), gate of PMOS VREFP switches} 1760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPAOX l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l93 sig_type=std_logic lab=p_OX}
C {lab_pin.sym} 2080 600 0 1 {name=l94 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2120 570 0 0 {name=l95 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2120 600 0 0 {name=l96 sig_type=std_logic lab=VDDD}
T {NOX = !(P1 | X), gate of PMOS VREFP switches} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPBOX l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l97 sig_type=std_logic lab=NOX}
C {lab_pin.sym} -20 900 0 1 {name=l98 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 870 0 0 {name=l99 sig_type=std_logic lab=p_OX}
C {lab_pin.sym} 20 900 0 0 {name=l100 sig_type=std_logic lab=VDDD}
T {NOX = !(P1 | X), gate of PMOS VREFP switches} -40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MNAOY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l101 sig_type=std_logic lab=NOY}
C {lab_pin.sym} 280 900 0 1 {name=l102 sig_type=std_logic lab=P1}
C {lab_pin.sym} 320 930 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 900 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {NOY = !(P1 | Y)} 260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MNBOY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l105 sig_type=std_logic lab=NOY}
C {lab_pin.sym} 580 900 0 1 {name=l106 sig_type=std_logic lab=Y}
C {lab_pin.sym} 620 930 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 900 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {NOY = !(P1 | Y)} 560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MPAOY l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l109 sig_type=std_logic lab=p_OY}
C {lab_pin.sym} 880 900 0 1 {name=l110 sig_type=std_logic lab=P1}
C {lab_pin.sym} 920 870 0 0 {name=l111 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 900 0 0 {name=l112 sig_type=std_logic lab=VDDD}
T {NOY = !(P1 | Y)} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPBOY l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l113 sig_type=std_logic lab=NOY}
C {lab_pin.sym} 1180 900 0 1 {name=l114 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1220 870 0 0 {name=l115 sig_type=std_logic lab=p_OY}
C {lab_pin.sym} 1220 900 0 0 {name=l116 sig_type=std_logic lab=VDDD}
T {NOY = !(P1 | Y)} 1160 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MNOX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l117 sig_type=std_logic lab=OX}
C {lab_pin.sym} 1480 900 0 1 {name=l118 sig_type=std_logic lab=NOX}
C {lab_pin.sym} 1520 930 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 900 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {OX = P1 | X} 1460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MPOX l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l121 sig_type=std_logic lab=OX}
C {lab_pin.sym} 1780 900 0 1 {name=l122 sig_type=std_logic lab=NOX}
C {lab_pin.sym} 1820 870 0 0 {name=l123 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1820 900 0 0 {name=l124 sig_type=std_logic lab=VDDD}
T {OX = P1 | X} 1760 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MNOY l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l125 sig_type=std_logic lab=OY}
C {lab_pin.sym} 2080 900 0 1 {name=l126 sig_type=std_logic lab=NOY}
C {lab_pin.sym} 2120 930 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 900 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {OY = P1 | Y} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPOY l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l129 sig_type=std_logic lab=OY}
C {lab_pin.sym} -20 1200 0 1 {name=l130 sig_type=std_logic lab=NOY}
C {lab_pin.sym} 20 1170 0 0 {name=l131 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 1200 0 0 {name=l132 sig_type=std_logic lab=VDDD}
T {OY = P1 | Y} -40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MAPP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l133 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 280 1200 0 1 {name=l134 sig_type=std_logic lab=NOX}
C {lab_pin.sym} 320 1170 0 0 {name=l135 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 320 1200 0 0 {name=l136 sig_type=std_logic lab=VDDD}
T {+A to VREFP in P1 or (P2D & v=+1); VREFP 0.95 V on a PMOS: 3.6 kohm*um at slow_cold / 8 um = 460 ohm, 0.45 ns on 0.97 pF (P2 path <= 1 ns)} 260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MAPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l137 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 580 1200 0 1 {name=l138 sig_type=std_logic lab=Y}
C {lab_pin.sym} 620 1230 0 0 {name=l139 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 620 1200 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {+A to VREFN in P2D & v=-1; VREFN 0.15 V on an NMOS: 1.25 kohm*um at slow_cold / 4 um = 310 ohm, 0.3 ns on 0.97 pF} 560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MBPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l141 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 880 1200 0 1 {name=l142 sig_type=std_logic lab=OY}
C {lab_pin.sym} 920 1230 0 0 {name=l143 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 920 1200 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {+B to VREFN in P1 or (P2D & v=-1); VREFN 0.15 V on an NMOS: 1.25 kohm*um at slow_cold / 4 um = 310 ohm, 0.3 ns on 0.97 pF} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MBPP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l145 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1180 1200 0 1 {name=l146 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1220 1170 0 0 {name=l147 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1220 1200 0 0 {name=l148 sig_type=std_logic lab=VDDD}
T {+B to VREFP in P2D & v=+1; VREFP 0.95 V on a PMOS: 3.6 kohm*um at slow_cold / 8 um = 460 ohm, 0.45 ns on 0.97 pF (P2 path <= 1 ns)} 1160 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MANP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=l149 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 1480 1200 0 1 {name=l150 sig_type=std_logic lab=NOY}
C {lab_pin.sym} 1520 1170 0 0 {name=l151 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1520 1200 0 0 {name=l152 sig_type=std_logic lab=VDDD}
T {-A to VREFP in P1 or (P2D & v=-1); VREFP 0.95 V on a PMOS: 3.6 kohm*um at slow_cold / 8 um = 460 ohm, 0.45 ns on 0.97 pF (P2 path <= 1 ns)} 1460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MANN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l153 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 1780 1200 0 1 {name=l154 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l155 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1820 1200 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {-A to VREFN in P2D & v=+1; VREFN 0.15 V on an NMOS: 1.25 kohm*um at slow_cold / 4 um = 310 ohm, 0.3 ns on 0.97 pF} 1760 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MBNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l157 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 2080 1200 0 1 {name=l158 sig_type=std_logic lab=OX}
C {lab_pin.sym} 2120 1230 0 0 {name=l159 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2120 1200 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {-B to VREFN in P1 or (P2D & v=+1); VREFN 0.15 V on an NMOS: 1.25 kohm*um at slow_cold / 4 um = 310 ohm, 0.3 ns on 0.97 pF} 2060 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MBNP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l161 sig_type=std_logic lab=RBN}
C {lab_pin.sym} -20 1500 0 1 {name=l162 sig_type=std_logic lab=YB}
C {lab_pin.sym} 20 1470 0 0 {name=l163 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 20 1500 0 0 {name=l164 sig_type=std_logic lab=VDDD}
T {-B to VREFP in P2D & v=-1; VREFP 0.95 V on a PMOS: 3.6 kohm*um at slow_cold / 8 um = 460 ohm, 0.45 ns on 0.97 pF (P2 path <= 1 ns)} -40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MNT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l165 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 280 1500 0 1 {name=l166 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 320 1530 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1500 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {complement of TRIM0, static} 260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPT0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l169 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 580 1500 0 1 {name=l170 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 620 1470 0 0 {name=l171 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 1500 0 0 {name=l172 sig_type=std_logic lab=VDDD}
T {complement of TRIM0, static} 560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MTGP0n l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l173 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 880 1500 0 1 {name=l174 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 920 1530 0 0 {name=l175 sig_type=std_logic lab=TP0}
C {lab_pin.sym} 920 1500 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {trim bit 0 gate: passes VREFN 0.15 V; 1 x 4 fF is light} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MTGP0p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l177 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1180 1500 0 1 {name=l178 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1220 1470 0 0 {name=l179 sig_type=std_logic lab=TP0}
C {lab_pin.sym} 1220 1500 0 0 {name=l180 sig_type=std_logic lab=VDDD}
T {trim bit 0 gate: passes VREFP 0.95 V} 1160 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MTGN0n l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l181 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 1480 1500 0 1 {name=l182 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1520 1530 0 0 {name=l183 sig_type=std_logic lab=TN0}
C {lab_pin.sym} 1520 1500 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {trim bit 0 gate: passes VREFN 0.15 V; 1 x 4 fF is light} 1460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=MTGN0p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l185 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 1780 1500 0 1 {name=l186 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1820 1470 0 0 {name=l187 sig_type=std_logic lab=TN0}
C {lab_pin.sym} 1820 1500 0 0 {name=l188 sig_type=std_logic lab=VDDD}
T {trim bit 0 gate: passes VREFP 0.95 V} 1760 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MNT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=l189 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 2080 1500 0 1 {name=l190 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2120 1530 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1500 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {complement of TRIM1, static} 2060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPT1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l193 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} -20 1800 0 1 {name=l194 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 20 1770 0 0 {name=l195 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 1800 0 0 {name=l196 sig_type=std_logic lab=VDDD}
T {complement of TRIM1, static} -40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MTGP1n l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l197 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 280 1800 0 1 {name=l198 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 320 1830 0 0 {name=l199 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 320 1800 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {trim bit 1 gate: passes VREFN 0.15 V; 2 x 4 fF is light} 260 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MTGP1p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1830 0 0 {name=l201 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 580 1800 0 1 {name=l202 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 620 1770 0 0 {name=l203 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 620 1800 0 0 {name=l204 sig_type=std_logic lab=VDDD}
T {trim bit 1 gate: passes VREFP 0.95 V} 560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MTGN1n l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l205 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 880 1800 0 1 {name=l206 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 920 1830 0 0 {name=l207 sig_type=std_logic lab=TN1}
C {lab_pin.sym} 920 1800 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {trim bit 1 gate: passes VREFN 0.15 V; 2 x 4 fF is light} 860 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MTGN1p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l209 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 1180 1800 0 1 {name=l210 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 1220 1770 0 0 {name=l211 sig_type=std_logic lab=TN1}
C {lab_pin.sym} 1220 1800 0 0 {name=l212 sig_type=std_logic lab=VDDD}
T {trim bit 1 gate: passes VREFP 0.95 V} 1160 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MNT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l213 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 1480 1800 0 1 {name=l214 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1520 1830 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1800 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {complement of TRIM2, static} 1460 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=MPT2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 0 {name=l217 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 1780 1800 0 1 {name=l218 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1820 1770 0 0 {name=l219 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1820 1800 0 0 {name=l220 sig_type=std_logic lab=VDDD}
T {complement of TRIM2, static} 1760 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MTGP2n l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l221 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 2080 1800 0 1 {name=l222 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2120 1830 0 0 {name=l223 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 2120 1800 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {trim bit 2 gate: passes VREFN 0.15 V; 4 x 4 fF is light} 2060 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MTGP2p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l225 sig_type=std_logic lab=RBP}
C {lab_pin.sym} -20 2100 0 1 {name=l226 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 20 2070 0 0 {name=l227 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 20 2100 0 0 {name=l228 sig_type=std_logic lab=VDDD}
T {trim bit 2 gate: passes VREFP 0.95 V} -40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MTGN2n l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l229 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 280 2100 0 1 {name=l230 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 320 2130 0 0 {name=l231 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 320 2100 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {trim bit 2 gate: passes VREFN 0.15 V; 4 x 4 fF is light} 260 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=MTGN2p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2130 0 0 {name=l233 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 580 2100 0 1 {name=l234 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 620 2070 0 0 {name=l235 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 620 2100 0 0 {name=l236 sig_type=std_logic lab=VDDD}
T {trim bit 2 gate: passes VREFP 0.95 V} 560 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MNT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l237 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 880 2100 0 1 {name=l238 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 920 2130 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2100 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {complement of TRIM3, static} 860 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MPT3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=l241 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 1180 2100 0 1 {name=l242 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1220 2070 0 0 {name=l243 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 2100 0 0 {name=l244 sig_type=std_logic lab=VDDD}
T {complement of TRIM3, static} 1160 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MTGP3n l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l245 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1480 2100 0 1 {name=l246 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1520 2130 0 0 {name=l247 sig_type=std_logic lab=TP3}
C {lab_pin.sym} 1520 2100 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {trim bit 3 gate: passes VREFN 0.15 V; 8 x 4 fF is light} 1460 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2100 0 0 {name=MTGP3p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2130 0 0 {name=l249 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1780 2100 0 1 {name=l250 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 1820 2070 0 0 {name=l251 sig_type=std_logic lab=TP3}
C {lab_pin.sym} 1820 2100 0 0 {name=l252 sig_type=std_logic lab=VDDD}
T {trim bit 3 gate: passes VREFP 0.95 V} 1760 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2100 0 0 {name=MTGN3n l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 0 {name=l253 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 2080 2100 0 1 {name=l254 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2120 2130 0 0 {name=l255 sig_type=std_logic lab=TN3}
C {lab_pin.sym} 2120 2100 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {trim bit 3 gate: passes VREFN 0.15 V; 8 x 4 fF is light} 2060 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MTGN3p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l257 sig_type=std_logic lab=RBN}
C {lab_pin.sym} -20 2400 0 1 {name=l258 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 20 2370 0 0 {name=l259 sig_type=std_logic lab=TN3}
C {lab_pin.sym} 20 2400 0 0 {name=l260 sig_type=std_logic lab=VDDD}
T {trim bit 3 gate: passes VREFP 0.95 V} -40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MNT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l261 sig_type=std_logic lab=TRIMB4}
C {lab_pin.sym} 280 2400 0 1 {name=l262 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 320 2430 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2400 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {complement of TRIM4, static} 260 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MPT4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2430 0 0 {name=l265 sig_type=std_logic lab=TRIMB4}
C {lab_pin.sym} 580 2400 0 1 {name=l266 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 620 2370 0 0 {name=l267 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 2400 0 0 {name=l268 sig_type=std_logic lab=VDDD}
T {complement of TRIM4, static} 560 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MTGP4n l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=l269 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 880 2400 0 1 {name=l270 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 920 2430 0 0 {name=l271 sig_type=std_logic lab=TP4}
C {lab_pin.sym} 920 2400 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {trim bit 4 gate: passes VREFN 0.15 V; 16 x 4 fF is light} 860 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MTGP4p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 0 {name=l273 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1180 2400 0 1 {name=l274 sig_type=std_logic lab=TRIMB4}
C {lab_pin.sym} 1220 2370 0 0 {name=l275 sig_type=std_logic lab=TP4}
C {lab_pin.sym} 1220 2400 0 0 {name=l276 sig_type=std_logic lab=VDDD}
T {trim bit 4 gate: passes VREFP 0.95 V} 1160 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MTGN4n l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l277 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 1480 2400 0 1 {name=l278 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1520 2430 0 0 {name=l279 sig_type=std_logic lab=TN4}
C {lab_pin.sym} 1520 2400 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {trim bit 4 gate: passes VREFN 0.15 V; 16 x 4 fF is light} 1460 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=MTGN4p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2430 0 0 {name=l281 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 1780 2400 0 1 {name=l282 sig_type=std_logic lab=TRIMB4}
C {lab_pin.sym} 1820 2370 0 0 {name=l283 sig_type=std_logic lab=TN4}
C {lab_pin.sym} 1820 2400 0 0 {name=l284 sig_type=std_logic lab=VDDD}
T {trim bit 4 gate: passes VREFP 0.95 V} 1760 2440 0 0 0.2 0.2 {}
C {capa.sym} 0 2730 0 0 {name=CW1 m=1 value=7.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2700 0 0 {name=l285 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 2760 0 0 {name=l286 sig_type=std_logic lab=VSS}
T {top-plate route to caps1, 100 um of Metal2 at 75 aF/um} -40 2770 0 0 0.2 0.2 {}
C {capa.sym} 300 2730 0 0 {name=CW2 m=1 value=7.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 2700 0 0 {name=l287 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 300 2760 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {as CW1} 260 2770 0 0 0.2 0.2 {}
C {capa.sym} 600 2730 0 0 {name=CW3 m=1 value=7.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 2700 0 0 {name=l289 sig_type=std_logic lab=SBP}
C {lab_pin.sym} 600 2760 0 0 {name=l290 sig_type=std_logic lab=VSS}
T {bottom-plate route to caps1, 100 um} 560 2770 0 0 0.2 0.2 {}
C {capa.sym} 900 2730 0 0 {name=CW4 m=1 value=7.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 2700 0 0 {name=l291 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 900 2760 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {as CW3} 860 2770 0 0 0.2 0.2 {}
C {capa.sym} 1200 2730 0 0 {name=CW5 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2700 0 0 {name=l293 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1200 2760 0 0 {name=l294 sig_type=std_logic lab=VSS}
T {virtual-ground route to ota1, 50 um} 1160 2770 0 0 0.2 0.2 {}
C {capa.sym} 1500 2730 0 0 {name=CW6 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 2700 0 0 {name=l295 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1500 2760 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {as CW5} 1460 2770 0 0 0.2 0.2 {}
C {capa.sym} 1800 2730 0 0 {name=CW7 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 2700 0 0 {name=l297 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 1800 2760 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {DAC plate route, 50 um} 1760 2770 0 0 0.2 0.2 {}
C {capa.sym} 2100 2730 0 0 {name=CW8 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 2700 0 0 {name=l299 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 2100 2760 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {as CW7} 2060 2770 0 0 0.2 0.2 {}
C {capa.sym} 2400 2730 0 0 {name=CW9 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 2700 0 0 {name=l301 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 2400 2760 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {as CW7} 2360 2770 0 0 0.2 0.2 {}
C {capa.sym} 2700 2730 0 0 {name=CW10 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 2700 2700 0 0 {name=l303 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 2700 2760 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {as CW7} 2660 2770 0 0 0.2 0.2 {}
C {capa.sym} 3000 2730 0 0 {name=CW11 m=1 value=7.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 3000 2700 0 0 {name=l305 sig_type=std_logic lab=INP}
C {lab_pin.sym} 3000 2760 0 0 {name=l306 sig_type=std_logic lab=VSS}
T {input route from the pin, 100 um} 2960 2770 0 0 0.2 0.2 {}
C {capa.sym} 3300 2730 0 0 {name=CW12 m=1 value=7.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 3300 2700 0 0 {name=l307 sig_type=std_logic lab=INN}
C {lab_pin.sym} 3300 2760 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {as CW11} 3260 2770 0 0 0.2 0.2 {}
