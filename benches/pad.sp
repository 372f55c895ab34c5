andeye pad bench

vdd vdd 0 {vdd}
ibias vdd ibias dc 50u

* pad with the CTLE on core
* Drive the pad from an ideal AC source, because the figure is the pad's own admittance.
vpad pad 0 dc {0.75*vdd} ac 1
xpad pad core vdd 0 pad_esd
xctle core ref outp outn ibias vdd 0 ctle

* slicer load, six data gates a side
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

* second pad for the series resistor
* Hold its core at 0.75 vdd and its pad 10 mV above.
vpr padr 0 dc {0.75*vdd + 0.01}
xpadr padr corer vdd 0 pad_esd
vcr corer 0 dc {0.75*vdd}

.control
* Measure the series resistor
op
let rs = 0.01 / i(vcr)
set rs = $&rs

* Measure the capacitance at 1 GHz
ac lin 1 1g 1g
let cf = imag(-i(vpad) / v(pad)) / (2 * pi * 1e9) * 1e15
let rc = $rs * cf * 1e-3

* Print the figures
echo "cap_ff = $&cf"
echo "series_r_ohm = $rs"
echo "rc_ps = $&rc"
.endc
.end
