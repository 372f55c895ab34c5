# andeye datasheet (first lane)

Every figure is from the schematic blocks (transistors with junction areas and estimated wire
loads; nothing is drawn yet) unless it says otherwise, and names its run:
`signoff sim signoff/andeye.toml BENCH --corner C` (written BENCH, C below). The model is not
built: no figure here is a model estimate. Corners: tt 1.20 V 27 C; ss 1.14 V 105 C, res and cap
wcs; ff 1.26 V -20 C, res and cap bcs.

## Lane (benches/lane.py; PRBS7 Gray PAM4 through pads and the 5 mm route, two PRBS7 neighbours)

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| symbols compared / symbol errors | 128 / 0 | 128 / 0 | 128 / 0 | >= 127 / 0 |
| inner eye heights low / mid / high at the sampling instant | 87.7 / 94.5 / 81.9 mV | 79.6 / 96.7 / 81.0 mV | 89.0 / 98.3 / 85.6 mV | worst >= 35 mV (stretch 50 at ss) |
| inner eye widths low / mid / high at the thresholds in use | 0.594 / 0.624 / 0.640 UI | 0.546 / 0.598 / 0.560 UI | 0.618 / 0.654 / 0.658 UI | worst >= 0.45 UI |
| energy per bit, clock path charged to this wire | 1.299 pJ | 1.101 pJ | 1.502 pJ | <= 4 pJ at tt |
| clock path (pad to ck_e) / data path (pad to outp - outn) | 1455.0 / 13.6 ps | 1951.8 / 15.4 ps | 984.9 / 11.8 ps | |
| dtau | 1441 ps (3 UI less 59 ps) | 1936 ps (4 UI less 64 ps) | 973 ps (2 UI less 27 ps) | centred point: whole UI less the aperture |
| codes: thresholds e0/e1/e2 (o the same) ; delay steps (Gray code) | 36 / 64 / 92 ; 14 (9) | 35 / 64 / 93 ; 9 (13) | 38 / 64 / 90 ; 3 (2) | |
| the same lane, both neighbours still (`make lane-quiet`) | eye height 95.9 mV, width 0.598 UI (earlier line version, 22 steps) | | | |

Runs: `signoff sim signoff/andeye.toml lane --corner C` (tt by `make lane`), each about 22
minutes of one core with five runs side by side. The quiet-neighbour run was made with the
delay line before its last change (20 loaded nodes, code 22 steps); beside it, the same line with
both neighbours on gave 88.1 mV at the clock's crossing: crosstalk cost about 8 mV there.

