* dline_step bench: the delay code steps by one while the clock runs, up the whole range and back (R10)
*
* Path: as benches/dline.sp: 40 ohm source (1 GHz, 300 mV peak-to-peak at 0.75 vdd, 200 ps
*   edges, duty 48/52) -> pad_esd -> clkrx -> dline -> clkgen (ip/clkgen.sp, the line's real load)
*   with clkgen's stated loads.
* Codes: Gray-coded (ip/dline.sp), counted 0, 1, .. 63, 63, 62, .. 0 with one step every
*   tw = 1.125 ns (128 steps, 144 ns, after 6 lead-in cycles at code 0). In Gray code an up-and-
*   down count makes every bit a square wave: bits c0..c4 repeat with periods 4, 8, 16, 32, 64
*   steps, and c5 is high for steps 32 to 95. Each bit has its own skew (0 to 100 ps, below) and
*   50 ps edges, so the bits move at different times as real wires would; with a Gray code one
*   bit moves at each step. A step every 1.125 ns is faster than the training ever steps: an edge
*   meets up to three steps in its flight through the line, and the steps fall at eight phases
*   of the clock, 125 ps apart.
* Counting at dline.out: the input's rising edges 6 to 152 (5.3 to 151.3 ns: 147 edges, the whole
*   count) and the output's edges 6 to 152, edge for edge:
*   extra_edges    output periods under 0.5 ns, plus whole periods by which the output's edge 152
*                  comes early against the input's edge 152 plus the code-0 delay
*   missing_edges  output periods over 1.5 ns (one for each whole ns beyond 1), plus whole periods
*                  by which the output's edge 152 comes late
*   runt_pulses    output high or low times under 300 ps
*   (also printed: in_edges, min_high_ps, min_low_ps, min_period_ps, max_period_ps, end_shift_ps)
*   An output edge that is not there fails its measurement and withholds every figure.
* About 156 ns of transient.

.param tw=1.125n nlead=6
* skew of each code bit against the step time (ps)
.param sk0=0 sk1=100p sk2=40p sk3=80p sk4=20p sk5=60p

vdd vdd 0 {vdd}
vck cksrc 0 pulse({0.75*vdd-0.15} {0.75*vdd+0.15} 0.2n 200p 200p 280p 1n)
rck cksrc ckpad 40
xpck ckpad ckcore vdd 0 pad_esd
ibck vdd ibias_clk 50u
xrx ckcore ckrx ibias_clk vdd 0 clkrx
xdl ckrx ckdl c0 c1 c2 c3 c4 c5 vdd 0 dline
xcg ckdl ck_e ck_o ck2_e ck2_o ck4 ck250 vdd 0 clkgen
* clkgen's loads as ip/clkgen.sp states them
cle ck_e 0 145f
clo ck_o 0 145f
cl2e ck2_e 0 20f
cl2o ck2_o 0 20f
cl4 ck4 0 20f
cl250 ck250 0 20f

* code step s (0..127) starts at nlead ns + 0.45 ns + s tw; code = s up to 63, then 127 - s
.param ts0={nlead*1n+0.45n}
vg0 c0 0 pulse(0 {vdd} {ts0+1*tw+sk0-25p} 50p 50p {2*tw-50p} {4*tw})
vg1 c1 0 pulse(0 {vdd} {ts0+2*tw+sk1-25p} 50p 50p {4*tw-50p} {8*tw})
vg2 c2 0 pulse(0 {vdd} {ts0+4*tw+sk2-25p} 50p 50p {8*tw-50p} {16*tw})
vg3 c3 0 pulse(0 {vdd} {ts0+8*tw+sk3-25p} 50p 50p {16*tw-50p} {32*tw})
vg4 c4 0 pulse(0 {vdd} {ts0+16*tw+sk4-25p} 50p 50p {32*tw-50p} {64*tw})
vg5 c5 0 pulse(0 {vdd} {ts0+32*tw+sk5-25p} 50p 50p {64*tw-50p} {128*tw})

.csparam vd={vdd}
.tran 20p 156n

.control
run
let vin = 0.75*vd
let vhalf = 0.5*vd
* the input's rising edges 6 .. 152 (5.3 ns to 151.3 ns) span the count (steps from 6.45 ns to
* 150.45 ns, code 0 again after it); the output's edges 6 .. 152 must follow them one for one
let nfirst = 6
let nlast = 152
let tfirst = 0
let tlast = 0
let t0o = 0
meas tran tfirst when v(ckcore)=$&vin rise=$&nfirst
meas tran tlast when v(ckcore)=$&vin rise=$&nlast
meas tran t0o when v(ckdl)=$&vhalf rise=$&nfirst
let d0 = t0o - tfirst
let nin = nlast - nfirst + 1
let nextra = 0
let nmiss = 0
let nrunt = 0
let nfail = 0
let minhi = 1
let minlo = 1
let minper = 1
let maxper = 0
let tprev = t0o
let n = nfirst
while n < nlast
  let tf1 = 0
  let tr2 = 0
  let n2 = n + 1
  meas tran tf1 when v(ckdl)=$&vhalf fall=$&n
  meas tran tr2 when v(ckdl)=$&vhalf rise=$&n2
  if tf1 = 0 | tr2 = 0
    let nfail = nfail + 1
  end
  let hi = tf1 - tprev
  let lo = tr2 - tf1
  let per = tr2 - tprev
  if hi < minhi
    let minhi = hi
  end
  if lo < minlo
    let minlo = lo
  end
  if per < minper
    let minper = per
  end
  if per > maxper
    let maxper = per
  end
  if hi < 300e-12
    let nrunt = nrunt + 1
  end
  if lo < 300e-12
    let nrunt = nrunt + 1
  end
  if per < 0.5e-9
    let nextra = nextra + 1
  end
  if per > 1.5e-9
    let nmiss = nmiss + floor(per*1e9 - 0.5)
  end
  let tprev = tr2
  let n = n + 1
end
* the output's last edge against the input's plus the code-0 delay: a whole-period shift means
* edges gained (earlier) or lost (later) on the way
let shift = (tprev - tlast - d0)*1e9
if shift < -0.5
  let nextra = nextra + floor(-shift + 0.5)
end
if shift > 0.5
  let nmiss = nmiss + floor(shift + 0.5)
end
if tfirst = 0 | tlast = 0 | t0o = 0 | nfail > 0
  echo "dline_step bench: $&nfail output edge measurement(s) failed; figures withheld"
else
  let extra_edges = nextra
  let missing_edges = nmiss
  let runt_pulses = nrunt
  let in_edges = nin
  let min_high_ps = minhi*1e12
  let min_low_ps = minlo*1e12
  let min_period_ps = minper*1e12
  let max_period_ps = maxper*1e12
  let end_shift_ps = shift*1e3
  print extra_edges missing_edges runt_pulses in_edges min_high_ps min_low_ps min_period_ps max_period_ps end_shift_ps
end
.endc
.end
