mirror1 drawn: switch on-resistance

Vdd vddd 0 {vddd}
Vvg vg 0 0.20
Vout out 0 0.38
Rhi vddd hi 50
Rlo 0 lo 50

* orientation A: CAT-VGP, CBT-VGN, CAB-OUTN, CBB-OUTP
Va1 acat vg 1m
Va2 acbt vg 1m
Va3 acab out 1m
Va4 acbb out 1m
Xa vg vg out out acat acab acbt acbb hi lo hi lo lo 0 mirror1

* orientation B: CAT-VGN, CBT-VGP, CAB-OUTP, CBB-OUTN
Vb1 bcat vg 1m
Vb2 bcbt vg 1m
Vb3 bcab out 1m
Vb4 bcbb out 1m
Xb vg vg out out bcat bcab bcbt bcbb lo hi lo hi lo 0 mirror1

.control
op
let ra1 = 1m/abs(i(Va1))
let ra2 = 1m/abs(i(Va2))
let rb1 = 1m/abs(i(Vb1))
let rb2 = 1m/abs(i(Vb2))
let ra3 = 1m/abs(i(Va3))
let ra4 = 1m/abs(i(Va4))
let rb3 = 1m/abs(i(Vb3))
let rb4 = 1m/abs(i(Vb4))

* worst of each side
let ta = ra1*(ra1 ge ra2) + ra2*(ra1 lt ra2)
let tb = rb1*(rb1 ge rb2) + rb2*(rb1 lt rb2)
let ron_top_ohm = ta*(ta ge tb) + tb*(ta lt tb)
let ba = ra3*(ra3 ge ra4) + ra4*(ra3 lt ra4)
let bb = rb3*(rb3 ge rb4) + rb4*(rb3 lt rb4)
let ron_bottom_ohm = ba*(ba ge bb) + bb*(ba lt bb)
echo "ron_top_ohm = $&ron_top_ohm"
echo "ron_bottom_ohm = $&ron_bottom_ohm"
.endc
.end
