* Generated from cells/mirror1.sch by make netlists (xschem -n -s -q -x); do not edit.
.subckt mirror1 VGP VGN OUTP OUTN CAT CAB CBT CBB MIRA MIRB MIRAE MIRBE RST VSS
*.PININFO VGP:B VGN:B OUTP:B OUTN:B CAT:B CAB:B CBT:B CBB:B MIRA:I MIRB:I MIRAE:I MIRBE:I RST:I VSS:B
XMAT0 CAT MIRAE VGP VSS sg13_lv_nmos w=32u l=0.13u ng=4 m=1
XMBT0 CBT MIRAE VGN VSS sg13_lv_nmos w=32u l=0.13u ng=4 m=1
XMAB0 CAB MIRA OUTN VSS sg13_lv_nmos w=80u l=0.13u ng=10 m=1
XMBB0 CBB MIRA OUTP VSS sg13_lv_nmos w=80u l=0.13u ng=10 m=1
XMAT1 CAT MIRBE VGN VSS sg13_lv_nmos w=32u l=0.13u ng=4 m=1
XMBT1 CBT MIRBE VGP VSS sg13_lv_nmos w=32u l=0.13u ng=4 m=1
XMAB1 CAB MIRB OUTP VSS sg13_lv_nmos w=80u l=0.13u ng=10 m=1
XMBB1 CBB MIRB OUTN VSS sg13_lv_nmos w=80u l=0.13u ng=10 m=1
XMRA CAT RST CAB VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMRB CBT RST CBB VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
