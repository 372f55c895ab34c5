# Slicer layout

The slicer of `ip/slicer.sp` is drawn by `layout/slicer.py` with the kit's `sg13_lv_nmos` and
`sg13_lv_pmos` PCells, one finger each at the schematic's W and L. You build it with

    $PYTHON_EXE layout/slicer.py

(or `klayout -zz -r layout/slicer.py`), which writes `build/layout/slicer.gds` and this page's
picture from that GDS. Only the script is committed.

![slicer layout](slicer_layout.png)

## Floorplan

The cell is 13.60 um wide and 14.86 um high (202 um2). It has two tiers that share the vdd rail
in the middle and one n-well around it. The lower tier holds the StrongARM itself, so that its
regenerative nodes stay short. The upper tier holds the buffers, the output drivers and the
keepers, whose wires matter less.

In the lower tier every device is turned by 90 degrees, so that its source and drain strips run
along x and each row's drain strip faces the next row's source strip. From the bottom up:

| row | active from y (um) | right half, from the axis out |
|---|---|---|
| tail | 1.60 | xmtail (w = 8 um), centred on the axis |
| input | 2.70 | xmi2 (inn), xmt1 (thp) |
| latch nmos | 3.75 | xmn2 (on) |
| latch pmos | 5.45 | xmp2 (on), xmr2 (clk), xmr4 (clk) |

The input drains and the latch source (xp) are one Metal1 plate between the input and latch rows.
The latch drain, the pull-up drain and the reset drain (op) are joined by one Metal1 stub and the
pull-up strips. Each input source reaches the tail's drain strip through Via1, a Metal2 jumper and
Via1. The xmr4 drain rises to xp in Metal2 just outside the latch nmos. The data and latch gates
are contacted at their inner ends, 0.30 um from the axis, and the clock gates at their outer ends.

In the upper tier four upright columns stand on each side. The pmos devices hang from a common
top edge over the vdd rail and the nmos devices stand on a common bottom edge under the top vss
rail. Between them a channel with four bands (0 to 3, from the bottom) carries the gate contacts
and the crossings:

| column | x (um) | pmos (gate) | nmos (gate) |
|---|---|---|---|
| keeper | 0.30 | xmk3 (q) | xmk4 (q) |
| output | 1.60 | xmbu (rnb) | xmbd (sn) |
| first buffer | 2.73 | xmbb2 (op) | xmbb1 (op) |
| second buffer | 4.00 | xmbb4 (rn) | xmbb3 (rn) |

The first buffer's gate is contacted under its pmos, so that op rises only 3.3 um in Metal2 from
the reset drain. The top vss rail is tied to the bottom one by a Metal2 strap at each edge.

## Symmetry

The left half is the mirror of the right half, with each net exchanged for its partner (xn and
xp, on and op, sn and rn, snb and rnb, q and qb, inp and inn, thn and thp). Only the crossings
break the mirror:

- on and op cross between the latch rows on two short Metal1 lines, on at y = 4.8 um from its
  drains at -x to the Metal2 gate tie at +0.30 um, op at y = 5.2 um from its drains at +x to the
  tie at -0.30 um. The two lines are mirror images of each other, one 0.4 um higher.
- q and qb cross the keepers in Metal1 on bands 1 and 2, to pads on the same two bands.
- sn and rn cross to the output pull-down gates in Metal2 on bands 2 and 3. Bands 2 and 3 sit
  0.3 um higher than an even pitch, because at 0.5 um pitch the pad of rn, next to the pull-up
  pad of snb, gave rn 0.23 fF more than sn.

The clock leaves the tail gate at both ends and runs in Metal2 outside the core to the reset
gates of its own half. A Metal3 bar over the bottom rail joins both halves on the axis, so no
clock wire passes between the latch nodes.

Extracted wiring capacitance (capacitance only, `signoff run signoff/slicer.toml --only
drc,lvs,pex`, netlist `build/signoff/slicer/netlists/slicer.spice`):

| pair | wiring (fF) | coupling to clk (fF) | coupling within the pair (fF) |
|---|---|---|---|
| xn / xp | 1.37 / 1.37 | 0.099 / 0.099 | 0.021 |
| on / op | 2.98 / 2.98 | 0.044 / 0.044 | 0.81 |
| sn / rn | 2.56 / 2.60 | none | 0.74 |
| snb / rnb | 1.24 / 1.27 | 0.002 / 0.002 | 0.003 |
| q / qb | 1.97 / 1.95 | none | 0.39 |

Across the latch the couplings match too: on to xp and op to xn are 0.043 fF each, and on to xn
and op to xp are 0.383 fF each (mostly the latch devices' own strips). The clock has 4.64 fF,
the tail 2.47 fF, each data input 0.53 fF and each threshold input 0.50 fF. The whole cell has
22.97 fF of wiring (`slicer.wiring_fF`). The earlier floorplan, with one nmos and one pmos row
far apart, had 53.7 fF, with 8.3 fF on on and op, and lost six decisions at ss.

## Decisions

The row slicer_decisions is met at every corner on the extracted netlist
(`signoff sim signoff/slicer.toml slicer --corner C`, bench `benches/slicer_decisions.sp`):

| corner | wrong_decisions | latest settling of q and qb (ps after the sampling edge) |
|---|---|---|
| tt | 0 | 331 |
| ss | 0 | 488 |
| ff | 0 | 224 |

The settling limit is 800 ps. The same bench on the schematic without wire capacitance settles
in 474 ps at ss, so the drawn wires cost 14 ps there.

## Ports

Every port is labelled in the top cell, on the metal it is reached by:

| port | layer | place |
|---|---|---|
| inp, inn | Metal3 | stubs under the data gates' contacts, x = -0.30 and +0.30 um |
| thn, thp | Metal3 | stubs under the threshold gates' contacts, x = -5.54 and +5.54 um |
| clk | Metal3 | bar over the bottom rail, labelled on the axis |
| q, qb | Metal3 | stubs on the output drains, x = -1.75 and +1.75 um, band 0 |
| vss | Metal1 | bottom rail |
| vdd | Metal1 | middle rail |

## Checks

`signoff run signoff/slicer.toml --only drc,lvs,pex` runs the kit's DRC deck, LVS against
`ip/slicer.sp` (29 devices and 9 ports) and the capacitance extraction. LVS needs the schematic
without its two wire capacitors (cwon, cwop), because the layout now carries those wires.

The planted fault `tests/faults/slicer_layout_tail_via.patch` leaves out the Via1 that joins
each input jumper to the tail's drain strip. The four input sources then float off the tail, and
LVS fails (`signoff run signoff/slicer.toml --only faults`).
