# ============================================================================
# ilmix_core.py        Gilbert core drawn from the kit's PCells
# ============================================================================
# klayout -zz -r layout/ilmix_core.py, with KLAYOUT_PATH at the kit's klayout
# folder. Writes build/layout/ilmix_core.gds.

import os

import pya

# ----------------------------------------------------------------------------
# Device sizes in um, as in the block netlists
# ----------------------------------------------------------------------------
# Everything below is placed from these and from the PCells' boxes.

SIZE = {
    "pair":  {"w": 320, "l": 0.5, "ng": 32},   # ilmix_gm xm1 xm2
    "tail":  {"w": 1500, "l": 1.0, "ng": 75},  # ilmix_gm xmt
    "degen": {"w": 4, "l": 2.5},               # ilmix_gm xrs1 xrs2, rsil
    "bias":  {"w": 0.5, "l": 40},              # ilmix_gm xrgp xrgn, rppd
    "cin":   {"w": 45, "l": 45},               # ilmix_gm xcin xcgnd, cmim
    "bleed": {"w": 55, "l": 1.5, "ng": 11},    # ilmix_bleed xmb1 xmb2
    "quad":  {"w": 40, "l": 0.45, "ng": 4},    # ilmix_quad xm1 to xm4
    "load":  {"w": 5, "l": 19.3},              # ilmix_quad xrl1 xrl2, rppd
    "cfilt": {"w": 36, "l": 36},               # ilmix_quad xcf1 xcf2, cmim
}
PORTS = "vdd vss rf lo_qp lo_qn out_p out_n vb_rf vb_tail vb_bleed".split()

# ----------------------------------------------------------------------------
# Layout, layers and shapes
# ----------------------------------------------------------------------------

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("ilmix_core")
NUMBERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Metal3": 30,
           "NWell": 31, "ThickGateOx": 44, "Metal5": 67, "TopMetal1": 126}
L = {name: ly.layer(number, 0) for name, number in NUMBERS.items()}


def um(value):
    return f"{round(value, 3):g}u"


def rect(cell, layer, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(L[layer]).insert(box)
    return box


def extent(cell, layer):
    return pya.Region(cell.begin_shapes_rec(L[layer])).bbox().to_dtype(ly.dbu)


def pieces(cell, layer):
    return sorted((p.bbox().to_dtype(ly.dbu) for p in pya.Region(cell.begin_shapes_rec(L[layer])).merged().each()),
                  key=lambda box: box.left)


def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", params)


def put(cell, x, y, flip=None):
    """Place cell with its box's lower left at (x, y); flip is 'x' (mirror in x) or 'y'."""
    turn = {None: pya.DTrans(), "x": pya.DTrans(pya.DTrans.M90), "y": pya.DTrans(pya.DTrans.M0)}[flip]
    box = cell.dbbox().transformed(turn)
    trans = pya.DTrans(pya.DVector(x - box.left, y - box.bottom)) * turn
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


VIAS = {}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(x, y, one, other, columns=2, rows=2):
    """A kit via stack centred at (x, y), between two metals in either order."""
    bottom, upper = sorted((one, other), key=STACK.index)
    key = (bottom, upper, columns, rows)
    if key not in VIAS:
        VIAS[key] = pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows)
    top.insert(pya.DCellInstArray(VIAS[key].cell_index(), pya.DTrans(pya.DVector(x, y))))


