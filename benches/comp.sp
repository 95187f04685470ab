Comparator offset, hysteresis and delay

.param tper = 195.3125n
.param tc1 = {tper/2}

* supplies
VA vdda 0 {vdd}
VD vddd 0 {vddd}

* adder stand-in: 0.65 pF MIM a side, reset to VCMI in P2, stepped by the drive at each P1 start
VCM vcm_s 0 0.2
RCM vcm_s vcmi 10
VSP sp_s 0 pwl(0 0.26 1u 0.26)
VSN sn_s 0 pwl(0 0.26 1u 0.26)
RSP sp_s sp 100
RSN sn_s sn 100
XCP sump sp cap_cmim w=20.8u l=20.8u m=1
XCN sumn sn cap_cmim w=20.8u l=20.8u m=1
XMRP sump p2 vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRN sumn p2 vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* clocks through 50 ohm; cycle k starts at tc1 + (k - 1) tper with the P2 fall
* LATCH falls 2 ns before P2 does: the StrongARM's reset kicks the pair gates, and only the P2 reset
* of the adder node clears that
VP2 p2_s 0 pulse({vddd} 0 {tc1} 0.2n 0.2n {tper/2+2.8n} {tper})
VL latch_s 0 pulse(0 {vddd} {tc1+tper/2+1n} 0.2n 0.2n {tper/2-3.2n} {tper})
VR rst_s 0 pwl(0 0 10n 0 10.2n {vddd})
* CHOP toggles every cycle but one: cycles 1 to 6 run at 1 0 1 0 0 1
VC chop_s 0 pwl(0 {vddd}
+ {tc1+tper+1.5n} {vddd} {tc1+tper+1.7n} 0
+ {tc1+2*tper+1.5n} 0 {tc1+2*tper+1.7n} {vddd}
+ {tc1+3*tper+1.5n} {vddd} {tc1+3*tper+1.7n} 0
+ {tc1+5*tper+1.5n} 0 {tc1+5*tper+1.7n} {vddd})
RP2 p2_s p2 50
RL latch_s latch 50
RR rst_s rst_n 50
RC chop_s chop 50

XDUT sump sumn latch chop rst_n out d db vdda vddd 0 comp

* loads: front1's DAC gating (1 um NAND inputs) and 100 um of route on D and DB, logic on OUT
XMLDN dl d 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMLDP dl d vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMLBN bl db 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMLBP bl db vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
CD d 0 8f
CDB db 0 8f
CO out 0 28f

.save v(d) v(db) v(latch) v(sump) v(sumn) i(VA) v(xdut.set) v(xdut.reset)

.control
set noaskquit
let tper = 195.3125e-9
let tc1 = tper/2
let vh = @VD[dc]/2
let prior = 0.02

