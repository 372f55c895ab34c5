* slicer: StrongARM comparator with a data pair and a threshold pair, NAND SR latch (schematic, IHP SG13G2).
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
*   common mode, so the threshold refers 1:1 to the input by symmetry, at any amplitude.
*   on/op drive two equal inverters each (state-free loads), then a NAND SR latch: both high in
*   precharge = hold; on low (snb low) sets q = 1.
* Budget (architecture): resolves 5 mV within 250 ps at ss; clock-to-q <= 300 ps at ss;
*   raw offset sigma <= 8 mV; <= 0.15 mW at 1 GHz.
* Measured (first cut, scratch timing deck, not a signoff bench yet; 5 mV input through 500 ohm,
*   1 GHz clock with 50 ps edges, thdac at code 64, 8 fF on q and qb):
*   ss: on/op cross vdd/2 156 ps after clk; clock-to-q 484 ps (q rising), 606 ps (q falling):
*       MISSES the 300 ps budget. tt: 335 / 421 ps. Power 114 uW tt, 101 uW ss at 1 GHz.
*   Raw offset not yet simulated; Pelgrom with 3.9 mV um gives about 15 mV sigma for the two
*   2u/0.13u pairs (MISSES 8 mV).
*   Near large thresholds at ss the trip point is not found within +-24 mV of thp - thn
*   (benches/thdac.sp, ss): open.
.subckt slicer inp inn thp thn clk q qb vdd vss
* ---- StrongARM
xmtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ tail: 8u sets the evaluation current; the input pairs' integration is the first part of the ss delay
xmi1 xn inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ data pair: 2u/0.13u, the CTLE's assumed load; Pelgrom 3.9 mV um gives 10.8 mV per pair
xmi2 xp inn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ data pair
xmt1 xp thp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ threshold pair, equal to the data pair so it refers 1:1
xmt2 xn thn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ threshold pair
xmn1 on op xn vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ latch nmos: 3u, regeneration gm against the output load at ss
xmn2 op on xp vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ latch nmos
xmp1 on op vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ latch pmos: 2u, regeneration and pull-up of the losing side
xmp2 op on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ latch pmos
xmr1 on clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ precharge of on: 1.2u restores it to within 1 mV in the low phase (0.6u left 15 mV and a memory of the last decision)
xmr2 op clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ precharge of op
xmr3 xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharge of xn: clears the last decision's memory
xmr4 xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharge of xp
xmeq on clk op vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ equaliser on-op in precharge: removes what differential the precharge leaves
* ---- buffers: equal, state-free loads on on/op (the SR latch's gate loads depend on its state
*      and gave hysteresis when hung on on/op directly), then back to active-low for the latch
xmba1 sn on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ buffer: small load on the StrongARM output
xmba2 sn on vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ buffer
xmba3 snb sn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ buffer: drives the latch
xmba4 snb sn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ buffer
xmbb1 rn op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ buffer, op side, equal to on's
xmbb2 rn op vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ buffer
xmbb3 rnb rn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ buffer
xmbb4 rnb rn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ buffer
* ---- NAND SR latch: q = nand(snb, qb), qb = nand(rnb, q); snb follows on, rnb follows op
xmsa1 q snb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ set: snb low pulls q high at once
xmsa2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ hold
xmsa3 q snb sa vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ stack
xmsa4 sa qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ stack
xmsb1 qb rnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ reset: rnb low pulls qb high
xmsb2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ hold
xmsb3 qb rnb sb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ stack
xmsb4 sb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ stack
* ---- estimated wire loads inside the cell
cwon on vss 2f  $ wire: on, StrongARM output to the latch
cwop op vss 2f  $ wire: op
.ends slicer
