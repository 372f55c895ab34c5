andeye limiter bench

* supplies, the limiter's own sensed
vdd vdd 0 {vdd}
vlim vdd vdd_lim 0
ibias vdd vbn 50u
* clkrx's bias diode
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=0.27u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* rotator output: 1 GHz, 200 mV peak differential about 0.8 vdd, 4 % second harmonic, 1.4 kohm a
* side as the rotator's loads
* The second harmonic's phase steps by 45 degree multiples every 40 ns (0, 180, 90, 270, 45,
* 225, 135, 315), each step a stand-in for a code write.
.param tw=40n
vphase phase 0 pwl(0 0 {tw} 0 {tw+0.1n} 3.1416 {2*tw} 3.1416 {2*tw+0.1n} 1.5708 {3*tw} 1.5708
+ {3*tw+0.1n} 4.7124 {4*tw} 4.7124 {4*tw+0.1n} 0.7854 {5*tw} 0.7854 {5*tw+0.1n} 3.927 {6*tw} 3.927
+ {6*tw+0.1n} 2.3562 {7*tw} 2.3562 {7*tw+0.1n} 5.4978)
* From 320 ns the fundamental's edges also carry 10 ps of 100 MHz phase modulation, for the
* group delay.
vpm pmgate 0 pwl(0 0 {8*tw} 0 {8*tw+0.1n} 1)
brp rotp 0 v=0.8*v(vdd)+0.1*(sin(6.2831853e9*(time+1e-11*v(pmgate)*sin(6.2831853e8*time)))
+ +0.04*sin(1.25663706e10*time+v(phase)))
brm rotm 0 v=0.8*v(vdd)-0.1*(sin(6.2831853e9*(time+1e-11*v(pmgate)*sin(6.2831853e8*time)))
+ +0.04*sin(1.25663706e10*time+v(phase)))
rsp rotp inp 1.4k
rsm rotm inm 1.4k

* limiter under test, sense on ck_e
xlim inp inm out cke vbn vdd_lim 0 limiter
* wire: limiter to vernier
cwout out 0 5f

* vernier held at code 4 (Gray 110)
vc0 vc0 0 0
vc1 vc1 0 {vdd}
xdl out ckdl vc0 vc1 vc1 vdd 0 dline
* wire: vernier to clock generator
cwdl ckdl 0 5f

* clock generator and its loads
xcg ckdl cke cko ck2e ck2o ck4 ck250 vdd 0 clkgen
cke cke 0 145f
cko cko 0 145f
ck2e ck2e 0 20f
ck2o ck2o 0 20f
ck4 ck4 0 20f
ck250 ck250 0 20f
.ic v(xcg.c2)=0 v(xcg.c4)=0

* a second limiter, inputs still, for the trim's reach at the operating point
vstill still 0 {0.8*vdd}
vreach reach 0 0
rreach reach sreach 10k
xreach still still oreach sreach vbn vdd 0 limiter
creach oreach 0 13f

.csparam vdc={vdd}
.csparam twin={tw}

.control
* hold the still limiter's sense at each rail: the trim's reach at xa, the operating point
* Take each operating point as the first point of a 1 ps transient, which holds the dividers at
* their .ic. A plain op leaves their dynamic nodes floating, and at -20 C their leakage is too
* small to tie them, so it does not converge. xreach's reach does not depend on their state.
echo "limiter bench: trim reach at the operating point"
alter vreach dc = $&vdc
tran 1p 1p
let reach = (v(xreach.xa)[0] - v(xreach.vq)[0])*1e3
set reachhi = "$&reach"
alter vreach dc = 0
tran 1p 1p
let reach = (v(xreach.xa)[0] - v(xreach.vq)[0])*1e3
set reachlo = "$&reach"

echo "limiter bench: transient of 360 ns, eight phases of the second harmonic, then the modulation"
tran 2p 360n 0 5p
let vh = vdc/2
let nwin = 8
let ncyc = 318
let tend = 319n
let nfail = 0

* find the high time of every ck_e and ck_o cycle
echo "limiter bench: finding the edges of ck_e and ck_o"
let tre = vector(ncyc)
let hie = vector(ncyc)
let hio = vector(ncyc)
let k = 0
let tlast = 0.3n
let tlasto = 0.3n
while k < ncyc
  let tr = -1
  let tf = -1
  let tro = -1
  let tfo = -1
  meas tran tr when v(cke)=$&vh rise=1 td=$&tlast > /dev/null
  if tr > 0
    meas tran tf when v(cke)=$&vh fall=1 td=$&tr > /dev/null
  end
  meas tran tro when v(cko)=$&vh rise=1 td=$&tlasto > /dev/null
  if tro > 0
    meas tran tfo when v(cko)=$&vh fall=1 td=$&tro > /dev/null
  end
  if tr < 0 | tf < 0 | tro < 0 | tfo < 0
    let nfail = nfail + 1
    let k = ncyc
  else
    let tre[k] = tr
    let hie[k] = (tf - tr)*1e12
    let hio[k] = (tfo - tro)*1e12
    let tlast = tr + 0.5n
    let tlasto = tro + 0.5n
    let k = k + 1
  end
