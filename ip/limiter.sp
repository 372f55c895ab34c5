* limiter with duty trim
.subckt limiter inp inm out sense vbn vdd vss

* input pair
* Slice only inp - inm. The rotator's code switches kick its outputs in common mode by about
* 10 mV for a nanosecond, which moved a single-ended slicer by tens of ps. xrd and xcd
* degenerate the pair up to about 0.75 GHz, so its gain is flat through the clock's band and an
* edge's timing does not depend on the cycles before it.
xtp tp vbn vss vss sg13_lv_nmos w=8u l=0.27u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 100 uA at the bias diode's density
xtq tq vbn vss vss sg13_lv_nmos w=8u l=0.27u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ matched to xtp
xm1 om inp tp vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ wide, tails above 150 mV at ss cold
xm2 op inm tq vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ matched to xm1
xrd tp tq vss rppd w=1u l=8u b=0  $ 2.1 kohm, low-frequency gain near 1
xcd tp tq cap_cmim w=8.2u l=8.2u  $ 100 fF, zero near 0.75 GHz: flat to the clock, less edge jitter
xrl1 vdd om vss rppd w=1u l=11.15u b=0  $ 2.9 kohm, about 100 mV a side at ss
xrl2 vdd op vss rppd w=1u l=11.15u b=0  $ matched to xrl1
xdm om vss cap_cmim w=3.3u l=3.3u  $ 16 fF, stands for the coupling capacitor's load on op
cwo om vss 3f  $ wire: pair to dummy
cwp op vss 3f  $ wire: pair to coupling capacitor

* coupling and bias
* Couple op through xca so the rotator's slow differential offset (tens of mV for ten ns after
* power-on, a few mV after a quadrant change) is removed before slicing. A replica of the first
* inverter holds vq at its trip point.
xca op xa cap_cmim w=10u l=10u  $ 150 fF, five times the node, 1.2 ns with xrb
xrb vq xa vss rppd w=0.5u l=11.5u b=0  $ 6 kohm, trim of 6 mV per uA at xa
xrp vq vq vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ replica of xa1p
xrn vq vq vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ replica of xa1n
xcq vq vss cap_cmim w=12u l=12u  $ 0.22 pF against xry's 1 GHz current
cwa xa vss 2f  $ wire: coupling capacitor to inverter

* conversion to CMOS
* xry holds the first inverter's DC gain near its 1 GHz gain, so a trim at xa moves the edges the
* same at DC and at speed, and keeps ya's mean on the second inverter's trip point.
xa1p ya xa vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ linear gain stage
xa1n ya xa vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ P/N 2, trip near the next one's
xry ya vq vss rppd w=0.5u l=38.5u b=0  $ 20 kohm load to the trip point
xa2p out ya vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ full swing at ss from 0.4 V at ya, drives the vernier and 5 fF
xa2n out ya vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ P/N 2
cwy ya vss 2f  $ wire: first to second inverter

* duty sense
* avg is (2 sense + vdd)/3 against ref = 2/3 vdd, which keeps the error pair above its tail. All
* six arms are one 60 kohm unit or two in series.
xrs1 sense avg vss rppd w=0.5u l=115u b=0  $ 60 kohm, about 6 fF on ck_e
xrs2 vdd rs vss rppd w=0.5u l=115u b=0  $ unit
xrs3 rs avg vss rppd w=0.5u l=115u b=0  $ unit, the two give 120 kohm
xcf avg vss cap_cmim w=8.2u l=8.2u  $ 0.1 pF, 4 ns with the 40 kohm of the arms
xrr1 vdd ref vss rppd w=0.5u l=115u b=0  $ unit
xrr2 ref r2 vss rppd w=0.5u l=115u b=0  $ unit
xrr3 r2 vss vss rppd w=0.5u l=115u b=0  $ unit
xcr ref vss cap_cmim w=10u l=10u  $ 0.15 pF holds ref

* trim integrator
* xe2 drives c into xrz and xci: integral action, with the zero of xrz and xci on avg's pole, so
* the loop is one integrator up to xa's 1.2 ns. The small tail limits how far the first
* nanoseconds after power-on, which carry no duty information, can push c.
xt1 s1 vbn vss vss sg13_lv_nmos w=0.32u l=0.27u ad=0.109p as=0.109p pd=1.32u ps=1.32u  $ 4 uA, sets the loop's slew
xe1 d avg s1 vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ weak inversion, 60 uS
xe2 c ref s1 vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matched to xe1
xe3 d d vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ long, keeps c's offset small
xe4 c d vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matched to xe3
xrz c z vss rppd w=0.5u l=15.8u b=0  $ 8.2 kohm, with xci 4 ns as avg
xci z vdd cap_cmim w=18u l=18u  $ 0.49 pF, crossover near 20 MHz

* trim injection
* The pair steers 5 uA between xa and vq and the pmos pair returns 2.5 uA to each, so at c = d
* neither node moves and vq never sees the trim. A longer high time of ck_e lifts c, which
* pulls xa down and shortens ck_e.
xtt st vbn vss vss sg13_lv_nmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ 5 uA, reach about 15 mV at xa each way
xta xa c st vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ weak inversion, 1.2 to 1.8 ps of duty per mV of c
xtb vq d st vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matched to xta
xnd bp vbn vss vss sg13_lv_nmos w=0.74u l=1u ad=0.252p as=0.252p pd=2.16u ps=2.16u  $ 2.5 uA, half of xtt
xpd bp bp vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ mirror diode
xpa xa bp vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ returns half the pair's tail to xa
xpb vq bp vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ and to vq
.ends limiter
