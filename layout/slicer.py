# andeye slicer layout
import os
import sys

import klayout.db as db

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
GDS = "build/layout/slicer.gds"
PNG = "doc/slicer_layout.png"

# Load the kit's PCells
if db.Library.library_by_name("SG13_dev") is None:
    sys.path.append(KIT + "/python")
    sys.path.append(KIT + "/python/pycell4klayout-api/source/python")
    import sg13g2_pycell_lib  # noqa: F401

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("slicer")
L = {name: ly.layer(n, d) for name, (n, d) in {
    "act": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1pin": (8, 2), "m1txt": (8, 25), "m3pin": (30, 2), "m3txt": (30, 25)}.items()}

# Lower tier: the integrator, devices turned (name, kind, w, inner active edge, row), right half
# The left half is the mirror, with each net exchanged for its partner (xp and xn, lqb and lq).
Y_TAIL, Y_IN, Y_P = 1.6, 2.7, 4.4
GATE = 0.405
CORE = [("xmi2", "nmos", 2, 0.65, Y_IN), ("xmt1", "nmos", 2, 3.19, Y_IN), ("xmr2", "pmos", 1, 3.60, Y_P)]
XP_RISER = 4.1
CLK_X = 6.0

# Upper tier: upright columns (name, x, pmos w and l, nmos w and l), right half, from the axis out
# B holds the supply cut and the cross-coupled nmos, A the pull-up and the reset, C and D the
# buffers, E the output drives and F the keeper.
VDD_RAIL = (Y_P + 1.15, Y_P + 2.15)
P_TOP = VDD_RAIL[1] + 2.45
COLS = [("B", 0.6, (1.5, 0.13), (1.5, 0.13)), ("A", 1.8, (1, 0.13), (0.5, 0.13)),
        ("C", 3.1, (0.6, 0.13), (0.4, 0.13)), ("D", 4.3, (0.8, 0.13), (0.5, 0.13)),
        ("E", 5.55, (1.2, 0.13), (0.8, 0.13)), ("F", 6.8, (0.3, 0.26), (0.3, 0.26))]
BAND = [P_TOP + 0.35 + 0.5 * k for k in range(7)]
N_BOT = BAND[6] + 0.35
VSS_TOP = (N_BOT + 1.75, N_BOT + 2.75)
HALF = 8.3
VSS_STRAP = 8.05
XP_UP = 2.04
HOP = 0.55
BAL_R, BAL_L, BAL_Q = 0.6, 0.29, 0


def um(v):
    return int(round(v * 1000))


def box(layer, x1, y1, x2, y2, mirror=True):
    top.shapes(L[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))
    if mirror:
        top.shapes(L[layer]).insert(db.Box(um(-max(x1, x2)), um(min(y1, y2)), um(-min(x1, x2)), um(max(y1, y2))))


def via(kind, x, y, mirror=True, along="y"):
    # Draw a via with its pads, the lower pad's endcaps along the wire below
    lower, upper = {"v1": ("m1", "m2"), "v2": ("m2", "m3")}[kind]
    box(kind, x - 0.095, y - 0.095, x + 0.095, y + 0.095, mirror)
    side, end = (0.105 if lower == "m1" else 0.1), 0.145
    if along == "y":
        box(lower, x - side, y - end, x + side, y + end, mirror)
    else:
        box(lower, x - end, y - side, x + end, y + side, mirror)
    box(upper, x - 0.145, y - 0.1, x + 0.145, y + 0.1, mirror)


def vwire(layer, x, y1, y2, mirror=True):
    box(layer, x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145, mirror)


def hwire(layer, y, x1, x2, mirror=True):
    half = 0.08 if layer == "m1" else 0.1
    box(layer, min(x1, x2) - 0.145, y - half, max(x1, x2) + 0.145, y + half, mirror)


def pad(x, y, mirror=True):
    # Contact a gate with poly, contact and Metal1, all centred on (x, y)
    box("poly", x - 0.155, y - 0.155, x + 0.155, y + 0.155, mirror)
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, mirror)
    box("m1", x - 0.155, y - 0.155, x + 0.155, y + 0.155, mirror)


def place(kind, w, l, trans):
    cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M90) * trans))
    return cell


