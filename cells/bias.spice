* Generated from cells/bias.sch by make netlists (xschem -n -s -q -x); do not edit.
.subckt bias IBIAS IB1 IB2 VDDA VSS
*.PININFO IBIAS:B IB1:B IB2:B VDDA:B VSS:B
XMNI YI IBIAS VSS VSS sg13_lv_nmos w=2.5u l=4u ng=4 m=1
XMCI IBIAS IBIAS YI VSS sg13_lv_nmos w=20u l=0.5u ng=2 m=1
XMO1 Y1 IBIAS VSS VSS sg13_lv_nmos w=2.5u l=4u ng=4 m=1
XMOC1 IB1 IBIAS Y1 VSS sg13_lv_nmos w=20u l=0.5u ng=2 m=1
XMO2 Y2 IBIAS VSS VSS sg13_lv_nmos w=0.625u l=4u ng=1 m=1
XMOC2 IB2 IBIAS Y2 VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=1
CW1 IB1 VSS 15f m=1
CW2 IB2 VSS 15f m=1
CW3 IBIAS VSS 7.5f m=1
.ends
