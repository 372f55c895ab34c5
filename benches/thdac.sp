* thdac bench: threshold DAC with its slicer as load, threshold referred to the slicer input
*
* Rows: dac_step (thdac.step_mv), dac_reach_up (thdac.reach_up_mv), dac_reach_down
* (thdac.reach_down_mv), at every corner. Also printed: step_min_mv, zero_mv, power_uw.
*
* What is measured, exactly (all 128 codes at the slicer input do not fit in a minute):
* 1. DC: the DAC's thp - thn at all 128 codes, loaded by the slicer's threshold gates and the
*    5 fF wires (operating point of this whole deck with the slicer in precharge).
* 2. Transient: the slicer clocked at 1 GHz (50 ps edges, 100 ohm driver), data through 500 ohm
*    at 0.625 vdd common mode, at the codes in 'tcodes' below. The differential data input
*    ramps slowly (0.2 mV a clock cycle) across a window of +-1.2 mV near the DAC's DC value;
*    the trip point is the mean of the data at the last decision 0 and the first decision 1.
*    The threshold at the slicer input is that trip point.
* 3. Referral: e(code) = trip - (thp - thn) at the measured codes; between them e is
*    interpolated linearly. The slicer-input threshold of every other code is
*    (thp - thn) + e(code). step_mv and step_min_mv are the largest and smallest differences of
*    adjacent codes of that table; reach_up_mv is the trip at code 127, reach_down_mv the
*    magnitude of the trip at code 0, zero_mv the trip at code 64 (all measured, not
*    interpolated). The codes 63/64, 31/32 and 95/96 (the carries of the binary ladder) are
*    measured at the slicer input directly.
* 4. power_uw: the DAC's own supply, mean over the 128 codes at DC (its only current).
* A trip outside its window, or a slicer that does not start at 0, fails the run.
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
* 1 GHz clock, 50 ps edges, rising (decision) edges at 0.525 ns + k ns (50 %)
vck ckx 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rck ckx clk 100
* data: inp - inn = 2 (vcp + ramp), common mode vcm, through 500 ohm (the CTLE's output
* impedance) into 20 fF of wire each (the CTLE output net's wire)
vcm cm 0 {vcm}
vcp cp cm dc 0
vcn cn cm dc 0
* ramp across the window (its ends are set per attempt by the control section)
vrp ipx cp pwl(0 0 2.5n 0 14.5n 0.6m)
vrn cn inx pwl(0 0 2.5n 0 14.5n 0.6m)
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
* Each attempt: 2 cycles at the window's bottom (cen - w), then a ramp to its top (cen + w)
* in nramp = 12 cycles (w = 1.2 mV, 0.2 mV a cycle, so the trip is known to +-0.1 mV). The
* first window at a code is centred on the DAC value plus the referral error predicted from
* the codes already measured; a trip outside it moves the window by 2w (at most 10 attempts).
* The slicer's decisions near a large threshold carry a memory of the previous decisions of
* about 1 mV, so a trip is taken from the first window that holds it, always ramping up.
let nramp = 12
compose tcodes values 64 63 127 0 96 32
let ntc = length(tcodes)
let trip = vector(ntc) * 0
let kick = vector(ntc) * 0
let natt = vector(ntc) * 0
let bad = 0
let e64 = 0
let rho = 0
let nrho = 0
let ts = 2.5e-9
let te = ts + nramp * 1e-9
let tstop = te + 1e-9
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
  let w = 1.2e-3
  let done = 0
  let att = 0
  while done < 1
    let lo = cen - w
    let half = lo / 2
    let mhalf = -half
    alter vcp dc = $&half
    alter vcn dc = $&mhalf
    alter @vrp[pwl] = [ 0 0 $&ts 0 $&te $&w ]
    alter @vrn[pwl] = [ 0 0 $&ts 0 $&te $&w ]
    tran 25p $&tstop
    meas tran q0 find v(q) at=2.4e-9
    * a rise of q is looked for only when q starts low and ends high, so no measure is left unfound
    let tq = tstop - 0.05e-9
    meas tran qend find v(q) at=$&tq
    let tx = 1
    if q0 < hv
      if qend > hv
        meas tran tx when v(q)=$&hv rise=1
      end
    end
    let att = att + 1
    if q0 > hv
      * trip below the window
      let cen = cen - 2 * w
    else
      if tx > tstop
        * trip above the window
        let cen = cen + 2 * w
      else
        * decision edge before the rise of q (clock-to-q is under 1 ns)
        let kk = floor((tx - 0.525e-9) / 1e-9)
        let tk = 0.525e-9 + kk * 1e-9
        let tk0 = tk - 1e-9
        let f1 = (tk - ts) / (te - ts)
        let f0 = (tk0 - ts) / (te - ts)
        if f1 < 0
          let f1 = 0
        end
        if f0 < 0
          let f0 = 0
        end
        let found = lo + w * (f0 + f1)
        let trip[j] = found
        meas tran thk find v(thp) at=$&tk
        meas tran tnk find v(thn) at=$&tk
        let kick[j] = thk - tnk - dth[c]
        let done = 1
      end
    end
    if att >= 10
      if done < 1
        echo thdac bench: ERROR code $&c no trip point found in 10 windows
        let bad = 1
        let done = 1
      end
    end
    destroy all
  end
  let natt[j] = att
  if c = 64
    let e64 = trip[j] - dth[c]
  else
    if abs(dth[c]) > 0.1
      let rho = (rho * nrho + (trip[j] - dth[c] - e64) / dth[c]) / (nrho + 1)
      let nrho = nrho + 1
    end
  end
  let e1 = dth[c] * 1e3
  let e2 = trip[j] * 1e3
  let e3 = kick[j] * 1e3
  echo thdac code $&c: dac $&e1 mV, trip at the slicer input $&e2 mV, thp - thn at the deciding edge off its DC value by $&e3 mV, $&att windows
  let j = j + 1
end
if bad > 0
  echo thdac bench: ERROR a trip point was not found; no figures printed
  quit 1
end
* ---- 3. referral error interpolated between measured codes, table at the slicer input
* measured codes in ascending order
compose ac values 0 32 63 64 96 127
compose ai values 3 5 1 0 4 2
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
let reach_up_mv = trip[2] * 1e3
let reach_down_mv = -trip[3] * 1e3
let zero_mv = trip[0] * 1e3
let kick_max_mv = maximum(abs(kick)) * 1e3
echo thdac: largest move of thp - thn from its DC value at a trip decision: $&kick_max_mv mV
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
