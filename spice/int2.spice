* int2: second mirrored integrator of dsm (hand-written upper level).
* y2[n] = -y2[n-1] - a2 y1[n-1], a2 = Cs2/Ci2 = 0.25; samples y1 in P1, transfers in P2; no DAC.
.subckt int2 Y1P Y1N Y2P Y2N VCMI VCMO IB P1 P1E P2 MIRA MIRB MIRAE MIRBE RST VDDA VSS
Xfront Y1P Y1N VCMI TOPP TOPN VGP VGN SBP SBN P1 P1E P2 VSS front2
Xcaps TOPP TOPN SBP SBN CAT CAB CBT CBB VSS caps2
Xmir VGP VGN Y2P Y2N CAT CAB CBT CBB MIRA MIRB MIRAE MIRBE RST VSS mirror2
Xota VGP VGN Y2P Y2N VCMO P1 P2 IB VDDA VSS ota2
.ends int2
