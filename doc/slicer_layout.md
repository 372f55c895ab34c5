# Slicer layout

The slicer of `ip/slicer.sp` is drawn by `layout/slicer.py` with the kit's `sg13_lv_nmos` and
`sg13_lv_pmos` PCells, one finger each at the schematic's W and L. You build it with

    make layout

(or `klayout -zz -r layout/slicer.py`), which writes `build/layout/slicer.gds` and this page's
picture from that GDS. Only the script is committed.

![slicer layout](slicer_layout.png)

## Floorplan

The cell is 16.60 um wide and 15.51 um high (257 um2). It has two tiers that share the vdd rail
in the middle and one n-well around it. The lower tier holds the integrator, the upper tier the
latch, its buffers, the output drives and the keeper.

In the lower tier every device is turned by 90 degrees, so that its source and drain strips run
along x. From the bottom up:

| row | active from y (um) | right half, from the axis out |
|---|---|---|
| tail | 1.60 | xmtail (w = 8 um), centred on the axis |
| input | 2.70 | xmi2 (inn), xmt1 (thp) |
| precharge | 4.40 | xmr2 (clk) |

The input drains (xp) are one Metal1 plate. A Metal2 riser at x = 4.1 um takes xp to its
precharge device, and a second one at x = 2.04 um takes it up to the gate of column A. Each input
source reaches the tail's drain strip through Via1, a Metal2 jumper and Via1.

In the upper tier six upright columns stand on each side. The pmos devices hang from a common
top edge over the vdd rail and the nmos devices stand on a common bottom edge under the top vss
rail. Every column has its sources on the left strip and its drains on the right one, except the
keeper, whose drain faces the output column. Between the two rows a channel with seven bands
(0 to 6, from the bottom) carries the gate contacts and the crossings:

| column | x (um) | pmos (gate) | nmos (gate) |
|---|---|---|---|
| B | 0.60 | xms2, supply cut (rq) | xmc2, cross-coupled (lq) |
| A | 1.80 | xmu2, pull-up (xp) | xmd2, reset (xp) |
| C | 3.10 | xmbb2, first buffer (lqb) | xmbb1 (lqb) |
| D | 4.30 | xmbb4, second buffer (dqb) | xmbb3 (dqb) |
| E | 5.55 | xmbu, output pull-up (dqb) | xmbd, output pull-down (rq) |
| F | 6.80 | xmk3, keeper (q) | xmk4 (q) |

The latch node lqb is the drain strip of column A, which runs through the channel. The drain of
xmc2 joins it on band 6, and the drain of the cut xms2 joins the source of xmu2 (sqb) by a short
Metal1 bar beside the pmos. The latch stands next to the axis, so that its crossing is the
shortest one.

## Symmetry

The left half is the mirror of the right half, with each net exchanged for its partner (xn and
xp, lq and lqb, sq and sqb, dq and dqb, rq and rqb, q and qb, inp and inn, thn and thp). Three
pairs cross the axis in Metal2:

| pair | from | to | bands |
|---|---|---|---|
| rq, rqb | second buffer's drain | the other half's cut gate and output pull-down gate | 2 and 1 |
| lq, lqb | latch node | the other half's cross-coupled gate | 4 and 3 |
| q, qb | output drain | the other half's keeper gate | 6 and 5 |

Each net of a pair runs on the upper band on its own side and on the lower band on the other
side, so that both nets of a pair see the same neighbours. On the axis the net from the left
jogs down in Metal2 and its partner hops over it in Metal3. The hop adds about 0.06 fF, which
the net from the left makes up by starting further out on its own band (0.29 um for lq, 0.6 um
for rq). q and qb are left 0.08 fF apart. The clock leaves the tail gate at both ends and runs in
Metal2 outside the core to the precharge gates, and a Metal3 bar over the bottom rail joins both
halves on the axis.

Extracted wiring capacitance (capacitance only, `signoff run signoff/slicer.toml --only
drc,lvs,pex`, netlist `build/signoff/slicer/netlists/slicer.spice`):