* search the thresholds of cycles 2, 4, 6: CHOP 0 after v = -1, CHOP 0 after v = +1, CHOP 1 after v = -1
let lo = vector(3)*0 - 0.016
let hi = vector(3)*0 + 0.016
let xp = vector(3)*0
let mp = vector(3)*0 + 1
let xc = vector(3)*0
let mc = vector(3)*0 + 1
let xt = vector(3)*0
let tlo = vector(3)*0 - 1
let thi = tlo
let tau = 0.08e-9
let seeded = vector(3)*0
let gain = 1
let search = 1
let trial = 0
while search gt -1
  let trial = trial + 1

  * choose the next inputs
  * The early split of the StrongARM outputs (at 0.3 V) is linear in the input but misses the latch's
  * own offset, so its secant is used only well inside the bracket. Near the threshold the decision
  * time follows t = a - tau ln|x - x0|, which splits a narrow bracket; elsewhere bisect. The
  * thresholds differ only by the hysteresis and the unchopped offset (the CHOP 1 one mirrored), so
  * a test may start once from another test's narrower bracket.
  if search gt 0
    if trial gt 1
      foreach j 0 1 2
        let w = hi[$j] - lo[$j]
        let xn = (lo[$j] + hi[$j])/2
        if abs(mc[$j]) lt 0.3
          let xs = xc[$j] - mc[$j]/3
          if abs(mp[$j]) lt 0.3 and abs(mc[$j] - mp[$j]) gt 1e-9
            let xs = xc[$j] - mc[$j]*(xc[$j] - xp[$j])/(mc[$j] - mp[$j])
          end
          let edge = w/8
          if edge gt 10e-6
            let edge = 10e-6
          end
          if xs gt (lo[$j] + edge) and xs lt (hi[$j] - edge) and abs(xs - xc[$j]) gt edge
            let xn = xs
          end
        end
        if tlo[$j] gt 0 and thi[$j] gt 0 and w lt 0.5e-3
          let ratio = exp((thi[$j] - tlo[$j])/tau)
          let xn = (lo[$j] + ratio*hi[$j])/(1 + ratio)
          if xn lt (lo[$j] + w/4)
            let xn = lo[$j] + w/4
          end
          if xn gt (hi[$j] - w/4)
            let xn = hi[$j] - w/4
          end
        end
        let wbest = w/4
        foreach k 0 1 2
          let wo = hi[$k] - lo[$k]
          let xo = (lo[$k] + hi[$k])/2
          if ($j eq 2) ne ($k eq 2)
            let xo = -xo
          end
          if $k ne $j and seeded[$j] eq 0 and wo lt wbest and xo gt (lo[$j] + 20e-6) and xo lt (hi[$j] - 20e-6)
            let xn = xo
            let wbest = wo
          end
        end
        if wbest lt w/4
          let seeded[$j] = 1
        end
        let xt[$j] = xn
      end
    end
  else
    let xsw = (lo + hi)/2
    let xt[0] = xsw[0] + 0.001/gain
    let xt[1] = xsw[1] - 0.001/gain
    let xt[2] = xsw[2] + 0.001/gain
  end

  * step the drive at each P1 start: prior, test, prior, test, prior, test
  let qcyc = vector(6)*0
  let qcyc[0] = -prior
  let qcyc[1] = xt[0]
  let qcyc[2] = prior
  let qcyc[3] = xt[1]
  let qcyc[4] = -prior
  let qcyc[5] = xt[2]
  set lp = ( 0 0.26 )
  set ln = ( 0 0.26 )
  let level = 0
  foreach k 0 1 2 3 4 5
    let ta = tc1 + $k*tper + 3e-9
    let tb = ta + 1e-9
    let vpa = 0.26 + level/2
    let vna = 0.26 - level/2
    let level = level + qcyc[$k]
    let vpb = 0.26 + level/2
    let vnb = 0.26 - level/2
    set lp = ( $lp $&ta $&vpa $&tb $&vpb )
    set ln = ( $ln $&ta $&vna $&tb $&vnb )

    * hold the drive flat through corners 0.25 ns apart over each test's decision
    * Each corner is a breakpoint, which keeps the step near 0.1 ns while the StrongARM regenerates.
    * With gear steps of 0.5 ns (three regeneration time constants at ss and -20 C) the simulated
    * latch stayed at its balanced point, and a test close to the threshold never decided.
    if ($k eq 1) or ($k eq 3) or ($k eq 5)
      let corner = 1
      while corner le 24
        let tg = tc1 + $k*tper + tper/2 + 1.2e-9 + corner*0.25e-9
        set lp = ( $lp $&tg $&vpb )
        set ln = ( $ln $&tg $&vnb )
        let corner = corner + 1
      end
    end
  end
  alter @VSP[pwl] = [ $lp ]
  alter @VSN[pwl] = [ $ln ]
  tran 0.2n 1.21u 0 10n

  * take the drive-to-q gain from the two opposite priors
  let n = length(time)
  let idx = vector(n)
  let q = v(sump) - v(sumn)
  let qpr = vector(2)
  foreach k 0 1
    let tl = tc1 + 2*$k*tper + tper/2 + 1e-9
    let sel = time ge (tl - 0.5e-9)
    let i1 = vecmin(idx + (1 - sel)*1e9)
    set i1s = "$&i1"
    let qpr[$k] = q[$i1s]
  end
  let gain = (qpr[1] - qpr[0])/(2*prior)

  * read the decision 30 ns after LATCH, the early split and the decision time
  if search gt 0
    let dd = v(d) - v(db)
    let ms = v(xdut.set) - v(xdut.reset)
    let cm = (v(xdut.set) + v(xdut.reset))/2
    foreach j 0 1 2
      let tl = tc1 + (2*$j + 1)*tper + tper/2 + 1e-9
      let sel = time ge (tl + 30e-9)
      let i1 = vecmin(idx + (1 - sel)*1e9)
      set i1s = "$&i1"
      let dec = dd[$i1s]
      let sel = (cm gt 0.3)*(time gt tl)
      let i1 = vecmin(idx + (1 - sel)*1e9)
      let i0 = i1 - 1
      set i1s = "$&i1"
      set i0s = "$&i0"
      let xp[$j] = xc[$j]
      let mp[$j] = mc[$j]
      let xc[$j] = xt[$j]
      let mc[$j] = ms[$i0s] + (0.3 - cm[$i0s])*(ms[$i1s] - ms[$i0s])/(cm[$i1s] - cm[$i0s])
      let sel = (abs(ms) gt 0.1)*(time gt tl)*(time lt (tl + 30e-9))
      let split = vecmax(sel)
      if split lt 1
        echo error: test $j did not decide within 30 ns
        quit 1
      end
      let i1 = vecmin(idx + (1 - sel)*1e9)
      set i1s = "$&i1"
      let tdec = time[$i1s] - tl
      if dec gt 0
        let hi[$j] = xt[$j]
        let thi[$j] = tdec
      else
        let lo[$j] = xt[$j]
        let tlo[$j] = tdec
      end
    end
    let width = 1e6*(hi - lo)
    echo trial $&trial bracket widths $&width uV
    if vecmax(hi - lo) lt 20e-6 or trial ge 20
      let search = 0
    end
    destroy all
  else
    let search = -1
  end