def geometry(cell):
    # Read the strips' and the gate's span across the finger from the PCell
    strips = sorted((p.bbox().left, p.bbox().right) for p in db.Region(cell.begin_shapes_rec(L["m1"])).merged().each())
    gate = db.Region(cell.begin_shapes_rec(L["poly"])).bbox()
    return [(a + b) / 2000 for a, b in strips], (gate.left / 1000, gate.right / 1000)


def port(text, x, y, down=0.5):
    # Lift a net from Metal1 to a labelled Metal3 stub
    via("v1", x, y, mirror=False)
    vwire("m2", x, y, y - down, mirror=False)
    via("v2", x, y, mirror=False)
    vwire("m3", x, y, y - down, mirror=False)
    label(text, "m3", x, y - down / 2)


def label(text, layer, x, y):
    pin, txt = (("m1pin", "m1txt") if layer == "m1" else ("m3pin", "m3txt"))
    top.shapes(L[pin]).insert(db.Box(um(x - 0.1), um(y - 0.1), um(x + 0.1), um(y + 0.1)))
    top.shapes(L[txt]).insert(db.Text(text, db.Trans(um(x), um(y))))


print("slicer layout: integrator")

# Place the integrator devices turned, so their strips run along x and the stack is short
for name, kind, w, x0, y0 in CORE:
    place(kind, w, 0.13, db.Trans(db.Trans.R90, um(x0 + w), um(y0)))

# Contact the data gates near the axis and the threshold gates at the outer ends
box("poly", 0.30, Y_IN + GATE - 0.065, 0.50, Y_IN + GATE + 0.065)
box("poly", 5.34, Y_IN + GATE - 0.065, 5.54, Y_IN + GATE + 0.065)
pad(0.30, Y_IN + GATE)
pad(5.54, Y_IN + GATE)
box("poly", 4.75, Y_P + GATE - 0.065, 4.80, Y_P + GATE + 0.065)
pad(4.95, Y_P + GATE)

# Join xp across the input drains in one Metal1 plate
box("m1", 0.65, Y_IN + 0.58, 5.19, Y_IN + 0.74)

# Join the precharge source to the vdd rail
box("m1", 3.60, Y_P + 0.58, 4.60, VDD_RAIL[0] + 0.1)

# Lift xp to its precharge device
via("v1", XP_RISER, Y_IN + 0.66, along="x")
via("v1", XP_RISER, Y_P + 0.15, along="x")
vwire("m2", XP_RISER, Y_IN + 0.66, Y_P + 0.15)

# Draw the tail on the axis, turned so that both halves see it alike
tail = ly.create_cell("nmos", "SG13_dev", {"w": "8u", "l": "0.13u", "ng": "1"})
top.insert(db.CellInstArray(tail.cell_index(), db.Trans(db.Trans.R90, um(4.0), um(Y_TAIL))))
box("m1", -3.93, 0.9, 3.93, Y_TAIL + 0.23, mirror=False)
yg = Y_TAIL + GATE
box("poly", 4.0, yg - 0.065, 4.2, yg + 0.065)
box("poly", 4.2, yg - 0.155, 4.5, yg + 0.155)
box("cont", 4.27, yg - 0.08, 4.43, yg + 0.08)
box("m1", 4.2, yg - 0.155, 4.5, yg + 0.155)
via("v1", 4.35, yg)

# Join each input source to the tail's drain strip
for x in (1.65, 3.6):
    vwire("m2", x, Y_TAIL + 0.66, Y_IN + 0.15)
    via("v1", x, Y_IN + 0.15)
    via("v1", x, Y_TAIL + 0.66)

# Route the clock outside the core, from the tail gate to the precharge gates
via("v1", 4.95, Y_P + GATE)
hwire("m2", yg, 4.35, CLK_X)
hwire("m2", Y_P + GATE, 4.95, CLK_X)
vwire("m2", CLK_X, 0.5, Y_P + GATE)
via("v2", CLK_X, 0.5)
hwire("m3", 0.5, -CLK_X, CLK_X, mirror=False)

print("slicer layout: latch, buffers and outputs")

