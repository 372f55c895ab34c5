andeye block run: clock path at vdd - 30 mV and vdd + 30 mV

.csparam vddv = {vdd}

* supplies and the clock bias
vdd vdd 0 {vdd}
ibck vdd ibias_clk 50u

* forwarded clock: the lane's driver, 48/52, its common mode following the supply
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

* vernier at its middle code, step 4 (Gray 110); rotator at step 32 (Gray 110000)
vv0 v0 0 0
vv1 v1 0 {vdd}
vv2 v2 0 {vdd}
vg0 c0 0 0
vg1 c1 0 0
vg2 c2 0 0
vg3 c3 0 0
vg4 c4 0 {vdd}
vg5 c5 0 {vdd}

.options rshunt=1e12

.control
set filetype=binary
let side = 0
while side < 2
  let vs = vddv - 0.03 + 0.06 * side
  alter vdd dc = $&vs
  alter vv1 dc = $&vs
  alter vv2 dc = $&vs
  alter vg4 dc = $&vs
  alter vg5 dc = $&vs
  tran 10p 34n 0 20p
  echo "result supply_v $&vs"
  if side = 0
    write clock_vdd_low.raw v(ckpad) v(ck_e) v(ck_o)
  else
    write clock_vdd_high.raw v(ckpad) v(ck_e) v(ck_o)
  end
  destroy all
  let side = side + 1
end
.endc
.end
