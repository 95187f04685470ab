* Generated from cells/caps2.sch by make netlists (xschem -n -s -q -x); do not edit.
.subckt caps2 TOPP TOPN SBP SBN CAT CAB CBT CBB VSS
*.PININFO TOPP:B TOPN:B SBP:B SBN:B CAT:B CAB:B CBT:B CBB:B VSS:B
XCSP TOPP SBP cap_cmim w=18.204u l=18.204u m=1
XCSN TOPN SBN cap_cmim w=18.204u l=18.204u m=1
XCIA0 CAT CAB cap_cmim w=18.204u l=18.204u m=1
XCIA1 CAT CAB cap_cmim w=18.204u l=18.204u m=1
XCIA2 CAT CAB cap_cmim w=18.204u l=18.204u m=1
XCIA3 CAT CAB cap_cmim w=18.204u l=18.204u m=1
XCIB0 CBT CBB cap_cmim w=18.204u l=18.204u m=1
XCIB1 CBT CBB cap_cmim w=18.204u l=18.204u m=1
XCIB2 CBT CBB cap_cmim w=18.204u l=18.204u m=1
XCIB3 CBT CBB cap_cmim w=18.204u l=18.204u m=1
CW1 SBP VSS 12f m=1
CW2 SBN VSS 12f m=1
CW3 CAB VSS 27f m=1
CW4 CBB VSS 27f m=1
CW5 TOPP VSS 7.5f m=1
CW6 TOPN VSS 7.5f m=1
CW7 CAT VSS 7.5f m=1
CW8 CBT VSS 7.5f m=1
.ends
