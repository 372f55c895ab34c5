* clkrx: forwarded-clock receiver, the pad's 300 mV clock to a CMOS clock against 0.75 vdd.
*
* Job:    turn the forwarded 1 GHz clock (about 300 mV peak-to-peak at the pad after the route,
*         centred on 0.75 vdd, edges slowed to 150..250 ps) into a CMOS clock for dline, with
*         little delay and little duty-cycle change (architecture, clkrx; design review R9).
* Ports:  in     pad_esd core (vcm = 0.75 vdd, +-150 mV)
*         out    CMOS clock, in phase with in, to dline.in
*         ibias  50 uA sunk from the bench (source from vdd) into the diode-connected xm0
*         vdd    1.2 V +-5 %
*         vss
*         The 0.75 vdd reference is made inside (four equal rppd, cap_cmim); no port carries it.
* Circuit: stage 1, NMOS pair (in against ref) with rppd loads: a fast, symmetric, low-gain
*         differential stage whose output common mode (about 0.9 V) tracks vdd; stage 2, NMOS
*         pair on stage 1's two outputs with a PMOS mirror, to a single-ended node o1; two
*         inverters to CMOS. Stage 2 sees a differential swing of about +-0.3 V with steep edges,
*         so its own mirror delay costs less duty than a single mirror stage on the pad signal
*         (a first cut with one stage: duty change -29 ps ss, +18 ps ff). The first inverter's
*         trip point (0.9u/3.3u) is set so that the rising and the falling edge are delayed
*         alike at tt.
* Budget (architecture): delay <= 150 ps; duty error added <= 5 ps; <= 1.5 mW; input small.
* Measured (schematic): clkrx.in at 0.75 vdd to clkrx.out at vdd/2, the mean over the 64 delay
*         codes and both edges; source 40 ohm, 300 mV, 200 ps edges, duty 48/52, through
*         pad_esd, dline as the load (benches/dline.sp: clkrx_delay_ps, clkrx_duty_ps):
*           tt: delay 205 ps, duty change 6.3 ps   (signoff sim signoff/andeye.toml dline --corner tt)
*           ss: delay 246 ps, duty change 9.2 ps   (the same, --corner ss)
*           ff: delay 181 ps, duty change 19.4 ps  (the same, --corner ff)
*         power with its 50 uA bias about 0.6 to 0.8 mW (scratch decks, tt to ff).
*         MISSES: delay 181 to 246 ps against 150 ps; duty change 6.3 to 19.4 ps against 5 ps
*         (signoff/pending: budget_clkrx).
.subckt clkrx in out ibias vdd vss
* ---- reference 0.75 vdd: four equal rppd in series (the ratio is a count of equal parts, so it
*      holds at every corner), tap after the top one; 21 kohm, 57 uA at tt
xr1 vdd ref vss rppd w=0.5u l=10u b=0
xr2 ref r2 vss rppd w=0.5u l=10u b=0
xr3 r2 r3 vss rppd w=0.5u l=10u b=0
xr4 r3 vss vss rppd w=0.5u l=10u b=0
* 0.6 pF holds ref against the pair's kickback (about 3.9 kohm x 0.6 pF = 2.4 ns)
xcr ref vss cap_cmim w=20u l=20u
* ---- bias: 50 uA into a diode; L 0.5u for a better mirror at low Vds
xm0 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ---- stage 1: 200 uA tail (4 x the reference)
xm5 t1 ibias vss vss sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* pair 8u at minimum L: high gm at 100 uA a side, input about 10 fF
xm1 d1 in t1 vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2 d2 ref t1 vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* loads 0.5u x 6u rppd (about 3.2 kohm): 0.3 V drop at balance keeps stage 2's pair in
* saturation; gain about 4 with a full-steering swing of 0.6 V
xrl1 vdd d1 vss rppd w=0.5u l=6u b=0
xrl2 vdd d2 vss rppd w=0.5u l=6u b=0
* ---- stage 2: 200 uA tail
xm6 t2 ibias vss vss sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* pair: o1 on the d1 side, so o1 rises when in rises
xm7 o1 d1 t2 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm8 dm d2 t2 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* PMOS mirror 6u: low Vsg at 200 uA keeps the pair's drains in saturation
xm9 dm dm vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm10 o1 dm vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* ---- to CMOS: first inverter's trip point sets the duty balance (see above)
xi1n o2 o1 vss vss sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xi1p o2 o1 vdd vdd sg13_lv_pmos w=3.3u l=0.13u ad=1.122p as=1.122p pd=7.28u ps=7.28u
* output driver: dline's input inverter (1.2u/2.55u) and its wire
xi2n out o2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2p out o2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends clkrx
