* Generated from cells/comp.sch by make netlists (xschem -n -s -q -x); do not edit.
.subckt comp SUMP SUMN LATCH CHOP RST_N OUT D DB VDDA VDDD VSS
*.PININFO SUMP:I SUMN:I LATCH:I CHOP:I RST_N:I OUT:O D:O DB:O VDDA:B VDDD:B VSS:B
XMN1 chb CHOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP1 chb CHOP VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN2 chi chb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP2 chi chb VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN3 rst RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP3 rst RST_N VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN4 rstn rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP4 rstn rst VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN5 SUMP chb inp VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN6 SUMN chb inn VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN7 SUMP chi inn VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN8 SUMN chi inp VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN9 ckb_s0 rstn VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMN10 ckb LATCH ckb_s0 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP5 ckb LATCH VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMP6 ckb rstn VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN11 ckt1 ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP7 ckt1 ckb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN12 ckt ckt1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP8 ckt ckt1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP9 tail ckt VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP10 xn inp tail VDDA sg13_lv_pmos w=6u l=0.4u ng=1 m=1
XMP11 xp inn tail VDDA sg13_lv_pmos w=6u l=0.4u ng=1 m=1
XMP12 on op xn VDDA sg13_lv_pmos w=2u l=0.4u ng=1 m=1
XMP13 op on xp VDDA sg13_lv_pmos w=2u l=0.4u ng=1 m=1
XMN13 on op VSS VSS sg13_lv_nmos w=2u l=0.4u ng=1 m=1
XMN14 op on VSS VSS sg13_lv_nmos w=2u l=0.4u ng=1 m=1
XMN15 on ckb VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1 m=1
XMN16 op ckb VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1 m=1
XMN17 xn ckb VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1 m=1
XMN18 xp ckb VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1 m=1
XMN19 opb op VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP14 opb op VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN20 onb on VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP15 onb on VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN21 q_s0 VDDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN22 q_s1 qb q_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN23 q opb q_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP16 q opb VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP17 q qb VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP18 q VDDD VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN24 qb_s0 rstn VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN25 qb_s1 q qb_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN26 qb onb qb_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP19 qb onb VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP20 qb q VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP21 qb rstn VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN27 v q v_na VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN28 v_na chi VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN29 v qb v_nb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN30 v_nb chb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP22 v_p q VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP23 v_p chi VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP24 v qb v_p VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP25 v chb v_p VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN31 vb q vb_na VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN32 vb_na chb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN33 vb qb vb_nb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN34 vb_nb chi VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP26 vb_p q VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP27 vb_p chb VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP28 vb qb vb_p VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP29 vb chi vb_p VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP30 a_s0 vb VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP31 a DB a_s0 VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN35 a vb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN36 a DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP32 b_s0 v VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP33 b D b_s0 VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN37 b v VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN38 b D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN39 ai a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP34 ai a VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN40 D ai VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP35 D ai VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN41 OUT ai VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP36 OUT ai VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN42 bi b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP37 bi b VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN43 DB bi VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP38 DB bi VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
