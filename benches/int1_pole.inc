* int1 pole bench circuit

* input +0.1 FS * xs and v = xs through cycle A = nrst + 1, then zero and the DAC idle
* The release cycle and A integrate without a mirror swap, 0.45 FS * xs each, so y1 leaves A
* at +-0.9 FS.
Vinp inp_s 0 PWL(0 {0.25+0.01*xs} {(nrst+2)*tclk} {0.25+0.01*xs} {(nrst+2)*tclk+0.2n} 0.25)
Rinp inp_s inp 100
Cinp inp 0 2p
Vinn inn_s 0 PWL(0 {0.25-0.01*xs} {(nrst+2)*tclk} {0.25-0.01*xs} {(nrst+2)*tclk+0.2n} 0.25)
Rinn inn_s inn 100
Cinn inn 0 2p
Vd d 0 PWL(0 {vddd*(1+xs)/2} {(nrst+2)*tclk} {vddd*(1+xs)/2} {(nrst+2)*tclk+0.2n} 0)
Vdb db 0 PWL(0 {vddd*(1-xs)/2} {(nrst+2)*tclk} {vddd*(1-xs)/2} {(nrst+2)*tclk+0.2n} 0)

Xint1 inp inn y1p y1n sbp sbn vcmi vcmo vrefp vrefn ib1 p1 p1e p1s p1x p2 p2d mira mirb mirae
+ mirbe rst d db vddd 0 0 0 0 vdda vddd 0 int1
Xint2 y1p y1n y2p y2n vcmi vcmo ib2 p1 p1e p2 mira mirb mirae mirbe rst vdda 0 int2
Xadd sbp sbn y1p y1n y2p y2n sump sumn vcmi p1 p2 0 adder
.save v(y1p) v(y1n) v(rst) v(vddd)
.options maxord=2