Bench jitter: 10 ps rms common with a 100 MHz first-order low-pass on every wire and on the
clock, 5 ps rms independent on each; clock duty 48/52. A lane run compares 128 symbols (256 bits)
after 12 ns of start-up: it shows a working lane, not an error rate. Codes come from the design
calculation of `benches/lane_design.toml` (the logic that trains them is not built). The eye is
read at the sampling instant: the bank clock's crossing of vdd/2 plus the slicer's aperture delay
(slicer bench). Energy counts the slice's supply and both 50 uA bias currents over the compared
window, the whole clock path charged to this one wire; with the clock path (clkrx, dline,
clkgen: about 3.2 mW at tt) shared by eight wires it is about 0.7 pJ/bit (an estimate: the lane's 5.2 mW at tt less seven eighths of the
clock path's about 2.8 mW, dline bench at code 63 and demux bench, tt).

## Channel (channel/route.toml, benches/channel.sp; the project's own model, tt)

| figure | value | row |
|---|---|---|
| loss at 1 GHz, 40 ohm source, ideal 200 fF at each die, over DC | 3.000 dB | 2.9 to 3.1 |
| far-end crosstalk from one neighbour at 1 GHz | -30.00 dB | -30.5 to -29.5 |
| the same loss with pad_esd as the receiving die (design-review R2) | 2.990 dB tt, 3.009 ss, 2.975 ff | none |
| per wire: L, C, R at DC, Z0, delay | 3.125 nH, 0.855 pF, 245.7 ohm, 60.5 ohm, 51.7 ps | |

## Blocks

| block | figure | tt | ss | ff | budget or row | run |
|---|---|---|---|---|---|---|
| pad_esd | capacitance at 1 GHz, seen from the pad with the CTLE's input on core | 199.7 fF | 202.1 fF | 198.0 fF | row 180 to 220 | pad |
| pad_esd | series R x whole C | 6.9 ps | 7.3 ps | 6.6 ps | < 10 ps | pad |
| ctle | DC gain | 0.96 (-0.35 dB) | 0.96 | 0.95 | 0.8 to 1.2 | ctle |
| ctle | peaking at 1 GHz | 3.27 dB | 3.32 dB | 2.91 dB | 2.5 to 3.5 dB | ctle |
| ctle | eye compression low / mid / high | 5.6 / 0.3 / 3.3 % | 6.1 / 0.3 / 3.4 % | 5.7 / 0.3 / 4.3 % | <= 10 % | ctle |
| ctle | output common mode (target 0.625 vdd) | 0.7505 V | 0.7199 V | 0.7820 V | +-25 mV | ctle |
| ctle | power, input capacitance | 1.57 mW, 16.3 fF | 1.27 mW, 16.0 fF | 1.93 mW, 16.7 fF | 3 mW, 20 fF | ctle |
| thdac | largest step at the slicer input | 4.627 mV | 4.378 mV | 4.859 mV | row <= 5 mV (design 4.3 to 4.9) | thdac |
| thdac | reach up / down at the slicer input | 289.9 / 294.5 mV | 275.4 / 279.8 mV | 304.0 / 308.8 mV | row >= 150 mV | thdac |
| thdac | power | 80 uW | 65 uW | 99 uW | 150 uW | thdac |
| slicer | clock-to-q rise / fall | 320 / 307 ps | 463 / 445 ps | 220 / 211 ps | 300 ps at ss | slicer |
| slicer | resolve 5 mV | 272 ps | 392 ps | 190 ps | 250 ps at ss | slicer |
| slicer | aperture delay after the clock's crossing | 35.6 ps | 49.5 ps | 25.5 ps | | slicer |
| slicer | power at 1 GHz (own supply) | 108 uW | 94 uW | 124 uW | 150 uW | slicer |
| slicer + thdac | threshold error after trim, worst of six samples | 2.15 mV | 2.02 mV | 2.41 mV | row <= 12 mV | offset |
| slicer + thdac | raw offset, six samples (sigma) | -30.7 to +31.0 mV (22.2) | -31.2 to +30.4 mV (21.9) | -32.4 to +32.3 mV (23.4) | 8 mV sigma (budget) | offset |
| dline | largest step between adjacent codes | 18.9 ps | 39.2 ps | 12.6 ps | row <= 40 ps | dline |
| dline | range, code 0 to 63 | 942 ps | 1384 ps | 577 ps | row >= 500 ps | dline |
| dline | worst duty error over codes | 8.0 ps | 109.4 ps | 6.6 ps | 5 ps | dline |
| dline | pad to ck_e at code 0 | 1273 ps | 1770 ps | 962 ps | excess <= 450 ps at ss (R6) | dline |
| dline | code steps up and down, bits skewed: extra / missing / runt edges | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 | dline_step |
| clkrx | delay, pad core to out (mean over codes) / duty change | 205 ps / 6.3 ps | 246 ps / 9.2 ps | 181 ps / 19.4 ps | 150 ps / 5 ps | dline |
| clkgen | ck_e against ck_o skew | 3.5 ps | 5.5 ps | 2.0 ps | 5 ps | demux |
| clkgen | insertion delay in to ck_e | 176 ps | 243 ps | 131 ps | | demux |
| demux4 | samples wrong at ck250 / setup slack of the retiming flop | 0 / 657 ps | 0 / 622 ps | 0 / 666 ps | 0 / >= 100 ps | demux |
| clkgen + 2 demux4 | power | 1.04 mW | 0.90 mW | 1.20 mW | | demux |

The delay code is Gray-coded (c = k xor (k >> 1), c0 the least significant bit); the threshold
code is binary, threshold = (code - 64) x step at the slicer input.

Device count: pad_esd 3 (and a pad-metal capacitor), ctle 12 MOS + 13 rppd + 4 cmim, thdac 30 MOS +
34 rppd + 2 cmim (x6), slicer 29 MOS (x6), demux4 84 MOS (x6), clkrx 13 MOS + 6 rppd + 1 cmim,
dline 536 MOS + 63 cmim, clkgen 52 MOS.
