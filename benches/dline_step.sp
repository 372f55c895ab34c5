* dline_step bench: code steps while the clock runs

* one step every tw, 64 up and 64 down, after a lead-in at code 0; each bit has its own skew
.param tw=0.75n tlead=6n
.param sk0=0 sk1=100p sk2=40p sk3=80p sk4=20p sk5=60p

vdd vdd 0 {vdd}

* forwarded clock: 40 ohm, 300 mV at 0.75 vdd, 200 ps edges, high 480 ps of each ns
vck cksrc 0 pulse({0.75*vdd-0.15} {0.75*vdd+0.15} 0.2n 200p 200p 280p 1n)
rck cksrc ckpad 40
xpck ckpad ckcore vdd 0 pad_esd
ibck vdd ibias_clk 50u
xrx ckcore ckrx ibias_clk vdd 0 clkrx
xdl ckrx ckdl c0 c1 c2 c3 c4 c5 vdd 0 dline
xcg ckdl ck_e ck_o ck2_e ck2_o ck4 ck250 vdd 0 clkgen

* clkgen's loads: bank clocks 145 fF, divided clocks 20 fF
cle ck_e 0 145f
clo ck_o 0 145f
cl2e ck2_e 0 20f
cl2o ck2_o 0 20f
cl4 ck4 0 20f
cl250 ck250 0 20f

* code bits through the logic's 1 kohm output. Counting 0 .. 63 .. 0 in Gray code, bit i is a
* square wave of period 2^(i+2) steps that first rises at step 2^i; c5 is high for steps 32 to 95.
.param ts0={tlead+0.45n}
vg0 cs0 0 pulse(0 {vdd} {ts0+1*tw+sk0-25p} 50p 50p {2*tw-50p} {4*tw})
vg1 cs1 0 pulse(0 {vdd} {ts0+2*tw+sk1-25p} 50p 50p {4*tw-50p} {8*tw})
vg2 cs2 0 pulse(0 {vdd} {ts0+4*tw+sk2-25p} 50p 50p {8*tw-50p} {16*tw})
vg3 cs3 0 pulse(0 {vdd} {ts0+8*tw+sk3-25p} 50p 50p {16*tw-50p} {32*tw})
vg4 cs4 0 pulse(0 {vdd} {ts0+16*tw+sk4-25p} 50p 50p {32*tw-50p} {64*tw})
vg5 cs5 0 pulse(0 {vdd} {ts0+32*tw+sk5-25p} 50p 50p {64*tw-50p} {128*tw})
rg0 cs0 c0 1k
rg1 cs1 c1 1k
rg2 cs2 c2 1k
rg3 cs3 c3 1k
rg4 cs4 c4 1k
rg5 cs5 c5 1k

.csparam vd={vdd}
.csparam t_first={tlead}
.csparam t_last={tlead+128*tw+3n}
* Give every node 1 Tohm to ground: the line's switched-off load plates float at DC.
.options rshunt=1e12
.tran 2p 105.5n 0 20p

.control
echo "dline_step bench: transient over 128 code steps"
run
echo "dline_step bench: transient done, finding the edges"
linearize v(ckrx) v(ckdl)
let h = 2e-12
let m = 150
let lev = 0.5 * vd
let n = length(v(ckrx))

* every crossing of the line's input and output, in windows shorter than a half period
let ncap = 200
let rx = vector(2 * ncap) * 0
let fx = vector(2 * ncap) * 0
let cnt_r = vector(2) * 0
let cnt_f = vector(2) * 0
let s = 0
while s < 2
  if s = 0
    let sig = v(ckrx)
  else
    let sig = v(ckdl)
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
      let tx = (qm + (lev - sig[qm]) / (sig[q] - sig[qm])) * h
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
  let s = s + 1
end
echo "dline_step bench: edges found, checking every output period"

* the output from the first rising edge after the lead-in to the last one before the end
let nfail = 0
if cnt_r[0] > ncap | cnt_f[0] > ncap | cnt_r[1] > ncap | cnt_f[1] > ncap
  let nfail = nfail + 1
  echo "dline_step bench: more edges than the bench keeps"
end
let extra = 0
let missing = 0
let runts = 0
let min_hi = 1
let min_lo = 1
let min_per = 1
let max_per = 0
let i = 0
while i < cnt_r[1] - 1 & rx[ncap + i] < t_first
  let i = i + 1
end
let first = i
let j = 0
while j < cnt_f[1] - 1 & fx[ncap + j] < rx[ncap + i]
  let j = j + 1
end
while i < cnt_r[1] - 1 & rx[ncap + i + 1] < t_last
  let hi = fx[ncap + j] - rx[ncap + i]
  let per = rx[ncap + i + 1] - rx[ncap + i]
  let lo = per - hi
  if hi < min_hi
    let min_hi = hi
  end
  if lo < min_lo
    let min_lo = lo
  end
  if per < min_per
    let min_per = per
  end
  if per > max_per
    let max_per = per
  end
  if hi < 300e-12 | lo < 300e-12
    let runts = runts + 1
  end
  if hi <= 0 | lo <= 0
    let nfail = nfail + 1
    echo "dline_step bench: rising and falling output edges out of order"
  end
  if per < 0.5e-9
    let extra = extra + 1
  end
  if per > 1.5e-9
    let missing = missing + floor(per * 1e9 - 0.5)
  end
  let i = i + 1
  let j = j + 1
end
let last = i

* output edges against input edges over the same span: the code is 0 at both ends, so the
* counts match unless edges were gained or lost, and the last output edge keeps its delay
let k = 0
while k < cnt_r[0] - 1 & rx[k] < rx[ncap + first] - 1.1e-9
  let k = k + 1
end
let in_first = k
let d0 = rx[ncap + first] - rx[in_first]
let in_last = in_first + (last - first)
let in_edges = last - first + 1
if in_last > cnt_r[0] - 1
  let nfail = nfail + 1
  let in_last = cnt_r[0] - 1
  echo "dline_step bench: fewer input edges than output edges"
end
let shift = rx[ncap + last] - rx[in_last] - d0
if shift < -0.5e-9
  let extra = extra + floor(-shift * 1e9 + 0.5)
end
if shift > 0.5e-9
  let missing = missing + floor(shift * 1e9 + 0.5)
end
if last - first < 90
  let nfail = nfail + 1
  echo "dline_step bench: fewer than 90 output periods checked"
end

if nfail > 0
  echo "dline_step bench: $&nfail check(s) could not be made; every figure withheld"
  quit 1
end
let min_high_ps = min_hi * 1e12
let min_low_ps = min_lo * 1e12
let min_period_ps = min_per * 1e12
let max_period_ps = max_per * 1e12
let end_shift_ps = shift * 1e12
echo "extra_edges = $&extra"
echo "missing_edges = $&missing"
echo "runt_pulses = $&runts"
echo "in_edges = $&in_edges"
echo "min_high_ps = $&min_high_ps"
echo "min_low_ps = $&min_low_ps"
echo "min_period_ps = $&min_period_ps"
echo "max_period_ps = $&max_period_ps"
echo "end_shift_ps = $&end_shift_ps"
.endc
.end
