* slicer bench: clock-to-q, power and clock load of one slicer with its thdac
*
* Figures (no row yet; printed for the datasheet and the architecture's slicer budget):
*   ckq_rise_ps, ckq_fall_ps  clock-to-q, clk at vdd/2 to q at vdd/2, 5 mV each side of the
*                             threshold (input toggles every cycle), code 64
*   ckq_ps                    the larger of the two (budget 300 ps at ss)
*   resolve_ps                clk at vdd/2 to the StrongARM's outputs on, op apart by vdd/2,
*                             the slower of the two decisions (budget: 5 mV in 250 ps at ss)
*   power_uw                  the slicer's own supply at 1 GHz, toggling data
*   clk_cap_ff                charge drawn from the clock over one rising half cycle / vdd
*   clk_power_uw              clk_cap_ff x vdd^2 x 1 GHz, charged by the clock path
*   errors                    wrong decisions among the eight checked (must be 0)
*   aperture_ps               the slicer's effective sampling instant, after clk crosses vdd/2
*                             at its pin (the lane reads the eye height at the slicer input at
*                             the clock crossing plus this; the model takes it as the aperture)
* Only these are printed as 'name = number'. A wrong decision fails the run (exit code 1).
*
* Aperture, how: the data at the slicer input steps by 40 mV (from 20 mV below the DAC's DC
* threshold to 20 mV above it, 20 ps linear edge at the source, through the 500 ohm source
* into 20 fF of wire) at a time dr relative to a rising clock crossing, the edge before being
* a full cycle at the old value (the slicer decides old). A step that comes early enough is
* decided new; the flip point is bisected over dr, 8 runs from a bracket of -100 .. +150 ps
* (0.98 ps at the end). Each run of four clock cycles holds: old 0 (decided 0), a rising-step
* probe, new 1 held (decided 1), a falling-step probe on its own bisection. The instant is
* from clk at vdd/2 at the slicer's pin to the step's midpoint (inp - inn at the threshold) at
* the slicer's pins, both measured in the last run; aperture_ps is the mean of the rising and
* falling steps' (each echoed). A held cycle decided wrong, a search that ends at an edge of
* its bracket or a crossing not found fails the run (exit code 1). Time step 5 ps (1 ps gave
* the same to 0.01 ps at tt). The clock here is the bench's 50 ps edge through 100 ohm: a
* slower clock edge in the lane moves the instant relative to the vdd/2 crossing.
.param vcm = {0.625*vdd}
.csparam vddv = {vdd}
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
* code 64: d6 high, the rest low
vb0 d0 0 0
vb1 d1 0 0
vb2 d2 0 0
vb3 d3 0 0
vb4 d4 0 0
vb5 d5 0 0
vb6 d6 0 {vdd}
xdac d0 d1 d2 d3 d4 d5 d6 thp thn vdd 0 thdac
cwp thp 0 5f
cwn thn 0 5f
xs inp inn thp thn clk q qb vdds 0 slicer
* q and qb: one demux4 input (3 fF) + 5 fF wire each
cq q 0 8f
cqb qb 0 8f
* 1 GHz clock, 50 ps edges, through 100 ohm; decision edges at 0.5 ns + k ns
vck ckx 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rck ckx clk 100
* data: inp - inn = +-5 mV about the DAC's DC threshold, changed at the clock's falling edges,
* so the decisions alternate 1, 0, 1, ...; common mode vcm, through 500 ohm into 20 fF
vcm cm 0 {vcm}
vcp ipx cm dc 0
vcn cm inx dc 0
vap ipx2 ipx pulse(2.5m -2.5m 1.0n 20p 20p 980p 2n)
van inx inx2 pulse(2.5m -2.5m 1.0n 20p 20p 980p 2n)
* the aperture search's steps (0 V in the other figures' run)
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
op
let dthv[0] = v(thp) - v(thn)
destroy all
let hh = dthv[0] / 2
alter vcp dc = $&hh
alter vcn dc = $&hh
* ---- aperture: bisect the time of a data step at which the decision flips
let thr = dthv[0]
let aperture_ps = 0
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
let adt = 5e-12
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
  * decisions: q just before the next rising edge (points of the run, no interpolation needed)
  let iq = floor(mean(time lt 1.45e-9) * length(time) + 0.5)
  let apq[0] = v(q)[iq]
  let iq = floor(mean(time lt 2.45e-9) * length(time) + 0.5)
  let apq[1] = v(q)[iq]
  let iq = floor(mean(time lt 3.45e-9) * length(time) + 0.5)
  let apq[2] = v(q)[iq]
  let iq = floor(mean(time lt 4.45e-9) * length(time) + 0.5)
  let apq[3] = v(q)[iq]
  * first crossings, linear between the run's points: the data steps (inp - inn through the
  * threshold, the falling one negated) and clk at vdd/2; kept from the last run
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
  * the held cycles: old 0 before the rising probe, new 1 before the falling probe
  if apq[0] > hv
    let apbad = apbad + 1
  end
  if apq[2] < hv
    let apbad = apbad + 1
  end
  * decided new: the step came before the sampling instant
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
* a crossing not found in its window
if minimum(apm) < 1e-10
  let apbad = apbad + 1
