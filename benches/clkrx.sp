andeye clkrx bench
.include channel/route1.sp

.param vcm={0.75*vdd}

* supplies
vdd vdd 0 {vdd}
vrx vdd vdd_rx 0
ibias vdd_rx ibias 50u

* forwarded clock, 1 GHz, high 480 ps between mid points, 50 ps edges
* Move every edge by 10 ps at 100 MHz so that one run gives both the spectrum and the group
* delay. The sidebands fall between the harmonics over whole 10 ns windows.
.func ramp(x) {min(max(x/50p, 0), 1)}
.func warp(t) {t - 0.45n - 10p*sin(2*pi*100e6*t)}
.func cycle(t) {warp(t) - 1n*floor(warp(t)/1n)}
bck ckoc 0 v={vcm-0.2} + 0.4*(ramp(cycle(time)) - ramp(cycle(time) - 480p))
rtx ckoc cktx 40
* the transmitting die
ctx cktx 0 200f
xroute cktx ckpad 0 route1
xpad ckpad ckcore vdd 0 pad_esd

* receiver under test, its input current sensed
vsense ckcore rxin 0
xrx rxin ip im qp qm vbn ibias vdd_rx 0 clkrx

* rotator stand-in, two pair gates a net with tail and drains at the rotator's bias
vrs rs 0 {vdd-0.85}
vrd rd 0 {vdd-0.2}
xgi1 rd ip rs 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xgi2 rd ip rs 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xgi3 rd im rs 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xgi4 rd im rs 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xgq1 rd qp rs 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xgq2 rd qp rs 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xgq3 rd qm rs 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xgq4 rd qm rs 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* wire: clkrx to the rotator
cwip ip 0 5f
cwim im 0 5f
cwqp qp 0 5f
cwqm qm 0 5f

.options method=gear
.csparam vdc={vdd}

.control
save v(rxin) v(ip) v(im) v(qp) v(qm) v(xrx.ta) v(xrx.tb) v(xrx.ti) v(xrx.tq) i(vrx) i(vsense)
echo "clkrx bench: transient, 50 ns to settle and 100 ns kept"
tran 2p 150n 50n 2p

let nfail = 0
let vd = vdc

* fit the 100 MHz edge movement on the pad core, I, Q, I+Q and I-Q
* A rising crossing at each signal's mean is taken in each of the 100 periods; the movement's
* phase against the pad core's is the group delay for the common jitter.
echo "clkrx bench: group delay from the edges' 10 ps, 100 MHz movement"
let xi = v(ip) - v(im)
let xq = v(qp) - v(qm)
let xs = xi + xq
let xd = xi - xq
meas tran vpad avg v(rxin) > /dev/null
meas tran vi0 avg xi > /dev/null
meas tran vq0 avg xq > /dev/null
meas tran vs0 avg xs > /dev/null
meas tran vd0 avg xd > /dev/null
let wm = 2*pi*100e6
let npd = 99
let gdv = vector(5)
let sig = 0
while sig < 5
  let tc = vector(npd)
  let k = 0
  while k < npd
    let kk = k + 1
    let tx = -1
    if sig = 0
      meas tran tx when v(rxin)=$&vpad rise=$&kk > /dev/null
    end
    if sig = 1
      meas tran tx when xi=$&vi0 rise=$&kk > /dev/null
    end
    if sig = 2
      meas tran tx when xq=$&vq0 rise=$&kk > /dev/null
    end
    if sig = 3
      meas tran tx when xs=$&vs0 rise=$&kk > /dev/null
    end
    if sig = 4
      meas tran tx when xd=$&vd0 rise=$&kk > /dev/null
    end
    if tx < 0
      let nfail = nfail + 1
    end
    let tc[k] = tx
    let k = k + 1
  end
  let kv = vector(npd)
  let dev = tc - tc[0] - kv*1n
  let dev = dev - mean(dev)
  let cs = 2*mean(dev*sin(wm*tc))
  let cc = 2*mean(dev*cos(wm*tc))
  let amp = sqrt(cs^2 + cc^2)
  if amp < 8p | amp > 12p
    echo "clkrx bench: edge movement of $&amp s on signal $&sig, not the 10 ps sent"
    let nfail = nfail + 1
  end
  let gdv[sig] = cph(cs - j(cc))/wm
  let sig = sig + 1
end
let gd = vector(4)
let gd[0] = (gdv[1] - gdv[0])*1e12
let gd[1] = (gdv[2] - gdv[0])*1e12
let gd[2] = (gdv[3] - gdv[0])*1e12
let gd[3] = (gdv[4] - gdv[0])*1e12
let gdw = vecmax(gd)
let gdi = gd[0]
let gdq = gd[1]
let gds = gd[2]
let gdd = gd[3]
set gdi = "$&gdi"
set gdq = "$&gdq"
set gds = "$&gds"
set gdd = "$&gdd"
set gdw = "$&gdw"
set vdv = "$&vd"

* take the input charge over one rising edge of the pad core
let tin = -1
meas tran tin when v(rxin)=$&vpad rise=10 > /dev/null
if tin < 0
  let nfail = nfail + 1
  let tin = 60n
end
let t1 = tin - 250p
let t2 = tin + 250p
meas tran qin integ i(vsense) from=$&t1 to=$&t2 > /dev/null
meas tran v1 find v(rxin) at=$&t1 > /dev/null
meas tran v2 find v(rxin) at=$&t2 > /dev/null
let cin = 1e15*qin/(v2 - v1)
set cinf = "$&cin"
set nfail = "$&nfail"

