* dline bench: clock path delay over the delay codes

* one code every tw after a lead-in at code 0
.param tw=4n tlead=6n

* supplies, with ammeters on the blocks measured for power
vdd vdd 0 {vdd}
vrx vdd vdd_rx 0
vdl vdd vdd_dl 0

* forwarded clock: 40 ohm, 300 mV at 0.75 vdd, 200 ps edges, high 480 ps of each ns
vck cksrc 0 pulse({0.75*vdd-0.15} {0.75*vdd+0.15} 0.2n 200p 200p 280p 1n)
rck cksrc ckpad 40
xpck ckpad ckcore vdd 0 pad_esd
ibck vdd_rx ibias_clk 50u
xrx ckcore ckrx ibias_clk vdd_rx 0 clkrx
xdl ckrx ckdl c0 c1 c2 c3 c4 c5 vdd_dl 0 dline
xcg ckdl ck_e ck_o ck2_e ck2_o ck4 ck250 vdd 0 clkgen

* clkgen's loads: bank clocks 145 fF, divided clocks 20 fF
cle ck_e 0 145f
clo ck_o 0 145f
cl2e ck2_e 0 20f
cl2o ck2_o 0 20f
cl4 ck4 0 20f
cl250 ck250 0 20f

* code bits: Gray count from 0 to 63, code k from tc0 + k tw, through the logic's 1 kohm output.
* Bit i of the Gray count is high for counts 2^i to 3 2^i - 1, modulo 2^(i+2).
.param tc0={tlead-0.4n}
vg0 cs0 0 pulse(0 {vdd} {tc0+1*tw-25p} 50p 50p {2*tw-50p} {4*tw})
vg1 cs1 0 pulse(0 {vdd} {tc0+2*tw-25p} 50p 50p {4*tw-50p} {8*tw})
vg2 cs2 0 pulse(0 {vdd} {tc0+4*tw-25p} 50p 50p {8*tw-50p} {16*tw})
vg3 cs3 0 pulse(0 {vdd} {tc0+8*tw-25p} 50p 50p {16*tw-50p} {32*tw})
vg4 cs4 0 pulse(0 {vdd} {tc0+16*tw-25p} 50p 50p {32*tw-50p} {64*tw})
vg5 cs5 0 pulse(0 {vdd} {tc0+32*tw-25p} 50p 50p {64*tw-50p} {128*tw})
rg0 cs0 c0 1k
rg1 cs1 c1 1k
rg2 cs2 c2 1k
rg3 cs3 c3 1k
rg4 cs4 c4 1k
rg5 cs5 c5 1k

* data path for the excess: one step up and down, once the CTLE has settled, through its own pad
vdt dtsrc 0 pwl(0 {0.75*vdd-0.15} 100n {0.75*vdd-0.15} 100.2n {0.75*vdd+0.15} 102n {0.75*vdd+0.15} 102.2n {0.75*vdd-0.15})
rdt dtsrc dtpad 40
xpdt dtpad dtcore vdd 0 pad_esd
ibdt vdd ibias_ctle 50u
xctle dtcore dtref outp outn ibias_ctle vdd 0 ctle
xsp1 0 outp 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=6
xsn1 0 outn 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=6
cwp outp 0 20f
cwn outn 0 20f

.csparam vd={vdd}
.csparam tcs={tc0}
.csparam tws={tw}
* Give every node 1 Tohm to ground: the line's switched-off load plates float at DC.
.options rshunt=1e12
.tran 2p 263.6n 0 20p

.control
* crossings are read off waveforms resampled every 2 ps, in search windows shorter than a half
* period, so that each window holds one crossing at most
echo "dline bench: transient over the 64 codes"
run
echo "dline bench: transient done, finding the edges"
linearize v(ckcore) v(ckrx) v(ckdl) v(ck_e) v(xdl.a1) v(xdl.b6) v(dtcore) v(outp) v(outn) i(vdl)
let h = 2e-12
let m = 150
let nfail = 0
let vin = 0.75 * vd
let vhalf = 0.5 * vd
let n = length(v(ckrx))