end
if apbad > 0
  echo slicer bench: ERROR aperture search failed (a held decision wrong, a search at a bracket edge or a crossing not found); no figures printed
  quit 1
end
* from the clock's crossing at the pin to the data step's midpoint at the pins
let pin_r = apm[0] - (t1a + 10e-12) - (apm[2] - (1e-9 + tck0))
let pin_f = apm[1] - (t3a + 10e-12) - (apm[3] - (3e-9 + tck0))
let ap_rise_ps = ((lor + hir) / 2 + pin_r) * 1e12
let ap_fall_ps = ((lof + hif) / 2 + pin_f) * 1e12
let aperture_ps = (ap_rise_ps + ap_fall_ps) / 2
let e1 = ap_rise_ps
let e2 = ap_fall_ps
let e3 = (hir - lor) * 1e12
echo slicer aperture: rising step $&e1 ps, falling step $&e2 ps, after clk at vdd/2 at its pin, bracket $&e3 ps
* restore the toggling data of the other figures
alter @vap[pulse] = [ 2.5e-3 -2.5e-3 1.0e-9 20e-12 20e-12 980e-12 2e-9 ]
alter @van[pulse] = [ 2.5e-3 -2.5e-3 1.0e-9 20e-12 20e-12 980e-12 2e-9 ]
alter @vsp[pwl] = [ 0 0 1 0 ]
alter @vsn[pwl] = [ 0 0 1 0 ]
tran $&dts 10.5n
linearize v(q) v(clk) v(xs.on) v(xs.op) i(vdds) i(vck)
* decisions at the edges 2.5 .. 9.5 ns: expected 1 at even k, 0 at odd k (k = edge - 0.5 ns)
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
* crossing times by counting samples on one side within a window (each is monotonic there)
* clk rising at 6.5 ns, q rising after it; clk rising at 7.5 ns, q falling after it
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
* the StrongARM's outputs apart by vdd/2 (both decisions, 6.5 and 7.5 ns)
let ia = floor(6.45e-9 / dts + 0.5)
let ib = floor(6.98e-9 / dts + 0.5)
let dw = abs(v(xs.on)[ia,ib] - v(xs.op)[ia,ib])
let tr1 = 6.45e-9 + mean(dw lt hv) * length(dw) * dts
let ia = floor(7.45e-9 / dts + 0.5)
let ib = floor(7.98e-9 / dts + 0.5)
let dw = abs(v(xs.on)[ia,ib] - v(xs.op)[ia,ib])
let tr2 = 7.45e-9 + mean(dw lt hv) * length(dw) * dts
let resolve_ps = (tr1 - tck1) * 1e12
if (tr2 - tck2) * 1e12 > resolve_ps
  let resolve_ps = (tr2 - tck2) * 1e12
end
let ckq_rise_ps = (tq1 - tck1) * 1e12
let ckq_fall_ps = (tq2 - tck2) * 1e12
let ckq_ps = ckq_rise_ps
if ckq_fall_ps > ckq_rise_ps
  let ckq_ps = ckq_fall_ps
end
* power over eight cycles, 2.5 .. 10.5 ns
let ia = floor(2.5e-9 / dts + 0.5)
let ib = floor(10.5e-9 / dts + 0.5)
let isup = i(vdds)[ia,ib]
let power_uw = -mean(isup) * vddv * 1e6
* clock charge over the rising half cycle 6.45 .. 6.95 ns
let ia = floor(6.45e-9 / dts + 0.5)
let ib = floor(6.95e-9 / dts + 0.5)
let ick = i(vck)[ia,ib]
let clk_cap_ff = -mean(ick) * length(ick) * dts / vddv * 1e15
let clk_power_uw = clk_cap_ff * 1e-15 * vddv * vddv * 1e9 * 1e6
if errors > 0
  echo slicer bench: ERROR wrong decisions $&errors
  quit 1
end
print ckq_rise_ps
print ckq_fall_ps
print ckq_ps
print resolve_ps
print power_uw
print clk_cap_ff
print clk_power_uw
print errors
print aperture_ps
.endc
.end
