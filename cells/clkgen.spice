* Generated from cells/clkgen.sch by make netlists (xschem -n -s -q -x); do not edit.
.subckt clkgen CLK RST_N P1 P1B P1E P1EB P1S P1X P2 P2B P2D P2DB CHOP CHOPB MIRA MIRB LATCH RST VDDD VSS
*.PININFO CLK:I RST_N:I P1:O P1B:O P1E:O P1EB:O P1S:O P1X:O P2:O P2B:O P2D:O P2DB:O CHOP:O CHOPB:O MIRA:O MIRB:O LATCH:O RST:O
*+ VDDD:B VSS:B
XMN1 ckb1 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP1 ckb1 CLK VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN2 ck ckb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP2 ck ckb1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP3 p1c_s0 ckb1 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMP4 p1c_s1 P2 p1c_s0 VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMP5 p1c P2D p1c_s1 VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN3 p1c ckb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN4 p1c P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN5 p1c P2D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP6 p2c_s0 ck VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMP7 p2c P1 p2c_s0 VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN6 p2c ck VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN7 p2c P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN8 d1_m0 p1c VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMP8 d1_m0 p1c VDDD VDDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMN9 VSS d1_m0 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN10 d1_o0 d1_m0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP9 d1_o0 d1_m0 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN11 d1_m1 d1_o0 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMP10 d1_m1 d1_o0 VDDD VDDD sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XMN12 VSS d1_m1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN13 p1g d1_m1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP11 p1g d1_m1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN14 d2_m0 p2c VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMP12 d2_m0 p2c VDDD VDDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMN15 VSS d2_m0 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN16 d2_o0 d2_m0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP13 d2_o0 d2_m0 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN17 d2_m1 d2_o0 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMP14 d2_m1 d2_o0 VDDD VDDD sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XMN18 VSS d2_m1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN19 p2g d2_m1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP15 p2g d2_m1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN20 d3_m0 p1g VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1
XMP16 d3_m0 p1g VDDD VDDD sg13_lv_pmos w=0.5u l=1.5u ng=1 m=1
XMN21 VSS d3_m0 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN22 p1gd d3_m0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP17 p1gd d3_m0 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN23 d4_m0 p2g VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMP18 d4_m0 p2g VDDD VDDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMN24 VSS d4_m0 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN25 d4_o0 d4_m0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP19 d4_o0 d4_m0 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN26 d4_m1 d4_o0 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMP20 d4_m1 d4_o0 VDDD VDDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMN27 VSS d4_m1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN28 d4_o1 d4_m1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP21 d4_o1 d4_m1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN29 d4_m2 d4_o1 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMP22 d4_m2 d4_o1 VDDD VDDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMN30 VSS d4_m2 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN31 d4_o2 d4_m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP23 d4_o2 d4_m2 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN32 d4_m3 d4_o2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMP24 d4_m3 d4_o2 VDDD VDDD sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XMN33 VSS d4_m3 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN34 p2gd d4_m3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP25 p2gd d4_m3 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN35 ckc P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP26 ckc P2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN36 ckm P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP27 ckm P1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN37 rstb RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP28 rstb RST_N VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN38 frs_ckb ckc VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP29 frs_ckb ckc VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN39 frs_ckd frs_ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP30 frs_ckd frs_ckb VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN40 frs_m1 frs_ckb VDDD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP31 frs_m1 frs_ckd VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN41 frs_m2_s0 RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN42 frs_m2 frs_m1 frs_m2_s0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP32 frs_m2 frs_m1 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP33 frs_m2 RST_N VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN43 frs_m3 frs_m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP34 frs_m3 frs_m2 VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN44 frs_m1 frs_ckd frs_m3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP35 frs_m1 frs_ckb frs_m3 VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN45 frs_s1 frs_ckd frs_m2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP36 frs_s1 frs_ckb frs_m2 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP37 rsq_s0 frs_s1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP38 rsq rstb rsq_s0 VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN46 rsq frs_s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN47 rsq rstb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN48 frs_s3 rsq VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP39 frs_s3 rsq VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN49 frs_s1 frs_ckb frs_s3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP40 frs_s1 frs_ckd frs_s3 VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN50 rsqb rsq VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP41 rsqb rsq VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN51 fch_ckb ckc VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP42 fch_ckb ckc VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN52 fch_ckd fch_ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP43 fch_ckd fch_ckb VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN53 fch_m1 fch_ckb chqb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP44 fch_m1 fch_ckd chqb VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN54 fch_m2_s0 rsq VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN55 fch_m2 fch_m1 fch_m2_s0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP45 fch_m2 fch_m1 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP46 fch_m2 rsq VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN56 fch_m3 fch_m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP47 fch_m3 fch_m2 VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN57 fch_m1 fch_ckd fch_m3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP48 fch_m1 fch_ckb fch_m3 VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN58 fch_s1 fch_ckd fch_m2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP49 fch_s1 fch_ckb fch_m2 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP50 chq_s0 fch_s1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP51 chq rsqb chq_s0 VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN59 chq fch_s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN60 chq rsqb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN61 fch_s3 chq VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP52 fch_s3 chq VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN62 fch_s1 fch_ckb fch_s3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP53 fch_s1 fch_ckd fch_s3 VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN63 chqb chq VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP54 chqb chq VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN64 fmr_ckb ckm VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP55 fmr_ckb ckm VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN65 fmr_ckd fmr_ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP56 fmr_ckd fmr_ckb VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN66 fmr_m1 fmr_ckb chq VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP57 fmr_m1 fmr_ckd chq VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN67 fmr_m2_s0 rsq VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN68 fmr_m2 fmr_m1 fmr_m2_s0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP58 fmr_m2 fmr_m1 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP59 fmr_m2 rsq VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN69 fmr_m3 fmr_m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP60 fmr_m3 fmr_m2 VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN70 fmr_m1 fmr_ckd fmr_m3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP61 fmr_m1 fmr_ckb fmr_m3 VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN71 fmr_s1 fmr_ckd fmr_m2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP62 fmr_s1 fmr_ckb fmr_m2 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP63 mrq_s0 fmr_s1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP64 mrq rsqb mrq_s0 VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN72 mrq fmr_s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN73 mrq rsqb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN74 fmr_s3 mrq VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP65 fmr_s3 mrq VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN75 fmr_s1 fmr_ckb fmr_s3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP66 fmr_s1 fmr_ckd fmr_s3 VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN76 mrqb mrq VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP67 mrqb mrq VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN77 y1 p1g y1_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN78 y1 p1gd y1_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN79 y1_n VDDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP68 y1_p p1g VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP69 y1 p1gd y1_p VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP70 y1 VDDD VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN80 y1e p1g y1e_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN81 y1e VSS y1e_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN82 y1e_n VDDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP71 y1e_p p1g VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP72 y1e VSS y1e_p VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP73 y1e VDDD VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN83 y1s p1g y1s_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN84 y1s p1gd y1s_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN85 y1s_n chqb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP74 y1s_p p1g VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP75 y1s p1gd y1s_p VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP76 y1s chqb VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN86 y1x p1g y1x_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN87 y1x p1gd y1x_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN88 y1x_n chq VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP77 y1x_p p1g VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP78 y1x p1gd y1x_p VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP79 y1x chq VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN89 y2d p2gd y2d_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN90 y2d VSS y2d_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN91 y2d_n p2g VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP80 y2d_p p2gd VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP81 y2d VSS y2d_p VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP82 y2d p2g VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN92 y2 p2g y2_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN93 y2 VSS y2_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN94 y2_n VDDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP83 y2_p p2g VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP84 y2 VSS y2_p VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP85 y2 VDDD VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN95 P1_a y1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP86 P1_a y1 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN96 P1_b P1_a VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMP87 P1_b P1_a VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=1 m=1
XMN97 P1 P1_b VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XMP88 P1 P1_b VDDD VDDD sg13_lv_pmos w=32u l=0.13u ng=1 m=1
XMN98 P1B_t VDDD y1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP89 P1B_t VSS y1 VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN99 P1B_b P1B_t VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMP90 P1B_b P1B_t VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=1 m=1
XMN100 P1B P1B_b VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XMP91 P1B P1B_b VDDD VDDD sg13_lv_pmos w=32u l=0.13u ng=1 m=1
XMN101 P1E_a y1e VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP92 P1E_a y1e VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN102 P1E_b P1E_a VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMP93 P1E_b P1E_a VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=1 m=1
XMN103 P1E P1E_b VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XMP94 P1E P1E_b VDDD VDDD sg13_lv_pmos w=32u l=0.13u ng=1 m=1
XMN104 P1EB_t VDDD y1e VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP95 P1EB_t VSS y1e VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN105 P1EB_b P1EB_t VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMP96 P1EB_b P1EB_t VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=1 m=1
XMN106 P1EB P1EB_b VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XMP97 P1EB P1EB_b VDDD VDDD sg13_lv_pmos w=32u l=0.13u ng=1 m=1
XMN107 P1S_a y1s VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP98 P1S_a y1s VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN108 P1S_b P1S_a VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMP99 P1S_b P1S_a VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=1 m=1
XMN109 P1S P1S_b VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XMP100 P1S P1S_b VDDD VDDD sg13_lv_pmos w=32u l=0.13u ng=1 m=1
XMN110 P1X_a y1x VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP101 P1X_a y1x VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN111 P1X_b P1X_a VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMP102 P1X_b P1X_a VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=1 m=1
XMN112 P1X P1X_b VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XMP103 P1X P1X_b VDDD VDDD sg13_lv_pmos w=32u l=0.13u ng=1 m=1
XMN113 P2_a y2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP104 P2_a y2 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN114 P2_b P2_a VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMP105 P2_b P2_a VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=1 m=1
XMN115 P2 P2_b VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XMP106 P2 P2_b VDDD VDDD sg13_lv_pmos w=32u l=0.13u ng=1 m=1
XMN116 P2B_t VDDD y2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP107 P2B_t VSS y2 VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN117 P2B_b P2B_t VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMP108 P2B_b P2B_t VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=1 m=1
XMN118 P2B P2B_b VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XMP109 P2B P2B_b VDDD VDDD sg13_lv_pmos w=32u l=0.13u ng=1 m=1
XMN119 P2D_a y2d VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP110 P2D_a y2d VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN120 P2D_b P2D_a VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP111 P2D_b P2D_a VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN121 P2D P2D_b VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMP112 P2D P2D_b VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=1 m=1
XMN122 P2DB_t VDDD y2d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP113 P2DB_t VSS y2d VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN123 P2DB_b P2DB_t VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP114 P2DB_b P2DB_t VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN124 P2DB P2DB_b VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMP115 P2DB P2DB_b VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=1 m=1
XMP116 lat_s0 P1 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMP117 lat_s1 ck lat_s0 VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMP118 lat rsqb lat_s1 VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN125 lat P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN126 lat ck VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN127 lat rsqb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN128 latb lat VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP119 latb lat VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN129 LATCH latb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP120 LATCH latb VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN130 CHOP chqb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP121 CHOP chqb VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN131 chq_t VDDD chq VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP122 chq_t VSS chq VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN132 CHOPB chq_t VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP123 CHOPB chq_t VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP124 ma_s0 mrq VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMP125 ma MIRB ma_s0 VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN133 ma mrq VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN134 ma MIRB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP126 mb_s0 mrqb VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMP127 mb MIRA mb_s0 VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN135 mb mrqb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN136 mb MIRA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN137 ma_a ma VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP128 ma_a ma VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN138 MIRA ma_a VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMP129 MIRA ma_a VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=1 m=1
XMN139 mb_a mb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP130 mb_a mb VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN140 MIRB mb_a VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMP131 MIRB mb_a VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=1 m=1
XMN141 rst_a rsqb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP132 rst_a rsqb VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN142 RST rst_a VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP133 RST rst_a VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
.ends
