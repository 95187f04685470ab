* int1 bench drive
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* references through 10 ohm, 2 pF of pin and pad a pin
Vcmi vcmi_s 0 0.20
Rcmi vcmi_s vcmi 10
Ccmi vcmi 0 2p
Vcmo vcmo_s 0 0.26
Rcmo vcmo_s vcmo 10
Ccmo vcmo 0 2p
Vrp vrefp_s 0 0.95
Rrp vrefp_s vrefp 10
Crp vrefp 0 2p
Vrn vrefn_s 0 0.15
Rrn vrefn_s vrefn 10
Crn vrefn 0 2p

* bias current with 1 Mohm in parallel
Iib 0 ibias 10u
Rib ibias 0 1Meg
Cib ibias 0 1p
Xbias ibias ib1 ib2 vdda 0 bias

* clock and reset through 50 ohm into 1 pF of pin and pad
* CLK stays low from the fall of cycle nclk on, so that cycle's P2 holds. RST_N rises in P2
* of cycle nrst - 1.
Vck ckp 0 PULSE(0 1 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
Vcg ckg 0 PWL(0 {vddd} {(nclk+0.75)*tclk} {vddd} {(nclk+0.75)*tclk+0.2n} 0)
Bck ck_s 0 V = v(ckp)*v(ckg)
Rck ck_s clk 50
Cck clk 0 1p
Vrst rst_s 0 PWL(0 0 {(nrst-0.4)*tclk} 0 {(nrst-0.4)*tclk+0.2n} {vddd})
Rrst rst_s rst_n 50
Crst rst_n 0 1p
Xclk clk rst_n p1 p1e p1s p1x p2 p2d chop mira mirb mirae mirbe latch rst vddd 0 clkgen

* defined start (uic): the SC CMFB sense nodes at VCMO, the OTA outputs and inputs at their
* operating point; everything else starts at zero and the reset settles it
.ic v(xint1.xota.vc)=0.26 v(xint2.xota.vc)=0.26
.ic v(vcmi)=0.20 v(vcmo)=0.26 v(vrefp)=0.95 v(vrefn)=0.15
.ic v(y1p)=0.26 v(y1n)=0.26 v(y2p)=0.26 v(y2n)=0.26
.ic v(xint1.vgp)=0.2 v(xint1.vgn)=0.2 v(xint2.vgp)=0.2 v(xint2.vgn)=0.2
