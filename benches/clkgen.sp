clkgen bench: non-overlap, P1E lead, P2D delay, CHOP/MIR/LATCH sequence after reset
* Phase generator of dsm alone: CLK 5.12 MHz 50 % (0.2 ns edges, first rise at 20 ns), RST_N low
* for the first 2.6 cycles then high (the modulator holds it low >= 64 cycles; the phases and
* the reset state are the same from the second cycle on), 12 cycles in all.
* Loads as the brief of the block gives them: P1 P1E P1S P1X P2 2 pF, P1B P1EB P2B 1 pF (assumed),
* P2D P2DB 0.3 pF, MIRA MIRB 1 pF, LATCH CHOP CHOPB 50 fF, RST 1 pF (assumed).
* Cycle n starts at the CLK rise t_n = 20 ns + n T. All crossings at VDDD/2, found on the saved
* points and interpolated linearly (no meas: its lines would print as figures).
* nonoverlap_ns: min over cycles of P2 rise - P1 fall and of P1 rise (next cycle) - P2 fall.
* p1e_lead_ns: min over cycles of P1 fall - P1E fall. p2d_delay_ns: min over cycles of P2D rise -
*   P2 rise.
* chop_ok: 1 if CHOP = 0 in every reset cycle (RST high at mid P1) and in the first cycle after it,
*   CHOP toggles from each cycle to the next after reset, and CHOP has the same value at the P1
*   rise and at the P2 fall of each cycle (its edge lies in the P2-to-P1 gap).
* mir_ok: 1 if MIRB = MIR and MIRA = not MIR at the P2 rise and at the next P1 fall of each
*   cycle, MIR = CHOP of that cycle (MIRB low, MIRA high during reset), MIRA and MIRB never both
*   above VDDD/2, and at each toggle the break-before-make gap (falling pin to rising pin) is
*   <= 1 ns and the rising pin is above VDDD/2 before P2 rises.
* latch_ok: 1 if LATCH stays low while RST is high, and after reset rises after P1 falls and is
*   low again before P1 rises in each cycle (and P2D falls no later than 0.2 ns after P2).
* period_ns: CHOP rise to the next CHOP rise after reset (2 T expected).

.param tper = 195.3125n
VD vddd 0 {vddd}
VS vss 0 0
VCK clk 0 pulse(0 {vddd} 20n 0.2n 0.2n {tper/2-0.2n} {tper})
VRST rst_n 0 pwl(0 0 {20n+2.6*tper} 0 {20n+2.6*tper+1n} {vddd})
* defined start: the output pins are set near their reset-state values for the operating point
* (without it the operating point fails at ss -20 C: every stepping method gives up)
.nodeset v(p1)=0 v(p1e)=0 v(p1s)=0 v(p1x)=0 v(p2)={vddd} v(p2d)={vddd} v(p1b)={vddd} v(p2b)=0
.nodeset v(mira)={vddd} v(mirb)=0 v(latch)=0 v(rst)={vddd} v(chop)=0
XDUT clk rst_n p1 p1b p1e p1eb p1s p1x p2 p2b p2d p2db chop chopb mira mirb latch rst vddd vss clkgen
C1 p1 0 2p
C2 p1e 0 2p
C3 p1s 0 2p
C4 p1x 0 2p
C5 p2 0 2p
C6 p1b 0 1p
C7 p1eb 0 1p
C8 p2b 0 1p
C9 p2d 0 0.3p
C10 p2db 0 0.3p
C11 mira 0 1p
C12 mirb 0 1p
C13 latch 0 50f
C14 chop 0 50f
C15 chopb 0 50f
C16 rst 0 1p
.save v(p1) v(p1e) v(p2) v(p2d) v(chop) v(mira) v(mirb) v(latch) v(rst) v(vddd)

.control
set noaskquit
tran 0.1n 2.4u
let vh = v(vddd)[0]/2
set vhs = "$&vh"
let n = length(time)
let idx = vector(n)
let gapmin = 1
let leadmin = 1
let p2dmin = 1
let chopok = 1
let mirok = 1
let latok = 1
let cprev = 0
let first = 1
let chr1 = 0
let chr2 = 0
let bothhi = vecmax((v(mira) gt $vhs)*(v(mirb) gt $vhs))
if bothhi gt 0
  let mirok = 0
