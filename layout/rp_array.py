#!/usr/bin/env python3
"""Draw rp_array, the ring array of spice/rp_array.sp, as GDS for IHP SG13G2.

usage: rp_array.py [OUT.gds]    (default build/layout/rp_array.gds)
"""

import argparse
import pathlib
import sys

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2)}

GRID = 0.005
NARROW = (0.15, 0.13)
SWITCH = (0.30, 0.13)
STARVE = (0.5, 0.5)

# the nmos row hangs below y = 0 and the pmos row stands on y = GAP, so every gate crosses
# the same narrow gap, where the ring nodes meet their gates
GAP = 0.62
WELL_EDGE = 0.31
PAD_Y = 0.31
LINK = (0.18, 0.44)

# contacted columns: 0.40 beside other gates, 0.44 where the diffusion is taller than a
# neighbouring gate, 0.55 for a strap beside a gate pad in the gap
CONTACTED = 0.40
CONTACTED_JOG = 0.44
STRAP = 0.55
UNCONTACTED = 0.18
UNCONTACTED_JOG = 0.30

# the n2 span along the nmos row; the Metal2 rails stay more than 2 um from it, because
# Metal2 still couples about 0.03 fF/um to a parallel line 1.3 um away
SPAN = (-0.30, -0.10)

# tracks and rails outside the rows (y of the centre line)
VBN_Y = -2.60
EN_N_Y = -3.04
ENB_Y = -3.45
VSS_RAIL = (-4.14, -3.84)
VBP_Y = 2.60
EN_P_Y = 3.04
VDDA_RAIL = (3.37, 3.67)
NWELL_TOP = 3.91

# one slice, left to right. a diffusion column gives (net, contact) for the nmos and pmos
# rows, where contact is None, "rail" (to vss or vdda), "gap" (into the gap) or "via" (via1
# to the n2 strap); a gate column gives (net,
# size, contact) with contact "gap", "out" (beyond its own row) or "bar" (the mid bar)
SLICE = [
    # stage 3, switch next to the rail and starving device next to the ring node
    ("r3", "d", ("vss", "rail"), ("vdda", "rail")),
    ("g3", "g", ("n2", SWITCH, "gap"), ("n2", SWITCH, "gap")),
    ("s3", "d", ("sn3", None), ("sp3", None)),
    ("b3", "g", ("vbn", STARVE, "out"), ("vbp", STARVE, "out")),
    ("d3", "d", ("n3", "gap"), ("n3", "gap")),
    # stage 1 nand, with the n3 clamp in the pmos row beside the en switch
    ("r1", "d", ("vss", "rail"), ("n3", None)),
    ("e1", "g", ("en", NARROW, None), ("en", NARROW, "out")),
    ("x1", "d", ("nx1", None), ("vdda", "rail")),
    ("g1", "g", ("n3", SWITCH, "gap"), ("n3", SWITCH, "gap")),
    ("v1", "d", ("sn1", None), ("sp1", None)),
    ("b1", "g", ("vbn", STARVE, "out"), ("vbp", STARVE, "out")),
    ("d1", "d", ("n1", "gap"), ("n1", "gap")),
    # n2 clamp
    ("t1", "d", ("vss", "rail"), None),
    ("k2", "g", ("enb", NARROW, "out"), None),
    # stage 2, mirrored so that n1 reaches its gate under the n2 strap
    ("d2", "d", ("n2", "via"), ("n2", "via")),
    ("b2", "g", ("vbn", STARVE, "out"), ("vbp", STARVE, "out")),
    ("s2", "d", ("sn2", None), ("sp2", None)),
    ("g2", "g", ("n1", SWITCH, "gap"), ("n1", SWITCH, "gap")),
    ("r2", "d", ("vss", "rail"), ("vdda", "rail")),
    # n1 clamp
    ("k1", "g", None, ("en", NARROW, "out")),
    ("q1", "d", None, ("n1", "gap")),
    # buffer, starved first stage and mid clamp
    ("rb", "d", ("vss", "rail"), ("vdda", "rail")),
    ("bb", "g", ("vbn", STARVE, "out"), ("vbp", STARVE, "out")),
    ("sb", "d", ("snb", None), ("spb", None)),
    ("gb", "g", ("n1", NARROW, "gap"), ("n1", NARROW, "gap")),
    ("db", "d", ("mid", "gap"), ("mid", "gap")),
    ("km", "g", ("enb", NARROW, "out"), None),
    # buffer output stack and ro clamp
    ("ro_rail", "d", ("vss", "rail"), ("vdda", "rail")),
    ("m3", "g", ("mid", NARROW, "bar"), ("mid", NARROW, "bar")),
    ("u2", "d", ("no2", None), ("po2", None)),
    ("m2", "g", ("mid", NARROW, "bar"), ("mid", NARROW, "bar")),
    ("u1", "d", ("no1", None), ("po1", None)),
    ("m1", "g", ("mid", NARROW, "bar"), ("mid", NARROW, "bar")),
    ("ro", "d", ("ro", "gap"), ("ro", "gap")),
    ("ko", "g", None, ("en", NARROW, "out")),
    # enable inverter
    ("re", "d", ("vss", "rail"), ("vdda", "rail")),
    ("ge", "g", ("en", NARROW, None), ("en", NARROW, "out")),
    ("de", "d", ("enb", "gap"), ("enb", "gap")),
]

