* vernier bench: delay line codes into clkgen

* one code every tw after a lead-in at code 0
.param tw=2n tlead=3n

* supplies, with an ammeter on the vernier
vdd vdd 0 {vdd}
vdl vdd vdd_dl 0

* limiter stand-in: 1 GHz source through 100 ohm, 50 ps edges, into a 2u/4u inverter. The source
* is high 520 ps between mid points, so the inverter's output is high about 480 ps of each ns.
vck cksrc 0 pulse(0 {vdd} 0.2n 50p 50p 470p 1n)
rck cksrc ckdrv 100
xdrn ckin ckdrv 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdrp ckin ckdrv vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cwin ckin 0 5f
xdl ckin ckdl c0 c1 c2 vdd_dl 0 dline
cwdl ckdl 0 5f
xcg ckdl ck_e ck_o ck2_e ck2_o ck4 ck250 vdd 0 clkgen

* clkgen's loads: bank clocks 145 fF, divided clocks 20 fF
cle ck_e 0 145f
clo ck_o 0 145f
cl2e ck2_e 0 20f
cl2o ck2_o 0 20f
cl4 ck4 0 20f
cl250 ck250 0 20f
.ic v(xcg.c2)=0 v(xcg.c4)=0

* code pins: Gray count 0 to 7, code k from tlead + k tw, through the logic's 1 kohm output.
* Bit i of the Gray count is high for counts 2^i to 3 2^i - 1, modulo 2^(i+2).
vg0 cs0 0 pulse(0 {vdd} {tlead+1*tw-25p} 50p 50p {2*tw-50p} {4*tw})
vg1 cs1 0 pulse(0 {vdd} {tlead+2*tw-25p} 50p 50p {4*tw-50p} {8*tw})
vg2 cs2 0 pulse(0 {vdd} {tlead+4*tw-25p} 50p 50p {8*tw-50p} {16*tw})
rg0 cs0 c0 1k
rg1 cs1 c1 1k
rg2 cs2 c2 1k

.csparam vd={vdd}
.csparam tlead={tlead}
.csparam tw={tw}
.tran 1p {tlead+8*tw+0.5n} 0 2p

.control
echo "vernier bench: transient over the 8 codes"
run
echo "vernier bench: transient done, measuring each code"
let hv = 0.5 * vd
let nfail = 0
let dl_r = vector(8)
let dl_f = vector(8)
let ce_r = vector(8)
let ce_f = vector(8)

* Measure a rising edge 760 ps and a falling edge 1240 ps after each code change, from windows
* that open 250 ps ahead of the input edge, so the decoder has settled and the window holds no
* earlier output edge. Each meas result goes to /dev/null, because in the log it would read as
* a figure, and is preset to -1, because a failed meas leaves the vector as it was.
let k = 0
while k < 8
  let tr0 = tlead + k * tw + 0.5e-9
  let tf0 = tr0 + 0.5e-9
  let d = -1
  meas tran d trig v(ckin) val=$&hv rise=1 td=$&tr0 targ v(ckdl) val=$&hv rise=1 td=$&tr0 > /dev/null
  let dl_r[k] = d
  let d = -1
  meas tran d trig v(ckin) val=$&hv fall=1 td=$&tf0 targ v(ckdl) val=$&hv fall=1 td=$&tf0 > /dev/null
  let dl_f[k] = d
  let d = -1
  meas tran d trig v(ckin) val=$&hv rise=1 td=$&tr0 targ v(ck_e) val=$&hv rise=1 td=$&tr0 > /dev/null
  let ce_r[k] = d
  let d = -1
  meas tran d trig v(ckin) val=$&hv fall=1 td=$&tf0 targ v(ck_e) val=$&hv fall=1 td=$&tf0 > /dev/null
  let ce_f[k] = d
  if dl_r[k] le 0 | dl_f[k] le 0 | ce_r[k] le 0 | ce_f[k] le 0
    let nfail = nfail + 1
    echo "vernier bench: code $&k has an edge that could not be measured"
  end
  let k = k + 1
