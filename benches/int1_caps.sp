* int1_caps: Ci_a against Ci_b and Cs against Ci, from the drawn caps1
* Four copies of the cell in .ac at 1 MHz. Each drives one plate with 1 V through 10 ohm and
* senses the other plate's current into a 0 V source; every other port is at AC ground. C is
* the sensed current over the driven plate's own voltage, so the source resistance drops out.
* ci_ab_mismatch_pct is |Ci_a - Ci_b| over their mean: the two orientations of the mirrored
* integrator see these two capacitors, so it bounds their pole difference (design review DR-2).
Vac drive 0 dc 0 ac 1

* Ci_a: CAB driven, CAT sensed
R1 drive d1 10
Vs1 s1 0 0
X1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s1 d1 0 0 0 caps1
* Ci_b: CBB driven, CBT sensed
R2 drive d2 10
Vs2 s2 0 0
X2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s2 d2 0 caps1
* Cs of the P side: SBP driven, TOPP sensed
R3 drive d3 10
Vs3 s3 0 0
X3 s3 0 d3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 caps1
* Cs of the N side: SBN driven, TOPN sensed
R4 drive d4 10
Vs4 s4 0 0
X4 0 s4 0 d4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 caps1

.control
ac lin 1 1Meg 1Meg
let w = 2*pi*1e6
let cia = abs(imag(i(Vs1)/v(d1)))/w
let cib = abs(imag(i(Vs2)/v(d2)))/w
let csp = abs(imag(i(Vs3)/v(d3)))/w
let csn = abs(imag(i(Vs4)/v(d4)))/w
let ci_pf = 0.5e12*(cia + cib)
let ci_ab_mismatch_pct = 200*abs(cia - cib)/(cia + cib)
let cs_ci_ratio = (csp + csn)/(cia + cib)
echo "ci_pf = $&ci_pf"
echo "ci_ab_mismatch_pct = $&ci_ab_mismatch_pct"
echo "cs_ci_ratio = $&cs_ci_ratio"
.endc
.end