end
if nfail > 0
  echo "limiter bench: ck_e or ck_o stopped toggling before $&tend s"
end

* settle each phase window: final value over its last eight cycles, then the last cycle more
* than 1 ps (and 2 ps) from it; overshoot against the window's first cycle past 1.5 ns
let final_e = vector(nwin)
let final_o = vector(nwin)
let settle = vector(nwin)
let settle2 = vector(nwin)
let overshoot = vector(nwin)
let w = 0
while w < nwin & nfail = 0
  let ta = w*twin
  let tb = (w + 1)*twin
  let n = 0
  let se = 0
  let so = 0
  let k = ncyc - 1
  while k >= 0
    if tre[k] < tb & tre[k] >= ta & n < 8
      let se = se + hie[k]
      let so = so + hio[k]
      let n = n + 1
    end
    let k = k - 1
  end
  if n < 8
    let nfail = nfail + 1
  else
    let final_e[w] = se/8
    let final_o[w] = so/8
    let ts = 0
    let ts2 = 0
    let first = 0
    let peak = 0
    let k = 0
    while k < ncyc
      if tre[k] >= ta & tre[k] < tb
        let dev = hie[k] - final_e[w]
        if abs(dev) > 1
          let ts = tre[k] + 1n - ta
        end
        if abs(dev) > 2
          let ts2 = tre[k] + 1n - ta
        end
        if tre[k] >= ta + 1.5n & first = 0
          let first = dev
        end
        if first > 0 & dev < 0 & -dev > peak
          let peak = -dev
        end
        if first < 0 & dev > 0 & dev > peak
          let peak = dev
        end
      end
      let k = k + 1
    end
    if abs(first) >= 2
      let overshoot[w] = 100*peak/abs(first)
    end
    let settle2[w] = ts2*1e9
    if ts > twin - 9n
      echo "limiter bench: window $&w does not settle within its 40 ns"
      let nfail = nfail + 1
    end
    let settle[w] = ts*1e9
  end
  let w = w + 1
end

* delay: input zero crossing to out's mid crossing in the last window, both edges
let td0 = 7.5*twin
let tir = -1
let tif = -1
let tor = -1
let tof = -1
meas tran tir when v(inp)=v(inm) rise=1 td=$&td0 > /dev/null
meas tran tif when v(inp)=v(inm) fall=1 td=$&td0 > /dev/null
if tir > 0 & tif > 0
  meas tran tor when v(out)=$&vh rise=1 td=$&tir > /dev/null
  meas tran tof when v(out)=$&vh fall=1 td=$&tif > /dev/null
end
if tir < 0 | tif < 0 | tor < 0 | tof < 0
  let nfail = nfail + 1
end

* start-up: ck_e's first cycles that begin after 12 ns and after 20 ns
let start12 = 0
let start20 = 0
let k = ncyc - 1
while k >= 0 & nfail = 0
  if tre[k] >= 12n
    let start12 = hie[k] - 500
  end
  if tre[k] >= 20n
    let start20 = hie[k] - 500
  end
  let k = k - 1
end

* group delay: the modulation's phase on 30 input and out edges of each sense, from 330 ns
* Each edge's deviation from a 1 ns grid, less its mean and slope, is projected on the 100 MHz
* sine and cosine; the phase lag of out behind the input over 2 pi 100 MHz is the group delay.
echo "limiter bench: fitting the 100 MHz modulation on the input and on out"
let ng = 30
let wm = 6.2831853e8
let gir = vector(ng)
let gif = vector(ng)
let gor = vector(ng)
let gof = vector(ng)
let tlast = 8*twin + 10n
let k = 0
while k < ng
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  meas tran ta when v(inp)=v(inm) rise=1 td=$&tlast > /dev/null
  if ta > 0
    meas tran tb when v(out)=$&vh rise=1 td=$&ta > /dev/null
    meas tran tc when v(inp)=v(inm) fall=1 td=$&ta > /dev/null
  end
  if tc > 0
    meas tran td when v(out)=$&vh fall=1 td=$&tc > /dev/null
  end
  if ta < 0 | tb < 0 | tc < 0 | td < 0
    let nfail = nfail + 1
    let k = ng
  else
    let gir[k] = ta
    let gor[k] = tb
    let gif[k] = tc
    let gof[k] = td
    let tlast = ta + 0.5n
    let k = k + 1
  end
