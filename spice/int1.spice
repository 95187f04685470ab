* int1: first mirrored integrator of dsm (hand-written upper level).
* y1[n] = -y1[n-1] - a1 (u[n-1] - v[n-1]), a1 = Cs1/Ci1 = 0.5 (architecture, section 2).
* P1: Cs1 samples the chopped input u (bottom plate, P1S/P1X), top plates at VCMI (P1E);
*     the DAC halves precharge (A to VREFP, B to VREFN).
* P2: Cs1 bottoms shorted, top plates to the virtual grounds VGP/VGN; the mirror swaps Ci_a and
*     Ci_b at P2 start (MIRAE/MIRBE open the virtual-ground side first, then MIRA/MIRB); at
*     P2D the DAC halves and selected trim caps move by v.
* SBP/SBN (Cs1 bottom plates) carry u in P1 and feed the adder's u branch.
.subckt int1 INP INN Y1P Y1N SBP SBN VCMI VCMO VREFP VREFN IB P1 P1E P1S P1X P2 P2D MIRA MIRB
+ MIRAE MIRBE RST D DB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VDDD VSS
Xfront INP INN VCMI VREFP VREFN TOPP TOPN VGP VGN SBP SBN RAP RBP RAN RBN TP0 TP1 TP2 TP3 TP4
+ TN0 TN1 TN2 TN3 TN4 P1 P1E P1S P1X P2 P2D D DB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDD VSS front1
Xcaps TOPP TOPN SBP SBN RAP RBP RAN RBN TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 CAT CAB CBT CBB
+ VSS caps1
Xmir VGP VGN Y1P Y1N CAT CAB CBT CBB MIRA MIRB MIRAE MIRBE RST VSS mirror1
Xota VGP VGN Y1P Y1N VCMO P1 P2 IB VDDA VSS ota1
.ends int1
