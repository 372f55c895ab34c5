andeye ctle bench: gain, peaking, delay, common mode, power, input capacitance, eye compression
* The CTLE is fed from a 40 ohm source through the receive pad (pad_esd), as in the lane.
* Driver: vcm = 0.75 vdd (follows vdd) plus a step source holding the PAM4 level offsets
* (-200, -66.7, +66.7, +200 mV open circuit); 50 ps linear edge (0-100 %) for the delay run.
* Load: until ip/slicer.sp exists, each output carries six slicer data-pair gates as
* sg13_lv_nmos W = 2 um, L = 0.13 um (source and drain at 0.1 V, bulk at vss), plus 20 fF wire.
* Bias: a 50 uA current source from vdd into ibias (its power is counted with the CTLE's).
* Figures: gain_db (DC small signal, (outp - outn) / (in - ref)), peaking_db (|H(1 GHz)| over
* |H(DC)|), delay_ps (pad 50 % to (outp - outn) zero crossing, L1 to L2 step), cm_v (output
* common mode at vcm), power_mw (vdd supply, bias included), cin_ff (CTLE input at 1 GHz),
* comp_low_pct / comp_mid_pct / comp_high_pct (eye compression from DC runs at the levels,
* 100 x (1 - output eye step / (G_small x input eye step))).

vdd vdd 0 {vdd}
ibias vdd ibias dc 50u

* driver: common mode plus level step, 40 ohm source
vcm  dcm 0 dc {0.75*vdd}
vlev src dcm dc 0 ac 1 pwl(0 -66.667m 1n -66.667m 1.05n 66.667m 3n 66.667m)
rsrc src pad 40
xpad pad core vdd 0 pad_esd
* zero-volt probe of the CTLE's input current
vmi core cin 0
xdut cin ref outp outn ibias vdd 0 ctle

* load: six slicer data-pair gates a side (W 2 um, L 0.13 um), wire 20 fF a side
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
* each figure is kept in a variable: vectors do not outlive their plot
* ---- operating point at vcm: common mode, power, the pad's mid-level
op
let cm = (v(outp) + v(outn)) / 2
let pw = -v(vdd) * i(vdd) * 1000
let vpm = 0.75 * v(vdd)
set vpm = $&vpm
echo "cm_v = $&cm"
echo "power_mw = $&pw"

* ---- DC levels: -200, -133.3, -66.7, 0, +66.7, +133.3, +200 mV at the driver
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

* ---- small signal: DC gain, peaking at 1 GHz, input capacitance at 1 GHz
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
let clow = 100 * (1 - $r0 / $h0)
let cmid = 100 * (1 - $r1 / $h0)
let chigh = 100 * (1 - $r2 / $h0)
echo "comp_low_pct = $&clow"
echo "comp_mid_pct = $&cmid"
echo "comp_high_pct = $&chigh"

* ---- delay: L1 to L2 step, pad 50 % to the output's zero crossing
tran 1p 3n
* both waveforms cross once (a rising step): the count of samples below the level gives the
* sample after the crossing; interpolate linearly between it and the one before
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
