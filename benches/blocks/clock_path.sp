andeye block run: clock path at every delay code

.param nlead=4 kfirst=0 klast=63
.csparam kfirst = {kfirst}
.csparam klast = {klast}
.csparam vddv = {vdd}
.csparam tlead = {nlead*1n}
vdd vdd 0 {vdd}
ibck vdd ibias_clk 50u

* Start the forwarded clock high (48 % high from mid-rise to mid-fall), so that its first pulse
* is a low one, which the line widens. A first high pulse from the operating point can shrink to
* nothing in a slow line and leave the edges miscounted.
vck cksrc 0 pulse({0.75*vdd+0.15} {0.75*vdd-0.15} 0.2n 200p 200p 320p 1n)
rck cksrc ckpad 40

* clock path
xpad ckpad ckcore vdd 0 pad_esd
xrx ckcore ckrx ibias_clk vdd 0 clkrx
xdl ckrx ckdl c0 c1 c2 c3 c4 c5 vdd 0 dline
xcg ckdl ck_e ck_o ck2_e ck2_o ck4 ck250 vdd 0 clkgen

* clkgen's loads (three slicer clocks, three demux4 clocks and wire on each bank clock)
cle ck_e 0 145f
clo ck_o 0 145f
cl2e ck2_e 0 20f
cl2o ck2_o 0 20f
cl4 ck4 0 20f
cl250 ck250 0 20f

* code register outputs through 1 kohm with 50 ps edges, timed by the control section
vg0 g0 0 pulse(0 0 0 50p 50p 1n 2n)
vg1 g1 0 pulse(0 0 0 50p 50p 1n 2n)
vg2 g2 0 pulse(0 0 0 50p 50p 1n 2n)
vg3 g3 0 pulse(0 0 0 50p 50p 1n 2n)
vg4 g4 0 pulse(0 0 0 50p 50p 1n 2n)
vg5 g5 0 pulse(0 0 0 50p 50p 1n 2n)
rg0 g0 c0 1k
rg1 g1 c1 1k
rg2 g2 c2 1k
rg3 g3 c3 1k
rg4 g4 c4 1k
rg5 g5 c5 1k

* Use KLU and a 10 ps step limit. Larger steps put the line's delay 5 to 50 ps high.
.options klu
* Give every node 1 Tohm to ground: the line's switched-off load plates float at DC.
.options rshunt=1e12
.save v(ckpad) v(ckrx) v(ckdl) v(ck_e) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)

.control
set filetype=binary
let vhalf = vddv / 2

* Run step 63 (Gray 100000, every load on) to size the code window. A measured pair enters the
* line 650 ps or more after its code moved (model/blocks.py checks the same), so the window holds
* that wait and the pair's passage through the line, plus 100 ps. Size it for 675 ps: the edges
* move a few ps between this run and the stepping one.
alter @vg5[pulse] = [ $&vddv $&vddv 0 50e-12 50e-12 1e-9 2e-9 ]
tran 10p 7n 0 10p
let settle = 675e-12
let rin = 0
let rout = 0
let fin = 0
let fout = 0
meas tran rin when v(ckrx)=$&vhalf rise=2
meas tran rout when v(ckdl)=$&vhalf rise=2
meas tran fin when v(ckrx)=$&vhalf fall=2
meas tran fout when v(ckdl)=$&vhalf fall=2
if rin = 0 | rout = 0 | fin = 0 | fout = 0
  echo "failed: no second edge pair through the line at step 63 in 7 ns"
  quit 1
end

* span of the pair that a rising or a falling edge begins
let rnext = fin
if fin < rin
  let rnext = fin + 1e-9
end
let fnext = rin
if rin < fin
  let fnext = rin + 1e-9
end
let rspan = rout - rin
if rnext + fout - fin - rin > rspan
  let rspan = rnext + fout - fin - rin
end
let fspan = fout - fin
if fnext + rout - rin - fin > fspan
  let fspan = fnext + rout - rin - fin
end

