# zinshm core layout

import math
import os
import re
import pya

OUTPUT = "build/gds/zinshm.gds"

RF_PAIR_EMITTERS = 5
DOUBLER_EMITTERS = 8
LOAD_LENGTH = 4.75
STOPPER_LENGTH = 2.05
DEGENERATION_LENGTH = 0.5
DEGENERATION_WIDTH = 20
LO_TERMINATION_LENGTH = 1.5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "NWell": (31, 0),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("zinshm")
pcells = {}

# Devices placed while a block is named extend that block's outline, for the layout picture.
block = None
outlines = {}


# Draw shapes and place cells

def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1, datatype=0):
    number, _ = LAYERS[layer]
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    top.shapes(layout.layer(number, datatype)).insert(
        pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cut(via, x, y):
    x, y = snap(x), snap(y)
    box(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def hwire(layer, x0, x1, y, width=0.5):
    box(layer, x0, y - width / 2, x1, y + width / 2)


def vwire(layer, x, y0, y1, width=0.5):
    box(layer, x - width / 2, y0, x + width / 2, y1)


def place(name, params, x, y, mirror=False):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {name}: set KLAYOUT_PATH to the kit's klayout folder")
        pcells[key] = cell
    transformation = pya.DCplxTrans(1.0, 0, mirror, x, y)
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), transformation))
    if block is not None and name != "via_stack":
        extent = pcells[key].dbbox().transformed(transformation)
        outlines[block] = outlines[block] + extent if block in outlines else extent
    return pcells[key]


def stack(bottom, upper, x, y):
    # Keep 2 x 2 cuts: a single row leaves Metal3 and Metal4 under minimum area
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": 2, "vn_rows": 2,
                        "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}, snap(x), snap(y))


def via_row(via, x0, x1, y, pitch=0.48):
    count = max(1, int((x1 - x0 - 0.19) / pitch) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        cut(via, start + index * pitch, y)


def cut_array(via, side, x0, y0, x1, y1, size, space):
    """Cuts filling a box given for the n side, mirrored when side is -1; returns their count."""
    pitch = size + space
    columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
    left = snap((x0 + x1) / 2 - (columns - 1) * pitch / 2)
    bottom = snap((y0 + y1) / 2 - (rows - 1) * pitch / 2)
    for column in range(columns):
        for row in range(rows):
            cx, cy = left + column * pitch, bottom + row * pitch
            sbox(via, side, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    return columns * rows


def tower(side, x0, y0, x1, y1, top):
    """Metal1 to TopMetal1 stack given for the n side, with full via arrays; returns the cuts of each via.

    Via1 to Via4 keep 0.29 um apart, as V1.b1 asks of large arrays, and TopVia1 fills the overlap
    of the Metal5 box and the TopMetal1 box top.
    """
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        sbox(metal, side, x0, y0, x1, y1)
    counts = {}
    for via in ("Via1", "Via2", "Via3", "Via4"):
        counts[via] = cut_array(via, side, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.19, 0.29)
    sbox("TopMetal1", side, *top)
    tx0, ty0, tx1, ty1 = top
    counts["TopVia1"] = cut_array("TopVia1", side, max(x0 + 0.1, tx0 + 0.42), max(y0 + 0.1, ty0 + 0.42),
                                  min(x1 - 0.1, tx1 - 0.42), min(y1 - 0.1, ty1 - 0.42), 0.42, 0.42)
    return counts


def region_of(boxes, side=1):
    region = pya.Region()
    for x0, y0, x1, y1 in boxes:
        region.insert(pya.DBox(side * x0, y0, side * x1, y1).to_itype(layout.dbu))
    return region.merged()


def cut_grid(via, side, area, size, pitch, origin):
    """Cuts on a grid from origin wherever a whole cut fits in area (n side); returns their centres."""
    bounds = area.bbox().to_dtype(layout.dbu)
    first_x = origin[0] + math.ceil((bounds.left + size / 2 - origin[0]) / pitch[0] - 1e-6) * pitch[0]
    first_y = origin[1] + math.ceil((bounds.bottom + size / 2 - origin[1]) / pitch[1] - 1e-6) * pitch[1]
    centres = []
    x = first_x
    while x + size / 2 <= bounds.right + 1e-6:
        y = first_y
        while y + size / 2 <= bounds.top + 1e-6:
            cell = pya.DBox(snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))
            if (pya.Region(cell.to_itype(layout.dbu)) - area).is_empty():
                sbox(via, side, cell.left, cell.bottom, cell.right, cell.top)
                centres.append((snap(x), snap(y)))
            y += pitch[1]
        x += pitch[0]
    return centres


def label(name, layer, x, y):
    number, _ = LAYERS[layer]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, x, y))


# Draw an HBT

def npn(centre, y, count):
    """npn13G2 centred on x = centre, emitters on y; returns its terminal boxes."""
    x = centre - 1.85 * (count - 1) / 2
    place("npn13G2", {"Nx": count}, x, y)
    half = 1.85 * (count - 1) / 2
    return {
        "C": (centre - half - 0.925, y + 1.02, centre + half + 0.925, y + 1.46),
        "B": (centre - half - 0.975, y - 1.26, centre + half + 0.975, y - 1.02),
        "E": (centre - half - 0.925, y - 0.785, centre + half + 0.925, y + 0.77),
        "outline": (centre - half - 3.35, y - 3.33, centre + half + 3.35, y + 3.78),
    }


def emitter_metal3(terminals):
    """Via2 rows over the emitter strip under a Metal3 cover."""
    x0, y0, x1, y1 = terminals["E"]
    middle = (y0 + y1) / 2
    for offset in (-0.45, 0.0, 0.45):
        via_row("Via2", x0 + 0.1, x1 - 0.1, middle + offset)
    box("Metal3", x0, y0, x1, y1)


# Draw a polysilicon resistor

def rppd(x, y, width, length):
    """Straight rppd with its body from (x, y) upwards; returns its Metal1 heads."""
    place("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, x, y)
    return {
        "A": (x + 0.02, y - 0.43, x + width - 0.02, y - 0.13),
        "B": (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43),
        "outline": (x - 0.2, y - 0.61, x + width + 0.2, y + length + 0.61),
    }


def meander(x, y, width, length, bends):
    """rppd folded into bends + 1 stripes from (x, y) upwards; returns its heads, A left of B."""
    cell = place("rppd", {"w": f"{width}u", "l": f"{length}u", "b": bends}, x, y)
    heads = []
    shapes = cell.begin_shapes_rec(layout.layer(8, 0))
    while not shapes.at_end():
        head = shapes.shape().dbbox().transformed(shapes.dtrans()).moved(x, y)
        heads.append((head.left, head.bottom, head.right, head.top))
        shapes.next()
    if len(heads) != 2:
        raise RuntimeError(f"rppd with {bends} bends has {len(heads)} Metal1 heads, not 2")
    heads.sort()
    outline = cell.dbbox().moved(x, y)
    return {"A": heads[0], "B": heads[1], "outline": (outline.left, outline.bottom, outline.right, outline.top)}


def centre_of(terminal):
    x0, y0, x1, y1 = terminal[:4]
    return (x0 + x1) / 2, (y0 + y1) / 2


# Draw a MIM capacitor

def cmim(x, y, width, length):
    """cap_cmim with its MIM from (x, y); returns the top and bottom plates."""
    cell = place("cmim", {"w": f"{width}u", "l": f"{length}u"}, x, y)
    plate = cell.dbbox_per_layer(layout.layer(126, 0)).moved(x, y)
    top_plate = (plate.left, plate.bottom, plate.right, plate.top)

    # Widen a small top plate to TopMetal1's minimum width (TM1.a), or to the MIM where that is wider
    if plate.width() < 1.64 or plate.height() < 1.64:
        cx, cy = plate.center().x, plate.center().y
        half_x, half_y = max(0.82, plate.width() / 2, width / 2), max(0.82, plate.height() / 2, length / 2)
        top_plate = (cx - half_x, cy - half_y, cx + half_x, cy + half_y)
        box("TopMetal1", *top_plate)
    return {"top": top_plate, "bottom": (x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6)}


def cmim_top_tap(plates, side, bottom="Metal2", offset=0.0):
    """TopMetal1 strap from the top plate to a stack 0.9 um outside the Metal5 plate."""
    bx0, by0, bx1, by1 = plates["bottom"]
    tx0, ty0, tx1, ty1 = plates["top"]
    if side in ("left", "right"):
        cy = (ty0 + ty1) / 2 + offset
        cx = bx1 + 0.9 if side == "right" else bx0 - 0.9
        box("TopMetal1", cx, cy - 0.82, (tx0 + tx1) / 2, cy + 0.82)
    else:
        cx = (tx0 + tx1) / 2 + offset
        cy = by1 + 0.9 if side == "up" else by0 - 0.9
        box("TopMetal1", cx - 0.82, cy, cx + 0.82, (ty0 + ty1) / 2)
    stack(bottom, "TopMetal1", cx, cy)
    return cx, cy


def cmim_bottom_tap(plates, side, bottom="Metal2", offset=0.0, reach=1.0):
    """Metal5 tab from the bottom plate to a stack outside it (to TopMetal2 for a supply)."""
    bx0, by0, bx1, by1 = plates["bottom"]
    if side in ("left", "right"):
        cy = (by0 + by1) / 2 + offset
        cx = bx1 + reach if side == "right" else bx0 - reach
        box("Metal5", cx, cy - 0.7, bx1 if side == "right" else bx0, cy + 0.7)
    else:
        cx = (bx0 + bx1) / 2 + offset
        cy = by1 + reach if side == "up" else by0 - reach
        box("Metal5", cx - 0.7, cy, cx + 0.7, by1 if side == "up" else by0)
    if bottom == "TopMetal2":
        stack("Metal5", "TopMetal2", cx, cy)
    else:
        stack(bottom, "Metal5", cx, cy)
    return cx, cy


# Draw a MOS

def mos(kind, x, y, width, length, fingers):
    """sg13_lv nmos or pmos at (x, y) with gates, sources and drains joined.

    The gate strap (Metal1) runs below the device, the source bar (Metal1)
    above it and the drain bar (Metal2) across its middle.
    """
    place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}, x, y)
    finger = round(width / fingers, 3)
    pitch = length + 0.38
    strip = lambda index: (x + 0.07 + index * pitch, x + 0.23 + index * pitch)
    gate = lambda index: (x + 0.34 + index * pitch, x + 0.34 + length + index * pitch)

    # Bridge the gates below the diffusion
    box("GatPoly", gate(0)[0], y - 0.7, gate(fingers - 1)[1], y - 0.18)
    for index in range(fingers):
        middle = sum(gate(index)) / 2
        box("Cont", middle - 0.08, y - 0.52, middle + 0.08, y - 0.36)
    gate_strap = (gate(0)[0], y - 0.57, gate(fingers - 1)[1], y - 0.31)
    box("Metal1", *gate_strap)

    # Join the sources above the device
    upper = y + finger
    sources, drains = range(0, fingers + 1, 2), range(1, fingers + 1, 2)
    for index in sources:
        box("Metal1", strip(index)[0], upper - 0.1, strip(index)[1], upper + 0.4)
    source_bar = (strip(sources[0])[0], upper + 0.35, strip(sources[-1])[1], upper + 0.95)
    box("Metal1", *source_bar)

    # Join the drains in Metal2, widening each strip under its Via1
    middle = y + finger / 2
    for index in drains:
        centre = sum(strip(index)) / 2
        box("Metal1", centre - 0.145, middle - 0.3, centre + 0.145, middle + 0.3)
        cut("Via1", centre, middle)
    drain_bar = (strip(drains[0])[0] - 0.1, middle - 0.3, strip(drains[-1])[1] + 0.1, middle + 0.3)
    box("Metal2", *drain_bar)
    return {"G": gate_strap, "S": source_bar, "D": drain_bar,
            "outline": (x - 0.31, y - 0.7, x + fingers * pitch + 0.61, upper + 0.95)}