# ring node metal in the gap on Metal1; n2 leaves its strap on Metal2 along the nmos row,
# under the nand, and comes up at the stage 3 gate
LINKS = {"n3": ("d3", "g1"), "n1": ("d1", "gb"), "mid": ("db", "m2")}
SPAN_NET = "n2"
SPAN_ENDS = ("d2", "g3")

INDEX = {column[0]: index for index, column in enumerate(SLICE)}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def spec(index, row):
    if 0 <= index < len(SLICE):
        return SLICE[index][2 + row]
    return None


def gate_width(index, row):
    """Channel width of the gate at column index on a row, or None."""
    if not 0 <= index < len(SLICE) or SLICE[index][1] != "g":
        return None
    item = spec(index, row)
    return item[1][0] if item else None


def contacted(index, row):
    item = spec(index, row)
    return bool(item and item[1])


def has_pad(index):
    """True for a gate column with a pad in the gap."""
    if not 0 <= index < len(SLICE) or SLICE[index][1] != "g":
        return False
    return any(item and item[2] in ("gap", "bar") for item in SLICE[index][2:])


def row_span(row, height):
    """y range of an active of the given height on the nmos (0) or pmos (1) row."""
    return (-height, 0.0) if row == 0 else (GAP, GAP + height)


def diffusion_height(index, row):
    widths = [gate_width(index + side, row) for side in (-1, 1)]
    return max([w for w in widths if w] + [0.30 if contacted(index, row) else 0.0])


def contact_y(index, row):
    low, high = row_span(row, diffusion_height(index, row))
    return (low + high) / 2


def column_width(index):
    width = base_width(index)
    # two diffusions of different nets side by side keep Act.b apart
    if SLICE[index][1] == "d":
        for side in (-1, 1):
            if not 0 <= index + side < len(SLICE) or SLICE[index + side][1] != "d":
                continue
            for row in (0, 1):
                mine, other = spec(index, row), spec(index + side, row)
                if mine and other and mine[0] != other[0]:
                    width += 0.11
                    break
    return snap(width)


def base_width(index):
    name, kind, nmos, pmos = SLICE[index]
    if kind == "g":
        return max(item[1][1] for item in (nmos, pmos) if item)
    if not (contacted(index, 0) or contacted(index, 1)):
        widths = {gate_width(index + side, row) for side in (-1, 1) for row in (0, 1)}
        widths.discard(None)
        return UNCONTACTED_JOG if len(widths) > 1 else UNCONTACTED
    if any(item and item[1] in ("gap", "via") for item in (nmos, pmos)) and \
            (has_pad(index - 1) or has_pad(index + 1)):
        return STRAP
    for row in (0, 1):
        height = diffusion_height(index, row) if contacted(index, row) else 0.0
        if any(w and w < height for w in (gate_width(index + side, row) for side in (-1, 1))):
            return CONTACTED_JOG
    return CONTACTED


