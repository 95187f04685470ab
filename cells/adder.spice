* Generated from cells/adder.sch by make netlists (xschem -n -s -q -x); do not edit.
.subckt adder UP UN Y1P Y1N Y2P Y2N SUMP SUMN VCMI P1 P2 VSS
*.PININFO UP:I UN:I Y1P:I Y1N:I Y2P:I Y2N:I SUMP:O SUMN:O VCMI:B P1:I P2:I VSS:B
XCUP SUMP UP cap_cmim w=5.72u l=5.72u m=1
XC1P SUMP A1P cap_cmim w=11.494u l=11.494u m=1
XC2P SUMP A2P cap_cmim w=16.277u l=16.277u m=1
XMY1P A1P P1 Y1P VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMY2P A2P P1 Y2P VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMRP SUMP P2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCUN SUMN UN cap_cmim w=5.72u l=5.72u m=1
XC1N SUMN A1N cap_cmim w=11.494u l=11.494u m=1
XC2N SUMN A2N cap_cmim w=16.277u l=16.277u m=1
XMY1N A1N P1 Y1N VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMY2N A2N P1 Y2N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMRN SUMN P2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMS1 A1P P2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMS2 A2P P2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CW1 UP VSS 12f m=1
CW2 UN VSS 12f m=1
CW3 A1P VSS 3.3f m=1
CW4 A1N VSS 3.3f m=1
CW5 A2P VSS 4.9f m=1
CW6 A2N VSS 4.9f m=1
CW7 Y2P VSS 7.5f m=1
CW8 Y2N VSS 7.5f m=1
CW9 SUMP VSS 2.3f m=1
CW10 SUMN VSS 2.3f m=1
XMS1N A1N P2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMS2N A2N P2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