def wire(layer, width, *points):
    """Manhattan wire through points, squared off at the ends."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(top, layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def drop(x, y1, y2, first="Metal1", last="Metal2", width=0.7):
    """Metal3 riser at x from a via on first at y1 to a via on last at y2."""
    for y, layer in ((y1, first), (y2, last)):
        if layer != "Metal3":
            via(x, y, layer, "Metal3")
    wire("Metal3", width, (x, y1), (x, y2))


def label(net, layer, x, y):
    top.shapes(ly.layer(NUMBERS[layer], 25)).insert(pya.DText(net, x, y))


# ----------------------------------------------------------------------------
# Transistor unit
# ----------------------------------------------------------------------------
# Sources go down to a Metal1 bar, drains up to a Metal1 bar, and the gates
# join in a poly strap under a Metal2 gate bus, contacted over each source.

UNITS = {}


def mos(model, w, l, ng):
    """Fingers of w / ng, on the 10 nm grid that the PCells need."""
    finger = round(w / ng, 2)
    key = (model, finger, l, ng)
    if key in UNITS:
        return UNITS[key]
    cell = ly.create_cell(f"{model}_{len(UNITS)}")
    device = pcell(model, w=um(finger * ng), l=um(l), ng=str(ng))
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    active = extent(device, "Activ")
    height, right = active.top, active.right
    for n, column in enumerate(pieces(device, "Metal1")):
        x = column.center().x
        if n % 2 == 0:
            rect(cell, "Metal1", column.left, -0.6, column.right, 0)
            rect(cell, "Cont", x - 0.08, height + 0.35, x + 0.08, height + 0.51)
            rect(cell, "Metal1", x - 0.18, height + 0.30, x + 0.18, height + 0.62)
            rect(cell, "Via1", x - 0.095, height + 0.365, x + 0.095, height + 0.555)
        else:
            rect(cell, "Metal1", column.left, height, column.right, height + 1.1)
    rect(cell, "GatPoly", -0.1, height + 0.18, right + 0.1, height + 0.68)
    pins = {"s": rect(cell, "Metal1", 0, -1.3, right, -0.6),
            "g": rect(cell, "Metal2", -0.1, height + 0.30, right + 0.1, height + 0.62),
            "d": rect(cell, "Metal1", 0, height + 1.1, right, height + 1.8)}
    box = cell.dbbox()
    rect(cell, "ThickGateOx", box.left, box.bottom, box.right, box.top)
    UNITS[key] = (cell, pins)
    return UNITS[key]


def place(unit, x, y, flip=None):
    """Place a unit; return its box and its pins' boxes in the top cell."""
    cell, pins = unit
    trans = put(cell, x, y, flip)
    return cell.dbbox().transformed(trans), {name: box.transformed(trans) for name, box in pins.items()}


def tap(kind, x1, y1, x2, height=1.0):
    """A substrate (ptap1) or well (ntap1) strip from x1 to x2, bottom at y1."""
    cell = pcell(kind, w=um(x2 - x1), l=um(height))
    active = extent(cell, "Activ")
    put(cell, x1 - (active.left - cell.dbbox().left), y1 - (active.bottom - cell.dbbox().bottom))
    return pya.DBox(x1, y1, x2, y1 + height)


# ----------------------------------------------------------------------------
# Metal2 tracks, drawn last from every point that reaches them
# ----------------------------------------------------------------------------

TRACKS = {}


def track(net, y, x):
    TRACKS.setdefault((net, y), []).append(x)
    return y


def resistor_ends(cell, trans):
    """A resistor's two Metal1 contacts in the top cell, lower first."""
    return sorted((box.transformed(trans) for box in pieces(cell, "Metal1")), key=lambda box: box.bottom)


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

