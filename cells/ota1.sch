v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1: two-stage Miller, PMOS input, SC CMFB} -2100 -760 0 0 0.4 0.4 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {ipin.sym} 500 -300 0 1 {name=p2 lab=INN sim_pinnumber=2}
C {opin.sym} -1120 -250 0 0 {name=p3 lab=OUTP sim_pinnumber=3}
C {opin.sym} 1120 -250 0 1 {name=p4 lab=OUTN sim_pinnumber=4}
C {ipin.sym} 2300 500 0 0 {name=p5 lab=VCMO sim_pinnumber=5}
C {ipin.sym} 2300 540 0 0 {name=p6 lab=P1 sim_pinnumber=6}
C {ipin.sym} 2300 580 0 0 {name=p7 lab=P2 sim_pinnumber=7}
C {iopin.sym} -1460 -250 0 0 {name=p8 lab=IB sim_pinnumber=8}
C {iopin.sym} -2100 -520 0 1 {name=p9 lab=VDDA sim_pinnumber=9}
C {iopin.sym} -2100 240 0 1 {name=p10 lab=VSS sim_pinnumber=10}
T {bias} -2040 -640 0 0 0.3 0.3 {}
T {output stage A} -1260 -640 0 0 0.3 0.3 {}
T {compensation A} -1000 -640 0 0 0.3 0.3 {}
T {loads A} -780 -640 0 0 0.3 0.3 {}
T {input pair, cascodes A} -480 -640 0 0 0.3 0.3 {}
T {tail} -40 -640 0 0 0.3 0.3 {}
T {input pair, cascodes B} 400 -640 0 0 0.3 0.3 {}
T {loads B} 700 -640 0 0 0.3 0.3 {}
T {compensation B} 920 -640 0 0 0.3 0.3 {}
T {output stage B} 1180 -640 0 0 0.3 0.3 {}
T {CMFB error amplifier} 1440 -640 0 0 0.3 0.3 {}
T {CMFB switched capacitors A} 2300 -640 0 0 0.3 0.3 {}
T {CMFB switched capacitors B} 2900 -640 0 0 0.3 0.3 {}
N -2100 -520 2100 -520 {lab=VDDA}
N -2100 240 2100 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1480 -440 0 0 {name=M0 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W=10u L=1u ng=1. reference
diode: the bias block sinks 10
uA out of IB; 1 uA/um at L=1 u} -1450 -402 0 0 0.18 0.18 {}
N -1460 -470 -1460 -520 {lab=VDDA}
N -1460 -440 -1370 -440 {lab=VDDA}
C {lab_pin.sym} -1370 -440 0 1 {name=l1 sig_type=std_logic lab=VDDA}
N -1460 -410 -1460 -390 {lab=IB}
N -1460 -390 -1520 -390 {lab=IB}
N -1520 -390 -1520 -440 {lab=IB}
N -1520 -440 -1500 -440 {lab=IB}
N -1460 -390 -1460 -250 {lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} -1740 -440 0 0 {name=MB2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W=10u L=1u ng=1. feeds the
cascode-gate diode MNC} -1710 -402 0 0 0.18 0.18 {}
N -1720 -470 -1720 -520 {lab=VDDA}
N -1720 -440 -1630 -440 {lab=VDDA}
C {lab_pin.sym} -1630 -440 0 1 {name=l2 sig_type=std_logic lab=VDDA}
N -1760 -440 -1785 -440 {lab=IB}
C {lab_pin.sym} -1785 -440 0 0 {name=l3 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} -1740 120 0 0 {name=MNC l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=3u L=2u ng=1. narrow long
diode: VBC = Vgs(M5) + the Vds
M3/M4 keep} -1710 158 0 0 0.18 0.18 {}
N -1720 150 -1720 240 {lab=VSS}
N -1720 120 -1630 120 {lab=VSS}
C {lab_pin.sym} -1630 120 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -1720 -410 -1720 90 {lab=VBC}
N -1760 120 -1780 120 {lab=VBC}
N -1780 120 -1780 40 {lab=VBC}
N -1780 40 -1720 40 {lab=VBC}
N -1720 -250 -1690 -250 {lab=VBC}
C {lab_pin.sym} -1690 -250 0 1 {name=l5 sig_type=std_logic lab=VBC}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -440 0 0 {name=MB1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W=10u L=1u ng=1. feeds the
fixed-load bias diode MNB} -1970 -402 0 0 0.18 0.18 {}
N -1980 -470 -1980 -520 {lab=VDDA}
N -1980 -440 -1890 -440 {lab=VDDA}
C {lab_pin.sym} -1890 -440 0 1 {name=l6 sig_type=std_logic lab=VDDA}
N -2020 -440 -2045 -440 {lab=IB}
C {lab_pin.sym} -2045 -440 0 0 {name=l7 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -40 0 0 {name=M5R l=0.5u w=9.8462u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=9.8462u L=0.5u ng=1. cascode
of the MNB replica, M5's
density} -1970 -2 0 0 0.18 0.18 {}
N -1980 -40 -1890 -40 {lab=VSS}
C {lab_pin.sym} -1890 -40 0 1 {name=l8 sig_type=std_logic lab=VSS}
N -2020 -40 -2045 -40 {lab=VBC}
C {lab_pin.sym} -2045 -40 0 0 {name=l9 sig_type=std_logic lab=VBC}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 120 0 0 {name=MNB l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=10u L=1u ng=1. fixed-load
reference (1 unit), gate at
the cascode top: its Vds
equals M3's} -1970 158 0 0 0.18 0.18 {}
N -1980 150 -1980 240 {lab=VSS}
N -1980 120 -1890 120 {lab=VSS}
C {lab_pin.sym} -1890 120 0 1 {name=l10 sig_type=std_logic lab=VSS}
N -1980 -410 -1980 -70 {lab=VBN}
N -1980 -10 -1980 90 {lab=XR}
C {lab_wire.sym} -1980 -10 0 0 {name=l11 sig_type=std_logic lab=XR}
N -2020 120 -2040 120 {lab=VBN}
N -2040 120 -2040 -200 {lab=VBN}
N -2040 -200 -1980 -200 {lab=VBN}
N -1980 -250 -1950 -250 {lab=VBN}
C {lab_pin.sym} -1950 -250 0 1 {name=l12 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MT l=1u w=130u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W=130u L=1u ng=13. tail 13x
ref: gm1 sets fu with Cc;
tail/Cc sets slew} 30 -402 0 0 0.18 0.18 {}
N 20 -470 20 -520 {lab=VDDA}
N 20 -440 110 -440 {lab=VDDA}
C {lab_pin.sym} 110 -440 0 1 {name=l13 sig_type=std_logic lab=VDDA}
N -20 -440 -45 -440 {lab=IB}
C {lab_pin.sym} -45 -440 0 0 {name=l14 sig_type=std_logic lab=IB}
N 20 -410 20 -370 {lab=VS}
N -420 -370 420 -370 {lab=VS}
C {lab_wire.sym} 20 -370 0 0 {name=l15 sig_type=std_logic lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -300 0 0 {name=M1A l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W=128u L=0.5u ng=16. input
pair, bulk at source, weak
inversion: gm1 and offset} -410 -262 0 0 0.18 0.18 {}
N -420 -330 -420 -370 {lab=VS}
N -420 -300 -390 -300 {lab=VS}
N -390 -300 -390 -370 {lab=VS}
N -460 -300 -500 -300 {lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -170 0 0 {name=M2A l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W=64u L=0.5u ng=8. PMOS
cascode, gate at VSS: its Vsg
tracks the pair's, pair Vsd
about 0.15 V} -410 -132 0 0 0.18 0.18 {}
N -420 -270 -420 -200 {lab=D1A}
N -420 -170 -390 -170 {lab=D1A}
N -390 -170 -390 -235 {lab=D1A}
N -390 -235 -420 -235 {lab=D1A}
C {lab_wire.sym} -420 -235 0 0 {name=l16 sig_type=std_logic lab=D1A}
N -460 -170 -490 -170 {lab=VSS}
C {lab_pin.sym} -490 -170 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -40 0 0 {name=M5A l=0.5u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=64u L=0.5u ng=8. NMOS
cascode, low density: lifts
stage-1 gain past the poor
NMOS gm/gds with the least Vgs} -410 -2 0 0 0.18 0.18 {}
N -420 -140 -420 -70 {lab=V1A}
N -420 -40 -330 -40 {lab=VSS}
C {lab_pin.sym} -330 -40 0 1 {name=l18 sig_type=std_logic lab=VSS}
N -460 -40 -490 -40 {lab=VBC}
C {lab_pin.sym} -490 -40 0 0 {name=l19 sig_type=std_logic lab=VBC}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 120 0 0 {name=M4A l=1u w=35u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=35u L=1u ng=4. CMFB-
controlled load, 4x MND (3.5
units): CM loop
transconductance} -410 158 0 0 0.18 0.18 {}
N -420 -10 -420 90 {lab=XA}
N -420 150 -420 240 {lab=VSS}
N -420 120 -330 120 {lab=VSS}
C {lab_pin.sym} -330 120 0 1 {name=l20 sig_type=std_logic lab=VSS}
N -460 120 -490 120 {lab=VCMG}
C {lab_pin.sym} -490 120 0 0 {name=l21 sig_type=std_logic lab=VCMG}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 120 0 0 {name=M3A l=1u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=30u L=1u ng=3. fixed load 3x
ref, unit fingers like MNB} -710 158 0 0 0.18 0.18 {}
N -720 90 -720 40 {lab=XA}
N -720 40 -420 40 {lab=XA}
C {lab_wire.sym} -420 40 0 0 {name=l22 sig_type=std_logic lab=XA}
N -720 150 -720 240 {lab=VSS}
N -720 120 -630 120 {lab=VSS}
C {lab_pin.sym} -630 120 0 1 {name=l23 sig_type=std_logic lab=VSS}
N -760 120 -790 120 {lab=VBN}
C {lab_pin.sym} -790 120 0 0 {name=l24 sig_type=std_logic lab=VBN}
C {sg13g2_pr/rppd.sym} -960 -40 2 0 {name=RZA w=1e-6 l=2.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -960 60 0 0 {name=CCA w=50u l=50u m=1 model=cap_cmim spiceprefix=X}
T {rppd W=1u L=2.5u, about 716
ohm. nulling resistor near
1.3/gm6: moves the Miller RHP
zero into the LHP near p2;
poly keeps it within about 20
% over corners} -900 -95 0 0 0.18 0.18 {}
T {50ux50u um MIM. Miller cap: fu
with gm1 (noise budget about 5
pF); bottom plate on the
output} -900 30 0 0 0.18 0.18 {}
N -960 -70 -960 -105 {lab=V1A}
N -960 -10 -960 30 {lab=ZA}
C {lab_wire.sym} -960 30 0 0 {name=l25 sig_type=std_logic lab=ZA}
N -960 90 -1200 90 {lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} -1220 -440 0 0 {name=M7A l=1u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W=180u L=1u ng=18. 2nd-stage
load 18x ref: gm6 puts p2
above 2x beta fu; separate
from M7B for PSRR mismatch} -1190 -402 0 0 0.18 0.18 {}
N -1200 -470 -1200 -520 {lab=VDDA}
N -1200 -440 -1110 -440 {lab=VDDA}
C {lab_pin.sym} -1110 -440 0 1 {name=l26 sig_type=std_logic lab=VDDA}
N -1240 -440 -1270 -440 {lab=IB}
C {lab_pin.sym} -1270 -440 0 0 {name=l27 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 120 0 0 {name=M6A l=1u w=112u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=112u L=1u ng=14. output
NMOS: its Vgs (= V1) leaves
the NMOS cascode its headroom
at fast_hot; gm6 for p2} -1190 158 0 0 0.18 0.18 {}
N -1200 150 -1200 240 {lab=VSS}
N -1200 120 -1110 120 {lab=VSS}
C {lab_pin.sym} -1110 120 0 1 {name=l28 sig_type=std_logic lab=VSS}
N -1200 -410 -1200 90 {lab=OUTP}
N -420 -105 -1280 -105 {lab=V1A}
N -1280 -105 -1280 120 {lab=V1A}
N -1280 120 -1240 120 {lab=V1A}
C {lab_wire.sym} -420 -105 0 0 {name=l29 sig_type=std_logic lab=V1A}
N -1200 -250 -1120 -250 {lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 1 {name=M1B l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W=128u L=0.5u ng=16. as M1A,
separate instance for mismatch} 250 -262 0 0 0.18 0.18 {}
N 420 -330 420 -370 {lab=VS}
N 420 -300 390 -300 {lab=VS}
N 390 -300 390 -370 {lab=VS}
N 460 -300 500 -300 {lab=INN}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -170 0 1 {name=M2B l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W=64u L=0.5u ng=8. as M2A} 250 -132 0 0 0.18 0.18 {}
N 420 -270 420 -200 {lab=D1B}
N 420 -170 390 -170 {lab=D1B}
N 390 -170 390 -235 {lab=D1B}
N 390 -235 420 -235 {lab=D1B}
C {lab_wire.sym} 420 -235 0 0 {name=l30 sig_type=std_logic lab=D1B}
N 460 -170 490 -170 {lab=VSS}
C {lab_pin.sym} 490 -170 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -40 0 1 {name=M5B l=0.5u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=64u L=0.5u ng=8. as M5A} 250 -2 0 0 0.18 0.18 {}
N 420 -140 420 -70 {lab=V1B}
N 420 -40 330 -40 {lab=VSS}
C {lab_pin.sym} 330 -40 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 460 -40 490 -40 {lab=VBC}
C {lab_pin.sym} 490 -40 0 1 {name=l33 sig_type=std_logic lab=VBC}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 120 0 1 {name=M4B l=1u w=35u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=35u L=1u ng=4. as M4A} 250 158 0 0 0.18 0.18 {}
N 420 -10 420 90 {lab=XB}
N 420 150 420 240 {lab=VSS}
N 420 120 330 120 {lab=VSS}
C {lab_pin.sym} 330 120 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 460 120 490 120 {lab=VCMG}
C {lab_pin.sym} 490 120 0 1 {name=l35 sig_type=std_logic lab=VCMG}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 120 0 1 {name=M3B l=1u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=30u L=1u ng=3. as M3A} 550 158 0 0 0.18 0.18 {}
N 720 90 720 40 {lab=XB}
N 720 40 420 40 {lab=XB}
C {lab_wire.sym} 420 40 0 0 {name=l36 sig_type=std_logic lab=XB}
N 720 150 720 240 {lab=VSS}
N 720 120 630 120 {lab=VSS}
C {lab_pin.sym} 630 120 0 0 {name=l37 sig_type=std_logic lab=VSS}
N 760 120 790 120 {lab=VBN}
C {lab_pin.sym} 790 120 0 1 {name=l38 sig_type=std_logic lab=VBN}
C {sg13g2_pr/rppd.sym} 960 -40 2 1 {name=RZB w=1e-6 l=2.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 960 60 0 1 {name=CCB w=50u l=50u m=1 model=cap_cmim spiceprefix=X}
T {rppd W=1u L=2.5u, about 716
ohm. nulling resistor near
1.3/gm6: moves the Miller RHP
zero into the LHP near p2;
poly keeps it within about 20
% over corners} 740 -95 0 0 0.18 0.18 {}
T {50ux50u um MIM. as CCA} 740 30 0 0 0.18 0.18 {}
N 960 -70 960 -105 {lab=V1B}
N 960 -10 960 30 {lab=ZB}
C {lab_wire.sym} 960 30 0 0 {name=l39 sig_type=std_logic lab=ZB}
N 960 90 1200 90 {lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -440 0 1 {name=M7B l=1u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W=180u L=1u ng=18. as M7A} 1030 -402 0 0 0.18 0.18 {}
N 1200 -470 1200 -520 {lab=VDDA}
N 1200 -440 1110 -440 {lab=VDDA}
C {lab_pin.sym} 1110 -440 0 0 {name=l40 sig_type=std_logic lab=VDDA}
N 1240 -440 1270 -440 {lab=IB}
C {lab_pin.sym} 1270 -440 0 1 {name=l41 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 120 0 1 {name=M6B l=1u w=112u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=112u L=1u ng=14. as M6A} 1030 158 0 0 0.18 0.18 {}
N 1200 150 1200 240 {lab=VSS}
N 1200 120 1110 120 {lab=VSS}
C {lab_pin.sym} 1110 120 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 1200 -410 1200 90 {lab=OUTN}
N 420 -105 1280 -105 {lab=V1B}
N 1280 -105 1280 120 {lab=V1B}
N 1280 120 1240 120 {lab=V1B}
C {lab_wire.sym} 420 -105 0 0 {name=l43 sig_type=std_logic lab=V1B}
N 1200 -250 1120 -250 {lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -440 0 0 {name=MCT l=1u w=17.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W=17.5u L=1u ng=2. CMFB error-
amp tail 1.75x ref: 0.875
units a side, x4 in M4 =
exactly the 3.5 units the
loads lack (no systematic CM
error)} 1770 -402 0 0 0.18 0.18 {}
N 1760 -470 1760 -520 {lab=VDDA}
N 1760 -440 1850 -440 {lab=VDDA}
C {lab_pin.sym} 1850 -440 0 1 {name=l44 sig_type=std_logic lab=VDDA}
N 1720 -440 1695 -440 {lab=IB}
C {lab_pin.sym} 1695 -440 0 0 {name=l45 sig_type=std_logic lab=IB}
N 1760 -410 1760 -370 {lab=VSC}
N 1500 -370 1980 -370 {lab=VSC}
C {lab_wire.sym} 1760 -370 0 0 {name=l46 sig_type=std_logic lab=VSC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -300 0 0 {name=MC1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W=40u L=0.5u ng=4. CMFB pair,
gate on the SC node VC (about
VCMO); twice 20u/0.5u: its gm sets
the output CM error under mismatch} 1510 -262 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 1 {name=MC2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W=40u L=0.5u ng=4. CMFB pair,
reference gate VCMO; as MC1} 1810 -262 0 0 0.18 0.18 {}
N 1500 -330 1500 -370 {lab=VSC}
N 1500 -300 1530 -300 {lab=VSC}
N 1530 -300 1530 -370 {lab=VSC}
N 1980 -330 1980 -370 {lab=VSC}
N 1980 -300 1950 -300 {lab=VSC}
N 1950 -300 1950 -370 {lab=VSC}
N 1460 -300 1435 -300 {lab=VC}
C {lab_pin.sym} 1435 -300 0 0 {name=l47 sig_type=std_logic lab=VC}
N 2020 -300 2045 -300 {lab=VCMO}
C {lab_pin.sym} 2045 -300 0 1 {name=l48 sig_type=std_logic lab=VCMO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -40 0 0 {name=M5D l=0.5u w=8.6154u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=8.6154u L=0.5u ng=1. cascode
of the CMFB reference, M5's
density} 1510 -2 0 0 0.18 0.18 {}
N 1500 -40 1590 -40 {lab=VSS}
C {lab_pin.sym} 1590 -40 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 1460 -40 1435 -40 {lab=VBC}
C {lab_pin.sym} 1435 -40 0 0 {name=l50 sig_type=std_logic lab=VBC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 120 0 0 {name=MND l=1u w=8.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=8.75u L=1u ng=1. CMFB
reference mirrored 1:4 to
M4A/B; gate at the cascode top
so its Vds equals M4's} 1510 158 0 0 0.18 0.18 {}
N 1500 150 1500 240 {lab=VSS}
N 1500 120 1590 120 {lab=VSS}
C {lab_pin.sym} 1590 120 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1500 -270 1500 -70 {lab=VCMG}
N 1500 -10 1500 90 {lab=XD}
C {lab_wire.sym} 1500 -10 0 0 {name=l52 sig_type=std_logic lab=XD}
N 1460 120 1440 120 {lab=VCMG}
N 1440 120 1440 -150 {lab=VCMG}
N 1440 -150 1500 -150 {lab=VCMG}
N 1500 -200 1530 -200 {lab=VCMG}
C {lab_pin.sym} 1530 -200 0 1 {name=l53 sig_type=std_logic lab=VCMG}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 120 0 1 {name=MND2 l=1u w=8.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=8.75u L=1u ng=1. dummy
diode: keeps the pair
symmetric} 1810 158 0 0 0.18 0.18 {}
N 1980 150 1980 240 {lab=VSS}
N 1980 120 1890 120 {lab=VSS}
C {lab_pin.sym} 1890 120 0 0 {name=l54 sig_type=std_logic lab=VSS}
N 1980 -270 1980 90 {lab=DC2}
N 2020 120 2040 120 {lab=DC2}
N 2040 120 2040 40 {lab=DC2}
N 2040 40 1980 40 {lab=DC2}
C {lab_wire.sym} 1980 40 0 0 {name=l55 sig_type=std_logic lab=DC2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -140 0 0 {name=S1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=0.5u L=0.13u ng=1. P1:
refresh plate to VCMO (W_N)} 2330 -90 0 0 0.15 0.15 {}
N 2280 -140 2255 -140 {lab=P1}
C {lab_pin.sym} 2255 -140 0 0 {name=l56 sig_type=std_logic lab=P1}
N 2320 -140 2410 -140 {lab=VSS}
C {lab_pin.sym} 2410 -140 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 2320 -110 2350 -110 {lab=VCMO}
C {lab_pin.sym} 2350 -110 0 1 {name=l58 sig_type=std_logic lab=VCMO}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -140 0 0 {name=S3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=0.5u L=0.13u ng=1. P2:
refresh cap onto the output
(W_N)} 2630 -90 0 0 0.15 0.15 {}
N 2580 -140 2555 -140 {lab=P2}
C {lab_pin.sym} 2555 -140 0 0 {name=l59 sig_type=std_logic lab=P2}
N 2620 -140 2710 -140 {lab=VSS}
C {lab_pin.sym} 2710 -140 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 2620 -110 2650 -110 {lab=OUTP}
C {lab_pin.sym} 2650 -110 0 1 {name=l61 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 20 0 0 {name=S2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=0.5u L=0.13u ng=1. P1:
refresh plate to VCMO (W_N)} 2330 70 0 0 0.15 0.15 {}
N 2280 20 2255 20 {lab=P1}
C {lab_pin.sym} 2255 20 0 0 {name=l62 sig_type=std_logic lab=P1}
N 2320 20 2410 20 {lab=VSS}
C {lab_pin.sym} 2410 20 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 2320 50 2350 50 {lab=VCMO}
C {lab_pin.sym} 2350 50 0 1 {name=l64 sig_type=std_logic lab=VCMO}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 20 0 0 {name=S4A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=0.5u L=0.13u ng=1. P2:
refresh cap onto VC (W_N)} 2630 70 0 0 0.15 0.15 {}
N 2580 20 2555 20 {lab=P2}
C {lab_pin.sym} 2555 20 0 0 {name=l65 sig_type=std_logic lab=P2}
N 2620 20 2710 20 {lab=VSS}
C {lab_pin.sym} 2710 20 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 2620 50 2650 50 {lab=VC}
C {lab_pin.sym} 2650 50 0 1 {name=l67 sig_type=std_logic lab=VC}
N 2320 -170 2620 -170 {lab=TA}
N 2320 -10 2620 -10 {lab=BA}
C {sg13g2_pr/cap_cmim.sym} 2470 -90 0 0 {name=CBA w=8.1u l=8.1u m=1 model=cap_cmim spiceprefix=X}
N 2470 -120 2470 -170 {lab=TA}
N 2470 -60 2470 -10 {lab=BA}
C {lab_wire.sym} 2470 -170 0 0 {name=l68 sig_type=std_logic lab=TA}
C {lab_wire.sym} 2470 -10 0 0 {name=l69 sig_type=std_logic lab=BA}
T {8.1ux8.1u um MIM. refresh cap: discharged to VCMO in P1,
across OUT-VC in P2} 2330 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2470 190 0 0 {name=CAA w=11.5u l=11.5u m=1 model=cap_cmim spiceprefix=X}
N 2470 160 2440 160 {lab=VC}
C {lab_pin.sym} 2440 160 0 0 {name=l70 sig_type=std_logic lab=VC}
N 2470 220 2440 220 {lab=OUTP}
C {lab_pin.sym} 2440 220 0 0 {name=l71 sig_type=std_logic lab=OUTP}
T {11.5ux11.5u um MIM. CM sense
cap, top plate on VC (keeps VC
parasitics low)} 2500 175 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -140 0 0 {name=S1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=0.5u L=0.13u ng=1. P1:
refresh plate to VCMO (W_N)} 2930 -90 0 0 0.15 0.15 {}
N 2880 -140 2855 -140 {lab=P1}
C {lab_pin.sym} 2855 -140 0 0 {name=l72 sig_type=std_logic lab=P1}
N 2920 -140 3010 -140 {lab=VSS}
C {lab_pin.sym} 3010 -140 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 2920 -110 2950 -110 {lab=VCMO}
C {lab_pin.sym} 2950 -110 0 1 {name=l74 sig_type=std_logic lab=VCMO}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -140 0 0 {name=S3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=0.5u L=0.13u ng=1. P2:
refresh cap onto the output
(W_N)} 3230 -90 0 0 0.15 0.15 {}
N 3180 -140 3155 -140 {lab=P2}
C {lab_pin.sym} 3155 -140 0 0 {name=l75 sig_type=std_logic lab=P2}
N 3220 -140 3310 -140 {lab=VSS}
C {lab_pin.sym} 3310 -140 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 3220 -110 3250 -110 {lab=OUTN}
C {lab_pin.sym} 3250 -110 0 1 {name=l77 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 20 0 0 {name=S2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=0.5u L=0.13u ng=1. P1:
refresh plate to VCMO (W_N)} 2930 70 0 0 0.15 0.15 {}
N 2880 20 2855 20 {lab=P1}
C {lab_pin.sym} 2855 20 0 0 {name=l78 sig_type=std_logic lab=P1}
N 2920 20 3010 20 {lab=VSS}
C {lab_pin.sym} 3010 20 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 2920 50 2950 50 {lab=VCMO}
C {lab_pin.sym} 2950 50 0 1 {name=l80 sig_type=std_logic lab=VCMO}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 20 0 0 {name=S4B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W=0.5u L=0.13u ng=1. P2:
refresh cap onto VC (W_N)} 3230 70 0 0 0.15 0.15 {}
N 3180 20 3155 20 {lab=P2}
C {lab_pin.sym} 3155 20 0 0 {name=l81 sig_type=std_logic lab=P2}
N 3220 20 3310 20 {lab=VSS}
C {lab_pin.sym} 3310 20 0 1 {name=l82 sig_type=std_logic lab=VSS}
N 3220 50 3250 50 {lab=VC}
C {lab_pin.sym} 3250 50 0 1 {name=l83 sig_type=std_logic lab=VC}
N 2920 -170 3220 -170 {lab=TB}
N 2920 -10 3220 -10 {lab=BB}
C {sg13g2_pr/cap_cmim.sym} 3070 -90 0 0 {name=CBB w=8.1u l=8.1u m=1 model=cap_cmim spiceprefix=X}
N 3070 -120 3070 -170 {lab=TB}
N 3070 -60 3070 -10 {lab=BB}
C {lab_wire.sym} 3070 -170 0 0 {name=l84 sig_type=std_logic lab=TB}
C {lab_wire.sym} 3070 -10 0 0 {name=l85 sig_type=std_logic lab=BB}
T {8.1ux8.1u um MIM. as CBA} 2930 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3070 190 0 0 {name=CAB w=11.5u l=11.5u m=1 model=cap_cmim spiceprefix=X}
N 3070 160 3040 160 {lab=VC}
C {lab_pin.sym} 3040 160 0 0 {name=l86 sig_type=std_logic lab=VC}
N 3070 220 3040 220 {lab=OUTN}
C {lab_pin.sym} 3040 220 0 0 {name=l87 sig_type=std_logic lab=OUTN}
T {11.5ux11.5u um MIM. as CAA} 3100 175 0 0 0.18 0.18 {}
