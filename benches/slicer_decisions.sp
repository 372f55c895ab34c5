andeye slicer decisions bench
.param vcm = {0.625*vdd}
.param fs = 0.3
.param sm = 2.5m
.csparam vddv = {vdd}
vdd vdd 0 {vdd}

* slicer, zero threshold through the DAC's 500 ohm
xs inp inn thp thn clk q qb vdd 0 slicer
vth thx 0 {vcm}
rtp thx thp 500
rtn thx thn 500
cwtp thp 0 5f
cwtn thn 0 5f

* demux4 input and 5 fF of wire on q and qb
xlqp lq q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ demux4's data pmos xp1, 1u
xlqn lq q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ demux4's data nmos xn1, 0.5u
xlbp lqb qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ qb loaded as q, the worse case
xlbn lqb qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xlqn
cwq q 0 5f
cwqb qb 0 5f

* clock, sampling edges at 0.5 ns + k ns
vck ckx 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rck ckx clk 100

* data, changed as the clock falls: +fs, -sm, -fs, +sm, three times
* The full scale of 300 mV is above the CTLE's largest output (200 mV x 1.2 with its peaking).
vcm cm 0 {vcm}
vdp ipx cm pwl(0 {fs/2} 1.0n {fs/2} 1.02n {-sm/2} 2.0n {-sm/2} 2.02n {-fs/2} 3.0n {-fs/2} 3.02n {sm/2}
+ 4.0n {sm/2} 4.02n {fs/2} 5.0n {fs/2} 5.02n {-sm/2} 6.0n {-sm/2} 6.02n {-fs/2} 7.0n {-fs/2} 7.02n {sm/2}
+ 8.0n {sm/2} 8.02n {fs/2} 9.0n {fs/2} 9.02n {-sm/2} 10.0n {-sm/2} 10.02n {-fs/2} 11.0n {-fs/2} 11.02n {sm/2})
edn inx cm ipx cm -1
rip ipx inp 500
rin inx inn 500
cwi inp 0 20f
cwn inn 0 20f

.control
set noaskquit
set num_threads=1
let hv = vddv/2
let dts = 1e-12

* Run twelve decisions
tran 1p 12.6n 0 5p
linearize v(q) v(qb) v(clk)

* Expected sign of each decision
let sgn = vector(12)
let k = 0
while k < 12
  let ph = k % 4
  let sgn[k] = 1
  if ph = 1
    let sgn[k] = -1
  end
  if ph = 2
    let sgn[k] = -1
  end
  let k = k + 1
end

* Check q and qb 800 ps after each sampling edge
let wrong_decisions = 0
let worst_ps = 0
let bad = 0
let k = 0
while k < 12
  let ia = floor((k + 0.45e0) * 1e-9 / dts + 0.5)
  let ib = floor((k + 0.65e0) * 1e-9 / dts + 0.5)
  let ckw = v(clk)[ia,ib]
  let nlow = mean(ckw lt hv) * length(ckw)
  if nlow = 0
    let bad = bad + 1
  end
  if nlow = length(ckw)
    let bad = bad + 1
  end
  let tck = (k + 0.45e0) * 1e-9 + nlow * dts
  let ic = floor(tck / dts + 0.5)
  let id = floor((tck + 800e-12) / dts + 0.5)
  let qw = (v(q)[ic,id] - hv) * sgn[k]
  let qbw = (hv - v(qb)[ic,id]) * sgn[k]
  if qw[length(qw) - 1] <= 0
    let wrong_decisions = wrong_decisions + 1
  else
    if qbw[length(qbw) - 1] <= 0
      let wrong_decisions = wrong_decisions + 1
    end
  end
  let late = ((qw le 0) + (qbw le 0)) gt 0
  let unsettled = mean(late) * length(late) * dts * 1e12
  if unsettled > worst_ps
    let worst_ps = unsettled
  end
  let k = k + 1
end
if bad > 0
  echo slicer decisions bench: ERROR a sampling edge not found
  quit 1
end

* Report the latest settling, then the figure
echo slicer decisions: q and qb settled past vdd/2 at most $&worst_ps ps after the sampling edge
print wrong_decisions
.endc
.end
