* Ideal bench phases for int1 benches (included by int1_settle and int1_flip), on the plan's
* timing with 0.3 ns RC edges: P1 0.5..95.5 ns of each cycle, P1E falls 1.5 ns earlier, P2
* 97.5..193.3 ns, P2D from 103.5 ns, MIRA/MIRB swap at 96.5 ns with a 0.8 ns break. Cycles
* 0..3 are reset (RST high, Ci cleared, CHOP 0, MIRA). CHOP = cycle parity after reset.
* hold = 1: from tp2 on, P2 and P2D stay high, P1 low, the mirror frozen (final-value runs).
* Needs .param tclk, tp2, hold and nodes vddd.
.param tr=0.3n
.func ph(t) {t - tclk*floor(t/tclk)}
.func cyc(t) {floor(t/tclk)}
.func mk(t) {floor((t - 96.5n)/tclk)}
Bh hld 0 V = (time > tp2) ? hold : 0
B1 p1r 0 V = vddd * ((ph(time) > 0.5n && ph(time) < 95.5n && v(hld) < 0.5) ? 1 : 0)
B2 p1er 0 V = vddd * ((ph(time) > 0.5n && ph(time) < 94n && v(hld) < 0.5) ? 1 : 0)
B3 p2r 0 V = vddd * (((ph(time) > 97.5n && ph(time) < 193.3n) || v(hld) > 0.5) ? 1 : 0)
B4 p2dr 0 V = vddd * (((ph(time) > 103.5n && ph(time) < 193.3n) || (v(hld) > 0.5 && time > tp2 + 6n)) ? 1 : 0)
B5 chr 0 V = (cyc(time) >= 4 && cyc(time) - 2*floor(cyc(time)/2) > 0.5) ? 1 : 0
B6 p1sr 0 V = v(p1r) * (1 - v(chr))
B7 p1xr 0 V = v(p1r) * v(chr)
Bg gp 0 V = (v(hld) < 0.5 && cyc(time) >= 4 && abs(ph(time) - 96.5n) < 0.4n) ? 1 : 0
B8 mirr 0 V = (v(hld) > 0.5) ? 1 : (mk(time) >= 4 && mk(time) - 2*floor(mk(time)/2) > 0.5) ? 1 : 0
B9 mirar 0 V = vddd * ((v(mirr) < 0.5 && v(gp) < 0.5) ? 1 : 0)
B10 mirbr 0 V = vddd * ((v(mirr) > 0.5 && v(gp) < 0.5) ? 1 : 0)
B11 rstr 0 V = vddd * (time < 4*tclk ? 1 : 0)
.subckt smooth a y
R1 a b 1k
C1 b 0 {tr/1k}
E1 y 0 b 0 1
.ends
Xs1 p1r p1 smooth
Xs2 p1er p1e smooth
Xs3 p2r p2 smooth
Xs4 p2dr p2d smooth
Xs5 p1sr p1s smooth
Xs6 p1xr p1x smooth
Xs7 mirar mira smooth
Xs8 mirbr mirb smooth
Xs9 rstr rst smooth
