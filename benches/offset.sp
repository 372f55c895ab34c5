andeye offset bench
.param vcm = {0.625*vdd}
.csparam vddv = {vdd}
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}

* code bits from a code voltage, through 1 kohm
.subckt codebits code d0 d1 d2 d3 d4 d5 d6
bb0 b0 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 1) - 2 * floor(floor(v(code) + 0.5) / 2))
bb1 b1 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
bb2 b2 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8))
bb3 b3 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 8) - 2 * floor(floor(v(code) + 0.5) / 16))
bb4 b4 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 16) - 2 * floor(floor(v(code) + 0.5) / 32))
bb5 b5 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 32) - 2 * floor(floor(v(code) + 0.5) / 64))
bb6 b6 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 64) - 2 * floor(floor(v(code) + 0.5) / 128))
rb0 b0 d0 1k
rb1 b1 d1 1k
rb2 b2 d2 1k
rb3 b3 d3 1k
rb4 b4 d4 1k
rb5 b5 d5 1k
rb6 b6 d6 1k
.ends codebits

* a slicer of the slice at its trained code, its DAC's output network, wires and demux4 input
* Stand a Thevenin source in for each static DAC's ladder, so that five ladders of 100 devices
* leave the run. A 1 uA dc current into thpc of thdac at code 64 moves it by 11.56 / 12.91 /
* 10.33 kohm at tt / ss / ff, and rppd 1u x 44.71u measures 11.56 / 12.90 / 10.34 kohm.
.subckt trained vtp vtn ck inp inn vdd
xrtp vtp thpc 0 rppd w=1u l=44.71u b=0
xrtn vtn thnc 0 rppd w=1u l=44.71u b=0
xcp thpc 0 cap_cmim w=27u l=27u
xcn thnc 0 cap_cmim w=27u l=27u
xrop thpc thp 0 rppd w=1u l=1.67u b=0
xron thnc thn 0 rppd w=1u l=1.67u b=0
cwp thp 0 5f
cwn thn 0 5f
xs inp inn thp thn ck q qb vdd 0 slicer
cq q 0 8f
cqb qb 0 8f
.ends trained

* slicer under test (e1) and its DAC, the DAC alone on vdd
vcode code 0 64
xbits code d0 d1 d2 d3 d4 d5 d6 codebits
xdac d0 d1 d2 d3 d4 d5 d6 thp thn vdd 0 thdac
cwp thp 0 5f
cwn thn 0 5f
xs inp inn thp thn ck_e q qb vdds 0 slicer
cq q 0 8f
cqb qb 0 8f

* the other five slicers on the same data, codes set by the control section
* Bank O changes phase at this edge and takes back part of bank E's kick (trip span 1.04 against
* 1.14 x the DAC's at tt with the StrongARM slicer). Its share follows the level under test, with
* no step where bank O's own decisions flip (codes 63 and 95).
* The levels come from the DAC under test at each slicer's code, one operating point each.
vte0p te0p 0 {vcm}
vte0n te0n 0 {vcm}
vte2p te2p 0 {vcm}
vte2n te2n 0 {vcm}
vto0p to0p 0 {vcm}
vto0n to0n 0 {vcm}
vto1p to1p 0 {vcm}
vto1n to1n 0 {vcm}
vto2p to2p 0 {vcm}
vto2n to2n 0 {vcm}
xe0 te0p te0n ck_e inp inn vdds trained
xe2 te2p te2n ck_e inp inn vdds trained
xo0 to0p to0n ck_o inp inn vdds trained
xo1 to1p to1n ck_o inp inn vdds trained
xo2 to2p to2n ck_o inp inn vdds trained

* clock through clkgen's bank drivers, decisions near 0.5 ns + k ns
* The source leads by clkgen's typical 160 ps, so that ck_e crosses vdd/2 near 0.525 ns + k ns
* at every corner (0.49 to 0.59 ns).
vck ckx 0 pulse(0 {vdd} 0.34n 50p 50p 450p 1n)
rck ckx ckin 100
xcg ckin ck_e ck_o ck2_e ck2_o ck4 ck250 vdds 0 clkgen
.ic v(xcg.c2)=0 v(xcg.c4)=0
* three demux4 clocks and wire on each bank clock, 145 fF less three slicers' 22 fF
cle ck_e 0 79f
clo ck_o 0 79f
cl2e ck2_e 0 20f
cl2o ck2_o 0 20f
cl4 ck4 0 20f
cl250 ck250 0 40f

