andeye block run: CTLE transfer, delay and noise from the pad

.csparam vddv = {vdd}
vdd vdd 0 {vdd}
ibias vdd ibias dc 50u

* driver stepping L1 to L2 and back with 50 ps edges through 40 ohm, and the ac source
vsrc src 0 dc {0.75*vdd} ac 1 pwl(0 {0.75*vdd-66.667m} 1n {0.75*vdd-66.667m} 1.05n {0.75*vdd+66.667m}
+ 3n {0.75*vdd+66.667m} 3.05n {0.75*vdd-66.667m})
rsrc src pad 40

* data path
xpad pad core vdd 0 pad_esd
xctle core ref outp outn ibias vdd 0 ctle

* six slicer data gates a side, source and drain at the tail's level
vsd sd 0 dc 0.1
xlp sd outp sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=6
xln sd outn sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=6

* wire: output route to the six slicers
cwp outp 0 20f
cwn outn 0 20f

* Keep the Sparse solver, because KLU breaks .noise.
.options sparse

.control
set filetype=binary

* measure the step's delay through the 40 ohm driver
tran 1p 5n
write ctle_step.raw v(pad) v(outp) v(outn)

* make the source ideal on the pad node for the transfer and the noise
alter rsrc = 1m
ac dec 50 1meg 50g
write ctle_ac.raw v(pad) v(outp) v(outn)

* integrate the output noise, outp - outn
noise v(outp, outn) vsrc dec 50 1meg 20g
setplot noise2
let total = onoise_total
echo "result noise_v_rms $&total"
.endc
.end
