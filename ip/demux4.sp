* demux4 -- retimes one slicer on its bank clock and demultiplexes it 1:4 to 250 MHz (andeye)
*
* Ports (architecture order): d clk clk2 clk4 q0 q1 q2 q3 vdd vss
*   d      the slicer's SR-latch output q, full CMOS; changes once a bank-clock period, <= 300 ps
*          after the rising edge of clk at ss (about 80 ps at ff), and holds. Load: one
*          flip-flop input (1.5 um of gate, about 2.5 fF).
*   clk    the bank clock (ck_e or ck_o), 1 GHz. Load: four flip-flops, 16 um of gate.
*   clk2   UNUSED by this structure (tie it to ck2_e / ck2_o, or leave it open); kept for the
*          architecture's port order.
*   clk4   ck4 from clkgen, 250 MHz; its rising edge loads the outputs. Load: 16 um of gate.
*   q0..q3 four consecutive samples of d, q0 the earliest; static CMOS inverter outputs
*          (sized for the logic's input and 20 fF of wire).
*
* Structure: a 4-stage shift register on clk -- FF0 retimes d at the NEXT rising edge of clk,
* FF1..FF3 shift -- and a parallel load of four flip-flops on the rising edge of clk4, each
* followed by a static output inverter. All eight flip-flops are 9-transistor true
* single-phase clock (TSPC) positive-edge flip-flops, inverting (out = NOT in at the edge):
*   stage 1  p-latch, transparent while the clock is low:  x = NOT D
*   stage 2  precharged high while the clock is low, evaluates when it is high:  y = NOT x
*   stage 3  n-latch, transparent while the clock is high:  out = NOT y
* The shift chain alternates polarity (s0 = NOT d, s1 = d, s2 = NOT d, s3 = d); inverters
* i0 = NOT s0 and i2 = NOT s2 give the load flip-flops true-polarity inputs, so all four load
* flip-flops hold NOT d and the output inverters give q = d.
*
* Timing:
*   retiming  d is sampled at the clk rising edge after the one that made it: 1 ns - 300 ps of
*             budget, less the flip-flop's setup time, is the setup slack.
*   load      the clk4 rising edge must come after bank O's shift register has settled (ck_o
*             rising + clock-to-i0 + setup) and before bank E's changes (next ck_e rising +
*             clock-to-s). clkgen places it about 380 ps after ck_o rises (tt).
*   outputs   q0..q3 change just after the clk4 rising edge and hold for 4 ns; ck250 (= NOT ck4)
*             rises about 1.85 ns after clk4 rises.
* Relation (the same for both banks, checked by benches/demux.sp at tt, ss, ff):
*   q0, q1, q2, q3 at a ck250 rising edge hold d as retimed at the 6th, 5th, 4th and 3rd rising
*   edges of the bank clock before that ck250 edge (the 1st being the latest edge before it),
*   that is, the slicer decisions made at the 7th, 6th, 5th and 4th edges before it. Bank E's
*   and bank O's q0..q3 together are eight consecutive symbols in the order e0 o0 e1 o1 e2 o2
*   e3 o3 (bank E's sample first).
*
* Power-on: no state to set; the outputs are valid from the first clk4 rising edge that follows
* four clk rising edges with valid d.
*
* Budget (architecture): 1.5 mW for six demux4s at 1 GHz; >= 100 ps setup slack at ss for
* every flip-flop; the slice under about 1,500 devices.
*
* Measured (schematic with junction areas, benches/demux.sp):
*   benches/demux.sp, `signoff sim signoff/andeye.toml demux --corner C` (tt / ss / ff),
*   one demux4 on ck_e and one on ck_o, pattern d changing 225 / 152 / 274 ps after the edge:
*     errors at the checked ck250 edges (48 samples, t > 8 ns)                 0 / 0 / 0
*     samples that differ 1 ns before or after those edges                      0 / 0 / 0
*     retiming flip-flop setup time (110 % clock-to-q)                       43 / 78 / 34 ps
*     setup slack with d 300 ps after the clock: 1000 - 300 - setup        657 / 622 / 666 ps
*     hold: a d change later than this after the edge is ignored              37 / 39 / 5 ps
*     clock-to-s0                                                           128 / 164 / 88 ps
*     load flip-flops on ck4: setup slack 129 / 157 / 100 ps, hold margin 235 / 133 / 300 ps
*     power of the two demux4s                                         0.159 / 0.141 / 0.181 mW
*       (about 0.08 mW each: 0.48 mW for six at tt against the 1.5 mW budget)
*
* Devices: 84 transistors (8 x 9 flip-flop, 2 x 2 polarity inverter, 4 x 2 output inverter).
* Junctions: one finger, ad = as = W x 0.34 um, pd = ps = 2 (W + 0.34 um).
* Wire: 5 fF on each net that runs between flip-flops (s0..s3, i0, i2).
*
.subckt demux4 d clk clk2 clk4 q0 q1 q2 q3 vdd vss
*
* ---- FF0: retiming flip-flop, d -> s0 = NOT d at the clk rising edge ----
* P1/N1 data pair of the p-latch; P2 clocked pull-up in series (on while clk is low)
xp1_0 a0 d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2_0 x0 clk a0 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1_0 x0 d vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* precharge stage: P3 precharges y while clk is low, N2/N3 evaluate when clk is high
xp3_0 y0 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2_0 y0 x0 b0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3_0 b0 clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* n-latch output stage: P4 pulls up when y is low, N4 (clk) N5 (y) pull down
xp4_0 s0 y0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4_0 s0 clk c0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn5_0 c0 y0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
*
* ---- FF1: s0 -> s1 = d one clk period older ----
xp1_1 a1 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2_1 x1 clk a1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1_1 x1 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp3_1 y1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2_1 y1 x1 b1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3_1 b1 clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp4_1 s1 y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4_1 s1 clk c1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn5_1 c1 y1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
*
* ---- FF2: s1 -> s2 = NOT d two periods older ----
xp1_2 a2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2_2 x2 clk a2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1_2 x2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp3_2 y2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2_2 y2 x2 b2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3_2 b2 clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp4_2 s2 y2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4_2 s2 clk c2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn5_2 c2 y2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
*
* ---- FF3: s2 -> s3 = d three periods older ----
xp1_3 a3 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2_3 x3 clk a3 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1_3 x3 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp3_3 y3 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2_3 y3 x3 b3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3_3 b3 clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp4_3 s3 y3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4_3 s3 clk c3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn5_3 c3 y3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
*
* ---- polarity inverters: i0 = NOT s0, i2 = NOT s2 (small: one flip-flop input each) ----
xpi0 i0 s0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xni0 i0 s0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpi2 i2 s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xni2 i2 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
*
* ---- load flip-flops on clk4: Lk = NOT (sample), then q = NOT Lk ----
* LF3: newest sample (i0 = d at the last clk edge) -> l3
xp1_l3 al3 i0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2_l3 xl3 clk4 al3 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1_l3 xl3 i0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp3_l3 yl3 clk4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2_l3 yl3 xl3 bl3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3_l3 bl3 clk4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp4_l3 l3 yl3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4_l3 l3 clk4 cl3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn5_l3 cl3 yl3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* LF2: s1 -> l2
xp1_l2 al2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2_l2 xl2 clk4 al2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1_l2 xl2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp3_l2 yl2 clk4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2_l2 yl2 xl2 bl2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3_l2 bl2 clk4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp4_l2 l2 yl2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4_l2 l2 clk4 cl2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn5_l2 cl2 yl2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* LF1: i2 -> l1
xp1_l1 al1 i2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2_l1 xl1 clk4 al1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1_l1 xl1 i2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp3_l1 yl1 clk4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2_l1 yl1 xl1 bl1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3_l1 bl1 clk4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp4_l1 l1 yl1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4_l1 l1 clk4 cl1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn5_l1 cl1 yl1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* LF0: oldest sample s3 -> l0
xp1_l0 al0 s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2_l0 xl0 clk4 al0 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1_l0 xl0 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp3_l0 yl0 clk4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2_l0 yl0 xl0 bl0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3_l0 bl0 clk4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp4_l0 l0 yl0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4_l0 l0 clk4 cl0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn5_l0 cl0 yl0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
*
* ---- static output inverters: q = NOT l, drive the logic input and 20 fF of route ----
xpq0 q0 l0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnq0 q0 l0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpq1 q1 l1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnq1 q1 l1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpq2 q2 l2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnq2 q2 l2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpq3 q3 l3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnq3 q3 l3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
*
* wire: net s0 between flip-flops
cw_s0 s0 vss 5f
* wire: net s1 between flip-flops
cw_s1 s1 vss 5f
* wire: net s2 between flip-flops
cw_s2 s2 vss 5f
* wire: net s3 between flip-flops
cw_s3 s3 vss 5f
* wire: net i0 between flip-flops
cw_i0 i0 vss 5f
* wire: net i2 between flip-flops
cw_i2 i2 vss 5f
.ends demux4
