andeye pad bench: capacitance of the receive pad with its ESD at 1 GHz, and its series resistor
* The pad sits at the lane's common mode, 0.75 vdd, driven by an ideal AC source (bench, not IP);
* the core carries the next stage, the CTLE (biased: 50 uA into ibias), whose outputs carry the
* slicer load of benches/ctle.sp (six W 2 um, L 0.13 um data-pair gates a side, 20 fF wire).
* Figures: cap_ff (imaginary part of the pad's admittance over 2 pi f, at 1 GHz, fF),
* series_r_ohm (pad to core, DC, from a second pad held 10 mV across), rc_ps (the two multiplied:
* the strictest reading of the series R x C limit, which is 10 ps).

vdd vdd 0 {vdd}
ibias vdd ibias dc 50u

vpad pad 0 dc {0.75*vdd} ac 1
xpad pad core vdd 0 pad_esd
xctle core ref outp outn ibias vdd 0 ctle
vsd sd 0 dc 0.1
xlp1 sd outp sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlp2 sd outp sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlp3 sd outp sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlp4 sd outp sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlp5 sd outp sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlp6 sd outp sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xln1 sd outn sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xln2 sd outn sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xln3 sd outn sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xln4 sd outn sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xln5 sd outn sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xln6 sd outn sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* wire: output route to the six slicers across the slice
cwp outp 0 20f
cwn outn 0 20f

* series resistor: a second pad, core held at 0.75 vdd, pad 10 mV above it
vpr padr 0 dc {0.75*vdd + 0.01}
xpadr padr corer vdd 0 pad_esd
vcr corer 0 dc {0.75*vdd}

.control
op
let rs = 0.01 / i(vcr)
set rs = $&rs
ac lin 1 1g 1g
let cf = imag(-i(vpad) / v(pad)) / (2 * pi * 1e9) * 1e15
let rc = $rs * cf * 1e-3
echo "cap_ff = $&cf"
echo "series_r_ohm = $rs"
echo "rc_ps = $&rc"
.endc
.end
