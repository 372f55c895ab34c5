andeye ctle bench

vdd vdd 0 {vdd}
ibias vdd ibias dc 50u

* driver, 40 ohm through the pad
vcm  dcm 0 dc {0.75*vdd}
vlev src dcm dc 0 ac 1 pwl(0 -66.667m 1n -66.667m 1.05n 66.667m 3n 66.667m)
rsrc src pad 40
xpad pad core vdd 0 pad_esd

* CTLE with a probe of its input current
vmi core cin 0
xdut cin ref outp outn ibias vdd 0 ctle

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

.control
* Keep each figure in a variable, because vectors do not outlive their plot.

* Measure common mode and power at vcm
op
let cm = (v(outp) + v(outn)) / 2
let pw = -v(vdd) * i(vdd) * 1000
let vpm = 0.75 * v(vdd)
set vpm = $&vpm
echo "cm_v = $&cm"
echo "power_mw = $&pw"

* Step the driver through the levels at DC
dc vlev -0.2 0.2001 0.0666667
let vo = v(outp) - v(outn)
let vi = v(cin) - v(ref)
let so = vector(3)
let si = vector(3)
let so[0] = vo[2] - vo[0]
let so[1] = vo[4] - vo[2]
let so[2] = vo[6] - vo[4]
let si[0] = vi[2] - vi[0]
let si[1] = vi[4] - vi[2]
let si[2] = vi[6] - vi[4]
let r0 = so[0] / si[0]
let r1 = so[1] / si[1]
let r2 = so[2] / si[2]
set r0 = $&r0
set r1 = $&r1
set r2 = $&r2

* Measure gain, peaking and input capacitance
ac lin 1 1k 1k
let h0 = abs(v(outp, outn) / (v(cin) - v(ref)))
set h0 = $&h0
ac lin 1 1g 1g
let h1 = abs(v(outp, outn) / (v(cin) - v(ref)))
let cinf = imag(i(vmi) / v(cin)) / (2 * pi * 1e9) * 1e15
let gdb = 20 * log10($h0)
let pk = 20 * log10(h1 / $h0)
echo "gain_db = $&gdb"
echo "peaking_db = $&pk"
echo "cin_ff = $&cinf"

* Compare each eye's step with the small-signal gain
let clow = 100 * (1 - $r0 / $h0)
let cmid = 100 * (1 - $r1 / $h0)
let chigh = 100 * (1 - $r2 / $h0)
echo "comp_low_pct = $&clow"
echo "comp_mid_pct = $&cmid"
echo "comp_high_pct = $&chigh"

* Measure the delay of the L1 to L2 step
tran 1p 3n
* Find each crossing by counting samples below the level, because both waveforms cross once.
* Interpolate between that sample and the one before.
let ep = v(pad) - $vpm
let vd = v(outp) - v(outn)
let kp = mean(ep lt 0) * length(ep)
let ko = mean(vd lt 0) * length(vd)
let kp = floor(kp + 0.5)
set kp = $&kp
let ko = floor(ko + 0.5)
set ko = $&ko
let kp0 = $kp - 1
let ko0 = $ko - 1
set kp0 = $&kp0
set ko0 = $&ko0
let tpad = time[$kp0] - ep[$kp0] * (time[$kp] - time[$kp0]) / (ep[$kp] - ep[$kp0])
let tout = time[$ko0] - vd[$ko0] * (time[$ko] - time[$ko0]) / (vd[$ko] - vd[$ko0])
let dly = (tout - tpad) * 1e12
echo "delay_ps = $&dly"
.endc
.end
