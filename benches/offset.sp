* offset bench: one slicer with its thdac in a mismatch sample, offset before and after trim
*
* Rows: raw_offset (offset.raw_mv, reported), trim_error (offset.trim_error_mv, max 12 mV),
* six fixed-seed mismatch samples each: signoff runs this deck once a sample with the kit's
* mismatch sections (mos, res, cap) and the sample's seed, so every transistor and rppd of the
* slicer and of its DAC carries its own draw, the same in every analysis of one run.
* Also printed: code_lo, code_mid, code_hi (the trimmed codes for the thresholds -130, 0 and
* +130 mV at the slicer input) and err_lo_mv, err_mid_mv, err_hi_mv (trip at that code less the
* target, signed). Only these eight are printed as 'name = number'.
*
* Set-up as in the lane: data at 0.625 vdd common mode through 500 ohm (the CTLE's output
* impedance) into 20 fF of wire each side; the 1 GHz clock with 50 ps edges through 100 ohm;
* the DAC's code bits through 1 kohm; thp/thn with 5 fF of wire; q and qb loaded by one demux4
* input and 5 fF each.
*
* Trip point of a code (the method of benches/thdac.sp): runs of four decisions hold the data,
* one decision each, at a value 'frc' below the search bracket (must decide 0), the
* up-search's probe (decided after a 0), a value 'frc' above the bracket (must decide 1) and
* the down-search's probe (decided after a 1). Two bisections run side by side; the trip is
* the mean of the two (their difference, the slicer's memory of its last decision, is echoed).
* A search that ends at an edge of its bracket, or a forcing decision that comes out wrong,
* moves the bracket by 1.5 brackets towards the trip and starts again (at most 4 brackets).
*
* raw_mv: the trip of inp - inn at code 64, from a bracket of +-80 mV about zero (10
*   bisections, 0.16 mV).
* trim_error_mv: for each target T in (-130, 0, +130) mV: the code predicted from the raw trip
*   and the DAC's DC slope (ops at codes 0 and 127, times 0.987, the referral of the threshold
*   pair to the data pair in benches/thdac.sp), its trip measured (bracket +-8 mV, 7
*   bisections, 0.13 mV), then codes stepped one at a time towards T (bracket +-3.2 mV about
*   the last trip plus one DC step, 6 bisections, 0.1 mV) until two adjacent codes' trips lie
*   on either side of T; the trimmed code is the one of the two whose trip is nearer T.
*   trim_error_mv is the largest |trip - T| of the three.
* A trip not found in 4 brackets, or no straddling pair within 6 steps, fails the run at once
* (exit code 1, no figures printed).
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
* the slicer: its own supply; q and qb: one demux4 input (3 fF) + 5 fF wire each
xs inp inn thp thn clk q qb vdds 0 slicer
cq q 0 8f
cqb qb 0 8f
* 1 GHz clock, 50 ps edges, through 100 ohm; decision (rising) edges at 0.5 ns + k ns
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
let tstp = 25e-12
let frc = 10e-3
let g0 = 0.987
* ---- DC slope of the DAC: thp - thn at codes 0, 64 and 127 (slicer in precharge)
let dth3 = vector(3)
compose dcodes values 0 64 127
let j = 0
while j < 3
  let bb = dcodes[j]
  let k = 0
  while k < 7
    let bit = (bb % 2) * vddv
    alter vb$&k dc = $&bit
    let bb = floor(bb / 2)
    let k = k + 1
  end
  op
  let dth3[j] = v(thp) - v(thn)
  destroy all
  let j = j + 1
