andeye slicer bench
.param vcm = {0.625*vdd}
.csparam vddv = {vdd}
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}

* code 64
vb0 d0 0 0
vb1 d1 0 0
vb2 d2 0 0
vb3 d3 0 0
vb4 d4 0 0
vb5 d5 0 0
vb6 d6 0 {vdd}

* DAC and slicer
xdac d0 d1 d2 d3 d4 d5 d6 thp thn vdd 0 thdac
cwp thp 0 5f
cwn thn 0 5f
xs inp inn thp thn clk q qb vdds 0 slicer

* demux4 input and wire on q and qb
cq q 0 8f
cqb qb 0 8f

* clock through clkgen's bank driver with its 145 fF, decisions near 0.5 ns + k ns
* The source leads by clkgen's typical 160 ps, so that ck_e crosses vdd/2 near 0.525 ns + k ns
* at every corner (0.49 to 0.59 ns).
vck ckx 0 pulse(0 {vdd} 0.34n 50p 50p 450p 1n)
rck ckx ckin 100
xcg ckin ck_e ck_o ck2_e ck2_o ck4 ck250 vdd 0 clkgen
.ic v(xcg.c2)=0 v(xcg.c4)=0
* the other two slicers, three demux4 clocks and wire on ck_e; the slicer's own pin through an
* ammeter
cle ck_e 0 123f
clo ck_o 0 145f
cl2e ck2_e 0 20f
cl2o ck2_o 0 20f
cl4 ck4 0 20f
cl250 ck250 0 40f
vckp ck_e clk 0

* data, 5 mV each side of the threshold, toggled at the falling edges
vcm cm 0 {vcm}
vcp ipx cm dc 0
vcn cm inx dc 0
vap ipx2 ipx pulse(2.5m -2.5m 1.0n 20p 20p 980p 2n)
van inx inx2 pulse(2.5m -2.5m 1.0n 20p 20p 980p 2n)
* steps of the aperture search
vsp ipx3 ipx2 pwl(0 0 1 0)
vsn inx2 inx3 pwl(0 0 1 0)
rip ipx3 inp 500
rin inx3 inn 500
cwi inp 0 20f
cwn2 inn 0 20f
.control
set noaskquit
let hv = vddv/2
let dts = 1e-12
let dthv = vector(2)

* Centre the data on the DAC's threshold
op
let dthv[0] = v(thp) - v(thn)
destroy all
let hh = dthv[0] / 2
alter vcp dc = $&hh
alter vcn dc = $&hh

* Bisect the time of a data step at which the decision flips
let thr = dthv[0]
let aperture_ps = 0
let latch_tau_ps = 0
let resolve_1mv_ps = 0
let ap_rise_ps = 0
let ap_fall_ps = 0
let apm = vector(4)
let apq = vector(4)
alter @vap[pulse] = [ 0 0 1.0e-9 20e-12 20e-12 980e-12 2e-9 ]
alter @van[pulse] = [ 0 0 1.0e-9 20e-12 20e-12 980e-12 2e-9 ]
let ast = 10e-3
let nast = -10e-3
* the clock source crosses vdd/2 at 0.525 ns + k ns
let tck0 = 0.525e-9
let alo = -100e-12
let ahi = 150e-12
let lor = alo
let hir = ahi
let lof = alo
let hif = ahi
let apbad = 0
* A 5 ps step matched 1 ps to 0.01 ps at tt.
let adt = 5e-12