end

* Check that the output carries one period per input period, so no edge was lost or added.
let p = -1
meas tran p trig v(ckin) val=$&hv rise=1 td=$&tlead targ v(ckin) val=$&hv rise=16 td=$&tlead > /dev/null
let q = -1
meas tran q trig v(ckdl) val=$&hv rise=1 td=$&tlead targ v(ckdl) val=$&hv rise=16 td=$&tlead > /dev/null
if p le 0 | q le 0
  let nfail = nfail + 1
  echo "vernier bench: the edge count could not be made"
else
  if abs(q - p) gt 0.2e-9
    let nfail = nfail + 1
    echo "vernier bench: 15 output periods do not span 15 input periods"
  end
end

* Average the vernier's supply current over the code windows.
let t_end = tlead + 8 * tw
let iavg = -1
meas tran iavg avg i(vdl) from=$&tlead to=$&t_end > /dev/null
if iavg le 0
  let nfail = nfail + 1
  echo "vernier bench: the supply current could not be measured"
end

if nfail > 0
  echo "vernier bench: $&nfail check(s) could not be made; every figure withheld"
  quit 1
end

* Reduce each edge's delays over the codes.
let s = 0
while s < 2
  if s = 0
    let dr = dl_r
    let df = dl_f
  else
    let dr = ce_r
    let df = ce_f
  end
  let up_r = dr[1,7] - dr[0,6]
  let up_f = df[1,7] - df[0,6]
  let step = vecmax(abs(up_r))
  if vecmax(abs(up_f)) gt step
    let step = vecmax(abs(up_f))
  end
  let min_step = vecmin(up_r)
  if vecmin(up_f) lt min_step
    let min_step = vecmin(up_f)
  end
  let range = dr[7] - dr[0]
  if df[7] - df[0] lt range
    let range = df[7] - df[0]
  end
  let delay0 = dr[0]
  if df[0] gt delay0
    let delay0 = df[0]
  end
  let skew = dr - df
  let duty_err = vecmax(abs(skew))
  let duty_change = vecmax(skew) - vecmin(skew)
  if s = 0
    let step_ps = step * 1e12
    let min_step_ps = min_step * 1e12
    let range_ps = range * 1e12
    let delay0_ps = delay0 * 1e12
    let duty_err_ps = duty_err * 1e12
    let duty_change_ps = duty_change * 1e12
  else
    let ck_e_step_ps = step * 1e12
    let ck_e_min_step_ps = min_step * 1e12
    let ck_e_range_ps = range * 1e12
    let ck_e_delay0_ps = delay0 * 1e12
    let ck_e_duty_err_ps = duty_err * 1e12
    let ck_e_duty_change_ps = duty_change * 1e12
  end
  let s = s + 1
end

* List the delays of every code, then print the figures.
let k = 0
while k < 8
  let a = dl_r[k] * 1e12
  let b = dl_f[k] * 1e12
  let c = ce_r[k] * 1e12
  let e = ce_f[k] * 1e12
  echo "code $&k: vernier rise $&a ps fall $&b ps, to ck_e rise $&c ps fall $&e ps"
  let k = k + 1
end
let power_uw = iavg * vd * 1e6
echo "step_ps = $&step_ps"
echo "min_step_ps = $&min_step_ps"
echo "range_ps = $&range_ps"
echo "delay0_ps = $&delay0_ps"
echo "duty_err_ps = $&duty_err_ps"
echo "duty_change_ps = $&duty_change_ps"
echo "ck_e_step_ps = $&ck_e_step_ps"
echo "ck_e_min_step_ps = $&ck_e_min_step_ps"
echo "ck_e_range_ps = $&ck_e_range_ps"
echo "ck_e_delay0_ps = $&ck_e_delay0_ps"
echo "ck_e_duty_err_ps = $&ck_e_duty_err_ps"
echo "ck_e_duty_change_ps = $&ck_e_duty_change_ps"
echo "power_uw = $&power_uw"
.endc
.end