end
let dth64 = dth3[1]
* one code's step at the slicer input, as predicted from DC
let st = g0 * (dth3[2] - dth3[0]) / 127
* ---- trips; trip[c] = 9 marks a code not measured yet
let trip = vector(128) * 0 + 9
let hyst = vector(128) * 0
compose targets values -130e-3 0 130e-3
let tcode = vector(3)
let terr = vector(3)
let qs = vector(4)
* the job: stage 0 is code 64 (raw); stages 1..3 the targets; sub 0 the predicted code, sub 1
* the codes stepped towards the target
let stage = 0
let sub = 0
let c = 64
let cen = g0 * dth64
let brk = 80e-3
let nbis = 10
let cprev = 0
let dir = 0
let nstep = 0
let fail = 0
while stage < 4
  * -- set the code bits of c
  let bb = c
  let k = 0
  while k < 7
    let bit = (bb % 2) * vddv
    alter vb$&k dc = $&bit
    let bb = floor(bb / 2)
    let k = k + 1
  end
  * -- trip of code c, unless measured already
  if trip[c] > 1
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
        linearize v(q)
        let qs[0] = v(q)[floor(1.45e-9 / tstp + 0.5)]
        let qs[1] = v(q)[floor(2.45e-9 / tstp + 0.5)]
        let qs[2] = v(q)[floor(3.45e-9 / tstp + 0.5)]
        let qs[3] = v(q)[floor(4.45e-9 / tstp + 0.5)]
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
        let trip[c] = (tu + td) / 2
        let hyst[c] = tu - td
        let done = 1
      else
        let cen = cen + 1.5 * brk * wrong
        if att >= 4
          echo offset bench: ERROR code $&c no trip point found in 4 brackets; no figures printed
          quit 1
        end
      end
    end
    let e1 = trip[c] * 1e3
    let e2 = hyst[c] * 1e3
    echo offset code $&c: trip at the slicer input $&e1 mV, after a 0 less after a 1 by $&e2 mV, $&att brackets
  end
  * -- next job
  if stage = 0
    let stage = 1
    let sub = 0
  else
    let tg = targets[stage - 1]
    if sub = 0
      * the predicted code measured: step towards the target
      let sub = 1
      let nstep = 0
      if trip[c] > tg
        let dir = -1
      else
        let dir = 1
      end
    else
      let nstep = nstep + 1
      * two adjacent codes on either side of the target (or on it): take the nearer
      if (trip[c] - tg) * (trip[cprev] - tg) <= 0
        let tcode[stage - 1] = c
        if abs(trip[cprev] - tg) < abs(trip[c] - tg)
          let tcode[stage - 1] = cprev
        end
        let ct = tcode[stage - 1]
        let terr[stage - 1] = trip[ct] - tg
        let stage = stage + 1
        let sub = 0
      else
        if nstep >= 6
          echo offset bench: ERROR no code within 6 steps brackets the target; no figures printed
          quit 1
        end
      end
    end
  end
  * -- the code and bracket of the next measurement
  if stage < 4
    let tg = targets[stage - 1]
    if sub = 0
      let c = 64 + floor((tg - trip[64]) / st + 0.5)
      if c < 0
        let c = 0
      end
      if c > 127
        let c = 127
      end
      let cen = trip[64] + (c - 64) * st
      let brk = 8e-3
      let nbis = 7
    else
      let cprev = c
      let c = c + dir
      if c < 0
        echo offset bench: ERROR the target lies below code 0; no figures printed
        quit 1
      end
      if c > 127
        echo offset bench: ERROR the target lies above code 127; no figures printed
        quit 1
      end
      let cen = trip[cprev] + dir * st
      let brk = 3.2e-3
      let nbis = 6
    end
  end
end
let raw_mv = trip[64] * 1e3
let trim_error_mv = maximum(abs(terr)) * 1e3
let code_lo = tcode[0]
let code_mid = tcode[1]
let code_hi = tcode[2]
let err_lo_mv = terr[0] * 1e3
let err_mid_mv = terr[1] * 1e3
let err_hi_mv = terr[2] * 1e3
let e1 = st * 1e3
echo offset: DC step of the DAC times 0.987, used to predict codes, $&e1 mV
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
