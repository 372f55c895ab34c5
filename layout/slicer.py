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

# Core rows, devices turned (name, kind, w, inner active edge, row), right half
# The left half is the mirror, with each net exchanged for its partner (xp and xn, op and on).
Y_TAIL, Y_IN, Y_N, Y_P = 1.6, 2.7, 3.75, 5.45
GATE = 0.405
CORE = [("xmi2", "nmos", 2, 0.65, Y_IN), ("xmt1", "nmos", 2, 3.19, Y_IN),
        ("xmn2", "nmos", 3, 0.65, Y_N),
        ("xmp2", "pmos", 1, 0.65, Y_P), ("xmr2", "pmos", 1.2, 2.19, Y_P), ("xmr4", "pmos", 1, 3.60, Y_P)]
# Latch crossing, risers and clock
Y1, Y2 = 4.8, 5.2
OP_STUB, OP_RISER = 0.75, 3.3
XP_RISER = 4.1
CLK_X = 6.0

# Buffer and latch columns above the vdd rail (name, x, pmos w and l, nmos w and l), right half
VDD_RAIL = (6.6, 7.6)
P_TOP = 10.05
# Bands 2 and 3 sit 0.3 um higher, so that the pads of rn and sn are equally far from the
# pull-up pads. At an even 0.5 um pitch rn had 0.23 fF more than sn.
BAND = [P_TOP + 0.35 + 0.5 * k + 0.3 * (k > 1) for k in range(4)]
N_BOT = BAND[3] + 0.35
VSS_TOP = (13.8, 14.8)
COLS = [("keep", 0.3, (0.3, 0.26), (0.3, 0.26)), ("out", 1.6, (2, 0.13), (1, 0.13)),
        ("inv1", 2.73, (0.8, 0.13), (0.5, 0.13)), ("inv2", 4.0, (1.2, 0.13), (0.8, 0.13))]
HALF = 6.8
VSS_STRAP = 6.55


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


print("slicer layout: core")

# Place the core devices turned, so their strips run along x and the stack is short
for name, kind, w, x0, y0 in CORE:
    place(kind, w, 0.13, db.Trans(db.Trans.R90, um(x0 + w), um(y0)))

# Contact the core gates at the active ends, the data and latch gates near the axis
box("poly", 0.30, Y_IN + GATE - 0.065, 0.50, Y_IN + GATE + 0.065)
box("poly", 5.34, Y_IN + GATE - 0.065, 5.54, Y_IN + GATE + 0.065)
pad(0.30, Y_IN + GATE)
pad(5.54, Y_IN + GATE)
for y in (Y_N, Y_P):
    box("poly", 0.30, y + GATE - 0.065, 0.50, y + GATE + 0.065)
    pad(0.30, y + GATE)
box("poly", 4.75, Y_P + GATE - 0.065, 4.80, Y_P + GATE + 0.065)
pad(4.95, Y_P + GATE)

# Join xp, from the input drains to the latch source, in one Metal1 plate
box("m1", 0.65, Y_IN + 0.58, 3.65, Y_N + 0.23)
box("m1", 3.65, Y_IN + 0.58, 5.19, Y_IN + 0.74)

# Join op from the latch drain to the pull-up and reset drains
box("m1", 1.65, Y_P + 0.07, 2.19, Y_P + 0.23)
box("m1", OP_STUB - 0.08, Y_N + 0.58, OP_STUB + 0.08, Y_P + 0.23)

# Join the pull-up sources to the vdd rail
box("m1", 0.65, Y_P + 0.58, 4.60, VDD_RAIL[0] + 0.1)

# Lift xp to its reset device
via("v1", XP_RISER, Y_IN + 0.66, along="x")
via("v1", XP_RISER, Y_P + 0.15, along="x")
vwire("m2", XP_RISER, Y_IN + 0.66, Y_P + 0.15)

# Tie each latch gate pair, on at +x and op at -x
vwire("m2", 0.30, Y_N + GATE, Y_P + GATE)
via("v1", 0.30, Y_N + GATE)
via("v1", 0.30, Y_P + GATE)

# Cross the latch: on from its drains at -x to the gates at +x, op the other way round
hwire("m1", Y1, -OP_STUB, 0.30 - 0.145, mirror=False)
via("v1", 0.30, Y1, mirror=False, along="x")
hwire("m1", Y2, OP_STUB, -0.30 + 0.145, mirror=False)
via("v1", -0.30, Y2, mirror=False, along="x")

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

# Route the clock outside the core, from the tail gate to the reset gates
via("v1", 4.95, Y_P + GATE)
hwire("m2", yg, 4.35, CLK_X)
hwire("m2", Y_P + GATE, 4.95, CLK_X)
vwire("m2", CLK_X, 0.5, Y_P + GATE)
via("v2", CLK_X, 0.5)
hwire("m3", 0.5, -CLK_X, CLK_X, mirror=False)

print("slicer layout: buffers and output latch")