* find every crossing of the six clock nodes and of the data step
let ncap = 320
let rx = vector(8 * ncap) * 0
let fx = vector(8 * ncap) * 0
let cnt_r = vector(8) * 0
let cnt_f = vector(8) * 0
let s = 0
while s < 8
  if s = 0
    let sig = v(ckcore)
    let lev = vin
  end
  if s = 1
    let sig = v(ckrx)
    let lev = vhalf
  end
  if s = 2
    let sig = v(ckdl)
    let lev = vhalf
  end
  if s = 3
    let sig = v(ck_e)
    let lev = vhalf
  end
  if s = 4
    let sig = v(xdl.a1)
    let lev = vhalf
  end
  if s = 5
    let sig = v(xdl.b6)
    let lev = vhalf
  end
  if s = 6
    let sig = v(dtcore)
    let lev = vin
  end
  if s = 7
    let sig = v(outp) - v(outn)
    let lev = 0
  end
  let p = 0
  let nr = 0
  let nf = 0
  while p < n - m - 2
    let pe = p + m - 1
    let w = sig[p,pe]
    let st = sig[p] gt lev
    if st > 0.5
      let same = floor(mean(w gt lev) * m + 0.5)
    else
      let same = floor(mean(w le lev) * m + 0.5)
    end
    if same > m - 0.5
      let p = pe
    else
      let q = p + same
      let qm = q - 1
      let v1 = sig[qm]
      let v2 = sig[q]
      let tx = (qm + (lev - v1) / (v2 - v1)) * h
      if st > 0.5
        if nf < ncap
          let fx[s * ncap + nf] = tx
        end
        let nf = nf + 1
      else
        if nr < ncap
          let rx[s * ncap + nr] = tx
        end
        let nr = nr + 1
      end
      let p = q
    end
  end
  let cnt_r[s] = nr
  let cnt_f[s] = nf
  if nr > ncap | nf > ncap
    let nfail = nfail + 1
    echo "dline bench: more edges than the bench keeps"
  end
  let s = s + 1
end
echo "dline bench: edges found, pairing them code by code"

* pair the edges of each code: the rising input edge after the code change and the falling
* one after it, through clkrx, the line and clkgen; the line's delay is tracked from code to code
let nc = 64
let dr = vector(nc) * 0
let df = vector(nc) * 0
let ddr = vector(nc) * 0
let ddf = vector(nc) * 0
let xr = vector(nc) * 0
let xf = vector(nc) * 0
let ptr = vector(8) * 0
let ptf = vector(8) * 0
let lead_min = 1
let clear_min = 1
let dlr = 0
let dlf = 0
let k = 0
while k < nc
  let tck = tcs + k * tws
  let tnext = tck + tws
  let t = vector(4) * 0
  let u = vector(4) * 0
  let ok = 1

  * rising input edge after the code change, then clkrx, the line, clkgen
  let s = 0
  let after = tck
  while s < 4
    let i = ptr[s]
    while i < cnt_r[s] - 1 & rx[s * ncap + i] <= after
      let i = i + 1
    end
    let ptr[s] = i
    let t[s] = rx[s * ncap + i]
    if t[s] <= after
      let ok = 0
    end
    let after = t[s]
    if s = 1 & k > 0
      let after = t[s] + dlr - 400e-12
    end
    let s = s + 1
  end

  * falling input edge after the rising one, then the same path
  let s = 0
  let after = t[0]
  while s < 4
    let i = ptf[s]
    while i < cnt_f[s] - 1 & fx[s * ncap + i] <= after
      let i = i + 1
    end
    let ptf[s] = i
    let u[s] = fx[s * ncap + i]
    if u[s] <= after
      let ok = 0
    end
    let after = u[s]
    if s = 1 & k > 0
      let after = u[s] + dlf - 400e-12
    end
    let s = s + 1
  end

  * every hop within its bound; the line's delay within 300 ps of the last code's
  if t[1] - t[0] > 600e-12 | t[3] - t[2] > 600e-12 | u[1] - u[0] > 600e-12 | u[3] - u[2] > 600e-12
    let ok = 0
  end
  if u[0] - t[0] > 600e-12
    let ok = 0
  end
  if k > 0
    if abs(t[2] - t[1] - dlr) > 300e-12 | abs(u[2] - u[1] - dlf) > 300e-12
      let ok = 0
    end
  end
  if k = 0 & (t[2] - t[1] > 1e-9 | u[2] - u[1] > 1e-9)
    let ok = 0
  end

  * the code must hold for the whole flight: the rising edge reaches the first loaded node at
  * least 800 ps after the change, time for the decoder's slowest path (from c0) at ss, and the
  * falling one leaves the last loaded node before the next change
  let i = ptr[4]
  while i < cnt_r[4] - 1 & rx[4 * ncap + i] <= t[1]
    let i = i + 1
  end
  let ptr[4] = i
  let j = ptf[4]
  while j < cnt_f[4] - 1 & fx[4 * ncap + j] <= t[1]
    let j = j + 1
  end
  let ptf[4] = j
  let ta1 = rx[4 * ncap + i]
  if fx[4 * ncap + j] < ta1 & fx[4 * ncap + j] > t[1]
    let ta1 = fx[4 * ncap + j]
  end
  if ta1 <= t[1]
    let ta1 = fx[4 * ncap + j]
  end
  let i = ptr[5]
  while i < cnt_r[5] - 1 & rx[5 * ncap + i + 1] < u[2]
    let i = i + 1
  end
  let ptr[5] = i
  let j = ptf[5]
  while j < cnt_f[5] - 1 & fx[5 * ncap + j + 1] < u[2]
    let j = j + 1
  end
  let ptf[5] = j
  let tb6 = rx[5 * ncap + i]
  if fx[5 * ncap + j] > tb6 & fx[5 * ncap + j] < u[2]
    let tb6 = fx[5 * ncap + j]
  end
  if tb6 >= u[2]
    let tb6 = fx[5 * ncap + j]
  end
  if ta1 <= t[1] | tb6 >= u[2]
    let ok = 0
  end
  let lead = ta1 - tck
  let clear = tnext - tb6
  if lead < lead_min
    let lead_min = lead
  end
  if clear < clear_min
    let clear_min = clear
  end
  if lead < 800e-12 | clear < 20e-12
    let ok = 0
  end

  if ok < 0.5
    let nfail = nfail + 1
    let e1 = k
    echo "dline bench: code $&e1 has an edge missing, out of bounds, or met by a code change"
  end
  let dr[k] = (t[3] - t[0]) * 1e12
  let df[k] = (u[3] - u[0]) * 1e12
  let ddr[k] = (t[2] - t[1]) * 1e12
  let ddf[k] = (u[2] - u[1]) * 1e12
  let xr[k] = (t[1] - t[0]) * 1e12
  let xf[k] = (u[1] - u[0]) * 1e12
  let dlr = t[2] - t[1]
  let dlf = u[2] - u[1]
  let k = k + 1
  if k = 16 | k = 32 | k = 48 | k = 64
    echo "dline bench: codes 0 to $&k paired"
  end