* Hold old 0, the rising probe, new 1 and the falling probe in each run
let it = 0
while it < 8
  let dr = (lor + hir) / 2
  let df = (lof + hif) / 2
  let t1a = 1e-9 + tck0 + dr - 10e-12
  let t1b = t1a + 20e-12
  let t3a = 3e-9 + tck0 + df - 10e-12
  let t3b = t3a + 20e-12
  alter @vsp[pwl] = [ 0 $&nast $&t1a $&nast $&t1b $&ast $&t3a $&ast $&t3b $&nast ]
  alter @vsn[pwl] = [ 0 $&nast $&t1a $&nast $&t1b $&ast $&t3a $&ast $&t3b $&nast ]
  tran $&adt 4.5n

  * Read q just before the next rising edges
  let iq = floor(mean(time lt 1.45e-9) * length(time) + 0.5)
  let apq[0] = v(q)[iq]
  let iq = floor(mean(time lt 2.45e-9) * length(time) + 0.5)
  let apq[1] = v(q)[iq]
  let iq = floor(mean(time lt 3.45e-9) * length(time) + 0.5)
  let apq[2] = v(q)[iq]
  let iq = floor(mean(time lt 4.45e-9) * length(time) + 0.5)
  let apq[3] = v(q)[iq]

  * Find the data steps' and the clock's crossings, kept from the last run
  let nc = 0
  while nc < 4
    if nc = 0
      let cw = v(inp) - v(inn)
      let lv = thr
      let ta = t1a - 50e-12
      let tb = t1b + 100e-12
    end
    if nc = 1
      let cw = v(inn) - v(inp)
      let lv = -thr
      let ta = t3a - 50e-12
      let tb = t3b + 100e-12
    end
    if nc = 2
      let cw = v(clk)
      let lv = hv
      let ta = 1.4e-9
      let tb = 1.7e-9
    end
    if nc = 3
      let cw = v(clk)
      let lv = hv
      let ta = 3.4e-9
      let tb = 3.7e-9
    end
    let ia = floor(mean(time lt ta) * length(time) + 0.5)
    let ib = floor(mean(time lt tb) * length(time) + 0.5)
    let tcr = 0
    let j = ia
    while j < ib
      if cw[j] < lv
        if cw[j+1] >= lv
          let tcr = time[j] + (lv - cw[j]) * (time[j+1] - time[j]) / (cw[j+1] - cw[j])
          let j = ib
        end
      end
      let j = j + 1
    end
    let apm[nc] = tcr
    let nc = nc + 1
  end
  destroy all

  * Check the held cycles
  if apq[0] > hv
    let apbad = apbad + 1
  end
  if apq[2] < hv
    let apbad = apbad + 1
  end

  * Narrow the bracket, a new decision meaning an early step
  if apq[1] > hv
    let lor = dr
  else
    let hir = dr
  end
  if apq[3] < hv
    let lof = df
  else
    let hif = df
  end
  let it = it + 1
end

* Fail on a search at its bracket edge or a crossing not found
let aeps = 2e-12
if lor < alo + aeps
  let apbad = apbad + 1
end
if lof < alo + aeps
  let apbad = apbad + 1
end
if hir > ahi - aeps
  let apbad = apbad + 1
end
if hif > ahi - aeps
  let apbad = apbad + 1
end
if minimum(apm) < 1e-10
  let apbad = apbad + 1
end
if apbad > 0
  echo slicer bench: ERROR aperture search failed (a held decision wrong, a search at a bracket edge or a crossing not found); no figures printed
  quit 1
end

* Refer the instant to the clock's crossing at the pin
let pin_r = apm[0] - (t1a + 10e-12) - (apm[2] - (1e-9 + tck0))
let pin_f = apm[1] - (t3a + 10e-12) - (apm[3] - (3e-9 + tck0))
let ap_rise_ps = ((lor + hir) / 2 + pin_r) * 1e12
let ap_fall_ps = ((lof + hif) / 2 + pin_f) * 1e12
let aperture_ps = (ap_rise_ps + ap_fall_ps) / 2
let e1 = ap_rise_ps
let e2 = ap_fall_ps
let e3 = (hir - lor) * 1e12
echo slicer aperture: rising step $&e1 ps, falling step $&e2 ps, after clk at vdd/2 at its pin, bracket $&e3 ps

