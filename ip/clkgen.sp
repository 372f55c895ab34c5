* clkgen bank and divided clocks
.subckt clkgen in ck_e ck_o ck2_e ck2_o ck4 ck250 vdd vss

* splitter
* The E branch passes n0 through an always-on pass gate and the O branch inverts it, so each bank
* clock is three stages from in. The two are sized against each other for equal crossings of both
* edges at every corner, which leaves out the cross-coupled pairs and their load.
xp0 n0 in vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2 ad=1.425p as=2.55p pd=8.26u ps=16.36u  $ input inverter, about 16 fF on the delay line
xn0 n0 in vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ P/N 2.5 keeps n0's duty
xtgn g_e vdd n0 vss sg13_lv_nmos w=1.3u l=0.13u ad=0.442p as=0.442p pd=3.28u ps=3.28u  $ pass gate nmos, carries the falling edge of g_e
xtgp g_e vss n0 vdd sg13_lv_pmos w=4.7u l=0.13u ng=2 ad=0.893p as=1.598p pd=5.46u ps=10.76u  $ pass gate pmos, carries the rising edge
xp1o g_o n0 vdd vdd sg13_lv_pmos w=5.3u l=0.13u ng=2 ad=1.007p as=1.802p pd=6.06u ps=11.96u  $ O inverter, its rise matched to the pass gate's fall
xn1o g_o n0 vss vss sg13_lv_nmos w=1.85u l=0.13u ad=0.629p as=0.629p pd=4.38u ps=4.38u  $ its fall matched to the pass gate's rise

* bank clock drivers
xp4e ck_e g_e vdd vdd sg13_lv_pmos w=12.5u l=0.13u ng=2 ad=2.375p as=4.25p pd=13.26u ps=26.36u  $ about 145 fF of slicer and demux4 clocks and wire
xn4e ck_e g_e vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  $ P/N 2.5 for equal edges
xp4o ck_o g_o vdd vdd sg13_lv_pmos w=12.5u l=0.13u ng=2 ad=2.375p as=4.25p pd=13.26u ps=26.36u  $ equal to the ck_e driver
xn4o ck_o g_o vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  $ equal to the ck_e driver

* divider clock
* Two inverters from n0 give ckd the ck_o phase and place ck4 inside the load window of the
* demux4s.
xpd1 e1 n0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ small, a light load on n0
xnd1 e1 n0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ small, a light load on n0
xpd2 ckd e1 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u  $ its load on e1 places ck4 between the load flip-flops' setup and hold limits
xnd2 ckd e1 vss vss sg13_lv_nmos w=1.75u l=0.13u ad=0.595p as=0.595p pd=4.18u ps=4.18u  $ drives 4 um of TSPC clock gates

* divide by 2, c2 toggles on each ckd rising edge
* A 9-transistor TSPC flip-flop, inverting, with D tied to its own output. It has no reset, and
* decks set its start with .ic on c2.
xp1_t1 ta1 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ p-latch data
xp2_t1 tx1 ckd ta1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ p-latch clock, 1u toggles at 1 GHz with margin at ss
xn1_t1 tx1 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ p-latch data
xp3_t1 ty1 ckd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharge
xn2_t1 ty1 tx1 tb1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ evaluate
xn3_t1 tb1 ckd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ evaluate foot
xp4_t1 c2 ty1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ output pull-up
xn4_t1 c2 ckd tc1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ output n-latch clock
xn5_t1 tc1 ty1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ output pull-down
xpc2 c2b c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static copy of c2, clocks the second divider
xnc2 c2b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static copy of c2

* divide by 2 again, c4 toggles on each c2b rising edge
xp1_t2 ta2 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ p-latch data
xp2_t2 tx2 c2b ta2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ p-latch clock
xn1_t2 tx2 c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ p-latch data
xp3_t2 ty2 c2b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharge
xn2_t2 ty2 tx2 tb2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ evaluate
xn3_t2 tb2 c2b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ evaluate foot
xp4_t2 c4 ty2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ output pull-up
xn4_t2 c4 c2b tc2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ output n-latch clock
xn5_t2 tc2 ty2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ output pull-down

* divided outputs
xpk1 c4b c4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ ck4 pre-driver
xnk1 c4b c4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ ck4 pre-driver
xpk2 ck4 c4b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ six demux4 clk4 pins (96 um of gate) and 20 fF of wire
xnk2 ck4 c4b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ ck4 driver
xpl1 ck250 c4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ ck250 = NOT c4, the logic's clock input and 20 fF of wire
xnl1 ck250 c4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ ck250 driver
xpe1 ck2_o c2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ ck2_o = NOT c2, 20 fF of wire
xne1 ck2_o c2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ ck2_o driver
xpe2 ck2_e c2b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ ck2_e = NOT c2b, 20 fF of wire
xne2 ck2_e c2b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ ck2_e driver
.ends clkgen