end

* dline power at code 63: two whole periods late in its window
let ia = floor((tcs + 63 * tws + 1e-9) / h)
let ib = ia + floor(2e-9 / h)
let idl = i(vdl)
let power_mw = mean(idl[ia,ib]) * vd * 1e3

* data path: pad core to the CTLE's differential zero crossing, both edges of the step; the
* peaking CTLE can cross first, so the nearest crossing is taken
let dtr = rx[6 * ncap]
let dtf = fx[6 * ncap]
let ctr = 0
let ctf = 0
let i = 0
while i < cnt_r[7]
  if abs(rx[7 * ncap + i] - dtr) < abs(ctr - dtr)
    let ctr = rx[7 * ncap + i]
  end
  let i = i + 1
end
let i = 0
while i < cnt_f[7]
  if abs(fx[7 * ncap + i] - dtf) < abs(ctf - dtf)
    let ctf = fx[7 * ncap + i]
  end
  let i = i + 1
end
if cnt_r[6] < 1 | cnt_f[6] < 1 | abs(ctr - dtr) > 300e-12 | abs(ctf - dtf) > 300e-12
  let nfail = nfail + 1
  echo "dline bench: the CTLE's delay was not found"
end
let ctle_delay_ps = 0.5 * ((ctr - dtr) + (ctf - dtf)) * 1e12

* figures
let dd = vector(nc - 1) * 0
let k = 0
while k < nc - 1
  let dd[k] = abs(dr[k + 1] - dr[k])
  if abs(df[k + 1] - df[k]) > dd[k]
    let dd[k] = abs(df[k + 1] - df[k])
  end
  let k = k + 1
end
let step_ps = vecmax(dd)
let range_ps = dr[nc - 1] - dr[0]
if df[nc - 1] - df[0] < range_ps
  let range_ps = df[nc - 1] - df[0]
end
let duty_err_ps = vecmax(abs(ddr - ddf))
let path_duty_ps = vecmax(abs(dr - df))
let clkrx_delay_ps = 0.5 * (mean(xr) + mean(xf))
let clkrx_duty_ps = vecmax(abs(xr - xf))
let clock_path_ps = dr[0]
if df[0] > dr[0]
  let clock_path_ps = df[0]
end
let excess_ps = clock_path_ps - ctle_delay_ps
let delay0_ps = 0.5 * (ddr[0] + ddf[0])
let delay63_ps = 0.5 * (ddr[nc - 1] + ddf[nc - 1])
let lead_ps = lead_min * 1e12
let clear_ps = clear_min * 1e12
echo "dline bench: least time from a code change to the rising edge at the first loaded node $&lead_ps ps, from the falling edge leaving the last to the next change $&clear_ps ps"
if nfail > 0
  echo "dline bench: $&nfail measurement(s) failed; every figure withheld"
  quit 1
end
echo "dline bench: code table, clkrx.in to ck_e and dline.in to dline.out, rising and falling (ps)"
let k = 0
while k < nc
  let c1 = dr[k]
  let c2 = df[k]
  let c3 = ddr[k]
  let c4 = ddf[k]
  echo "clock_table $&k $&c1 $&c2 $&c3 $&c4"
  let k = k + 1
