int1 settling in P2 through the real switches and phases
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.param tclk=195.3125n nrst=1 nclk={nrst+2}
.csparam tclk={tclk} nrst={nrst}
.include $ROOT/benches/int1_drive.inc

* input through the pin source, +0.1 FS then -0.8 FS from the flip cycle on
* The release cycle and the next add 0.45 FS each without a mirror swap (CHOP stays 0), so
* y1 enters the flip cycle at +0.9 FS and steps 1.7 FS.
Vinp inp_s 0 PWL(0 0.26 {(nrst+2)*tclk} 0.26 {(nrst+2)*tclk+0.2n} 0.17)
Rinp inp_s inp 100
Cinp inp 0 2p
Vinn inn_s 0 PWL(0 0.24 {(nrst+2)*tclk} 0.24 {(nrst+2)*tclk+0.2n} 0.33)
Rinn inn_s inn 100
Cinn inn 0 2p

Xint1 inp inn y1p y1n sbp sbn vcmi vcmo vrefp vrefn ib1 p1 p1e p1s p1x p2 p2d mira mirb mirae
+ mirbe rst vddd 0 vddd 0 0 0 0 vdda vddd 0 int1
Xint2 y1p y1n y2p y2n vcmi vcmo ib2 p1 p1e p2 mira mirb mirae mirbe rst vdda 0 int2
Xadd sbp sbn y1p y1n y2p y2n sump sumn vcmi p1 p2 0 adder
.save v(y1p) v(y1n) v(rst) v(p2) v(mirae) v(mirbe) v(vddd)
.options maxord=2

.control
* CLK stops low after the flip cycle's fall, so its P2 holds 250 ns. The final value is the
* mean of the last 100 ns, which start about 150 ns after the break.
let tend = (nrst + 2.5) * tclk + 250n
tran 0.05n $&tend 0 0.5n uic
let vh = v(vddd)[0]/2
let y1 = v(y1p) - v(y1n)

* events: reset release, the first mirror break after it
meas tran trel when v(rst)=$&vh fall=1
let esum = v(mirae) + v(mirbe)
meas tran tbrk when esum=$&vh fall=1 from=$&trel

* final value, start value, band
let tfinal = tend - 100n
meas tran yinf avg y1 from=$&tfinal to=$&tend
let tst = tbrk - 0.2n
meas tran ystart find y1 at=$&tst
let step = abs(yinf - ystart)
let band = 0.0005 * step
let err = abs(y1 - yinf) - band

* last exit from the band within P2
let twindow = tbrk + 96n
meas tran tlast when err=0 cross=last from=$&tbrk to=$&twindow
meas tran eend find err at=$&twindow
if eend > 0
  let tlast = twindow
end
let t85 = tbrk + 85n
meas tran y85 find y1 at=$&t85
let settle_ns = (tlast - tbrk) * 1e9
let err85_pct = 100 * abs(y85 - yinf) / step
let y1_start_fs = ystart / 0.2
let y1_final_fs = yinf / 0.2
echo "settle_ns = $&settle_ns"
echo "err85_pct = $&err85_pct"
echo "y1_start_fs = $&y1_start_fs"
echo "y1_final_fs = $&y1_final_fs"
.endc
.end
