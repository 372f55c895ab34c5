andeye block run: jitter transfer of the clock path at one rotator code

.param code=0
* Gray pins of the code, bit i = b(i) xor b(i+1)
.param b0={floor(code) - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32) - 2*floor(code/64)}
.csparam codev = {code}

* supplies and the clock bias
vdd vdd 0 {vdd}
ibck vdd ibias_clk 50u

* forwarded clock: the lane's driver levels and edges, 48/52, every edge moved by 10 ps of a
* 100 MHz sinusoid
* The source is a clipped triangle of the modulated time, so that each edge stays 50 ps long; it
* sits at 0.75 vdd until its first edge, so the operating point finds the clock path at the level
* a running clock averages.
.include channel/route1.sp
bck ckoc 0 v = (time < 10p) ? {0.75*vdd} : {0.75*vdd} + 0.2*max(-1, min(1, 10*((2/pi)*asin(sin(2*pi*1e9*(time - 10e-12*sin(2*pi*1e8*time)))) - 0.04)))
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

* rotator code held by the logic's flops, through 1 kohm
vg0 g0 0 {vdd*abs(b0 - b1)}
vg1 g1 0 {vdd*abs(b1 - b2)}
vg2 g2 0 {vdd*abs(b2 - b3)}
vg3 g3 0 {vdd*abs(b3 - b4)}
vg4 g4 0 {vdd*abs(b4 - b5)}
vg5 g5 0 {vdd*b5}
rg0 g0 c0 1k
rg1 g1 c1 1k
rg2 g2 c2 1k
rg3 g3 c3 1k
rg4 g4 c4 1k
rg5 g5 c5 1k

* Loosen the time step (trtol 10, 25 ps limit): it moves every edge by a few ps alike, which the
* fit of the modulation takes out, and halves the run.
.options rshunt=1e12 trtol=10
.save v(ckpad) v(ck_e) v(ck_o)

.control
set filetype=binary
echo "clock_jitter: rotator code $&codev held, 30 ns lead-in and ten periods of the modulation"
tran 10p 130.5n 0 25p
write clock_jitter.raw
echo "clock_jitter: transient done"
.endc
.end
