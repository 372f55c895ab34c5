andeye block run: DAC settling after a code step

.csparam vddv = {vdd}
vdd vdd 0 {vdd}

* code bits from the logic through 1 kohm with 50 ps edges, stepping code 55 (0110111) to 73
* (1001001) at 2 ns, so that six of the seven bits move
vb0 b0 0 {vdd}
vb1 b1 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vb2 b2 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vb3 b3 0 pwl(0 0 2n 0 2.05n {vdd})
vb4 b4 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vb5 b5 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vb6 b6 0 pwl(0 0 2n 0 2.05n {vdd})
rb0 b0 d0 1k
rb1 b1 d1 1k
rb2 b2 d2 1k
rb3 b3 d3 1k
rb4 b4 d4 1k
rb5 b5 d5 1k
rb6 b6 d6 1k

* DAC and its slicer
xdac d0 d1 d2 d3 d4 d5 d6 thp thn vdd 0 thdac
* wire: thp and thn to the slicer
cwp thp 0 5f
cwn thn 0 5f
xs inp inn thp thn clk q qb vdd 0 slicer

* one demux4 input and 5 fF of wire on q and on qb
cq q 0 8f
cqb qb 0 8f

* 1 GHz clock with 50 ps edges through 100 ohm, deciding at 0.5 ns + k ns
vck ckx 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rck ckx clk 100

* data held at the outer level below every threshold (inp - inn = -200 mV), so each decision is
* the same and the kickback repeats cycle by cycle
vcm cm 0 {0.625*vdd}
vhp ipx cm dc -0.1
vhn cm inx dc -0.1
rip ipx inp 500
rin inx inn 500
cwi inp 0 20f
cwn2 inn 0 20f

.control
set filetype=binary

* find the final value at the new code's operating point
alter @vb1[pwl] = [ 0 0 1 0 ]
alter @vb2[pwl] = [ 0 0 1 0 ]
alter @vb3[pwl] = [ 0 $&vddv 1 $&vddv ]
alter @vb4[pwl] = [ 0 0 1 0 ]
alter @vb5[pwl] = [ 0 0 1 0 ]
alter @vb6[pwl] = [ 0 $&vddv 1 $&vddv ]
op
let final = v(thp) - v(thn)
echo "result final_v $&final"
destroy all

* step the code and follow thp - thn
alter @vb1[pwl] = [ 0 $&vddv 2e-9 $&vddv 2.05e-9 0 ]
alter @vb2[pwl] = [ 0 $&vddv 2e-9 $&vddv 2.05e-9 0 ]
alter @vb3[pwl] = [ 0 0 2e-9 0 2.05e-9 $&vddv ]
alter @vb4[pwl] = [ 0 $&vddv 2e-9 $&vddv 2.05e-9 0 ]
alter @vb5[pwl] = [ 0 $&vddv 2e-9 $&vddv 2.05e-9 0 ]
alter @vb6[pwl] = [ 0 0 2e-9 0 2.05e-9 $&vddv ]
tran 20p 120n
write thdac_tau.raw v(thp) v(thn) v(clk)
.endc
.end
