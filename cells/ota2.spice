* Generated from cells/ota2.sch by make netlists (xschem -n -s -q -x); do not edit.
.subckt ota2 INP INN OUTP OUTN VCMO P1 P2 IB VDDA VSS
*.PININFO INP:I INN:I OUTP:O OUTN:O VCMO:I P1:I P2:I IB:B VDDA:B VSS:B
XM0 IB IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1 m=1
XMT VS IB VDDA VDDA sg13_lv_pmos w=32.5u l=1u ng=13 m=1
XM7A OUTP IB VDDA VDDA sg13_lv_pmos w=45u l=1u ng=18 m=1
XM7B OUTN IB VDDA VDDA sg13_lv_pmos w=45u l=1u ng=18 m=1
XMCT VSC IB VDDA VDDA sg13_lv_pmos w=13.125u l=1u ng=6 m=1
XMB1 VBN IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1 m=1
XMB2 VBC IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1 m=1
XM1A D1A INP VS VS sg13_lv_pmos w=128u l=1u ng=16 m=1
XM1B D1B INN VS VS sg13_lv_pmos w=128u l=1u ng=16 m=1
XM2A V1A VSS D1A D1A sg13_lv_pmos w=64u l=1u ng=8 m=1
XM2B V1B VSS D1B D1B sg13_lv_pmos w=64u l=1u ng=8 m=1
XM5A V1A VBC XA VSS sg13_lv_nmos w=32u l=0.5u ng=6 m=1
XM5B V1B VBC XB VSS sg13_lv_nmos w=32u l=0.5u ng=6 m=1
XM3A XA VBN VSS VSS sg13_lv_nmos w=22.5u l=6u ng=3 m=1
XM3B XB VBN VSS VSS sg13_lv_nmos w=22.5u l=6u ng=3 m=1
XM4A XA VCMG VSS VSS sg13_lv_nmos w=17.5u l=4u ng=4 m=1
XM4B XB VCMG VSS VSS sg13_lv_nmos w=17.5u l=4u ng=4 m=1
XMNB XR VBN VSS VSS sg13_lv_nmos w=7.5u l=6u ng=1 m=1
XM5R VBN VBC XR VSS sg13_lv_nmos w=4.923u l=0.5u ng=1 m=1
XMNC VBC VBC VSS VSS sg13_lv_nmos w=0.75u l=2u ng=1 m=1
XM6A OUTP V1A VSS VSS sg13_lv_nmos w=28u l=1u ng=4 m=1
XM6B OUTN V1B VSS VSS sg13_lv_nmos w=28u l=1u ng=4 m=1
XRZA ZA V1A VSS rppd w=1e-6 l=10e-6 m=1 b=0
XRZB ZB V1B VSS rppd w=1e-6 l=10e-6 m=1 b=0
XCCA ZA OUTP cap_cmim w=38u l=38u m=1
XCCB ZB OUTN cap_cmim w=38u l=38u m=1
XMC1 VCMG VC VSC VSC sg13_lv_pmos w=10u l=1u ng=2 m=1
XMC2 DC2 VCMO VSC VSC sg13_lv_pmos w=10u l=1u ng=2 m=1
XMND XD VCMG VSS VSS sg13_lv_nmos w=13.125u l=4u ng=3 m=1
XM5D VCMG VBC XD VSS sg13_lv_nmos w=12.923u l=0.5u ng=3 m=1
XMND2 DC2 DC2 VSS VSS sg13_lv_nmos w=13.125u l=4u ng=3 m=1
XCAA VC OUTP cap_cmim w=8.1u l=8.1u m=1
XCAB VC OUTN cap_cmim w=8.1u l=8.1u m=1
XCBA TA BA cap_cmim w=4.05u l=4.05u m=1
XCBB TB BB cap_cmim w=4.05u l=4.05u m=1
XS1A TA P1 VCMO VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS2A BA P1 VCMO VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS3A TA P2 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS4A BA P2 VC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS1B TB P1 VCMO VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS2B BB P1 VCMO VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS3B TB P2 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS4B BB P2 VC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
CW1 OUTP VSS 20f m=1
CW2 OUTN VSS 20f m=1
CW3 BA VSS 0.8f m=1
CW4 BB VSS 0.8f m=1
CW5 V1A VSS 2.3f m=1
CW6 V1B VSS 2.3f m=1
CW7 VS VSS 2.3f m=1
CW8 VC VSS 1.5f m=1
.ends