def column_layout():
    extents = []
    x = 0.0
    for index in range(len(SLICE)):
        width = column_width(index)
        extents.append((snap(x), snap(x + width)))
        x += width
    return extents, snap(x + 0.15)


EXTENTS, PITCH = column_layout()


def center(name):
    index = INDEX[name] if isinstance(name, str) else name
    return snap(sum(EXTENTS[index]) / 2)


def draw_rows(cell):
    for index, (name, kind, nmos, pmos) in enumerate(SLICE):
        x0, x1 = EXTENTS[index]
        for row, item in ((0, nmos), (1, pmos)):
            if item is None:
                continue
            if kind == "g":
                low, high = row_span(row, item[1][0])
                box(cell, ACTIV, x0 - 0.07, low, x1 + 0.07, high)
                continue
            height = diffusion_height(index, row)
            neighbours = [gate_width(index + side, row) for side in (-1, 1)]
            left, right = x0, x1
            if neighbours[0] is None:
                left = center(index) - 0.15
            elif neighbours[0] < height:
                left = x0 + 0.07
            if neighbours[1] is None:
                right = center(index) + 0.15
            elif neighbours[1] < height:
                right = x1 - 0.07
            # a diffusion that continues into the next column of the same net
            for side, edge in ((-1, "left"), (1, "right")):
                other = spec(index + side, row) if 0 <= index + side < len(SLICE) else None
                if other and SLICE[index + side][1] == "d" and other[0] == item[0]:
                    if edge == "left":
                        left = x0
                    else:
                        right = x1
            low, high = row_span(row, height)
            box(cell, ACTIV, left, low, right, high)
            if item[1]:
                square(cell, CONT, center(index), contact_y(index, row), 0.16)


def poly_pad(cell, x, y):
    square(cell, GATPOLY, x, y, 0.30)
    square(cell, CONT, x, y, 0.16)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.19)