* Resolve 1 mV and 10 mV, each after a decision of the other sign, in cycles 1 to 4
* The time constant is the difference of the mean resolve times at 1 mV and at 10 mV over ln 10.
let mv1 = 0.5e-3
let mv1n = -0.5e-3
let mv10 = 5e-3
let mv10n = -5e-3
alter @vsp[pwl] = [ 0 $&mv10 1.0e-9 $&mv10 1.02e-9 $&mv1n 2.0e-9 $&mv1n 2.02e-9 $&mv1 3.0e-9 $&mv1 3.02e-9 $&mv10n 4.0e-9 $&mv10n 4.02e-9 $&mv10 ]
alter @vsn[pwl] = [ 0 $&mv10 1.0e-9 $&mv10 1.02e-9 $&mv1n 2.0e-9 $&mv1n 2.02e-9 $&mv1 3.0e-9 $&mv1 3.02e-9 $&mv10n 4.0e-9 $&mv10n 4.02e-9 $&mv10 ]
tran $&dts 5.5n 0 5p
linearize v(q) v(clk) v(xs.lq) v(xs.lqb)

* Time lq and lqb apart by vdd/2 within the high phase, at most 450 ps
let tres = vector(4)
let resbad = 0
let kk = 0
while kk < 4
  let k1 = kk + 1
  let ia = floor((k1 + 0.45) * 1e-9 / dts + 0.5)
  let ib = floor((k1 + 0.65) * 1e-9 / dts + 0.5)
  let ckw = v(clk)[ia,ib]
  let nlow = mean(ckw lt hv) * length(ckw)
  if nlow = 0
    let resbad = resbad + 1
  end
  if nlow = length(ckw)
    let resbad = resbad + 1
  end
  let tcr = (k1 + 0.45) * 1e-9 + nlow * dts
  let ia = floor((k1 + 0.9) * 1e-9 / dts + 0.5)
  let ib = floor((k1 + 1.2) * 1e-9 / dts + 0.5)
  let ckw = v(clk)[ia,ib]
  let tcf = (k1 + 0.9) * 1e-9 + mean(ckw gt hv) * length(ckw) * dts
  if tcf > tcr + 450e-12
    let tcf = tcr + 450e-12
  end
  let ia = floor(tcr / dts + 0.5)
  let ib = floor(tcf / dts + 0.5)
  let dw = abs(v(xs.lq)[ia,ib] - v(xs.lqb)[ia,ib])
  let nopen = mean(dw lt hv) * length(dw)
  if nopen = length(dw)
    let resbad = resbad + 1
  end
  let tres[kk] = nopen * dts

  * Check q before the next rising edge, 0 after the negative inputs
  let iq = floor((k1 + 1.45) * 1e-9 / dts + 0.5)
  if kk % 2 = 0
    if v(q)[iq] > hv
      let resbad = resbad + 1
    end
  else
    if v(q)[iq] < hv
      let resbad = resbad + 1
    end
  end
  let kk = kk + 1
end
let r1 = tres[0] * 1e12
let r2 = tres[1] * 1e12
let r3 = tres[2] * 1e12
let r4 = tres[3] * 1e12
echo slicer resolve: -1 mV $&r1 ps, +1 mV $&r2 ps, -10 mV $&r3 ps, +10 mV $&r4 ps after clk at vdd/2 at its pin
if resbad > 0
  echo slicer bench: ERROR a 1 mV or 10 mV decision wrong or not resolved within 450 ps of high phase, or a clock edge not found ($&resbad)
  quit 1
end
let resolve_1mv_ps = r1
if r2 > r1
  let resolve_1mv_ps = r2
end
let latch_tau_ps = ((r1 + r2) - (r3 + r4)) / 2 / ln(10)
destroy all

* Restore the toggling data
alter @vap[pulse] = [ 2.5e-3 -2.5e-3 1.0e-9 20e-12 20e-12 980e-12 2e-9 ]
alter @van[pulse] = [ 2.5e-3 -2.5e-3 1.0e-9 20e-12 20e-12 980e-12 2e-9 ]
alter @vsp[pwl] = [ 0 0 1 0 ]
alter @vsn[pwl] = [ 0 0 1 0 ]