pair, tail, bleed, quad = SIZE["pair"], SIZE["tail"], SIZE["bleed"], SIZE["quad"]
PAIR = mos("nmosHV", pair["w"], pair["l"], pair["ng"])
TAIL = mos("nmosHV", tail["w"], tail["l"], tail["ng"])
BLEED = mos("pmosHV", bleed["w"] / bleed["ng"], bleed["l"], 1)
assert quad["ng"] % 2 == 0, "each quad device is drawn as two halves"
QUAD = mos("nmosHV", quad["w"] / 2, quad["l"], quad["ng"] // 2)
DEGEN = pcell("rsil", w=um(SIZE["degen"]["w"]), l=um(SIZE["degen"]["l"]))
BIAS = pcell("rppd", w=um(SIZE["bias"]["w"]), l=um(SIZE["bias"]["l"]), b="0")
LOAD = pcell("rppd", w=um(SIZE["load"]["w"] / 2), l=um(SIZE["load"]["l"]), b="0")
CIN = pcell("cmim", w=um(SIZE["cin"]["w"]), l=um(SIZE["cin"]["l"]))
CFILT = pcell("cmim", w=um(SIZE["cfilt"]["w"]), l=um(SIZE["cfilt"]["l"]))

# Bleed row: a dummy, the two sources interleaved finger by finger, a dummy
ORDER = ["dummy"] + ["x_p", "x_n"] * bleed["ng"] + ["dummy"]
# Loads in two parallel halves each, common-centroid
LOAD_ORDER = ["out_p", "out_n", "out_n", "out_p"]
# Quad in two rows: each device's halves lie on opposite sides of the centre,
# with a dummy at each end of a row
QUAD_ROWS = [["dummy", 1, 2, 3, 4, "dummy"], ["dummy", 4, 3, 2, 1, "dummy"]]
SOURCE = {1: "x_p", 2: "x_p", 3: "x_n", 4: "x_n"}
DRAIN = {1: "out_p", 2: "out_n", 3: "out_n", 4: "out_p"}
GATE = {1: "lo_qp", 2: "lo_qn", 3: "lo_qp", 4: "lo_qn"}

# Columns about the axis
width = {name: unit[0].dbbox().width() for name, unit in (("pair", PAIR), ("tail", TAIL), ("bleed", BLEED), ("quad", QUAD))}
pair_x = 1.5 + width["pair"] / 2
half = max(width["tail"], len(ORDER) * width["bleed"], 2 * pair_x + width["pair"]) / 2 + 2.0
VSS_X, VDD_X, LANE_X = half + 1.5, half + 5.0, half + 8.0
ptaps = []

# ----------------------------------------------------------------------------
# Tail between two substrate strips
# ----------------------------------------------------------------------------

strip = tap("ptap1", -half, 0.0, half)
ptaps.append(strip.center().y)
box, tail_pins = place(TAIL, -width["tail"] / 2, strip.top + 0.3)
rect(top, "Metal1", tail_pins["s"].left, strip.center().y, tail_pins["s"].right, tail_pins["s"].top)
strip = tap("ptap1", -half, box.top + 0.8, half)
ptaps.append(strip.center().y)

# ----------------------------------------------------------------------------
# Degeneration and pair, mirrored about the axis
# ----------------------------------------------------------------------------

rs = []
for side in (-1, 1):
    trans = put(DEGEN, side * pair_x - DEGEN.dbbox().width() / 2, strip.top + 1.5)
    low, high = resistor_ends(DEGEN, trans)
    drop(side * pair_x, tail_pins["d"].center().y, low.center().y, "Metal1", "Metal1")
    rs.append(high)
pairs = []
for side, flip, high in ((-1, None, rs[0]), (1, "x", rs[1])):
    box, pins = place(PAIR, side * pair_x - width["pair"] / 2, high.top + 1.0, flip)
    rect(top, "Metal1", high.left, high.bottom, high.right, pins["s"].top)
    pairs.append(pins)
gate_y = pins["g"].center().y
strip = tap("ptap1", -half, box.top + 0.8, half)
ptaps.append(strip.center().y)

# ----------------------------------------------------------------------------
# Bleed row in its NWell, with the x_p and x_n tracks above
# ----------------------------------------------------------------------------

well = tap("ntap1", -half + 1.0, strip.top + 4.0, half - 1.0)
x = -len(ORDER) * width["bleed"] / 2
bleeds = []
for net in ORDER:
    box, pins = place(BLEED, x, well.top + 0.9)
    bleeds.append((net, box, pins))
    x = box.right
first = bleeds[0][2]
vdd_y = first["s"].center().y
rect(top, "Metal1", -VDD_X, well.bottom, VDD_X, first["s"].top)
rect(top, "NWell", -half + 0.2, well.bottom - 0.9, half - 0.2, first["d"].top + 0.4)
vb_bleed = rect(top, "Metal2", bleeds[1][2]["g"].left, first["g"].bottom, bleeds[-2][2]["g"].right, first["g"].top)
x_track = {"x_p": first["d"].top + 0.9, "x_n": first["d"].top + 2.0}
for net, box, pins in bleeds:
    x = pins["d"].right - 0.4
    if net == "dummy":
        via(x, pins["g"].center().y, "Metal2", "Metal3")
        drop(x, pins["d"].center().y, vdd_y, "Metal1", "Metal1")
    else:
        drop(x, pins["d"].center().y, track(net, x_track[net], x), "Metal1", "Metal2")

# The x nodes rise from the pair's drains between two bleed units, clear of the quad.
quad_half = len(QUAD_ROWS[0]) * (width["quad"] + 1.0) / 2
edges = [box.left for net, box, pins in bleeds[1:] if abs(box.left) > quad_half + 1.6]
x_at = {net: min(edges, key=lambda edge: abs(edge - side * pair_x)) for net, side in (("x_p", -1), ("x_n", 1))}

# ----------------------------------------------------------------------------
# Quad: two rows about a shared source channel
# ----------------------------------------------------------------------------

base = x_track["x_n"] + 2.5
below = {net: base + 1.1 * n for n, net in enumerate(["out_n", "out_p", "lo_qn", "lo_qp"])}
y = below["lo_qp"] + 1.0
rows = []
for n, flip in enumerate(["y", None]):
    row = []
    for k, device in enumerate(QUAD_ROWS[n]):
        box, pins = place(QUAD, (k - len(QUAD_ROWS[n]) / 2) * (width["quad"] + 1.0) + 0.5, y, flip)
        row.append((device, pins))
    rows.append(row)
    y = box.top + 2.8
channel = {"x_p": rows[0][0][1]["s"].top + 0.9, "x_n": rows[0][0][1]["s"].top + 2.0}
above = {net: box.top + 0.9 + 1.1 * n for n, net in enumerate(["lo_qp", "lo_qn", "out_p", "out_n"])}
for row, tracks in zip(rows, (below, above)):
    for device, pins in row:
        if device == "dummy":
            # Gate, drain and source on the substrate strip beside the row
            x = pins["d"].right - 0.4
            via(x, pins["g"].center().y, "Metal2", "Metal3")
            drop(x, pins["d"].center().y, pins["s"].center().y, "Metal1", "Metal1")
            side = 1 if pins["s"].center().x > 0 else -1
            rect(top, "Metal1", pins["s"].center().x, pins["s"].bottom, side * (quad_half + 0.8), pins["s"].top)
            continue
        # Sources of the two nets rise at opposite ends of the bar, so that they never overlap.
        x = pins["s"].left + 0.4 if SOURCE[device] == "x_p" else pins["s"].right - 0.4
        drop(x, pins["s"].center().y, track(SOURCE[device], channel[SOURCE[device]], x), "Metal1", "Metal2")
        x = pins["d"].right - 0.4
        drop(x, pins["d"].center().y, track(DRAIN[device], tracks[DRAIN[device]], x), "Metal1", "Metal2")
        x = pins["g"].left + 0.4
        drop(x, pins["g"].center().y, track(GATE[device], tracks[GATE[device]], x), "Metal2", "Metal2")
for side, net in ((-1, "x_p"), (1, "x_n")):
    x = x_at[net]
    # A Metal2 jog along the drain bar reaches the riser where it lies beyond the pair.
    bar = pairs[side > 0]["d"]
    start = min(max(x, bar.left + 0.4), bar.right - 0.4)
    via(start, bar.center().y, "Metal1", "Metal2")
    wire("Metal2", 0.6, (start, bar.center().y), (x, bar.center().y))
    drop(x, bar.center().y, track(net, x_track[net], x), "Metal2", "Metal2")
    drop(x, x_track[net], track(net, channel[net], x), "Metal2", "Metal2")
    strip = pcell("ptap1", w=um(1.0), l=um(rows[-1][0][1]["d"].top - rows[0][0][1]["d"].bottom))
    put(strip, side * (quad_half + 0.8) - strip.dbbox().width() / 2, rows[0][0][1]["d"].bottom)
    y = (rows[-1][0][1]["s"].top + rows[-1][0][1]["d"].bottom) / 2
    via(side * (quad_half + 0.8), y, "Metal1", "Metal2")
    wire("Metal2", 0.6, (side * (quad_half + 0.8), y), (side * VSS_X, y))
    via(side * VSS_X, y, "Metal2", "Metal3")
# The loads and IF capacitors take the outputs from a second pair of tracks
# above, which no quad riser crosses.
outer = {net: max(above.values()) + 1.1 * n for n, net in ((1, "out_p"), (2, "out_n"))}
for side, net, step in ((-1, "out_p", 2.0), (-1, "lo_qp", 3.5), (1, "out_n", 2.0), (1, "lo_qn", 3.5)):
    x = side * (abs(x_at["x_p"]) + step)
    drop(x, track(net, below[net], x), track(net, above[net], x), "Metal2", "Metal2")
    if net in outer:
        drop(x, track(net, above[net], x), track(net, outer[net], x), "Metal2", "Metal2")

# ----------------------------------------------------------------------------
# Loads and the supply rail
# ----------------------------------------------------------------------------

loads = []
pitch = LOAD.dbbox().width() + 1.0
for n, net in enumerate(LOAD_ORDER):
    trans = put(LOAD, (n - len(LOAD_ORDER) / 2) * pitch + 0.5, max(outer.values()) + 1.5)
    low, high = resistor_ends(LOAD, trans)
    x = low.center().x
    drop(x, track(net, outer[net], x), low.center().y, "Metal2", "Metal1")
    loads.append(high)
rail_y = high.top + 2.0
for high in loads:
    via(high.center().x, high.center().y, "Metal1", "Metal2")
    wire("Metal2", 0.8, (high.center().x, high.center().y), (high.center().x, rail_y))
wire("Metal2", 2.0, (-VDD_X, rail_y), (VDD_X, rail_y))

# ----------------------------------------------------------------------------
# Spines: vss inside, vdd outside, Metal3 on both sides
# ----------------------------------------------------------------------------

cf_y = max(rail_y + 1.0 - CFILT.dbbox().height(), CIN.dbbox().height() + 2.0)
for side in (-1, 1):
    wire("Metal3", 2.0, (side * VDD_X, vdd_y), (side * VDD_X, rail_y))
    via(side * VDD_X, rail_y, "Metal2", "Metal3", 3, 3)
    via(side * VDD_X, vdd_y, "Metal1", "Metal3", 3, 2)
    wire("Metal3", 2.0, (side * VSS_X, ptaps[0]), (side * VSS_X, cf_y + 3.0))
    # Half the tail current returns through each end of its substrate strip.
    for y in ptaps:
        wire("Metal1", 1.5, (side * half, y), (side * VSS_X, y))
        via(side * VSS_X, y, "Metal1", "Metal3", 3, 3)

# ----------------------------------------------------------------------------
# Side columns: input capacitors, bias resistors, IF capacitors
# ----------------------------------------------------------------------------
# The lane beside each spine holds the gate riser, the bias resistor and the
# IF riser, from the axis outwards.

for side, pins in ((-1, pairs[0]), (1, pairs[1])):
    g_x, r_x, out_x, cap_x = (side * (LANE_X + step) for step in (0.6, 2.0, 3.4, 4.5))
    trans = put(BIAS, r_x - BIAS.dbbox().width() / 2, 1.0)
    low, high = resistor_ends(BIAS, trans)
    drop(r_x, low.center().y, track("vb_rf", -2.0, r_x), "Metal1", "Metal2")
    wire("Metal1", 0.46, (r_x, high.center().y), (g_x, high.center().y))
    via(g_x, high.center().y, "Metal1", "Metal3")
    edge = pins["g"].left if side < 0 else pins["g"].right
    wire("Metal2", 0.32, (edge, gate_y), (g_x, gate_y))
    trans = put(CIN, cap_x if side > 0 else cap_x - CIN.dbbox().width(), 0.0)
    plate = extent(CIN, "TopMetal1").transformed(trans)
    bottom = extent(CIN, "Metal5").transformed(trans)
    inner = bottom.right if side < 0 else bottom.left
    tab_y = plate.center().y
    if side < 0:
        # Input capacitor: rf on the top plate, g_p on the bottom plate
        wire("Metal5", 2.0, (inner, tab_y), (g_x, tab_y))
        via(g_x, tab_y, "Metal3", "Metal5")
        rf = rect(top, "TopMetal1", plate.left - 3.0, tab_y - 2.0, plate.left + 2.0, tab_y + 2.0)
    else:
        # Grounding capacitor: g_n on the top plate, vss on the bottom plate
        wire("TopMetal1", 2.0, (plate.center().x, tab_y), (g_x, tab_y))
        via(g_x, tab_y, "Metal3", "TopMetal1")
        wire("Metal5", 2.0, (inner, bottom.bottom + 3.0), (VSS_X, bottom.bottom + 3.0))
        via(VSS_X, bottom.bottom + 3.0, "Metal3", "Metal5")
    wire("Metal3", 0.7, (g_x, tab_y), (g_x, gate_y))
    via(g_x, gate_y, "Metal2", "Metal3")
    # IF capacitor: out on the top plate, vss on the bottom plate
    trans = put(CFILT, cap_x if side > 0 else cap_x - CFILT.dbbox().width(), cf_y)
    plate = extent(CFILT, "TopMetal1").transformed(trans)
    bottom = extent(CFILT, "Metal5").transformed(trans)
    inner = bottom.right if side < 0 else bottom.left
    net = "out_p" if side < 0 else "out_n"
    wire("TopMetal1", 2.0, (plate.center().x, plate.center().y), (out_x, plate.center().y))
    drop(out_x, track(net, outer[net], out_x), plate.center().y, "Metal2", "TopMetal1")
    wire("Metal5", 2.0, (inner, cf_y + 3.0), (side * VSS_X, cf_y + 3.0))
    via(side * VSS_X, cf_y + 3.0, "Metal3", "Metal5")

# ----------------------------------------------------------------------------
# Tracks, bias stubs and port labels
# ----------------------------------------------------------------------------

ends = {}
for (net, y), xs in TRACKS.items():
    wire("Metal2", 0.6, (min(xs), y), (max(xs), y))
    ends.setdefault(net, (min(xs), y))
vb_tail = tail_pins["g"].center().y
wire("Metal2", 0.32, (tail_pins["g"].right, vb_tail), (half, vb_tail))
places = {"vdd": ("Metal2", 0.0, rail_y), "vss": ("Metal3", -VSS_X, ptaps[0]), "rf": ("TopMetal1", rf.left + 1.0, rf.center().y),
          "lo_qp": ("Metal2", *ends["lo_qp"]), "lo_qn": ("Metal2", *ends["lo_qn"]), "out_p": ("Metal2", *ends["out_p"]),
          "out_n": ("Metal2", *ends["out_n"]), "vb_rf": ("Metal2", *ends["vb_rf"]), "vb_tail": ("Metal2", half, vb_tail),
          "vb_bleed": ("Metal2", vb_bleed.left + 0.2, vb_bleed.center().y)}
for net in PORTS:
    label(net, *places[net])

os.makedirs("build/layout", exist_ok=True)
ly.write("build/layout/ilmix_core.gds")
