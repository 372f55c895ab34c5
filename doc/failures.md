# andeye design failures

Each failure met while designing, with its cause and its fix. Figures name the bench and corner
(`signoff sim signoff/andeye.toml BENCH --corner C`, schematic) that showed them.

## Receive pad and CTLE (ip/pad_esd.sp, ip/ctle.sp)

- **CTLE input capacitance 23.4 fF against 20 fF** (ctle, tt), with 20 um input devices. Cause:
  gate and Miller capacitance of the wide pair. Fix: 12 um devices, 16.3 fF.
- **Peaking 2.2 dB at ff, below 2.5 dB** (ctle, ff). Cause: the zero sat on its slope at 1 GHz and
  the fast corner's lower R and C moved it up. Fix: a lower zero (555 ohm with 660 fF, about
  430 MHz) puts 1 GHz on the shelf; 2.9 to 3.3 dB over corners.
- **Output common mode -10 mV off at ff** (ctle, ff). Cause: too little gain in the common-mode
  amplifier (L 0.3 um); its output sat 0.14 V off balance at the extreme corners. Fix: L 1 um;
  -5.5 mV at ff, +7.4 mV at ss.
- **Common-mode loop rang, 22 % undershoot, after that change** (scratch common-mode step deck,
  tt). Cause: the slower amplifier's pole moved towards the loop's crossover. Fix: compensation
  capacitor from 150 fF to 600 fF; no undershoot at tt and ss, 1.3 mV at ff, settled to 1 mV in
  8 to 11 ns.
- **Tail current 0.30 mA instead of the mirror's 0.35 mA** (ctle, tt). Cause: the tails run at a
  lower drain voltage than the diode (channel-length modulation). Kept and stated in the header;
  gain and peaking were set with the real current.
- **At ss the tails sit near triode** (source node 0.20 V at the middle level, lower at L0). It
  is the low eye's 6.1 % compression, inside the 10 % budget; a consequence of the 0.655 V low
  level that design-review R1 sets.
- **Bench mechanics** (ctle). ngspice drops vectors when the next analysis starts, so the bench
  keeps each figure in a `set` variable; `.meas` prints its own `name = value` lines, which the
  sign-off would read as figures, so the delay's crossings are found with vector arithmetic.

## Slicer and threshold DAC (ip/slicer.sp, ip/thdac.sp)

- **The NAND SR latch on the StrongARM outputs gave hysteresis** (scratch timing deck, tt). Cause:
  the latch's gate loads on on/op depend on its state and froze close decisions. Fix: equal
  inverter buffers between the StrongARM and the latch.
- **0.6 um precharge left 15 mV on on/op, a memory of the last decision** (scratch, tt). Fix: 1.2 um
  precharge; the xn/xp precharge stays (without it the latch sources kept the last decision's
  charge, -2.5 to -3.5 mV of memory at ss).
- **R-2R carry error of 0.31 LSB at code 63/64** (DAC alone, DC, tt). Cause: driver on-resistance in
  series with each 2R leg. Fix: wide drivers and legs trimmed; then each 2R leg made of two
  resistors so that legs and series resistors carry the same contacts (their own temperature
  coefficient had made the MSB step 1.4 % short at ss and 1.6 % long at ff), and drivers of
  matched on-resistance (12u/64u, 49 ohm).
- **DAC step 4.26 to 4.32 mV at ss, below the 4.3 mV design step at the MSB carry** (thdac, ss,
  first cut with one-resistor 2R legs and 4u/11.4u drivers; ff up to 4.85 mV). Cause: the
  drivers' on-resistance and the legs' contacts, as above. Fix: the two-resistor legs and the
  12u/64u drivers above; 4.358 to 4.378 mV at ss.
- **Threshold beyond thp - thn by 25 to 35 mV at code 127** (thdac, tt, first cut). Cause: a 500 ohm
  data source against a stiff threshold: the strongly driven gate sees more kickback. Fix: 500 ohm
  output resistors in the DAC; the threshold at the slicer input is then 0.987 of thp - thn at
  every corner, and the DAC's gain was raised 1.3 % to centre the step.
- **thdac bench found no trip point at codes 0, 96 and 127 at ss** (thdac, ss, first bench). Cause:
  about 1.5 mV of slicer memory at ss made the bench's windows alternate, and a failed trip kept
  as 0 corrupted the windows of later codes. Fix: the bench bisects each trip after a forced 0
  and a forced 1 and reports the mean (the difference is the memory), takes its referral slope
  from the largest threshold measured, and stops with exit 1 when a trip is not bracketed; the
  faster output stage below cut the memory to 1.03 mV at ss.
- **Slicer q 485 ps (rising) and 608 ps (falling) after the clock at ss** (slicer, ss, the first cut with a NAND SR latch). Cause: the SR latch needed two
  gate delays in turn. Fix: each output pulled up by one inverter chain and down by the other,
  with a weak keeper: 445 to 463 ps. Still above the 300 ps budget (see the slicer's open items).
- **Slicer clock-to-q 463 ps and resolve 392 ps at ss against 300 and 250 ps** (slicer, ss; open).
  Cause: at 1.14 V and 105 C the latch's metastable point (about 0.55 V) sits at the devices'
  threshold (about 0.5 V); regeneration's time constant is about 55 ps. Fifteen sizing variants
  moved it by 30 ps at most; a first double-tail comparator stalled at mid-rail at ss and was
  dropped. The demux4 retimes on the next bank edge (1 ns), so the lane still works; the budget
  miss stays open.
- **Bench printed measure results as figures** (thdac). Fix: no `.meas` in the bench.
- **Raw offset about 22 mV sigma against the 8 mV budget** (offset, six fixed-seed samples at tt,
  ss and ff; open). Cause: 2u/0.13u input pairs (about 15 mV by Pelgrom for the four input
  devices) and the latch; the DAC's own offset at code 64 is 0.78 mV rms (scratch, 20 seeds).
  The trim absorbs it (threshold error after trim at most 2.41 mV against 12 mV), but the DAC's
  reach margin for trim shrinks: 171 mV of outer threshold + 3 x 22 mV + 10 mV of reference
  error = 247 mV against 275 mV of reach at ss. Larger pairs (about 4u/0.26u) would meet the
  budget at four times the CTLE's load; left open for the next issue on the slicer.
- **Aperture bisection moved the wrong end of its bracket** (slicer bench, first version). Cause:
  a decision with the new value means the step came before the sampling instant. Fix: the
  update swapped.

## Clock generator and demultiplexer (ip/clkgen.sp, ip/demux4.sp)

- **First splitter too slow and unbalanced** (scratch, tt): four stages with a small first stage,
  260 ps and 23 ps of duty error. Fix: three stages sized for equal rise and fall.
- **ck4 too early** (demux, tt): dividers clocked straight from the splitter's first node left
  the load flip-flops 80 ps of setup slack. Fix: two buffer inverters on the dividers' clock;
  129 / 157 / 100 ps at tt / ss / ff.
- **TSPC output at mid-rail when d changes inside the hold window** (demux, ss): a change 36 ps
  after the edge left the dynamic node at 0.54 V for a cycle, and a bench measurement failed on
  it. The slicer's q changes at least 80 ps after the edge, so the lane is clear of it; the
  bench counts only levels below 0.3 vdd or above 0.7 vdd.
- **Bench too slow** (demux): 6.5 minutes for 60 ns with six transistor demux4s. Fix: four
  transistor demux4s and gate loads for the rest, 32 ns; about 45 s a corner.
- **Clock skew 5.5 ps at ss against 5 ps** (demux, ss; open). Cause: the slicer's clock pin is
  about 20 fF, twice the first estimate, and the splitter was trimmed on lumped loads. A 14 um
  pmos on the ck_o driver gave 3.9 / 5.0 / 3.2 ps in a scratch run; not adopted yet.

## Forwarded-clock receiver and delay line (ip/clkrx.sp, ip/dline.sp)

- **Minimum inverters with 8 loads a node took 130 ps a stage at code 0** (scratch, tt). Fix:
  1.2u/2.55u inverters and smaller loads.
- **A node-side NMOS switch with a floating capacitor plate failed the operating point.** Fix:
  the switch on the bottom plate.
- **MOS-gate loads gave 28 ps of rise/fall difference a stage pair** (scratch, ss). Cause: the
  gate capacitance's non-linearity. Fix: cap_cmim loads.
- **With 8 to 16 loaded nodes the clock collapsed at ss with every load on.** Fix: at most four
  loads a node.
- **Inverters with P/N 2.3 or 3.1 gave 25 to 30 ps of duty error at ss, code 63.** Fix: 2.55.
- **A series switch with g5 at the plate jumped 183 ps at code 32 at ss.** Fix: the g5 device at
  vss.
- **The parallel g5 branch jumped 58 ps (ff) and 155 ps (ss) at code 31 to 32** (scratch runs of
  the dline bench). Cause: when g5 rises, the g5 branch of the 31 lower loads, already on through
  S5(k), doubled their switch conductance at once. Fix: each lower load's switch is T(k) =
  S5(k) or (g5 and not S5(k)), a single NMOS on S5(k) beside a series pair (g5, not S5(k)): the
  two branches never conduct together (31 more devices; the decoder stays read-once). The step
  at 31 to 32 is now 17.9 ps tt and 31.5 ps ss.
- **20 nodes with up to four loads gave a 71 ps step and 128 ps of duty error at ss, codes 61 to
  63** (scratch, ss). Fix: 21 nodes with three loads each (an odd count keeps the line
  non-inverting without the old buffer).
- **A per-code bench starting each code from its operating point read 100 ps of duty error at
  tt.** Cause: the off loads' bottom plates settle only after the first cycle. Fix: one
  continuous transient with four lead-in cycles.
- **Duty error of the line 109 ps at ss** (dline bench, ss; open, design-review R9). Cause: above
  code 40 the nodes with three loads are too slow at ss for a 480 ps high time, and the rising
  edge pulls ahead of the falling one (98 ps apart at code 62). Candidate fixes: stronger chain
  inverters or P/N retuned at ss, or more nodes. 8.0 ps tt, 6.6 ps ff against 5 ps.
- **Clock path at code 0 far above R6's 450 ps** (dline bench: pad to ck_e 1273 / 1770 / 962 ps at
  tt / ss / ff; open). Cause: 21 loaded inverter stages of intrinsic delay plus the off loads'
  plates, clkrx (205 to 246 ps) and clkgen (131 to 243 ps). The sampling point is therefore
  the third or fourth centred one (dtau 1.5 ns at tt, 2 ns at ss) instead of the first; the
  correlated jitter then cancels less. That line was rebuilt below; the model says by how much
  (The opening at ss).