def metal1_pad(cell, x, y):
    box(cell, METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def rail_beside(index, row):
    """-1 or 1 for a rail strap on that side of a gate column on the row, else 0."""
    for side in (-1, 1):
        item = spec(index + side, row)
        if item and item[1] == "rail":
            return side
    return 0


def pad_offset(index, row):
    """Move an en or enb pad 0.2 um away from a rail strap beside its narrow gate."""
    if SLICE[index][2 + row][1] != NARROW:
        return 0.0
    return -0.2 * rail_beside(index, row)


def draw_gates(cell):
    """Gate poly and pads; returns the x of every gap pad by net."""
    pads = {}
    for index, (name, kind, nmos, pmos) in enumerate(SLICE):
        if kind != "g":
            continue
        x = center(index)
        shared = nmos and pmos and nmos[0] == pmos[0]
        if shared:
            half = nmos[1][1] / 2
            bottom = -nmos[1][0] - 0.18
            top = GAP + pmos[1][0] + 0.18
            contact = nmos[2] or pmos[2]
            if pmos[2] == "out":
                top = EN_P_Y + 0.15
                shift = pad_offset(index, 1)
                box(cell, GATPOLY, min(x, x + shift) - 0.15, EN_P_Y - 0.15, max(x, x + shift) + 0.15, EN_P_Y + 0.15)
                square(cell, CONT, x + shift, EN_P_Y, 0.16)
                metal1_pad(cell, x + shift, EN_P_Y)
                via1(cell, x + shift, EN_P_Y)
            box(cell, GATPOLY, x - half, bottom, x + half, top)
            if contact == "gap":
                poly_pad(cell, x, PAD_Y)
                pads.setdefault(nmos[0], []).append(x)
            continue
        for row, item in ((0, nmos), (1, pmos)):
            if item is None:
                continue
            net = item[0]
            half = item[1][1] / 2
            sign = -1 if row == 0 else 1
            inner = (0.0 if row == 0 else GAP) - sign * 0.18
            if net in ("vbn", "vbp"):
                pad_y = VBN_Y if row == 0 else VBP_Y
            elif net == "en":
                pad_y = EN_N_Y if row == 0 else EN_P_Y
            elif net == "enb":
                pad_y = ENB_Y
            else:
                raise ValueError(f"{name}: no pad for {net}")
            shift = pad_offset(index, row)
            box(cell, GATPOLY, x - half, inner, x + half, pad_y + sign * 0.15)
            box(cell, GATPOLY, min(x, x + shift) - max(half, 0.15), pad_y - 0.15,
                max(x, x + shift) + max(half, 0.15), pad_y + 0.15)
            square(cell, CONT, x + shift, pad_y, 0.16)
            metal1_pad(cell, x + shift, pad_y)
            via1(cell, x + shift, pad_y)

    # mid bar joins the three output gates in the gap
    first, last = center("m3"), center("m1")
    box(cell, GATPOLY, first - 0.065, PAD_Y - 0.15, last + 0.065, PAD_Y + 0.15)
    square(cell, CONT, center("m2"), PAD_Y, 0.16)
    pads.setdefault("mid", []).append(center("m2"))
    return pads


def metal1_run(cell, x, y0, y1):
    low, high = sorted((y0, y1))
    box(cell, METAL1, x - 0.08, low, x + 0.08, high)


def draw_contacts(cell):
    """Metal1 on every diffusion contact, rail straps, gap straps and stubs."""
    for index, (name, kind, nmos, pmos) in enumerate(SLICE):
        if kind != "d":
            continue
        x = center(index)
        for row, item in ((0, nmos), (1, pmos)):
            if not item or not item[1]:
                continue
            y = contact_y(index, row)
            box(cell, METAL1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)
            contact = item[1]
            if contact == "rail":
                if row == 0:
                    metal1_run(cell, x, y, VSS_RAIL[1])
                else:
                    metal1_run(cell, x, y, VDDA_RAIL[0])
            elif contact == "gap":
                metal1_run(cell, x, y, PAD_Y)
            elif contact == "via":
                box(cell, METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
                via1(cell, x, y)


def draw_links(cell, pads):
    for net, (start, end) in LINKS.items():
        x0, x1 = sorted((center(start), center(end)))
        box(cell, METAL1, x0 - 0.08, LINK[0], x1 + 0.08, LINK[1])
    for x in pads.get("n1", []) + pads.get("n2", []) + pads.get("n3", []) + pads.get("mid", []):
        box(cell, METAL1, x - 0.08, PAD_Y - 0.13, x + 0.08, PAD_Y + 0.13)

    # n2 strap and span on Metal2
    strap = center(SPAN_ENDS[0])
    top = contact_y(INDEX[SPAN_ENDS[0]], 1)
    bottom = min(SPAN[0], contact_y(INDEX[SPAN_ENDS[0]], 0) - 0.145)
    box(cell, METAL2, strap - 0.10, bottom, strap + 0.10, top + 0.145)
    # the span comes up beside the stage 3 gate, away from the rail straps
    gate = center(SPAN_ENDS[1]) + 0.10
    box(cell, METAL2, gate - 0.10, SPAN[0], strap + 0.10, SPAN[1])
    box(cell, METAL2, gate - 0.10, SPAN[0], gate + 0.10, PAD_Y + 0.145)
    box(cell, METAL1, gate - 0.105, PAD_Y - 0.215, gate + 0.105, PAD_Y + 0.215)
    via1(cell, gate, PAD_Y)



def draw_slice():
    cell = gdstk.Cell("rp_ring")
    draw_rows(cell)
    pads = draw_gates(cell)
    draw_contacts(cell)
    draw_links(cell, pads)

    # wells, implant and ties
    box(cell, NWELL, 0, WELL_EDGE, PITCH, NWELL_TOP)
    box(cell, PSD, 0, GAP - 0.30, PITCH, GAP + 0.80)
    box(cell, ACTIV, 0, VSS_RAIL[0], PITCH, VSS_RAIL[1])
    box(cell, PSD, 0, VSS_RAIL[0] - 0.03, PITCH, VSS_RAIL[1] + 0.03)
    box(cell, ACTIV, 0, VDDA_RAIL[0], PITCH, VDDA_RAIL[1])
    ties = int(PITCH // 1.0)
    for k in range(ties):
        x = (k + 0.5) * PITCH / ties
        square(cell, CONT, x, sum(VSS_RAIL) / 2, 0.16)
        square(cell, CONT, x, sum(VDDA_RAIL) / 2, 0.16)

    # rails and tracks
    box(cell, METAL1, 0, VSS_RAIL[0], PITCH, VSS_RAIL[1])
    box(cell, METAL1, 0, VDDA_RAIL[0], PITCH, VDDA_RAIL[1])
    box(cell, METAL2, 0, VBN_Y - 0.13, PITCH, VBN_Y + 0.13)
    box(cell, METAL2, 0, VBP_Y - 0.13, PITCH, VBP_Y + 0.13)
    box(cell, METAL2, 0.3, EN_N_Y - 0.10, PITCH - 0.3, EN_N_Y + 0.10)
    box(cell, METAL2, 0.3, EN_P_Y - 0.10, PITCH - 0.3, EN_P_Y + 0.10)
    enb_left = center("k2")
    box(cell, METAL2, enb_left - 0.15, ENB_Y - 0.10, center("de") + 0.15, ENB_Y + 0.10)

    # enb from its strap down to its track
    x = center("de")
    metal1_run(cell, x, contact_y(INDEX["de"], 0), ENB_Y)
    box(cell, METAL1, x - 0.13, ENB_Y - 0.18, x + 0.13, ENB_Y + 0.18)
    via1(cell, x, ENB_Y)

    # en tracks on both sides joined at the slice's left edge
    x = 0.6
    for y in (EN_N_Y, EN_P_Y):
        square(cell, VIA2, x, y, 0.19)
    box(cell, METAL3, x - 0.10, EN_N_Y - 0.145, x + 0.10, EN_P_Y + 0.145)

    return cell


def label(cell, layer, text, x, y):
    pin = PIN[layer]
    square(cell, pin, x, y, 0.16)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=pin[0], texttype=pin[1]))


def draw_array():
    library = gdstk.Library("rp_array", unit=1e-6, precision=1e-9)
    ring = draw_slice()
    top = gdstk.Cell("rp_array")
    slices = 19
    for k in range(slices):
        top.add(gdstk.Reference(ring, (k * PITCH, 0)))

    # en tracks join the seventeen rings, the dummies' tracks go to vss
    for k in range(1, slices - 2):
        x = (k + 1) * PITCH
        for y in (EN_N_Y, EN_P_Y):
            box(top, METAL2, x - 0.4, y - 0.10, x + 0.4, y + 0.10)
    for k in (0, slices - 1):
        x = k * PITCH + 1.2
        y = sum(VSS_RAIL) / 2
        square(top, VIA2, x, EN_N_Y, 0.19)
        box(top, METAL3, x - 0.2, y - 0.2, x + 0.2, EN_N_Y + 0.2)
        square(top, VIA2, x, y, 0.19)
        square(top, METAL2, x, y, 0.40)
        via1(top, x, y)

    # well and implant closed at both ends of the row
    right = slices * PITCH
    for x0, x1 in ((-0.6, 0), (right, right + 0.6)):
        box(top, NWELL, x0, WELL_EDGE, x1, NWELL_TOP)
        box(top, PSD, x0, VSS_RAIL[0] - 0.03, x1, VSS_RAIL[1] + 0.03)
        box(top, PSD, x0, GAP - 0.30, x1, GAP + 0.80)

    # ports
    label(top, METAL1, "vss", 0.5, sum(VSS_RAIL) / 2)
    label(top, METAL1, "vdda", 0.5, sum(VDDA_RAIL) / 2)
    label(top, METAL2, "vbn", 0.5, VBN_Y)
    label(top, METAL2, "vbp", 0.5, VBP_Y)
    label(top, METAL2, "en", PITCH + 2.0, EN_N_Y)
    ro_x = center("ro")
    for ring_index in range(slices - 2):
        label(top, METAL1, f"ro{ring_index}", (ring_index + 1) * PITCH + ro_x, PAD_Y)
    library.add(ring, top)
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", nargs="?", default="build/layout/rp_array.gds")
    args = parser.parse_args(argv)
    library = draw_array()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    top = library.top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: rp_array {x1 - x0:.2f} x {y1 - y0:.2f} um, slice pitch {PITCH:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
