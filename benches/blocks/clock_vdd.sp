andeye block run: clock path at vdd - 30 mV and vdd + 30 mV

.csparam vddv = {vdd}
vdd vdd 0 {vdd}
ibck vdd ibias_clk 50u

* Start the forwarded clock high (48 % high from mid-rise to mid-fall), so its first pulse is
* a low one, which the line widens. Its common mode follows the supply.
vck cksrc 0 pulse({0.75*vdd+0.15} {0.75*vdd-0.15} 0.2n 200p 200p 320p 1n)
rck cksrc ckpad 40

* clock path
xpad ckpad ckcore vdd 0 pad_esd
xrx ckcore ckrx ibias_clk vdd 0 clkrx
xdl ckrx ckdl c0 c1 c2 c3 c4 c5 vdd 0 dline
xcg ckdl ck_e ck_o ck2_e ck2_o ck4 ck250 vdd 0 clkgen

* clkgen's loads (three slicer clocks, three demux4 clocks and wire on each bank clock)
cle ck_e 0 145f
clo ck_o 0 145f
cl2e ck2_e 0 20f
cl2o ck2_o 0 20f
cl4 ck4 0 20f
cl250 ck250 0 20f

* step count 32, Gray code 110000, from the code register through 1 kohm
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 {vdd}
vg5 g5 0 {vdd}
rg0 g0 c0 1k
rg1 g1 c1 1k
rg2 g2 c2 1k
rg3 g3 c3 1k
rg4 g4 c4 1k
rg5 g5 c5 1k

* Use KLU and a 10 ps step limit. Larger steps put the line's delay 5 to 50 ps high.
.options klu
* Give every node 1 Tohm to ground: the line's switched-off load plates float at DC.
.options rshunt=1e12

.control
set filetype=binary
let side = 0
while side < 2
  let vs = vddv - 0.03 + 0.06 * side
  let vlo = 0.75 * vs - 0.15
  let vhi = 0.75 * vs + 0.15
  alter vdd dc = $&vs
  alter vg4 dc = $&vs
  alter vg5 dc = $&vs
  alter @vck[pulse] = [ $&vhi $&vlo 0.2e-9 200e-12 200e-12 320e-12 1e-9 ]
  tran 10p 8n 0 10p
  echo "result supply_v $&vs"
  if side = 0
    write clock_vdd_low.raw v(ckpad) v(ck_e)
  else
    write clock_vdd_high.raw v(ckpad) v(ck_e)
  end
  destroy all
  let side = side + 1
end
.endc
.end