* take the spectrum of I and Q over the 100 periods kept
echo "clkrx bench: spectrum, common mode, tails and supply"
linearize

* Start every figure at a sentinel: a line that fails keeps it, and the check below sees it.
let bad = -1e9
let h2i = bad
let h3i = bad
let h2q = bad
let h3q = bad
let dph = bad
let bal = bad
let ampi = bad
let ampq = bad
let dcim = bad
let dcqm = bad
let cmmax = bad
let cmmin = bad
let tla = bad
let tlb = bad
let tli = bad
let tlq = bad
let pw = bad
let fgdi = bad
let fgdq = bad
let fgdw = bad
let fcin = bad
let fgdi = $gdi
let fgdq = $gdq
let fgdw = $gdw
let fcin = $cinf
let np = length(time) - 1
let tw = time[0,np-1]
let w = 2*pi*1e9
let ui = v(ip)[0,np-1] - v(im)[0,np-1]
let uq = v(qp)[0,np-1] - v(qm)[0,np-1]
let dci = mean(ui)
let dcq = mean(uq)
let ui = ui - dci
let uq = uq - dcq
let mi = vector(4)
let mq = vector(4)
let pi1 = 0
let pq1 = 0
let h = 1
while h < 4
  let ch = cos(h*w*tw)
  let sh = sin(h*w*tw)
  let ai = 2*mean(ui*ch)
  let bi = 2*mean(ui*sh)
  let aq = 2*mean(uq*ch)
  let bq = 2*mean(uq*sh)
  let mi[h] = sqrt(ai^2 + bi^2)
  let mq[h] = sqrt(aq^2 + bq^2)
  if h = 1
    let pi1 = cph(ai - j(bi))
    let pq1 = cph(aq - j(bq))
  end
  let h = h + 1
end
if mi[1] < 1m | mq[1] < 1m
  echo "clkrx bench: no fundamental on I or Q"
  let nfail = $nfail + 1
  set nfail = "$&nfail"
  let mi[1] = 1
  let mq[1] = 1
end
let h2i = 100*mi[2]/mi[1]
let h3i = 100*mi[3]/mi[1]
let h2q = 100*mq[2]/mq[1]
let h3q = 100*mq[3]/mq[1]
let dph = (pi1 - pq1)*180/pi
let dph = dph - 360*floor(dph/360)
let bal = 100*(mq[1]/mi[1] - 1)
let ampi = 1000*mi[1]
let ampq = 1000*mq[1]
let dcim = 1000*dci
let dcqm = 1000*dcq

* take common mode, tails and supply over the same periods
let cmv = 0*vector(4) + bad
let cmv[0] = $vdv - mean(v(ip)[0,np-1])
let cmv[1] = $vdv - mean(v(im)[0,np-1])
let cmv[2] = $vdv - mean(v(qp)[0,np-1])
let cmv[3] = $vdv - mean(v(qm)[0,np-1])
let cmmax = 1000*vecmax(cmv)
let cmmin = 1000*vecmin(cmv)
let tla = 1000*vecmin(v(xrx.ta))
let tlb = 1000*vecmin(v(xrx.tb))
let tli = 1000*vecmin(v(xrx.ti))
let tlq = 1000*vecmin(v(xrx.tq))
let pw = 1000*$vdv*mean(i(vrx)[0,np-1])

let figs = vector(21)
let figs[0] = h2i
let figs[1] = h3i
let figs[2] = h2q
let figs[3] = h3q
let figs[4] = dph
let figs[5] = bal
let figs[6] = ampi
let figs[7] = ampq
let figs[8] = dcim
let figs[9] = dcqm
let figs[10] = cmmax
let figs[11] = cmmin
let figs[12] = tla
let figs[13] = tlb
let figs[14] = tli
let figs[15] = tlq
let figs[16] = pw
let figs[17] = fgdi
let figs[18] = fgdq
let figs[19] = fgdw
let figs[20] = fcin
if vecmin(figs) < -1e8
  echo "clkrx bench: a figure was not computed; figures withheld"
  let nfail = $nfail + 1
  set nfail = "$&nfail"
end

if $nfail > 0
  echo "clkrx bench: $nfail measurement(s) failed; figures withheld"
else
  echo "clkrx bench: group delay of I, Q, I+Q and I-Q (ps) $gdi $gdq $gds $gdd"
  echo "h3_i_pct = $&h3i"
  echo "h3_q_pct = $&h3q"
  echo "h2_i_pct = $&h2i"
  echo "h2_q_pct = $&h2q"
  echo "iq_phase_deg = $&dph"
  echo "iq_balance_pct = $&bal"
  echo "amp_i_mv = $&ampi"
  echo "amp_q_mv = $&ampq"
  echo "dc_i_mv = $&dcim"
  echo "dc_q_mv = $&dcqm"
  echo "cm_mv = $&cmmax"
  echo "cm_min_mv = $&cmmin"
  echo "tail_a_mv = $&tla"
  echo "tail_b_mv = $&tlb"
  echo "tail_i_mv = $&tli"
  echo "tail_q_mv = $&tlq"
  echo "power_mw = $&pw"
  echo "group_delay_i_ps = $&fgdi"
  echo "group_delay_q_ps = $&fgdq"
  echo "group_delay_ps = $&fgdw"
  echo "cin_ff = $&fcin"
end
.endc
.end
