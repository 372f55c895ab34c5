* slicer StrongARM comparator
.subckt slicer inp inn thp thn clk q qb vdd vss

* StrongARM
* inp and thn pull xn, inn and thp pull xp, so on falls first when inp - inn > thp - thn.
xmtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 16u gained only 11 ps at ss for twice the clock load
xmi1 xn inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2u/0.13u, the load the CTLE is sized for
xmi2 xp inn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ equal to xmi1
xmt1 xp thp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ equal to the data pair, so it refers 1:1
xmt2 xn thn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ equal to the data pair
xmn1 on op xn vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 6u was 47 ps slower at ss
xmn2 op on xp vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ equal to xmn1
xmp1 on op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ restores the losing side, 2u and 4u were slower at ss
xmp2 op on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ equal to xmp1

* precharge while clk is low
* Precharge xn and xp too, because without them the latch sources kept the last decision's
* charge (-2.5 to -3.5 mV of memory at ss).
xmr1 on clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ 1.2u restores on within the low phase at ss
xmr2 op clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ equal to xmr1
xmr3 xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clears the last decision's charge on xn
xmr4 xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ equal to xmr3

* buffers
* Hang one equal inverter on each of on and op, so that their loads do not depend on the held
* state. Both inverters reset to 0 in precharge.
xmba1 sn on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ small load on the StrongARM output
xmba2 sn on vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ sn rises on a decision 1
xmbb1 rn op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ equal to xmba1
xmbb2 rn op vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ rn rises on a decision 0
xmba3 snb sn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ snb drives the pull-up of q
xmba4 snb sn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ pmos of snb
xmbb3 rnb rn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ rnb drives the pull-up of qb
xmbb4 rnb rn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ equal to xmba4

* output latch
* Pull each output up and down directly, one gate after the buffers. A weak keeper holds q
* and qb while both drives are off in precharge.
xmqu q snb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2u for the 8 fF load
xmqd q rn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ q down on a decision 0
xmbu qb rnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ equal to xmqu
xmbd qb sn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ qb down on a decision 1
xmk1 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak keeper, overpowered by the 1u and 2u drives
xmk2 q qb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper
xmk3 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper
xmk4 qb q vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper

.ends slicer