- **A single-stage clock receiver changed the duty by -29 / +18 ps at ss / ff.** Fix: two stages;
  still 8.8 / 18.3 ps against 5 ps (open).
- **The delay line simulates at about 6 s per ns** (570 devices, most of them the static
  decoder); a 64-code bench took 35 minutes a corner. Fix in the bench: one transient that
  counts through the codes with 4 ns windows and a 20 ps print step, checking that each code
  change clears the measured edge (9 to 11 minutes a corner); the decoder (310 of 536
  transistors) stays the main cost, of the lane too.
- **Clock receiver delay 205 / 246 / 181 ps and duty change 6.3 / 9.2 / 19.4 ps at tt / ss / ff**
  against 150 ps and 5 ps (dline bench; open).

## The lane (benches/lane.py)

- **Eye height read at the clock's crossing came out negative while every symbol was right**
  (first transistor lane, tt). Cause: the StrongARM samples after its clock crosses vdd/2, and
  the delay code from a first guess put the crossing 150 ps ahead of the eye centre. Fix: the
  slicer bench measures the aperture delay (35.6 / 49.5 / 25.5 ps), the lane reads the eye at
  the crossing plus that delay, and the delay code aims there.
- **dtau read 335 ps when it was 1335 ps** (first transistor lane, tt). Cause: the clock path is
  longer than a clock period and each pad edge was paired with the next ck_e edge. Fix: edges
  paired by their count from the start, and the run fails if the pairing spreads.
- **A transistor lane takes 20 to 40 minutes a corner** against the architecture's 10 minutes.
  Cause: the kit's PSP model costs about 15 us a transistor an iteration here, and about half of
  the slice's 1,300 transistors are static in the lane (the DAC drivers and the delay line's
  decoder) yet evaluated at every step. Open; the bench's `minutes` allows 60.


## The rebuilt delay line (ip/dline.sp, tools/gen_dline.py)

The rebuild aimed at a short path at code 0 (180 ps at tt) with at least 600 ps of range at every
corner and at most 5 ps of duty error. Scratch decks named below ran one block with the kit's
corner models; the benches are `signoff sim signoff/andeye.toml BENCH --corner C`.

- **Fewer, heavier stages: 6 loaded inverters of 2u/4.4u** (scratch chain deck, tt / ss / ff).
  Code 0 came to 285 ps at tt, but the range at ff was 448 ps and at ss the clock stopped above
  code 40. Cause: a loaded node must finish its swing within the 480 ps half period, which holds
  a stage to about 150 to 180 ps at ss, and the range at ss is 2.5 times the range at ff
  (transistor drive and cap_cmim both slow at ss). Not a fix on its own.
- **Stages that drive their loads through rppd (2 kohm after a 3u/6.6u inverter)** (scratch, tt
  and ff). Code 0 rose to 550 ps (the resistor times the next driver's gate) and the duty error
  reached 83 ps at tt, code 63: an RC node settles on an exponential tail, so an edge after the
  480 ps half period starts farther from the rail than one after the 520 ps half period.
  Dropped.
- **rppd in the inverters' sources** (scratch, six-stage chain). The spread ss / ff fell from 2.5
  to 1.9, but the delay a stage at code 0 doubled (62 against 31 ps at tt). Dropped.
- **MOS-gate loads in place of cap_cmim** (scratch, tt / ss / ff). Spread 1.7, but an off load
  still costs 2 ps at code 0 (its depletion capacitance), four times a cap_cmim's. No gain.
- **A plain chain sized for 600 ps at ff** (scratch, ideal load gates). 15 loaded nodes: 567 ps at
  code 0 (tt), 541 ps of range at ff, 17 ps of duty error at ss, code 63; 19 nodes: 710 ps, 610 ps
  and 13 ps. Cause: the clock's shorter half shrinks at every stage whose node has not settled
  (with a 50/50 clock the 15-node figure is 7.5 ps); meeting 5 ps at ss needs about 25 nodes,
  longer than the old line. Fix: the two-rail line below.
- **Two rails at half rate.** A toggle sends the rising edges down rail a and the falling edges
  down rail b, each a 500 MHz square wave, so every rail node has a whole nanosecond to settle and
  sees the same waveform whatever the clock's duty; an xnor of the rails rebuilds the clock. Six
  loaded nodes a rail carry the range. First cut: 400 to 520 ps at code 0 (tt), with the delay of
  one cycle differing from the next by up to 44 ps. Cause: the rising and falling paths through
  the latches, the first node, the back split (an always-on pass gate against an inverter) and
  the output stage are not alike.
- **Output stage from two tristate inverters, data at the rail** (scratch, tt). 21 ps from cycle
  to cycle. Cause: the firing device sat away from the output and first charged the stack node.
  Fix: the data PMOS and the enable NMOS next to the output.
- **A complementary xor and an inverter in place of the tristates** (scratch). 150 against 110 ps
  and 14 to 17 ps from cycle to cycle. The tristates were kept.
- **Rail P/N 2.0** (scratch rail deck). The rail's own cycle-to-cycle difference grew with the
  code: -39 ps at ss, code 63, and -103 ps at P/N 1.7. Fix: P/N 2.3 (3.95/1.7); within +-5 ps
  at every corner and code. Each split (front and back) was then sized on its own deck at the
  three corners.
- **The first rising edge lost at power-up** (scratch, tt, every code). With the clock low the
  slave latch's node floats, and the latches' leakage closes an inverting loop whose operating
  point is mid-rail; the output started high and missed its first rising edge, which would
  mispair the lane's clock edges (it pairs them by count). A weak pull-down gated by vdd (L 8u)
  loaded and drooped the node (11 to 17 ps from cycle to cycle); one gated by b0 fought the latch
  (52 ps at ss). Fix: a half keeper, an NMOS of 0.15u/2u gated by the node's complement, and the
  slave's driver widened (P 3.9u) to even the edges it slows.
- **A failed meas prints as a figure.** The bench finds its crossings with vector windows instead
  of `.meas`, whose results print as `name = value`. In `let`, `>` redirects to a file (`gt`
  compares), and `vector(n)` counts 0 to n-1.
- **The supply runs failed their operating point at vdd + 30 mV** (dline, tt; alterparam and
  reset). The CTLE's rppd nodes went singular. Fix: after the code sweep, `alter` the supply,
  clock and code sources and start each short run from the last solution.
- **The CTLE's delay was not found at tt and ff** (dline). The peaking CTLE crosses zero 2 ps
  before its pad core crosses 0.75 vdd. Fix: the nearest crossing on either side.
- **Code 63 had no ck_e edge at ss** (dline, ss). The last window ended before the falling edge
  left clkgen. Fix: 1.2 ns more of transient.
- **A 3 ns window per code measured alternate cycles** (dline, tt). Consecutive codes fell on
  different phases of the toggle and of clkgen's dividers, and the steps to ck_e alternated
  between about 9 and 18 ps (step_ps 25.1 at tt). Fix: 4 ns windows, an even count of cycles;
  16.6 ps at tt.
- **Loads on the first node came in late at ss** (dline, ss). At codes 1, 7, 13 and every sixth
  after, where the new load sits on node 1 and c0 changes, the rising delay barely moved and the
  next step was up to 46 ps, with 20 ps of duty error. Cause: the decoder's path from c0 had not
  settled when the rising edge reached node 1, 660 ps after the change (its last gate crosses
  vdd/2 500 ps after c0 at ss). Fix: the code changes
  500 ps earlier in its window, and the bench requires 800 ps.
- **Duty error 7.0 ps at ss** (dline, ss; open against 5 ps, design-review R9). The line's edges
  differ by 3 to 7 ps at ss, about 5 ps at every code, against 3.7 ps at tt and 2.9 ps at ff.
  Cause: the output stage's rise against fall and the two splits drift apart at ss; trimming
  them for ss moves tt and ff the other way.
- **From one cycle to the next the line's delay differs by up to 5 ps** (scratch, ss, code 63;
  up to 4 ps at tt and ff). The two rails toggle, so a rail's rising and falling paths take
  turns at each output edge. Not a figure of the bench; open.
- **Code 0 at 501 ps at tt against the 180 ps aimed at** (dline; 705 ps at ss, 365 ps at ff;
  open). A stage at code 0 costs 30 to 45 ps here (an inverter into the next one already takes
  26 ps at tt), and the line needs six loaded stages a rail, the toggle and the recombiner.
  The old line took 889 ps.
- **The dline bench takes 11 minutes a corner against about 3** (dline, three corners side by
  side; open). Each code needs a clean rising and falling edge through the whole line, 4 ns with
  its settling, and the transient runs at about 2.5 s a nanosecond, most of it the 540 static
  transistors of the decoder and the code buffers.

