* dline bench: forwarded clock through pad_esd, clkrx and dline, every delay code, both edges
*
* Path: 40 ohm source (1 GHz, 300 mV peak-to-peak at 0.75 vdd, 200 ps linear edges 0-100 %,
*   duty 48/52) -> pad_esd -> clkrx -> dline -> load. ip/clkgen.sp does not exist yet: dline.out is
*   loaded with the gate load of two CMOS inverters of W 2u/4u (the brief's stand-in for clkgen).
* Codes: the delay code is Gray-coded (reflected binary, c0 the LSB; ip/dline.sp). One transient
*   counts the code up from 0 to 63, one code every 5 clock cycles (PULSE sources with 50 ps
*   edges: counting in Gray code makes each bit a square wave). In each code's window the bench
*   measures one falling and one rising edge launched at the pad 600 ps and 1120 ps after the
*   code change (the decoder and the load switches settle before an edge reaches the first loaded
*   node, also at ss: 250 ps was too short there); the 5 ns window holds their flight (up to
*   3.1 ns at ss) at every corner. Four lead-in cycles at code 0 come first. About 325 ns of
*   transient: some 35 minutes at one corner.
* Delays are from clkrx.in (pad_esd core) crossing 0.75 vdd to dline.out crossing vdd/2.
* Figures (ps unless said):
*   step_ps      largest |delay(k+1) - delay(k)| over k = 0..62, either edge
*   range_ps     delay(63) - delay(0), the smaller of the two edges
*   duty_err_ps  dline alone (R9): largest |rising-edge delay - falling-edge delay| over the 64
*                codes, from dline.in crossing vdd/2 to dline.out crossing vdd/2: the change in
*                high time that the line adds
*   path_duty_ps the same from clkrx.in (0.75 vdd) to dline.out: clkrx and dline together
*   clkrx_duty_ps clkrx alone: largest |rising - falling delay| clkrx.in to clkrx.out over the codes
*   excess_ps    clock path pad -> dline.out at code 0 (the later edge) less the CTLE's pad ->
*                output delay (outp - outn crossing 0), measured here on a data source of the
*                same kind (40 ohm, 300 mV, 200 ps edges) through its own pad_esd (R6; clkgen not yet
*                included, so this is clkrx + dline only)
*   clock_path_ps  the clock path pad -> dline.out at code 0 (the later edge)
*   ctle_delay_ps  the CTLE's pad -> output delay (mean of its two edges)
*   delay0_ps    clkrx.in -> dline.out at code 0 (mean of the edges)
*   clkrx_delay_ps clkrx.in (0.75 vdd) -> clkrx.out (vdd/2), mean over codes and edges
*   power_mw     supply power of clkrx (with its 50 uA bias from vdd) and dline at code 63, 1 GHz
*   power0_mw    the same at code 0
* A per-code table (code, rising and falling delay) is echoed without '=' for the model and the
* datasheet. A failed measurement withholds every figure (the rows then fail).

.param tw=5n nlead=4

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
* stand-in for clkgen: the gate load of two inverters W 2u/4u
xl1n l1 ckdl 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl1p l1 ckdl vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl2n l2 ckdl 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl2p l2 ckdl vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- code bits: counting in Gray code, bit i is high for codes [2^i, 3 2^i) mod 2^(i+2);
*      code k starts at tc(k) = nlead ns + k tw + 0.18 ns; ideal bit sources with 50 ps edges
.param tc0={nlead*1n+0.18n}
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

.tran 5p 324.6n

.control
run
let vd = v(vdd)[0]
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
let k = 0
while k < nc
  let nf = 4 + 5*k + 1
  let nr = 4 + 5*k + 2
  let tif = 0
  let tof = 0
  let tir = 0
  let tor = 0
  let tmf = 0
  let tmr = 0
  meas tran tif when v(ckcore)=$&vin fall=$&nf
  meas tran tof when v(ckdl)=$&vhalf fall=$&nf
  meas tran tir when v(ckcore)=$&vin rise=$&nr
  meas tran tor when v(ckdl)=$&vhalf rise=$&nr
  meas tran tmf when v(ckrx)=$&vhalf fall=$&nf
  meas tran tmr when v(ckrx)=$&vhalf rise=$&nr
  let dr[k] = (tor - tir)*1e12
  let df[k] = (tof - tif)*1e12
  let ddr[k] = (tor - tmr)*1e12
  let ddf[k] = (tof - tmf)*1e12
  let xdr[k] = (tmr - tir)*1e12
  let xdf[k] = (tmf - tif)*1e12
  if tif = 0 | tof = 0 | tir = 0 | tor = 0 | tmf = 0 | tmr = 0
    let nfail = nfail + 1
  end
  if dr[k] <= 0 | df[k] <= 0 | dr[k] > 3500 | df[k] > 3500 | xdr[k] <= 0 | xdf[k] <= 0
    let nfail = nfail + 1
  end
  let k = k + 1
end
* code 0 from the pad, and the CTLE's delay
let tpf = 0
let tpr = 0
meas tran tpf when v(ckpad)=$&vin fall=5
meas tran tpr when v(ckpad)=$&vin rise=6
let tqf = 0
let tqr = 0
meas tran tqf when v(ckdl)=$&vhalf fall=5
meas tran tqr when v(ckdl)=$&vhalf rise=6
let tdr = 0
let tdf = 0
let tcr = 0
let tcf = 0
let vdo = v(outp) - v(outn)
meas tran tdr when v(dtpad)=$&vin rise=3
meas tran tcr when vdo=0 rise=3
meas tran tdf when v(dtpad)=$&vin fall=3
meas tran tcf when vdo=0 fall=3
if tpf = 0 | tpr = 0 | tqf = 0 | tqr = 0 | tdr = 0 | tdf = 0 | tcr = 0 | tcf = 0
  let nfail = nfail + 1
end
* power at code 63 (its last two cycles) and at code 0 (lead-in)
let t63 = (4 + 5*63 + 1)*1e-9
let t63e = t63 + 3e-9
meas tran irx63 avg i(vrx) from=$&t63 to=$&t63e
meas tran idl63 avg i(vdl) from=$&t63 to=$&t63e
meas tran irx0 avg i(vrx) from=2n to=4n
meas tran idl0 avg i(vdl) from=2n to=4n
echo "dline bench: delay code table, clkrx.in to dline.out (ps); rising and falling edge"
let k = 0
while k < nc
  let a = dr[k]
  let b = df[k]
  echo "code $&k rise $&a fall $&b"
  let k = k + 1
end
if nfail > 0
  echo "dline bench: $&nfail measurement(s) failed or out of window; figures withheld"
else
  let dd = vector(63)
  let k = 0
  while k < 63
    let sr = abs(dr[k+1] - dr[k])
    let sf = abs(df[k+1] - df[k])
    let dd[k] = sr
    if sf > sr
      let dd[k] = sf
    end
    let k = k + 1
  end
  let step_ps = vecmax(dd)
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
  let delay0_ps = 0.5*(dr[0] + df[0])
  let power_mw = (irx63 + idl63)*vd*1e3
  let power0_mw = (irx0 + idl0)*vd*1e3
  print step_ps range_ps duty_err_ps path_duty_ps clkrx_duty_ps clkrx_delay_ps excess_ps clock_path_ps ctle_delay_ps delay0_ps power_mw power0_mw
end
.endc
.end
