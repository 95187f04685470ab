* dsm: second-order single-bit fully differential SC high-pass delta-sigma modulator with
* mirrored integrators (hand-written top level). Port order as the architecture, section 3.
* Loop (architecture, section 2): q = u + 4 y1 + 8 y2, v = sign(q); OUT = v, CHOP = s.
* Needs int1.spice and int2.spice included before it.
.subckt dsm VDDA VDDD VSS INP INN VCMI VCMO VREFP VREFN IBIAS CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 OUT CHOP
Xclk CLK RST_N P1 P1E P1S P1X P2 P2D CHOP MIRA MIRB MIRAE MIRBE LATCH RST VDDD VSS clkgen
Xbias IBIAS IB1 IB2 VDDA VSS bias
Xint1 INP INN Y1P Y1N SBP SBN VCMI VCMO VREFP VREFN IB1 P1 P1E P1S P1X P2 P2D MIRA MIRB MIRAE
+ MIRBE RST D DB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VDDD VSS int1
Xint2 Y1P Y1N Y2P Y2N VCMI VCMO IB2 P1 P1E P2 MIRA MIRB MIRAE MIRBE RST VDDA VSS
+ int2
Xadd SBP SBN Y1P Y1N Y2P Y2N SUMP SUMN VCMI P1 P2 VSS adder
Xcomp SUMP SUMN LATCH CHOP RST_N OUT D DB VDDA VDDD VSS comp
.ends dsm
