* slicer: StrongARM comparator with a data pair and a threshold pair, buffered set/reset output latch
*   (schematic, IHP SG13G2).
*
* Job: decides q = 1 when (inp - inn) > (thp - thn) at the rising edge of clk; q/qb full CMOS,
*   held until the next decision. Evaluates while clk is high, precharges while clk is low.
* Ports: inp inn thp thn clk q qb vdd vss
*   inp inn  data from the CTLE, common mode 0.625 vdd, 500 ohm source
*   thp thn  threshold from the thdac, common mode 0.625 vdd
*   clk      CMOS bank clock (ck_e or ck_o), 1 GHz
*   q qb     to one demux4 flip-flop input (about 3 fF) + 5 fF wire
* How: four equal nmos inputs on one tail: inp and thn pull node xn (under output on), inn and
*   thp pull xp (under op). The side with the larger gate sum discharges first, so on falls
*   when inp + thn > inn + thp, i.e. inp - inn > thp - thn. The pairs are equal and share the
*   common mode, so at DC the threshold refers 1:1 to the input by symmetry, at any amplitude;
*   with the thdac it refers as 0.987 at every corner (benches/thdac.sp: the clock edge's
*   kickback reaches the data and threshold gates through different networks).
*   on/op drive one equal inverter each (sn, rn: state-free loads, reset to 0 in precharge),
*   then a second inverter (snb, rnb). q is pulled up by snb and down by rn, qb up by rnb and
*   down by sn, each directly; a weak keeper holds them in precharge. (The first cut's NAND SR
*   latch took two gate delays in turn for q to fall: 606 ps at ss.)
* Budget (architecture): resolves 5 mV within 250 ps at ss; clock-to-q <= 300 ps at ss;
*   raw offset sigma <= 8 mV; <= 0.15 mW at 1 GHz.
* Measured (benches/slicer.sp, run with plain ngspice on each corner's models and this cell
*   and ip/thdac.sp; it has no [[bench]] entry yet; 5 mV each side of the threshold at code 64,
*   data through 500 ohm, 1 GHz clock with 50 ps edges through 100 ohm, 8 fF on q and qb;
*   clock-to-q from clk at vdd/2 to q at vdd/2; resolve: on and op apart by vdd/2):
*   ss: clock-to-q 463 ps (q rising), 445 ps (q falling); resolve 392 ps; 94 uW; clock load
*       21.5 fF (28 uW from the clock path at 1 GHz)
*   tt: 320 / 307 ps; resolve 272 ps; 108 uW; clock load 22.7 fF (33 uW)
*   ff: 220 / 211 ps; resolve 190 ps; 124 uW; clock load 24.0 fF (38 uW)
*   (the first cut with a NAND SR latch, same bench: ss 485 / 608 ps, 101 uW)
*   The StrongARM's outputs separate slowly at ss: at 1.14 V and 105 C both latch devices sit
*   near threshold (about 0.5 V) at the latch's metastable point, about 0.55 V, so regeneration
*   runs with a time constant of about 55 ps; larger or smaller latch, tail, precharge or
*   buffer devices moved clock-to-q by less than 30 ps (scratch sweeps, ss). Resolve and
*   clock-to-q MISS the 250 ps and 300 ps budgets at ss; the demux4 retimes q 1 ns after the
*   sampling edge, so up to about 800 ps still works.
*   Memory of the last decision near the trip point (an input that is not resolved within the
*   high phase leaves q as it was): up to 1.03 mV at ss, 0.28 mV at tt, 0.40 mV at ff
*   (benches/thdac.sp, echoed per code). Without the xn/xp precharge it was -2.5 to -3.5 mV
*   at ss (the latch sources kept the last decision's charge), so it stays.
*   Raw offset not yet simulated; Pelgrom with 3.9 mV um gives about 15 mV sigma for the two
*   2u/0.13u pairs (MISSES 8 mV).
.subckt slicer inp inn thp thn clk q qb vdd vss
* ---- StrongARM: evaluates while clk is high, precharged while clk is low
xmtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ tail: 8u; 16u gained 11 ps at ss for twice the clock load, 6u lost 7 ps
xmi1 xn inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ data pair: 2u/0.13u, the CTLE's assumed load; Pelgrom 3.9 mV um gives 10.8 mV per pair
xmi2 xp inn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ data pair
xmt1 xp thp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ threshold pair, equal to the data pair so it refers 1:1
xmt2 xn thn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ threshold pair
xmn1 on op xn vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ latch nmos: 3u; 6u was 47 ps slower at ss (its own load grows faster than its gm)
xmn2 op on xp vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ latch nmos
xmp1 on op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ latch pmos: 1u restores the losing side; 2u and 4u held the falling common mode up and were slower at ss
xmp2 op on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ latch pmos
xmr1 on clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ precharge of on: 1.2u restores it within the low phase at ss (0.6u left a memory of the last decision)
xmr2 op clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ precharge of op
xmr3 xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharge of xn: clears the last decision's charge on the latch sources
xmr4 xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharge of xp
* ---- buffers: one equal inverter on each of on/op, so their loads do not depend on the held
*      state (q's drain swing would give hysteresis if hung on on/op); both reset to 0 in precharge
xmba1 sn on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ sn = not on: small load on the StrongARM output
xmba2 sn on vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ sn rises when the decision is 1
xmbb1 rn op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ rn = not op, equal to sn
xmbb2 rn op vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ rn rises when the decision is 0
xmba3 snb sn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ snb = not sn: falls on a decision 1, drives the pull-up of q
xmba4 snb sn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ snb
xmbb3 rnb rn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ rnb = not rn: falls on a decision 0, drives the pull-up of qb
xmbb4 rnb rn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ rnb
* ---- output latch: each output is pulled up and pulled down directly (one gate, not two
*      NANDs in turn); a weak keeper holds q/qb while both drives are off in precharge
xmqu q snb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ q up on a decision 1: one gate after snb; 2u for the 8 fF load
xmqd q rn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ q down on a decision 0
xmbu qb rnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ qb up on a decision 0
xmbd qb sn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ qb down on a decision 1
xmk1 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper: 0.3u/0.26u, overpowered by the 1u/2u drives
xmk2 q qb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper
xmk3 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper
xmk4 qb q vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper
* ---- estimated wire loads inside the cell
cwon on vss 2f  $ wire: on, StrongARM output to its buffer
cwop op vss 2f  $ wire: op
.ends slicer
