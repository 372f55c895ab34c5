andeye thdac bench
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

* Tabulate thp - thn over all codes at DC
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

* Find the trip points at the slicer input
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
let e64 = 0
let rho = 0
let rhod = 0
let j = 0
while j < ntc
  let c = tcodes[j]

  * Set the code bits
  let bb = c
  let k = 0
  while k < 7
    let bit = (bb % 2) * vddv
    alter vb$&k dc = $&bit
    let bb = floor(bb / 2)
    let k = k + 1
  end

  * Bisect both probes from a bracket about the expected trip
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

      * Hold a forced 0, the up probe, a forced 1 and the down probe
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

  * Take the referral slope from the largest threshold so far
  if c = 64
    let e64 = trip[j] - dth[c]
  else
    if abs(dth[c]) > rhod
      let rho = (trip[j] - dth[c] - e64) / dth[c]
      let rhod = abs(dth[c])
    end
  end

  * Echo the code's trip
  let e1 = dth[c] * 1e3
  let e2 = trip[j] * 1e3
  let e3 = kick[j] * 1e3
  let e4 = hyst[j] * 1e3
  echo thdac code $&c: dac $&e1 mV, trip at the slicer input $&e2 mV, after a 0 less after a 1 by $&e4 mV, thp - thn at a deciding edge off its DC value by $&e3 mV, $&att brackets
  let j = j + 1
end

* Interpolate the referral between measured codes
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

* Refer every code to the slicer input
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

* Take the steps between adjacent codes
let st = vector(127)
let c = 0
while c < 127
  let st[c] = thin[c+1] - thin[c]
  let c = c + 1
end

* Pick the figures
let step_mv = maximum(st) * 1e3
let step_min_mv = minimum(st) * 1e3
let reach_up_mv = trip[3] * 1e3
let reach_down_mv = -trip[5] * 1e3
let zero_mv = trip[0] * 1e3
let kick_max_mv = maximum(abs(kick)) * 1e3
let hyst_max_mv = maximum(abs(hyst)) * 1e3

* Echo the largest kick and memory
echo thdac: largest move of thp - thn from its DC value at a deciding edge $&kick_max_mv mV
echo thdac: largest memory of the last decision at a trip $&hyst_max_mv mV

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
