andeye thdac bench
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
* The levels come from the DAC under test's DC sweep at each slicer's code.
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

* data from the pad through pad_esd and the CTLE, as rx_slice wires it, on their own supply so
* that power_uw stays the DAC's
* The driver holds the pad at 0.75 vdd plus a level that the control section sets, through
* 40 ohm. The CTLE's common mode and its output impedance follow the corner.
vddc vddc 0 {vdd}
ibias vddc ibias dc 50u
vdcm dcm 0 {0.75*vdd}
vlev src dcm pwl(0 0 1 0)
rsrc src pad 40
xpad pad core vddc 0 pad_esd
xctle core ref inp inn ibias vddc 0 ctle
* wire: CTLE to six slicers
cwi inp 0 20f
cwn2 inn 0 20f
* Solve with KLU, a fifth faster here than Sparse 1.3; this deck runs no .noise
* Integrate with gear: with the pad's diodes on the data, trapezoidal steps failed at ff_slow_rc
.options method=gear klu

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
  echo thdac: e0 e2 o0 o1 o2 at the ss lane codes 32 97 31 64 97
else
  if vddv > 1.23
    compose codes values 36 92 36 63 93
    echo thdac: e0 e2 o0 o1 o2 at the ff lane codes 36 92 36 63 93
  else
    echo thdac: e0 e2 o0 o1 o2 at the tt lane codes 34 94 34 63 95
  end
end

* Tabulate thp - thn over all codes at DC
let dth = vector(128) * 0
let pdac = vector(128) * 0
let vtp = vector(128) * 0
let vtn = vector(128) * 0
dc vcode 0 127 1
let nd = length(v(thp))
if nd <> 128
  echo thdac bench: ERROR the DC sweep gave $&nd codes, not 128; no figures printed
  quit 1
end
let k = 0
while k < 128
  let dth[k] = v(thp)[k] - v(thn)[k]
  let pdac[k] = -i(vdd)[k] * vddv
  let vtp[k] = v(thp)[k]
  let vtn[k] = v(thn)[k]
  let k = k + 1
end
destroy all

* Tabulate the CTLE's DC curve, outp - outn against the pad's level
let nl = 181
let lin = vector(nl) * 0
let lout = vector(nl) * 0
let cmo = 0
dc vlev -0.45 0.45 0.005
if length(v(inp)) <> nl
  echo thdac bench: ERROR the CTLE's DC sweep gave the wrong number of points; no figures printed
  quit 1
end
let k = 0
while k < nl
  let lin[k] = v(src)[k] - v(dcm)[k]
  let lout[k] = v(inp)[k] - v(inn)[k]
  let k = k + 1
end
let cmo = (v(inp)[90] + v(inn)[90]) / 2
destroy all
let g0 = (lout[91] - lout[89]) / (lin[91] - lin[89])
echo thdac: CTLE output common mode $&cmo V, DC gain $&g0 at the pad's common mode

* Set the other slicers' levels at their codes
let k = codes[0]
let e1 = vtp[k]
let e2 = vtn[k]
alter vte0p dc = $&e1
alter vte0n dc = $&e2
let k = codes[1]
let e1 = vtp[k]
let e2 = vtn[k]
alter vte2p dc = $&e1
alter vte2n dc = $&e2
let k = codes[2]
let e1 = vtp[k]
let e2 = vtn[k]
alter vto0p dc = $&e1
alter vto0n dc = $&e2
let k = codes[3]
let e1 = vtp[k]
let e2 = vtn[k]
alter vto1p dc = $&e1
alter vto1n dc = $&e2
let k = codes[4]
let e1 = vtp[k]
let e2 = vtn[k]
alter vto2p dc = $&e1
alter vto2n dc = $&e2

* List the table for the model's block run
let k = 0
while k < 128
  let e1 = dth[k]
  echo "dac $&k $&e1"
  let k = k + 1
end

