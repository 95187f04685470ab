v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota2: ota1 at 1/4 current, input pair kept large for offset} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {ipin.sym} -300 40 0 0 {name=p2 lab=INN sim_pinnumber=2}
C {opin.sym} -300 80 0 0 {name=p3 lab=OUTP sim_pinnumber=3}
C {opin.sym} -300 120 0 0 {name=p4 lab=OUTN sim_pinnumber=4}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VCMO sim_pinnumber=5}
C {ipin.sym} -300 200 0 0 {name=p6 lab=P1 sim_pinnumber=6}
C {ipin.sym} -300 240 0 0 {name=p7 lab=P2 sim_pinnumber=7}
C {iopin.sym} -300 280 0 0 {name=p8 lab=IB sim_pinnumber=8}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VDDA sim_pinnumber=9}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VSS sim_pinnumber=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M0 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {M0: W=2.5u L=1u ng=1. reference diode: the bias block sinks 2.5 uA out of IB; 1 uA/um at L=1 u} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MT l=1u w=32.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=VS}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {MT: W=32.5u L=1u ng=13. tail 13x ref: gm1 sets fu with Cc; tail/Cc sets slew} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7A l=1u w=45u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {M7A: W=45u L=1u ng=18. 2nd-stage load 18x ref: gm6 puts p2 above 2x beta fu; separate from M7B for PSRR mismatch} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M7B l=1u w=45u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {M7B: W=45u L=1u ng=18. as M7A} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MCT l=1u w=13.125u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=VSC}
C {lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {MCT: W=13.125u L=1u ng=6. CMFB error-amp tail 5.25x ref: 2.625 units a side, x4/3 in M4 = exactly the 3.5 units the loads lack (no systematic CM error); the diode current sets the VCMG pole} 1160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MB1 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1480 0 0 1 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {MB1: W=2.5u L=1u ng=1. feeds the fixed-load bias diode MNB} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MB2 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l25 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1780 0 0 1 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {MB2: W=2.5u L=1u ng=1. feeds the cascode-gate diode MNC} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M1A l=1u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 sig_type=std_logic lab=D1A}
C {lab_pin.sym} 2080 0 0 1 {name=l30 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 sig_type=std_logic lab=VS}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=VS}
T {M1A: W=128u L=1u ng=16. input pair, bulk at source, weak inversion: gm1 and offset} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1B l=1u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 sig_type=std_logic lab=D1B}
C {lab_pin.sym} -20 300 0 1 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 270 0 0 {name=l35 sig_type=std_logic lab=VS}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=VS}
T {M1B: W=128u L=1u ng=16. as M1A, separate instance for mismatch} -40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M2A l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l37 sig_type=std_logic lab=V1A}
C {lab_pin.sym} 280 300 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 270 0 0 {name=l39 sig_type=std_logic lab=D1A}
C {lab_pin.sym} 320 300 0 0 {name=l40 sig_type=std_logic lab=D1A}
T {M2A: W=64u L=1u ng=8. PMOS cascode, gate at VSS: its Vsg tracks the pair's, pair Vsd about 0.15 V} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M2B l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l41 sig_type=std_logic lab=V1B}
C {lab_pin.sym} 580 300 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 270 0 0 {name=l43 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 620 300 0 0 {name=l44 sig_type=std_logic lab=D1B}
T {M2B: W=64u L=1u ng=8. as M2A} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M5A l=0.5u w=32u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l45 sig_type=std_logic lab=V1A}
C {lab_pin.sym} 880 300 0 1 {name=l46 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 920 330 0 0 {name=l47 sig_type=std_logic lab=XA}
C {lab_pin.sym} 920 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {M5A: W=32u L=0.5u ng=6. NMOS cascode, low density: lifts stage-1 gain past the poor NMOS gm/gds with the least Vgs. Twice the old width: lower Vgs puts X about 35 mV higher (0.17 V at fast_hot), near the long sinks' saturation edge} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M5B l=0.5u w=32u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 sig_type=std_logic lab=V1B}
C {lab_pin.sym} 1180 300 0 1 {name=l50 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1220 330 0 0 {name=l51 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1220 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {M5B: W=32u L=0.5u ng=6. as M5A} 1160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M3A l=6u w=22.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l53 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1480 300 0 1 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 330 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {M3A: W=22.5u L=6u ng=3. fixed load 3x MNB, unit fingers like MNB. L=6u: 18x the area of 7.5u/1u cuts its Vth mismatch, referred to the input by gm3/gm1, about 4x; W/L halved to 3.75 keeps its Vgs (VBN, 0.23 V at fast_hot) near V1 (0.24 V) so the M5R replica keeps its Vds} 1460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M3B l=6u w=22.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l57 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1780 300 0 1 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 330 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {M3B: W=22.5u L=6u ng=3. as M3A} 1760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M4A l=4u w=17.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l61 sig_type=std_logic lab=XA}
C {lab_pin.sym} 2080 300 0 1 {name=l62 sig_type=std_logic lab=VCMG}
C {lab_pin.sym} 2120 330 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {M4A: W=17.5u L=4u ng=4. CMFB-controlled load, 4/3 x MND (3.5 units): CM loop transconductance. 8x the area of 8.75u/1u cuts its Vth mismatch (referred by gm4/gm1) 2.8x. Its gate capacitance on VCMG sets the CM loop's second pole, which MND's current keeps above the crossover} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4B l=4u w=17.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 sig_type=std_logic lab=XB}
C {lab_pin.sym} -20 600 0 1 {name=l66 sig_type=std_logic lab=VCMG}
C {lab_pin.sym} 20 630 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {M4B: W=17.5u L=4u ng=4. as M4A} -40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNB l=6u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l69 sig_type=std_logic lab=XR}
C {lab_pin.sym} 280 600 0 1 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {MNB: W=7.5u L=6u ng=1. fixed-load reference (1 unit, M3's finger), gate at the cascode top: its Vds follows M3's (within 5 mV at fast_hot)} 260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M5R l=0.5u w=4.923u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l73 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 600 0 1 {name=l74 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 620 630 0 0 {name=l75 sig_type=std_logic lab=XR}
C {lab_pin.sym} 620 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {M5R: W=4.923u L=0.5u ng=1. cascode of the MNB replica, M5's density} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNC l=2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l77 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 880 600 0 1 {name=l78 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 920 630 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {MNC: W=0.75u L=2u ng=1. narrow long diode: VBC = Vgs(M5) + the Vds M3/M4 keep} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M6A l=1u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l81 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 600 0 1 {name=l82 sig_type=std_logic lab=V1A}
C {lab_pin.sym} 1220 630 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {M6A: W=28u L=1u ng=4. output NMOS: its Vgs (= V1) leaves the NMOS cascode its headroom at fast_hot; gm6 for p2} 1160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M6B l=1u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l85 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 600 0 1 {name=l86 sig_type=std_logic lab=V1B}
C {lab_pin.sym} 1520 630 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {M6B: W=28u L=1u ng=4. as M6A} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RZA w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l89 sig_type=std_logic lab=ZA}
C {lab_pin.sym} 1800 630 0 0 {name=l90 sig_type=std_logic lab=V1A}
T {RZA: rppd W=1u L=10u, about 2654 ohm. nulling resistor near 1.3/gm6: moves the Miller RHP zero into the LHP near p2; poly keeps it within about 20 % over corners} 1760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RZB w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 0 {name=l91 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 2100 630 0 0 {name=l92 sig_type=std_logic lab=V1B}
T {RZB: rppd W=1u L=10u, about 2654 ohm. nulling resistor near 1.3/gm6: moves the Miller RHP zero into the LHP near p2; poly keeps it within about 20 % over corners} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CCA w=38u l=38u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l93 sig_type=std_logic lab=ZA}
C {lab_pin.sym} 0 930 0 0 {name=l94 sig_type=std_logic lab=OUTP}
T {CCA: 38ux38u um MIM. Miller cap: fu with gm1 (noise budget about 5 pF); bottom plate on the output} -40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=CCB w=38u l=38u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l95 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 300 930 0 0 {name=l96 sig_type=std_logic lab=OUTN}
T {CCB: 38ux38u um MIM. as CCA} 260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MC1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l97 sig_type=std_logic lab=VCMG}
C {lab_pin.sym} 580 900 0 1 {name=l98 sig_type=std_logic lab=VC}
C {lab_pin.sym} 620 870 0 0 {name=l99 sig_type=std_logic lab=VSC}
C {lab_pin.sym} 620 900 0 0 {name=l100 sig_type=std_logic lab=VSC}
T {MC1: W=10u L=1u ng=2. CMFB pair, gate on the SC node VC (about VCMO); 4x the area of 5u/0.5u halves its Vth mismatch, which sets the output CM error} 560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MC2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l101 sig_type=std_logic lab=DC2}
C {lab_pin.sym} 880 900 0 1 {name=l102 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 920 870 0 0 {name=l103 sig_type=std_logic lab=VSC}
C {lab_pin.sym} 920 900 0 0 {name=l104 sig_type=std_logic lab=VSC}
T {MC2: W=10u L=1u ng=2. CMFB pair, reference gate VCMO; sized as MC1} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MND l=4u w=13.125u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l105 sig_type=std_logic lab=XD}
C {lab_pin.sym} 1180 900 0 1 {name=l106 sig_type=std_logic lab=VCMG}
C {lab_pin.sym} 1220 930 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {MND: W=13.125u L=4u ng=3. CMFB reference mirrored 3:4 to M4A/B (M4's finger); its 1/gm puts the VCMG pole at about three times the CM crossover; gate at the cascode top so its Vds equals M4's} 1160 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M5D l=0.5u w=12.923u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l109 sig_type=std_logic lab=VCMG}
C {lab_pin.sym} 1480 900 0 1 {name=l110 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1520 930 0 0 {name=l111 sig_type=std_logic lab=XD}
C {lab_pin.sym} 1520 900 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {M5D: W=12.923u L=0.5u ng=3. cascode of the CMFB reference, M5's density} 1460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MND2 l=4u w=13.125u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l113 sig_type=std_logic lab=DC2}
C {lab_pin.sym} 1780 900 0 1 {name=l114 sig_type=std_logic lab=DC2}
C {lab_pin.sym} 1820 930 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 900 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {MND2: W=13.125u L=4u ng=3. dummy diode as MND: keeps the pair symmetric} 1760 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 900 0 0 {name=CAA w=8.1u l=8.1u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 870 0 0 {name=l117 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2100 930 0 0 {name=l118 sig_type=std_logic lab=OUTP}
T {CAA: 8.1ux8.1u MIM, about 0.1 pF. CM sense cap, top plate on VC; twice the gate capacitance of MC1 keeps the sense divider near 0.8} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CAB w=8.1u l=8.1u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l119 sig_type=std_logic lab=VC}
C {lab_pin.sym} 0 1230 0 0 {name=l120 sig_type=std_logic lab=OUTN}
T {CAB: 8.1ux8.1u MIM. as CAA} -40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CBA w=4.05u l=4.05u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l121 sig_type=std_logic lab=TA}
C {lab_pin.sym} 300 1230 0 0 {name=l122 sig_type=std_logic lab=BA}
T {CBA: 4.05ux4.05u um MIM. refresh cap: discharged to VCMO in P1, across OUT-VC in P2} 260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CBB w=4.05u l=4.05u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l123 sig_type=std_logic lab=TB}
C {lab_pin.sym} 600 1230 0 0 {name=l124 sig_type=std_logic lab=BB}
T {CBB: 4.05ux4.05u um MIM. as CBA} 560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=S1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l125 sig_type=std_logic lab=TA}
C {lab_pin.sym} 880 1200 0 1 {name=l126 sig_type=std_logic lab=P1}
C {lab_pin.sym} 920 1230 0 0 {name=l127 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 920 1200 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {S1A: W=0.5u L=0.13u ng=1. P1: refresh plate to VCMO (W_N)} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=S2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l129 sig_type=std_logic lab=BA}
C {lab_pin.sym} 1180 1200 0 1 {name=l130 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 1230 0 0 {name=l131 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1220 1200 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {S2A: W=0.5u L=0.13u ng=1. P1: refresh plate to VCMO (W_N)} 1160 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=S3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l133 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1480 1200 0 1 {name=l134 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 1230 0 0 {name=l135 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1520 1200 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {S3A: W=0.5u L=0.13u ng=1. P2: refresh cap onto the output (W_N)} 1460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=S4A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l137 sig_type=std_logic lab=BA}
C {lab_pin.sym} 1780 1200 0 1 {name=l138 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1820 1230 0 0 {name=l139 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1820 1200 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {S4A: W=0.5u L=0.13u ng=1. P2: refresh cap onto VC (W_N)} 1760 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=S1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l141 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2080 1200 0 1 {name=l142 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2120 1230 0 0 {name=l143 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 2120 1200 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {S1B: W=0.5u L=0.13u ng=1. P1: refresh plate to VCMO (W_N)} 2060 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=S2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l145 sig_type=std_logic lab=BB}
C {lab_pin.sym} -20 1500 0 1 {name=l146 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 1530 0 0 {name=l147 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 20 1500 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {S2B: W=0.5u L=0.13u ng=1. P1: refresh plate to VCMO (W_N)} -40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=S3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l149 sig_type=std_logic lab=TB}
C {lab_pin.sym} 280 1500 0 1 {name=l150 sig_type=std_logic lab=P2}
C {lab_pin.sym} 320 1530 0 0 {name=l151 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 320 1500 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {S3B: W=0.5u L=0.13u ng=1. P2: refresh cap onto the output (W_N)} 260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=S4B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l153 sig_type=std_logic lab=BB}
C {lab_pin.sym} 580 1500 0 1 {name=l154 sig_type=std_logic lab=P2}
C {lab_pin.sym} 620 1530 0 0 {name=l155 sig_type=std_logic lab=VC}
C {lab_pin.sym} 620 1500 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {S4B: W=0.5u L=0.13u ng=1. P2: refresh cap onto VC (W_N)} 560 1540 0 0 0.2 0.2 {}
C {capa.sym} 0 1830 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1800 0 0 {name=l157 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 1860 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {Miller cap bottom plate 15.3 fF (Metal5 plate 39.2 um square), sense cap bottom 1.1 fF, 50 um of output route} -40 1870 0 0 0.2 0.2 {}
C {capa.sym} 300 1830 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 1800 0 0 {name=l159 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 300 1860 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {as CW1} 260 1870 0 0 0.2 0.2 {}
C {capa.sym} 600 1830 0 0 {name=CW3 m=1 value=0.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1800 0 0 {name=l161 sig_type=std_logic lab=BA}
C {lab_pin.sym} 600 1860 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {refresh cap bottom plate (Metal5 plate 5.25 um square)} 560 1870 0 0 0.2 0.2 {}
C {capa.sym} 900 1830 0 0 {name=CW4 m=1 value=0.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 1800 0 0 {name=l163 sig_type=std_logic lab=BB}
C {lab_pin.sym} 900 1860 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {as CW3} 860 1870 0 0 0.2 0.2 {}
C {capa.sym} 1200 1830 0 0 {name=CW5 m=1 value=2.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 1800 0 0 {name=l165 sig_type=std_logic lab=V1A}
C {lab_pin.sym} 1200 1860 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {stage-1 output to the output gate, 30 um} 1160 1870 0 0 0.2 0.2 {}
C {capa.sym} 1500 1830 0 0 {name=CW6 m=1 value=2.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 1800 0 0 {name=l167 sig_type=std_logic lab=V1B}
C {lab_pin.sym} 1500 1860 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {as CW5} 1460 1870 0 0 0.2 0.2 {}
C {capa.sym} 1800 1830 0 0 {name=CW7 m=1 value=2.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1800 0 0 {name=l169 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1800 1860 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {tail node, 30 um} 1760 1870 0 0 0.2 0.2 {}
C {capa.sym} 2100 1830 0 0 {name=CW8 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 1800 0 0 {name=l171 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2100 1860 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {CMFB sense node, 20 um} 2060 1870 0 0 0.2 0.2 {}
