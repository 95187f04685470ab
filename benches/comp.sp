comp bench: input-referred offset, hysteresis, decision delay at 1 mV, VDDA power
* Comparator of dsm alone at the modulator's rate (fs = 5.12 MHz, T = 195.3125 ns).
* Each trial is a short transient from a defined start: RST_N low until 50 ns (StrongARM held in
* reset, SR latch cleared), then two decisions: a prior one at a large input (+-20 mV, sets the
* previous decision, the memory that hysteresis would come from) and a test one at input x.
* The inputs SUMP/SUMN are driven at CM 0.24 V (middle of 0.20..0.28 V) through 500 ohm, a stand-in
* for the adder's switches; the differential q = SUMP - SUMN switches from the prior value to x at
* 220 ns, while LATCH is low.
* CHOP is a DC source held for a whole trial (from t = 0, through the reset).
* offset_mv: binary search (13 steps over +-30 mV, 7 uV resolution) on x for the switching point
*   of v, once after a negative prior (going up) and once after a positive prior (going down), in
*   both chop states. Printed in the comparator's own (r) domain, mean of both chop states and
*   both directions: off = (t1 - t0)/2 with tK the mean switching point in q at CHOP = K
*   (r = sign(s q + off) switches at q = -off for CHOP 0 and at q = +off for CHOP 1).
*   Without mismatch samples it is the systematic offset only.
* hysteresis_mv: the larger |up - down| difference of the switching points over the two chop states.
* delay_ns: from LATCH crossing VDDD/2 to the rising one of D/DB crossing VDDD/2 (the later of the
*   two output edges: the falling one goes first, break-before-make), at 1 mV beyond the measured
*   switching point, for both signs of the decision and both chop states, against a prior decision
*   of the other sign; the worst of the four.
* power_uw: mean VDDA power over one whole cycle of the +1 mV, CHOP = 0 delay trial.

.param tper = 195.3125n
VA vdda 0 {vdd}
VD vddd 0 {vddd}
VS vss 0 0
VRST rst_n 0 pwl(0 0 50n 0 50.2n {vddd})
VL latch 0 pulse(0 {vddd} 100n 0.2n 0.2n 90n {tper})
VCH chop 0 dc 0
Vpr pr 0 dc -0.02
Vx x 0 dc 0.001
Vsel sel 0 pwl(0 0 220n 0 221n 1)
Bq dq 0 V = v(pr)*(1-v(sel)) + v(x)*v(sel)
Bp sp 0 V = 0.24 + 0.5*v(dq)
Bn sn 0 V = 0.24 - 0.5*v(dq)
Rp sp sump 500
Rn sn sumn 500
XDUT sump sumn latch chop rst_n out d db vdda vddd vss comp
CD d 0 100f
CDB db 0 100f
COUT out 0 50f
.save v(d) v(db) v(latch) i(VA) v(vddd) v(vdda)

.control
set noaskquit
* supply read from a first run (the deck's params are not visible to the control language)
tran 0.1n 60n
let vdh = v(vddd)[0]
let vh = vdh/2
set vdds = "$&vdh"
set vhs = "$&vh"
destroy all
* four binary searches: k = 0 CHOP 0 up, 1 CHOP 0 down, 2 CHOP 1 up, 3 CHOP 1 down
foreach k 0 1 2 3
  if $k lt 2
    alter VCH dc = 0
  else
    alter VCH dc = $vdds
  end
  if $k eq 0 or $k eq 2
    alter Vpr dc = -0.02
  else
    alter Vpr dc = 0.02
  end
  set lo = -0.03
  set hi = 0.03
  foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13
    let mid = ($lo + $hi)/2
    set mids = "$&mid"
    alter Vx dc = $mids
    tran 0.1n 330n
    let dend = v(d)[length(v(d))-1]
    if dend gt $vhs
      set hi = $mids
    else
      set lo = $mids
    end
    destroy all
  end
  let tsw = ($lo + $hi)/2
  set tsw$k = "$&tsw"
end
let up0 = $tsw0
let dn0 = $tsw1
let up1 = $tsw2
let dn1 = $tsw3
let t0 = (up0 + dn0)/2
let t1 = (up1 + dn1)/2
let off = 1000*(t1 - t0)/2
let h0 = 1000*abs(up0 - dn0)
let h1 = 1000*abs(up1 - dn1)
let hys = h0
if h1 gt h0
  let hys = h1
end
set offs = "$&off"
set hyss = "$&hys"
set up0s = "$&up0"
set dn0s = "$&dn0"
set up1s = "$&up1"
set dn1s = "$&dn1"
* delay trials at 1 mV beyond the switching point, prior decision of the other sign.
* Crossings found on the saved points and interpolated linearly (no meas: its lines would print).
set dmax_s = 0
foreach k 0 1 2 3
  if $k lt 2
    alter VCH dc = 0
  else
    alter VCH dc = $vdds
  end
  if $k eq 0
    let xx = $up0s + 0.001
  end
  if $k eq 1
    let xx = $dn0s - 0.001
  end
  if $k eq 2
    let xx = $up1s + 0.001
  end
  if $k eq 3
    let xx = $dn1s - 0.001
  end
  set xxs = "$&xx"
  if $k eq 0 or $k eq 2
    alter Vpr dc = -0.02
  else
    alter Vpr dc = 0.02
  end
  alter Vx dc = $xxs
  tran 0.1n 460n
  let n = length(time)
  let idx = vector(n)
  * LATCH rising crossing of the test decision (after 200 ns)
  let sg = v(latch)
  let s = (sg gt $vhs) * (time gt 200n)
  let i1 = vecmin(idx + (1 - s)*1e9)
  let i0 = i1 - 1
  set i1s = "$&i1"
  set i0s = "$&i0"
  let tl = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s])
  * rising output of the test decision: D for v = +1, DB for v = -1
  if $k eq 0 or $k eq 2
    let sg = v(d)
  else
    let sg = v(db)
  end
  let s = (sg gt $vhs) * (time gt 200n)
  let i1 = vecmin(idx + (1 - s)*1e9)
  let i0 = i1 - 1
  set i1s = "$&i1"
  set i0s = "$&i0"
  let tout = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s])
  let dl = (tout - tl)*1e9
  set dls = "$&dl"
  if $k eq 0
    * mean VDDA power over one cycle, 250 ns to 445.3 ns (trapezoids)
    let n1 = n - 1
    let n2 = n - 2
    set n1s = "$&n1"
    set n2s = "$&n2"
    let dtv = time[1,$n1s] - time[0,$n2s]
    let im = (i(VA)[1,$n1s] + i(VA)[0,$n2s])/2
    let msk = (time[1,$n1s] gt 250n) * (time[1,$n1s] le 445.3125n)
    let pwk = -mean(dtv*im*msk)*length(dtv)/195.3125n*v(vdda)[0]*1e6
    set pws = "$&pwk"
  end
  destroy all
  let dd = $dls
  if dd gt $dmax_s
    set dmax_s = "$&dd"
  end
end
echo "offset_mv = $offs"
echo "hysteresis_mv = $hyss"
echo "delay_ns = $dmax_s"
echo "power_uw = $pws"
.endc
.end