* Find the trip points at the slicer input
* Two searches run side by side, for the trip after a 0 (up) and after a 1 (down). Each run
* holds four decisions: a forced 0, the up probe, a forced 1 and the down probe, so that each probe
* follows a full decision the same way and falls on the same phase of clkgen's dividers, whose
* ck4 edge comes with every fourth sampling edge. A search probes the pad at its aimed level,
* then steps out from it, doubling, until it holds a 0 below and a 1 above, then bisects to
* 50 uV; the trip is outp - outn where ck_e crosses vdd/2, between its last 0 and its last 1.
* A forced level lies 10 mV past every bound; a forced decision that comes out wrong before
* that side holds a bound moves the aim 5 mV past it, not 10, and doubles the forced margin, so
* that the next forced decisions do not land on the same two levels. With two bits crossed the
* first decision after the operating point tripped over 5 mV from the third, and a fixed margin
* swung the aim between two levels until the run limit.
let frc = 10e-3
let res = 50e-6
let tstp = 25e-12
let nrun = 30
compose tcodes values 64 63 96 112 32 16
let ntc = length(tcodes)
let trip = vector(ntc) * 0
let hyst = vector(ntc) * 0
let kick = vector(ntc) * 0
let ecode = vector(128) * 0 + 9
let sl = vector(2) * 0
let sh = vector(2) * 0
let shl = vector(2) * 0
let shh = vector(2) * 0
let sg = vector(2) * 0
let qs = vector(4) * 0
let j = 0
while j < ntc
  let c = tcodes[j]
  alter vcode dc = $&c

  * Aim at the nearest measured code's referral, moved by the slope between the two nearest
  * Take the slope over the DAC's level, not its code: with two bits crossed, code 32 lies far
  * from half way, and the aim at code 0 fell 10 mV off, on a forced level.
  let cen = dth[c]
  let gal = 0.8e-3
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
  if d2 < 200
    if abs(dth[c1] - dth[c2]) > 1e-3
      let cen = dth[c] + ecode[c1] + (ecode[c1] - ecode[c2]) * (dth[c] - dth[c1]) / (dth[c1] - dth[c2])
    else
      let cen = dth[c] + ecode[c1] + (ecode[c1] - ecode[c2]) * (c - c1) / (c1 - c2)
    end
  end

  * Carry the aim back to the pad through the CTLE's DC curve
  let cin = lin[0]
  if cen > lout[nl - 1]
    let cin = lin[nl - 1]
  end
  let k = 0
  while k < nl - 1
    if lout[k] <= cen & lout[k + 1] > cen
      let cin = lin[k] + (cen - lout[k]) * (lin[k + 1] - lin[k]) / (lout[k + 1] - lout[k])
    end
    let k = k + 1
  end
  let cen = cin

  * Start both searches at the aim, in the pad's level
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
  let ol = vector(2) * 0
  let oh = vector(2) * 0
  let os = vector(2) * 0
  let fm = frc
  let runs = 0
  let kx = 0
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
    let p0 = 2 * flo
    let p1 = pl[0]
    let p2 = 2 * fhi
    let p3 = pl[1]

    * Hold a forced 0, the up probe, a forced 1 and the down probe at the pad
    alter @vlev[pwl] = [ 0 $&p0 1.12e-9 $&p0 1.14e-9 $&p1 2.12e-9 $&p1 2.14e-9 $&p2 3.12e-9 $&p2 3.14e-9 $&p3 ]
    tran $&tstp 4.2e-9
    linearize v(q) v(thp) v(thn) v(inp) v(inn) v(ck_e)

    * Read outp - outn where ck_e crosses vdd/2 at each probe's edge
    let dd = v(inp) - v(inn)
    let cke = v(ck_e)
    let s = 0
    while s < 2
      let kc = floor((1.3e-9 + 2e-9 * s) / tstp)
      while cke[kc + 1] < hv & kc < floor((1.8e-9 + 2e-9 * s) / tstp)
        let kc = kc + 1
      end
      if cke[kc + 1] < hv
        echo thdac bench: ERROR code $&c no ck_e edge near its probe; no figures printed
        quit 1
      end
      let fr = (hv - cke[kc]) / (cke[kc + 1] - cke[kc])
      let os[s] = dd[kc] + fr * (dd[kc + 1] - dd[kc])
      let s = s + 1
    end
    let qs[0] = v(q)[floor(1.45e-9 / tstp + 0.5)]
    let qs[1] = v(q)[floor(2.45e-9 / tstp + 0.5)]
    let qs[2] = v(q)[floor(3.45e-9 / tstp + 0.5)]
    let qs[3] = v(q)[floor(4.2e-9 / tstp + 0.5)]
    let k = 1
    while k < 4
      let ik = floor((k + 0.5e-9 / 1e-9) * 1e-9 / tstp + 0.5)
      let kv = v(thp)[ik] - v(thn)[ik] - dth[c]
      if abs(kv) > abs(kx)
        let kx = kv
      end
      let k = k + 2
    end
    destroy all
    let runs = runs + 1
    let e1 = pl[0] * 1e3
    let e2 = pl[1] * 1e3
    let e3 = flo * 2e3
    let e4 = fhi * 2e3
    let e5 = os[0] * 1e3
    let e6 = os[1] * 1e3
    echo thdac code $&c run $&runs: probes $&e1 $&e2 mV at the pad, $&e5 $&e6 mV at the slicers, forced $&e3 $&e4 mV, decisions $&qs
    if runs > nrun
      echo thdac bench: ERROR code $&c searches not done in $&nrun runs; no figures printed
      quit 1
    end

    * Check the forced decisions: a wrong one before that side holds a bound moves the aim
    let wrong = 0
    if qs[0] > hv
      if shl[0] + shl[1] > 0
        echo thdac bench: ERROR code $&c a forced 0 came out 1; no figures printed
        quit 1
      end
      let wrong = -1
    end
    if qs[2] < hv
      if shh[0] + shh[1] > 0
        echo thdac bench: ERROR code $&c a forced 1 came out 0; no figures printed
        quit 1
      end
      let wrong = 1
    end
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
            let oh[s] = os[s]
            let shh[s] = 1
          else
            let sl[s] = pl[s]
            let ol[s] = os[s]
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

  * Keep the mean of both searches, as outp - outn at the probes' edges
  let tu = (ol[0] + oh[0]) / 2
  let td = (ol[1] + oh[1]) / 2
  let trip[j] = (tu + td) / 2
  let hyst[j] = tu - td
  let kick[j] = kx
  let ecode[c] = trip[j] - dth[c]

  * Echo the code's trip, in volts for the model and in mV
  let e1 = trip[j]
  let e2 = hyst[j]
  echo "trip $&c $&e1 $&e2 $&runs"
  let e1 = dth[c] * 1e3
  let e2 = trip[j] * 1e3
  let e3 = kick[j] * 1e3
  let e4 = hyst[j] * 1e3
  let e5 = ecode[c] * 1e3
  echo thdac code $&c: dac $&e1 mV, trip at the slicer input $&e2 mV, $&e5 mV from the dac, after a 0 less after a 1 by $&e4 mV, thp - thn at a deciding edge off its DC value by $&e3 mV, $&runs runs
  let j = j + 1
