v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp: input chopper (NMOS, CHOP), PMOS-input StrongARM on VDDA (evaluates while LATCH and RST_N are high), high-threshold inverters, NAND SR latch (RST_N low clears r), v = r xor CHOP, break-before-make D/DB. OUT = D = v, DB = not v.} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=SUMP sim_pinnumber=1}
C {ipin.sym} -300 40 0 0 {name=p2 lab=SUMN sim_pinnumber=2}
C {ipin.sym} -300 80 0 0 {name=p3 lab=LATCH sim_pinnumber=3}
C {ipin.sym} -300 120 0 0 {name=p4 lab=CHOP sim_pinnumber=4}
C {ipin.sym} -300 160 0 0 {name=p5 lab=RST_N sim_pinnumber=5}
C {opin.sym} -300 200 0 0 {name=p6 lab=OUT sim_pinnumber=6}
C {opin.sym} -300 240 0 0 {name=p7 lab=D sim_pinnumber=7}
C {opin.sym} -300 280 0 0 {name=p8 lab=DB sim_pinnumber=8}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VDDA sim_pinnumber=9}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VDDD sim_pinnumber=10}
C {iopin.sym} -300 400 0 0 {name=p11 lab=VSS sim_pinnumber=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=chb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {chopper gate drive: 4 switch gates, edge not critical (CHOP settles a gap before P1)} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=chb}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=chi}
C {lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=chb}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=chi}
C {lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=chb}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {rst = not RST_N for the latch clear} 1160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1480 0 0 1 {name=l22 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 1780 0 0 1 {name=l26 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 2080 0 0 1 {name=l30 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -20 300 0 1 {name=l34 sig_type=std_logic lab=chb}
C {lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {chopper: 1u/0.13u NMOS, Ron about 1 kohm at 0.25 V into 10 fF: settles in ps, small charge} -40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l37 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 280 300 0 1 {name=l38 sig_type=std_logic lab=chb}
C {lab_pin.sym} 320 330 0 0 {name=l39 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 580 300 0 1 {name=l42 sig_type=std_logic lab=chi}
C {lab_pin.sym} 620 330 0 0 {name=l43 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {swapped path for CHOP = 1, same size} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l45 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 880 300 0 1 {name=l46 sig_type=std_logic lab=chi}
C {lab_pin.sym} 920 330 0 0 {name=l47 sig_type=std_logic lab=inp}
C {lab_pin.sym} 920 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 sig_type=std_logic lab=ckb_s0}
C {lab_pin.sym} 1180 300 0 1 {name=l50 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 1220 330 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {ckb = not(LATCH and RST_N) on VDDA: drives 4 reset gates and the tail-gate buffer} 1160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l53 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1480 300 0 1 {name=l54 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1520 330 0 0 {name=l55 sig_type=std_logic lab=ckb_s0}
C {lab_pin.sym} 1520 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MP5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l57 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1780 300 0 1 {name=l58 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1820 270 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 300 0 0 {name=l60 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MP6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l61 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2080 300 0 1 {name=l62 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 2120 270 0 0 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 300 0 0 {name=l64 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 sig_type=std_logic lab=ckt1}
C {lab_pin.sym} -20 600 0 1 {name=l66 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 630 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {tail gate ckt = ckb delayed by two inverters (VDDA): the reset switches are off before the tail opens, so their Vt mismatch cannot steal tail current at the start of the evaluation} -40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l69 sig_type=std_logic lab=ckt1}
C {lab_pin.sym} 280 600 0 1 {name=l70 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 320 570 0 0 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 600 0 0 {name=l72 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l73 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 580 600 0 1 {name=l74 sig_type=std_logic lab=ckt1}
C {lab_pin.sym} 620 630 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l77 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 880 600 0 1 {name=l78 sig_type=std_logic lab=ckt1}
C {lab_pin.sym} 920 570 0 0 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 600 0 0 {name=l80 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 600 0 1 {name=l82 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 1220 570 0 0 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 600 0 0 {name=l84 sig_type=std_logic lab=VDDA}
T {tail 2u/0.13u: limits the input pair current so the tail node drops and the pair runs at low overdrive (higher gm/I, more integration gain over the latch mismatch); a 6u tail with 1.5u/0.3u cross NMOS gave -3.2..+6.7 mV offset over 5 seeded tt mismatch samples, this sizing -3.0..+6.0 mV over 6 (rms 3.4 mV)} 1160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MP10 l=0.4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l85 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1480 600 0 1 {name=l86 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1520 570 0 0 {name=l87 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 600 0 0 {name=l88 sig_type=std_logic lab=VDDA}
T {input pair 6u/0.4u each, separate instances: 2.4 um2 for offset, low CM 0.2..0.28 V gives Vsg about 0.9 V} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MP11 l=0.4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l89 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1780 600 0 1 {name=l90 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1820 570 0 0 {name=l91 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 600 0 0 {name=l92 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MP12 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l93 sig_type=std_logic lab=on}
C {lab_pin.sym} 2080 600 0 1 {name=l94 sig_type=std_logic lab=op}
C {lab_pin.sym} 2120 570 0 0 {name=l95 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2120 600 0 0 {name=l96 sig_type=std_logic lab=VDDA}
T {cross PMOS 2u/0.4u: regeneration; L above minimum for matching (a first cut with 0.13u cross devices gave -10 mV in one of three samples)} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP13 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l97 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 900 0 1 {name=l98 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 870 0 0 {name=l99 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 900 0 0 {name=l100 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MN13 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l101 sig_type=std_logic lab=on}
C {lab_pin.sym} 280 900 0 1 {name=l102 sig_type=std_logic lab=op}
C {lab_pin.sym} 320 930 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 900 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {cross NMOS 2u/0.4u: regeneration, area for matching} 260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MN14 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l105 sig_type=std_logic lab=op}
C {lab_pin.sym} 580 900 0 1 {name=l106 sig_type=std_logic lab=on}
C {lab_pin.sym} 620 930 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 900 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MN15 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l109 sig_type=std_logic lab=on}
C {lab_pin.sym} 880 900 0 1 {name=l110 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 920 930 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {reset switches 0.5u/0.2u: clear outputs and x nodes to VSS while LATCH is low (no memory, no hysteresis)} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MN16 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l113 sig_type=std_logic lab=op}
C {lab_pin.sym} 1180 900 0 1 {name=l114 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1220 930 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MN17 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l117 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1480 900 0 1 {name=l118 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1520 930 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 900 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MN18 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l121 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1780 900 0 1 {name=l122 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 930 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 900 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MN19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l125 sig_type=std_logic lab=opb}
C {lab_pin.sym} 2080 900 0 1 {name=l126 sig_type=std_logic lab=op}
C {lab_pin.sym} 2120 930 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 900 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {threshold about 0.7 V (weak NMOS, strong PMOS): a 1 mV start lifts both outputs before they split; only the winner trips} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l129 sig_type=std_logic lab=opb}
C {lab_pin.sym} -20 1200 0 1 {name=l130 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 1170 0 0 {name=l131 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 1200 0 0 {name=l132 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MN20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l133 sig_type=std_logic lab=onb}
C {lab_pin.sym} 280 1200 0 1 {name=l134 sig_type=std_logic lab=on}
C {lab_pin.sym} 320 1230 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1200 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MP15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l137 sig_type=std_logic lab=onb}
C {lab_pin.sym} 580 1200 0 1 {name=l138 sig_type=std_logic lab=on}
C {lab_pin.sym} 620 1170 0 0 {name=l139 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 1200 0 0 {name=l140 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MN21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l141 sig_type=std_logic lab=q_s0}
C {lab_pin.sym} 880 1200 0 1 {name=l142 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 1230 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1200 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {SR latch q = r; opb low (SUMP side won) sets q} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l145 sig_type=std_logic lab=q_s1}
C {lab_pin.sym} 1180 1200 0 1 {name=l146 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 1230 0 0 {name=l147 sig_type=std_logic lab=q_s0}
C {lab_pin.sym} 1220 1200 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MN23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l149 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 1200 0 1 {name=l150 sig_type=std_logic lab=opb}
C {lab_pin.sym} 1520 1230 0 0 {name=l151 sig_type=std_logic lab=q_s1}
C {lab_pin.sym} 1520 1200 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MP16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l153 sig_type=std_logic lab=q}
C {lab_pin.sym} 1780 1200 0 1 {name=l154 sig_type=std_logic lab=opb}
C {lab_pin.sym} 1820 1170 0 0 {name=l155 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1820 1200 0 0 {name=l156 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MP17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 0 {name=l157 sig_type=std_logic lab=q}
C {lab_pin.sym} 2080 1200 0 1 {name=l158 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 1170 0 0 {name=l159 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2120 1200 0 0 {name=l160 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l161 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 1500 0 1 {name=l162 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 1470 0 0 {name=l163 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 1500 0 0 {name=l164 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MN24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l165 sig_type=std_logic lab=qb_s0}
C {lab_pin.sym} 280 1500 0 1 {name=l166 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 320 1530 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1500 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {rstn low forces qb = 1 hence q = 0} 260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MN25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l169 sig_type=std_logic lab=qb_s1}
C {lab_pin.sym} 580 1500 0 1 {name=l170 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 1530 0 0 {name=l171 sig_type=std_logic lab=qb_s0}
C {lab_pin.sym} 620 1500 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MN26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l173 sig_type=std_logic lab=qb}
C {lab_pin.sym} 880 1500 0 1 {name=l174 sig_type=std_logic lab=onb}
C {lab_pin.sym} 920 1530 0 0 {name=l175 sig_type=std_logic lab=qb_s1}
C {lab_pin.sym} 920 1500 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MP19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l177 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1180 1500 0 1 {name=l178 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1220 1470 0 0 {name=l179 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 1500 0 0 {name=l180 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MP20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l181 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1480 1500 0 1 {name=l182 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 1470 0 0 {name=l183 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1520 1500 0 0 {name=l184 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=MP21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l185 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1780 1500 0 1 {name=l186 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 1820 1470 0 0 {name=l187 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1820 1500 0 0 {name=l188 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MN27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=l189 sig_type=std_logic lab=v}
C {lab_pin.sym} 2080 1500 0 1 {name=l190 sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 1530 0 0 {name=l191 sig_type=std_logic lab=v_na}
C {lab_pin.sym} 2120 1500 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {v = not(q CHOP + qb CHOPB) = q xor CHOP} 2060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l193 sig_type=std_logic lab=v_na}
C {lab_pin.sym} -20 1800 0 1 {name=l194 sig_type=std_logic lab=chi}
C {lab_pin.sym} 20 1830 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MN29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l197 sig_type=std_logic lab=v}
C {lab_pin.sym} 280 1800 0 1 {name=l198 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 1830 0 0 {name=l199 sig_type=std_logic lab=v_nb}
C {lab_pin.sym} 320 1800 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MN30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l201 sig_type=std_logic lab=v_nb}
C {lab_pin.sym} 580 1800 0 1 {name=l202 sig_type=std_logic lab=chb}
C {lab_pin.sym} 620 1830 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1800 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MP22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1830 0 0 {name=l205 sig_type=std_logic lab=v_p}
C {lab_pin.sym} 880 1800 0 1 {name=l206 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 1770 0 0 {name=l207 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 1800 0 0 {name=l208 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MP23 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l209 sig_type=std_logic lab=v_p}
C {lab_pin.sym} 1180 1800 0 1 {name=l210 sig_type=std_logic lab=chi}
C {lab_pin.sym} 1220 1770 0 0 {name=l211 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 1800 0 0 {name=l212 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MP24 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 0 {name=l213 sig_type=std_logic lab=v}
C {lab_pin.sym} 1480 1800 0 1 {name=l214 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 1770 0 0 {name=l215 sig_type=std_logic lab=v_p}
C {lab_pin.sym} 1520 1800 0 0 {name=l216 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=MP25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 0 {name=l217 sig_type=std_logic lab=v}
C {lab_pin.sym} 1780 1800 0 1 {name=l218 sig_type=std_logic lab=chb}
C {lab_pin.sym} 1820 1770 0 0 {name=l219 sig_type=std_logic lab=v_p}
C {lab_pin.sym} 1820 1800 0 0 {name=l220 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MN31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l221 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2080 1800 0 1 {name=l222 sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 1830 0 0 {name=l223 sig_type=std_logic lab=vb_na}
C {lab_pin.sym} 2120 1800 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {vb = not v; v = vb = 0 only while q = qb = 1 (latch not resolved): the stage below then holds} 2060 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MN32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l225 sig_type=std_logic lab=vb_na}
C {lab_pin.sym} -20 2100 0 1 {name=l226 sig_type=std_logic lab=chb}
C {lab_pin.sym} 20 2130 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MN33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l229 sig_type=std_logic lab=vb}
C {lab_pin.sym} 280 2100 0 1 {name=l230 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 2130 0 0 {name=l231 sig_type=std_logic lab=vb_nb}
C {lab_pin.sym} 320 2100 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MN34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l233 sig_type=std_logic lab=vb_nb}
C {lab_pin.sym} 580 2100 0 1 {name=l234 sig_type=std_logic lab=chi}
C {lab_pin.sym} 620 2130 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2100 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=MP26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2130 0 0 {name=l237 sig_type=std_logic lab=vb_p}
C {lab_pin.sym} 880 2100 0 1 {name=l238 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 2070 0 0 {name=l239 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 2100 0 0 {name=l240 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MP27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=l241 sig_type=std_logic lab=vb_p}
C {lab_pin.sym} 1180 2100 0 1 {name=l242 sig_type=std_logic lab=chb}
C {lab_pin.sym} 1220 2070 0 0 {name=l243 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 2100 0 0 {name=l244 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2100 0 0 {name=MP28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2130 0 0 {name=l245 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1480 2100 0 1 {name=l246 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 2070 0 0 {name=l247 sig_type=std_logic lab=vb_p}
C {lab_pin.sym} 1520 2100 0 0 {name=l248 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2100 0 0 {name=MP29 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2130 0 0 {name=l249 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1780 2100 0 1 {name=l250 sig_type=std_logic lab=chi}
C {lab_pin.sym} 1820 2070 0 0 {name=l251 sig_type=std_logic lab=vb_p}
C {lab_pin.sym} 1820 2100 0 0 {name=l252 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2100 0 0 {name=MP30 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2130 0 0 {name=l253 sig_type=std_logic lab=a_s0}
C {lab_pin.sym} 2080 2100 0 1 {name=l254 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2120 2070 0 0 {name=l255 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2120 2100 0 0 {name=l256 sig_type=std_logic lab=VDDD}
T {cross-coupled NOR pair: D rises only after DB has fallen; never both high} 2060 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MP31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l257 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 2400 0 1 {name=l258 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 2370 0 0 {name=l259 sig_type=std_logic lab=a_s0}
C {lab_pin.sym} 20 2400 0 0 {name=l260 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MN35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l261 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 2400 0 1 {name=l262 sig_type=std_logic lab=vb}
C {lab_pin.sym} 320 2430 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2400 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MN36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l265 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 2400 0 1 {name=l266 sig_type=std_logic lab=DB}
C {lab_pin.sym} 620 2430 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2400 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2400 0 0 {name=MP32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2430 0 0 {name=l269 sig_type=std_logic lab=b_s0}
C {lab_pin.sym} 880 2400 0 1 {name=l270 sig_type=std_logic lab=v}
C {lab_pin.sym} 920 2370 0 0 {name=l271 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 2400 0 0 {name=l272 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MP33 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 0 {name=l273 sig_type=std_logic lab=b}
C {lab_pin.sym} 1180 2400 0 1 {name=l274 sig_type=std_logic lab=D}
C {lab_pin.sym} 1220 2370 0 0 {name=l275 sig_type=std_logic lab=b_s0}
C {lab_pin.sym} 1220 2400 0 0 {name=l276 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MN37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l277 sig_type=std_logic lab=b}
C {lab_pin.sym} 1480 2400 0 1 {name=l278 sig_type=std_logic lab=v}
C {lab_pin.sym} 1520 2430 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2400 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MN38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=l281 sig_type=std_logic lab=b}
C {lab_pin.sym} 1780 2400 0 1 {name=l282 sig_type=std_logic lab=D}
C {lab_pin.sym} 1820 2430 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2400 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=MN39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 0 {name=l285 sig_type=std_logic lab=ai}
C {lab_pin.sym} 2080 2400 0 1 {name=l286 sig_type=std_logic lab=a}
C {lab_pin.sym} 2120 2430 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2400 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MP34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 0 {name=l289 sig_type=std_logic lab=ai}
C {lab_pin.sym} -20 2700 0 1 {name=l290 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 2670 0 0 {name=l291 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 2700 0 0 {name=l292 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2700 0 0 {name=MN40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2670 0 0 {name=l293 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 2700 0 1 {name=l294 sig_type=std_logic lab=ai}
C {lab_pin.sym} 320 2730 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2700 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {D driver 1u/2u: 100 fF in about 0.15 ns} 260 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2700 0 0 {name=MP35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2730 0 0 {name=l297 sig_type=std_logic lab=D}
C {lab_pin.sym} 580 2700 0 1 {name=l298 sig_type=std_logic lab=ai}
C {lab_pin.sym} 620 2670 0 0 {name=l299 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 2700 0 0 {name=l300 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2700 0 0 {name=MN41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2670 0 0 {name=l301 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 2700 0 1 {name=l302 sig_type=std_logic lab=ai}
C {lab_pin.sym} 920 2730 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2700 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {OUT driver, separate so that the output load does not skew D} 860 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=MP36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2730 0 0 {name=l305 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 2700 0 1 {name=l306 sig_type=std_logic lab=ai}
C {lab_pin.sym} 1220 2670 0 0 {name=l307 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 2700 0 0 {name=l308 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2700 0 0 {name=MN42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 0 {name=l309 sig_type=std_logic lab=bi}
C {lab_pin.sym} 1480 2700 0 1 {name=l310 sig_type=std_logic lab=b}
C {lab_pin.sym} 1520 2730 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2700 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2700 0 0 {name=MP37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2730 0 0 {name=l313 sig_type=std_logic lab=bi}
C {lab_pin.sym} 1780 2700 0 1 {name=l314 sig_type=std_logic lab=b}
C {lab_pin.sym} 1820 2670 0 0 {name=l315 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1820 2700 0 0 {name=l316 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2700 0 0 {name=MN43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2670 0 0 {name=l317 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2080 2700 0 1 {name=l318 sig_type=std_logic lab=bi}
C {lab_pin.sym} 2120 2730 0 0 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2700 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {DB driver} 2060 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MP38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l321 sig_type=std_logic lab=DB}
C {lab_pin.sym} -20 3000 0 1 {name=l322 sig_type=std_logic lab=bi}
C {lab_pin.sym} 20 2970 0 0 {name=l323 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 3000 0 0 {name=l324 sig_type=std_logic lab=VDDD}
