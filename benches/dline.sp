* dline bench: forwarded clock through pad_esd, clkrx, dline and clkgen, every delay code, both edges
*
* Path: 40 ohm source (1 GHz, 300 mV peak-to-peak at 0.75 vdd, 200 ps linear edges 0-100 %,
*   duty 48/52) -> pad_esd -> clkrx -> dline -> clkgen (ip/clkgen.sp, its input the line's real
*   load) with clkgen's stated loads on its outputs.
* Codes: Gray-coded (reflected binary, c0 the LSB; ip/dline.sp). One transient counts the code up
*   from 0 to 63, one code every tw = 4 ns (PULSE sources with 50 ps edges: counting in Gray code
*   makes each bit a square wave), after four lead-in cycles at code 0 (the off loads' bottom
*   plates settle to their pumped level in the first cycles, as in use). In each code's window
*   one rising and the following falling edge are measured: the clock's edges number 5 + 4k. The
*   code changes 50 ps after a whole ns; the measured rising edge reaches the first loaded node
*   n1 about 500 ps later and the falling edge leaves the last one, n21, before the next change.
*   Both margins are measured and printed; a window too short at any code withholds every figure.
*   About 261 ns of transient.
* Delays are from clkrx.in (pad_esd core) crossing 0.75 vdd to ck_e (clkgen's bank E clock)
* crossing vdd/2; the dline-alone figures from dline.in to dline.out, both at vdd/2.
* Figures (ps unless said):
*   step_ps       largest |delay(k+1) - delay(k)| over k = 0..62, either edge, to ck_e
*   dline_step_ps the same from dline.in to dline.out
*   range_ps      delay(63) - delay(0), the smaller of the two edges, to ck_e
*   duty_err_ps   dline alone (R9): largest |rising-edge delay - falling-edge delay| over the 64
*                 codes, dline.in to dline.out: the change in high time that the line adds
*   path_duty_ps  the same from clkrx.in (0.75 vdd) to ck_e: clkrx, dline and clkgen together
*   clkrx_duty_ps clkrx alone: largest |rising - falling delay| clkrx.in to clkrx.out over the codes
*   clkrx_delay_ps clkrx.in (0.75 vdd) -> clkrx.out (vdd/2), mean over codes and edges
*   clock_path_ps the clock path pad -> ck_e at code 0 (the later edge): clkrx + dline + clkgen
*   ctle_delay_ps the CTLE's pad -> output delay (outp - outn crossing 0, mean of its two edges) on
*                 a data source of the same kind (40 ohm, 300 mV, 200 ps edges) through its own pad_esd
*   excess_ps     clock_path_ps - ctle_delay_ps (R6)
*   delay0_ps, delay63_ps  dline.in -> dline.out at code 0 and 63 (mean of the edges)
*   power_mw      supply power of clkrx (with its 50 uA bias from vdd) and dline at code 63, 1 GHz
*   power0_mw     the same at code 0
* A per-code table (code; rising and falling delay to ck_e; rising and falling delay of dline
* alone) is echoed without '=' for the model and the datasheet. A failed measurement withholds
* every figure (the rows then fail).

.param tw=4n nlead=4

vdd vdd 0 {vdd}
* supplies of the blocks measured for power (0 V ammeters)
vrx vdd vdd_rx 0
vdl vdd vdd_dl 0

* ---- forwarded clock: high 480 ps mid to mid (PW 280 ps + 200 ps of edges), period 1 ns
vck cksrc 0 pulse({0.75*vdd-0.15} {0.75*vdd+0.15} 0.2n 200p 200p 280p 1n)
rck cksrc ckpad 40
xpck ckpad ckcore vdd 0 pad_esd
ibck vdd_rx ibias_clk 50u
xrx ckcore ckrx ibias_clk vdd_rx 0 clkrx
xdl ckrx ckdl c0 c1 c2 c3 c4 c5 vdd_dl 0 dline
xcg ckdl ck_e ck_o ck2_e ck2_o ck4 ck250 vdd 0 clkgen
* clkgen's loads as ip/clkgen.sp states them: ck_e and ck_o about 145 fF each (three slicer
* clocks, three demux4 clocks and wire), the divided clocks about 20 fF each
cle ck_e 0 145f
clo ck_o 0 145f
cl2e ck2_e 0 20f
cl2o ck2_o 0 20f
cl4 ck4 0 20f
cl250 ck250 0 20f