* Run eight toggling decisions
* Read at 1 ps with steps of at most 5 ps, because steps of 1 ps gave the same times and power
* within 0.1 % at twice the CPU (tt).
tran $&dts 10.5n 0 5p
linearize v(q) v(clk) v(xs.lq) v(xs.lqb) i(vdds) i(vckp)

* Count wrong decisions, 1 expected at even k and 0 at odd k
let errors = 0
let k = 2
while k < 10
  let iq = floor((k + 1.45) * 1e-9 / dts + 0.5)
  let qv = v(q)[iq]
  if k % 2 = 0
    if qv < hv
      let errors = errors + 1
    end
  else
    if qv > hv
      let errors = errors + 1
    end
  end
  let k = k + 1
end

* Time the clock and q by counting samples on one side of vdd/2
* Each waveform is monotonic in its window (q rises after 6.5 ns and falls after 7.5 ns).
let ia = floor(6.45e-9 / dts + 0.5)
let ib = floor(6.65e-9 / dts + 0.5)
let ic = floor(7.4e-9 / dts + 0.5)
let ckw = v(clk)[ia,ib]
let tck1 = 6.45e-9 + mean(ckw lt hv) * length(ckw) * dts
let qw = v(q)[ia,ic]
let tq1 = 6.45e-9 + mean(qw lt hv) * length(qw) * dts
let ia = floor(7.45e-9 / dts + 0.5)
let ib = floor(7.65e-9 / dts + 0.5)
let ic = floor(8.4e-9 / dts + 0.5)
let ckw = v(clk)[ia,ib]
let tck2 = 7.45e-9 + mean(ckw lt hv) * length(ckw) * dts
let qw = v(q)[ia,ic]
let tq2 = 7.45e-9 + mean(qw gt hv) * length(qw) * dts

* Time lq and lqb apart by vdd/2 for both decisions
let ia = floor(6.45e-9 / dts + 0.5)
let ib = floor(6.98e-9 / dts + 0.5)
let dw = abs(v(xs.lq)[ia,ib] - v(xs.lqb)[ia,ib])
let tr1 = 6.45e-9 + mean(dw lt hv) * length(dw) * dts
let ia = floor(7.45e-9 / dts + 0.5)
let ib = floor(7.98e-9 / dts + 0.5)
let dw = abs(v(xs.lq)[ia,ib] - v(xs.lqb)[ia,ib])
let tr2 = 7.45e-9 + mean(dw lt hv) * length(dw) * dts
let resolve_ps = (tr1 - tck1) * 1e12
if (tr2 - tck2) * 1e12 > resolve_ps
  let resolve_ps = (tr2 - tck2) * 1e12
end

* Take clock-to-q
let ckq_rise_ps = (tq1 - tck1) * 1e12
let ckq_fall_ps = (tq2 - tck2) * 1e12
let ckq_ps = ckq_rise_ps
if ckq_fall_ps > ckq_rise_ps
  let ckq_ps = ckq_fall_ps
end

* Average the power over eight cycles
let ia = floor(2.5e-9 / dts + 0.5)
let ib = floor(10.5e-9 / dts + 0.5)
let isup = i(vdds)[ia,ib]
let power_uw = -mean(isup) * vddv * 1e6

* Integrate the clock's charge over a rising half cycle
let ia = floor(6.45e-9 / dts + 0.5)
let ib = floor(6.95e-9 / dts + 0.5)
let ick = i(vckp)[ia,ib]
let clk_cap_ff = mean(ick) * length(ick) * dts / vddv * 1e15
let clk_power_uw = clk_cap_ff * 1e-15 * vddv * vddv * 1e9 * 1e6

if errors > 0
  echo slicer bench: ERROR wrong decisions $&errors
  quit 1
end

* Print the figures
print ckq_rise_ps
print ckq_fall_ps
print ckq_ps
print resolve_ps
print power_uw
print clk_cap_ff
print clk_power_uw
print errors
print aperture_ps
print latch_tau_ps
print resolve_1mv_ps
.endc
.end
