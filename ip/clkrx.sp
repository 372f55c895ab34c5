* clkrx forwarded clock receiver
.subckt clkrx in ip im qp qm vbn ibias vdd vss

* reference 0.75 vdd
* Four equal rppd set the ratio by count, so it holds at every corner.
xr1 vdd ref vss rppd w=0.5u l=20u b=0  $ 10.4 kohm, 29 uA through the divider at tt
xr2 ref t2 vss rppd w=0.5u l=20u b=0  $ equal to xr1
xr3 t2 t3 vss rppd w=0.5u l=20u b=0  $ equal to xr1
xr4 t3 vss vss rppd w=0.5u l=20u b=0  $ equal to xr1
xcr ref vss cap_cmim w=12u l=12u  $ 0.22 pF holds ref against the pair's kickback, 1.6 ns to settle

* bias
xm0 ibias ibias vss vss sg13_lv_nmos w=4u l=0.27u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 50 uA diode, every tail is a whole number of copies
xrb ibias vbn vss rppd w=0.5u l=10u b=0  $ 5.2 kohm with xcb keeps the tails' gate kicks off ibias
xcb vbn vss cap_cmim w=15u l=15u  $ 0.34 pF, 90 MHz with xrb

* input stage against ref
* The input swings 0.2 V about ref, so the pair switches nearly fully. Its drains integrate the
* current on xca, a pole that takes the third harmonic down. A pole far below the clock
* amplifies the pad's edge jitter, so xca is the smallest that keeps the third harmonic under
* 3 %.
xt1 ta vbn vss vss sg13_lv_nmos w=4u l=0.27u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 100 uA, small so ta keeps 150 mV at ss cold
xm1 am in ta vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ short and narrow for under 10 fF of input
xm2 ap ref ta vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matched to xm1
xra1 vdd am vss rppd w=1u l=21u b=0  $ 5.5 kohm, 0.28 V drop sets the second stage's input high enough for its tail
xra2 vdd ap vss rppd w=1u l=21u b=0  $ matched to xra1
xca ap am cap_cmim w=2.26u l=2.26u  $ 8 fF across with the second stage's gates sets the pole
* wire: input stage to second stage
cwa1 ap vss 5f
cwa2 am vss 5f

* second stage, drives the polyphase
xt2 tb vbn vss vss sg13_lv_nmos w=4u l=0.27u m=12 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 600 uA into the polyphase's low input impedance
xm3 pm ap tb vss sg13_lv_nmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u  $ wide for gm at low overdrive, tb keeps 240 mV at ss cold
xm4 pp am tb vss sg13_lv_nmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u  $ matched to xm3
xrb1 vdd pm vss rppd w=1u l=4.29u b=0  $ 1.17 kohm, 0.35 V drop
xrb2 vdd pp vss rppd w=1u l=4.29u b=0  $ matched to xrb1
* wire: second stage to the polyphase
cwb1 pp vss 5f
cwb2 pm vss 5f

* polyphase, two stages
* The first stage is a whole four-phase section with its inputs tied in pairs, so I and Q stay
* equal in amplitude at every corner; its time constant is set above the second's, and with
* that split the phase error stays within a degree for the passives' +-20 %.
xp0 pp s0 vss rppd w=1u l=5.07u b=0  $ 1.37 kohm, with xc0 tau 185 ps
xc0 pp s0 cap_cmim w=9.5u l=9.5u  $ 135 fF, six times the second stage's load on s0
xp1 pp s1 vss rppd w=1u l=5.07u b=0  $ equal to xp0
xc1 pm s1 cap_cmim w=9.5u l=9.5u  $ equal to xc0
xp2 pm s2 vss rppd w=1u l=5.07u b=0  $ equal to xp0
xc2 pm s2 cap_cmim w=9.5u l=9.5u  $ equal to xc0
xp3 pm s3 vss rppd w=1u l=5.07u b=0  $ equal to xp0
xc3 pp s3 cap_cmim w=9.5u l=9.5u  $ equal to xc0
xq0 s0 b0 vss rppd w=1u l=11.57u b=0  $ 3.05 kohm, with xk0 tau 137 ps
xk0 s1 b0 cap_cmim w=5.5u l=5.5u  $ 45 fF, three times the driver's gate through xcd0
xq1 s1 b1 vss rppd w=1u l=11.57u b=0  $ equal to xq0
xk1 s2 b1 cap_cmim w=5.5u l=5.5u  $ equal to xk0
xq2 s2 b2 vss rppd w=1u l=11.57u b=0  $ equal to xq0
xk2 s3 b2 cap_cmim w=5.5u l=5.5u  $ equal to xk0
xq3 s3 b3 vss rppd w=1u l=11.57u b=0  $ equal to xq0
xk3 s0 b3 cap_cmim w=5.5u l=5.5u  $ equal to xk0
* wire: polyphase nodes
cws0 s0 vss 5f
cws1 s1 vss 5f
cws2 s2 vss 5f
cws3 s3 vss 5f
cwp0 b0 vss 5f
cwp1 b1 vss 5f
cwp2 b2 vss 5f
cwp3 b3 vss 5f

* coupling to the drivers
* Couple the drivers through cap_cmim so the DC offset of the earlier stages (the 48/52 clock
* gives -8 mV at the pad) never reaches I and Q. The corner near 250 MHz also keeps the pad's
* pulse-width noise below it out of I and Q; the gates settle in 0.7 ns.
xcd0 b0 g0 cap_cmim w=12.9u l=12.9u  $ 250 fF, twelve times the driver's gate
xcd1 b1 g1 cap_cmim w=12.9u l=12.9u  $ equal to xcd0
xcd2 b2 g2 cap_cmim w=12.9u l=12.9u  $ equal to xcd0
xcd3 b3 g3 cap_cmim w=12.9u l=12.9u  $ equal to xcd0
xrd0 ref g0 vss rppd w=0.5u l=4.8u b=0  $ 2.5 kohm, 250 MHz high pass with xcd0
xrd1 ref g1 vss rppd w=0.5u l=4.8u b=0  $ equal to xrd0
xrd2 ref g2 vss rppd w=0.5u l=4.8u b=0  $ equal to xrd0
xrd3 ref g3 vss rppd w=0.5u l=4.8u b=0  $ equal to xrd0
* wire: coupling nodes to the driver gates
cwg0 g0 vss 5f
cwg1 g1 vss 5f
cwg2 g2 vss 5f
cwg3 g3 vss 5f

* drivers to the rotator
* b1 lags b0 by 90 degrees, so Q lags I. Each pair inverts, so ip is on the b2 side.
xt3 ti vbn vss vss sg13_lv_nmos w=4u l=0.27u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 200 uA, 0.24 V drop on the loads
xd1 im g0 ti vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ gm for 200 mV at I from 80 mV at the gates
xd2 ip g2 ti vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ matched to xd1
xt4 tq vbn vss vss sg13_lv_nmos w=4u l=0.27u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ equal to xt3
xd3 qm g1 tq vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ equal to xd1
xd4 qp g3 tq vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ equal to xd1
xl1 vdd ip vss rppd w=1u l=9.83u b=0  $ 2.6 kohm, common mode 0.24 V below vdd, pole near 2 GHz with the rotator's gates
xl2 vdd im vss rppd w=1u l=9.83u b=0  $ equal to xl1
xl3 vdd qp vss rppd w=1u l=9.83u b=0  $ equal to xl1
xl4 vdd qm vss rppd w=1u l=9.83u b=0  $ equal to xl1
.ends clkrx
