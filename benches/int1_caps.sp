caps1 drawn: Ci match and plate couplings

* Each copy drives one plate through 10 ohm and reads another plate's current into 0 V, so
* C is that current over the driven plate's own voltage and the source resistance drops out.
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

* Couplings of the Ci plates to the other nets, one plate driven at a time
Vcat cat 0 dc 0 ac 0
Vcab cab 0 dc 0 ac 0
Vcbt cbt 0 dc 0 ac 0
Vcbb cbb 0 dc 0 ac 0
Vstopp topp 0 0
Vstopn topn 0 0
Vssbp sbp 0 0
Vssbn sbn 0 0
Vsrap rap 0 0
Vsrbp rbp 0 0
Vsran ran 0 0
Vsrbn rbn 0 0
Vstp0 tp0 0 0
Vstp1 tp1 0 0
Vstp2 tp2 0 0
Vstp3 tp3 0 0
Vstp4 tp4 0 0
Vstn0 tn0 0 0
Vstn1 tn1 0 0
Vstn2 tn2 0 0
Vstn3 tn3 0 0
Vstn4 tn4 0 0
X5 topp topn sbp sbn rap rbp ran rbn tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 cat cab cbt cbb 0 caps1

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
set caps = $curplot

* Ci plate couplings
alter vcat acmag=1
ac lin 1 1Meg 1Meg
set top_a = $curplot
alter vcat acmag=0
alter vcbt acmag=1
ac lin 1 1Meg 1Meg
set top_b = $curplot
alter vcbt acmag=0
alter vcab acmag=1
ac lin 1 1Meg 1Meg
set bottom_a = $curplot
alter vcab acmag=0
alter vcbb acmag=1
ac lin 1 1Meg 1Meg
set bottom_b = $curplot
setplot $caps

* Ci_a against Ci_b, net by net
* A coupling that one Ci's plate has and its twin's lacks takes that net's charge to opposite
* sides of the integrator in the two mirror orientations. The worst such difference over the
* nets and plates is printed, in fF and over Ci.
set nets = ( topp topn sbp sbn rap rbp ran rbn tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 )
let worst = 0
foreach net $nets
  let top = abs(imag({$top_a}.i(vs$net)) - imag({$top_b}.i(vs$net)))/w
  let bottom = abs(imag({$bottom_a}.i(vs$net)) - imag({$bottom_b}.i(vs$net)))/w
  if top > worst
    let worst = top
  end
  if bottom > worst
    let worst = bottom
  end
end
let cross = abs(imag({$top_a}.i(vcbb)) - imag({$top_b}.i(vcab)))/w
if cross > worst
  let worst = cross
end
let ci_couple_diff_ff = 1e15*worst
let ci_couple_diff_pct = 100*worst/(0.5*(cia + cib))
echo "ci_couple_diff_ff = $&ci_couple_diff_ff"
echo "ci_couple_diff_pct = $&ci_couple_diff_pct"
.endc
.end
