# Device drawing for the core

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
}
LABEL_DATATYPE = 25


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer(name)).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name, LABEL_DATATYPE)).insert(pya.DText(text, x, y))

    def place(self, pcell, params, x, y, rotation=0, mirror=False):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(pcell, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"no PCell {pcell}: set KLAYOUT_PATH to the kit's klayout folder")
            self.cells[key] = cell
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.top.insert(pya.DCellInstArray(self.cells[key].cell_index(), trans))

    def stack(self, bottom, top, x, y, columns=2, rows=2):
        # Keep 2 x 2 cuts: a single row leaves Metal3 and Metal4 under minimum area
        self.place("via_stack", {"b_layer": bottom, "t_layer": top,
                                 "vn_columns": columns, "vn_rows": rows,
                                 "vt1_columns": 1, "vt1_rows": 1}, x, y)

    def port(self, name, metal, x, y, size=1.0):
        self.box(metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.label(metal, name, x, y)

    def write(self, path):
        self.layout.write(path)


def via_row(drawing, via, x0, x1, y, pitch=0.48):
    """Centred row of 0.19 um Via1 or Via2 cuts between x0 and x1."""
    count = max(1, int((x1 - x0 - 0.19) / pitch) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        centre = start + index * pitch
        drawing.box(via, centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)


# HBT

def npn(drawing, x, y, count):
    """npn13G2 with its first emitter at (x, y); returns its terminal strips."""
    drawing.place("npn13G2", {"Nx": count}, x, y)
    span = 1.85 * (count - 1)
    return {
        "C": ("Metal1", x - 0.925, y + 1.02, x + span + 0.925, y + 1.46),
        "B": ("Metal1", x - 0.975, y - 1.26, x + span + 0.975, y - 1.02),
        "E": ("Metal2", x - 0.925, y - 0.785, x + span + 0.925, y + 0.77),
        "outline": (x - 3.35, y - 3.33, x + span + 3.35, y + 3.78),
    }


def emitter_to_metal3(drawing, terminals):
    """Via2 rows over the whole emitter strip and a Metal3 cover."""
    _, x0, y0, x1, y1 = terminals["E"]
    centre = (y0 + y1) / 2
    for offset in (-0.45, 0.0, 0.45):
        via_row(drawing, "Via2", x0 + 0.1, x1 - 0.1, centre + offset)
    drawing.box("Metal3", x0, y0, x1, y1)


# Polysilicon resistor

def rppd(drawing, x, y, width, length, bends=0):
    """rppd with its body from (x, y) upwards; returns the Metal1 heads."""
    drawing.place("rppd", {"w": f"{width}u", "l": f"{length}u", "b": bends}, x, y)
    if bends == 0:
        return {
            "A": ("Metal1", x + 0.02, y - 0.43, x + width - 0.02, y - 0.13),
            "B": ("Metal1", x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43),
            "outline": (x - 0.2, y - 0.61, x + width + 0.2, y + length + 0.61),
        }
    pitch = width + 0.18
    return {
        "A": ("Metal1", x + 0.02, y - 0.43, x + width - 0.02, y - 0.13),
        "B": ("Metal1", x + pitch + 0.02, y - 0.43, x + pitch + width - 0.02, y - 0.13),
        "outline": (x - 0.2, y - 0.61, x + pitch + width + 0.2, y + length + 1.2),
    }


def bar_stack(drawing, x, top, width, length, count):
    """Parallel rppd bars stacked downwards at 1.6 um, facing heads merged.

    top is the upper edge of the first bar's EXTBlock. Returns the head rows
    from the top down as (net, y0, y1), with nets alternating "a" and "b";
    each row carries a Via1 row and a Metal2 strip.
    """
    pitch = length + 1.1
    first = top - length - 0.61
    for index in range(count):
        rppd(drawing, x, first - pitch * index, width, length)
    rows = [("a", first + length + 0.13, first + length + 0.43)]
    for index in range(count - 1):
        body = first - pitch * index
        rows.append(("b" if index % 2 == 0 else "a", body - pitch + length + 0.13, body - 0.13))
    last = first - pitch * (count - 1)
    rows.append(("b" if count % 2 else "a", last - 0.43, last - 0.13))
    x0, x1 = x + 0.02, x + width - 0.02
    for _, y0, y1 in rows:
        drawing.box("Metal1", x0, y0, x1, y1)
        via_row(drawing, "Via1", x0 + 0.1, x1 - 0.1, (y0 + y1) / 2)
        drawing.box("Metal2", x0, y0, x1, y1)
    return rows


# MIM capacitor

def cmim(drawing, x, y, width, length):
    """cap_cmim at (x, y); returns the plates, with a TopMetal1 cover on small caps."""
    drawing.place("cmim", {"w": f"{width}u", "l": f"{length}u"}, x, y)
    top = (x + 0.47, y + 0.47, x + width - 0.47, y + length - 0.47)

    # Widen a small top plate to TopMetal1's minimum width (TM1.a)
    if width - 0.94 < 1.64 or length - 0.94 < 1.64:
        cx, cy = x + width / 2, y + length / 2
        half_x = max(0.82, (width - 0.94) / 2)
        half_y = max(0.82, (length - 0.94) / 2)
        top = (cx - half_x, cy - half_y, cx + half_x, cy + half_y)
        drawing.box("TopMetal1", *top)
    return {
        "top": ("TopMetal1",) + top,
        "bottom": ("Metal5", x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6),
    }


def cmim_top_tap(drawing, plates, side="right"):
    """TopMetal1 strap to a Metal2 to TopMetal1 stack 0.55 um outside the Metal5 plate."""
    _, bx0, by0, bx1, by1 = plates["bottom"]
    _, tx0, ty0, tx1, ty1 = plates["top"]
    cy = (ty0 + ty1) / 2
    if side == "right":
        cx = bx1 + 0.55 + 0.35
        drawing.box("TopMetal1", tx1 - 1.0, cy - 0.82, cx + 0.82, cy + 0.82)
    else:
        cx = bx0 - 0.55 - 0.35
        drawing.box("TopMetal1", cx - 0.82, cy - 0.82, tx0 + 1.0, cy + 0.82)
    drawing.stack("Metal2", "TopMetal1", cx, cy)
    return cx, cy


def cmim_bottom_tap(drawing, plates, side="left"):
    """Metal5 tab from the bottom plate to a Metal2 to Metal5 stack."""
    _, bx0, by0, bx1, by1 = plates["bottom"]
    cy = (by0 + by1) / 2
    if side == "left":
        cx = bx0 - 1.0
        drawing.box("Metal5", cx - 0.5, cy - 0.7, bx0, cy + 0.7)
    else:
        cx = bx1 + 1.0
        drawing.box("Metal5", bx1, cy - 0.7, cx + 0.5, cy + 0.7)
    drawing.stack("Metal2", "Metal5", cx, cy)
    return cx, cy


# MOS

def mos(drawing, kind, x, y, width, length, fingers):
    """sg13_lv nmos or pmos at (x, y) with its gates, sources and drains joined.

    Returns the gate strap (Metal1, under the device), the source bar (Metal1,
    over it) and the drain bar (Metal2, across its middle). The PCell has no
    option for any of these. Fingers must be at least 0.3 um wide.
    """
    drawing.place(kind, {"w": f"{width}u", "l": f"{length}u", "ng": fingers}, x, y)
    finger = round(width / fingers, 3)
    pitch = length + 0.38
    strip = lambda index: (x + 0.07 + index * pitch, x + 0.23 + index * pitch)
    gate = lambda index: (x + 0.34 + index * pitch, x + 0.34 + length + index * pitch)

    # Bridge the gate fingers below the diffusion, one Cont each under a Metal1 strap
    drawing.box("GatPoly", gate(0)[0], y - 0.7, gate(fingers - 1)[1], y - 0.18)
    for index in range(fingers):
        centre = sum(gate(index)) / 2
        drawing.box("Cont", centre - 0.08, y - 0.52, centre + 0.08, y - 0.36)
    gate_strap = (gate(0)[0], y - 0.57, gate(fingers - 1)[1], y - 0.31)
    drawing.box("Metal1", *gate_strap)

    # Join the sources with a Metal1 bar above the device
    top = y + finger
    sources = range(0, fingers + 1, 2)
    drains = range(1, fingers + 1, 2)
    for index in sources:
        drawing.box("Metal1", strip(index)[0], top - 0.1, strip(index)[1], top + 0.4)
    source_bar = (strip(sources[0])[0], top + 0.35, strip(sources[-1])[1], top + 0.95)
    drawing.box("Metal1", *source_bar)

    # Join the drains in Metal2, widening each 0.16 um strip to 0.29 um under its Via1
    middle = y + finger / 2
    for index in drains:
        centre = sum(strip(index)) / 2
        drawing.box("Metal1", centre - 0.145, middle - 0.3, centre + 0.145, middle + 0.3)
        drawing.box("Via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
    drain_bar = (strip(drains[0])[0] - 0.1, middle - 0.3, strip(drains[-1])[1] + 0.1, middle + 0.3)
    drawing.box("Metal2", *drain_bar)

    return {
        "G": ("Metal1",) + gate_strap,
        "S": ("Metal1",) + source_bar,
        "D": ("Metal2",) + drain_bar,
        "outline": (x - 0.31, y - 0.7, x + fingers * pitch + 0.61, top + 0.95),
    }


# Substrate and well ties

def ptap(drawing, x, y, width=1.0, length=1.0):
    drawing.place("ptap1", {"w": f"{width}u", "l": f"{length}u"}, x, y)
    return ("Metal1", x + 0.08, y + 0.08, x + width - 0.08, y + length - 0.08)


def ntap(drawing, x, y, width=1.0, length=1.0):
    # Keep it at least 1 um wide, so that its nBuLay meets NBL.a
    drawing.place("ntap1", {"w": f"{width}u", "l": f"{length}u"}, x, y)
    return ("Metal1", x + 0.08, y + 0.08, x + width - 0.08, y + length - 0.08)


def nwell(drawing, x0, y0, x1, y1, tap):
    """NWell over a PMOS, reaching 1.3 um past its ntap1.

    The deck grows nBuLay from NWell shrunk by 1 um and merges it with the
    ntap1's own nBuLay; a tap nearer the well edge leaves a 0.48 um neck (NBL.a).
    """
    _, tx0, ty0, tx1, ty1 = tap
    margin = 1.3 + 0.08
    drawing.box("NWell", min(x0, tx0 - margin), min(y0, ty0 - margin),
                max(x1, tx1 + margin), max(y1, ty1 + margin))