end
let k = 0
while k lt 10
let tck = 20n + k*195.3125n
let tckf = tck + 97.65625n
let tckn = tck + 195.3125n
let sg = v(p1)
let s = (sg gt $vhs) * (time gt tck)
let i1 = vecmin(idx + (1 - s)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
if i1 lt 1
  let i1 = 1
end
let i0 = i1 - 1
set i1s = "$&i1"
set i0s = "$&i0"
let p1r = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
let sg = v(p1)
let s = (sg lt $vhs) * (time gt tckf)
let i1 = vecmin(idx + (1 - s)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
if i1 lt 1
  let i1 = 1
end
let i0 = i1 - 1
set i1s = "$&i1"
set i0s = "$&i0"
let p1f = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
let sg = v(p1e)
let s = (sg lt $vhs) * (time gt tckf)
let i1 = vecmin(idx + (1 - s)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
if i1 lt 1
  let i1 = 1
end
let i0 = i1 - 1
set i1s = "$&i1"
set i0s = "$&i0"
let p1ef = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
let sg = v(p2)
let s = (sg gt $vhs) * (time gt tckf)
let i1 = vecmin(idx + (1 - s)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
if i1 lt 1
  let i1 = 1
end
let i0 = i1 - 1
set i1s = "$&i1"
set i0s = "$&i0"
let p2r = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
let sg = v(p2d)
let s = (sg gt $vhs) * (time gt tckf)
let i1 = vecmin(idx + (1 - s)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
if i1 lt 1
  let i1 = 1
end
let i0 = i1 - 1
set i1s = "$&i1"
set i0s = "$&i0"
let p2dr = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
let sg = v(p2)
let s = (sg lt $vhs) * (time gt tckn)
let i1 = vecmin(idx + (1 - s)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
if i1 lt 1
  let i1 = 1
end
let i0 = i1 - 1
set i1s = "$&i1"
set i0s = "$&i0"
let p2f = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
let sg = v(p2d)
let s = (sg lt $vhs) * (time gt tckn)
let i1 = vecmin(idx + (1 - s)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
if i1 lt 1
  let i1 = 1
end
let i0 = i1 - 1
set i1s = "$&i1"
set i0s = "$&i0"
let p2df = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
let sg = v(p1)
let s = (sg gt $vhs) * (time gt tckn)
let i1 = vecmin(idx + (1 - s)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
if i1 lt 1
  let i1 = 1
end
let i0 = i1 - 1
set i1s = "$&i1"
set i0s = "$&i0"
let p1rn = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
let g1 = p2r - p1f
let g2 = p1rn - p2f
if g1 lt gapmin
  let gapmin = g1
end
if g2 lt gapmin
  let gapmin = g2
end
let ld = p1f - p1ef
if ld lt leadmin
  let leadmin = ld
end
let dd = p2dr - p2r
if dd lt p2dmin
  let p2dmin = dd
end
if (p2df gt (p2f + 0.2n))
  let latok = 0
end
let i1 = vecmin(idx + (time lt tck + 48.8n)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
set i1s = "$&i1"
let inrst = v(rst)[$i1s] gt $vhs
let i1 = vecmin(idx + (time lt p1r)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
set i1s = "$&i1"
let cp1 = v(chop)[$i1s] gt $vhs
let i1 = vecmin(idx + (time lt p2f - 0.1n)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
set i1s = "$&i1"
let cp2 = v(chop)[$i1s] gt $vhs
let i1 = vecmin(idx + (time lt p2r)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
set i1s = "$&i1"
let mb1 = v(mirb)[$i1s] gt $vhs
let i1 = vecmin(idx + (time lt p2r)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
set i1s = "$&i1"
let ma1 = v(mira)[$i1s] gt $vhs
let i1 = vecmin(idx + (time lt p1f + 195.3125n - 0.5n)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
set i1s = "$&i1"
let mb2 = v(mirb)[$i1s] gt $vhs
let i1 = vecmin(idx + (time lt p1f + 195.3125n - 0.5n)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
set i1s = "$&i1"
let ma2 = v(mira)[$i1s] gt $vhs
if (cp1 ne cp2)
  let chopok = 0
end
if ((mb1 ne cp1) or (mb2 ne cp1) or (ma1 eq mb1) or (ma2 eq mb2))
  let mirok = 0
end
if inrst gt 0
  if cp1 gt 0
    let chopok = 0
  end
  let first = 1
else
  if first gt 0
    if cp1 gt 0
      let chopok = 0
    end
    let first = 0
  else
    if cp1 eq cprev
      let chopok = 0
    end
  end
  let sg = v(latch)
  let s = (sg gt $vhs) * (time gt tckf)
  let i1 = vecmin(idx + (1 - s)*1e9)
  if i1 gt n - 1
    let i1 = n - 1
  end
  if i1 lt 1
    let i1 = 1
  end
  let i0 = i1 - 1
  set i1s = "$&i1"
  set i0s = "$&i0"
  let lr = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
    let sg = v(latch)
  let s = (sg lt $vhs) * (time gt lr)
  let i1 = vecmin(idx + (1 - s)*1e9)
  if i1 gt n - 1
    let i1 = n - 1
  end
  if i1 lt 1
    let i1 = 1
  end
  let i0 = i1 - 1
  set i1s = "$&i1"
  set i0s = "$&i0"
  let lf = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
    if ((lr lt p1f) or (lf gt p1rn))
    let latok = 0
  end
  let sg = v(mira)
  let s = (sg lt $vhs) * (time gt p1f)
  let i1 = vecmin(idx + (1 - s)*1e9)
  if i1 gt n - 1
    let i1 = n - 1
  end
  if i1 lt 1
    let i1 = 1
  end
  let i0 = i1 - 1
  set i1s = "$&i1"
  set i0s = "$&i0"
  let maf = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
    let sg = v(mirb)
  let s = (sg gt $vhs) * (time gt p1f)
  let i1 = vecmin(idx + (1 - s)*1e9)
  if i1 gt n - 1
    let i1 = n - 1
  end
  if i1 lt 1
    let i1 = 1
  end
  let i0 = i1 - 1
  set i1s = "$&i1"
  set i0s = "$&i0"
  let mbr = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
    let sg = v(mirb)
  let s = (sg lt $vhs) * (time gt p1f)
  let i1 = vecmin(idx + (1 - s)*1e9)
  if i1 gt n - 1
    let i1 = n - 1
  end
  if i1 lt 1
    let i1 = 1
  end
  let i0 = i1 - 1
  set i1s = "$&i1"
  set i0s = "$&i0"
  let mbf = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
    let sg = v(mira)
  let s = (sg gt $vhs) * (time gt p1f)
  let i1 = vecmin(idx + (1 - s)*1e9)
  if i1 gt n - 1
    let i1 = n - 1
  end
  if i1 lt 1
    let i1 = 1
  end
  let i0 = i1 - 1
  set i1s = "$&i1"
  set i0s = "$&i0"
  let mar = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
    if ((cp1 gt 0) and (cprev eq 0) and (first eq 0))
    if (((mbr - maf) gt 1n) or (mbr lt maf) or (mbr gt p2r))
      let mirok = 0
    end
  end
  if ((cp1 eq 0) and (cprev gt 0) and (first eq 0))
    if (((mar - mbf) gt 1n) or (mar lt mbf) or (mar gt p2r))
      let mirok = 0
    end
  end
end
let cprev = cp1
let k = k + 1
end
* latch held low during reset (RST high)
let lrs = vecmax((v(latch) gt $vhs)*(v(rst) gt $vhs))
if lrs gt 0
  let latok = 0
end
* CHOP period from its own rising crossings
let t00 = 0
let sg = v(rst)
let s = (sg lt $vhs) * (time gt t00)
let i1 = vecmin(idx + (1 - s)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
if i1 lt 1
  let i1 = 1
end
let i0 = i1 - 1
set i1s = "$&i1"
set i0s = "$&i0"
let trf = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
let sg = v(chop)
let s = (sg gt $vhs) * (time gt trf)
let i1 = vecmin(idx + (1 - s)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
if i1 lt 1
  let i1 = 1
end
let i0 = i1 - 1
set i1s = "$&i1"
set i0s = "$&i0"
let cr1 = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
let sg = v(chop)
let s = (sg lt $vhs) * (time gt cr1)
let i1 = vecmin(idx + (1 - s)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
if i1 lt 1
  let i1 = 1
end
let i0 = i1 - 1
set i1s = "$&i1"
set i0s = "$&i0"
let cf1 = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
let sg = v(chop)
let s = (sg gt $vhs) * (time gt cf1)
let i1 = vecmin(idx + (1 - s)*1e9)
if i1 gt n - 1
  let i1 = n - 1
end
if i1 lt 1
  let i1 = 1
end
let i0 = i1 - 1
set i1s = "$&i1"
set i0s = "$&i0"
let cr2 = time[$i0s] + ($vhs - sg[$i0s])*(time[$i1s] - time[$i0s])/(sg[$i1s] - sg[$i0s] + 1e-15)
let gapns = gapmin*1e9
let leadns = leadmin*1e9
let p2dns = p2dmin*1e9
let perns = (cr2 - cr1)*1e9
echo "nonoverlap_ns = $&gapns"
echo "p1e_lead_ns = $&leadns"
echo "p2d_delay_ns = $&p2dns"
echo "chop_ok = $&chopok"
echo "mir_ok = $&mirok"
echo "latch_ok = $&latok"
echo "period_ns = $&perns"
.endc
.end
