andeye offset bench
.param vcm = {0.625*vdd}
.csparam vddv = {vdd}
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}

* code bits through 1 kohm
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

* DAC
xdac d0 d1 d2 d3 d4 d5 d6 thp thn vdd 0 thdac
cwp thp 0 5f
cwn thn 0 5f

* slicer on its own supply, q and qb loaded as by a demux4
xs inp inn thp thn clk q qb vdds 0 slicer
cq q 0 8f
cqb qb 0 8f

* clock, decisions at 0.5 ns + k ns
vck ckx 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rck ckx clk 100

* data through 500 ohm, set by the control section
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
* Refer the threshold pair to the data pair as the thdac bench measures it.
let g0 = 0.987

* Measure thp - thn at codes 0, 64 and 127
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

* Predict one code's step at the slicer input
let st = g0 * (dth3[2] - dth3[0]) / 127

* Mark every trip not measured yet with 9
let trip = vector(128) * 0 + 9
let hyst = vector(128) * 0
compose targets values -130e-3 0 130e-3
let tcode = vector(3)
let terr = vector(3)
let qs = vector(4)

* Measure code 64 (stage 0), then each target (stages 1 to 3) at its predicted code (sub 0)
* and at codes stepped towards it (sub 1)
let stage = 0
let sub = 0
let c = 64
let cen = g0 * dth64
let brk = 80e-3
let nbis = 10
let cprev = 0
let dir = 0
let nstep = 0
while stage < 4
  * Set the code bits
  let bb = c
  let k = 0
  while k < 7
    let bit = (bb % 2) * vddv
    alter vb$&k dc = $&bit
    let bb = floor(bb / 2)
    let k = k + 1
  end

  * Find the trip of a code not measured yet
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

        * Hold a forced 0, the up probe, a forced 1 and the down probe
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

        * Stop the search when a forcing decision comes out wrong
        if wrong <> 0
          let it = nbis
        end

        * Narrow each bracket by its probe's decision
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

      * Move the bracket when a search ends at its edge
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

      * Keep the mean of both searches, or try the next bracket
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

    * Echo the code's trip
    let e1 = trip[c] * 1e3
    let e2 = hyst[c] * 1e3
    echo offset code $&c: trip at the slicer input $&e1 mV, after a 0 less after a 1 by $&e2 mV, $&att brackets
  end

  * Choose the next job
  if stage = 0
    let stage = 1
    let sub = 0
  else
    let tg = targets[stage - 1]
    if sub = 0
      * Step from the predicted code towards the target
      let sub = 1
      let nstep = 0
      if trip[c] > tg
        let dir = -1
      else
        let dir = 1
      end
    else
      let nstep = nstep + 1
      * Take the nearer of two adjacent codes that straddle the target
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

  * Set the next code and its bracket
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