end

* Refer every code to the slicer input, the referral interpolated between measured codes
* The trips of codes 0 and 127 lie beyond the CTLE's swing at fast and at slow cold corners, so
* the referral beyond codes 16 and 112 continues the line of the last two measured codes; the
* kick it carries grows near linearly with the level.
let mc = vector(128) * 0
let nm = 0
let k = 0
while k < 128
  if ecode[k] < 1
    let mc[nm] = k
    let nm = nm + 1
  end
  let k = k + 1
end
if nm < 3 | mc[0] > 16 | mc[nm - 1] < 112
  echo thdac bench: ERROR codes 16 and 112 not both measured; no figures printed
  quit 1
end
let thin = vector(128) * 0
let ca = mc[0]
let cb = mc[1]
let c = 0
while c < ca
  let thin[c] = dth[c] + ecode[ca] + (ecode[cb] - ecode[ca]) * (c - ca) / (cb - ca)
  let c = c + 1
end
let ca = mc[nm - 2]
let cb = mc[nm - 1]
let c = cb + 1
while c < 128
  let thin[c] = dth[c] + ecode[cb] + (ecode[cb] - ecode[ca]) * (c - cb) / (cb - ca)
  let c = c + 1
end
let m = 0
while m < nm - 1
  let ca = mc[m]
  let cb = mc[m + 1]
  let c = ca
  while c <= cb
    let ec = ecode[ca] + (ecode[cb] - ecode[ca]) * (c - ca) / (cb - ca)
    let thin[c] = dth[c] + ec
    let c = c + 1
  end
  let m = m + 1
end

* Take the steps between adjacent codes
let st = vector(127) * 0
let c = 0
while c < 127
  let st[c] = thin[c+1] - thin[c]
  let c = c + 1
end

* Pick the figures
let step_mv = maximum(st) * 1e3
let step_min_mv = minimum(st) * 1e3
let reach_up_mv = thin[127] * 1e3
let reach_down_mv = -thin[0] * 1e3
let zero_mv = thin[64] * 1e3
let kick_max_mv = maximum(abs(kick)) * 1e3
let hyst_max_mv = maximum(abs(hyst)) * 1e3
let gain_dc = (thin[127] - thin[0]) / (dth[127] - dth[0])

* Echo the largest kick, memory and the referral's gain
echo thdac: largest move of thp - thn from its DC value at a deciding edge $&kick_max_mv mV
echo thdac: largest memory of the last decision at a trip $&hyst_max_mv mV
echo thdac: trip span over DAC span, codes 0 to 127, $&gain_dc

* Print the figures
let power_uw = mean(pdac) * 1e6
print step_mv
print reach_up_mv
print reach_down_mv
print step_min_mv
print zero_mv
print power_uw

* Write the table
let c = 0
echo "code dac_mv slicer_in_mv" > thdac_table.txt
while c < 128
  let a1 = dth[c] * 1e3
  let a2 = thin[c] * 1e3
  echo "$&c $&a1 $&a2" >> thdac_table.txt
  let c = c + 1
end
.endc
.end
