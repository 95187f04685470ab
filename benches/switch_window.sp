Switch windows and on-resistance

.param cs1=8p chalf=0.968p
* unit switches, 1 mV across
Vd vddd 0 {vddd}
Vn  nn 0 0
Vn2 nn2 nn 1m
XMn nn2 vddd nn 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vp  pp 0 0
Vp2 pp2 pp 1m
XMp pp2 0 pp vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* mirror1, orientation A: probe Ci_a top (CAT-VGP) and bottom (CAB-OUTN)
Vmvg mvg 0 0.20
Vmct mct mvg 1m
Vmo  mo 0 0.38
Vmcb mcb mo 1m
Xmir mvg mvgn mop mo mct mcb mcbt mcbb vddd 0 vddd 0 0 0 mirror1
Rm1 mvgn 0 1g
Rm2 mop 0 1g
Rm3 mcbt 0 1g
Rm4 mcbb 0 1g
* front1 with P2 and P2D high, D = 1: top switch TOPP-VGP, bottom short SBP-SBN,
* B half to VREFP (PMOS); a second copy with D = 0 for A half to VREFN (NMOS);
* a third with P1, P1E, P1S high: sampling INP-SBP and top TOPP-VCMI.
.subckt f1probe in vcmi vrefp vrefn topp vgp sbp sbn rap rbp p1 p1e p1s p2 p2d d db vddd
Xf in in2 vcmi vrefp vrefn topp topn vgp vgn sbp sbn rap rbp ran rbn tp0 tp1 tp2 tp3 tp4
+ tn0 tn1 tn2 tn3 tn4 p1 p1e p1s 0 p2 p2d d db 0 0 0 0 0 vddd 0 front1
R1 in2 0 1g
R2 topn 0 1g
R3 vgn 0 1g
R4 ran 0 1g
R5 rbn 0 1g
.ends
* copy 1: P2, P2D, D: top at 0.20 V, short at 0.35 V, B half to VREFP
Va1 a_vg 0 0.20
Va2 a_top a_vg 1m
Va3 a_sbn 0 0.35
Va4 a_sbp a_sbn 1m
Vrefp1 a_rp 0 0.95
Va5 a_rbp a_rp 1m
Xa1 a_in 0.2 a_rp 0.15 a_top a_vg a_sbp a_sbn a_rap a_rbp 0 0 0 vddd vddd vddd 0 vddd f1probe
Ra1 a_in 0 1g
Ra2 a_rap 0 1g
* copy 2: P2, P2D, DB: A half to VREFN
Vrefn2 b_rn 0 0.15
Vb1 b_rap b_rn 1m
Xb1 b_in 0.2 0.95 b_rn b_top b_vg b_sbp b_sbn b_rap b_rbp 0 0 0 vddd vddd 0 vddd vddd f1probe
Rb1 b_in 0 1g
Rb2 b_top 0 1g
Rb3 b_vg 0 1g
Rb4 b_sbp 0 1g
Rb5 b_sbn 0 1g
Rb6 b_rbp 0 1g
* copy 3: P1, P1E, P1S: sampling at 0.35 V, top to VCMI at 0.20 V
Vc1 c_in 0 0.35
Vc2 c_sbp c_in 1m
Vc3 c_cm 0 0.20
Vc4 c_top c_cm 1m
Xc1 c_in c_cm 0.95 0.15 c_top c_vg c_sbp c_sbn c_rap c_rbp vddd vddd vddd 0 0 0 vddd vddd f1probe
Rc1 c_vg 0 1g
Rc2 c_sbn 0 1g
Rc3 c_rap 0 1g
Rc4 c_rbp 0 1g
.control
* part 1
dc Vn 0 1.1 2m
let rn = 1m/abs(i(Vn2))
let lim = 3*rn[0]
meas dc wn_hi_v when rn=lim rise=1
dc Vp 0.3 1.26 2m
let rp = 1m/abs(i(Vp2))
let vtop = v(vddd)
let ip = floor((vtop[0]-0.3)/2m)
let limp = 3*rp[ip]
meas dc wp_lo_v when rp=limp fall=1
* part 2
op
let r_mir_top_ohm = 1m/abs(i(Vmct))
let r_mir_bot_ohm = 1m/abs(i(Vmcb))
let rtop = 1m/abs(i(Va2))
let rsh = 1m/abs(i(Va4))
let rrefp = 1m/abs(i(Va5))
let rrefn = 1m/abs(i(Vb1))
let rsamp = 1m/abs(i(Vc2))
let rp1e = 1m/abs(i(Vc4))
let tau_p2_ns = (rtop + rsh/2) * 8e-12 * 1e9
let tau_dac_ns = (max(rrefp, rrefn) + rtop) * 0.968e-12 * 1e9
let tau_p1_ns = (rsamp + rp1e) * 8.05e-12 * 1e9
let rat = vector(5)
let rat[0] = r_mir_top_ohm/50
let rat[1] = r_mir_bot_ohm/50
let rat[2] = tau_p2_ns/1
let rat[3] = tau_dac_ns/1
let rat[4] = tau_p1_ns/7
let sw_budget_ratio = vecmax(rat)
echo "r_mir_top_ohm = $&r_mir_top_ohm"
echo "r_mir_bot_ohm = $&r_mir_bot_ohm"
echo "tau_p2_ns = $&tau_p2_ns"
echo "tau_dac_ns = $&tau_dac_ns"
echo "tau_p1_ns = $&tau_p1_ns"
echo "sw_budget_ratio = $&sw_budget_ratio"

* mirror output switch against the y-node voltage: the model clips y there
dc Vmo 0.2 1.0 2m
let rmb = 1m/abs(i(Vmcb))
meas dc wmir_hi_v when rmb=50 rise=1
echo "wmir_hi_v = $&wmir_hi_v"
.endc
.end