def ptap(x0, y0, x1, y1):
    place("ptap1", {"w": f"{round(x1 - x0, 3)}u", "l": f"{round(y1 - y0, 3)}u"}, x0, y0)
    box("Metal1", x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)


def ntap(x0, y0, x1, y1):
    # Keep it at least 1 um wide, so that its nBuLay meets NBL.a
    place("ntap1", {"w": f"{round(x1 - x0, 3)}u", "l": f"{round(y1 - y0, 3)}u"}, x0, y0)
    box("Metal1", x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)


def sink(x, y, width, length, fingers, rows=1, left_top=None, links=(), ties=(True, True), edge_ties=False):
    """NMOS sink in rows stacked upwards, with a ptap column each side, sources tied to both.

    Every gate joins nbias through a Metal2 bus at x - 1.5, each column named in ties takes
    gnd on TopMetal2 at its top, and Metal3 links at x = links join the drains of all rows.
    With edge_ties, ptap rows joined to the columns also run along the bottom and top edges.
    """
    finger = width / fingers
    pitch = length + 0.38
    counts = [fingers // rows + (1 if index < fingers % rows else 0) for index in range(rows)]
    right = x + counts[0] * pitch + 0.3
    devices = []
    for index, count in enumerate(counts):
        row_y = y + index * (finger + ROW_GAP)
        device = mos("nmos", x, row_y, round(finger * count, 3), length, count)
        box("Metal1", x - 1.92, device["S"][1], right + 1.92, device["S"][3])

        # Take the gate to the bus
        via_row("Via1", device["G"][0] + 0.1, device["G"][2] - 0.1, row_y - 0.44)
        box("Metal2", x - 1.75, row_y - 0.57, device["G"][2], row_y - 0.31)
        devices.append(device)

    # Tie the columns to gnd at their tops
    upper = devices[-1]["S"][3]
    columns = [(x - 2.0, y, x - 1.0, left_top or upper), (right + 1.0, y, right + 2.0, upper)]
    for column, tied in zip(columns, ties):
        ptap(*column)
        if not tied:
            continue
        centre = (column[0] + column[2]) / 2
        stack("Metal1", "TopMetal2", centre, upper - 0.3)
        vwire("TopMetal2", centre, GND_STRAP[0], upper + 0.7, width=2.0)

    # Tie the bottom and top edges too
    # A device over about 40 um wide has its middle beyond LU.b's 20 um from the columns.
    if edge_ties:
        edges = (((y - 2.2, y - 1.2), (y - 1.4, y + 0.2)), ((upper + 0.4, upper + 1.4), (upper - 0.15, upper + 0.65)))
        for row, link in edges:
            ptap(columns[0][0], row[0], columns[1][2], row[1])
            for column in columns:
                box("Metal1", column[0] + 0.08, link[0], column[2] - 0.08, link[1])

    # Run the gate bus down to the nbias trunk
    vwire("Metal2", x - 1.5, NBIAS_Y, y + (rows - 1) * (finger + ROW_GAP) - 0.31)
    stack("Metal2", "Metal3", x - 1.5, NBIAS_Y)

    # Join the drains of the rows
    drains = [centre_of(device["D"])[1] for device in devices]
    if rows > 1:
        for link in links:
            for drain_y in drains:
                via_row("Via2", link - 0.45, link + 0.45, drain_y)
            vwire("Metal3", link, drains[0] - 0.3, drains[-1] + 0.3, width=1.0)
    return {"rows": devices, "D": devices[0]["D"], "drains": drains, "top": upper}


def sbox(layer, side, x0, y0, x1, y1):
    """Box given for the n side (x > 0), mirrored to the p side when side is -1."""
    box(layer, side * x0, y0, side * x1, y1)


def tie_load(head, tap):
    """Metal4 from a load head up to TIE_Y, across and down to a collector tap."""
    hx, hy = head
    tx, ty = tap
    stack("Metal1", "Metal4", hx, hy)
    vwire("Metal4", hx, hy, TIE_Y + 0.25)
    hwire("Metal4", hx, tx, TIE_Y)
    vwire("Metal4", tx, ty, TIE_Y + 0.25)


TIE_Y = 3.2
TOP_EDGE, BOTTOM_EDGE = 25.0, -47.8
VCC_STRAP = (16.5, 21.5)
GND_STRAP = (BOTTOM_EDGE + 1.5, BOTTOM_EDGE + 7.5)
COL_Y, E1_P_Y, E1_N_Y, RF_BIAS_Y = 22.0, 23.0, 24.0, 20.0
CAS_G_Y, NBIAS_Y = -43.0, -44.5
SINK_Y = -42.0
ROW_GAP = 2.4
HBT_CLEARANCE = 0.3
X_FINGERS = [2.6 * index for index in range(1, 8)]
DOUBLER_STRAPS = (4.6, 8.6, 12.6, 16.6)
OUTER_LINK = 20.1
RF_STACK = (0.95, -2.5, 4.2, 3.12)
RF_STACK_UPPER = -2.54
# The stack reaches under the base strip to 0.25 um short of the emitter strip's Metal2
RF_STACK_REACH, RF_STACK_CORNER = 10.6 - 1.85 * (RF_PAIR_EMITTERS - 1) / 2 - 0.925 - 0.25, 0.3
RF_TOP_METAL = (1.0, 5.64)
COLLECTOR_TAP = 8.1
# The damping capacitors' Metal5 plates keep 0.24 um under the base stacks, as Mn.e asks beside a wide line
DAMPING_Y = -9.68

# Place the RF pair
block = "RF pair and loads"
qr1 = npn(-10.6, 0.0, RF_PAIR_EMITTERS)
qr2 = npn(10.6, 0.0, RF_PAIR_EMITTERS)
pair = {-1: qr1, 1: qr2}


def bar_stack(x, edge, direction):
    """Two degeneration bars stacked away from an HBT edge; returns the x, ep and x rows, lowest first."""
    length = DEGENERATION_LENGTH
    start = edge + direction * (HBT_CLEARANCE + 0.43)
    bodies = []
    for index in range(2):
        near = start + direction * index * (length + 1.1)
        bodies.append(tuple(sorted((near, near + direction * length))))
    for body in bodies:
        rppd(x, body[0], DEGENERATION_WIDTH, length)
    low, high = sorted(bodies)
    rows = [(low[0] - 0.43, low[0] - 0.13), (low[1] + 0.13, high[0] - 0.13), (high[1] + 0.13, high[1] + 0.43)]

    # Draw the x rows across the whole 20 um band
    for row in (rows[0], rows[2]):
        box("Metal1", x + 0.02, row[0], x + 19.98, row[1])
    return rows


# Degenerate each emitter into node x, two bars below the HBT and two above
stacks = {}
for side in (-1, 1):
    q = pair[side]
    x = 0.6 if side > 0 else -20.6
    below = bar_stack(x, -3.13, -1)
    above = bar_stack(x, 3.58, 1)
    stacks[side] = (below, above)
    for rows in (below, above):
        box("Metal1", x + 0.02, rows[1][0], x + 19.98, rows[1][1])

        # Link the x rows with Metal2 fingers across the ep row
        for centre in X_FINGERS + [OUTER_LINK]:
            width = 0.6 if centre == OUTER_LINK else 0.5
            vwire("Metal2", side * centre, rows[0][0], rows[2][1], width=width)
            for row in (rows[0], rows[2]):
                cut("Via1", side * centre, sum(row) / 2)

        # Lift the ep row between the fingers
        edges = [0.5] + X_FINGERS + [OUTER_LINK - 0.05]
        plate_left = 1.0 if rows is below else 4.75
        for left, right in zip(edges[:-1], edges[1:]):
            island = (left + 0.55, right - 0.55)
            sbox("Metal2", side, island[0], rows[1][0], island[1], rows[1][1])
            via_row("Via1", side * island[0] + 0.1 * side, side * island[1] - 0.1 * side, sum(rows[1]) / 2)
            if island[1] - max(island[0], plate_left) > 0.4:
                via = (max(island[0], plate_left), island[1])
                via_row("Via2", side * via[0] + 0.1 * side, side * via[1] - 0.1 * side, sum(rows[1]) / 2)

    # Join the emitter strip to both ep rows with Metal3
    emitter_metal3(q)
    e_x0, e_x1 = abs(q["E"][0 if side > 0 else 2]), abs(q["E"][2 if side > 0 else 0])
    sbox("Metal3", side, e_x0, -2.0, e_x1, q["E"][1])
    # Keep the corner inside the pair free for the base stack, 0.24 um under it (Mn.e: both are wide)
    sbox("Metal3", side, 0.8, below[1][0], 20.4, RF_STACK[1] - 0.24)
    sbox("Metal3", side, RF_STACK_REACH + 0.25, RF_STACK[1] - 0.3, 20.4, -2.0)
    sbox("Metal3", side, max(e_x0, COLLECTOR_TAP + 0.6), q["E"][3], e_x1, 3.0)
    sbox("Metal3", side, 4.65, 3.0, 20.4, above[1][1])

    # Report the drawn emitter paths
    # Each path runs from the emitter strip through the ep row to the centre of an x row.
    paths = []
    for rows, start in ((below, q["E"][1]), (above, q["E"][3])):
        ep = sum(rows[1]) / 2
        paths += [abs(start - ep) + abs(ep - sum(row) / 2) for row in (rows[2], rows[0])]
    print(f"emitter path {'n' if side > 0 else 'p'}: " + ", ".join(f"{path:.2f}" for path in paths)
          + f" um to x through the four bars, {e_x1 - e_x0:.2f} um wide at the emitter, 20 um at the bars")

# Join both sides of node x on the axis
lower, upper_rows = stacks[1]
for row in (lower[0], lower[2], upper_rows[0], upper_rows[2]):
    box("Metal1", -0.62, row[0], 0.62, row[1])
    cut("Via1", 0.0, sum(row) / 2)
vwire("Metal2", 0.0, lower[0][0], upper_rows[2][1], width=1.0)

# Place the LO doubler under node x
block = "doubler"
y_doubler = lower[0][0] - HBT_CLEARANCE - 3.58
qd1 = npn(-10.6, y_doubler, DOUBLER_EMITTERS)
qd2 = npn(10.6, y_doubler, DOUBLER_EMITTERS)
doubler = {-1: qd1, 1: qd2}

# Strap the doubler collectors up to the lowest x row
for side in (-1, 1):
    for centre in DOUBLER_STRAPS:
        sbox("Metal1", side, centre - 0.5, doubler[side]["C"][1], centre + 0.5, lower[0][1])

# Stack the doubler bases up to the LO routes
# The stack fills the free corner under the inner end of each base strip, and its top stays
# below the emitter strip's Metal2.
LO_ROUTE = (2.0, 6.0)
LO_STACK = (1.2, qd2["B"][1] - 2.97, 6.0, qd2["E"][1] - 0.245)
routes = {}
for side, name in ((-1, "lo_p"), (1, "lo_n")):
    x0, y0, x1, y1 = LO_STACK
    cuts = tower(side, x0, y0, x1, y1, (LO_ROUTE[0], y0 - 0.42, LO_ROUTE[1], y1))
    chain = ["TopMetal1", "Metal5", "Metal4", "Metal3", "Metal2", "Metal1"]
    vias = ["TopVia1", "Via4", "Via3", "Via2", "Via1"]
    network = {"cuts": [(via, lower, upper, cuts[via]) for via, upper, lower in zip(vias, chain, chain[1:])],
               "bars": [], "source": "TopMetal1", "sinks": [("Metal1", 1.0)]}
    routes[name] = {"start": (y0 + y1) / 2, "network": network}

# Draw the tail sink in two parts under the doubler
block = "tail sink"
# LVS merges the parallel parts back into one 400 um device.
E_LINKS = (7.0, 10.6, 14.2)
# The inner columns reach gnd through the source bars, so the LO routes pass between them on TopMetal1.
tails = {side: sink(5.2 if side > 0 else -5.2 - 10 * 1.38 - 0.3, SINK_Y, 200, 1, 20, rows=2,
                    links=[side * link for link in E_LINKS], ties=(side < 0, side > 0)) for side in (1, -1)}

# Take node e down from the doubler emitters to the upper drains on Metal2
drain_y = tails[1]["drains"][-1]
for side in (-1, 1):
    for centre in E_LINKS:
        sbox("Metal2", side, centre - 0.5, drain_y - 0.3, centre + 0.5, doubler[side]["E"][1] + 0.1)
hwire("Metal2", -7.0, 7.0, drain_y, width=0.6)

block = "doubler"

# Hold the bypass plate 1.64 um clear of the tail column's gnd stack on TopMetal1 (TM1.b)
bypass = cmim(8.9, -28.0, 8, 8)
cmim_top_tap(bypass, "up", offset=-2.3)
cmim_bottom_tap(bypass, "right", bottom="TopMetal2", reach=3.3)

# Terminate the LO at the base stacks, centre-tapped
lo_terminations = {side: rppd(0.5 if side > 0 else -2.5, LO_STACK[1] - 0.9 - LO_TERMINATION_LENGTH, 2,
                              LO_TERMINATION_LENGTH) for side in (-1, 1)}
for side in (-1, 1):
    head = lo_terminations[side]["B"]
    box("Metal1", head[0], head[1], head[2], LO_STACK[1] + 0.1)
box("Metal1", -2.48, lo_terminations[1]["A"][1], 2.48, lo_terminations[1]["A"][3])
lo_bias_y = centre_of(lo_terminations[1]["A"])[1]
stack("Metal1", "Metal3", 0.0, lo_bias_y)

# Run the LO routes to the bottom edge
for side, name in ((-1, "lo_p"), (1, "lo_n")):
    sbox("TopMetal1", side, LO_ROUTE[0], BOTTOM_EDGE, LO_ROUTE[1], LO_STACK[1])
    label(name, "TopMetal1", side * sum(LO_ROUTE) / 2, BOTTOM_EDGE + 0.4)
    routes[name].update(segments=[(BOTTOM_EDGE, routes[name]["start"], *LO_ROUTE)], layer="TopMetal1",
                        carrier=29.75e9)

# Stack the RF bases up to the RF routes
block = "RF pair and loads"
# The stack fills the corner inside the pair and reaches out under the base strip to the emitter's
# Metal3, with a tall Metal1 link onto the strip. Metal5 and TopMetal1 keep above the damping
# capacitor's bottom plate and run on over the HBT's inner end, clear of the collector tap. The stack
# stops 0.9 um above the degeneration, because a deeper one couples the base to node x and the
# damping capacitors, and that costs the input match about as much as its extra cuts give back.
for side, name in ((-1, "rf_p"), (1, "rf_n")):
    q = pair[side]
    strip = sorted(abs(value) for value in (q["B"][0], q["B"][2]))
    x0, y0, x1, y1 = RF_STACK
    corner = (x1, y0, RF_STACK_REACH, RF_STACK_CORNER)
    link = (x1, q["B"][1] - 0.5, strip[0] + 0.2, q["B"][3])

    # Widen the base strip with a Metal1 plate under it
    # The PCell's 0.24 um strip alone is about 2 ohm at the carrier from its inner end to its fingers,
    # a fifth of that with the plate. The route model stops at the start of the strip and sees neither.
    plate = (x1, y0, strip[1], q["B"][3])
    # Metal4 stays under the load ties' row, so that a load tied across the axis crosses no other net
    metals = {"Metal1": [RF_STACK, corner, link, plate], "Metal2": [RF_STACK, corner],
              "Metal3": [RF_STACK, corner], "Metal4": [(x0, y0, x1, TIE_Y - 0.46), corner],
              "Metal5": [(x0, RF_STACK_UPPER, RF_TOP_METAL[1] - 0.32, y1)],
              "TopMetal1": [(RF_TOP_METAL[0], RF_STACK_UPPER - 0.32, RF_TOP_METAL[1], y1 + 0.42)]}
    for metal, boxes in metals.items():
        for shape in boxes:
            sbox(metal, side, *shape)

    # Fill every overlap with cuts on one grid
    # Large arrays keep 0.29 um between rows, as V1.b1 to V4.b1 ask in one direction only.
    levels = [("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4"),
              ("Via4", "Metal4", "Metal5"), ("TopVia1", "Metal5", "TopMetal1")]
    cuts = {}
    for via, lower, upper in levels[:4]:
        area = region_of(metals[lower]).sized(-60) & region_of(metals[upper]).sized(-60)
        cuts[via] = cut_grid(via, side, area, 0.19, (0.41, 0.48), (x0 + 0.155, y0 + 0.155))
    area = region_of(metals["Metal5"]).sized(-100) & region_of(metals["TopMetal1"]).sized(-420)
    cuts["TopVia1"] = cut_grid("TopVia1", side, area, 0.42, (0.84, 0.84),
                               (RF_TOP_METAL[0] + 0.63, RF_STACK_UPPER + 0.31))

    # Describe the stack for the route model
    # Each metal is one node inside the stack and a rail of 0.1 um cells beyond it, as wide as the
    # metal is tall in the cell. The base current leaves at the start of the PCell's strip.
    step = 0.1
    cells = int(math.ceil((strip[0] - x1) / step)) + 1
    where = lambda x: -1 if x < x1 else min(cells - 1, int((x - x1) / step))
    node = lambda metal, index: metal if index < 0 else f"{metal}.{index}"
    heights = {}
    for metal, boxes in metals.items():
        region = region_of(boxes)
        for index in range(cells):
            column = pya.DBox(x1 + index * step, -50, x1 + (index + 1) * step, 50).to_itype(layout.dbu)
            area = (region & pya.Region(column)).area() * layout.dbu ** 2
            if area > 1e-6:
                heights[(metal, index)] = area / step
    bars = []
    for (metal, index), height in heights.items():
        if index == 0:
            bars.append((metal, metal, node(metal, 0), step / 2, height))
        if (metal, index + 1) in heights:
            bars.append((metal, node(metal, index), node(metal, index + 1), step,
                         min(height, heights[(metal, index + 1)])))
    counts = {}
    for via, lower, upper in levels:
        for x, _ in cuts[via]:
            key = (via, node(lower, where(x)), node(upper, where(x)))
            counts[key] = counts.get(key, 0) + 1
    network = {"cuts": [(via, a, b, count) for (via, a, b), count in counts.items()], "bars": bars,
               "source": "TopMetal1", "sinks": [(node("Metal1", where(strip[0])), 1.0)]}
    start = sum(y for _, y in cuts["TopVia1"]) / len(cuts["TopVia1"])
    routes[name] = {"start": start, "network": network}

# Run the RF routes to the top edge, widening where TopMetal1 is free
# Each segment is (bottom, top, inner edge, outer edge) on the n side. The first keeps 1.64 um from
# the neutralization straps, the second from the neutralization capacitor's plate. The last steps
# away from the axis, because the coupling between the two routes costs more gain than their
# resistance.
RF_SEGMENTS = [(RF_STACK_UPPER, 4.66, *RF_TOP_METAL), (4.66, 8.6, 1.5, 5.89), (8.6, TOP_EDGE, 4.2, 12.0)]
for side, name in ((-1, "rf_p"), (1, "rf_n")):
    for bottom, upper, inner, outer in RF_SEGMENTS:
        sbox("TopMetal1", side, inner, bottom, outer, upper)
    label(name, "TopMetal1", side * sum(RF_SEGMENTS[-1][2:]) / 2, TOP_EDGE - 0.4)
    segments = [(max(bottom, routes[name]["start"]), upper, inner, outer) for bottom, upper, inner, outer in RF_SEGMENTS]
    routes[name].update(segments=segments, layer="TopMetal1", carrier=61.5e9)

# Run the collectors out to the base stoppers
# The neutralization tap sits out on the collector strip, so that the base stack's TopMetal1 can
# take five columns of TopVia1 and the base keeps away from its own collector.
for side in (-1, 1):
    q = pair[side]
    outer = q["C"][0] if side < 0 else q["C"][2]
    sbox("Metal1", side, abs(outer) - 0.05, 1.02, 22.38, 1.46)
    sbox("Metal1", side, COLLECTOR_TAP - 0.35, 1.02, COLLECTOR_TAP + 0.35, 2.51)
    stack("Metal1", "TopMetal1", side * COLLECTOR_TAP, 2.2)
    stack("Metal1", "TopMetal1", side * 17.6, 1.24)
C_P_TAP, C_N_TAP = (-17.6, 1.24), (17.6, 1.24)

# Cross-couple the neutralization above the collector taps
# Each capacitor sits beside its own collector tap, and its bottom plate runs back to the opposite
# base stack. The two straps cross, which is why rf_p runs on Metal5 and rf_n drops to Metal4. Metal4 is
# kept clear of the load ties' row, so that a load tied across the axis crosses no other net.
neutral = {side: cmim(7.9 if side > 0 else -10.2, 4.4, 2.3, 2.3) for side in (-1, 1)}   # XC4 right, XC5 left
for side in (-1, 1):
    plate = neutral[side]["top"]
    outer = abs(plate[2] if side > 0 else plate[0])
    sbox("TopMetal1", side, COLLECTOR_TAP - 0.82, 1.38, outer, 3.02)
    sbox("TopMetal1", side, outer - 2.52, 1.38, outer, plate[1] + 0.1)
sbox("Metal5", -1, 2.5, RF_STACK[3] - 0.1, 3.5, 5.4)
box("Metal5", -3.5, 4.9, 7.3, 5.4)
sbox("Metal5", 1, 2.5, RF_STACK[3] - 0.1, 3.5, 4.5)
box("Metal4", -10.3, 3.8, 3.5, 4.3)
for x0, x1 in ((2.56, 3.44), (-10.24, -7.2)):
    cut_array("Via4", 1, x0, 3.86, x1, 4.24, 0.19, 0.29)

# Place the common-mode damping capacitors under the base stacks
damping = {side: cmim(1.5 if side > 0 else -7.25, DAMPING_Y + 0.55, 5.75, 5.75) for side in (-1, 1)}
for side in (-1, 1):
    plate = damping[side]["top"]
    # Start at the MIM's own edge, because the PCell draws a narrower top plate on caps of 5.1 to 6 um
    mim = [value + margin for value, margin in zip(damping[side]["bottom"], (0.6, 0.6, -0.6, -0.6))]
    sbox("TopMetal1", side, abs(mim[0] if side > 0 else mim[2]), plate[3] - 0.1, RF_SEGMENTS[0][3],
         RF_STACK_UPPER + 0.1)
box("Metal5", -1.1, DAMPING_Y + 3.0, 1.1, DAMPING_Y + 6.0)
stack("Metal3", "Metal5", 0.0, DAMPING_Y + 4.55)
vwire("Metal3", 0.0, DAMPING_Y + 4.55, 11.9, width=0.6)

# Bias the bases through the damping resistor
damper = rppd(-2.0, 12.3, 4, 0.88)
stack("Metal1", "Metal3", 0.0, 11.9)
box("Metal1", -3.98, 13.31, 3.98, 14.67)
for side in (-1, 1):
    bias_resistor = rppd(3.0 if side > 0 else -4.0, 8.2, 1, 3.62)
    sbox("Metal1", side, 3.02, bias_resistor["B"][1], 3.98, 13.41)
    tap = centre_of(bias_resistor["A"])
    stack("Metal1", "Metal3", tap[0], tap[1])
    vwire("Metal3", tap[0], RF_STACK[3] - 0.1, tap[1])
stack("Metal1", "Metal4", 0.0, 14.0)
vwire("Metal4", 0.0, 14.0, RF_BIAS_Y + 0.25)

# Place loads, shunts and base stoppers
loads, stoppers, shunts = {}, {}, {}
for side in (-1, 1):
    loads[side] = rppd(23.4 if side > 0 else -27.4, 1.5, 4, LOAD_LENGTH)
    stoppers[side] = rppd(21.4 if side > 0 else -22.4, 0.9 - 4.35, 1, STOPPER_LENGTH)
    sbox("Metal1", side, 21.42, 0.9 - 4.35 + STOPPER_LENGTH + 0.13, 22.38, 1.46)
    shunts[side] = cmim(15.75 + 0.6 if side > 0 else -19.45 + 0.6, 4.65 + 0.6, 2.5, 2.5)
    sbox("TopMetal1", side, 16.78, 0.42, 18.42, 6.5)
    vcc_tap = cmim_bottom_tap(shunts[side], "up", bottom="TopMetal2", reach=2.2)
    vwire("TopMetal2", vcc_tap[0], vcc_tap[1], VCC_STRAP[1], width=2.0)
    head = centre_of(loads[side]["B"])
    stack("Metal1", "TopMetal2", head[0], head[1])
    vwire("TopMetal2", head[0], head[1], VCC_STRAP[1], width=2.0)

# Tie the loads to their collectors
tie_load((-23.9, 1.22), C_P_TAP)

# Tie the second load (XR10) to c_n
tie_load((23.9, 1.22), C_N_TAP)

# Place the input followers
followers = {side: npn(side * 32.275, -2.6, 2) for side in (-1, 1)}
for side in (-1, 1):
    q = followers[side]
    sbox("Metal1", side, 21.42, q["B"][1], 30.4, q["B"][3])
    sbox("Metal1", side, 30.4, q["C"][1], 35.35, q["C"][3])
    stack("Metal1", "Metal3", side * 35.0, -1.36)
    vwire("Metal3", side * 35.0, -1.36, COL_Y + 0.25)
    stack("Metal3", "Metal4", side * 35.0, COL_Y)
    emitter_metal3(q)
    emitter_y = E1_P_Y if side < 0 else E1_N_Y
    vwire("Metal3", side * 31.5, q["E"][1], emitter_y + 0.25)
    stack("Metal3", "Metal4", side * 31.5, emitter_y)



# Define the IF buffer stages
block = "IF buffer"
RIGHT_EDGE, LEFT_EDGE = 193.0, -197.0
CAP_ROW = 27.5
TOP_GND = (CAP_ROW + 42.5, CAP_ROW + 46.5)


def input_sink(x0, emitter_y):
    degeneration = rppd(x0 + 1, 15.0, 4, 4.35)
    cascode = mos("nmos", x0 + 1, -12.0, 30, 0.3, 2)
    current_sink = sink(x0, SINK_Y, 150, 1, 15, rows=2, left_top=cascode["S"][3])
    head = centre_of(degeneration["B"])
    stack("Metal1", "Metal3", x0 + 3, head[1])
    vwire("Metal3", x0 + 3, head[1], emitter_y)
    stack("Metal3", "Metal4", x0 + 3, emitter_y)

    # Drop d1 to the cascode drain
    d1 = (centre_of(cascode["D"])[0], centre_of(degeneration["A"])[1])
    cut("Via1", *d1)
    vwire("Metal2", d1[0], cascode["D"][1], d1[1] + 0.15, width=0.36)

    # Tie the gate to cas_g, the source to the sink
    box("Metal1", cascode["G"][0], cascode["G"][1], x0 + 4.35, cascode["G"][3])
    stack("Metal1", "Metal3", x0 + 4.0, centre_of(cascode["G"])[1])
    vwire("Metal3", x0 + 4.0, CAS_G_Y - 0.25, centre_of(cascode["G"])[1])
    box("Metal1", cascode["S"][0], cascode["S"][1], x0 + 6.5, cascode["S"][3])
    stack("Metal1", "Metal3", x0 + 6.0, centre_of(cascode["S"])[1])
    for drain_y in current_sink["drains"]:
        via_row("Via2", x0 + 5.6, x0 + 6.4, drain_y)
    vwire("Metal3", x0 + 6.0, current_sink["drains"][0] - 0.3, centre_of(cascode["S"])[1], width=1.0)

    return x0 + 8 * 1.38 + 1.3, current_sink["top"]


def level_shift(x, emitter_y, b2_y):
    """XRU from vcc and XRH from e1 meet at b2 at their lower heads."""
    pull_up = rppd(x, -17.0, 1, 22.81)
    shift = rppd(x + 2.5, -17.0, 1, 36.65)
    box("Metal1", x + 0.02, pull_up["A"][1], x + 3.48, pull_up["A"][3])
    stack("Metal1", "Metal3", x + 1.75, centre_of(pull_up["A"])[1])
    vwire("Metal3", x + 1.75, centre_of(pull_up["A"])[1], CAP_ROW - 1.5)
    stack("Metal3", "Metal4", x + 1.75, b2_y)
    vcc_head = centre_of(pull_up["B"])
    stack("Metal1", "TopMetal2", vcc_head[0], vcc_head[1])
    vwire("TopMetal2", vcc_head[0], vcc_head[1], VCC_STRAP[1], width=2.0)
    top_head = centre_of(shift["B"])
    stack("Metal1", "Metal3", top_head[0], top_head[1])
    vwire("Metal3", top_head[0], top_head[1], emitter_y)
    stack("Metal3", "Metal4", top_head[0], emitter_y)
    return x + 1.75


def output_stage(x0, b2_x, b2_y, if_y, name):
    follower = npn(x0 + 8, 9.0, 4)
    backmatch = rppd(x0 + 15.5, 8.5, 12.5, 0.5)
    drop = rppd(x0 + 3, 2.5, 10, 1.73)
    output_sink = sink(x0, SINK_Y, 500, 1, 50, rows=3, links=[x0 + 17.6, x0 + 20.4])
    cascode = mos("nmos", x0 + 32.0, SINK_Y, 100, 0.3, 4)

    # Feed the drop and back-match resistors
    box("Metal2", x0 + 11.2, centre_of(drop["B"])[1] - 0.15, x0 + 11.7, follower["E"][3])
    cut("Via1", x0 + 11.45, centre_of(drop["B"])[1])
    box("Metal2", x0 + 11.6, 7.95, x0 + 17.0, 8.45)
    via_row("Via1", x0 + 15.6, x0 + 16.9, centre_of(backmatch["A"])[1])

    # Lift d from the cascode drain to the drop resistor
    d_x = centre_of(cascode["D"])[0]
    vwire("Metal2", d_x, cascode["D"][1], 1.7, width=1.0)
    hwire("Metal2", x0 + 4.5, d_x + 0.5, 1.2, width=1.0)
    vwire("Metal2", x0 + 5.0, 0.7, drop["A"][3], width=1.0)
    via_row("Via1", x0 + 4.6, x0 + 5.4, centre_of(drop["A"])[1])

    # Join s from the sink drain to the cascode source
    drain_y = output_sink["drains"][0]
    hwire("Metal3", x0 + 17.1, x0 + 32.2, drain_y, width=1.6)
    box("Metal1", x0 + 30.95, cascode["S"][1], cascode["S"][2], cascode["S"][3])
    stack("Metal1", "Metal3", x0 + 31.4, centre_of(cascode["S"])[1])
    vwire("Metal3", x0 + 31.4, drain_y - 0.8, centre_of(cascode["S"])[1], width=1.6)

    # Tie the cascode gate to cas_g
    box("Metal1", cascode["G"][0], cascode["G"][1], x0 + 36.05, cascode["G"][3])
    stack("Metal1", "Metal3", x0 + 35.7, centre_of(cascode["G"])[1])
    vwire("Metal3", x0 + 35.7, CAS_G_Y - 0.25, centre_of(cascode["G"])[1], width=0.7)

    # Divide the stack from d to gnd at s inside the d route
    upper = meander(x0 + 6.5, -4.6, 0.5, 4.2, 16)
    lower = meander(x0 + 19.5, -4.6, 0.5, 4.2, 16)
    cut("Via1", *centre_of(upper["B"]))
    s_y = centre_of(upper["A"])[1]
    cut("Via1", centre_of(upper["A"])[0], s_y)
    hwire("Metal2", centre_of(upper["A"])[0] - 0.15, x0 + 31.4, s_y, width=0.3)
    box("Metal1", lower["B"][0], lower["A"][1], lower["B"][2], lower["B"][3])
    cut("Via1", centre_of(lower["B"])[0], s_y)
    stack("Metal2", "Metal3", x0 + 31.4, s_y)
    vwire("Metal3", x0 + 31.4, centre_of(cascode["S"])[1], s_y)
    box("Metal1", lower["A"][0], output_sink["top"] - 0.3, lower["A"][2], lower["A"][3])

    # Tie the collector to col, the base to b2
    box("Metal1", x0 + 0.95, follower["C"][1], follower["C"][0] + 0.05, follower["C"][3])
    stack("Metal1", "Metal3", x0 + 1.3, 10.24)
    vwire("Metal3", x0 + 1.3, 10.24, COL_Y + 0.25)
    stack("Metal3", "Metal4", x0 + 1.3, COL_Y)
    box("Metal1", x0 + 2.55, follower["B"][1], follower["B"][0] + 0.05, follower["B"][3])
    stack("Metal1", "Metal4", x0 + 2.9, 7.86)
    vwire("Metal4", x0 + 2.9, min(b2_y, 7.86) - 0.25, max(b2_y, 7.86) + 0.25)
    hwire("Metal4", b2_x, x0 + 2.9, b2_y)

    # Run the back-match to the IF pin
    pin = (x0 + 24.5, centre_of(backmatch["B"])[1])
    stack("Metal1", "Metal4", pin[0], pin[1])
    vwire("Metal4", pin[0], min(if_y, pin[1]) - 0.25, max(if_y, pin[1]) + 0.25)
    hwire("Metal4", pin[0], RIGHT_EDGE, if_y)
    label(name, "Metal4", RIGHT_EDGE - 0.5, if_y)


def input_dividers(x0, x, emitter_y, column):
    """col to s1 and s1 to gnd, and e1 to gnd down the shift capacitor's tap at x, beside the input cascode."""
    # Divide col to gnd at s1
    upper = meander(x0 + 7.2, -11.0, 0.5, 27.2, 6)
    lower = meander(x + 1.2, -11.0, 0.5, 21.4, 5)
    col_head = centre_of(upper["B"])
    stack("Metal1", "Metal3", *col_head)
    vwire("Metal3", col_head[0], col_head[1], COL_Y)
    stack("Metal3", "Metal4", col_head[0], COL_Y)
    stack("Metal1", "Metal3", x0 + 6.0, -12.7)
    box("Metal1", x0 + 6.0, -12.85, upper["A"][2], -12.55)
    box("Metal1", upper["A"][0], -12.85, upper["A"][2], upper["A"][3])
    s1_head = centre_of(lower["A"])
    cut("Via1", *s1_head)
    vwire("Metal2", s1_head[0], -12.85, s1_head[1] + 0.15, width=0.3)
    hwire("Metal2", x0 + 6.0, s1_head[0] + 0.15, -12.7, width=0.3)

    # Bleed e1 to gnd
    bleed = meander(x - 1.61, -2.0, 0.5, 10.1, 2)
    head = centre_of(bleed["B"])
    stack("Metal1", "Metal3", head[0], head[1])
    vwire("Metal3", head[0], head[1], emitter_y)

    # Tie both to the input sink's right column
    box("Metal1", bleed["A"][0], column[1] - 0.15, bleed["A"][2], bleed["A"][3])
    box("Metal1", lower["B"][0], column[1] - 0.15, lower["B"][2], lower["B"][3])
    box("Metal1", column[0] + 0.08, column[1] - 0.15, lower["B"][2], column[1] + 0.15)


column_p = input_sink(44.0, E1_P_Y)
b2_p_x = level_shift(67.0, E1_P_Y, 7.86)
column_n = input_sink(75.0, E1_N_Y)
b2_n_x = level_shift(98.0, E1_N_Y, 6.0)
output_stage(106.0, b2_p_x, 7.86, 13.5, "if_p")
output_stage(146.0, b2_n_x, 6.0, 9.28, "if_n")

# Feed the follower collectors
feed = rppd(107.0, 14.0, 30, 6.3)
stack("Metal1", "Metal3", 110.0, centre_of(feed["A"])[1])
vwire("Metal3", 110.0, centre_of(feed["A"])[1], COL_Y + 0.25)
stack("Metal3", "Metal4", 110.0, COL_Y)
for x in (114.0, 122.0, 130.0):
    stack("Metal1", "TopMetal2", x, centre_of(feed["B"])[1])

# Run the channels from the RF-pair side
hwire("Metal4", -35.25, 150.25, COL_Y)
hwire("Metal4", -31.75, 70.25, E1_P_Y)
hwire("Metal4", 31.25, 101.25, E1_N_Y)

# Place the IF capacitors above the buffer
shift_p = cmim(44.0, CAP_ROW, 40, 40)
cmim_top_tap(shift_p, "down", bottom="Metal3", offset=b2_p_x - 64.0)
tap = cmim_bottom_tap(shift_p, "down", bottom="Metal3", offset=-4.0)
vwire("Metal3", tap[0], E1_P_Y, tap[1])
stack("Metal3", "Metal4", tap[0], E1_P_Y)
input_dividers(44.0, tap[0], E1_P_Y, column_p)
shift_n = cmim(86.0, CAP_ROW, 40, 40)
cmim_top_tap(shift_n, "down", bottom="Metal3", offset=b2_n_x - 106.0)
tap = cmim_bottom_tap(shift_n, "down", bottom="Metal3", offset=-14.0)
vwire("Metal3", tap[0], E1_N_Y, tap[1])
stack("Metal3", "Metal4", tap[0], E1_N_Y)
input_dividers(75.0, tap[0], E1_N_Y, column_n)
feed_cap = cmim(128.0, CAP_ROW, 40, 40)
tap = cmim_top_tap(feed_cap, "down", bottom="Metal3", offset=2.0)
vwire("Metal3", tap[0], COL_Y, tap[1])
stack("Metal3", "Metal4", tap[0], COL_Y)
cas_cap = cmim(169.2, CAP_ROW, 20, 20)
tap = cmim_top_tap(cas_cap, "down", bottom="Metal3", offset=6.8)
vwire("Metal3", tap[0], CAS_G_Y - 0.25, tap[1])
box("Metal5", 168.0, CAP_ROW, 169.0, CAP_ROW + 19.0)
tap = cmim_bottom_tap(feed_cap, "up", bottom="TopMetal2", reach=2.2)
box("TopMetal2", 127.0, tap[1] - 1.0, RIGHT_EDGE, tap[1] + 3.0)
vwire("TopMetal2", RIGHT_EDGE - 2.0, GND_STRAP[0], tap[1] + 3.0, width=4.0)

# Build the rf_bias replica and divider
block = "bias"
LO_BIAS_Y, LO_BIAS_CAP_Y = -40.5, 24.5
replica = npn(-50.0, 10.0, 1)
box("Metal1", -51.8, 8.74, -50.9, 8.98)
box("Metal1", -51.8, 11.02, -50.9, 11.46)
box("Metal1", -51.8, 8.74, -51.4, 12.81)
stack("Metal1", "Metal4", -51.6, 12.5)
vwire("Metal4", -51.6, 12.5, RF_BIAS_Y + 0.25)
hwire("Metal4", -72.25, 0.25, RF_BIAS_Y)
box("Metal2", -55.75, 9.5, -50.9, 10.0)
vwire("Metal2", -55.5, -0.55, 10.0)
upper_half = rppd(-56.0, 0.5, 1, 10.9)
lower_half = rppd(-56.0, -12.0, 1, 10.9)
box("Metal1", -55.98, -0.97, -55.02, 0.37)
cut("Via1", -55.5, -0.3)
stack("Metal1", "TopMetal2", -55.5, 11.68)
box("TopMetal2", -58.5, 10.68, -55.5, 12.68)
box("Metal1", -55.98, -12.43, -52.15, -12.13)
stack("Metal1", "TopMetal2", -52.5, -12.28)
vwire("TopMetal2", -52.5, GND_STRAP[0], -11.28, width=2.0)
replica_feed = rppd(-59.0, -26.5, 1, 45.5)
stack("Metal1", "Metal4", -58.5, 19.28)
vwire("Metal4", -58.5, 19.28, RF_BIAS_Y + 0.25, width=0.7)
stack("Metal1", "TopMetal2", -58.5, -26.78)
vwire("TopMetal2", -58.5, -27.78, VCC_STRAP[0] + 1.0, width=2.0)

# Build the lo_bias follower
follower_lo = npn(-70.0, -5.0, 2)
lo_feed = rppd(-64.5, -1.0, 1, 3.5)
box("Metal1", -68.2, -3.98, -63.52, -3.54)
box("Metal1", -64.48, -3.98, -63.52, -1.13)

# Feed the collector resistor from vcc through a diode
feed_diode = npn(-64.0, 7.8, 1)
box("Metal1", -65.8, 6.54, -64.9, 6.78)
box("Metal1", -65.8, 8.82, -64.9, 9.26)
box("Metal1", -65.8, 6.54, -65.4, 9.26)
cut("Via1", -64.0, 2.78)
vwire("Metal2", -64.0, 2.63, 7.2)
box("Metal1", -64.5, 8.82, -63.5, 12.9)
stack("Metal1", "TopMetal2", -64.0, 12.5)
vwire("TopMetal2", -64.0, 11.5, VCC_STRAP[0] + 1.0, width=2.0)
box("Metal2", -68.2, -5.785, -61.15, -5.3)
stack("Metal2", "Metal3", -61.5, -5.54)
lo_drop = rppd(-62.0, -20.0, 1, 11.5)
stack("Metal1", "Metal3", -61.5, -8.22)
cut("Via1", -61.5, -20.28)
follower_sink = sink(-70.0, SINK_Y, 20, 1, 2)
drain_y = centre_of(follower_sink["D"])[1]
hwire("Metal2", follower_sink["D"][0], -61.25, drain_y)
vwire("Metal2", -61.5, drain_y - 0.25, -20.13)

# Stack the lo_bias diodes
diode_top = npn(-80.0, -5.0, 1)
box("Metal1", -81.8, -6.26, -80.9, -6.02)
box("Metal1", -81.8, -3.98, -80.9, -3.54)
box("Metal1", -81.8, -6.26, -81.4, -3.54)
box("Metal1", -79.1, -6.26, -71.85, -6.02)
box("Metal1", -79.1, -3.98, -77.45, -3.54)
stack("Metal1", "Metal3", -77.8, -3.76)
vwire("Metal3", -77.8, -3.76, CAP_ROW - 1.5)
diode_bottom = npn(-80.0, -17.0, 4)
box("Metal1", -84.6, -18.26, -83.7, -18.02)
box("Metal1", -84.6, -15.98, -83.65, -15.54)
box("Metal1", -84.6, -18.26, -84.2, -15.54)
vwire("Metal2", -80.0, -15.98, -5.0)
cut("Via1", -80.0, -15.76)
foot = rppd(-82.0, -33.4, 4, 11.6)
vwire("Metal2", -80.75, -21.67, -17.0)
cut("Via1", -80.75, -21.52)
box("Metal1", -78.1, -33.83, -76.65, -33.53)
stack("Metal1", "TopMetal2", -77.0, -33.68)
vwire("TopMetal2", -77.0, GND_STRAP[0], -32.68, width=2.0)

# Place the PMOS mirror in one well
mirror_out = mos("pmos", -90.0, 8.0, 75, 1, 5)
mirror_in = mos("pmos", -95.0, 8.0, 10, 1, 2)
box("Metal1", -92.3, 7.43, -89.6, 7.69)
vwire("Metal2", -93.47, 7.31, 10.8, width=0.36)
cut("Via1", -93.47, 7.56)

# Tie the well to the output source at the n-tap above the mirror
ntap(-96.0, 24.35, -83.0, 25.35)
box("Metal1", mirror_out["S"][0], mirror_out["S"][1], mirror_out["S"][2], 24.5)
box("NWell", -97.0, 6.6, -81.5, 26.7)

# Degenerate the output source right of the well
output_degeneration = rppd(-77.0, 8.0, 4, 15.4)
box("Metal1", -84.4, 23.53, -76.98, 23.83)
stack("Metal1", "TopMetal2", -75.0, 7.72)
vwire("TopMetal2", -75.0, 6.72, VCC_STRAP[0] + 1.0, width=2.0)

# Degenerate the input source left of the well
input_degeneration = rppd(-100.5, -15.4, 1, 29)
box("Metal1", -100.48, mirror_in["S"][1], mirror_in["S"][2], 14.03)
stack("Metal1", "TopMetal2", -100.0, -15.68)
vwire("TopMetal2", -100.0, -16.68, VCC_STRAP[0] + 1.0, width=2.0)

# Take lo_top from the mirror drain
hwire("Metal2", mirror_out["D"][0], -77.45, centre_of(mirror_out["D"])[1])
stack("Metal2", "Metal3", -77.8, centre_of(mirror_out["D"])[1])

# Drop from the mirror gate to the cascode through a diode
gate_diode = npn(-94.5, 0.0, 1)
box("Metal1", -96.3, -1.26, -95.4, -1.02)
box("Metal1", -96.3, 1.02, -95.4, 1.46)
box("Metal1", -96.3, -1.26, -95.9, 1.46)
box("Metal1", -94.3, 1.02, -93.9, 7.69)

# Add the cascoded sink
lo_cascode = mos("nmos", -96.0, -37.0, 5, 0.5, 1)
lo_sink = mos("nmos", -92.0, -37.0, 5, 1, 1)
box("Metal1", -97.2, -37.57, -95.16, -37.31)
stack("Metal1", "Metal3", -96.9, -37.44)
vwire("Metal3", -96.9, CAS_G_Y - 0.25, -37.44)
vwire("Metal2", -94.97, -34.5, 0.0, width=0.36)
box("Metal1", -95.93, -31.65, -93.0, -31.05)
cut("Via1", -93.3, -31.35)
box("Metal2", -93.55, -34.8, -90.29, -31.1)
ptap(-92.5, -30.65, -89.5, -29.65)
box("Metal1", -91.93, -31.65, -91.77, -30.57)
stack("Metal1", "TopMetal2", -90.3, -30.15)
vwire("TopMetal2", -90.3, GND_STRAP[0], -29.15, width=2.0)
box("Metal2", -91.66, -37.57, -90.66, -37.31)
cut("Via1", -91.16, -37.44)
vwire("Metal2", -91.2, NBIAS_Y, -37.31)
stack("Metal2", "Metal3", -91.2, NBIAS_Y)

# Place the reference diode and iref
reference = mos("nmos", -112.0, -37.0, 10, 1, 1)
box("Metal1", reference["G"][0], reference["G"][1], -110.17, reference["G"][3])
vwire("Metal2", -110.47, NBIAS_Y, centre_of(reference["D"])[1], width=0.36)
cut("Via1", -110.47, -37.44)
stack("Metal2", "Metal3", -110.47, NBIAS_Y)
tap_y = reference["S"][3] + 0.4
ptap(-112.0, tap_y, -108.9, tap_y + 1.0)
box("Metal1", -111.93, reference["S"][1], -109.01, tap_y + 0.08)
box("Metal1", -113.85, tap_y, -111.9, tap_y + 0.92)
stack("Metal1", "TopMetal2", -113.5, tap_y + 0.5)
vwire("TopMetal2", -113.5, GND_STRAP[0], tap_y + 1.5, width=2.0)
input_resistor = rppd(-118.0, -36.0, 4, 1)
cut("Via1", -116.0, -36.28)
hwire("Metal2", -116.25, -103.75, -36.28)
stack("Metal2", "Metal3", -104.0, -36.28)
stack("Metal1", "Metal4", -116.0, -34.72)
hwire("Metal4", LEFT_EDGE, -116.0, -34.72)
label("iref", "Metal4", LEFT_EDGE + 0.5, -34.72)

# Fold the cas_g divider
units = [-185.0 + 2.9 * index for index in range(20)]
for x in units:
    rppd(x, -20.0, 2, 4)
for junction in range(1, 20):
    y0, y1 = (-20.43, -20.13) if junction % 2 else (-15.87, -15.57)
    box("Metal1", units[junction - 1] + 0.02, y0, units[junction] + 1.98, y1)
stack("Metal1", "TopMetal2", units[0] + 1.0, -15.72)
vwire("TopMetal2", units[0] + 1.0, -16.72, VCC_STRAP[0] + 1.0, width=2.0)
stack("Metal1", "TopMetal2", units[19] + 1.0, -15.72)
vwire("TopMetal2", units[19] + 1.0, GND_STRAP[0], -14.72, width=2.0)
stack("Metal1", "Metal3", units[13] - 0.4, -20.28)
vwire("Metal3", units[13] - 0.4, CAS_G_Y - 0.25, -20.28)

# Place the lower bias capacitors
rf_vcc_cap = cmim(-65.6, CAP_ROW, 20, 20)
tap = cmim_top_tap(rf_vcc_cap, "down", bottom="Metal3")
vwire("Metal3", tap[0], RF_BIAS_Y, tap[1])
stack("Metal3", "Metal4", tap[0], RF_BIAS_Y)
top_cap = cmim(-86.8, CAP_ROW, 20, 20)
cmim_top_tap(top_cap, "down", bottom="Metal3", offset=-1.0)
tap = cmim_bottom_tap(rf_vcc_cap, "down", bottom="TopMetal2", offset=-5.0, reach=2.0)
vwire("TopMetal2", tap[0], VCC_STRAP[1] - 1.0, tap[1], width=2.0)
lo_caps = [cmim(-129.0, CAP_ROW, 40, 40), cmim(-170.2, CAP_ROW, 40, 40), cmim(-191.4, CAP_ROW, 20, 20)]
for cap, offset in zip(lo_caps, (-3.0, 0.0, 0.0)):
    tap = cmim_top_tap(cap, "down", bottom="Metal3", offset=offset)
    vwire("Metal3", tap[0], LO_BIAS_CAP_Y, tap[1])
    stack("Metal3", "Metal4", tap[0], LO_BIAS_CAP_Y)
hwire("Metal4", -181.65, -61.25, LO_BIAS_CAP_Y)

# Carry lo_bias to its capacitors
vwire("Metal3", 0.0, LO_BIAS_Y - 0.25, lo_bias_y)
hwire("Metal3", -61.75, 0.25, LO_BIAS_Y)
vwire("Metal3", -61.5, LO_BIAS_Y - 0.25, LO_BIAS_CAP_Y + 0.25)
stack("Metal3", "Metal4", -61.5, LO_BIAS_CAP_Y)

# Place the upper bias capacitors
upper = CAP_ROW + 43.5
rf_gnd_cap = cmim(-65.6, upper, 20, 20)
tap = cmim_top_tap(rf_gnd_cap, "down", bottom="Metal3")
vwire("Metal3", tap[0], CAP_ROW - 1.5, tap[1])
rf_pair_cap = cmim(-86.8, upper, 20, 20)
tap = cmim_top_tap(rf_pair_cap, "down", bottom="Metal3", offset=6.8)
vwire("Metal3", tap[0], RF_BIAS_Y, tap[1])
stack("Metal3", "Metal4", tap[0], RF_BIAS_Y)
nbias_cap = cmim(-118.0, upper, 30, 30)
tap = cmim_top_tap(nbias_cap, "down", bottom="Metal3", offset=-1.0)
vwire("Metal3", tap[0], -36.28, tap[1])
# Keep its bottom plate 0.8 um clear of the gnd plates on its right, since it returns to vcc
cas_g_cap = cmim(-150.0, upper, 30, 30)
tap = cmim_top_tap(cas_g_cap, "down", bottom="Metal3", offset=-5.8)
vwire("Metal3", tap[0], CAS_G_Y - 0.25, tap[1])

# Return nbias and the lower row to gnd along the top edge
box("Metal5", -116.0, CAP_ROW + 40.0, -110.0, upper)
tap = cmim_bottom_tap(nbias_cap, "up", bottom="TopMetal2", reach=2.2)
box("TopMetal2", LEFT_EDGE, tap[1] - 1.0, tap[0] + 1.0, tap[1] + 3.0)
vwire("TopMetal2", LEFT_EDGE + 2.0, GND_STRAP[0], tap[1] + 3.0, width=4.0)

# Return cas_g to vcc over the lower row
# cas_g then rises with a fast supply ramp, which keeps the IF input cascodes under 1.32 V at the end
# of the ramp with the reference absent.
tap = cmim_bottom_tap(cas_g_cap, "left", bottom="TopMetal2", reach=3.0)
vwire("TopMetal2", tap[0], VCC_STRAP[1] - 1.0, tap[1], width=2.0)

# Hold nbias against the tail's kick with gate capacitance
# The IF sink gates, which used to hold nbias, now hang behind XRSG. Their drain bar is tied to the
# right column, so the device is a capacitor to gnd.
hold = sink(-178.0, -11.5, 96, 12.5, 4, edge_ties=True)
hwire("Metal2", hold["D"][2] - 0.1, -124.53, centre_of(hold["D"])[1], width=0.6)
cut("Via1", -124.68, centre_of(hold["D"])[1])

# Sense the reference beside its diode
sense = mos("nmos", -107.0, -37.0, 5, 1, 1)
cut("Via1", -106.16, centre_of(sense["G"])[1])
vwire("Metal2", -106.16, NBIAS_Y, centre_of(sense["G"])[1] + 0.13, width=0.3)
stack("Metal2", "Metal3", -106.16, NBIAS_Y)
box("Metal1", sense["S"][0], sense["S"][1], sense["S"][0] + 0.3, tap_y + 0.92)
box("Metal1", -109.1, tap_y + 0.08, sense["S"][2], tap_y + 0.92)
sense_drain = centre_of(sense["D"])
stack("Metal2", "Metal4", sense_drain[0], sense_drain[1])
POWER_DOWN_Y = -41.0
vwire("Metal4", sense_drain[0], POWER_DOWN_Y, sense_drain[1])

# Pull power_down up from vcc
pull_up = meander(-121.5, -11.0, 0.5, 28.5, 7)
vcc_head = centre_of(pull_up["B"])
stack("Metal1", "TopMetal2", vcc_head[0], vcc_head[1])
vwire("TopMetal2", vcc_head[0], vcc_head[1] - 1.0, VCC_STRAP[0] + 1.0, width=2.0)
detector_head = centre_of(pull_up["A"])
cut("Via1", *detector_head)
vwire("Metal2", detector_head[0], POWER_DOWN_Y, detector_head[1] + 0.15, width=0.3)
stack("Metal2", "Metal4", detector_head[0], POWER_DOWN_Y)

# Bleed the lo_bias follower sink to gnd
bleed = meander(-56.8, -33.5, 0.5, 19, 3)
hwire("Metal2", -61.5, centre_of(bleed["A"])[0] + 0.15, centre_of(bleed["A"])[1], width=0.3)
cut("Via1", *centre_of(bleed["A"]))
LO_GND = (-52.0, -35.6)
box("Metal1", bleed["B"][0], LO_GND[1] - 0.3, bleed["B"][2], bleed["B"][3])
box("Metal1", bleed["B"][0], LO_GND[1] - 0.3, LO_GND[0], LO_GND[1] + 0.3)
stack("Metal1", "TopMetal2", *LO_GND)

# Draw lo_sink's floor current from a switch beside the follower
floor = meander(-53.2, -33.0, 0.5, 10.3, 1)
floor_switch = npn(-47.0, -27.0, 1)
sink_head = centre_of(floor["B"])
cut("Via1", *sink_head)
hwire("Metal2", sink_head[0] - 0.15, -50.45, sink_head[1], width=0.3)
stack("Metal2", "Metal4", -50.8, sink_head[1])
stack("Metal2", "Metal4", -91.9, -32.4)
vwire("Metal4", -50.8, sink_head[1], -32.15, width=0.7)
hwire("Metal4", -92.25, -50.45, -32.4)
floor_head = centre_of(floor["A"])
cut("Via1", *floor_head)
vwire("Metal2", floor_head[0], -36.75, floor_head[1] + 0.15, width=0.3)
hwire("Metal2", floor_head[0] - 0.15, -48.35, -36.6, width=0.3)
vwire("Metal2", -48.5, -36.75, centre_of(floor_switch["C"])[1] + 0.15, width=0.3)
box("Metal1", -48.7, floor_switch["C"][1], floor_switch["C"][0] + 0.05, floor_switch["C"][3])
cut("Via1", -48.5, centre_of(floor_switch["C"])[1])
stack("Metal2", "TopMetal2", *centre_of(floor_switch["E"]))
box("TopMetal2", -53.0, centre_of(floor_switch["E"])[1] - 1.0, -46.0, centre_of(floor_switch["E"])[1] + 1.0)
box("Metal1", floor_switch["B"][2] - 0.05, floor_switch["B"][1], -42.25, floor_switch["B"][3])
stack("Metal1", "Metal4", -42.6, centre_of(floor_switch["B"])[1])
vwire("Metal4", -42.6, POWER_DOWN_Y, centre_of(floor_switch["B"])[1])

# Clamp the IF sink gates beside the tail sink
block = "IF buffer"
gate_resistor = rppd(26.0, -37.5, 0.5, 23)
clamp = npn(34.5, -27.0, 1)
SINK_GATE_X = 29.0
nbias_head = centre_of(gate_resistor["A"])
cut("Via1", *nbias_head)
vwire("Metal2", nbias_head[0], NBIAS_Y, nbias_head[1] + 0.15, width=0.3)
stack("Metal2", "Metal3", nbias_head[0], NBIAS_Y)
gate_head = centre_of(gate_resistor["B"])
cut("Via1", *gate_head)
hwire("Metal2", gate_head[0] - 0.15, SINK_GATE_X + 0.15, gate_head[1], width=0.3)
vwire("Metal2", SINK_GATE_X, NBIAS_Y, gate_head[1] + 0.15, width=0.3)
stack("Metal2", "Metal3", SINK_GATE_X, NBIAS_Y)
box("Metal1", SINK_GATE_X - 0.15, clamp["C"][1], clamp["C"][0] + 0.05, clamp["C"][3])
cut("Via1", SINK_GATE_X, centre_of(clamp["C"])[1])
stack("Metal2", "TopMetal2", *centre_of(clamp["E"]))
vwire("TopMetal2", centre_of(clamp["E"])[0], GND_STRAP[1] - 0.5, centre_of(clamp["E"])[1], width=2.0)
box("Metal1", clamp["B"][2] - 0.05, clamp["B"][1], 38.45, clamp["B"][3])
stack("Metal1", "Metal4", 38.8, centre_of(clamp["B"])[1])
vwire("Metal4", 38.8, POWER_DOWN_Y, centre_of(clamp["B"])[1])

# Bleed node e to gnd beside the tail sink
block = "tail sink"
e_y = -21.0
e_bleed = meander(22.3, e_y - 13.72, 0.5, 12.5, 2)
cut("Via1", *centre_of(e_bleed["B"]))
hwire("Metal2", E_LINKS[2] - 0.5, centre_of(e_bleed["B"])[0] + 0.15, e_y, width=0.3)
box("Metal1", 5.2 + 10 * 1.38 + 1.38, e_bleed["A"][1], e_bleed["A"][2], e_bleed["A"][3])

# Run the trunks under the gnd strap
# nbias stops short of the IF sinks, whose gates take sink_gate through XRSG, and power_down runs on
# Metal4 from its pull-up to the clamp.
hwire("Metal3", -149.85, 186.25, CAS_G_Y)
hwire("Metal3", -179.85, nbias_head[0] + 0.35, NBIAS_Y)
hwire("Metal3", SINK_GATE_X - 0.35, 144.75, NBIAS_Y)
hwire("Metal4", detector_head[0] - 0.35, 39.15, POWER_DOWN_Y)

# Draw the supply straps and ports
block = None
box("TopMetal2", LEFT_EDGE + 6.0, VCC_STRAP[0], RIGHT_EDGE - 6.0, VCC_STRAP[1])
box("TopMetal2", LEFT_EDGE, GND_STRAP[0], RIGHT_EDGE, GND_STRAP[1])
label("vcc", "TopMetal2", RIGHT_EDGE - 8.0, sum(VCC_STRAP) / 2)
label("gnd", "TopMetal2", RIGHT_EDGE - 2.0, sum(GND_STRAP) / 2)

# Model the input routes
# Magic extracts no inductance, so each route from its pin to the middle of its base stack is taken
# as one straight bar of its whole length, with the width that gives its squares, beside its
# neighbour at the length-weighted mean spacing. A route that widens is drawn as segments of one
# direction, so the squares add exactly. The base stack's cuts and plates are counted in the
# resistance, since the kit gives Via1 to Via4 9 ohm a cut.
ITF = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
ROUTE_MODEL = os.path.join(os.path.dirname(OUTPUT), "zinshm_routes.spice")


def kit_stack():
    """Typical thickness (um) and sheet resistance (ohm) of each metal, and the resistance of a via cut."""
    with open(ITF) as itf:
        text = itf.read()
    metals, vias = {}, {}
    for name, body in re.findall(r"CONDUCTOR\s+(\w+)\s*\{([^}]*)\}", text):
        fields = dict(re.findall(r"(\w+)=([\d.]+)", body))
        metals[name] = (float(fields["THICKNESS"]), float(fields["RPSQ"]))
    for name, body in re.findall(r"VIA\s+(\w+)\s*\{([^}]*)\}", text):
        vias[name] = float(dict(re.findall(r"(\w+)=([\d.]+)", body))["RPV"])
    return metals, vias


def bar_inductance(length, width, thickness):
    """Partial self inductance (H) of a straight bar, sizes in um."""
    return 0.2e-9 * length / 1000 * (math.log(2 * length / (width + thickness)) + 0.5)


def mutual_inductance(length, spacing):
    """Mutual inductance (H) of two parallel bars at a centre spacing, sizes in um."""
    return 0.2e-9 * length / 1000 * (math.log(2 * length / spacing) - 1 + spacing / length)


def skin_factor(sheet, thickness, frequency):
    depth = math.sqrt(sheet * thickness * 1e-6 / (math.pi * frequency * 4e-7 * math.pi)) * 1e6
    ratio = thickness / (2 * depth)
    return ratio / (1 - math.exp(-ratio))


def solve(conductances, source, sinks):
    """Mean drop from source to the sinks (ohm) for 1 A that the sinks draw in the given shares."""
    nodes = sorted({node for a, b, _ in conductances for node in (a, b)} - {source})
    index = {node: position for position, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * (size + 1) for _ in range(size)]
    for a, b, g in conductances:
        for one, other in ((a, b), (b, a)):
            if one == source:
                continue
            matrix[index[one]][index[one]] += g
            if other != source:
                matrix[index[one]][index[other]] -= g
    for node, share in sinks:
        matrix[index[node]][size] -= share

    # Eliminate with partial pivoting, the source held at 0 V
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            if factor:
                for position in range(column, size + 1):
                    matrix[row][position] -= factor * matrix[column][position]
    voltages = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][position] * voltages[position] for position in range(row + 1, size))
        voltages[row] = (matrix[row][size] - known) / matrix[row][row]
    return -sum(share * voltages[index[node]] for node, share in sinks)


