andeye dline bench: the clock path's phase at every rotator code

* one code every tw after a lead-in at code kfirst
.param kfirst=0 klast=63 tw=4n tlead=30n
.csparam kfirst = {kfirst}
.csparam klast = {klast}
.csparam tws = {tw}
.csparam tleads = {tlead}
.csparam vddv = {vdd}

* supplies and the clock bias
vdd vdd 0 {vdd}
ibck vdd ibias_clk 50u

* forwarded clock: the lane's driver, 48/52, and the clock's own copy of the route
* The source is a clipped triangle (50 ps edges, rising through 0.75 vdd at 0.525 ns + k ns) that
* sits at 0.75 vdd until its first edge, so the operating point finds the clock path at the level
* a running clock averages.
.include channel/route1.sp
bck ckoc 0 v = (time < 0.525n) ? 0.75*v(vdd) : 0.75*v(vdd) + 0.2*max(-1, min(1, 10*((2/pi)*asin(sin(2*pi*1e9*(time - 0.515n))) - 0.04)))
rtx ckoc cktx 40
ctx cktx 0 200f
xroute cktx ckpad 0 route1

* clock path
xpad ckpad ckcore vdd 0 pad_esd
xrx ckcore ip im qp qm vbn ibias_clk vdd 0 clkrx
xrot ip im qp qm op om c0 c1 c2 c3 c4 c5 vbn vdd 0 rotator
xlim op om cklim ck_e vbn vdd 0 limiter
xdl cklim ckdl v0 v1 v2 vdd 0 dline
xcg ckdl ck_e ck_o ck2_e ck2_o ck4 ck250 vdd 0 clkgen

* wire: between the clock path's blocks
cwi ip 0 5f
cwim im 0 5f
cwq qp 0 5f
cwqm qm 0 5f
cwo op 0 5f
cwom om 0 5f
cwl cklim 0 5f
cwd ckdl 0 5f

* clkgen's loads: three slicer clocks, three demux4 clocks and wire a bank
cle ck_e 0 145f
clo ck_o 0 145f
cl2e ck2_e 0 20f
cl2o ck2_o 0 20f
cl4 ck4 0 20f
cl250 ck250 0 40f
.ic v(xcg.c2)=0 v(xcg.c4)=0

* vernier held at its middle code, step 4 (Gray 110)
vv0 v0 0 0
vv1 v1 0 {vdd}
vv2 v2 0 {vdd}

* rotator code: the logic's flops through 1 kohm with 50 ps edges, timed by the control section
vg0 g0 0 pulse(0 0 0 50p 50p 1n 2n)
vg1 g1 0 pulse(0 0 0 50p 50p 1n 2n)
vg2 g2 0 pulse(0 0 0 50p 50p 1n 2n)
vg3 g3 0 pulse(0 0 0 50p 50p 1n 2n)
vg4 g4 0 pulse(0 0 0 50p 50p 1n 2n)
vg5 g5 0 pulse(0 0 0 50p 50p 1n 2n)
rg0 g0 c0 1k
rg1 g1 c1 1k
rg2 g2 c2 1k
rg3 g3 c3 1k
rg4 g4 c4 1k
rg5 g5 c5 1k

.options rshunt=1e12
.save v(ckpad) v(ck_e) v(ck_o) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)

.control
set filetype=binary
echo "dline bench: codes $&kfirst to $&klast, one every $&tws s after a $&tleads s lead-in"

* Count the step k up by one every tw from kfirst after the lead-in. In Gray code bit i is
* high for k in [2^i, 3 2^i) mod 2^(i+2); a bit that is high at kfirst starts as a falling pulse.
let bitlow = vector(6) * 0
let bithigh = vector(6) * 0
let bitdelay = vector(6) * 0
let bitwidth = vector(6) * 0
let bitperiod = vector(6) * 0
let bit = 0
while bit < 6
  let lo = 2^bit
  let per = 4 * lo
  let m = kfirst % per
  let moves = (lo - m + per) % per
  let bithigh[bit] = vddv
  if m >= lo & m < 3 * lo
    let moves = (3 * lo - m) % per
    let bitlow[bit] = vddv
    let bithigh[bit] = 0
  end

  * Find the first step after kfirst at which the bit moves
  if moves = 0
    let moves = per
  end
  let bitdelay[bit] = tleads + (moves - 1) * tws - 25e-12
  let bitwidth[bit] = 2 * lo * tws - 50e-12
  let bitperiod[bit] = per * tws
  let bit = bit + 1
end

* Load each bit's pulse (a device name takes no vector index, so one bit a line)
let pv1 = bitlow[0]
let pv2 = bithigh[0]
let ptd = bitdelay[0]
let ppw = bitwidth[0]
let pper = bitperiod[0]
alter @vg0[pulse] = [ $&pv1 $&pv2 $&ptd 50e-12 50e-12 $&ppw $&pper ]
let pv1 = bitlow[1]
let pv2 = bithigh[1]
let ptd = bitdelay[1]
let ppw = bitwidth[1]
let pper = bitperiod[1]
alter @vg1[pulse] = [ $&pv1 $&pv2 $&ptd 50e-12 50e-12 $&ppw $&pper ]
let pv1 = bitlow[2]
let pv2 = bithigh[2]
let ptd = bitdelay[2]
let ppw = bitwidth[2]
let pper = bitperiod[2]
alter @vg2[pulse] = [ $&pv1 $&pv2 $&ptd 50e-12 50e-12 $&ppw $&pper ]
let pv1 = bitlow[3]
let pv2 = bithigh[3]
let ptd = bitdelay[3]
let ppw = bitwidth[3]
let pper = bitperiod[3]
alter @vg3[pulse] = [ $&pv1 $&pv2 $&ptd 50e-12 50e-12 $&ppw $&pper ]
let pv1 = bitlow[4]
let pv2 = bithigh[4]
let ptd = bitdelay[4]
let ppw = bitwidth[4]
let pper = bitperiod[4]
alter @vg4[pulse] = [ $&pv1 $&pv2 $&ptd 50e-12 50e-12 $&ppw $&pper ]
let pv1 = bitlow[5]
let pv2 = bithigh[5]
let ptd = bitdelay[5]
let ppw = bitwidth[5]
let pper = bitperiod[5]
alter @vg5[pulse] = [ $&pv1 $&pv2 $&ptd 50e-12 50e-12 $&ppw $&pper ]

* Run to the end of the last code's window. A 20 ps step limit reads every phase about 1 ps
* later than a 10 ps one, the same at every code, in three quarters of the time.
let tstop = tleads + (klast - kfirst) * tws
tran 10p $&tstop 0 20p
write dline.raw
echo "dline bench: transient done, dline.raw written"
.endc
.end
