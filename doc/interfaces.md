# andeye block interfaces

This page is the contract between the leaf blocks of `ip/`, the lane deck and, later, the logic
and the model. The architecture's port lists hold, and this page adds the levels, timing and
loads that each block can count on and must deliver. When you change any of them in a block,
record the change here.

## Supplies, corners, bias

| item | value |
|---|---|
| vdd | 1.20 V tt, 1.14 V ss (105 C, res/cap wcs), 1.26 V ff (-20 C, res/cap bcs); vss = 0 |
| bias | `ibias_ctle`, `ibias_clk`: 50 uA each from the bench, sunk by the IP into a diode-connected sg13_lv_nmos (the bench's source hangs from vdd, so its power is counted) |
| devices | sg13_lv_nmos / sg13_lv_pmos (d g s b), L >= 0.13 um; rppd (1 2 bn, 260 ohm/sq tt, +-10 % at wcs/bcs); cap_cmim (about 1.5 fF/um2); ESD diodevdd_2kv / diodevss_2kv |
| junctions | every transistor has ad as pd ps: one finger of width W gives ad = as = W x 0.34 um, pd = ps = 2 (W + 0.34 um); ng fingers as the kit's formula |
| wires | an ideal capacitor only for an estimated wire load (comment `wire:`) or the pad metal; about 0.2 fF/um of route, 5 fF for a net inside a cell-sized block, 20 fF for a net that crosses the slice |

## Data path

| net | driven by | level / timing | load |
|---|---|---|---|
| din_pad | channel far bump | vcm = 0.75 vdd, levels vcm + (-200, -66.7, +66.7, +200) mV x channel, 2 GBd | pad_esd |
| pad core -> ctle.in | pad_esd (series R x C < 10 ps) | as above | ctle input <= 20 fF |
| ctle.ref | inside ctle: rppd divider at 0.75 vdd with cap_cmim | DC | brought out for probing only |
| ctle.outp/outn | ctle | outp - outn = G (in - ref), G 0.8 to 1.2 at DC, +2.5 to +3.5 dB at 1 GHz; **common mode 0.625 vdd +-25 mV at every corner** (it must equal the thdac's, see below; within 1.2 mV at every corner and crossed corner) | six slicer data gates each side + 20 fF wire each |
| thp/thn | thdac | thp - thn sets the threshold: the slicer decides 1 when (inp - inn) > threshold, threshold = (code - 64) x step at the slicer input; **common mode 0.625 vdd**, the same as the data's, so that the slicer's threshold pair and data pair have the same gain; step 4.27 to 4.95 mV at the slicer input at every corner and crossed corner (second review, case 1: reach >= 270 mV; the row is <= 5 mV) | one slicer's threshold gates + 5 fF wire |
| slicer.q/qb | slicer (output stage driven one gate per edge, with a weak keeper) | full CMOS; q = 1 when inp - inn > threshold at the rising edge of clk; valid one clock-to-q after the clk rising edge (budget 300 ps at ss), held until the next decision | one demux4 input + 5 fF |

Thresholds in the lane: slicers e0/o0 sit between L0 and L1 (code below 64), e1/o1 between L1
and L2 (code near 64), e2/o2 between L2 and L3 (code above 64). The slice's thermometer output
of one sample is (q0, q1, q2) = (0,0,0) L0, (1,0,0) L1, (1,1,0) L2, (1,1,1) L3, and Gray 00, 01,
11, 10 for L0..L3.

## Clock path

| net | driven by | level / timing | load |
|---|---|---|---|
| clk_pad | channel's clock wire (its own copy of the route) | 1 GHz, same driver and levels as data, about 300 mV peak-to-peak at the pad, duty 48/52; launched centre-aligned: each edge at a data-eye centre | pad_esd |
| ck_ip, ck_im, ck_qp, ck_qm | clkrx | quadrature: I = ck_ip - ck_im, Q = ck_qp - ck_qm, Q lagging I by 90 +- 3 degrees, \|Q\|/\|I\| within 0.95 to 1.05, third harmonic <= 3 %, differential fundamental 140 to 300 mV peak, common mode 0.12 to 0.30 V below vdd, at every corner and crossed corner | the rotator's pair gates (about 18 fF a net) and 5 fF of wire |
| vbn_clk | clkrx | gate of clkrx's 50 uA diode (4 um / 0.27 um), through 5.2 kohm with 0.34 pF; a mirror elsewhere uses L = 0.27 um, 0.08 um of width a uA | rotator and limiter current sources, gates only |
| ck_op, ck_om | rotator, 6 code pins dly_c0 (LSB) .. dly_c5, Gray-coded: rotator step k gives c = k xor (k >> 1), so one step changes one pin | out = a I + b Q: 64 phases over the 1 ns period, increasing k delays the output about 15.6 ps a step; common mode about 0.25 V below vdd, 180 to 280 mV peak differential over codes and corners; a one-code step moves one unit current | the limiter's input pair and 5 fF of wire |
| cklim | limiter, its duty trim sensing ck_e | CMOS clock; the trim holds ck_e's high time at half a period | the vernier's input (about 10 fF) and 5 fF of wire |
| ckdl | dline (the vernier), 3 code pins dly_v0 (LSB) .. dly_v2, Gray-coded step 0..7 | in phase with cklim, 7 equal gate loads in thermometer order, one a step; the lane holds step 4 | clkgen input (about 16 fF) and 5 fF of wire |
| ck_e | clkgen | in phase with dline.out; its rising edge is bank E's sampling edge | 3 slicers + 3 demux4 clk + wire 20 fF |
| ck_o | clkgen | complement of ck_e, skew <= 5 ps; its rising edge is bank O's sampling edge | the same |
| ck2_e, ck2_o, ck4 | clkgen | divided clocks for the demux4s (500 and 250 MHz), phases as `ip/clkgen.sp` and `ip/demux4.sp` state | demux4s |
| ck250 | clkgen (dividers start from `.ic v(xs.xclkgen.c2)=0 v(xs.xclkgen.c4)=0` in the lane: the block has no reset port) | 250 MHz to the logic; every q_* is stable from 1 ns before to 1 ns after each ck250 rising edge | logic input + 20 fF |

Slicers evaluate while their clock is high and reset while it is low; a slicer's clock pin is
about 22 fF (slicer bench, tt). Bank E's slicers take
ck_e, bank O's take ck_o.

## Demultiplexed outputs

`q_<bank><level>_<i>`: bank e or o, level 0..2 (slicer e0 .. e2), i = 0..3 with q0 the earliest
of four consecutive samples of that slicer. At a ck250 rising edge the eight samples of one level
(e and o, i = 0..3) are eight consecutive symbols. `ip/rx_slice.sp` orders its ports:
`din_pad clk_pad ibias_ctle ibias_clk`, `t<k>_d<i>` for k = 0..5 (slicers e0 e1 e2 o0 o1 o2) and
i = 0..6 (d0 the LSB), `dly_c<i>` i = 0..5, `q_<bank><level>_<i>` (e0_0..e0_3, e1_0.., e2_.., o0_..,
o1_.., o2_..), `ck250 vdd vss`.

## Blocks

### pad_esd

pad_esd is the receiving die's capacitance at the end of the interposer route. The route's
ladder ends at the bump, so this block carries the whole 200 fF of the die.

| port | connects to | level |
|---|---|---|
| pad | micro-bump, driven by the route's far end | as din_pad above |
| core | ctle.in, or clkrx.in on the clock wire | as pad, with no DC current from pad to core |
| vdd | supply | the rail of the upper ESD clamp |
| vss | ground | |

Pad and core sit between 0.655 and 1.145 V over the corners. The block contains the pad metal as
an explicit capacitor, because the kit's bondpad model is empty. Beside it are one diodevdd_2kv
(pad to vdd) and one diodevss_2kv (vss to pad), about 52 fF together at 0.75 vdd, a 35 ohm rppd
from pad to core and 5 fF of wire on core. The pad metal (125 fF) brings the total to 200 fF at
tt with the CTLE's input (about 17 fF) on core. The series R x C limit of 10 ps is read with the
whole pad's capacitance, the strictest reading, which gives 35 ohm x 200 fF = 7 ps at tt and 7.4
ps at ss.

### ctle

The CTLE equalises the route's single-pole tail with 2.5 to 3.5 dB of peaking at 1 GHz, and
turns the single-ended PAM4 pad signal into a differential pair for the six slicers.

| port | connects to | level / timing | load |
|---|---|---|---|
| in | pad_esd core | vcm = 0.75 vdd, levels vcm + (-200, -66.7, +66.7, +200) mV, whole range L0..L3 at every corner | input <= 20 fF |
| ref | inside: rppd divider with cap_cmim | 0.75 vdd | brought out for probing only |
| outp, outn | six slicers' data gates | outp - outn = G (in - ref), rising when in rises, common mode 0.625 vdd | six data gates a side + 20 fF of wire |
| ibias | bench current source from vdd | 50 uA, sunk into a diode-connected sg13_lv_nmos | |
| vdd, vss | supply | 1.2 V +-5 % | |

The NMOS pair xm1 (in) and xm2 (ref) each sit on their own mirrored tail of 7 x 50 uA. Each tail
carries 0.30 mA at tt rather than 0.35 mA, because it runs at a lower drain voltage than the
mirror's diode. Source degeneration is an rppd in parallel with a cap_cmim between the two
sources, and the loads are rppd. The loads also carry a bleeder current (xm7, xm8) set by a
common-mode feedback. Two 15 kohm rppd sense the output common mode, and 30 kohm to vss takes
four fifths of it to a two-stage amplifier, which compares it with vdd/2 from the same rppd
divider as ref and drives the bleeders' gates. The output common mode is therefore a ratio of
rppd at every corner, within 1.2 mV of 0.625 vdd at tt, ss, ff and the seven crossed corners
(ctle bench on df2a780), while the pair's own bias (and so its gm, peaking and input range)
stays fixed. The slicer's data pair and threshold pair must share that common mode: at
ff_hot_high a data common mode 16.8 mV low made the threshold refer 1.13 instead of 1.06 times
thp - thn (a copy of the thdac bench with its resistor stand-in moved to that common mode).

### thdac

Each slicer has its own thdac. It sets the slicer's threshold thp - thn = (code - 64) x step,
where code = d6..d0 and d0 is the LSB. Code 64 is a zero threshold. Both thp and thn stay
centred on 0.625 vdd, the data's common mode, at every code, and the DAC is monotonic by
construction.

| port | connects to | level / timing | load |
|---|---|---|---|
| d0..d6 | the logic | CMOS code bits, static during a decision | one driver inverter each, 12 um nmos and 64 um pmos of gate |
| thp, thn | one slicer's threshold gates | common mode 0.625 vdd, source 11.6 kohm at tt with 1.1 pF, then 500 ohm | threshold gates + 5 fF of wire each |
| vdd, vss | supply | | |

Two voltage-mode R-2R ladders of 50 kohm rppd units are driven rail to rail by the code bits'
own inverters, so their references are vdd and vss themselves. Ladder A takes the code, with its
terminating leg to vss, and ladder B takes the complement, with its terminating leg to vdd:

    VA = vdd x code / 128
    VB = vdd x (128 - code) / 128
    VA - VB = vdd (code - 64) / 64,   (VA + VB) / 2 = vdd / 2

Each ladder output (a Thevenin resistance of 50 kohm at every code) meets a divider of Rb to vdd
and Rc to vss at thp, and likewise at thn. The conductances G_ladder : G_b : G_c are 0.2311 :
0.5095 : 0.2594, which gives

    thp - thn = 0.2311 (VA - VB) = (code - 64) x 4.33 mV at 1.2 V
    (thp + thn) / 2 = 0.2311 x vdd / 2 + 0.5095 vdd = 0.625 vdd

Every value is a ratio of rppd of equal width and of vdd, so the step of thp - thn scales with
vdd (4.34 mV at 1.2 V, 4.11 mV at 1.14 V, 4.56 mV at 1.26 V; the thdac bench's DC table) and not
with the sheet resistance. At the slicer input the threshold is 1.04 to 1.07 times thp - thn
over codes 0 to 127 (thdac bench at tt, ss, ff, ss_cold and ff_hot_high): at the sampling edge
the other slicers' input pairs kick the data nets in proportion to the level, and the threshold
gates sit behind 1.1 pF. That referral grows with the level, so the largest step lies at the
outer codes: 4.65 / 4.41 / 4.90 mV at tt / ss / ff and 4.94 mV at fast transistors, 1.26 V and
105 C. The ratio 0.2311 keeps that step under 5 mV while the reach at ss stays over 270 mV;
the supply alone spans 10.5 % of the window between them.

Every 2R is a unit in series with a unit less 57 ohm, so that legs and series resistors carry
heads and contacts in the ratio 2:1 at every corner. The 57 ohm are the driver's on-resistance
(49 ohm at tt) and 8 ohm that centre the MSB carry's error between ss and ff (-0.4 % and +0.3
%). The drivers' nmos has 64 ohm at ss and 43 ohm at ff, and the 64 um pmos matches it at 68 and
35 ohm. The 1.1 pF on each ladder output holds one decision's kickback, and a code change
settles with a time constant of about 14 ns. The 500 ohm output resistors give the threshold
gates the source impedance that the data gates see from the CTLE, so that the kickback moves
data and threshold alike.

### slicer

The slicer decides q = 1 when (inp - inn) > (thp - thn) at the rising edge of clk. It evaluates
while clk is high and precharges while clk is low, and q and qb are full CMOS, held until the
next decision.

| port | connects to | level / timing | load |
|---|---|---|---|
| inp, inn | ctle outp, outn | common mode 0.625 vdd, 500 ohm source | |
| thp, thn | its thdac | common mode 0.625 vdd | |
| clk | ck_e (bank E) or ck_o (bank O) | CMOS, 1 GHz | about 22 fF at the pin |
| q, qb | q to one demux4 input, qb open in the slice | full CMOS | one flip-flop input (about 3 fF) + 5 fF of wire |
| vdd, vss | supply | | |

Four equal NMOS inputs share one tail. inp and thn pull node xn (under output on), inn and thp
pull node xp (under op). The side with the larger gate sum discharges first, so on falls when
inp + thn > inn + thp, that is when inp - inn > thp - thn. The two pairs are equal and share the
common mode, so at DC the threshold would refer 1:1; the bank's kick at the sampling edge makes
it refer 1.04 to 1.07 times (see thdac). on and op each
drive one equal inverter (sn, rn), whose loads do not depend on the held state and which reset
to 0 in precharge, and a second inverter (snb, rnb) follows each. q is pulled up by snb and down
by rn, qb up by rnb and down by sn, each directly, and a weak keeper holds both outputs while
the drives are off in precharge.

The slicer misses its clock-to-q budget of 300 ps at ss (see the datasheet). The demux4 retimes
q at the next rising edge of its bank clock, 1 ns after the sampling edge, so a clock-to-q up to
about 800 ps still works in the slice.

### demux4

The demux4 retimes one slicer on its own bank clock and demultiplexes it 1:4 to 250 MHz.

| port | connects to | level / timing | load |
|---|---|---|---|
| d | slicer q | full CMOS, changes once a bank-clock period and holds | one flip-flop input, 1.5 um of gate (about 2.5 fF) |
| clk | ck_e or ck_o | 1 GHz | four flip-flops, 16 um of gate |
| clk2 | ck2_e or ck2_o | unused by this structure, kept for the architecture's port order | none |
| clk4 | ck4 | 250 MHz, its rising edge loads the outputs | four flip-flops, 16 um of gate |
| q0..q3 | the logic | four consecutive samples of d, q0 the earliest, static CMOS | the logic's input + 20 fF of wire |
| vdd, vss | supply | | |

A four-stage shift register runs on clk. FF0 retimes d at the next rising edge of clk after the
one that made it, and FF1 to FF3 shift. Four load flip-flops take the register in parallel on
the rising edge of clk4, each followed by a static output inverter. All eight flip-flops are
nine-transistor true single-phase clock (TSPC) positive-edge flip-flops, inverting (out = not in
at the edge). Stage 1 is a p-latch, transparent while the clock is low (x = not d). Stage 2 is
precharged high while the clock is low and evaluates when it is high (y = not x). Stage 3 is an
n-latch, transparent while the clock is high (out = not y). The shift chain alternates polarity
(s0 = not d, s1 = d, s2 = not d, s3 = d), and inverters i0 = not s0 and i2 = not s2 give the
load flip-flops true-polarity inputs. All four load flip-flops therefore hold not d, and the
output inverters give q = d. Each net between flip-flops (s0..s3, i0, i2) carries 5 fF of wire.

| timing | rule |
|---|---|
| retiming | d is sampled at the clk rising edge after the one that made it, so the setup slack is 1 ns less the slicer's clock-to-q less the flip-flop's setup time |
| load | the clk4 rising edge must come after bank O's shift register has settled (ck_o rising + clock-to-i0 + setup) and before bank E's changes (next ck_e rising + clock-to-s); clkgen places it about 380 ps after ck_o rises (tt) |
| outputs | q0..q3 change just after the clk4 rising edge and hold for 4 ns; ck250 (not ck4) rises about 1.85 ns after clk4 rises (tt) |

At a ck250 rising edge, q0, q1, q2 and q3 hold d as retimed at the 6th, 5th, 4th and 3rd rising
edges of the bank clock before that ck250 edge, counting the latest edge before it as the 1st.
These are the slicer decisions made at the 7th, 6th, 5th and 4th edges before it. Bank E's and
bank O's q0..q3 together are eight consecutive symbols in the order e0 o0 e1 o1 e2 o2 e3 o3,
bank E's sample first. The relation is the same for both banks (demux bench at tt, ss and ff).

The block has no state to set at power-on. Its outputs are valid from the first clk4 rising edge
that follows four clk rising edges with valid d.

### clkrx

clkrx turns the forwarded clock at the pad's core (about 300 mV peak to peak about 0.75 vdd)
into the quadrature pair that the rotator interpolates. It makes its own 0.75 vdd reference
from four equal rppd, so its ports carry none.

| port | connects to | level |
|---|---|---|
| in | pad_esd.core of the clock wire | as din_pad; under 10 fF of gate |
| ip, im | rotator ip, im | I = ip - im, 146 to 254 mV peak differential over tt, ss, ff and the crossed corners; common mode 0.21 to 0.28 V below vdd |
| qp, qm | rotator qp, qm | Q = qp - qm, lagging I by 90 +- 0.7 degrees, amplitude within 0.3 % of I's |
| vbn | rotator and limiter tails | gate of the 50 uA diode through 5.2 kohm, 0.34 pF to vss |
| ibias | 50 uA into its diode from vdd | |
| vdd, vss | supply, ground | 1.33 mW at tt |

An input pair against ref switches nearly fully and integrates its current on 16 fF, a pole
near 0.3 GHz that shapes the third harmonic down; a wide second stage drives a two-section
polyphase of rppd and cap_cmim; four drivers, coupled through 250 fF into 10 kohm to ref, load
the rotator. At the rotator's input the third harmonic is at most 2.1 % and the second about
2 % (clkrx bench, every corner). Its group delay is about 276 ps at tt.

### rotator

The rotator adds I and Q with weights set by a code, so its output's phase moves in 64 steps
over the 1 ns period. `tools/gen_rotator.py` writes the netlist and
`tools/check_rotator_decoder.py` proves its decode at switch level.

| port | connects to | level |
|---|---|---|
| ip, im, qp, qm | clkrx | the quadrature pair; about 18 fF of gate a net |
| op, om | limiter inp, inm | 181 to 276 mV peak differential, common mode 0.88 to 1.01 V |
| c0 .. c5 | the logic's phase flops (1 kohm in the benches) | CMOS, Gray code of the step count k: c = k xor (k >> 1), c0 least significant |
| vbn | clkrx.vbn | gates only |
| vdd, vss | supply, ground | about 0.41 mW |

360 uA of tail splits between the I and Q pairs: a small fixed unit on each and 15 moving
cells, whose currents follow a law chosen for even phase steps, steered to Q by a thermometer of
c0 .. c3 within the quadrant. c4 and c5 turn the I and Q pairs over, only while that pair
carries just its fixed unit, so a one-code step moves one cell. Step at most
16.7 ps and integral error at most 2.0 ps at all nine corners (rotator bench).

### limiter

The limiter turns the rotator's output into a CMOS clock and trims its duty.

| port | connects to | level |
|---|---|---|
| inp, inm | rotator op, om | the input pair's gates, 8 um / 0.13 um each |
| out | dline.in (the vernier) | CMOS clock; drives the vernier and 5 fF of wire |
| sense | ck_e | 60 kohm to the trim's filter, about 6 fF |
| vbn | clkrx.vbn | gates only |
| vdd, vss | supply, ground | about 0.37 mW |

A degenerated input pair with peaking, AC-coupled into an inverter biased at its replica's trip
point, then a second inverter. The trim senses ck_e's average against 2/3 vdd, integrates the
error and steers 5 uA between the coupled node and the replica, so it holds ck_e at half a
period whatever the rotator, vernier and clkgen add. With the supply already up, it settles
within 30 ns of the clock starting at ss (dline bench) and within tens of ns of a code write; the
logic writes a code no more often than that. After a supply ramp from zero the trim is not
settled within 30 ns: you let the clock run longer before you train the lane or compare bits.

### dline (the vernier)

dline delays the limiter's clock by a short step set by three Gray pins: the specification's
switched-load line, now 8 codes behind the rotator. `tools/gen_dline.py` writes the netlist and
`tools/check_dline_decoder.py` proves its decode.

| port | connects to | level |
|---|---|---|
| in | limiter.out | CMOS clock, about 10 fF |
| out | clkgen.in | CMOS clock, in phase with in; drives about 16 fF |
| c0 .. c2 | dly_v0 .. dly_v2 from the logic (1 kohm in the benches) | Gray code of the step 0 .. 7; the lane holds step 4 |
| vdd, vss | supply, ground | |

Gate loads, alternately on N and P devices, switch onto the line in thermometer order, one a
step: range 22.8 ps at ff, step at most 6.2 ps at ss, code-0 delay 112 ps at ss, duty error at
most 1.56 ps (vernier bench).

### clkgen

clkgen makes the two bank clocks and the divided clocks from the vernier's output.

| port | connects to | level |
|---|---|---|
| in | dline.out | about 16 fF of input |
| ck_e | bank E: three slicers' clk, three demux4s' clk, wire | about 145 fF; in phase with in |
| ck_o | bank O, the same | about 145 fF; the complement of ck_e |
| ck2_e, ck2_o | demux4 clk2 of each bank | 500 MHz, 20 fF |
| ck4 | every demux4's clk4 | 250 MHz, the load window of the demux4s |
| ck250 | the logic's clock | 250 MHz, NOT of the second divider; 20 fF |
| vdd, vss | supply, ground | |

The E branch passes an inverted copy of in through an always-on pass gate and the O branch
inverts it again, so each bank clock is three stages from in; the two are sized against each
other for equal crossings at every corner. The two TSPC dividers have no reset; a deck sets
their start with `.ic` on c2 and c4.

### rx_slice

`ip/rx_slice.sp` wires the eight leaf blocks as the architecture's block diagram. It has no
device of its own besides the estimated wire loads of the nets that run between blocks. Decks
`.include` it, and it is not listed in the sign-off's library, because a listed parent would
hide its leaves. Its port order is given under Demultiplexed outputs above. Each slicer's qb is
left open.

| net | wire load | route |
|---|---|---|
| outp, outn | 20 fF each | CTLE to six slicers, about 100 um |
| ck_e, ck_o | 20 fF each | bank clock to three slicers and three demux4s |
| ck2_e, ck2_o | 20 fF each | to three demux4s |
| ck4 | 20 fF | to six demux4s |
| thp, thn of each slicer | 5 fF each | DAC to slicer |
| slicer q | 5 fF | slicer to demux4 |

## Channel

`channel/gen_ladder.py` writes two ngspice ladders from the per-unit-length table
`channel/route.toml`. Both end at the bumps with no die capacitance inside, because the lane
puts pad_esd at the receiving die and the channel bench an ideal 200 fF.

| subcircuit | ports | wires |
|---|---|---|
| route3 (`channel/route3.sp`) | a_n v_n b_n a_f v_f b_f gnd | three coupled data wires, aggressor a, victim v, aggressor b |
| route1 (`channel/route1.sp`) | n f gnd | one uncoupled wire with the same values, for the forwarded clock |

Near ends (`_n`, `n`) are the transmitting die's bumps and far ends (`_f`, `f`) the receiving
die's. Each wire is a micro-bump (series R and L with the landing pad's C), `sections`
pi-sections of the route, and a second micro-bump. A section of length dl is, in series, r dl,
then r_skin dl in parallel with l_skin dl (the skin branch), then (l - l_skin) dl. At each node
there is a capacitor to ground, a dielectric branch of r_diel / dl in series with c_diel dl to
ground, and the mutual capacitor cm dl to each neighbour, with halves at the two end nodes. A
wire's capacitance with its neighbours grounded is c at every node, so every wire of route3 and
the clock wire of route1 have the same totals. The ladders hold R, L and C elements only.

When you change the table, run `python3 channel/gen_ladder.py` from the project's root and
commit both ladders. The generator is deterministic. `make channel` runs it with `--check`,
which writes nothing and fails when a committed ladder differs from what the table gives.

## Bench drivers

`benches/stimulus.py` writes the lane's four drivers as ngspice PWL sources: the victim v, its
neighbours a and b, and the clock c. Each source is the driver's open-circuit voltage, and the
lane puts the 40 ohm source resistor and the transmitting die's 200 fF behind it.

| item | value |
|---|---|
| data | PRBS7 (x^7 + x^6 + 1), two bits a symbol, first bit the MSB, Gray 00, 01, 11, 10 = L0..L3 |
| levels | vcm + (-200, -66.7, +66.7, +200) mV, vcm = 0.75 vdd |
| symbols | UI 500 ps, symbol n from t0 + n UI to t0 + (n + 1) UI, t0 = 1 ns, 50 ps linear edges (0-100 %) centred on the boundary |
| start | every data line at vcm before t0, then the pattern runs on and repeats every 127 symbols |
| start states and seeds | named in `tests/cases/lane_stimulus.toml` |
| quiet aggressors | both neighbours held at vcm (design-review R5) |
| clock | 1 GHz, low vcm - 200 mV, high vcm + 200 mV, 50 ps edges, low before its first rising edge |
| clock edges | rising at the centres of the even symbols, t0 + (2m + 0.5) UI, falling at the centres of the odd symbols less 20 ps (high 480 ps, low 520 ps) |
| common jitter | one sequence J(t), 10 ps rms, first-order low-pass at 100 MHz, shared by every data wire and the clock |
| independent jitter | 5 ps rms white, one value per symbol boundary of each data wire and per clock edge, one stream each |

An edge at nominal time t is centred at t + J(t) + w, where w is the wire's own white value. J
is evaluated at every symbol boundary and every nominal clock-edge time, in time order, by the
recursion J_k = a_k J_(k-1) + sqrt(1 - a_k^2) sigma w_k with a_k = exp(-2 pi f_c (t_k -
t_(k-1))). It starts from its stationary distribution, so it is an exact sampling of the
low-pass process and its rms is exactly 10 ps. The streams are numpy PCG64 generators.

You can also run the drivers alone:

    python3 benches/stimulus.py --vdd 1.2 --symbols 300 --out DIR [--quiet-aggressors]
                                [--no-jitter] [--nodes a=tx_a,v=tx_v,b=tx_b,c=tx_c]

This writes `DIR/stimulus.sp`, the source lines to `.include`, and `DIR/stimulus.json`, which
holds the symbols, bits, edge timeline, jitter and seeds. The JSON has no netlist, gives times
in ps to 0.001 ps, and gives each wire's bits and levels as strings of digits, symbol 0 first.
The same arguments give the same bytes.

## Behavioural stand-ins

`benches/behav/blocks.sp` holds behavioural stand-ins of the eight leaf blocks, with the same
names and ports. They exist only to close the lane's deck, decode and compare before the
transistors go in (`make lane-behav`), and they are never in `ip/` or in a signed-off bench. The
delay line's delay is the parameter `beh_dline_ps`, which the lane script sets from the code.

## Block benches

Each block bench loads its block with its next stage and drives it through a real source
impedance as the lane does. The pad bench alone drives the pad from an ideal AC source, because
its figure is the pad's own admittance. The slicer load of the CTLE is six data-pair gates a
side, each an sg13_lv_nmos of W 2 um and L 0.13 um with source and drain at 0.1 V and bulk at
vss, plus 20 fF of wire.

| bench | block | drive | load |
|---|---|---|---|
| channel | route3, three copies | each wire from an open-circuit source at vcm (which matters only to pad_esd's diodes) behind 40 ohm, with an ideal 200 fF for the transmitting die; copies L and P drive the victim (ac 1), copy X aggressor a | copies L and X an ideal 200 fF at each receiving die, the only bench with ideal dies; copy P pad_esd at each far bump with its clamps on vdd, 15 fF for the CTLE's input on the victim's core and the neighbours' cores open |
| pad | pad_esd | ideal AC source at 0.75 vdd on the pad; a second pad held 10 mV above its core, which sits at 0.75 vdd | the CTLE on core (50 uA bias) with the slicer load on its outputs |
| ctle | pad_esd and ctle | vcm = 0.75 vdd plus a source holding the level offsets (-200, -66.7, +66.7, +200 mV open circuit) behind 40 ohm, through pad_esd; 50 ps linear edge for the delay run; 50 uA bias from vdd | the slicer load |
| thdac | thdac and slicer | code bits through 1 kohm; 1 GHz clock with 50 ps edges through 100 ohm; data at 0.625 vdd through 500 ohm into 20 fF a side, changed in the clock's low phase | thp, thn with 5 fF each into the slicer; q and qb 8 fF each (a demux4 input and 5 fF of wire); the slicer on its own supply |
| slicer | slicer and thdac | as the thdac bench at code 64 | as the thdac bench |
| offset | slicer and thdac in a mismatch sample | as the thdac bench | as the thdac bench |
| clkrx | pad_esd and clkrx | the forwarded clock at 48/52 through the clock's own route copy, 40 ohm and 200 fF at the transmitting die | the rotator's pair gates (a rotator instance) and 5 fF a net |
| rotator | rotator | sine quadrature through 1 kohm a side, then 3 % third harmonic and 5 % imbalance; code pins through 1 kohm | the limiter and 5 fF a side |
| limiter | limiter | a stand-in rotator: 1 GHz, 200 mV peak differential, 4 % second harmonic, 1.4 kohm a side | the vernier at step 4, clkgen and its bank loads, sense on ck_e |
| vernier | dline | a limiter stand-in: a 1 GHz pulse through 100 ohm into a 2 um / 4 um inverter, high about 480 ps a period; code pins through 1 kohm | clkgen and its bank loads |
| dline, dline_step | the whole clock path: pad_esd, clkrx, rotator, limiter, dline, clkgen | the forwarded clock at 48/52 through the route copy; code pins through 1 kohm | 145 fF on each bank clock, 20 fF on the divided clocks, 40 fF on ck250 |

## Bench conventions

- A plain ngspice deck: title line, no .lib and no copies of the cells (signoff supplies them);
  vdd from `{vdd}`; figures printed as `name = number` in the row's unit; nothing else printed
  in that form.
- Inputs through a real source impedance with real edges (50 ps unless the bench says why);
  each block loaded by its next stage (the next stage's cell, or its gate load as that stage's
  transistors).
- One ngspice thread; fixed seeds; every run under 1 minute at one corner.
