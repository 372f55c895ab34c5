* thdac bench: threshold DAC with its slicer as load, threshold referred to the slicer input
*
* Rows: dac_step (thdac.step_mv), dac_reach_up (thdac.reach_up_mv), dac_reach_down
* (thdac.reach_down_mv), at every corner. Also printed: step_min_mv, zero_mv, power_uw.
* Only these six are printed as 'name = number'; every other line is worded without '='.
*
* What is measured, exactly (all 128 codes at the slicer input do not fit in a minute):
* 1. DC: the DAC's thp - thn at all 128 codes, loaded by the slicer's threshold gates and the
*    5 fF wires (operating point of this whole deck with the slicer in precharge).
* 2. Trip points at the slicer input, at the codes in 'tcodes' below: the slicer clocked at
*    1 GHz (50 ps edges, 100 ohm driver), data through 500 ohm (the CTLE's output impedance)
*    into 20 fF of wire, common mode 0.625 vdd. Each run of four decisions holds the data
*    for one decision each at: a value 'frc' below the search bracket (the slicer must
*    decide 0), the up-search's probe (decided after a 0), a value 'frc' above the bracket
*    (must decide 1), the down-search's probe (decided after a 1). Two bisections run side by
*    side, one on each probe, from a bracket of +-brk (3.2 mV) around the expected trip (the
*    DC value plus the referral error predicted from the codes already measured) down to
*    2 brk / 2^nbis (0.025 mV). The trip point is the mean of the two; their difference (the
*    slicer's memory of its last decision) is echoed per code. A search that ends at an edge
*    of its bracket, or a forcing decision that comes out wrong, moves the bracket by 1.5 brk
*    towards the trip and starts again (at most 4 brackets per code).
* 3. Referral: e(code) = trip - (thp - thn) at the measured codes; between them e is
*    interpolated linearly. The slicer-input threshold of every other code is
*    (thp - thn) + e(code). step_mv and step_min_mv are the largest and smallest differences of
*    adjacent codes of that table; reach_up_mv is the trip at code 127, reach_down_mv the
*    magnitude of the trip at code 0, zero_mv the trip at code 64 (all measured, not
*    interpolated). The step 63/64 (the MSB carry of the binary ladder) is measured at the
*    slicer input directly; the carries 31/32 and 95/96 are the DC table's step plus the
*    interpolated referral.
* 4. power_uw: the DAC's own supply, mean over the 128 codes at DC (its only current).
* A trip point not found in 4 brackets fails the run at once (exit code 1, no figures printed).
* Writes thdac_table.txt (code, thp - thn, threshold at the slicer input, in mV) in the run folder.
.param vcm = {0.625*vdd}
.csparam vddv = {vdd}
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
* code bits from the logic: CMOS levels through 1 kohm
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
rb0 b0 d0 1k
rb1 b1 d1 1k
rb2 b2 d2 1k
rb3 b3 d3 1k
rb4 b4 d4 1k
rb5 b5 d5 1k
rb6 b6 d6 1k
xdac d0 d1 d2 d3 d4 d5 d6 thp thn vdd 0 thdac
cwp thp 0 5f
cwn thn 0 5f
* the slicer: its own supply; q loaded by one demux4 input (3 fF) + 5 fF wire, qb the same
xs inp inn thp thn clk q qb vdds 0 slicer
cq q 0 8f
cqb qb 0 8f
* 1 GHz clock, 50 ps edges; decision (rising) edges at 0.5 ns + k ns
vck ckx 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rck ckx clk 100
* data: inp - inn = 2 h, common mode vcm, h stepped in the clock's low phase (k ns + 50 ps)
* by the control section; through 500 ohm into 20 fF of wire each
vcm cm 0 {vcm}
vhp ipx cm pwl(0 0 1 0)
vhn cm inx pwl(0 0 1 0)
rip ipx inp 500
rin inx inn 500
cwi inp 0 20f
cwn2 inn 0 20f
.control
set noaskquit
let hv = vddv/2
* ---- 1. DC table of thp - thn over all codes
let dth = vector(128)
let pdac = vector(128)
let c = 0
while c < 128
  let bb = c
  let k = 0
  while k < 7
    let bit = (bb % 2) * vddv
    alter vb$&k dc = $&bit
    let bb = floor(bb / 2)
    let k = k + 1
  end
  op
  let dth[c] = v(thp) - v(thn)
  let pdac[c] = -i(vdd) * vddv
  destroy all
  let c = c + 1
end
* ---- 2. trip points at the slicer input
let brk = 3.2e-3
let nbis = 8
let frc = 10e-3
let tstp = 25e-12
compose tcodes values 64 63 96 127 32 0
let ntc = length(tcodes)
let trip = vector(ntc) * 0
let hyst = vector(ntc) * 0
let kick = vector(ntc) * 0
let qs = vector(4)
let kks = vector(2)
let bad = 0
let e64 = 0
let rho = 0
let rhod = 0
let j = 0
while j < ntc
  let c = tcodes[j]
  let bb = c
  let k = 0
  while k < 7
    let bit = (bb % 2) * vddv
    alter vb$&k dc = $&bit
    let bb = floor(bb / 2)
    let k = k + 1
  end
  let cen = dth[c] + e64 + rho * dth[c]
  let done = 0
  let att = 0
  while done < 1
    let lou = cen - brk
    let hiu = cen + brk
    let lod = cen - brk
    let hid = cen + brk
    let flo = (cen - brk - frc) / 2
    let fhi = (cen + brk + frc) / 2
    let wrong = 0
    let it = 0
    while it < nbis
      let hu = (lou + hiu) / 4
      let hd = (lod + hid) / 4
      alter @vhp[pwl] = [ 0 $&flo 1.05e-9 $&flo 1.07e-9 $&hu 2.05e-9 $&hu 2.07e-9 $&fhi 3.05e-9 $&fhi 3.07e-9 $&hd ]
      alter @vhn[pwl] = [ 0 $&flo 1.05e-9 $&flo 1.07e-9 $&hu 2.05e-9 $&hu 2.07e-9 $&fhi 3.05e-9 $&fhi 3.07e-9 $&hd ]
      tran $&tstp 4.5e-9
      linearize v(q) v(thp) v(thn)
      let qs[0] = v(q)[floor(1.45e-9 / tstp + 0.5)]
      let qs[1] = v(q)[floor(2.45e-9 / tstp + 0.5)]
      let qs[2] = v(q)[floor(3.45e-9 / tstp + 0.5)]
      let qs[3] = v(q)[floor(4.45e-9 / tstp + 0.5)]
      let ik = floor(1.5e-9 / tstp + 0.5)
      let kks[0] = v(thp)[ik] - v(thn)[ik] - dth[c]
      destroy all
      if qs[0] > hv
        let wrong = -1
      end
      if qs[2] < hv
        let wrong = 1
      end
      * a forcing decision came out wrong: this bracket is void, stop its search now
      if wrong <> 0
        let it = nbis
      end
      if qs[1] > hv
        let hiu = 2 * hu
      else
        let lou = 2 * hu
      end
      if qs[3] > hv
        let hid = 2 * hd
      else
        let lod = 2 * hd
      end
      let it = it + 1
    end
    let att = att + 1
    * a search that ended at an edge of its bracket: the trip is beyond that edge
    let eps = 3 * brk / 2^nbis
    if hiu < cen - brk + eps
      let wrong = -1
    end
    if hid < cen - brk + eps
      let wrong = -1
    end
    if lou > cen + brk - eps
      let wrong = 1
    end
    if lod > cen + brk - eps
      let wrong = 1
    end
    if wrong = 0
      let tu = (lou + hiu) / 2
      let td = (lod + hid) / 2
      let trip[j] = (tu + td) / 2
      let hyst[j] = tu - td
      let kick[j] = kks[0]
      let done = 1
    else
      let cen = cen + 1.5 * brk * wrong
      if att >= 4
        echo thdac bench: ERROR code $&c no trip point found in 4 brackets; no figures printed
        quit 1
      end
    end
  end
  * the referral error's slope, from the largest threshold measured so far
  if c = 64
    let e64 = trip[j] - dth[c]
  else
    if abs(dth[c]) > rhod
      let rho = (trip[j] - dth[c] - e64) / dth[c]
      let rhod = abs(dth[c])
    end
  end
  let e1 = dth[c] * 1e3
  let e2 = trip[j] * 1e3
  let e3 = kick[j] * 1e3
  let e4 = hyst[j] * 1e3
  echo thdac code $&c: dac $&e1 mV, trip at the slicer input $&e2 mV, after a 0 less after a 1 by $&e4 mV, thp - thn at a deciding edge off its DC value by $&e3 mV, $&att brackets
  let j = j + 1
end
if bad > 0
  echo thdac bench: ERROR a trip point was not found; no figures printed
  quit 1
end
* ---- 3. referral error interpolated between measured codes, table at the slicer input
* measured codes in ascending order, and their places in tcodes
compose ac values 0 32 63 64 96 127
compose ai values 5 4 1 0 2 3
let na = length(ac)
let atrip = vector(na)
let j = 0
while j < na
  let atrip[j] = trip[ai[j]]
  let j = j + 1
end
let thin = vector(128)
let c = 0
while c < 128
  let j = 0
  while j < na - 1
    let ca = ac[j]
    let cb = ac[j+1]
    if c >= ca
      if c <= cb
        let ea = atrip[j] - dth[ca]
        let eb = atrip[j+1] - dth[cb]
        let ec = ea + (eb - ea) * (c - ca) / (cb - ca)
        let thin[c] = dth[c] + ec
      end
    end
    let j = j + 1
  end
  let c = c + 1
end
let st = vector(127)
let c = 0
while c < 127
  let st[c] = thin[c+1] - thin[c]
  let c = c + 1
end
let step_mv = maximum(st) * 1e3
let step_min_mv = minimum(st) * 1e3
let reach_up_mv = trip[3] * 1e3
let reach_down_mv = -trip[5] * 1e3
let zero_mv = trip[0] * 1e3
let kick_max_mv = maximum(abs(kick)) * 1e3
let hyst_max_mv = maximum(abs(hyst)) * 1e3
echo thdac: largest move of thp - thn from its DC value at a deciding edge $&kick_max_mv mV
echo thdac: largest memory of the last decision at a trip $&hyst_max_mv mV
let power_uw = mean(pdac) * 1e6
print step_mv
print reach_up_mv
print reach_down_mv
print step_min_mv
print zero_mv
print power_uw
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