## Clock receiver and clock generator, second pass (ip/clkrx.sp, ip/clkgen.sp)

Scratch runs below used copies of the clkrx bench (the delay line's input inverter and 10 fF in
place of the line, for speed) and a clkgen deck with the demux bench's clock loads; each kept
design was then run on its own bench.

- **A comparator on the pad signal alone was slow on one edge** (scratch, tt): rising 80 ps,
  falling 190 ps. Cause: with the pad at 0.75 vdd the pair's tail sat at 0.2 V, so the pair never
  steered the whole current and the mirror's pull-up lagged. Fix: a preamplifier ahead of it.
- **A resistive preamplifier cost 55 ps** (scratch, tt, pad crossing to its outputs' crossing).
  Cause: the pad edge is slow (about 1.3 mV/ps at the crossing) and each gain stage adds its RC.
  Fix: source degeneration with 14 kohm of rppd bypassed by 90 fF of cap_cmim; its phase lead at
  1 GHz puts the preamplifier's crossing about 60 ps ahead of the pad's.
- **A resistive-feedback inverter as the converter was too weak** (scratch, tt). Cause: an
  inverter biased at its trip point has about 0.1 V of overdrive in this kit, so it could not sink
  the pair's current. Dropped.
- **The comparator driving the line directly gave 20 ps of duty change at ss and 1 ps at ff**
  (scratch). Cause: nothing followed the mirror's drift over corners. Fix: an output inverter
  whose P/N drifts the other way, trimmed with the mirror's sizes.
- **Two complementary comparators with a latch** (scratch): 40 to 50 ps slower and no better at ss.
  Dropped.
- **At ss the tails fell into triode and the duty change grew** (scratch, ss). Cause: the first
  loads dropped too much, leaving the comparator's pair too little headroom. Fix: 1.35 kohm loads.
- **Peaking makes the duty change depend on the input's duty** (clkrx bench copies at 48/52, 50/50
  and 52/48). Cause: the preamplifier passes the 1 GHz fundamental 2.4 times more than DC, so
  part of the input's duty offset is removed. Fix: trimmed for both 48/52 and 50/50; a 52/48 input
  reaches 5.2 ps at ff.
- **Two-finger tails changed the current** (scratch, tt): the same total width with ng=2 carried
  about 70 uA less in the kit's model. Fix: single fingers as sized.
- **Mismatch: duty change up to 23 ps in eight fixed-seed samples** (clkrx bench, tt, sigma
  6.6 ps; the first receiver gives sigma 7.5 ps on the same bench). Cause: offsets of the
  comparator pair and mirror, against a preamplifier output slope of about 3.5 mV/ps. Open.
- **The demux bench's 50 ps time step read skew 2 ps high** (demux, ss): 5.3 ps at a 50 ps step,
  3.5 ps at 20 ps for the same clkgen. Fix: the bench steps at 20 ps; its run time did not grow.
- **Splitter without cross-coupled pairs**: 15 ps faster, and its skew depends steeply on the pass
  gate (about 40 ps per um of its nmos) (scratch with transistor demux4 loads). Fix: pass gate and
  O inverter sized together at tt, ss and ff on transistor loads.
- **clkgen insertion delay 161 ps at tt against 100 ps** (demux, tt; open). Cause: with about
  16 fF of input on the delay line's 1u/2.2u output stage and 145 fF on each bank clock, the path
  needs about three inverter stages, and an inverter costs about 25 ps plus 10 ps per unit of
  fanout here (fanout-of-4 chain: 65 ps at tt). Two stages would need about 40 fF of input.
- **Load flip-flops' setup slack 98 ps at ff** after the splitter became faster (demux, ff).
  Fix: a larger divider clock buffer (3.5u/1.75u) moves ck4 later; 109 ps at ff, hold 109 ps at ss.
- **The dline bench withheld its figures at tt with the faster receiver** (dline, tt): the measured
  rising edge reached n1 371 ps after a code change, against the bench's 400 ps check. In scratch
  copies of that bench with the code changes moved earlier, 100 ps earlier read a step of 42.2 ps
  at ss and 250 ps earlier read 33.1 ps (the first receiver: 36.4 ps on the same copy), so the
  line's decoder needs more than about 540 ps at ss to settle after a change. The receiver's
  softer edge (61 ps 20 to 80 % at ss, against about 36 ps before) did not cause it. Open in the
  dline bench.

## The clock path in the model's block runs (benches/blocks/, model/blocks.py)

- **No operating point for pad, clkrx, dline and clkgen together** (model and lane, tt and ss;
  CI): "timestep too small", blamed on the pad's ESD diode, at 1.20 and 1.23 V but not at 1.14
  or 1.26 V. Cause: the toggle's node b0 floats while its latch is shut, as a0 did before Lk,
  and the operating point sits on a loop of gain through the shut latches' leakage. Options
  alone (gmin and source stepping, no KLU, a nodeset of a0 and b0) did not converge, and 1 Tohm
  from every node to ground (rshunt) did only at some codes. Fix: a half keeper Lkb on b0, the
  same as Lk on a0; the clock path's decks keep rshunt for the switched-off load plates, which
  float at DC.
- **The clock-path table lost a pair by 5 ps** (model, tt): a falling edge entered the line
  395 ps after its code moved, against the 400 ps that the table requires, in a window sized
  from a run where it entered later. Fix: the deck sizes its window with 25 ps to spare.
- **The ss table read steps of up to 46 ps and a 17.4 ps duty error** (model, ss): with 400 ps
  between a code change and the measured edge, the decoder's slowest path (from c0, about
  500 ps at ss) had not switched the new load at some codes, and in the windows with two pairs
  the first differed from the last by up to 21 ps. Fix: 650 ps (windows of 4 ns at ss, 2.5 to
  3 ns at tt and ff); the table is smooth, the two pairs agree within 8 ps, and the duty error
  reads 9.1 ps.
- **CI takes 46 minutes against about 30** (`.ci/run` on a clean clone with an empty HOME, 2774
  s; open). The spec check took 2225 s: each corner's lane makes its own block runs (12 to 15
  minutes beside every other bench) before its 22-minute transistor lane.
- **The block runs take 6 to 9 minutes a corner against the 5 minutes aimed at** (model, 357 /
  533 / 337 s at tt / ss / ff with two or three corners side by side on eight cores; open). The
  clock path's three stepping runs take most of it, the ss one longest with its 4 ns windows.
- **CI grew to 73 minutes and 271 CPU minutes** (`.ci/run` on a clean clone of 0ce0224 with an
  empty HOME, eight cores, beside a release check and `make lane`), from 185 CPU minutes: the
  CTLE fault, now judged, made the model's block runs three more times in its patched copy, and
  the lane and the model bench of each corner made the same block runs twice. Fix: a store of
  finished block runs (`model/blocks.py`), keyed by the deck, the project files it includes, the
  corner's header, the kit and simulator files and the subcircuits the deck reaches in the
  netlist; the model and lane benches of a corner and the fault's copy take what is stored and
  wait for what another bench is running. `make test` empties it first. The CI run of e79b3ac
  (clean clone, empty HOME, eight cores, three helpers working beside it) then took 33 minutes
  29 s and 182 CPU minutes (user 10,790 s, system 147 s): faults 239 s, of which the CTLE fault
  86 s with 14 of its 16 decks a corner from the store; the spec check 1634 s. The block runs of
  one corner take 3.0 minutes alone on an idle machine (model, tt). Still over the architecture's
  30 minutes on eight cores: the transistor lanes (1061 to 1073 s a corner in that run) set the
  critical path after the block runs (522 to 535 s with the three corners side by side).

## The opening at ss (row opening, model bench)

The row asks 0.2 UI at every corner. Each attempt below names its run; the model figures are
estimates at 1e-12 with the specification's jitter (5 ps rms on data and clock, 10 ps rms common
with a 100 MHz first-order spectrum, 2 % duty) and the noise the model prints.

- **Attempt 1: the rebuilt two-rail line with the faster clkrx and clkgen** (model, tt / ss /
  ff): 0.240 / 0.167 / 0.275 UI, dtau 976 / 1482 / 991 ps (2 / 3 / 2 UI). The worst slicer is d1
  e0 at every corner. At ss its time in one UI goes to ISI and crosstalk 223 ps, random jitter
  139 ps, the banks' duty shift 14.6 ps a side and a 25.5 ps delay step; at dtau = 1 UI the same
  eye would open 0.227 UI. Cause: the clock path at code 0 is 1099 ps at ss (767 tt, 557 ff),
  so the centred point is the third; the path's duty error over codes is 9.1 ps at ss; the
  line's step at ss is 2.5 times its step at ff, which the row on range at ff sets. (With the
  block runs' first 400 ps settling time, the ss table read a 17.4 ps duty error and 0.143 UI.)
- **Attempt 2: fewer loaded stages a rail** (scratch decks of pad, clkrx, the generated line
  and clkgen at code 0 and 63, tt / ss / ff). Five stages saved 40 / 57 / 27 ps at code 0, but
  with an odd count of inversions a rail's rising and falling edges came out 13 to 36 ps apart.
  Four stages saved 72 / 101 / 52 ps and kept 605 ps of range at ff, but at code 63 no edge
  passed the line at ss (16 loads on a node). A path 100 ps shorter at ss leaves the centred
  point at 3 UI: the model on the ss block runs with the clock table moved 100 ps still gives
  0.167 UI. Not kept.