end

* check that each 1 mV decision went the right way
let dd = v(d) - v(db)
foreach j 0 1 2
  let tl = tc1 + (2*$j + 1)*tper + tper/2 + 1e-9
  let sel = time ge (tl + 30e-9)
  let i1 = vecmin(idx + (1 - sel)*1e9)
  set i1s = "$&i1"
  let dec = dd[$i1s]*(1 - 2*($j eq 1))
  if dec lt 0
    echo error: decision $j at 1 mV went the wrong way
    quit 1
  end
end

* stop on a bracket that never closed (threshold outside the search range)
if vecmin(lo) le -0.016 or vecmax(hi) ge 0.016 or vecmax(hi - lo) ge 20e-6
  echo error: threshold search did not converge
  quit 1
end

* offset in the comparator's own domain, hysteresis at CHOP 0
* Thresholds are taken on the drive scaled to q, so that charge the comparator leaves on the adder
* node (CHOP edges) counts against it.
let qsw = gain*(lo + hi)/2
let off = 1000*(qsw[2] - qsw[0])/2
let hys = 1000*abs(qsw[0] - qsw[1])
let thr = 1000*qsw
echo thresholds $&thr mV

* delay from LATCH to the later of the D and DB edges, 1 mV past each threshold
let vl = v(latch)
let vdp = v(d)
let vdb = v(db)
let both = (vdp + vdb - abs(vdp - vdb))/2
let dmax = 0
let ovmax = 0
foreach j 0 1 2
  let tl = tc1 + (2*$j + 1)*tper + tper/2 + 1e-9
  let sel = (vl gt vh)*(time gt tl)
  let i1 = vecmin(idx + (1 - sel)*1e9)
  let i0 = i1 - 1
  set i1s = "$&i1"
  set i0s = "$&i0"
  let tlx = time[$i0s] + (vh - vl[$i0s])*(time[$i1s] - time[$i0s])/(vl[$i1s] - vl[$i0s])
  if $j eq 1
    let rise = vdb
    let fall = vdp
  else
    let rise = vdp
    let fall = vdb
  end
  let sel = (rise gt vh)*(time gt tl)
  let i1 = vecmin(idx + (1 - sel)*1e9)
  let i0 = i1 - 1
  set i1s = "$&i1"
  set i0s = "$&i0"
  let trise = time[$i0s] + (vh - rise[$i0s])*(time[$i1s] - time[$i0s])/(rise[$i1s] - rise[$i0s])
  let sel = (fall lt vh)*(time gt tl)
  let i1 = vecmin(idx + (1 - sel)*1e9)
  let i0 = i1 - 1
  set i1s = "$&i1"
  set i0s = "$&i0"
  let tfall = time[$i0s] + (vh - fall[$i0s])*(time[$i1s] - time[$i0s])/(fall[$i1s] - fall[$i0s])
  let tout = trise
  if tfall gt trise
    let tout = tfall
  end
  let dl = 1e9*(tout - tlx)
  if dl gt dmax
    let dmax = dl
  end
  let win = (time gt tl)*(time lt (tl + 20e-9))
  let ov = 1000*vecmax(both*win)
  if ov gt ovmax
    let ovmax = ov
  end
end

* mean VDDA power over cycle 2 (one decision, one reset)
let n1 = n - 1
let n2 = n - 2
set n1s = "$&n1"
set n2s = "$&n2"
let dt = time[1,$n1s] - time[0,$n2s]
let ia = (i(VA)[1,$n1s] + i(VA)[0,$n2s])/2
let win = (time[1,$n1s] gt (tc1 + tper))*(time[1,$n1s] le (tc1 + 2*tper))
let pwr = -mean(dt*ia*win)*length(dt)/tper*@VA[dc]*1e6

echo offset_mv = $&off
echo hysteresis_mv = $&hys
echo delay_ns = $&dmax
echo overlap_mv = $&ovmax
echo power_uw = $&pwr
.endc
.end
