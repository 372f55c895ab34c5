# andeye block interfaces

The contract between the leaf blocks of `ip/`, the lane deck and (later) the logic and the model.
The architecture's port lists hold; this page adds the levels, timing and loads that each block
may count on and must deliver. A block that changes any of this records it here and in its own
header.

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
| ctle.outp/outn | ctle | outp - outn = G (in - ref), G 0.8 to 1.2 at DC, +2.5 to +3.5 dB at 1 GHz; **common mode 0.625 vdd +-25 mV at every corner** (it must equal the thdac's, see below) | six slicer data gates each side + 20 fF wire each |
| thp/thn | thdac | thp - thn sets the threshold: the slicer decides 1 when (inp - inn) > threshold, threshold = (code - 64) x step at the slicer input; **common mode 0.625 vdd**, the same as the data's, so that the threshold pair and the data pair refer 1:1; step 4.3 to 4.9 mV at every corner (second review, case 1: reach >= 270 mV; the row is <= 5 mV) | one slicer's threshold gates + 5 fF wire |
| slicer.q/qb | slicer (NAND SR latch) | full CMOS; q = 1 when inp - inn > threshold at the rising edge of clk; valid <= 300 ps after the clk rising edge at ss, held until the next decision | one demux4 input + 5 fF |

Thresholds in the lane: slicers e0/o0 sit between L0 and L1 (code below 64), e1/o1 between L1
and L2 (code near 64), e2/o2 between L2 and L3 (code above 64). The slice's thermometer output
of one sample is (q0, q1, q2) = (0,0,0) L0, (1,0,0) L1, (1,1,0) L2, (1,1,1) L3, and Gray 00, 01,
11, 10 for L0..L3.

## Clock path

| net | driven by | level / timing | load |
|---|---|---|---|
| clk_pad | channel's clock wire (its own copy of the route) | 1 GHz, same driver and levels as data, about 300 mV peak-to-peak at the pad, duty 48/52; launched centre-aligned: each edge at a data-eye centre | pad_esd |
| clkrx.out | clkrx | CMOS, <= 150 ps, duty error added <= 5 ps; clkrx makes its own 0.75 vdd reference inside (its ports carry none) | dline input |
| dline.out | dline, 6 code bits c0 (LSB) .. c5, Gray-coded: step count k gives c = k xor (k >> 1), so one step changes one bit (second review, case 2) | delay grows with k, 63 equal loads in thermometer order, hazard-free decoder; step <= 25 ps tt; range >= 600 ps every corner; duty error <= 5 ps | clkgen input |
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

## Bench conventions

- A plain ngspice deck: title line, no .lib and no copies of the cells (signoff supplies them);
  vdd from `{vdd}`; figures printed as `name = number` in the row's unit; nothing else printed
  in that form.
- Inputs through a real source impedance with real edges (50 ps unless the bench says why);
  each block loaded by its next stage (the next stage's cell, or its gate load as that stage's
  transistors).
- One ngspice thread; fixed seeds; every run under 1 minute at one corner.