def stack_resistance(network, metals, vias, carrier):
    """Resistance of a base stack from its TopMetal1 to the base, every cut and plate counted."""
    conductances = [(a, b, count / vias[via]) for via, a, b, count in network["cuts"]]
    for layer, a, b, length, width in network["bars"]:
        thickness, sheet = metals[layer]
        conductances.append((a, b, width / (sheet * length * skin_factor(sheet, thickness, carrier))))
    return solve(conductances, network["source"], network["sinks"])


def route_figures(route, metals, vias):
    thickness, sheet = metals[route["layer"]]
    pieces = [(abs(upper - bottom), outer - inner, outer + inner) for bottom, upper, inner, outer in route["segments"]]
    length = sum(piece[0] for piece in pieces)
    squares = sum(piece[0] / piece[1] for piece in pieces)
    spacing = sum(piece[0] * piece[2] for piece in pieces) / length
    width = length / squares
    bar = sheet * squares * skin_factor(sheet, thickness, route["carrier"])
    stack = stack_resistance(route["network"], metals, vias, route["carrier"])
    return {"length": length, "width": width, "squares": squares,
            "widths": (min(piece[1] for piece in pieces), max(piece[1] for piece in pieces)),
            "l": bar_inductance(length, width, thickness), "m": mutual_inductance(length, spacing),
            "bar": bar, "stack": stack, "r": bar + stack}


