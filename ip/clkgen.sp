* clkgen -- bank clocks, divided clocks and the logic clock of the andeye slice
*
* Job: from the delay line's CMOS 1 GHz clock make the two bank clocks (ck_e in phase with in,
* ck_o its complement, crossings matched), the 250 MHz load clock ck4 of the demultiplexers,
* the 250 MHz logic clock ck250, and two 500 MHz clocks ck2_e / ck2_o.
*
* Ports (architecture order): in ck_e ck_o ck2_e ck2_o ck4 ck250 vdd vss
*   in     dline.out, CMOS 1 GHz; one inverter input (pmos 7.5 um, nmos 3 um), about 16 fF.
*   ck_e   in phase with in; its rising edge is bank E's sampling edge. Load: three slicer clock
*          inputs (about 20 fF each), three demux4 clk inputs (about 21 fF each), 20 fF of wire:
*          about 145 fF.
*   ck_o   complement of ck_e; its rising edge is bank O's sampling edge. Same load.
*   ck2_e  500 MHz, toggles one divider clock-to-q after each ck_o rising edge; ck2_o = NOT ck2_e.
*          Not used by demux4 (its clk2 port is unused); 20 fF of wire each.
*   ck4    250 MHz, 50 % duty; rises one divider clock-to-q and three inverters after a ck_o
*          rising edge (about 380 ps at tt), inside the window where both banks' demux4 shift
*          registers are stable; its rising edge loads the demux4 outputs. Load: six demux4
*          clk4 inputs + 20 fF.
*   ck250  250 MHz logic clock = NOT ck4 (one inverter from the divider): rises about 1.85 ns
*          after ck4 rises, so every q_* is stable from more than 1 ns before to more than 1 ns
*          after each ck250 rising edge. Load: the logic's clock input + 20 fF.
*
* Structure:
*   splitter  in -> n0 (inverter); ck_e = n0 -> always-on pass gate -> driver; ck_o = n0 ->
*             inverter -> driver. The pass gate's delay matches the inverter's; two weak
*             cross-coupled inverter pairs (between the driver inputs and between the outputs)
*             pull the crossings together. Sizes trimmed at tt, ss and ff in a scratch deck with
*             lumped gate loads of the bench's size.
*   dividers  two 9-transistor TSPC flip-flops, each inverting with D = own output (toggle):
*             c2 toggles on each rising edge of ckd (n0 buffered, the ck_o phase), c4 on each
*             rising edge of c2b = NOT c2. ck4 = c4 through two inverters, ck250 = NOT c4.
*
* Power-on state: the dividers have no reset. The bench (and the lane) set their state with
*   .ic v(<instance>.c2)=0 v(<instance>.c4)=0
* and the phase of ck4 and ck250 then follows from the first clock edges. Without these lines
* the dividers start in whatever state the operating point gives; the demultiplexers still
* work, but which four samples a ck250 edge carries is not fixed by the deck.
*
* Budget (architecture): 2.5 mW at 1 GHz; skew between ck_e and ck_o crossings <= 5 ps
* (duty and skew together: 5 ps).
*
* Measured (schematic with junction areas, benches/demux.sp, bench loads as above):
*   benches/demux.sp, `signoff sim signoff/andeye.toml demux --corner C` (tt / ss / ff):
*     skew of ck_e against ck_o crossings, worst of 8 cycles, both edges   3.5 / 5.5 / 2.0 ps
*       (ss misses the 5 ps budget by 0.5 ps: see below)
*     ck_e duty error against in                                             1.3 / 3.4 / 1.5 ps
*     insertion delay, in rising -> ck_e rising                             176 / 243 / 131 ps
*     ck250 rising after ck4 rising                                        1843 / 1790 / 1886 ps
*     demux4 load flip-flops: setup slack (bank O) 129 / 157 / 100 ps, hold margin (bank E)
*       235 / 133 / 300 ps, with ck4 as placed here
*     supply power with its bench loads                                   0.88 / 0.76 / 1.01 mW
*   Skew at ss: the splitter was trimmed in a scratch clkgen-only deck with lumped gate loads,
*   where it stayed under 1.5 ps at all corners; on the bench's transistor loads it reads
*   5.5 ps at ss. Retrimming on the bench's loads is open.
*
* Devices: 52 transistors (splitter 18, divider clock buffer 4, dividers 2 x 9 + 2, outputs 10).
* Junctions: one finger ad = as = W x 0.34 um, pd = ps = 2 (W + 0.34 um); ng = 2 per the kit's
* formula (as = W/2 x 0.68 um, ad = W/2 x 0.38 um, ps = 2 W + 1.36 um, pd = W + 0.76 um).
*
.subckt clkgen in ck_e ck_o ck2_e ck2_o ck4 ck250 vdd vss
* ---- complementary splitter ----
* input inverter pmos: drives the splitter (about 25 fF) in about 50 ps; p/n sets the duty
xp0 n0 in vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2 ad=1.425p as=2.55p pd=8.26u ps=16.36u
* input inverter nmos; input load on the delay line about 16 fF
xn0 n0 in vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* E branch: g_e = n0 through the pass gate (non-inverting)
* always-on pass gate, nmos half: its delay matches the O-branch inverter
xtgn g_e vdd n0 vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
* always-on pass gate, pmos half: sized with xtgn for equal rise and fall delay
xtgp g_e vss n0 vdd sg13_lv_pmos w=6.25u l=0.13u ng=2 ad=1.188p as=2.125p pd=7.01u ps=13.86u
* O branch: g_o = NOT n0
* O-branch inverter pmos: same load as the pass gate sees (driver gate)
xp1o g_o n0 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
* O-branch inverter nmos
xn1o g_o n0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* weak cross-coupled pair, g_e -> g_o: pulls the two crossings together
xpxga g_o g_e vdd vdd sg13_lv_pmos w=1.56u l=0.13u ad=0.5304p as=0.5304p pd=3.8u ps=3.8u
* weak pair nmos (sizes trimmed for skew < 3 ps at tt, ss, ff)
xnxga g_o g_e vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* weak cross-coupled pair, g_o -> g_e
xpxgb g_e g_o vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
* weak pair nmos
xnxgb g_e g_o vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
* output drivers: ck_e = NOT g_e = in, ck_o = NOT g_o = NOT in
* ck_e driver pmos: about 145 fF (3 slicers, 3 demux4, 20 fF wire), edges about 75 ps at tt
xp4e ck_e g_e vdd vdd sg13_lv_pmos w=12.5u l=0.13u ng=2 ad=2.375p as=4.25p pd=13.26u ps=26.36u
* ck_e driver nmos: p/n trimmed with the splitter for duty error < 2 ps
xn4e ck_e g_e vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
* ck_o driver pmos, equal to ck_e
xp4o ck_o g_o vdd vdd sg13_lv_pmos w=12.5u l=0.13u ng=2 ad=2.375p as=4.25p pd=13.26u ps=26.36u
* ck_o driver nmos, equal to ck_e
xn4o ck_o g_o vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
* output cross-coupled pair, ck_e -> ck_o: aligns the crossings under load
xpxoa ck_o ck_e vdd vdd sg13_lv_pmos w=0.33u l=0.13u ad=0.1122p as=0.1122p pd=1.34u ps=1.34u
* output pair nmos (trimmed)
xnxoa ck_o ck_e vss vss sg13_lv_nmos w=1.54u l=0.13u ad=0.5236p as=0.5236p pd=3.76u ps=3.76u
* output cross-coupled pair, ck_o -> ck_e
xpxob ck_e ck_o vdd vdd sg13_lv_pmos w=0.41u l=0.13u ad=0.1394p as=0.1394p pd=1.5u ps=1.5u
* output pair nmos (trimmed)
xnxob ck_e ck_o vss vss sg13_lv_nmos w=0.98u l=0.13u ad=0.3332p as=0.3332p pd=2.64u ps=2.64u
*
* ---- divider clock ckd, ck_o phase ----
* divider clock buffer from n0 (ck_o phase): small, adds no skew (n0 is common)
xpd1 e1 n0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* divider clock buffer nmos
xnd1 e1 n0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* second buffer: its delay places ck4 about 380 ps after ck_o rises (tt)
xpd2 ckd e1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* second buffer nmos; drives the TSPC clock inputs (4 um of gate)
xnd2 ckd e1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
*
* ---- divide by 2: 9-transistor TSPC flip-flop, inverting, D = own output: c2 toggles at
*      each ckd rising edge (500 MHz) ----
* p-latch data pmos (D = own output: toggle)
xp1_t1 ta1 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* p-latch clocked pmos, on while the clock is low; minimum-ish 1 um: 1 GHz toggle with margin at ss
xp2_t1 tx1 ckd ta1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* p-latch data nmos
xn1_t1 tx1 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* precharge pmos: y high while the clock is low; minimum-ish 1 um: 1 GHz toggle with margin at ss
xp3_t1 ty1 ckd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* evaluate nmos, gate x
xn2_t1 ty1 tx1 tb1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* evaluate foot, clocked; minimum-ish 1 um: 1 GHz toggle with margin at ss
xn3_t1 tb1 ckd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output pull-up, gate y
xp4_t1 c2 ty1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output n-latch, clocked; minimum-ish 1 um: 1 GHz toggle with margin at ss
xn4_t1 c2 ckd tc1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output pull-down, gate y
xn5_t1 tc1 ty1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* c2b = NOT c2: static copy of the TSPC output, clocks the second divider
xpc2 c2b c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* c2b nmos
xnc2 c2b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
*
* ---- divide by 2 again: the same flip-flop clocked by c2b: c4 toggles at each c2b rising
*      edge (250 MHz) ----
* p-latch data pmos (D = own output: toggle)
xp1_t2 ta2 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* p-latch clocked pmos, on while the clock is low; minimum-ish 1 um: 1 GHz toggle with margin at ss
xp2_t2 tx2 c2b ta2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* p-latch data nmos
xn1_t2 tx2 c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* precharge pmos: y high while the clock is low; minimum-ish 1 um: 1 GHz toggle with margin at ss
xp3_t2 ty2 c2b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* evaluate nmos, gate x
xn2_t2 ty2 tx2 tb2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* evaluate foot, clocked; minimum-ish 1 um: 1 GHz toggle with margin at ss
xn3_t2 tb2 c2b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output pull-up, gate y
xp4_t2 c4 ty2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output n-latch, clocked; minimum-ish 1 um: 1 GHz toggle with margin at ss
xn4_t2 c4 c2b tc2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output pull-down, gate y
xn5_t2 tc2 ty2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
*
* ---- outputs of the dividers ----
* ck4 buffer, first stage
xpk1 c4b c4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ck4 buffer, first stage nmos
xnk1 c4b c4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ck4 driver pmos: six demux4 clk4 inputs (96 um of gate, 150 fF) + 20 fF wire
xpk2 ck4 c4b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* ck4 driver nmos
xnk2 ck4 c4b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* ck250 = NOT c4: the logic clock input and 20 fF of wire
xpl1 ck250 c4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ck250 nmos
xnl1 ck250 c4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ck2_o = NOT c2, 500 MHz, 20 fF of wire
xpe1 ck2_o c2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ck2_o nmos
xne1 ck2_o c2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ck2_e = NOT c2b = c2 phase, 500 MHz, 20 fF of wire
xpe2 ck2_e c2b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ck2_e nmos
xne2 ck2_e c2b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends clkgen
