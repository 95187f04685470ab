v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp: chopped PMOS-input StrongARM comparator with SR latch} -1400 -1160 0 0 0.50 0.50 {}
T {r = sign(s q + offset) and v = s r, with q = SUMP - SUMN and s = +1 for CHOP = 0. The input chopper swaps SUMP and SUMN, the output chopper swaps the StrongARM outputs, so the SR latch holds v: D = v, DB = not v, OUT = v.} -1400 -1100 0 0 0.25 0.25 {}
T {The StrongARM fires at the LATCH rise and is in reset (outputs low, no current) while LATCH is low. CHOP changes only while LATCH is low, so the latch holds through the swap. RST_N low keeps the StrongARM in reset and sets v = -1.} -1400 -1065 0 0 0.25 0.25 {}
T {CW: wire loads for a 30 um x 20 um cell, Metal1 from the kit extraction rules (35 aF/um2 area, 40 aF/um fringe a side): 0.09 fF/um at 0.2 um width.} -1400 -1030 0 0 0.25 0.25 {}
T {CHOP inverter} -1380 190 0 0 0.30 0.30 {}
T {1u/0.5u: 25 fF of switch and TG gates in under 0.3 ns} -1155 290 0 0 0.15 0.15 {}
T {CHOP 30 um} -1308 348 0 0 0.15 0.15 {}
T {chopb 30 um} -1068 348 0 0 0.15 0.15 {}
T {input chopper} -1180 -260 0 0 0.30 0.30 {}
T {Switch R_on mismatch turns the tail kick on the pair gates into offset: R_on C_gate is kept near 50 ps.} -1180 -225 0 0 0.15 0.15 {}
T {4u: R_on 250 ohm, R_on C_gate near 50 ps} -1075 40 0 0 0.15 0.15 {}
T {as MSW1} -905 40 0 0 0.15 0.15 {}
T {as MSW1} -735 40 0 0 0.15 0.15 {}
T {as MSW1} -565 40 0 0 0.15 0.15 {}
T {inp 12 um} -388 40 0 0 0.15 0.15 {}
T {inn 12 um} -288 198 0 0 0.15 0.15 {}
T {StrongARM clock (VDDA): clkb = NAND(LATCH, RST_N) drives the resets, the tail opens two gates later} -1180 -960 0 0 0.30 0.30 {}
T {LATCH must fall while P2 is still high: the StrongARM reset kicks the pair gates, and the adder reset clears that.} -1180 -925 0 0 0.15 0.15 {}
T {1u: 12 fF load} -1055 -810 0 0 0.15 0.15 {}
T {as MKP1} -905 -810 0 0 0.15 0.15 {}
T {1u in series: 5 reset gates, 12 fF} -1055 -700 0 0 0.15 0.15 {}
T {as MKN1} -1055 -600 0 0 0.15 0.15 {}
T {clkb 20 um} -848 -742 0 0 0.15 0.15 {}
T {1u/0.5u: drives one inverter} -705 -800 0 0 0.15 0.15 {}
T {2u/1u: tail gate, edge near 0.1 ns} -515 -800 0 0 0.15 0.15 {}
T {clkt 8 um} 72 -742 0 0 0.15 0.15 {}
T {PMOS-input StrongARM (VDDA)} -200 -660 0 0 0.30 0.30 {}
T {2u/0.13u: sets the speed, 4.0 ns at slow_cold} 225 -520 0 0 0.15 0.15 {}
T {1.5u: holds the tail at VSS in reset, so it cannot drift onto the pair gates} 605 -500 0 0 0.15 0.15 {}
T {tail 8 um} 212 -462 0 0 0.15 0.15 {}
T {24u/1u: area for Vth, 1 um L against delta-L (beta) mismatch} 95 -420 0 0 0.15 0.15 {}
T {as MIN1} 395 -420 0 0 0.15 0.15 {}
T {16u/0.13u: low Vsg keeps the pair out of triode longer} 95 -300 0 0 0.15 0.15 {}
T {as MLP1} 395 -300 0 0 0.15 0.15 {}
T {8u/0.8u: area and L for the latch offset} 95 -170 0 0 0.15 0.15 {}
T {as MLN1} 395 -170 0 0 0.15 0.15 {}
T {1.5u: reset done in 0.5 ns, before P2 opens} -155 -330 0 0 0.15 0.15 {}
T {as MRX1} -155 -170 0 0 0.15 0.15 {}
T {as MRX1} 665 -330 0 0 0.15 0.15 {}
T {as MRX1} 665 -170 0 0 0.15 0.15 {}
T {xn 5 um} -28 -352 0 0 0.15 0.15 {}
T {outn 15 um} -28 -192 0 0 0.15 0.15 {}
T {xp 5 um} 462 -352 0 0 0.15 0.15 {}
T {outp 15 um} 462 -192 0 0 0.15 0.15 {}
T {output chopper: set = outp for CHOP = 0, outn for CHOP = 1; reset the other} 850 -620 0 0 0.30 0.30 {}
T {0.5u: 3 kohm into 3 fF, light load on the StrongARM} 895 -230 0 0 0.15 0.15 {}
T {as MT1N} 1055 -230 0 0 0.15 0.15 {}
T {as MT1N} 1215 -230 0 0 0.15 0.15 {}
T {as MT1N} 1375 -230 0 0 0.15 0.15 {}
T {as MT1N} 1535 -230 0 0 0.15 0.15 {}
T {as MT1N} 1695 -230 0 0 0.15 0.15 {}
T {as MT1N} 1855 -230 0 0 0.15 0.15 {}
T {as MT1N} 2015 -230 0 0 0.15 0.15 {}
T {SR latch (VDDD): D = NOR(reset, DB), DB = NOT((set + D) RST_N)} 2180 -620 0 0 0.30 0.30 {}
T {set and reset see equal gates. Their NMOS are minimum width: the held state changes their load on the StrongARM, which shows as hysteresis.} 2180 -585 0 0 0.15 0.15 {}
T {set 10 um} 2092 -150 0 0 0.15 0.15 {}
T {reset 10 um} 2092 -12 0 0 0.15 0.15 {}
T {1.5u in series: D up in 0.3 ns} 2345 -420 0 0 0.15 0.15 {}
T {as MDP1} 2345 -330 0 0 0.15 0.15 {}
T {0.15u: minimum, keeps hysteresis low} 2345 -210 0 0 0.15 0.15 {}
T {0.5u: holds D low} 2505 -210 0 0 0.15 0.15 {}
T {D 12 um} 2932 -262 0 0 0.15 0.15 {}
T {as MDP1} 2345 100 0 0 0.15 0.15 {}
T {as MDP1} 2345 190 0 0 0.15 0.15 {}
T {0.5u: sets DB in reset} 2505 190 0 0 0.15 0.15 {}
T {as MDN1} 2345 310 0 0 0.15 0.15 {}
T {as MDN2} 2505 310 0 0 0.15 0.15 {}
T {1u: foot of the DB pull-down} 2345 410 0 0 0.15 0.15 {}
T {DB 12 um} 2932 258 0 0 0.15 0.15 {}
T {OUT driver} 2700 120 0 0 0.30 0.30 {}
T {1u/0.5u: 20 fF of logic plus route} 2815 290 0 0 0.15 0.15 {}
T {OUT 8 um} 3032 348 0 0 0.15 0.15 {}
C {ipin.sym} -1400 -80 0 0 {name=p1 lab=SUMP sim_pinnumber=1}
C {ipin.sym} -1400 -140 0 0 {name=p2 lab=SUMN sim_pinnumber=2}
C {ipin.sym} -1300 -800 0 0 {name=p3 lab=LATCH sim_pinnumber=3}
C {ipin.sym} -1400 300 0 0 {name=p4 lab=CHOP sim_pinnumber=4}
C {ipin.sym} -1300 -640 0 0 {name=p5 lab=RST_N sim_pinnumber=5}
C {opin.sym} 3220 300 0 0 {name=p6 lab=OUT sim_pinnumber=6}
C {opin.sym} 3220 -310 0 0 {name=p7 lab=D sim_pinnumber=7}
C {opin.sym} 3220 210 0 0 {name=p8 lab=DB sim_pinnumber=8}
C {iopin.sym} -1400 620 0 0 {name=p9 lab=VDDA sim_pinnumber=9}
C {iopin.sym} -1400 660 0 0 {name=p10 lab=VDDD sim_pinnumber=10}
C {iopin.sym} -1400 700 0 0 {name=p11 lab=VSS sim_pinnumber=11}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 250 0 0 {name=MCHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 220 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 350 0 0 {name=MCHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 380 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {capa.sym} -1320 330 0 0 {name=CWCHOP m=1 value=2.7f}
C {lab_pin.sym} -1320 360 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {capa.sym} -1080 330 0 0 {name=CWCHB m=1 value=2.7f}
C {lab_pin.sym} -1080 360 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1000 300 0 1 {name=l5 sig_type=std_logic lab=chopb}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 0 0 0 {name=MSW1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1140 0 0 0 {name=l6 sig_type=std_logic lab=chopb}
C {lab_pin.sym} -1100 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -950 0 0 0 {name=MSW3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -970 0 0 0 {name=l8 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} -930 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 0 0 0 {name=MSW4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -800 0 0 0 {name=l10 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} -760 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -610 0 0 0 {name=MSW2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -630 0 0 0 {name=l12 sig_type=std_logic lab=chopb}
C {lab_pin.sym} -590 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {capa.sym} -400 60 2 0 {name=CWINP m=1 value=1.1f}
C {lab_pin.sym} -400 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {capa.sym} -300 180 0 0 {name=CWINN m=1 value=1.1f}
C {lab_pin.sym} -300 210 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -850 0 0 {name=MKP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -880 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -950 -850 0 0 {name=MKP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -930 -880 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -970 -850 0 0 {name=l18 sig_type=std_logic lab=RST_N}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -740 0 0 {name=MKN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -740 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -640 0 0 {name=MKN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -610 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -900 -790 0 0 {name=l21 sig_type=std_logic lab=clkb}
C {capa.sym} -860 -760 0 0 {name=CWCKB m=1 value=1.8f}
C {lab_pin.sym} -860 -730 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -750 -840 0 0 {name=MKIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -730 -870 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -750 -740 0 0 {name=MKIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -730 -710 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -665 -790 0 0 {name=l25 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -840 0 0 {name=MKTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -870 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -740 0 0 {name=MKTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -710 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 0 -790 0 0 {name=l28 sig_type=std_logic lab=clkt}
C {capa.sym} 60 -760 0 0 {name=CWCKT m=1 value=0.7f}
C {lab_pin.sym} 60 -730 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -560 0 0 {name=MTAIL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -590 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -540 0 0 {name=MRT l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -510 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -540 0 0 {name=l32 sig_type=std_logic lab=clkb}
C {lab_wire.sym} 130 -510 0 0 {name=l33 sig_type=std_logic lab=tail}
C {capa.sym} 200 -480 0 0 {name=CWTAIL m=1 value=0.8f}
C {lab_pin.sym} 200 -450 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -460 0 0 {name=MIN1 l=1u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 -460 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -460 0 1 {name=MIN2 l=1u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 -460 0 0 {name=l36 sig_type=std_logic lab=VDDA}
C {lab_wire.sym} -250 -100 0 0 {name=l37 sig_type=std_logic lab=inp}
C {lab_wire.sym} 720 0 0 0 {name=l38 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -340 0 0 {name=MLP1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 -340 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -340 0 1 {name=MLP2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 -340 0 0 {name=l40 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 -210 0 0 {name=MLN1 l=0.8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 -180 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -210 0 1 {name=MLN2 l=0.8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 330 -180 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -370 0 0 {name=MRX1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -340 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -370 0 0 {name=l44 sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -210 0 0 {name=MRO1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -180 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -210 0 0 {name=l46 sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -370 0 1 {name=MRX2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -340 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -370 0 1 {name=l48 sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -210 0 1 {name=MRO2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -210 0 1 {name=l50 sig_type=std_logic lab=clkb}
C {lab_wire.sym} -110 -400 0 0 {name=l51 sig_type=std_logic lab=xn}
C {lab_wire.sym} -110 -240 0 0 {name=l52 sig_type=std_logic lab=outn}
C {lab_wire.sym} 530 -400 0 0 {name=l53 sig_type=std_logic lab=xp}
C {lab_wire.sym} 530 -240 0 0 {name=l54 sig_type=std_logic lab=outp}
C {capa.sym} -40 -370 0 0 {name=CWXN m=1 value=0.45f}
C {lab_pin.sym} -40 -340 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {capa.sym} -40 -210 0 0 {name=CWON m=1 value=1.35f}
C {lab_pin.sym} -40 -180 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {capa.sym} 450 -370 0 0 {name=CWXP m=1 value=0.45f}
C {lab_pin.sym} 450 -340 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {capa.sym} 450 -210 0 0 {name=CWOP m=1 value=1.35f}
C {lab_pin.sym} 450 -180 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -270 0 0 {name=MT1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 -270 0 0 {name=l59 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 870 -270 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1010 -270 0 0 {name=MT1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 990 -270 0 0 {name=l61 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 1030 -270 0 1 {name=l62 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 -270 0 0 {name=MT2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 -270 0 0 {name=l63 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 1190 -270 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1330 -270 0 0 {name=MT2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1310 -270 0 0 {name=l65 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 1350 -270 0 1 {name=l66 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1490 -270 0 0 {name=MT3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -270 0 0 {name=l67 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 1510 -270 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -270 0 0 {name=MT3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 -270 0 0 {name=l69 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 1670 -270 0 1 {name=l70 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1810 -270 0 0 {name=MT4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1790 -270 0 0 {name=l71 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 1830 -270 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1970 -270 0 0 {name=MT4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1950 -270 0 0 {name=l73 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 1990 -270 0 1 {name=l74 sig_type=std_logic lab=VDDD}
C {lab_wire.sym} 2140 -100 0 0 {name=l75 sig_type=std_logic lab=set}
C {lab_wire.sym} 2140 -60 0 0 {name=l76 sig_type=std_logic lab=reset}
C {capa.sym} 2080 -130 2 0 {name=CWSET m=1 value=0.9f}
C {lab_pin.sym} 2080 -160 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {capa.sym} 2080 -30 0 0 {name=CWRST m=1 value=0.9f}
C {lab_pin.sym} 2080 0 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -460 0 0 {name=MDP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -490 0 1 {name=l79 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -370 0 0 {name=MDP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -370 0 0 {name=l80 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2320 -370 0 1 {name=l81 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -250 0 0 {name=MDN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -220 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -250 0 0 {name=MDN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -220 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 -250 0 0 {name=l84 sig_type=std_logic lab=DB}
C {capa.sym} 2920 -280 0 0 {name=CWD m=1 value=1.1f}
C {lab_pin.sym} 2920 -250 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 60 0 0 {name=MBP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 1 {name=l86 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 150 0 0 {name=MBP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 150 0 0 {name=l87 sig_type=std_logic lab=D}
C {lab_pin.sym} 2320 150 0 1 {name=l88 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 150 0 0 {name=MBP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 120 0 1 {name=l89 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2440 150 0 0 {name=l90 sig_type=std_logic lab=RST_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 270 0 0 {name=MBN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 270 0 0 {name=MBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 270 0 0 {name=l92 sig_type=std_logic lab=D}
C {lab_pin.sym} 2480 270 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 370 0 0 {name=MBN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 400 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 370 0 0 {name=l95 sig_type=std_logic lab=RST_N}
C {capa.sym} 2920 240 0 0 {name=CWDB m=1 value=1.1f}
C {lab_pin.sym} 2920 270 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2770 250 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2790 220 0 1 {name=l97 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2770 350 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2790 380 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {capa.sym} 3020 330 0 0 {name=CWOUT m=1 value=0.7f}
C {lab_pin.sym} 3020 360 0 1 {name=l99 sig_type=std_logic lab=VSS}
N -1180 250 -1180 220 {lab=VDDD}
N -1180 350 -1180 380 {lab=VSS}
N -1220 250 -1240 250 {lab=CHOP}
N -1240 250 -1240 300 {lab=CHOP}
N -1240 300 -1240 350 {lab=CHOP}
N -1240 350 -1220 350 {lab=CHOP}
N -1180 280 -1180 300 {lab=chopb}
N -1180 300 -1180 320 {lab=chopb}
N -1400 300 -1320 300 {lab=CHOP}
N -1320 300 -1240 300 {lab=CHOP}
N -1180 300 -1080 300 {lab=chopb}
N -1080 300 -1000 300 {lab=chopb}
N -1400 -80 -1100 -80 {lab=SUMP}
N -1100 -80 -930 -80 {lab=SUMP}
N -1100 -80 -1100 -30 {lab=SUMP}
N -930 -80 -930 -30 {lab=SUMP}
N -1400 -140 -760 -140 {lab=SUMN}
N -760 -140 -590 -140 {lab=SUMN}
N -760 -140 -760 -30 {lab=SUMN}
N -590 -140 -590 -30 {lab=SUMN}
N -1100 30 -1100 90 {lab=inp}
N -1100 90 -760 90 {lab=inp}
N -760 30 -760 90 {lab=inp}
N -760 90 -400 90 {lab=inp}
N -400 90 -250 90 {lab=inp}
N -930 30 -930 150 {lab=inn}
N -930 150 -590 150 {lab=inn}
N -590 30 -590 150 {lab=inn}
N -590 150 -300 150 {lab=inn}
N -300 150 720 150 {lab=inn}
N -1080 -850 -1080 -880 {lab=VDDA}
N -930 -850 -930 -880 {lab=VDDA}
N -1080 -640 -1080 -610 {lab=VSS}
N -1300 -800 -1160 -800 {lab=LATCH}
N -1160 -850 -1160 -800 {lab=LATCH}
N -1160 -800 -1160 -740 {lab=LATCH}
N -1160 -850 -1120 -850 {lab=LATCH}
N -1160 -740 -1120 -740 {lab=LATCH}
N -1300 -640 -1120 -640 {lab=RST_N}
N -1080 -710 -1080 -670 {lab=kn}
N -1080 -820 -1080 -790 {lab=clkb}
N -1080 -790 -1080 -770 {lab=clkb}
N -930 -820 -930 -790 {lab=clkb}
N -1080 -790 -930 -790 {lab=clkb}
N -930 -790 -900 -790 {lab=clkb}
N -900 -790 -860 -790 {lab=clkb}
N -860 -790 -790 -790 {lab=clkb}
N -730 -840 -730 -870 {lab=VDDA}
N -730 -740 -730 -710 {lab=VSS}
N -770 -840 -790 -840 {lab=clkb}
N -790 -840 -790 -790 {lab=clkb}
N -790 -790 -790 -740 {lab=clkb}
N -790 -740 -770 -740 {lab=clkb}
N -730 -810 -730 -790 {lab=clk}
N -730 -790 -730 -770 {lab=clk}
N -730 -790 -665 -790 {lab=clk}
N -665 -790 -600 -790 {lab=clk}
N -540 -840 -540 -870 {lab=VDDA}
N -540 -740 -540 -710 {lab=VSS}
N -580 -840 -600 -840 {lab=clk}
N -600 -840 -600 -790 {lab=clk}
N -600 -790 -600 -740 {lab=clk}
N -600 -740 -580 -740 {lab=clk}
N -540 -810 -540 -790 {lab=clkt}
N -540 -790 -540 -770 {lab=clkt}
N -540 -790 0 -790 {lab=clkt}
N 0 -790 60 -790 {lab=clkt}
N 60 -790 140 -790 {lab=clkt}
N 140 -790 140 -560 {lab=clkt}
N 140 -560 160 -560 {lab=clkt}
N 200 -560 200 -590 {lab=VDDA}
N 200 -530 200 -510 {lab=tail}
N 70 -510 130 -510 {lab=tail}
N 130 -510 200 -510 {lab=tail}
N 200 -510 330 -510 {lab=tail}
N 330 -510 480 -510 {lab=tail}
N 480 -510 480 -600 {lab=tail}
N 480 -600 580 -600 {lab=tail}
N 580 -600 580 -570 {lab=tail}
N 580 -540 580 -510 {lab=VSS}
N 70 -510 70 -490 {lab=tail}
N 330 -510 330 -490 {lab=tail}
N -250 90 -250 -100 {lab=inp}
N -250 -100 -250 -460 {lab=inp}
N -250 -460 30 -460 {lab=inp}
N 720 150 720 0 {lab=inn}
N 720 0 720 -460 {lab=inn}
N 720 -460 370 -460 {lab=inn}
N 70 -430 70 -400 {lab=xn}
N 70 -400 70 -370 {lab=xn}
N 330 -430 330 -400 {lab=xp}
N 330 -400 330 -370 {lab=xp}
N 70 -210 70 -180 {lab=VSS}
N 330 -210 330 -180 {lab=VSS}
N 70 -310 70 -270 {lab=outn}
N 70 -270 70 -240 {lab=outn}
N 330 -310 330 -280 {lab=outp}
N 330 -280 330 -240 {lab=outp}
N 30 -340 30 -280 {lab=outp}
N 30 -280 30 -210 {lab=outp}
N 30 -280 330 -280 {lab=outp}
N 370 -340 370 -270 {lab=outn}
N 370 -270 370 -210 {lab=outn}
N 70 -270 370 -270 {lab=outn}
N -180 -370 -180 -340 {lab=VSS}
N -180 -210 -180 -180 {lab=VSS}
N 600 -370 600 -340 {lab=VSS}
N 600 -210 600 -180 {lab=VSS}
N -180 -400 -110 -400 {lab=xn}
N -110 -400 -40 -400 {lab=xn}
N -40 -400 70 -400 {lab=xn}
N -180 -240 -110 -240 {lab=outn}
N -110 -240 -40 -240 {lab=outn}
N -40 -240 70 -240 {lab=outn}
N 600 -400 530 -400 {lab=xp}
N 530 -400 450 -400 {lab=xp}
N 450 -400 330 -400 {lab=xp}
N 600 -240 530 -240 {lab=outp}
N 530 -240 450 -240 {lab=outp}
N 450 -240 330 -240 {lab=outp}
N 600 -240 780 -240 {lab=outp}
N 780 -240 780 -480 {lab=outp}
N 870 -300 870 -330 {lab=outp}
N 870 -330 950 -330 {lab=outp}
N 950 -330 1030 -330 {lab=outp}
N 1030 -330 1030 -300 {lab=outp}
N 950 -330 950 -480 {lab=outp}
N 870 -240 870 -210 {lab=set}
N 870 -210 950 -210 {lab=set}
N 950 -210 1030 -210 {lab=set}
N 1030 -210 1030 -240 {lab=set}
N 950 -210 950 -100 {lab=set}
N 1190 -300 1190 -330 {lab=outn}
N 1190 -330 1270 -330 {lab=outn}
N 1270 -330 1350 -330 {lab=outn}
N 1350 -330 1350 -300 {lab=outn}
N 1270 -330 1270 -420 {lab=outn}
N 1190 -240 1190 -210 {lab=set}
N 1190 -210 1270 -210 {lab=set}
N 1270 -210 1350 -210 {lab=set}
N 1350 -210 1350 -240 {lab=set}
N 1270 -210 1270 -100 {lab=set}
N 1510 -300 1510 -330 {lab=outn}
N 1510 -330 1590 -330 {lab=outn}
N 1590 -330 1670 -330 {lab=outn}
N 1670 -330 1670 -300 {lab=outn}
N 1590 -330 1590 -420 {lab=outn}
N 1510 -240 1510 -210 {lab=reset}
N 1510 -210 1590 -210 {lab=reset}
N 1590 -210 1670 -210 {lab=reset}
N 1670 -210 1670 -240 {lab=reset}
N 1590 -210 1590 -60 {lab=reset}
N 1830 -300 1830 -330 {lab=outp}
N 1830 -330 1910 -330 {lab=outp}
N 1910 -330 1990 -330 {lab=outp}
N 1990 -330 1990 -300 {lab=outp}
N 1910 -330 1910 -480 {lab=outp}
N 1830 -240 1830 -210 {lab=reset}
N 1830 -210 1910 -210 {lab=reset}
N 1910 -210 1990 -210 {lab=reset}
N 1990 -210 1990 -240 {lab=reset}
N 1910 -210 1910 -60 {lab=reset}
N 780 -480 950 -480 {lab=outp}
N 370 -340 370 -420 {lab=outn}
N 370 -420 1270 -420 {lab=outn}
N 950 -100 1270 -100 {lab=set}
N 2080 -100 2140 -100 {lab=set}
N 2140 -100 2260 -100 {lab=set}
N 1590 -60 1910 -60 {lab=reset}
N 2080 -60 2140 -60 {lab=reset}
N 2140 -60 2220 -60 {lab=reset}
N 2320 -460 2320 -490 {lab=VDDD}
N 2320 -250 2320 -220 {lab=VSS}
N 2480 -250 2480 -220 {lab=VSS}
N 2320 -430 2320 -400 {lab=dpu}
N 2320 -340 2320 -310 {lab=D}
N 2320 -310 2320 -280 {lab=D}
N 2320 -310 2480 -310 {lab=D}
N 2480 -310 2920 -310 {lab=D}
N 2920 -310 3220 -310 {lab=D}
N 2480 -310 2480 -280 {lab=D}
N 2220 -60 2220 -250 {lab=reset}
N 2220 -250 2220 -460 {lab=reset}
N 2220 -460 2280 -460 {lab=reset}
N 2220 -250 2280 -250 {lab=reset}
N 2320 60 2320 30 {lab=VDDD}
N 2480 150 2480 120 {lab=VDDD}
N 2320 370 2320 400 {lab=VSS}
N 2320 90 2320 120 {lab=dbp}
N 2320 180 2320 210 {lab=DB}
N 2320 210 2320 240 {lab=DB}
N 2320 210 2480 210 {lab=DB}
N 2480 180 2480 210 {lab=DB}
N 2480 210 2480 240 {lab=DB}
N 2480 210 2620 210 {lab=DB}
N 2620 210 2920 210 {lab=DB}
N 2920 210 3220 210 {lab=DB}
N 2320 300 2320 320 {lab=dbn}
N 2320 320 2320 340 {lab=dbn}
N 2320 320 2480 320 {lab=dbn}
N 2480 320 2480 300 {lab=dbn}
N 2260 -100 2260 60 {lab=set}
N 2260 60 2260 270 {lab=set}
N 2260 60 2280 60 {lab=set}
N 2260 270 2280 270 {lab=set}
N 2790 250 2790 220 {lab=VDDD}
N 2790 350 2790 380 {lab=VSS}
N 2750 250 2730 250 {lab=DB}
N 2730 250 2730 300 {lab=DB}
N 2730 300 2730 350 {lab=DB}
N 2730 350 2750 350 {lab=DB}
N 2790 280 2790 300 {lab=OUT}
N 2790 300 2790 320 {lab=OUT}
N 2620 210 2620 300 {lab=DB}
N 2620 300 2730 300 {lab=DB}
N 2790 300 3020 300 {lab=OUT}
N 3020 300 3220 300 {lab=OUT}
N 950 -480 1910 -480 {lab=outp}
N 1270 -420 1590 -420 {lab=outn}
N 1270 -100 2080 -100 {lab=set}
N 1910 -60 2080 -60 {lab=reset}