* ---- code bits: counting in Gray code, bit i is high for codes [2^i, 3 2^i) mod 2^(i+2);
*      code k holds from tc(k) = nlead ns + 0.05 ns + k tw; ideal bit sources with 50 ps edges
.param tc0={nlead*1n+0.05n}
vg0 c0 0 pulse(0 {vdd} {tc0+1*tw-25p} 50p 50p {2*tw-50p} {4*tw})
vg1 c1 0 pulse(0 {vdd} {tc0+2*tw-25p} 50p 50p {4*tw-50p} {8*tw})
vg2 c2 0 pulse(0 {vdd} {tc0+4*tw-25p} 50p 50p {8*tw-50p} {16*tw})
vg3 c3 0 pulse(0 {vdd} {tc0+8*tw-25p} 50p 50p {16*tw-50p} {32*tw})
vg4 c4 0 pulse(0 {vdd} {tc0+16*tw-25p} 50p 50p {32*tw-50p} {64*tw})
vg5 c5 0 pulse(0 {vdd} {tc0+32*tw-25p} 50p 50p {64*tw-50p} {128*tw})

* ---- data path for R6: the same kind of source on a data step into pad_esd and the CTLE
vdt dtsrc 0 pulse({0.75*vdd-0.15} {0.75*vdd+0.15} 0.2n 200p 200p 1.8n 4n)
rdt dtsrc dtpad 40
xpdt dtpad dtcore vdd 0 pad_esd
ibdt vdd ibias_ctle 50u
xctle dtcore dtref outp outn ibias_ctle vdd 0 ctle
* slicer load: six data gates W 2u L 0.13u a side, and 20 fF of wire
xsp1 0 outp 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=6
xsn1 0 outn 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=6
cwp outp 0 20f
cwn outn 0 20f

.csparam vd={vdd}
.csparam tcs={nlead*1n+0.05n}
.csparam tws={tw}
.tran 20p 261n

.control
run
let vin = 0.75*vd
let vhalf = 0.5*vd
let nc = 64
let dr = vector(64)
let df = vector(64)
let ddr = vector(64)
let ddf = vector(64)
let xdr = vector(64)
let xdf = vector(64)
let nfail = 0
let nlate = 0
let mgn_in = 1
let mgn_out = 1
let k = 0
while k < nc
  let j = 5 + 4*k
  let tk = tcs + k*tws
  let tk1 = tk + tws
  let tif = 0
  let tir = 0
  let tmf = 0
  let tmr = 0
  let tor = 0
  let tof = 0
  let ter = 0
  let tef = 0
  let t1r = 0
  let t21f = 0
  meas tran tir when v(ckcore)=$&vin rise=$&j
  meas tran tif when v(ckcore)=$&vin fall=$&j
  meas tran tmr when v(ckrx)=$&vhalf rise=$&j
  meas tran tmf when v(ckrx)=$&vhalf fall=$&j
  meas tran t1r when v(xdl.n1)=$&vhalf fall=$&j
  meas tran t21f when v(xdl.n21)=$&vhalf rise=$&j
  meas tran tor when v(ckdl)=$&vhalf rise=$&j
  meas tran tof when v(ckdl)=$&vhalf fall=$&j
  meas tran ter when v(ck_e)=$&vhalf rise=$&j
  meas tran tef when v(ck_e)=$&vhalf fall=$&j
  if tif = 0 | tir = 0 | tmf = 0 | tmr = 0 | tor = 0 | tof = 0 | ter = 0 | tef = 0 | t1r = 0 | t21f = 0
    let nfail = nfail + 1
  end
  * the measured pair must meet code k whole: its rising edge reaches n1 at least 400 ps after
  * the code change, its falling edge has left n21 before the next
  let m1 = t1r - tk
  let m2 = tk1 - t21f
  if m1 < mgn_in
    let mgn_in = m1
  end
  if m2 < mgn_out
    let mgn_out = m2
  end
  if m1 < 400e-12 | m2 < 0
    let nlate = nlate + 1
  end
  let dr[k] = (ter - tir)*1e12
  let df[k] = (tef - tif)*1e12
  let ddr[k] = (tor - tmr)*1e12
  let ddf[k] = (tof - tmf)*1e12
  let xdr[k] = (tmr - tir)*1e12
  let xdf[k] = (tmf - tif)*1e12
  if dr[k] <= 0 | df[k] <= 0 | dr[k] > 4500 | df[k] > 4500 | xdr[k] <= 0 | xdf[k] <= 0
    let nfail = nfail + 1
  end
  let k = k + 1