metals, vias = kit_stack()
figures = {name: route_figures(route, metals, vias) for name, route in routes.items()}
for name in ("rf_p", "rf_n", "lo_p", "lo_n"):
    route, figure = routes[name], figures[name]
    narrow, wide = figure["widths"]
    widths = f"{narrow:.2f} um" if wide - narrow < 0.01 else f"{narrow:.2f} to {wide:.2f} um"
    print(f"route {name}: {figure['length']:.2f} um of {widths} {route['layer']}, "
          f"{figure['squares']:.1f} sq, L {figure['l'] * 1e12:.1f} pH, M {figure['m'] * 1e12:.1f} pH, "
          f"L - M {(figure['l'] - figure['m']) * 1e12:.1f} pH, R {figure['r']:.2f} ohm at "
          f"{route['carrier'] / 1e9:g} GHz (bar {figure['bar']:.2f}, base stack {figure['stack']:.2f})")

values = []
for pair_name in ("rf", "lo"):
    for pin in ("p", "n"):
        figure = figures[f"{pair_name}_{pin}"]
        values += [f"route_{pair_name}_{pin}_l={figure['l'] * 1e12:.3f}p", f"route_{pair_name}_{pin}_r={figure['r']:.4f}"]
    values.append(f"route_{pair_name}_m={figures[pair_name + '_p']['m'] * 1e12:.3f}p")
with open(ROUTE_MODEL, "w") as model:
    model.write("* zinshm input routes, written by layout/zinshm.py from the drawn routes\n")
    model.write(".param " + " ".join(values) + "\n")
print(f"wrote {ROUTE_MODEL}")

# Write the block outlines beside the GDS
with open(os.path.join(os.path.dirname(OUTPUT), "zinshm_blocks.txt"), "w") as handle:
    handle.write("# block outlines, written by layout/zinshm.py: name, then x0 y0 x1 y1 in um\n")
    for name, extent in outlines.items():
        handle.write(f"{name} {extent.left:.2f} {extent.bottom:.2f} {extent.right:.2f} {extent.top:.2f}\n")

layout.write(OUTPUT)
print(f"wrote {OUTPUT}")