# Place the upright columns, pmos hanging from P_TOP and nmos standing on N_BOT
# Every column has its sources on the left strip and its drains on the right one, except the
# keeper F, whose drain faces the output column.
STRIP, GATE_X = {}, {}
for name, x0, (wp, lp), (wn, ln) in COLS:
    pcell = place("pmos", wp, lp, db.Trans(um(x0), um(P_TOP - wp)))
    place("nmos", wn, ln, db.Trans(um(x0), um(N_BOT)))
    (s1, s2), (g1, g2) = geometry(pcell)
    STRIP[name] = (x0 + s1, x0 + s2)
    GATE_X[name] = (x0 + g1, x0 + g2)


def rail_sources(name, wp, wn, left=True, pmos=True, nmos=True):
    # Take a column's source strips to the vdd rail below and the vss rail above
    x = STRIP[name][0 if left else 1]
    if pmos:
        box("m1", x - 0.08, VDD_RAIL[1] - 0.1, x + 0.08, P_TOP - wp + 0.01)
    if nmos:
        box("m1", x - 0.08, N_BOT + wn - 0.01, x + 0.08, VSS_TOP[0] + 0.1)


def drain_through(name, left=False):
    # Join a column's pmos and nmos drains across the channel
    x = STRIP[name][0 if left else 1]
    box("m1", x - 0.08, P_TOP - 0.01, x + 0.08, N_BOT + 0.01)


def gate_through(name, wp):
    x1, x2 = GATE_X[name]
    box("poly", x1, P_TOP - wp, x2, N_BOT)


WIDTH = {name: (wp, wn) for name, x0, (wp, lp), (wn, ln) in COLS}
for name in "BCDEF":
    rail_sources(name, *WIDTH[name], left=name != "F")
rail_sources("A", *WIDTH["A"], pmos=False)
for name in "ACDEF":
    drain_through(name, left=name == "F")
for name in "ACDF":
    gate_through(name, WIDTH[name][0])

# Pad each gate towards its source side, clear of the drain strip in the channel
PAD = {name: x0 + (0.60 if name == "F" else 0.24) for name, x0, p, n in COLS}

# Join the supply cut's drain to the pull-up's source
b_right, a_left = STRIP["B"][1], STRIP["A"][0]
box("m1", b_right - 0.08, P_TOP - 0.58, a_left + 0.08, P_TOP - 0.42)

# Take the cross-coupled nmos drain down to band 6 and over to the latch node
box("m1", b_right - 0.08, BAND[6], b_right + 0.08, N_BOT + 0.01)
hwire("m1", BAND[6], b_right, STRIP["A"][1])

# Lift xp from the input drains to the pull-up and reset gate on band 0
pad(PAD["A"], BAND[0])
via("v1", XP_UP, Y_IN + 0.66, along="x")
vwire("m2", XP_UP, Y_IN + 0.66, BAND[0])
via("v1", PAD["A"], BAND[0])

# Take lqb on to the first buffer on band 3, dqb on to the second on band 0
pad(PAD["C"], BAND[3])
hwire("m1", BAND[3], STRIP["A"][1], PAD["C"])
pad(PAD["D"], BAND[0])
hwire("m1", BAND[0], STRIP["C"][1], PAD["D"])

# Take dqb to the output pull-up gate in Metal2 on band 0
pad(PAD["E"], BAND[0])
via("v1", STRIP["C"][1], BAND[0])
via("v1", PAD["E"], BAND[0])
hwire("m2", BAND[0], STRIP["C"][1], PAD["E"])

# Join the output drains to the keeper's drain on band 3
hwire("m1", BAND[3], STRIP["E"][1], STRIP["F"][0])

print("slicer layout: crossings")

# Split the gates of B (cut on band 1, cross-coupled nmos from band 3) and E (pull-up on band 0,
# pull-down from band 1)
for name, band_p, band_n in (("B", 1, 3), ("E", 0, 1)):
    x1, x2 = GATE_X[name]
    box("poly", x1, P_TOP, x2, BAND[band_p] + 0.155)
    box("poly", x1, BAND[band_n] - 0.155, x2, N_BOT)
for x, band in ((PAD["B"], 1), (PAD["B"], 3), (PAD["E"], 1)):
    pad(x, BAND[band])
    via("v1", x, BAND[band])