* data with the CTLE's output impedance, set by the control section
* An AC run of ip/ctle.sp at vcm, a differential current into outp and outn, gives 629 / 698 /
* 566 ohm a side at tt / ss / ff and 17 to 22 fF of its own from 1 to 2.5 GHz. Its load's rppd
* 2u x 4.6u is 630 / 697 / 568 ohm at those corners, so it tracks the corner.
vcm cm 0 {vcm}
vhp ipx cm pwl(0 0 1 0)
vhn cm inx pwl(0 0 1 0)
xrip ipx inp 0 rppd w=2u l=4.6u b=0
xrin inx inn 0 rppd w=2u l=4.6u b=0
cop inp 0 20f
con inn 0 20f
* wire: CTLE to six slicers
cwi inp 0 20f
cwn2 inn 0 20f
* Solve with KLU, a fifth faster here than Sparse 1.3; this deck runs no .noise
.option klu

.control
set noaskquit

* Go straight to gmin stepping: clkgen's dividers hold nodes that no path sets at DC, so the
* first Newton attempt of every operating point fails
option noopiter
let hv = vddv/2

* Set the other slicers' trained codes (lane runs of cccabd3)
compose codes values 34 94 34 63 95
if vddv < 1.17
  compose codes values 32 97 31 64 97
  echo offset: e0 e2 o0 o1 o2 at the ss lane codes 32 97 31 64 97
else
  if vddv > 1.23
    compose codes values 36 92 36 63 93
    echo offset: e0 e2 o0 o1 o2 at the ff lane codes 36 92 36 63 93
  else
    echo offset: e0 e2 o0 o1 o2 at the tt lane codes 34 94 34 63 95
  end
end

* Set the other slicers' levels from the DAC under test at their codes
let dth = vector(128) * 0
let lvp = vector(5) * 0
let lvn = vector(5) * 0
let j = 0
while j < 5
  let c = codes[j]
  alter vcode dc = $&c
  op
  let lvp[j] = v(thp)
  let lvn[j] = v(thn)
  let dth[c] = v(thp) - v(thn)
  destroy all
  let e1 = lvp[j]
  let e2 = lvn[j]
  if j = 0
    alter vte0p dc = $&e1
    alter vte0n dc = $&e2
  end
  if j = 1
    alter vte2p dc = $&e1
    alter vte2n dc = $&e2
  end
  if j = 2
    alter vto0p dc = $&e1
    alter vto0n dc = $&e2
  end
  if j = 3
    alter vto1p dc = $&e1
    alter vto1n dc = $&e2
  end
  if j = 4
    alter vto2p dc = $&e1
    alter vto2n dc = $&e2
  end
  let j = j + 1
end

* Measure thp - thn at codes 0, 64 and 127
compose dcodes values 0 64 127
let j = 0
while j < 3
  let c = dcodes[j]
  alter vcode dc = $&c
  op
  let dth[c] = v(thp) - v(thn)
  destroy all
  let j = j + 1
end

* Predict one code's step at the slicer input from the DAC's, refined as codes are measured
let st = (dth[127] - dth[0]) / 127

* Find the trip points at the slicer input
* Two searches run side by side, for the trip after a 0 (up) and after a 1 (down), as in the
* thdac bench, here to 0.1 mV.
let frc = 10e-3
let res = 0.1e-3
let tstp = 25e-12
let nrun = 30
let ecode = vector(128) * 0 + 9
let trip = vector(128) * 0 + 9
let hyst = vector(128) * 0
let sl = vector(2) * 0
let sh = vector(2) * 0
let shl = vector(2) * 0
let shh = vector(2) * 0
let sg = vector(2) * 0
let qs = vector(4) * 0
compose targets values -130e-3 0 130e-3
compose torder values 2 3 1
let tcode = vector(3) * 0
let terr = vector(3) * 0

