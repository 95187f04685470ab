* Generated from cells/comp.sch by make netlists (xschem -n -s -q -x); do not edit.
.subckt comp SUMP SUMN LATCH CHOP RST_N OUT D DB VDDA VDDD VSS
*.PININFO SUMP:I SUMN:I LATCH:I CHOP:I RST_N:I OUT:O D:O DB:O VDDA:B VDDD:B VSS:B
XMCHP chopb CHOP VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMCHN chopb CHOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
CWCHOP CHOP VSS 2.7f m=1
CWCHB chopb VSS 2.7f m=1
XMSW1 SUMP chopb inp VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMSW3 SUMP CHOP inn VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMSW4 SUMN CHOP inp VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMSW2 SUMN chopb inn VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
CWINP inp VSS 1.1f m=1
CWINN inn VSS 1.1f m=1
XMKP1 clkb LATCH VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMKP2 clkb RST_N VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMKN1 clkb LATCH net1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMKN2 net1 RST_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CWCKB clkb VSS 1.8f m=1
XMKIP clk clkb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMKIN clk clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMKTP clkt clk VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMKTN clkt clk VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CWCKT clkt VSS 0.7f m=1
XMTAIL tail clkt VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMRT tail clkb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
CWTAIL tail VSS 0.8f m=1
XMIN1 xn inp tail VDDA sg13_lv_pmos w=24u l=1u ng=1 m=1
XMIN2 xp inn tail VDDA sg13_lv_pmos w=24u l=1u ng=1 m=1
XMLP1 outn outp xn VDDA sg13_lv_pmos w=16u l=0.13u ng=1 m=1
XMLP2 outp outn xp VDDA sg13_lv_pmos w=16u l=0.13u ng=1 m=1
XMLN1 outn outp VSS VSS sg13_lv_nmos w=8u l=0.8u ng=1 m=1
XMLN2 outp outn VSS VSS sg13_lv_nmos w=8u l=0.8u ng=1 m=1
XMRX1 xn clkb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMRO1 outn clkb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMRX2 xp clkb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMRO2 outp clkb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
CWXN xn VSS 0.45f m=1
CWON outn VSS 1.35f m=1
CWXP xp VSS 0.45f m=1
CWOP outp VSS 1.35f m=1
XMT1N outp chopb set VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMT1P set CHOP outp VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMT2N outn CHOP set VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMT2P set chopb outn VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMT3N outn chopb reset VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMT3P reset CHOP outn VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMT4N outp CHOP reset VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMT4P reset chopb outp VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
CWSET set VSS 0.9f m=1
CWRST reset VSS 0.9f m=1
XMDP1 net2 reset VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMDP2 D DB net2 VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMDN1 D reset VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDN2 D DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
CWD D VSS 1.1f m=1
XMBP1 net3 set VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMBP2 DB D net3 VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMBP3 DB RST_N VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMBN1 DB set net4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMBN2 DB D net4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMBN3 net4 RST_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CWDB DB VSS 1.1f m=1
XMOP OUT DB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMON OUT DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
CWOUT OUT VSS 0.7f m=1
.ends