def cross(start, ends, band_out, band_in, balance):
    # Cross a pair on the axis, each net on band_out on its own side and on band_in on the other
    # The net from the left jogs down in Metal2 on the axis; its partner hops over it in Metal3.
    # Both run 0.15 um past their last gate, so that the short end keeps the Metal2 area. The net
    # from the left starts a balance further out, which matches the capacitance of the hop.
    via("v1", -start, BAND[band_out], mirror=False)
    hwire("m2", BAND[band_out], -start - balance, 0, mirror=False)
    vwire("m2", 0, BAND[band_out], BAND[band_in], mirror=False)
    hwire("m2", BAND[band_in], 0, max(ends) + 0.15, mirror=False)
    via("v1", start, BAND[band_out], mirror=False)
    hwire("m2", BAND[band_out], start, HOP, mirror=False)
    via("v2", HOP, BAND[band_out], mirror=False)
    hwire("m3", BAND[band_out], HOP, -HOP, mirror=False)
    vwire("m3", -HOP, BAND[band_out], BAND[band_in], mirror=False)
    via("v2", -HOP, BAND[band_in], mirror=False)
    hwire("m2", BAND[band_in], -HOP, -max(ends) - 0.15, mirror=False)


# Cross rq and rqb from the second buffers to the cut and output gates, lq and lqb from the
# latch nodes to the cross-coupled gates, q and qb from the output drains to the keeper gates
# Each net of a pair runs on both bands, half its length each, so that the pair sees its
# neighbours alike.
cross(STRIP["D"][1], (PAD["B"], PAD["E"]), 2, 1, BAL_R)
cross(STRIP["A"][1], (PAD["B"],), 4, 3, BAL_L)
pad(PAD["F"], BAND[5])
via("v1", PAD["F"], BAND[5])
cross(STRIP["E"][1], (PAD["F"],), 6, 5, BAL_Q)

print("slicer layout: rails, wells and ports")

# Draw the rails, the vss straps, taps and the n-well
box("m1", -HALF, 0.0, HALF, 1.0, mirror=False)
box("m1", -HALF, VDD_RAIL[0], HALF, VDD_RAIL[1], mirror=False)
box("m1", -HALF, VSS_TOP[0], HALF, VSS_TOP[1], mirror=False)
box("nwell", -HALF, Y_P - 0.45, HALF, P_TOP + 0.6, mirror=False)
box("psd", -(COLS[-1][1] + 1.12), P_TOP - 1.8, COLS[-1][1] + 1.12, P_TOP + 0.3, mirror=False)
for y in (0.5, sum(VSS_TOP) / 2):
    via("v1", VSS_STRAP, y)
vwire("m2", VSS_STRAP, 0.5, sum(VSS_TOP) / 2)
ptap = ly.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
ntap = ly.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
for x in (-HALF + 1.0, HALF - 1.0):
    top.insert(db.CellInstArray(ptap.cell_index(), db.Trans(um(x - 0.5), 0)))
    top.insert(db.CellInstArray(ptap.cell_index(), db.Trans(um(x - 0.5), um(VSS_TOP[0]))))
    top.insert(db.CellInstArray(ntap.cell_index(), db.Trans(um(x - 0.5), um(VDD_RAIL[0]))))
for x in (-2.0, 2.0):
    top.insert(db.CellInstArray(ptap.cell_index(), db.Trans(um(x - 0.5), 0)))

# Label the ports on metal
label("vss", "m1", 0, 0.5)
label("vdd", "m1", 0, sum(VDD_RAIL) / 2)
label("clk", "m3", 0, 0.5)
for text, x, y in (("inn", 0.30, Y_IN + GATE), ("inp", -0.30, Y_IN + GATE), ("thp", 5.54, Y_IN + GATE),
                   ("thn", -5.54, Y_IN + GATE), ("qb", STRIP["E"][1], BAND[4]), ("q", -STRIP["E"][1], BAND[4])):
    port(text, x, y)

# Write the GDS and the picture
os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)
bbox = top.dbbox()
print(f"slicer layout: {bbox.width():.2f} x {bbox.height():.2f} um, {GDS}")

try:
    import klayout.lay as lay
except ImportError:
    lay = None
if lay is not None:
    view = lay.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(KIT + "/tech/sg13g2.lyp")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(PNG, 600, 640)
    print(f"slicer layout: picture {PNG}, {os.path.getsize(PNG)} bytes")