end
let kk = vector(ng)
let mk = mean(kk)
let skk = mean((kk - mk)*(kk - mk))
let phs = vector(4)
let amp = vector(4)
let m = 0
while m < 4
  if m = 0
    let tv = gir
  end
  if m = 1
    let tv = gor
  end
  if m = 2
    let tv = gif
  end
  if m = 3
    let tv = gof
  end
  let ev = tv - kk*1e-9
  let ev = ev - mean(ev)
  let ev = ev - (kk - mk)*mean((kk - mk)*ev)/skk
  let aa = mean(ev*sin(wm*tv))
  let bb = mean(ev*cos(wm*tv))
  let phs[m] = ph(aa + j(bb))
  let amp[m] = 2*sqrt(aa*aa + bb*bb)
  let m = m + 1
end
let lagr = phs[0] - phs[1]
let lagf = phs[2] - phs[3]
if lagr < 0
  let lagr = lagr + 2*pi
end
if lagf < 0
  let lagf = lagf + 2*pi
end
let gd_rise = lagr/wm*1e12
let gd_fall = lagf/wm*1e12
let gain_rise = amp[1]/amp[0]
let gain_fall = amp[3]/amp[2]
* refuse a fit whose modulation did not come through
if gain_rise < 0.5 | gain_rise > 2 | gain_fall < 0.5 | gain_fall > 2 | amp[0] < 5e-12
  echo "limiter bench: the modulation on out does not match the input's; no group delay"
  let nfail = nfail + 1
end

* power and tail headroom over the settled part of the run
let tp1 = 1.5*twin
let tp2 = 8*twin - 1n
meas tran ilim avg i(vlim) from=$&tp1 to=$&tp2 > /dev/null
meas tran tail1 min v(xlim.tp) from=$&tp1 to=$&tp2 > /dev/null
meas tran tail2 min v(xlim.s1) from=$&tp1 to=$&tp2 > /dev/null
meas tran tail3 min v(xlim.st) from=$&tp1 to=$&tp2 > /dev/null
meas tran ymax max v(xlim.ya) from=$&td0 to=$&tp2 > /dev/null
meas tran ymin min v(xlim.ya) from=$&td0 to=$&tp2 > /dev/null

if nfail > 0
  echo "limiter bench: $&nfail measurement(s) failed; figures withheld"
else
  let duty_e = vecmax(abs(final_e - 500))
  let duty_o = vecmax(abs(final_o - 500))
  let settle_start_ns = settle[0]
  let settle_start_2ps_ns = settle2[0]
  let settle_code_ns = vecmax(settle[1,7])
  let overshoot_pct = vecmax(overshoot[1,7])
  let delay_rise_ps = (tor - tir)*1e12
  let delay_fall_ps = (tof - tif)*1e12
  let delay_ps = 0.5*(delay_rise_ps + delay_fall_ps)
  let power_mw = ilim*vdc*1e3
  let tail_mv = tail1*1e3
  if tail2*1e3 < tail_mv
    let tail_mv = tail2*1e3
  end
  if tail3*1e3 < tail_mv
    let tail_mv = tail3*1e3
  end
  let y_swing_mv = (ymax - ymin)*1e3
  let reach_lo = $reachlo
  let reach_hi = $reachhi
  let trim_reach_mv = abs(reach_lo)
  if abs(reach_hi) < trim_reach_mv
    let trim_reach_mv = abs(reach_hi)
  end
  echo "limiter bench: ck_e high time per phase (ps) $&final_e"
  echo "limiter bench: ck_o high time per phase (ps) $&final_o"
  echo "limiter bench: settling per phase (ns) $&settle"
  echo "limiter bench: overshoot per phase (%) $&overshoot"
  echo "limiter bench: trim at the rails (mV at xa against vq) $&reach_lo $&reach_hi"
  let group_delay_ps = 0.5*(gd_rise + gd_fall)
  echo "limiter bench: modulation gain rise $&gain_rise fall $&gain_fall"
  echo "duty_ck_e_ps = $&duty_e"
  echo "duty_ck_o_ps = $&duty_o"
  echo "settle_code_ns = $&settle_code_ns"
  echo "settle_start_ns = $&settle_start_ns"
  echo "settle_start_2ps_ns = $&settle_start_2ps_ns"
  echo "overshoot_pct = $&overshoot_pct"
  echo "start_duty_12ns_ps = $&start12"
  echo "start_duty_20ns_ps = $&start20"
  echo "group_delay_ps = $&group_delay_ps"
  echo "group_delay_rise_ps = $&gd_rise"
  echo "group_delay_fall_ps = $&gd_fall"
  echo "delay_ps = $&delay_ps"
  echo "delay_rise_ps = $&delay_rise_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  echo "trim_reach_mv = $&trim_reach_mv"
  echo "y_swing_mv = $&y_swing_mv"
  echo "power_mw = $&power_mw"
  echo "tail_mv = $&tail_mv"
end
.endc
.end
