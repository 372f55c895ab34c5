andeye dline_step bench: rotator code steps while the clock runs

* one step every tw, 64 up and 64 down, after a lead-in at code 0; each bit has its own skew
.param tw=2n tlead=10n
.param sk0=0 sk1=100p sk2=40p sk3=80p sk4=20p sk5=60p
.csparam tleads = {tlead}
.csparam tws = {tw}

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

* rotator code: the logic's flops through 1 kohm. Counting 0 .. 63 .. 0 in Gray code, bit i is
* a square wave of period 2^(i+2) steps that first rises at step 2^i; c5 is high for steps 32
* to 95.
vg0 g0 0 pulse(0 {vdd} {tlead+(1-1)*tw+sk0-25p} 50p 50p {2*tw-50p} {4*tw})
vg1 g1 0 pulse(0 {vdd} {tlead+(2-1)*tw+sk1-25p} 50p 50p {4*tw-50p} {8*tw})
vg2 g2 0 pulse(0 {vdd} {tlead+(4-1)*tw+sk2-25p} 50p 50p {8*tw-50p} {16*tw})
vg3 g3 0 pulse(0 {vdd} {tlead+(8-1)*tw+sk3-25p} 50p 50p {16*tw-50p} {32*tw})
vg4 g4 0 pulse(0 {vdd} {tlead+(16-1)*tw+sk4-25p} 50p 50p {32*tw-50p} {64*tw})
vg5 g5 0 pulse(0 {vdd} {tlead+(32-1)*tw+sk5-25p} 50p 50p {64*tw-50p} {256*tw})
rg0 g0 c0 1k
rg1 g1 c1 1k
rg2 g2 c2 1k
rg3 g3 c3 1k
rg4 g4 c4 1k
rg5 g5 c5 1k

.options rshunt=1e12
.save v(ck_e) v(ck250) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)

.control
set filetype=binary
echo "dline_step bench: 128 code steps, one every $&tws s after a $&tleads s lead-in"
tran 10p 270n 0 10p
write dline_step.raw
echo "dline_step bench: transient done, dline_step.raw written"
.endc
.end
