* Generated from cells/front2.sch by make netlists (xschem -n -s -q -x); do not edit.
.subckt front2 Y1P Y1N VCMI TOPP TOPN VGP VGN SBP SBN P1 P1E P2 VSS
*.PININFO Y1P:I Y1N:I VCMI:B TOPP:B TOPN:B VGP:B VGN:B SBP:B SBN:B P1:I P1E:I P2:I VSS:B
XMSP SBP P1 Y1P VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMSN SBN P1 Y1N VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMTP1 TOPP P1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMTN1 TOPN P1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMTP2 TOPP P2 VGP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMTN2 TOPN P2 VGN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMSH2 SBP P2 SBN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
CW1 Y1P VSS 11f m=1
CW2 Y1N VSS 11f m=1
CW3 VGP VSS 4f m=1
CW4 VGN VSS 4f m=1
.ends
