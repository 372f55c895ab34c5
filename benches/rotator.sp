andeye rotator bench

* code k is held for tw from t0 + k tw; the clock runs two periods a code
.param tw=2n t0=2n tper=1n
.param vcm={vdd-0.2} amp=0.1
.param h3=0 imb=1

* supplies and bias
vdd vdd 0 {vdd}
vrot vdd vdd_rot 0
ibn vdd vbn 50u
xbn vbn vbn 0 0 sg13_lv_nmos w=4u l=0.27u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* quadrature clock: Q is I delayed by a quarter period, harmonic included; 1 kohm a net
vip0 ipo 0 sin({vcm} {amp} 1g 0 0 0)
vim0 imo 0 sin({vcm} {-amp} 1g 0 0 0)
vqp0 qpo 0 sin({vcm} {amp*imb} 1g {tper/4} 0 0)
vqm0 qmo 0 sin({vcm} {-amp*imb} 1g {tper/4} 0 0)
vip3 ipo ip3 sin(0 {-amp*h3} 3g 0 0 0)
vim3 imo im3 sin(0 {amp*h3} 3g 0 0 0)
vqp3 qpo qp3 sin(0 {-amp*imb*h3} 3g {tper/4} 0 0)
vqm3 qmo qm3 sin(0 {amp*imb*h3} 3g {tper/4} 0 0)
rip ip3 ip 1k
rim im3 im 1k
rqp qp3 qp 1k
rqm qm3 qm 1k

* code pins through the logic's 1 kohm, 50 ps edges. Counting up in Gray code, bit i is a square
* wave of period 2^(i+2) codes that first rises at code 2^i.
vg0 cs0 0 pulse(0 {vdd} {t0+1*tw-25p} 50p 50p {2*tw-50p} {4*tw})
vg1 cs1 0 pulse(0 {vdd} {t0+2*tw-25p} 50p 50p {4*tw-50p} {8*tw})
vg2 cs2 0 pulse(0 {vdd} {t0+4*tw-25p} 50p 50p {8*tw-50p} {16*tw})
vg3 cs3 0 pulse(0 {vdd} {t0+8*tw-25p} 50p 50p {16*tw-50p} {32*tw})
vg4 cs4 0 pulse(0 {vdd} {t0+16*tw-25p} 50p 50p {32*tw-50p} {64*tw})
vg5 cs5 0 pulse(0 {vdd} {t0+32*tw-25p} 50p 50p {64*tw-50p} {128*tw})
rg0 cs0 c0 1k
rg1 cs1 c1 1k
rg2 cs2 c2 1k
rg3 cs3 c3 1k
rg4 cs4 c4 1k
rg5 cs5 c5 1k

xrot ip im qp qm op om c0 c1 c2 c3 c4 c5 vbn vdd_rot 0 rotator

* limiter stand-in: two NMOS pairs, 4 um gates a side, and the wire
xla1 vdd op lt1 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlb1 vdd om lt1 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xla2 vdd op lt2 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlb2 vdd om lt2 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
ilt1 lt1 0 100u
ilt2 lt2 0 100u
cwop op 0 5f
cwom om 0 5f

.csparam vd={vdd}
.csparam tcode0={t0}
.csparam twin={tw}
.tran 5p {t0+64*tw} 0 5p