* need of a window that starts at a whole ns, and at a half ns
let need = vector(2)
let p = 0
while p < 2
  let ph = p * 0.5e-9
  let wr = rin - floor((rin - settle - ph) * 1e9) * 1e-9 - ph
  let wf = fin - floor((fin - settle - ph) * 1e9) * 1e-9 - ph
  if wr < wf
    let need[p] = wr + rspan
  else
    let need[p] = wf + fspan
  end
  let p = p + 1
end

* take whole ns, or half ns when both phases fit sooner
let tw = floor((need[0] + 100e-12) * 1e9 + 1) * 1e-9
let both = need[0]
if need[1] > both
  let both = need[1]
end
let half = floor((both + 100e-12) * 2e9 + 1) * 0.5e-9
if half < tw
  let tw = half
end
let e1 = tw * 1e9
echo "result window_ns $&e1"

* Count the step k up by one every tw from kfirst after the lead-in at kfirst, at whole or half
* ns, where the clock is between edges. In Gray code bit i is high for k in [2^i, 3 2^i) mod
* 2^(i+2); a bit that is high at kfirst starts as a falling pulse.
let bitlow = vector(6) * 0
let bithigh = vector(6) * 0
let bitdelay = vector(6) * 0
let bitwidth = vector(6) * 0
let bitperiod = vector(6) * 0
let bit = 0
while bit < 6
  let lo = 2^bit
  let per = 4 * lo
  let m = kfirst % per
  let moves = (lo - m + per) % per
  let bithigh[bit] = vddv
  if m >= lo & m < 3 * lo
    let moves = (3 * lo - m) % per
    let bitlow[bit] = vddv
    let bithigh[bit] = 0
  end

  * Find the first step after kfirst at which the bit moves
  if moves = 0
    let moves = per
  end
  let bitdelay[bit] = tlead + moves * tw - 25e-12
  let bitwidth[bit] = 2 * lo * tw - 50e-12
  let bitperiod[bit] = per * tw
  let bit = bit + 1
end

* Load each bit's pulse (a device name takes no vector index, so one bit a line)
let pv1 = bitlow[0]
let pv2 = bithigh[0]
let ptd = bitdelay[0]
let ppw = bitwidth[0]
let pper = bitperiod[0]
alter @vg0[pulse] = [ $&pv1 $&pv2 $&ptd 50e-12 50e-12 $&ppw $&pper ]
let pv1 = bitlow[1]
let pv2 = bithigh[1]
let ptd = bitdelay[1]
let ppw = bitwidth[1]
let pper = bitperiod[1]
alter @vg1[pulse] = [ $&pv1 $&pv2 $&ptd 50e-12 50e-12 $&ppw $&pper ]
let pv1 = bitlow[2]
let pv2 = bithigh[2]
let ptd = bitdelay[2]
let ppw = bitwidth[2]
let pper = bitperiod[2]
alter @vg2[pulse] = [ $&pv1 $&pv2 $&ptd 50e-12 50e-12 $&ppw $&pper ]
let pv1 = bitlow[3]
let pv2 = bithigh[3]
let ptd = bitdelay[3]
let ppw = bitwidth[3]
let pper = bitperiod[3]
alter @vg3[pulse] = [ $&pv1 $&pv2 $&ptd 50e-12 50e-12 $&ppw $&pper ]
let pv1 = bitlow[4]
let pv2 = bithigh[4]
let ptd = bitdelay[4]
let ppw = bitwidth[4]
let pper = bitperiod[4]
alter @vg4[pulse] = [ $&pv1 $&pv2 $&ptd 50e-12 50e-12 $&ppw $&pper ]
let pv1 = bitlow[5]
let pv2 = bithigh[5]
let ptd = bitdelay[5]
let ppw = bitwidth[5]
let pper = bitperiod[5]
alter @vg5[pulse] = [ $&pv1 $&pv2 $&ptd 50e-12 50e-12 $&ppw $&pper ]

* run 1 ns past the last window, so the last pair reaches ck_e
let tstop = tlead + (klast - kfirst + 1) * tw + 1e-9
tran 10p $&tstop 0 10p
write clock_path.raw
.endc
.end