| pair | wiring (fF) | coupling to clk (fF) | coupling within the pair (fF) |
|---|---|---|---|
| xn / xp | 2.14 / 2.14 | 0.079 / 0.079 | 0.078 |
| lq / lqb | 3.50 / 3.50 | none | 0.48 |
| sq / sqb | 0.45 / 0.45 | none | none |
| dq / dqb | 2.17 / 2.17 | 0.016 / 0.016 | none |
| rq / rqb | 4.52 / 4.52 | 0.003 / 0.003 | 1.77 |
| q / qb | 5.24 / 5.32 | 0.001 / 0.001 | 2.38 |

Across the integrator and the latch the couplings match too: lq to xp and lqb to xn are 0.024 fF
each, lq to xn and lqb to xp 0.187 fF each. The clock has 3.24 fF, the tail 2.48 fF, each data
input 0.52 fF and each threshold input 0.50 fF. The whole cell has 31.6 fF of wiring
(`slicer.wiring_fF`).

Note that the latch refers a capacitance difference between lq and lqb to its input at about
60 mV per fF. A first drawing with the crossing pairs on one band each left lq 0.05 fF above lqb
and decided +2.5 mV as a 0, which is why the pairs are twisted and balanced.

## Decisions

The row slicer_decisions is met at every corner on the extracted netlist
(`signoff run signoff/slicer.toml`, bench `benches/slicer_decisions.sp`):

| corner | wrong_decisions | latest settling of q and qb (ps after the sampling edge) |
|---|---|---|
| tt | 0 | 355 |
| ss | 0 | 505 |
| ff | 0 | 254 |

The settling limit is 800 ps.

The slicer bench (`signoff sim signoff/andeye.toml slicer --corner tt,ss,ff` and `signoff sim
benches/crossed.toml slicer --corner ...`) on the extracted netlist, with the clock through
clkgen's driver and its 145 fF load:

| corner | latch_tau_ps | resolve_1mv_ps | resolve_ps (5 mV) | ckq_ps | aperture_ps | power_uw | clk_cap_ff | errors |
|---|---|---|---|---|---|---|---|---|
| tt | 22.6 | 252 | 215 | 350 | 34.7 | 144.9 | 16.8 | 0 |
| ss | 33.9 | 361 | 305 | 503 | 51.5 | 129.2 | 17.2 | 0 |
| ff | 17.2 | 184 | 156 | 247 | 22.9 | 164.6 | 12.8 | 0 |
| ss_cold | 26.7 | 333 | 290 | 496 | 69.9 | 123.4 | 17.1 | 0 |
| ff_hot_low | 25.2 | 250 | 208 | 317 | 24.4 | 141.1 | 16.0 | 0 |
| ss_fast_rc | 33.9 | 361 | 305 | 503 | 51.5 | 129.2 | 17.2 | 0 |
| ff_slow_rc | 17.2 | 184 | 156 | 247 | 22.9 | 164.5 | 12.8 | 0 |
| sf_hot_low | 29.7 | 301 | 252 | 397 | 40.8 | 135.6 | 16.9 | 0 |
| fs_hot_low | 28.9 | 304 | 256 | 404 | 29.7 | 133.7 | 17.6 | 0 |

latch_tau_ps is the difference of the mean times at which lq and lqb are vdd/2 apart after a
1 mV and a 10 mV input, over ln 10. The bench stops with an error if a 1 mV or 10 mV decision is
wrong or not resolved within 450 ps of the clock's rising crossing.

## Ports

Every port is labelled in the top cell, on the metal it is reached by:

| port | layer | place |
|---|---|---|
| inp, inn | Metal3 | stubs under the data gates' contacts, x = -0.30 and +0.30 um |
| thn, thp | Metal3 | stubs under the threshold gates' contacts, x = -5.54 and +5.54 um |
| clk | Metal3 | bar over the bottom rail, labelled on the axis |
| q, qb | Metal3 | stubs on the output drains, x = -6.21 and +6.21 um, band 4 |
| vss | Metal1 | bottom rail |
| vdd | Metal1 | middle rail |

## Checks

`signoff run signoff/slicer.toml` runs the kit's DRC deck, LVS against `ip/slicer.sp` (31
devices and 9 ports), the capacitance extraction, slicer_decisions at tt, ss and ff, and the
planted fault. The schematic carries no wire capacitors, because the layout carries the wires.

The planted fault `tests/faults/slicer_layout_tail_via.patch` leaves out the Via1 that joins
each input jumper to the tail's drain strip. The four input sources then float off the tail, and
LVS fails (`signoff run signoff/slicer.toml --only faults`).