- **Attempt 3: what the row needs at ss, from the model** (the ss block runs, with the clock
  table changed in the model only, worst wire d1). The path 250 ps shorter (2 UI): 0.195 UI.
  Duty error 5 ps: 0.175 UI. A step 0.6 times as large: 0.187 UI. The path 250 ps shorter with
  5 ps of duty error: 0.203 UI; with the smaller step as well: 0.224 UI. So the row at ss needs
  the architecture's budgets met together: R6 (the path's excess) and R9 (5 ps of duty error at
  every code), best with a line whose step spreads less than 2.5 times from ff to ss. The
  earlier rppd-load and MOS-gate-load trials (The rebuilt delay line, above) are the attempts
  at that spread. Open: the row stands in signoff/pending with 0.167 UI at ss.
- **Attempt 4: a study of the line's code-0 delay** (scratch copies of the generator, decks of
  pad, clkrx, line and clkgen at code 0 and 63, and the dline bench on copies; 42 runs). At ss
  the line's 710 ps at code 0 is about 11 gate delays: split 30 to 40 ps, toggle latch 63 to
  85, six loaded stages 404 to 425, sharpener 59 to 70, back split and recombiner 133 to 147;
  about 42 of a loaded stage's 62 ps is the inverter's own load. Six loaded stages are the
  fewest that switch within a rail's 1 ns level at code 63 at ss (four: node b4 swung only to
  0.78 V). Doubling the rail's drivers, caps and switches saved 37 ps at ss and 18 ps at ff on
  the dline bench (step 28.9 ps, range 1515 ps, line duty 9.2 ps at ss) for about twice the
  line's power, and the path's duty error at ss grew to 21.5 ps. Feeding the rails from the
  toggle's inverted nodes without the sharpener saved 75 ps at ss but left a 22.4 ps duty error.
  Not kept. So the line alone cannot give the 250 ps: the rest must come from clkgen, clkrx or a
  line of another kind (four phases at quarter rate give each node 2 ns and need about three
  loaded stages; not tried).
- **Attempt 4, clkgen's part** (scratch copies of clkgen on the demux bench and a scratch path
  deck; 39 runs). A stronger line output stage made the line slower by as much as clkgen got
  faster. Two stages to each bank clock (ck_e two inverters from in, ck_o one) took clkgen to
  122 / 167 / 90 ps (from 161 / 222 / 121) with 0 demux errors and skew 2.5 / 1.9 / 2.0 ps, but
  the line under its larger input got 14 / 20 / 10 ps slower, so the path shrank only 31 / 44 /
  23 ps (dline bench on the copy: 743 / 1057 ps at tt / ss). clkgen's duty error grew to 5.3 /
  9.9 / 5.5 ps and ck_o's edges are about twice as slow as ck_e's, which moves bank O's
  sampling instant (not measured). Not kept. With the line's best, the path gets about 80 to
  110 ps shorter at ss, short of the 250 ps: the row at ss needs a clock path of another kind.

## The long delay line leaves the product (ip/dline.sp, tools/gen_dline.py)

The two-rail switched-load line of 63 loads, its 6-bit Gray decoder (540 transistors), and the
benches that stepped it were taken out when the clock path moved to a phase rotator. The four
attempts of The opening at ss above showed why. A delay line sets the sampling phase by true
delay, so the common jitter reaches the slicer after the whole line: 1.1 ns of path at ss at
code 0 put the centred point at dtau = 3 UI, and the opening there stayed at 0.163 UI. The line's
step also spread 2.5 times from ff to ss, because its range had to reach 1 UI at ff. A rotator
interpolates quadrature phases of the 1 GHz forwarded clock, so the code moves the phase while
the common jitter arrives after the path's group delay alone, and its 64 codes cover one period
at every corner. The switched-load line stays as an 8-code vernier behind the rotator
(`tools/gen_dline.py` generates it), and the decoder and bench ideas carry over: the
switch-level decoder check, one transient that steps the code while the clock runs, and the
up-and-down step bench that counts the divided clock's edges.

## The rotator clock path (ip/clkrx.sp, ip/rotator.sp, ip/limiter.sp, ip/dline.sp)

Quadrature receiver (clkrx bench, tt, ss, ff and the crossed corners):

- **A -49 mV offset at I and Q**: the 48/52 clock gives the input stage a DC offset, which the
  direct-coupled stages behind it amplified. Fix: the drivers are coupled through 250 fF into
  10 kohm to ref.
- **Start-up, polyphase loading, mirror copies**: the path did not start cleanly from the
  operating point, the polyphase's second section loaded its first and unbalanced I and Q, and
  tails drawn as wider devices did not copy the diode. Fixes: one bias diode with a filter for
  every tail, the first section's time constant above the second's with its inputs tied in
  pairs, and every tail a whole number of copies of the diode.
- **.ac understated the group delay, and a Fourier window gave a false third harmonic**: the
  input pair switches nearly fully, and the window was not whole periods. Fix: the bench times
  edges in the transient and takes whole periods after the start.
- **Group delay 276 ps at tt against the 150 ps aimed at** (open, clkrx bench): the shaping
  pole and the two polyphase sections take most of it; the attempts at a higher pole let the
  third harmonic past 3 %.

Rotator (rotator bench and tools/check_rotator_decoder.py, every corner):

- **The idle tail floated**: fix: a bleed keeps it at its bias.
- **A glitch on c3's steering, and cell 8 losing its path at a c3 step**: fix: g3 and gb3 from
  cross-coupled NANDs, with half-width parallel c3 switches.
- **A kick when a pair changes sign**: fix: dummies, and the sign moves only where the pair
  carries no current.
- **A shared c3 node, a slow latch edge, a net-name clash and a bench that printed no error**:
  fixed in the generator and the bench; dummies on si and sq did not help and were taken out.
- **The first crossing after a c3 step overshoots by 8.6 to 14.8 ps** (open, rotator bench): it
  is gone by the second crossing, so the lane, which holds its code, never sees it.

Limiter (limiter and dline benches, three rounds):

- **Hysteresis from cross-coupling and slow slicing in the inverters**: the duty followed the
  input. Fix: a linear input pair, AC-coupled into a replica-biased inverter.
- **A proportional trim rang**: fix: an integrating trim with its zero on the sense filter's
  pole.
- **The error pair in triode at vdd/2**: fix: the sensed level is (2 sense + vdd)/3 against
  2/3 vdd.
- **A trim ahead of the CML stage never closed, and the replica oscillated**: fix: the trim
  steers current at the AC-coupled node before the first inverter, and a 20 kohm load ties the
  first inverter to the replica's trip point.
- **The path amplified the pad's edge jitter eightfold at ss** (lane, ss, on c3352de; then a
  deck of the clock path alone with the lane's pad clock): the lane made 4 symbol errors at ss
  with an eye 0.252 UI wide, and its check of the clock path's delay stopped it, the delay
  spreading over 214 ps. The pad clock's 5 ps of independent jitter an edge (its high time
  9.3 ps rms) came out of ck_e with a high time of 82 ps rms and a pad-to-ck_e delay of 44 ps
  rms; with the block runs' smooth clock the same path held 4 ps. Every band-limited stage near
  1 GHz made an edge's timing depend on the cycles before it: the period's spread grew from 12 ps
  at the pad to 19 ps at I (clkrx's shaping pole near 0.3 GHz), 26 ps after the rotator, 35 ps at
  the limiter's first inverter and 52 ps at ck_e, where the limiter's output, short of full
  swing at ss, moved the vernier's first stage. Fix, from nine trials on that deck: clkrx's
  shaping capacitor halved and its driver coupling at 250 MHz in place of 60 MHz, and the
  limiter's input pair's zero moved to 0.75 GHz. The pad-to-ck_e delay then varies 19.0 ps rms
  at ss (the pad's own common and independent jitter give about 11 ps). Doubling the limiter's
  first inverter and its replica gained 1.7 ps more, and two more inverters to full swing
  0.5 ps, but each left the lane's or a block run's operating point unsolved at some corner
  (the chain from the limiter to ck_e sits at its trip points at DC), so neither was kept. A
  trial with the coupling at 500 MHz took I's amplitude down by a quarter for no gain; a trial
  with half the first inverter's load resistor was not finished. The lane at ss then made no
  error in 128 symbols, with an eye 0.538 UI wide against the replay's 0.600 (lane, ss, on
  99c4909): the rest of the path's own jitter is what the model does not hold.
- **Start-up takes 25 to 30 ns** (open; dline bench and clock_jitter block runs, ss): the clock
  receiver's I and Q carry +126 mV and then -40 mV of differential offset in the first 4 ns
  after the clock starts, decaying over about 20 ns; ck_e stays low for 2 ns, the trim winds
  up, and the high time overshoots to 608 ps at 11 ns before it settles by 25 ns. Fix in the
  benches: the lane counts from 28 ns, the block runs' and dline bench's lead-in is 30 ns, and
  the model's pulse check starts at 10 ns, after the path's start-up pulse.
- **The ss block runs stopped on a phase step of -0.4 ps** (model and lane, ss, on 0a1b99a):
  the stepping run's bank E phase fell from code 7 to 8, where the limiter's trim was still
  moving after the code write. The check of even steps now applies to the settled table that
  the model uses, which rises 7.5 to 23.1 ps a code there.
- **The firmware bench's drift case lost its stimulus** (firmware, on the block runs of
  0a1b99a): a -70 mV supply step moved the long line's path 157 ps, past the half-eye, but the
  rotator path only about 60 ps (0.86 ps/mV), so the case's own precondition, an instant moved
  more than 0.1 UI, failed at 0.069 UI. Fix: the case steps the supply by what moves the path
  157 ps at the corner's sensitivity.
- **The dline_step bench failed at every corner on its own count** (dline_step, tt / ss / ff):
  the transient runs 4 ns past the triangle's end, where the Gray pins count up again, so the
  pins read 129 codes in place of 0 to 63 to 0. Fix: the count is read up to the middle of the
  last step; the edges are still checked to the end. All three corners then pass: no extra,
  missing or runt edge of ck_e or ck250.
