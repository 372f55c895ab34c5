* slicer two-stage comparator
.subckt slicer inp inn thp thn clk q qb vdd vss

* integrator
* inp and thn pull xn, inn and thp pull xp, so xn falls first when inp - inn > thp - thn.
xmtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 8u, the clock load of the StrongARM before
xmi1 xn inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2u/0.13u, the load the CTLE is sized for
xmi2 xp inn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ equal to xmi1
xmt1 xp thp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ equal to the data pair, so it refers 1:1
xmt2 xn thn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ equal to the data pair
xmr1 xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharges xn within the low phase at ss
xmr2 xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ equal to xmr1

* latch, reset low
* Pull lq and lqb up through pmos whose gates are the integrator's falling nodes, so that the
* cross-coupled nmos regenerate at the common mode where they carry that current (0.6 to 0.75 V)
* rather than where nmos and pmos thresholds share the supply. The nmos gated by xn and xp hold
* both nodes low in reset. lq rises on a decision 1.
xmu1 lq xn sq vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u, 0.5u regenerated at 38 against 31 ps at ss
xmu2 lqb xp sqb vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ equal to xmu1
xmc1 lq lqb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ 1.5u, 2u with a 2u cut gained 2 ps at ss
xmc2 lqb lq vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ equal to xmc1
xmd1 lq xn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ reset, small load on lq
xmd2 lqb xp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ equal to xmd1

* loser's supply cut
* Cut the losing side's pull-up once the other side has decided, because the cross-coupled nmos
* would otherwise hold it low against a fully-on pmos for the rest of the high phase (about
* 30 uW at tt). rq and rqb stay low while lq and lqb sit at the metastable point.
xms1 sq rqb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ 1.5u, wider than xmu1 so it drops little
xms2 sqb rq vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ equal to xms1

* buffers
* Hang one equal inverter on each latch node, so that their loads do not depend on the held
* state. Both first inverters stay above 0.77 V while the latch sits at its metastable point.
xmba1 dq lq vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ small load on lq
xmba2 dq lq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ trips above the metastable point
xmbb1 dqb lqb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ equal to xmba1
xmbb2 dqb lqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ equal to xmba2
xmba3 rq dq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ rq rises on a decision 1
xmba4 rq dq vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ drives xmbd and xms2
xmbb3 rqb dqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ equal to xmba3
xmbb4 rqb dqb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ equal to xmba4

* output latch
* Pull each output up and down directly. A weak keeper holds q and qb while both drives are
* off in reset.
xmqu q dq vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ 1.2u for the 8 fF load, 2u loaded dq too much
xmqd q rqb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ q down on a decision 0
xmbu qb dqb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ equal to xmqu
xmbd qb rq vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ qb down on a decision 1
xmk1 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak keeper, overpowered by the drives
xmk2 q qb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper
xmk3 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper
xmk4 qb q vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper

.ends slicer
