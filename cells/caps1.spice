* Generated from cells/caps1.sch by make netlists (xschem -n -s -q -x); do not edit.
.subckt caps1 TOPP TOPN SBP SBN RAP RBP RAN RBN TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 CAT CAB CBT CBB VSS
*.PININFO TOPP:B TOPN:B SBP:B SBN:B RAP:B RBP:B RAN:B RBN:B TP0:B TP1:B TP2:B TP3:B TP4:B TN0:B TN1:B TN2:B TN3:B TN4:B CAT:B
*+ CAB:B CBT:B CBB:B VSS:B
XCSP0 TOPP SBP cap_cmim w=25.767u l=25.767u m=1
XCSP1 TOPP SBP cap_cmim w=25.767u l=25.767u m=1
XCSP2 TOPP SBP cap_cmim w=25.767u l=25.767u m=1
XCSP3 TOPP SBP cap_cmim w=25.767u l=25.767u m=1
XCSP4 TOPP SBP cap_cmim w=25.767u l=25.767u m=1
XCSP5 TOPP SBP cap_cmim w=25.767u l=25.767u m=1
XCSP6 TOPP SBP cap_cmim w=25.767u l=25.767u m=1
XCSP7 TOPP SBP cap_cmim w=25.767u l=25.767u m=1
XCRAP TOPP RAP cap_cmim w=25.27u l=25.27u m=1
XCRBP TOPP RBP cap_cmim w=25.27u l=25.27u m=1
XCTP0_0 TOPP TP0 cap_cmim w=1.581u l=1.581u m=1
XCTP1_0 TOPP TP1 cap_cmim w=1.581u l=1.581u m=1
XCTP1_1 TOPP TP1 cap_cmim w=1.581u l=1.581u m=1
XCTP2_0 TOPP TP2 cap_cmim w=1.581u l=1.581u m=1
XCTP2_1 TOPP TP2 cap_cmim w=1.581u l=1.581u m=1
XCTP2_2 TOPP TP2 cap_cmim w=1.581u l=1.581u m=1
XCTP2_3 TOPP TP2 cap_cmim w=1.581u l=1.581u m=1
XCTP3_0 TOPP TP3 cap_cmim w=1.581u l=1.581u m=1
XCTP3_1 TOPP TP3 cap_cmim w=1.581u l=1.581u m=1
XCTP3_2 TOPP TP3 cap_cmim w=1.581u l=1.581u m=1
XCTP3_3 TOPP TP3 cap_cmim w=1.581u l=1.581u m=1
XCTP3_4 TOPP TP3 cap_cmim w=1.581u l=1.581u m=1
XCTP3_5 TOPP TP3 cap_cmim w=1.581u l=1.581u m=1
XCTP3_6 TOPP TP3 cap_cmim w=1.581u l=1.581u m=1
XCTP3_7 TOPP TP3 cap_cmim w=1.581u l=1.581u m=1
XCTP4_0 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_1 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_2 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_3 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_4 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_5 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_6 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_7 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_8 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_9 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_10 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_11 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_12 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_13 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_14 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCTP4_15 TOPP TP4 cap_cmim w=1.581u l=1.581u m=1
XCSN0 TOPN SBN cap_cmim w=25.767u l=25.767u m=1
XCSN1 TOPN SBN cap_cmim w=25.767u l=25.767u m=1
XCSN2 TOPN SBN cap_cmim w=25.767u l=25.767u m=1
XCSN3 TOPN SBN cap_cmim w=25.767u l=25.767u m=1
XCSN4 TOPN SBN cap_cmim w=25.767u l=25.767u m=1
XCSN5 TOPN SBN cap_cmim w=25.767u l=25.767u m=1
XCSN6 TOPN SBN cap_cmim w=25.767u l=25.767u m=1
XCSN7 TOPN SBN cap_cmim w=25.767u l=25.767u m=1
XCRAN TOPN RAN cap_cmim w=25.27u l=25.27u m=1
XCRBN TOPN RBN cap_cmim w=25.27u l=25.27u m=1
XCTN0_0 TOPN TN0 cap_cmim w=1.581u l=1.581u m=1
XCTN1_0 TOPN TN1 cap_cmim w=1.581u l=1.581u m=1
XCTN1_1 TOPN TN1 cap_cmim w=1.581u l=1.581u m=1
XCTN2_0 TOPN TN2 cap_cmim w=1.581u l=1.581u m=1
XCTN2_1 TOPN TN2 cap_cmim w=1.581u l=1.581u m=1
XCTN2_2 TOPN TN2 cap_cmim w=1.581u l=1.581u m=1
XCTN2_3 TOPN TN2 cap_cmim w=1.581u l=1.581u m=1
XCTN3_0 TOPN TN3 cap_cmim w=1.581u l=1.581u m=1
XCTN3_1 TOPN TN3 cap_cmim w=1.581u l=1.581u m=1
XCTN3_2 TOPN TN3 cap_cmim w=1.581u l=1.581u m=1
XCTN3_3 TOPN TN3 cap_cmim w=1.581u l=1.581u m=1
XCTN3_4 TOPN TN3 cap_cmim w=1.581u l=1.581u m=1
XCTN3_5 TOPN TN3 cap_cmim w=1.581u l=1.581u m=1
XCTN3_6 TOPN TN3 cap_cmim w=1.581u l=1.581u m=1
XCTN3_7 TOPN TN3 cap_cmim w=1.581u l=1.581u m=1
XCTN4_0 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_1 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_2 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_3 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_4 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_5 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_6 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_7 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_8 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_9 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_10 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_11 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_12 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_13 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_14 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCTN4_15 TOPN TN4 cap_cmim w=1.581u l=1.581u m=1
XCIA0 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA1 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA2 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA3 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA4 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA5 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA6 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA7 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA8 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA9 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA10 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA11 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA12 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA13 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA14 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIA15 CAT CAB cap_cmim w=25.767u l=25.767u m=1
XCIB0 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB1 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB2 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB3 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB4 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB5 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB6 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB7 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB8 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB9 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB10 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB11 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB12 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB13 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB14 CBT CBB cap_cmim w=25.767u l=25.767u m=1
XCIB15 CBT CBB cap_cmim w=25.767u l=25.767u m=1
.ends