- **The duty moves by up to 20 ps while the code steps every 2 ns** (dline bench, ss): the
  untrimmed duty changes with the code and the trim settles over tens of ns. Fix in
  the model: the duty comes from the block runs that hold their code, and each bank's phase is
  moved by half the difference, since the trim moves both edges alike.
- **The stepped phase fell 0.4 ps from code 7 to 8 at ss** (dline bench, ss, 0a1b99a; the
  bench fails its own even-step check there): each code step turns the rotator's output by a
  step within one cycle, and the limiter's coupling to its first inverter (1.2 ns) reads the
  part-cycle as an offset, so the next two ck_e edges sat up to 12 ps off their settled phase
  (a run at ss holding each code 5 ns: 2nd edge -12.7 to +3.5 ps, 4th within 1.5 ps). The
  bench read each code 0.8 to 2 ns after its write. Fix: the code steps every 4 ns and each
  bank's phase is read from an edge 2.6 to 4 ns after the write (the logic waits 80 ns). At ss
  the smallest step is then 11.2 ps, the largest 24.2 ps, the integral error 10.6 ps (the same
  deck run outside signoff on 0ce0224's cells); the bench costs about 50 % more time a corner.

### The jitter-transfer delay (project rows jitter_delay_tt and jitter_delay_ss)

The architecture budgets the common jitter's delay through the clock path, less the CTLE's, at
500 ps at tt and 700 ps at ss. The model bench (signoff sim on c3352de) measures 903 / 1155 /
796 ps at tt / ss / ff at the worst of codes 0 to 28; the rows stay unmet. The opening they
serve is met at every corner with these delays: 0.319 / 0.260 / 0.322 UI, and 0.300 UI at ss if
dtau were 1 UI. The delay is the sum of the blocks' group delays: clkrx about 276 ps at tt
(clkrx bench), clkgen 161 ps (demux bench), the vernier (112 ps at code 0 at ss, vernier
bench), and the rest in the pad, the rotator's output pole and the limiter. Reaching 500 ps at tt needs about 400 ps
out, about half the path.

- **Attempt 1: a higher shaping pole in clkrx** (the receiver's design, clkrx bench): the pole
  that sets the third harmonic also sets most of the receiver's delay, and raising it let the
  third harmonic past the 3 % that R24 allows. Not kept.
- **Attempt 2: a limiter that leads the fundamental** (third round, ip/limiter.sp): a
  degenerated input pair peaking near 1.4 GHz ahead of the inverters. The model's jitter delay
  at tt went from 848 ps (second round, the lane's block runs) to 880 ps: the AC coupling and
  the replica-biased inverter took back what the pair gained. Kept for its duty trim and edges.
- **Attempt 3: clkgen in two stages to each bank clock** (The opening at ss, attempt 4,
  clkgen's part): 161 to 122 ps at tt, but ck_o's edges came out twice as slow as ck_e's and
  clkgen's duty error grew to 5.3 ps. Not kept; with the vernier in place of the long line it
  has not been tried again.

## Crossed corners (benches/crossed.toml, `make crossed`)

- **No DAC figures at ss_cold** (thdac, ss_cold). The search found no trip at code 64 in
  four brackets with the StrongARM slicer, which resolved 5 mV in 454 ps there against a 450 ps
  evaluation phase; with the two-stage slicer the bank bench's operating point failed instead.
  Driven through pad_esd and the CTLE, the bench solves there and meets the rows: step 4.311 mV,
  reach 268.6 / 273.5 mV (361c55b); the reach up is 1.4 mV short of the project's 270 mV goal.
- **clkrx duty change 28.7 ps at ss_cold and 28.5 ps at ss_fast_rc** (clkrx; 3.2 ps at ss).
  This was the receiver before the rotator; the quadrature receiver keeps its tails at 185 mV
  or more and its balance within 0.23 % at every crossed corner (clkrx bench on 5b14ead).
- **Line duty error 17 ps at ss_fast_rc and fs_hot_low** (dline). This was the long delay
  line, which has left the product.

### The rotator clock path at the crossed corners (`make crossed` on 5b14ead and dbfffcf)

- **The limiter bench's operating point failed at ss_cold** (limiter, ss_cold). Cause: the
  bench's two `op` runs ignore `.ic`, so clkgen's dividers had no start state; with the clock
  stopped their internal nodes float, and at -20 C leakage is too small to tie them (scratch:
  the deck without clkgen solves, vernier and clkgen alone fails). Fix: each reach operating
  point is the first point of a 1 ps transient, which holds the dividers at the deck's `.ic`;
  the 18 figures at tt are unchanged and the bench costs no more.
- **The limiter settles 32.7 ns after the clock starts at ss_cold and overshoots 22.7 %** (limiter,
  ss_cold; open). The bench then withholds its figures on its own 31 ns window; a copy of the
  deck that runs on reads ck_e / ck_o duty 3.2 / 7.5 ps, code-step settling 30.7 ns and least
  tail 174 mV. The trim loop has less phase margin at slow and cold (2.5 to 7 % overshoot at
  the other corners).
- **ck_o's duty 15.6 / 18.1 ps and clkgen's skew 9.1 / 6.4 ps at sf_hot_low / fs_hot_low**
  (limiter and demux; open; 5.5 ps at ss_fast_rc and 7.5 ps at ss_cold). Cause, from edge
  probes in copies of the demux deck: the trim holds ck_e at 50 %, so ck_o takes the imbalance
  that clkgen's splitter and bank drivers leave, 0 to 2.5 ps at the other corners but +12.2 ps
  at sf and -10.5 ps at fs; the pass gate does not follow an NMOS/PMOS skew and the O inverter
  cancels about half of the drivers' skew. Attempt 1 (scratch): drivers 1.5 times wider, O
  inverter NMOS 2.24u, pass gate retuned: ck_o 8.3 / 7.7 ps, but skew stayed 7.95 ps at sf (or
  reached 7.85 ps at ss_cold with the other pass gate) and insertion grew 3 to 10 ps; dropped.
- **The limiter's trim leaves ck_e 5.03 / 5.06 ps off at sf_hot_low / fs_hot_low** (limiter;
  open). The residual follows the second harmonic's phase, so the trim integrator's finite
  gain shows.
- **The path's largest phase step is 26.4 / 26.2 ps at ss_cold / ss_fast_rc** (dline; 25 ps
  budget, row delay_step met), at code 0 to 1 right after the lead-in (24.4 and 25.4 ps
  without it); bank O less E, read 2.6 to 4 ns after each write, is 6.6 / 7.7 / 8.8 / 8.3 ps
  at ss_cold / ss_fast_rc / sf_hot_low / fs_hot_low against 5 ps, before the trim settles.
- **CTLE peaking 3.55 / 2.46 / 3.95 dB at ss_cold / ss_fast_rc / ff_slow_rc** (ctle; open;
  the earlier table printed 3.55 dB at ss_cold without marking it). Estimated cause: peaking
  is about 1 + gm Rs / 2 with gm from a fixed bias current and Rs from the rppd resistor's
  corner; the crossed corners push them to opposite ends, a 1.49 dB span against the 1 dB
  window, so no re-centring meets all six.

## The training logic (logic/, benches/logic.py)

- **A lucky clean count at an eye's edge ended a threshold search** (logic bench, cases
  offset_e2_-66mv and offset_e2_-66mv_gain_1.2, an early build). One count of 64 symbols with
  no error just outside the lower edge made the next code up read as the upper edge: e2 trained
  to 97 against the model's 109, and at gain 1.2 it ended unlocked with no clipped bit. Fix: an
  opening narrower than 6 codes is taken as noise at an edge and the search goes on outside it;
  both cases now train within 1 code.
- **Mission mode left the delay 51 ps off after a 60 mV supply step** (logic bench, case
  tt_supply_-60mv, build of 14:48). The delay probes stood at the six-slicer half-opening less
  the 3-code margin, but counted on the middle slicers, whose eye is wider: neither probe saw an
  error until the drift passed about 3 steps, a dead zone of 45 ps at tt and 72 ps at ss. Fix:
  the delay's half-opening comes from the middle-slicer scan, and the probes stand one step
  inside it; the case now ends 10 ps from the model's centre, and the -30 mV and drift cases
  within 17 ps.
- **A functional reset jumped the delay from step 34 to 0 in one cycle** (logic bench, case
  reset_mid_training). ck250 rides the line, so a jump of several steps can put a runt on it
  (design-review R10). The delay could not simply skip its reset, because every output must be
  known after reset (row logic_reset). Fix: a power-on reset por_n forces the step, and the
  functional reset rst_n walks it home one step a cycle.
- **Payload errors of a flagged slicer retrained the slice on every service call** (firmware
  bench, case beyond_reach_tt, while the firmware was written). A slicer left at its end code
  keeps corrupting its bank's payload, about 2,000 errors in a 1,024-cycle window. Fix: the
  firmware compares each window with the one taken right after training, not with zero.

## The slicer's layout (layout/slicer.py, signoff/slicer.toml)

- **Six wrong decisions at ss on the first drawn slicer** (slicer, ss, extracted; 0 at tt and
  ff). The PMOS and NMOS rows stood far apart, so on and op each ran a Metal4 trunk of about
  14 um through three channels and carried 8.3 fF against the 2 fF that the schematic had
  estimated: a 2.5 mV input no longer resolved within the 450 ps high phase, and the latch kept
  the last decision. A study on the schematic at ss with lumped loads showed the failure sets in
  between 6 and 8 fF on on and op (568 ps at 6 fF, 801 ps at 8 fF). Fix: two tiers, the
  StrongARM's rows turned so that each drain strip faces the next row's source and the latch
  and reset PMOS stand right above the cross-coupled NMOS; buffers, output stage and keepers in
  a second tier. on/op 2.98 fF, xn/xp 1.37 fF, each pair matched; 0 wrong at every corner,
  slowest settling 488 ps at ss. Area 504 to 202 um^2.
- **A Metal2 jog in the on/op crossover coupled 0.06 to 0.13 fF more of clk into on than into
  op** (first pass), and at tt a +2.5 mV input was decided 0. Fix: both nets jog in Metal4 at
  equal distances from the axis; in the second pass the crossing is two mirrored Metal1 lines
  with gate ties at +-0.30 um, and each net of a pair couples to clk within 0.001 fF of the
  other.
- **pSD.b between the upper tier's PMOS** (drc, second pass). One pSD box over the row fixed it.

## The logic through the stock flow (flow/, benches/flow.py)

- **First attempt: setup misses of 0.8 ns at the slow corner, and detailed routing not
  converged** (`make flow`, two threads, on the logic of this tree; no figure of the flow's
  rows was read, because the run was stopped). Synthesis at the slow Liberty (1.08 V, 125 C)
  gives 7,368 cells; the synthesised netlist alone misses setup by 1.04 ns with an ideal clock,
  and after the clock tree by 0.83 ns on about 450 endpoints with the 5 % derate. The failing
  paths are RTL depth, not constraints: the mission loop's level select into the code update
  (-0.83 ns), the checkers' prediction, compare and 33-bit saturating add into prbs_errors
  (-0.70 ns), the register read multiplexer within the 2 ns left by the bus budget (-0.64 ns),
  the combinational write strobes of the register block into the sequencer's next state
  (-0.54 ns), and the search's time-out into the delay's working code (-0.53 ns). Repair after
  the tree spent 392 s and put chains of up to 14 buffers on one path. Detailed routing went
  from 3,280 to about 1,350 Metal2 spacing and short violations in 24 minutes at 60 % placed
  utilisation, and was stopped. Fix planned: register the write strobes and the checkers' counts
  before their adds, a register stage after the mission loop's level select, a pipelined read
  multiplexer, and a lower utilisation; the flow takes well over the 20 minutes that CI can give
  it beside the lanes (synthesis 42 s, placement 123 s, clock tree 423 s, global routing about
  7 minutes before detailed routing).
- **Second attempt: the logic pipelined; routing converged, then the antenna repair found no
  room** (`flow/run.sh` into a scratch folder, three threads, 35 % core utilisation). Five
  changes took the synthesised netlist from -0.99 to +0.72 ns of setup slack at the slow corner
  (OpenSTA on the flow's synthesis, no wires): the register block registers its write strobes
  and data; each checker registers its wrong-decision count a cycle after the bits, the payload
  count adds a registered symbol count into a low byte whose carry reaches the upper 24 bits a
  cycle later; the search and the mission loop register what the state and codes imply (reach,
  range, openings, every slicer's probes and steps, the middle slicers' sum), and the point's
  done waits two cycles so that those registers hold the final counts; and a read takes two
  cycles (the bus's own protocol, doc/logic.md), where the combinational read through a die of
  half a millimetre missed by 0.5 ns after placement. The logic bench's probe-count check moved
  its window by the two cycles. Detailed routing went 3,440 / 1,410 / 1,319 / 21 / 0 violations
  in 16 minutes, then ORFS's antenna repair after routing could not place its two diodes,
  because the fillers (placed before detailed routing, as the kit's notes advise) held every
  free site: DPL-0036.
- **Third attempt: closed** (`flow/run.sh` into a scratch folder, four threads). A site of
  padding each side of every cell and a global-route adjustment that keeps 60 % of Metal2 for
  pin access (Metal3 30 %, Metal4 and 5 10 %) cut the first detailed-routing pass from 3,440 to
  1,883 violations and the route to 1,883 / 307 / 156 / 0 in 6 minutes. The run's own step
  after routing takes the fillers out, repairs the two antenna nets, puts the fillers back and
  routes again (37 / 5 / 1 / 0, 2 minutes). Timed by the bench's own sessions on the final
  database and OpenRCX's SPEF: setup +0.305 ns and hold +0.280 ns at the slow corner, setup
  +1.932 ns and hold +0.155 ns at the fast corner, 5 % derate, 0 violations. The whole flow took
  15 minutes here (synthesis 39 s, floorplan 25 s, placement 118 s, clock tree 41 s, routing
  584 s, finish 75 s).

## The logic and firmware on the rotator (logic/, firmware/, flow/)

- **Manual mode during a burst kept the probe codes as the working point** (logic,
  manual_mission_-70mv on the old RTL): the abort only sent the sequencer to IDLE, so e1 and o1
  stayed at their probe codes 72 and 71 and no burst ran afterwards. Fix: an aborted burst puts
  back the working codes and delay; leaving manual mode returns a trained sequencer to DONE.
- **The slicer-bit check did not fit the demultiplexers' window at the slow corner** (flow to
  clock-tree synthesis, slow library, -0.217 ns on q[4] to symbol_errors[1]): about 2 ns of
  symbol-check logic from q against a window of 2.1 ns once the constraints gave the bits their
  real window. Fix: the slicer bits pass one flop before the checkers (one cycle more of
  latency in the counts), +0.62 ns on the q paths at slow.
- **The read-address pattern in the constraints matched tie cells** (16 matches for 8 flops).
  Fix: the pattern selects from the registers only, and the constraints stop unless exactly 8
  match.
- **The firmware's drift case compared codes during a probe** once a read took three cycles
  (firmware, drift_tt: e1 and o1 read 72). Fix: the case runs on to the end of a burst first.
- **Icarus miscounts `$countones` and `$isunknown`** in the gate-level pin check (0b000001
  counted as 4). Fix: the testbench counts bits itself.
- **The first functional-reset case could not fail** (firmware, rst_pulse): with the rotator
  ui_codes is 32 at every corner, so the old reset values equal the firmware's defaults. Fix:
  the case runs with a host configuration that differs from the reset values in four
  registers (dwell 72, settle 26, timeout 12288, period 4096, margin 4).
- **The -70 mV step after manual mode moved the instant only 0.070 UI at tt** and gave no
  wrong bits with the old firmware (the review had measured 650 on the long line). Fix: the
  case judges the firmware by returning ok only with mission mode running and bursts present.
- **The 1.2 UI line case lost every slicer after the placement between two gaps** (logic,
  line_1.2ui: all six unreachable, the delay 200 ps off): a phase range under one period shows
  one gap, and the fallback placed half a UI after it modulo 64 codes, then folded by 32 codes,
  both of which hold only when the 64 codes are one period. Fix: with a lone gap the point goes
  half a UI after the gap, or before it where after runs past code 63, and the fold into codes
  16 to 47 moves by ui_codes; with ui_codes 32 nothing changes. The case then trains at step
  52, 22.6 ps from the model's centre.
- **Global routing congested once the vernier and the placement walk were added** (flow,
  9,444 cells against 6,719; GRT-0116 after the timing repair's buffers at 35 % utilisation).
  Fix: the floorplan at 30 % utilisation and a placement density of 0.45.
- **The vernier's fit missed the slow corner by 3.5 ns** (flow, slow library: pinned, the
  middle slicers' counts, their saturation, the difference and both running sums in one
  cycle, 8.5 ns from the clock). Fix: a point's count is held, then folded into the sums a
  stage a cycle; the fit waits for the last stage.
- **The placement and park arithmetic missed the slow corner by 2.37 ns** (flow on d498dc7,
  slow library: ui_codes through the placement's fold and the park offsets to the delay
  target in one cycle). Fix: the placement walker keeps gap ends and bounds as it walks and
  finishes the middles, the lone-gap point and the fold in four registered cycles; the park
  offsets and the fit's terms are registered, one addition a cycle. Slow setup +0.215 ns at
  30 % utilisation (CI of 26e516b). That flow took 2,124 CPU seconds against 1,395 for the
  smaller logic (CI of 82a92a9), most in detailed routing. Tried: 35 % at density 0.50 and
  40 % at 0.55 with the timing repair's buffers gone. 40 % needed a second route after the
  antenna repair. 35 % routed clean (+0.231 ns at slow), but run side by side with 30 % on
  four threads each it took 2,077 CPU seconds against 2,005, no saving, so the floorplan stays
  at 30 %.
- **The vernier's training, first forms** (logic bench, branch wt-logic15): a 3-bit add
  overflowed, so the eighth pair repeated code 4 and code 0 was never measured (fix: codes 0
  to 7 in order); a vote of which side had more errors read +5.7 and +15.6 ps for a 10 ps skew
  on some seeds (fix: a straight-line fit of the early-less-late counts, +10.2 ps on eight tt
  seeds); the parking distance taken from the scan moved the balance by a code between
  trainings (fix: from ui_codes).
- **Mission mode never moved a threshold** (logic, outer slicer offset by 25 mV): the fixed
  probe distance kept the probes inside the eye, so both sides counted zero. Fix: the probe
  distance follows the eye's edges.
- **Two logic bench processes starting together share build/logic_reset**, and one crashed at
  the reset check (outer_e0_+25mv once; the rerun passed). Fix: benches/logic.py hands
  benches/logic_reset.py a folder inside its own output folder.
- **The drift case's instant stayed 0.213 UI from the new centre** (firmware, drift_tt, on
  the trained vernier): mission mode moves the vernier before the rotator, about a third of a
  rotator step a burst, so four service periods moved the instant 2 of 10 codes; the lane kept
  its lock with 11 payload errors in the first window, under the 32 the firmware allowed above
  a healthy window of 0. Fix: the allowance is 4 errors plus an eighth of the healthy count
  (a flagged slicer's rate keeps its spread), so the first service retrains; step 21 after it,
  0.019 UI from the centre.

## The two-stage slicer (ip/slicer.sp, layout/slicer.py)

- **The StrongARM's latch regenerated too slowly at ss cold** (slicer bench, ss_cold: time
  constant 91 ps, 5 mV resolved at 454 ps against the 450 ps evaluation, 1 mV left at 0.16 V;
  design-review R33). Cause: its cross-coupled inverters regenerate from 0.54 to 0.61 V, where
  Vtn + |Vtp| nearly fills the 1.14 V supply. Fix: an integrator and an nmos latch reset low,
  pulled up by pmos gated from the integrator's falling nodes, so that the nmos regenerate at
  the common mode where they carry that current (0.6 to 0.75 V). Time constant 22.6 / 33.9 /
  17.2 / 26.7 ps at tt / ss / ff / ss_cold, 1 mV resolved within 361 ps at every corner
  (slicer bench on the extracted slicer, 75fab7f).
- **The integrator and nmos latch with no supply cut burned 224 uW at tt** (scratch deck,
  against 87 uW for the StrongARM). Cause: the cross-coupled nmos held the losing side low
  against a fully-on pmos for the rest of the high phase. Fix: a pmos in series with each
  pull-up, cut by the other side's second buffer; 108 uW in the same deck.
- **A pmos that boosted each latch node from its own buffer lost decisions** (scratch, ss;
  wrong at +-1 mV at 0.5u, every decision wrong at 1u). Dropped. A first buffer whose nmos
  source sat on the other latch node was slower (507 against 424 ps at ss). Dropped.
- **Every +2.5 mV decision of the first drawing came out 0** (slicer_decisions, extracted, 3
  wrong at tt, ss and ff). Cause: each crossing pair ran one band per net and left lq 0.05 fF
  above lqb; the latch turns a capacitance difference on lq and lqb into about 60 mV of input
  offset per fF. Fix: each pair runs half its length on each of two bands and crosses on the
  axis with a Metal3 hop, balanced by a Metal2 extension; lq / lqb 3.500 / 3.499 fF.
- **DRC M2.d on the short crossing stub**, fixed by running it 0.15 um past its last gate;
  **LVS shorted q to vss** where q's balancing extension ran into the vss strap, fixed by
  moving the extension to the start of the route (q and qb 0.08 fF apart).
- **The two-stage slicer's power and clock-to-q** (slicer bench, extracted, 75fab7f): 145 / 129
  / 165 uW at tt / ss / ff against 102 / 94 / 124 uW, because the latch draws pull-up current
  on both sides until it decides; clock-to-q at ss 503 ps against 463 ps (ss_cold 496 against
  575 ps), because the winning node climbs slowly from the metastable point. Resizing the
  output stage gained 10 to 17 ps and was left.

## CI's time (benches/lane.py, model/blocks.py, Makefile)

- **The transistor lane spent 82 % of its 924 CPU s loading devices, 3.4 iterations a step**
  (lane at tt alone, ngspice's rusage, CI deck of cccabd3: 17,552 steps, 2,815 of them under
  1 ps). Cause: each of the 1,536 corners of the PWL drivers is a breakpoint, where ngspice
  cuts the step to a tenth, and 39 % of the steps sat at the 10 ps limit. Fix: the drivers as
  B sources through the same corners (-13 % CPU), KLU (-9 %), a 15 ps step limit (-13 %
  iterations); side by side at the same load 1,103 to 743 CPU s, eye within 0.3 mV, the lane's
  own phase reading 2.0 to 2.7 ps later.
- **A 20 ps step limit read the lane's clock phase 4.3 ps late and its eye 1.2 mV high** (lane
  at tt). Fix: 15 ps, which moves them 2.6 ps and 0.3 mV.
- **A B source's `pwl()` continues its last segment's slope past the last point** (test deck),
  so a driver would ramp away after its last edge. Fix: a hold point 1 us after the last
  corner, checked by a test.
- **Starting the clock path from its settled state did not shorten the lead-in** (lane with
  26 receiver and limiter nodes set by .ic, counting from 12 ns). Cause: the lane's clock idles
  for 1.2 ns and its first ck_e pulses are malformed, so the limiter's trim is pushed whatever
  its start (-3.3 mV from the operating point, +55 mV with the trim alone set). Fix: none; the
  28 ns lead-in stays (signoff/pending: limiter_startup).
- **A 50 ps step limit and gear integration made the jitter block runs slower** (clock_jitter
  deck at tt: 1,563 rejected steps against 266; gear 34,634 iterations against 22,937), and
  the 50 ps limit moved the mean jitter delay from 915.2 to 921.9 ps. Not kept.
- **Held DAC and rotator codes leave their devices in every iteration** (ngspice 45 evaluates
  every OSDI device each iteration; there is no bypass for them). Taking them out of the
  netlist would put ideal sources between blocks, so they stay.
- **The lane's operating point failed with the CTLE's triode degeneration** (CI of 1fdc70a with
  KLU: at ss, gmin and source stepping failed, "Transient op failed, timestep too small",
  singular at the slicers' outputs; CI of c572c66 with Sparse: the same at ff). Copies of the
  decks converged at tt, ss and ff with KLU and the CTLE as before (ff only by source
  stepping). Fix for now: the triode degeneration was taken out again (the branch wt-ctle16
  keeps it) and the lane keeps KLU; the operating point's fragility with the new slicer and
  the bank's DACs is open.
- **`make -n test` ran the sign-off for ten minutes** (first draft of the checks beside the
  sign-off). Cause: make runs a recipe line that names `$(MAKE)` even under -n. Fix: the
  checks' make is named through RUN_CHECKS.
- **The dline bench simulated the clock path's 64 codes a second time at every corner** (CI of
  cccabd3, about 480 CPU s a corner). Cause: the bench ran `benches/dline.sp` over all 64 codes
  itself, while the model and lane block runs already ran the same deck as clock_path_a and
  clock_path_b. Fix: the dline bench takes those two runs through the block store and joins
  them; delay_step is unchanged and delay_range moves at most 0.96 ps, because codes 32 to 63
  now start from their own lead-in.
- **Result.** The CI run of a516872 (clean clone, empty HOME, eight cores) took 23 minutes
  21 s and 134 CPU minutes, against 30 minutes and about 200 CPU minutes; its transistor lanes
  took 455 / 439 / 463 s at tt / ss / ff (926 to 951 s in the CI of cccabd3), within the
  architecture's 10 minutes. The operating point's fragility above is closed by 1 Gohm from
  every node to ground (The DAC under its bank, the lane's operating point at ss).

## The DAC under its bank (benches/thdac.sp, benches/offset.sp, ip/thdac.sp)

- **DAC step over 5 mV with the bank on the data nets** (thdac bench with the slicer under
  test, its bank's two others and bank O's three at their lane codes, through the CTLE's output
  impedance and clocked through clkgen; design-review R35). At the sampling edge the other
  slicers' input pairs kick the data in proportion to its level, so the trip moves out 6 to 7 %
  faster than thp - thn: 5.01 / 4.74 / 5.25 mV at tt / ss / ff on the two-stage slicer (4.88 /
  4.65 / 5.14 mV on the StrongARM). Fix: the ladders loaded to 0.93 of their step; 4.635 /
  4.395 / 4.874 mV and reach at least 276 mV each way (f45be52).
- **Probes on changing clock phases gave trips up to 1.3 mV apart between searches** (thdac).
  clkgen's divider edge comes with every fourth sampling edge. Fix: each run holds four
  decisions on fixed phases (a forced 0, the up probe, a forced 1, the down probe).
- **ngspice's pause and resume failed after an operating point that needed gmin stepping**
  ("Too many iterations without convergence", which the model's block runs treat as fatal;
  clkgen's divider nodes have no DC path). Fix: one run for each pair of probes.
- **`vector(n)` holds 0 to n - 1, not zeros**, so a search's done flag read as set and one
  search never ran. Fix: `vector(n) * 0`.
- **A 50 ps time step gave 1.3 mV of false memory** (thdac); the bench keeps 25 ps.
- **Forced decisions alternated on one level** when a wrong forced decision moved the aim by
  exactly the forced margin. Fix: the aim moves 5 mV past its level (f45be52).
- **DAC step over 5 mV with the CTLE itself on the data nets** (thdac bench, ff and a corner of
  fast transistors at 1.26 V and 105 C, ff_hot_high in benches/crossed.toml). The bench drove
  the data nets from a resistor at exactly 0.625 vdd and read a referral of about 1.06 at every
  corner. Driven through pad_esd and the CTLE, as rx_slice wires them, the trip at code 96 sat
  1.14 times thp - thn at ff_hot_high, and dac_step read 5.024 mV at ff. Cause: the CTLE's
  common mode was 17 mV low there (7.4 mV high at ss, 5.5 mV low at ff), and the slicer's data
  pair at a lower common mode has less gain than its threshold pair, about 3.7 % per 10 mV.
  The one-stage common-mode amplifier had a gain of about 25 at hot, and at ff_hot_high its
  output pair sat 0.11 V from triode. Fix: the amplifier compares four fifths of the common
  mode with vdd/2 (its tail 0.15 V lower) and has a second stage, with its Miller capacitor's
  zero in the left half-plane; the common mode lies within 1.2 mV of 0.625 vdd at tt, ss, ff
  and the seven crossed corners (ctle bench on df2a780), and the step is 4.650 / 4.406 / 4.897 mV at tt / ss / ff
  and 4.944 mV at ff_hot_high (thdac bench of 361c55b). Before the fix: one stage with its pair and mirror at L = 3 um
  reached a gain of only 25 to 28 (6.9 mV left at ff_hot_high), and the four-fifths sense alone
  left 9.9 mV.
  A 40 uA common-mode step into both outputs overshoots at most 2.7 % (0.7 mV at ff, under
  0.2 mV at the other nine corners; step decks of the CTLE alone); df2a780's message says no
  overshoot at ff, which it had not run.
- **The trips at codes 0 and 127 lie beyond the CTLE's swing** (thdac with the CTLE). At
  ff_hot_high the CTLE's output stops near 300 mV, short of code 127's trip, and at ss_cold a
  forced 0 below code 0 came out 1. Fix: the bench and the model's DAC table measure codes 16
  and 112 and continue the last segment's referral line to codes 0 and 127.
- **Trapezoidal steps failed with the pad on the data** (thdac, ff_slow_rc: 'Timestep too small'
  at code 63; once at ff on the old CTLE, at the pad's ESD diode). Fix: the bench integrates
  with gear, as the lane does; the figures moved by 0.1 to 1 % (4.627 to 4.650 mV at tt).
- **The lane's operating point failed at ss with the two-stage common-mode amplifier** (gmin
  and source stepping failed, then a singular matrix at clkgen's ck4), and needed source
  stepping at ff. Fix: 1 Gohm from every node to ground in place of 1 Tohm; dynamic gmin
  stepping now solves tt, ss and ff.

### The two-stage slicer's offset (budget_slicer_offset)

- **The raw offset grew to 37.7 mV sigma** (offset bench, six samples at tt, extracted slicer of
  75fab7f; 19.2 mV for the StrongARM on the same bench; 30.2 mV against 18.0 mV over 32 seeds of
  the slicer alone, scratch). Cause: xn and xp fall to 0 before the nmos latch engages, so the
  integrator's gain ahead of the latch is about 1 and the latch's nmos and pull-ups refer 0.98
  and 0.93 of their threshold mismatch to the input (the StrongARM's latch referred 0.75 and
  0.15). The trim still takes it out (trim_error at most 2.30 mV against 12), but every mV of
  offset uses the DAC's reach.
- **Attempt 1: a tail of 4u/0.26u with pull-ups of 2u/0.26u** (scratch, ss): 6.4 mV at the input
  for 10 mV on the latch nmos, but time constant 46.5 ps at ss and the 1 mV case 437 ps at ss
  on the extracted wiring, power 9 uW higher. Dropped.
- **Attempt 2: a tail of 6u/0.18u** (52 ps at ss), **latch nmos of 3u** (14 mV per 10 mV) and
  **longer latch nmos** (1.5u/0.26u, 2u/0.26u, 1.5u/0.16u: they refer up to 1.03 and tau at ss
  went to 42.6 ps). Dropped.
- **Attempt 3: a starved tail of 2u/0.26u with 1.5u pull-ups** (branch wt-slicer2-16, drawn and
  signed off): the latch refers about 0.45, 21.4 mV sigma on the six samples (16.1 mV over 32
  seeds; the four input devices alone leave about 16 mV), tau 33.0 ps at ss. But the longer
  integration moves the sampling instant 30 to 50 ps later (aperture 100 ps at ss) and
  clock-to-q to 541 ps at ss, the kick on the data reverses (the DAC's trip span 0.943 of
  thp - thn at ss, which would need the ladder at about 1.07 of its step), and the lane at ss
  trained a UI later and made 1 symbol error in 128 after the slicers (decisions at the
  sampling instants all right). Not merged; the demultiplexers' timing at that phase and a
  3u/0.26u tail are the next steps.
- **Lumped wire capacitors on the schematic overestimated tau** (59.5 ps at ss against 33.9 ps
  extracted). Fix: variants resized inside the drawn slicer's extraction, which matched the
  bench within 1 ps.

## The CTLE's peaking over the crossed corners (ip/ctle.sp, budget_ctle_peaking)

- **Attempt 1: a constant-gm bias (beta multiplier) for the tails** (ctle deck at the nine
  corners, scratch): peaking 2.46 to 3.92 dB, a span of 1.46 dB against 1.49 before. Cause: the
  bias's own gm x R still spread +-17 % (its current went as R^-1.1, where the pair needs about
  R^-1.55 T^0.6), and Rs x Cs spreads +-21 % with rppd and cap_cmim at the same corner. Dropped.
- **Attempt 2: the same bias with the zero lowered to 250 MHz** (Rs 350 ohm, Cs 1.84 pF): span
  0.92 to 0.99 dB, but compression 10.5 % at ss and 15.5 % at ss_cold and 0.9 ps more delay at
  tt. Dropped. Beta-multiplier variants (L 0.13 / 0.3 / 1 um, K 4 / 8) spread +-15 to +-44 %,
  and a start-up device gated by ibias latched the loop in a wrong state. Dropped.
- **Attempt 3: a triode NMOS degeneration with its gate at a resistive mid-point of in and
  ref**: span 0.44 to 0.50 dB, but the low eye compressed 11 to 19 % and the divider loaded
  ref. A single triode device gated at ref compressed the high eye by 37 %.
- **Attempt 4: two triode NMOS in the degeneration, one gated at in and one at ref** (ac7a771 on
  branch wt-ctle16, merged and taken out again because the lane's operating point failed with
  it at ss and ff, see CI's time), whose
  conductance is 0.38 to 0.39 of the pair's gm at tt, ss and ff, so gm x Rs no longer follows
  process or temperature: peaking 2.70 to 3.30 dB at all nine corners (ctle bench), noise and
  power unchanged, the CTLE's delay not longer at tt or ss, the model's opening at ss 0.278 UI
  against 0.252. The thin margins are at crossed corners: DC gain 0.802 at ss_fast_rc (0.8) and
  input capacitance 19.94 fF at ff_slow_rc (20 fF).
- **The lane's operating point failed with the triode gate straight on in** (lane at tt:
  "Timestep too small; initial timepoint" after gmin and source stepping). Copies of the lane
  deck converged with the old CTLE, with the gate at ref, or with one square of rppd in the
  gate's path; the cause is the solver's path to the operating point. Fix: one square of rppd
  (400 ohm, pole near 200 GHz with the gate's 2 fF).
- **The first sizing raised the noise 1.7 %** (815 ohm loads). Fix: the 750 ohm loads again
  with wider triode devices and 550 fF.

## The bank clocks at the skewed corners (ip/clkgen.sp, ip/limiter.sp; branch wt-duty16)

- **Attempt 2 on the bank duty: the limiter trimmed on ck_e against ck_o** (limiter bench,
  reverted). The reference arm took ck_o in place of a fixed 2/3 vdd, so that the trim held both
  banks' high times equal: ck_e / ck_o at sf_hot_low / fs_hot_low went to 6.98 / 8.56 and
  8.10 / 9.23 ps (from 5.03 / 15.6 and 5.06 / 18.1), but sensing the difference doubled the
  loop gain and the loop rang: start-up settling 32.5 ns at tt (the bench stops), overshoot 16 %
  at tt, 20 % at ss and 29 % at ff. Dropped.
- **Attempt 3: the same with the trim integrator's tail halved** (2 uA, scratch copies): tt
  start-up 24.5 ns but overshoot 13.9 %; ss_cold 40.7 ns and 47 %. Dropped. This is also the
  second and third attempt at the limiter's start-up at ss_cold, both worse.
- **clkgen's bank drivers twice as wide** (scratch copies): skew up to 22.5 ps, insertion
  +17 ps at tt, power +15 %. Dropped. The same splitter with drivers 1.12 or 1.35 times: skew
  10.5 ps at tt or 5.45 ps at ss_cold. Dropped.
- **Attempt 4: a three-inverter splitter in clkgen** (86e8711 on wt-duty16, 40 devices as
  before): each pair of complementary edges passes NMOS and PMOS for about equal times, so an
  NMOS/PMOS skew moves both banks alike. demux bench: skew at most 3.48 ps at tt, ss, ff and the
  crossed corners (1.15 / 3.42 ps at sf_hot_low / fs_hot_low, against 9.10 / 6.44), insertion
  12 to 21 ps lower at every corner (145.6 / 201.8 / 108.5 ps at tt / ss / ff), clkgen power
  +6 %, hold margin of the load flops at ss 94.7 against 109.5 ps. In the limiter bench ck_o
  comes to 4.15 ps at sf_hot_low but 12.55 ps at fs_hot_low, with ck_e 5.30 / 6.58 ps, because
  the balance was set with the demux deck's driver and the vernier drives clkgen differently at
  fs. It finished after this session's CI had started and has not run in a lane, so it is not
  merged; the next step is to balance it with the vernier as its driver, or a duty trim for
  each bank.
- **The logic and firmware benches' committed block parameters predate this work**
  (tests/cases/model_params_*.json: the StrongARM's aperture and the one-slicer DAC table).
  Open: they are to be made again from the model's runs of a green CI on the two-stage slicer
  and the bank's DAC table.
- **The offset bench's search stalled at code 98 in mismatch sample 4** (CI run of fa794d3:
  "searches not done in 30 runs"). The sample's slicer remembers its last decision by about
  -7.3 mV (trip after a 0 less after a 1), so a forced decision with the fixed 10 mV margin came
  out wrong and the aim swung between the same two levels, as the thdac bench's had with two
  DAC bits crossed. Fix: the offset bench takes the thdac bench's two changes, an aim along the
  DAC's level and a forced margin that doubles after a wrong forced decision. The memory of
  7 mV in a mismatch sample is itself open (budget_slicer_offset): with the fix the sample's
  search brackets every code, and its memory grows to 12.7 mV at code 100; trim_error is 1.09
  to 2.39 mV over the six samples (offset bench on 4338529, 1,629 CPU s).