# Place the upright columns, pmos hanging from P_TOP and nmos standing on N_BOT
DRAIN = {}
for name, x0, (wp, lp), (wn, ln) in COLS:
    flip = name == "out"
    trans = db.Trans(db.Trans.M90, um(x0 + (0.81 if lp < 0.2 else 0.94)), 0) if flip else db.Trans(um(x0), 0)
    pcell = place("pmos", wp, lp, db.Trans(0, um(P_TOP - wp)) * trans)
    place("nmos", wn, ln, db.Trans(0, um(N_BOT)) * trans)
    (s1, s2), (g1, g2) = geometry(pcell)
    if flip:
        s1, s2, g1, g2 = 0.81 - s2, 0.81 - s1, 0.81 - g2, 0.81 - g1
    source, drain = (x0 + s2, x0 + s1) if flip else (x0 + s1, x0 + s2)
    DRAIN[name] = drain

    # Take the sources to the rails and join the drains across the channel
    box("m1", source - 0.08, VDD_RAIL[1] - 0.1, source + 0.08, P_TOP - wp + 0.01)
    box("m1", source - 0.08, N_BOT + wn - 0.01, source + 0.08, VSS_TOP[0] + 0.1)
    box("m1", drain - 0.08, P_TOP - 0.01, drain + 0.08, N_BOT + 0.01)

    # Run the gate into the channel, in two parts for the output column
    if flip:
        box("poly", x0 + g1, P_TOP, x0 + g2, BAND[1] + 0.155)
        box("poly", x0 + g1, BAND[2] - 0.155, x0 + g2, N_BOT)
    else:
        box("poly", x0 + g1, P_TOP - wp, x0 + g2, N_BOT)

x_keep, x_out, x_inv1, x_inv2 = (c[1] for c in COLS)
gate_keep, gate_out = x_keep + 0.30, x_out + 0.57
gate_inv1, gate_inv2 = x_inv1 + 0.57, x_inv2 + 0.24
gate_low = P_TOP - COLS[2][2][0] - 0.35

# Contact the first inverter's gate under its pmos, the second one's on band 0, and take rn on
box("poly", x_inv1 + 0.34, gate_low, x_inv1 + 0.47, P_TOP)
pad(gate_inv1, gate_low)
pad(gate_inv2, BAND[0])
box("m1", DRAIN["inv1"] - 0.08, BAND[0] - 0.08, gate_inv2, BAND[0] + 0.08)

# Lift op from the core to the first inverter
via("v1", OP_RISER, Y_P + 0.15)
vwire("m2", OP_RISER, Y_P + 0.15, gate_low)
via("v1", gate_inv1, gate_low)

# Take rnb to the output pull-up gate on band 1
pad(gate_out, BAND[1])
via("v1", DRAIN["inv2"], BAND[1])
via("v1", gate_out, BAND[1])
hwire("m2", BAND[1], gate_out, DRAIN["inv2"])

# Cross the keepers in Metal1, qb on band 1 to the gate at -x and q on band 2 to the gate at +x
pad(-gate_keep, BAND[1], mirror=False)
pad(gate_keep, BAND[2], mirror=False)
hwire("m1", BAND[1], -gate_keep, DRAIN["out"] - 0.065, mirror=False)
hwire("m1", BAND[2], gate_keep, -DRAIN["out"] + 0.065, mirror=False)

# Cross sn and rn in Metal2 to the output pull-down gates, rn on band 2 and sn on band 3
pad(-gate_out, BAND[2], mirror=False)
pad(gate_out, BAND[3], mirror=False)
for y, x_from, x_to in ((BAND[2], DRAIN["inv1"], -gate_out), (BAND[3], -DRAIN["inv1"], gate_out)):
    via("v1", x_from, y, mirror=False)
    via("v1", x_to, y, mirror=False)
    hwire("m2", y, x_from, x_to, mirror=False)

print("slicer layout: rails, wells and ports")

# Draw the rails, the vss straps, taps and the n-well
box("m1", -HALF, 0.0, HALF, 1.0, mirror=False)
box("m1", -HALF, VDD_RAIL[0], HALF, VDD_RAIL[1], mirror=False)
box("m1", -HALF, VSS_TOP[0], HALF, VSS_TOP[1], mirror=False)
box("nwell", -HALF, 5.0, HALF, P_TOP + 0.6, mirror=False)
box("psd", -COLS[-1][1] - 0.99, P_TOP - 2.3, COLS[-1][1] + 0.99, P_TOP + 0.3, mirror=False)
for y in (0.5, sum(VSS_TOP) / 2):
    via("v1", VSS_STRAP, y)
vwire("m2", VSS_STRAP, 0.5, sum(VSS_TOP) / 2)
ptap = ly.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
ntap = ly.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
for x in (-5.8, 5.8):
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
                   ("thn", -5.54, Y_IN + GATE), ("qb", DRAIN["out"], BAND[0]), ("q", -DRAIN["out"], BAND[0])):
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