end

* keep the figures as text: the supply runs below start new plots
set figures = ( $&step_ps $&range_ps $&duty_err_ps $&path_duty_ps $&clkrx_delay_ps $&clkrx_duty_ps $&clock_path_ps $&ctle_delay_ps $&excess_ps $&delay0_ps $&delay63_ps $&power_mw )
set vnom = "$&vd"
set fails = 0

* supply sensitivity: code 32 (Gray 48) held, vdd and the clock's levels 30 mV up, then down;
* the clock path from pad core to ck_e is taken modulo a period the same way in both runs
set sweep = 0
repeat 2
  if $sweep = 0
    let vnew = $vnom + 0.03
    echo "dline bench: code 32 held, vdd + 30 mV"
  else
    let vnew = $vnom - 0.03
    echo "dline bench: code 32 held, vdd - 30 mV"
  end
  set vnow = "$&vnew"
  let vlo = 0.75 * vnew - 0.15
  let vhi = 0.75 * vnew + 0.15
  alter vdd dc = $&vnew
  alter @vck[pulse] = [ $&vlo $&vhi 0.2n 200p 200p 280p 1n ]
  alter @vg0[pulse] = [ 0 0 1n 50p 50p 1n 2n ]
  alter @vg1[pulse] = [ 0 0 1n 50p 50p 1n 2n ]
  alter @vg2[pulse] = [ 0 0 1n 50p 50p 1n 2n ]
  alter @vg3[pulse] = [ 0 0 1n 50p 50p 1n 2n ]
  alter @vg4[pulse] = [ $&vnew $&vnew 1n 50p 50p 1n 2n ]
  alter @vg5[pulse] = [ $&vnew $&vnew 1n 50p 50p 1n 2n ]
  tran 2p 9n 0 20p
  linearize v(ckcore) v(ck_e)
  let h = 2e-12
  let a = v(ckcore)
  let b = v(ck_e)
  let lva = 0.75 * $vnow
  let lvb = 0.5 * $vnow
  let total = 0
  let bad = 0
  let e = 0
  while e < 2
    * the pad core's edge from the source's timing, then the first ck_e edge of the same kind
    let tin = 6.3e-9 + e * 0.48e-9
    let ia = floor((tin - 150e-12) / h)
    let ib = ia + 150
    let wa = a[ia,ib]
    if e = 0
      let q = ia + floor(mean(wa le lva) * 151 + 0.5)
    else
      let q = ia + floor(mean(wa gt lva) * 151 + 0.5)
    end
    let qm = q - 1
    let ta = (qm + (lva - a[qm]) / (a[q] - a[qm])) * h
    let ia = floor(ta / h)
    let stop = ia + 500
    let tb = 0
    while ia < stop & tb = 0
      let ie = ia + 149
      let wb = b[ia,ie]
      if e = 0
        let before = b[ia] lt lvb
        let nlow = floor(mean(wb le lvb) * 150 + 0.5)
      else
        let before = b[ia] gt lvb
        let nlow = floor(mean(wb gt lvb) * 150 + 0.5)
      end
      if before > 0.5 & nlow > 0 & nlow < 150
        let q = ia + nlow
        let qm = q - 1
        let tb = (qm + (lvb - b[qm]) / (b[q] - b[qm])) * h
      end
      let ia = ia + 149
    end
    if tb = 0
      let bad = bad + 1
    end
    let d = tb - ta
    let d = d - floor(d / 1e-9) * 1e-9
    let total = total + d
    let e = e + 1
  end
  let mean_ps = 0.5 * total * 1e12
  if $sweep = 0
    set sup_up = "$&mean_ps"
  else
    set sup_down = "$&mean_ps"
  end
  let fails = $fails + bad
  set fails = "$&fails"
  set sweep = 1
end
let shift = $sup_down - $sup_up
let shift = shift - 1000 * floor((shift + 500) / 1000)
let ps_per_mv = shift / 60
if $fails > 0
  echo "dline bench: the supply runs failed; every figure withheld"
  quit 1
end
echo "step_ps = $figures[1]"
echo "range_ps = $figures[2]"
echo "duty_err_ps = $figures[3]"
echo "path_duty_ps = $figures[4]"
echo "clkrx_delay_ps = $figures[5]"
echo "clkrx_duty_ps = $figures[6]"
echo "clock_path_ps = $figures[7]"
echo "ctle_delay_ps = $figures[8]"
echo "excess_ps = $figures[9]"
echo "delay0_ps = $figures[10]"
echo "delay63_ps = $figures[11]"
echo "power_mw = $figures[12]"
echo "ps_per_mv = $&ps_per_mv"
.endc
.end
