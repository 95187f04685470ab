* Generated from cells/front1.sch by make netlists (xschem -n -s -q -x); do not edit.
.subckt front1 INP INN VCMI VREFP VREFN TOPP TOPN VGP VGN SBP SBN RAP RBP RAN RBN TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 P1 P1E
+ P1S P1X P2 P2D D DB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDD VSS
*.PININFO INP:I INN:I VCMI:B VREFP:B VREFN:B TOPP:B TOPN:B VGP:B VGN:B SBP:B SBN:B RAP:B RBP:B RAN:B RBN:B TP0:B TP1:B TP2:B TP3:B
*+ TP4:B TN0:B TN1:B TN2:B TN3:B TN4:B P1:I P1E:I P1S:I P1X:I P2:I P2D:I D:I DB:I TRIM4:I TRIM3:I TRIM2:I TRIM1:I TRIM0:I VDDD:B VSS:B
XMSPP SBP P1S INP VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMSNN SBN P1S INN VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMSPX SBN P1X INP VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMSNX SBP P1X INN VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMTP1 TOPP P1E VCMI VSS sg13_lv_nmos w=16u l=0.13u ng=2 m=1
XMTN1 TOPN P1E VCMI VSS sg13_lv_nmos w=16u l=0.13u ng=2 m=1
XMTP2 TOPP P2 VGP VSS sg13_lv_nmos w=32u l=0.13u ng=4 m=1
XMTN2 TOPN P2 VGN VSS sg13_lv_nmos w=32u l=0.13u ng=4 m=1
XMSH2 SBP P2 SBN VSS sg13_lv_nmos w=32u l=0.13u ng=4 m=1
XMNAX XB P2D n_X VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMNBX n_X D VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMPAX XB P2D VDDD VDDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMPBX XB D VDDD VDDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMNAY YB P2D n_Y VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMNBY n_Y DB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMPAY YB P2D VDDD VDDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMPBY YB DB VDDD VDDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMNX X XB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPX X XB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNY Y YB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPY Y YB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNAOX NOX P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNBOX NOX X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPAOX p_OX P1 VDDD VDDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMPBOX NOX X p_OX VDDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMNAOY NOY P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNBOY NOY Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPAOY p_OY P1 VDDD VDDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMPBOY NOY Y p_OY VDDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMNOX OX NOX VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPOX OX NOX VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNOY OY NOY VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPOY OY NOY VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMAPP RAP NOX VREFP VDDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMAPN RAP Y VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMBPN RBP OY VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMBPP RBP XB VREFP VDDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMANP RAN NOY VREFP VDDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMANN RAN X VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMBNN RBN OX VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMBNP RBN YB VREFP VDDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMNT0 TRIMB0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPT0 TRIMB0 TRIM0 VDDD VDDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMTGP0n RBP TRIM0 TP0 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMTGP0p RBP TRIMB0 TP0 VDDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMTGN0n RBN TRIM0 TN0 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMTGN0p RBN TRIMB0 TN0 VDDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMNT1 TRIMB1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPT1 TRIMB1 TRIM1 VDDD VDDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMTGP1n RBP TRIM1 TP1 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMTGP1p RBP TRIMB1 TP1 VDDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMTGN1n RBN TRIM1 TN1 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMTGN1p RBN TRIMB1 TN1 VDDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMNT2 TRIMB2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPT2 TRIMB2 TRIM2 VDDD VDDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMTGP2n RBP TRIM2 TP2 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMTGP2p RBP TRIMB2 TP2 VDDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMTGN2n RBN TRIM2 TN2 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMTGN2p RBN TRIMB2 TN2 VDDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMNT3 TRIMB3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPT3 TRIMB3 TRIM3 VDDD VDDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMTGP3n RBP TRIM3 TP3 VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMTGP3p RBP TRIMB3 TP3 VDDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1
XMTGN3n RBN TRIM3 TN3 VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMTGN3p RBN TRIMB3 TN3 VDDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1
XMNT4 TRIMB4 TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPT4 TRIMB4 TRIM4 VDDD VDDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMTGP4n RBP TRIM4 TP4 VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMTGP4p RBP TRIMB4 TP4 VDDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1
XMTGN4n RBN TRIM4 TN4 VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMTGN4p RBN TRIMB4 TN4 VDDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1
CW1 TOPP VSS 7.5f m=1
CW2 TOPN VSS 7.5f m=1
CW3 SBP VSS 7.5f m=1
CW4 SBN VSS 7.5f m=1
CW5 VGP VSS 4f m=1
CW6 VGN VSS 4f m=1
CW7 RAP VSS 4f m=1
CW8 RBP VSS 4f m=1
CW9 RAN VSS 4f m=1
CW10 RBN VSS 4f m=1
CW11 INP VSS 7.5f m=1
CW12 INN VSS 7.5f m=1
.ends
