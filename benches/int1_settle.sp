* int1_settle: first integrator settling in P2, clocked through the real switches (DR-7, DR-8, DR-11)
* int1 (front1, caps1, mirror1, ota1) with its real loads: int2's front2 and the adder's y1
* branch switched by P1/P2. Phases are ideal sources on the plan's timing
* (int1_phases.inc), 4 reset cycles.
* x = -0.8 FS DC, D held at v = +1, trim code 16: cycle 4 takes y1 to +0.9 FS; cycle 5 is the
* measured step: flip, input charge at P2, DAC at P2D, to -0.8 FS (a 1.7 FS differential step).
* Run 1 is the clocked run; run 2 holds P2/P2D high for 2 us from cycle 5's P2 for the final
* value (DR-7). settle_ns = last exit from +-0.05 % of the step, counted from the start of the mirror's
* break (1.4 ns before P2 rises); err85_pct = error 85 ns after it, in % of the step.
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.param tclk=195.3125n tp2={5*tclk+97.5n} hold=0
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmi vcmi 0 0.20
Vcmo vcmo 0 0.26
Vrp vrefp 0 0.95
Vrn vrefn 0 0.15
Vinp inp 0 {0.25-0.08}
Vinn inn 0 {0.25+0.08}
Ibias vdda ibias 10u
Xbias ibias ib1 ib2 vdda 0 bias
.include $ROOT/benches/int1_phases.inc
Xint1 inp inn y1p y1n sbp sbn vcmi vcmo vrefp vrefn ib1 p1 p1e p1s p1x p2 p2d mira mirb rst
+ vddd 0 vddd 0 0 0 0 vdda vddd 0 int1
Xint2 y1p y1n y2p y2n vcmi vcmo ib2 p1 p1e p2 mira mirb rst vdda 0 int2
Xadd sbp sbn y1p y1n y2p y2n sump sumn vcmi p1 p2 0 adder
.save v(y1p) v(y1n)
.options maxord=2
.control
* run 1: P2/P2D held for 2 us from cycle 5's P2: the final value (DR-7)
alterparam hold=1
reset
tran 0.2n 3.1u 0.9u
let yf = v(y1p) - v(y1n)
let yinf = yf[length(yf) - 1]
* run 2: the clocked run
alterparam hold=0
reset
tran 0.05n 1.17u 0.5u 0.2n
let y1 = v(y1p) - v(y1n)
let yinf = tran1.yinf
* y1 just before the mirror's break (5 T + 95.9 ns); the step starts at the break (96.1 ns)
meas tran ystart find y1 at=1.0724625u
let step = abs(yinf - ystart)
let band = 0.0005 * step
let err = abs(y1 - yinf) - band
* last exit from the band within P2 (ends 1.1698 us); still outside at P2 end: all of P2
meas tran tlast when err=0 cross=last from=1.0726625u to=1.1698u
meas tran eend find err at=1.1698u
if eend > 0
  let tlast = 1.1698u
end
meas tran y85 find y1 at=1.1576625u
let settle_ns = (tlast - 1.0726625u) * 1e9
let err85_pct = 100 * abs(y85 - yinf) / step
let y1_start_fs = ystart / 0.2
let y1_final_fs = yinf / 0.2
echo "settle_ns = $&settle_ns"
echo "err85_pct = $&err85_pct"
echo "y1_start_fs = $&y1_start_fs"
echo "y1_final_fs = $&y1_final_fs"
.endc
.end