* Measure code 64, then each target at its predicted code, re-predicted while two codes or
* more off, and at codes stepped towards it until two adjacent codes straddle it
let stage = 0
let sub = 0
let npred = 0
let c = 64
let cprev = 64
let dir = 0
let nstep = 0
while stage < 4
  * Find the trip of a code not measured yet
  if trip[c] > 1
    alter vcode dc = $&c
    if dth[c] = 0
      op
      let dth[c] = v(thp) - v(thn)
      destroy all
    end

    * Aim at the nearest measured code's referral, moved by the slope between the two nearest
    let cen = dth[c]
    let gal = 3.2e-3
    let d1 = 200
    let d2 = 200
    let c1 = 0
    let c2 = 0
    let k = 0
    while k < 128
      if ecode[k] < 1
        if abs(k - c) < d1
          let d2 = d1
          let c2 = c1
          let d1 = abs(k - c)
          let c1 = k
        else
          if abs(k - c) < d2
            let d2 = abs(k - c)
            let c2 = k
          end
        end
      end
      let k = k + 1
    end
    if d1 < 200
      let cen = dth[c] + ecode[c1]
      let gal = 0.25e-3 + 0.01e-3 * d1
    end
    * Take the slope over the DAC's level, not its code, as the thdac bench does
    if d2 < 200
      if abs(dth[c1] - dth[c2]) > 1e-3
        let cen = dth[c] + ecode[c1] + (ecode[c1] - ecode[c2]) * (dth[c] - dth[c1]) / (dth[c1] - dth[c2])
      else
        let cen = dth[c] + ecode[c1] + (ecode[c1] - ecode[c2]) * (c - c1) / (c1 - c2)
      end
    end

    * Start both searches at the aim
    let sl[0] = cen
    let sh[0] = cen
    let shl[0] = 0
    let shh[0] = 0
    let sg[0] = gal
    let sl[1] = cen
    let sh[1] = cen
    let shl[1] = 0
    let shh[1] = 0
    let sg[1] = gal
    let sdone = vector(2) * 0
    let pl = vector(2) * 0
    let fm = frc
    let runs = 0
    while sdone[0] + sdone[1] < 2
      * Take each search's next level, and forced levels past every bound and probe
      let s = 0
      while s < 2
        let pl[s] = (sl[s] + sh[s]) / 2
        if shl[s] = 1 & shh[s] = 0
          let pl[s] = sl[s] + sg[s]
        end
        if shl[s] = 0 & shh[s] = 1
          let pl[s] = sh[s] - sg[s]
        end
        let s = s + 1
      end
      let flo = minimum(sl)
      let fhi = maximum(sh)
      if minimum(pl) < flo
        let flo = minimum(pl)
      end
      if maximum(pl) > fhi
        let fhi = maximum(pl)
      end
      let flo = (flo - fm) / 2
      let fhi = (fhi + fm) / 2
      let hu = pl[0] / 2
      let hd = pl[1] / 2

      * Hold a forced 0, the up probe, a forced 1 and the down probe
      alter @vhp[pwl] = [ 0 $&flo 1.12e-9 $&flo 1.14e-9 $&hu 2.12e-9 $&hu 2.14e-9 $&fhi 3.12e-9 $&fhi 3.14e-9 $&hd ]
      alter @vhn[pwl] = [ 0 $&flo 1.12e-9 $&flo 1.14e-9 $&hu 2.12e-9 $&hu 2.14e-9 $&fhi 3.12e-9 $&fhi 3.14e-9 $&hd ]
      tran $&tstp 4.2e-9
      linearize v(q)
      let qs[0] = v(q)[floor(1.45e-9 / tstp + 0.5)]
      let qs[1] = v(q)[floor(2.45e-9 / tstp + 0.5)]
      let qs[2] = v(q)[floor(3.45e-9 / tstp + 0.5)]
      let qs[3] = v(q)[floor(4.2e-9 / tstp + 0.5)]
      destroy all
      let runs = runs + 1
      if runs > nrun
        echo offset bench: ERROR code $&c searches not done in $&nrun runs; no figures printed
        quit 1
      end

      * Check the forced decisions: a wrong one before that side holds a bound moves the aim
      let wrong = 0
      if qs[0] > hv
        if shl[0] + shl[1] > 0
          echo offset bench: ERROR code $&c a forced 0 came out 1; no figures printed
          quit 1
        end
        let wrong = -1
      end
      if qs[2] < hv
        if shh[0] + shh[1] > 0
          echo offset bench: ERROR code $&c a forced 1 came out 0; no figures printed
          quit 1
        end
        let wrong = 1
      end
      * Double the forced margin after a wrong forced decision, so that the forced decisions do
      * not swing between the same two levels until the run limit (sample 4, code 98).
      if wrong <> 0
        let cen = 2 * flo - fm / 2
        if wrong > 0
          let cen = 2 * fhi + fm / 2
        end
        let fm = 2 * fm
        let s = 0
        while s < 2
          let sl[s] = cen
          let sh[s] = cen
          let shl[s] = 0
          let shh[s] = 0
          let sg[s] = 2 * sg[s]
          let s = s + 1
        end
      else
        * Narrow each search by its probe
        let s = 0
        while s < 2
          if sdone[s] = 0
            if qs[2 * s + 1] > hv
              let sh[s] = pl[s]
              let shh[s] = 1
            else
              let sl[s] = pl[s]
              let shl[s] = 1
            end
            if shl[s] = 0 | shh[s] = 0
              let sg[s] = 2 * sg[s]
            end
            if shl[s] = 1 & shh[s] = 1
              if sh[s] - sl[s] <= res
                let sdone[s] = 1
              end
            end
          end
          let s = s + 1
        end
      end
    end

    * Keep the mean of both searches
    let tu = (sl[0] + sh[0]) / 2
    let td = (sl[1] + sh[1]) / 2
    let trip[c] = (tu + td) / 2
    let hyst[c] = tu - td
    let ecode[c] = trip[c] - dth[c]
    let e1 = trip[c] * 1e3
    let e2 = hyst[c] * 1e3
    echo offset code $&c: trip at the slicer input $&e1 mV, after a 0 less after a 1 by $&e2 mV, $&runs runs

    * Refine the step from the two measured codes farthest apart
    let clo = 127
    let chi = 0
    let k = 0
    while k < 128
      if ecode[k] < 1
        if k < clo
          let clo = k
        end
        if k > chi
          let chi = k
        end
      end
      let k = k + 1
    end
    if chi - clo >= 8
      let st = (trip[chi] - trip[clo]) / (chi - clo)
    end
  end

  * Choose the next job
  let jump = -1
  if stage = 0
    let stage = 1
    let sub = 0
    let npred = 0
  else
    let tg = targets[torder[stage - 1] - 1]
    if sub = 0
      * Re-predict from the measured code, or step from it towards the target
      let cj = c + floor((tg - trip[c]) / st + 0.5)
      if abs(cj - c) >= 2 & npred < 3
        let jump = cj
        let npred = npred + 1
      else
        let sub = 1
        let nstep = 0
        if trip[c] > tg
          let dir = -1
        else
          let dir = 1
        end
      end
    else
      let nstep = nstep + 1
      * Take the nearer of two adjacent codes that straddle the target
      if (trip[c] - tg) * (trip[cprev] - tg) <= 0
        let ti = torder[stage - 1] - 1
        let tcode[ti] = c
        if abs(trip[cprev] - tg) < abs(trip[c] - tg)
          let tcode[ti] = cprev
        end
        let ct = tcode[ti]
        let terr[ti] = trip[ct] - tg
        let stage = stage + 1
        let sub = 0
        let npred = 0
      else
        if nstep >= 6
          echo offset bench: ERROR no code within 6 steps brackets the target; no figures printed
          quit 1
        end
      end
    end
  end

  * Set the next code
  if stage < 4
    let tg = targets[torder[stage - 1] - 1]
    if sub = 0
      let c = 64 + floor((tg - trip[64]) / st + 0.5)
      if jump >= 0
        let c = jump
      end
    else
      let cprev = c
      let c = c + dir
    end
    if c < 0 | c > 127
      echo offset bench: ERROR a target lies beyond codes 0 to 127; no figures printed
      quit 1
    end
  end
end

* Print the figures
let raw_mv = trip[64] * 1e3
let trim_error_mv = maximum(abs(terr)) * 1e3
let code_lo = tcode[0]
let code_mid = tcode[1]
let code_hi = tcode[2]
let err_lo_mv = terr[0] * 1e3
let err_mid_mv = terr[1] * 1e3
let err_hi_mv = terr[2] * 1e3
let e1 = st * 1e3
echo offset: step at the slicer input from the codes measured $&e1 mV
print raw_mv
print trim_error_mv
print code_lo
print code_mid
print code_hi
print err_lo_mv
print err_mid_mv
print err_hi_mv
.endc
.end