.control
let ncode = 64
let tstep = 1e-9/64
echo "rotator bench: clean run, 64 codes"
let pass = 0
while pass < 2
  if pass = 1
    echo "rotator bench: run with 3 % third harmonic and 5 % I/Q imbalance"
    alterparam h3=0.03
    alterparam imb=1.05
    reset
  end
  run
  echo "rotator bench: transient done, measuring the crossings"
  let vdiff = v(op) - v(om)
  let tstart = tcode0
  let tend = tcode0 + ncode * twin

  * chain every crossing of each direction to the next: a period between them is 1 ns plus a
  * step, and anything else is an extra or a missing edge
  let glitches = 0
  let d = 0
  while d < 2
    let tc = 0
    if d = 0
      meas tran tc when vdiff=0 rise=1 td=$&tstart > /dev/null
    else
      meas tran tc when vdiff=0 fall=1 td=$&tstart > /dev/null
    end
    let tlast = tend - 1.1e-9
    while tc < tlast
      let tp = tc + 1e-12
      let tn = 0
      if d = 0
        meas tran tn when vdiff=0 rise=1 td=$&tp > /dev/null
      else
        meas tran tn when vdiff=0 fall=1 td=$&tp > /dev/null
      end
      let gap = tn - tc
      if gap < 0.95e-9 | gap > 1.05e-9
        let glitches = glitches + 1
      end
      let tc = tn
    end
    let d = d + 1
  end

  * per code: the first crossings after 0.9 ns are settled; the first ones after the change,
  * when earlier, show the transient
  let rx = vector(ncode) * 0
  let fx = vector(ncode) * 0
  let ra = vector(ncode) * 0
  let fa = vector(ncode) * 0
  let amp = vector(ncode) * 0
  let k = 0
  while k < ncode
    let tk = tcode0 + k * twin
    let tl = tk + 0.9e-9
    let te = tk + twin
    let r1 = 0
    let f1 = 0
    let r2 = 0
    let f2 = 0
    let top = 0
    let bot = 0
    meas tran r1 when vdiff=0 rise=1 td=$&tk > /dev/null
    meas tran f1 when vdiff=0 fall=1 td=$&tk > /dev/null
    meas tran r2 when vdiff=0 rise=1 td=$&tl > /dev/null
    meas tran f2 when vdiff=0 fall=1 td=$&tl > /dev/null
    meas tran top max vdiff from=$&tl to=$&te > /dev/null
    meas tran bot min vdiff from=$&tl to=$&te > /dev/null
    let ra[k] = r1 - tk
    let fa[k] = f1 - tk
    let rx[k] = r2 - tk
    let fx[k] = f2 - tk
    let amp[k] = 0.5 * (top - bot)
    let k = k + 1
  end

  * settled within 1 ps from which crossing on, and how far a crossing leaves the span from the
  * old to the new position
  let settle = vector(ncode) * 0
  let jump = vector(ncode) * 0
  let k = 1
  while k < ncode
    let dr = 0
    let df = 0
    if rx[k] - ra[k] > 0.5e-9
      let dr = ra[k] - rx[k] + 1e-9
    end
    if fx[k] - fa[k] > 0.5e-9
      let df = fa[k] - fx[k] + 1e-9
    end
    let sr = rx[k] - rx[k - 1]
    let sr = sr - 1e-9 * floor(sr / 1e-9 + 0.5)
    let sf = fx[k] - fx[k - 1]
    let sf = sf - 1e-9 * floor(sf / 1e-9 + 0.5)
    let early = ra[k]
    let late = fa[k]
    let dearly = dr
    let dlate = df
    if fa[k] < ra[k]
      let early = fa[k]
      let late = ra[k]
      let dearly = df
      let dlate = dr
    end
    if abs(dlate) > 1e-12
      let settle[k] = early + 1e-9
    else
      if abs(dearly) > 1e-12
        let settle[k] = late
      else
        let settle[k] = early
      end
    end
    let out = 0
    if dr < -sr
      let out = -sr - dr
    end
    if dr > out
      let out = dr
    end
    if df < -sf
      if -sf - df > out
        let out = -sf - df
      end
    end
    if df > out
      let out = df
    end
    let jump[k] = out
    let k = k + 1
  end

  * compare each crossing from 0.8 ns after a step with the same edge one period later, where the
  * code has settled, if that edge still falls inside the code's window
  let settle_step = 0
  let k = 1
  while k < ncode
    let tk = tcode0 + k * twin
    let te = tk + twin
    let tl = tk + 0.8e-9
    let d = 0
    while d < 2
      let ca = 0
      if d = 0
        meas tran ca when vdiff=0 rise=1 td=$&tl > /dev/null
      else
        meas tran ca when vdiff=0 fall=1 td=$&tl > /dev/null
      end
      let tn = ca + 0.5e-9
      let cb = 0
      if ca + 1.05e-9 < te
        if d = 0
          meas tran cb when vdiff=0 rise=1 td=$&tn > /dev/null
        else
          meas tran cb when vdiff=0 fall=1 td=$&tn > /dev/null
        end
      end
      if cb > ca & cb < te
        let miss = abs(cb - ca - 1e-9)
        if miss > settle_step
          let settle_step = miss
        end
      end
      let d = d + 1
    end
    let k = k + 1
  end

  * the mean of both crossings against the ideal 64 codes a period, wrapped and fitted
  let kv = vector(ncode)
  let rr = rx - rx[0] - kv * tstep
  let rr = rr - 1e-9 * floor(rr / 1e-9 + 0.5)
  let ff = fx - fx[0] - kv * tstep
  let ff = ff - 1e-9 * floor(ff / 1e-9 + 0.5)
  let mm = 0.5 * (rr + ff)
  let kbar = mean(kv)
  let mbar = mean(mm)
  let slope = mean((kv - kbar) * (mm - mbar)) / mean((kv - kbar) * (kv - kbar))
  let resid = (mm - mbar - slope * (kv - kbar)) * 1e12
  let steps = mm[1,63] - mm[0,62] + tstep
  let high = fx - rx
  let high = high - 1e-9 * floor(high / 1e-9)
  let tcm = tcode0 + 1e-9
  meas tran vcmo avg v(op) from=$&tcm to=$&tend > /dev/null
  meas tran vcmm avg v(om) from=$&tcm to=$&tend > /dev/null
  meas tran irot avg i(vrot) from=$&tcm to=$&tend > /dev/null
  meas tran tip min v(xrot.tip) from=$&tcm to=$&tend > /dev/null
  meas tran tin min v(xrot.tin) from=$&tcm to=$&tend > /dev/null
  meas tran tqp min v(xrot.tqp) from=$&tcm to=$&tend > /dev/null
  meas tran tqn min v(xrot.tqn) from=$&tcm to=$&tend > /dev/null

  let inl_ps = vecmax(abs(resid))
  let step_ps = vecmax(steps) * 1e12
  let step_min_ps = vecmin(steps) * 1e12
  let amp_min_mv = vecmin(amp) * 1e3
  let amp_max_mv = vecmax(amp) * 1e3
  let duty_change_ps = (vecmax(high) - vecmin(high)) * 1e12
  if pass = 0
    let settle_ps = vecmax(settle) * 1e12
    let settle_step_ps = settle_step * 1e12
    let jump_ps = vecmax(jump) * 1e12
    let cm_mv = 0.5 * (vcmo + vcmm) * 1e3
    let power_mw = irot * vd * 1e3
    let tail_min_mv = 1e3 * tip
    if tin < tip
      let tail_min_mv = 1e3 * tin
    end
    if tqp * 1e3 < tail_min_mv
      let tail_min_mv = 1e3 * tqp
    end
    if tqn * 1e3 < tail_min_mv
      let tail_min_mv = 1e3 * tqn
    end
    let delay_ps = rx[0] - 7.8125e-12
    let delay_ps = (delay_ps - 1e-9 * floor(delay_ps / 1e-9)) * 1e12
    echo "rotator bench: phase residuals (ps) $&resid"
    echo "step_ps = $&step_ps"
    echo "step_min_ps = $&step_min_ps"
    echo "inl_ps = $&inl_ps"
    echo "amp_min_mv = $&amp_min_mv"
    echo "amp_max_mv = $&amp_max_mv"
    echo "cm_mv = $&cm_mv"
    echo "power_mw = $&power_mw"
    echo "settle_ps = $&settle_ps"
    echo "jump_ps = $&jump_ps"
    echo "settle_step_ps = $&settle_step_ps"
    echo "glitches = $&glitches"
    echo "duty_change_ps = $&duty_change_ps"
    echo "delay_ps = $&delay_ps"
    echo "tail_min_mv = $&tail_min_mv"
  else
    echo "rotator bench: phase residuals (ps) $&resid"
    echo "dist_step_ps = $&step_ps"
    echo "dist_inl_ps = $&inl_ps"
    echo "dist_amp_min_mv = $&amp_min_mv"
    echo "dist_duty_change_ps = $&duty_change_ps"
    echo "dist_glitches = $&glitches"
  end
  let pass = pass + 1
end
.endc
.end