end
* code 0 from the pad (the measured pair of code 0), and the CTLE's delay
let tpf = 0
let tpr = 0
meas tran tpr when v(ckpad)=$&vin rise=5
meas tran tpf when v(ckpad)=$&vin fall=5
let tqf = 0
let tqr = 0
meas tran tqr when v(ck_e)=$&vhalf rise=5
meas tran tqf when v(ck_e)=$&vhalf fall=5
let tdr = 0
let tdf = 0
let tcr = 0
let tcf = 0
let vdo = v(outp) - v(outn)
meas tran tdr when v(dtpad)=$&vin rise=2
meas tran tcr when vdo=0 rise=2
meas tran tdf when v(dtpad)=$&vin fall=2
meas tran tcf when vdo=0 fall=2
if tpf = 0 | tpr = 0 | tqf = 0 | tqr = 0 | tdr = 0 | tdf = 0 | tcr = 0 | tcf = 0
  let nfail = nfail + 1
end
* power at 1 GHz: two whole periods of code 63, and of code 0
let t63 = tcs + 63*tws + 1e-9
let t63e = t63 + 2e-9
let t00 = tcs + 1e-9
let t00e = t00 + 2e-9
meas tran irx63 avg i(vrx) from=$&t63 to=$&t63e
meas tran idl63 avg i(vdl) from=$&t63 to=$&t63e
meas tran irx0 avg i(vrx) from=$&t00 to=$&t00e
meas tran idl0 avg i(vdl) from=$&t00 to=$&t00e
echo "dline bench: delay code table (ps): clkrx.in to ck_e, rising and falling edge; dline.in to dline.out, rising and falling"
let k = 0
while k < nc
  let e1 = dr[k]
  let e2 = df[k]
  let e3 = ddr[k]
  let e4 = ddf[k]
  echo "code $&k rise $&e1 fall $&e2 dline_rise $&e3 dline_fall $&e4"
  let k = k + 1
end
let e1 = mgn_in*1e12
let e2 = mgn_out*1e12
echo "dline bench: least time from a code change to the measured rising edge at n1 $&e1 ps; from the falling edge leaving n21 to the next change $&e2 ps"
if nfail > 0 | nlate > 0
  echo "dline bench: $&nfail measurement(s) failed or out of window, $&nlate code window(s) too short; figures withheld"
else
  let dd = vector(63)
  let ddl = vector(63)
  let k = 0
  while k < 63
    let sr = abs(dr[k+1] - dr[k])
    let sf = abs(df[k+1] - df[k])
    let dd[k] = sr
    if sf > sr
      let dd[k] = sf
    end
    let sr = abs(ddr[k+1] - ddr[k])
    let sf = abs(ddf[k+1] - ddf[k])
    let ddl[k] = sr
    if sf > sr
      let ddl[k] = sf
    end
    let k = k + 1
  end
  let step_ps = vecmax(dd)
  let dline_step_ps = vecmax(ddl)
  let range_ps = dr[63] - dr[0]
  if df[63] - df[0] < range_ps
    let range_ps = df[63] - df[0]
  end
  let duty_err_ps = vecmax(abs(ddr - ddf))
  let path_duty_ps = vecmax(abs(dr - df))
  let clkrx_duty_ps = vecmax(abs(xdr - xdf))
  let clkrx_delay_ps = 0.5*(mean(xdr) + mean(xdf))
  let clock_path_ps = (tqr - tpr)*1e12
  if (tqf - tpf)*1e12 > clock_path_ps
    let clock_path_ps = (tqf - tpf)*1e12
  end
  let ctle_delay_ps = 0.5*((tcr - tdr) + (tcf - tdf))*1e12
  let excess_ps = clock_path_ps - ctle_delay_ps
  let delay0_ps = 0.5*(ddr[0] + ddf[0])
  let delay63_ps = 0.5*(ddr[63] + ddf[63])
  let power_mw = (irx63 + idl63)*vd*1e3
  let power0_mw = (irx0 + idl0)*vd*1e3
  print step_ps dline_step_ps range_ps duty_err_ps path_duty_ps clkrx_duty_ps clkrx_delay_ps excess_ps clock_path_ps ctle_delay_ps delay0_ps delay63_ps power_mw power0_mw
end
.endc
.end
