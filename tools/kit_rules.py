#!/usr/bin/env python3
# =============================================================================
# kit_rules.py   Latch-up ties, wide-metal spacing and straps in a GDS
# =============================================================================
"""Measure two rules of the SG13G2 layout rules and the array's straps.

Prints figures as `name = number`:
    lu_b_violations           N+ areas outside a well farther than 20 um from a substrate tie
    wide_space_violations     spacing beside wide lines on Metal1 to Metal5 and TopMetal2
    vbn_strap_ohm             worse of the vbn straps, end to end
    vss_strap_ohm             worse of the vss straps, end to end
    vss_line_ohm              the narrowest Metal5 vss line across the array, strap to strap
    ground_difference_mv      largest vss difference between sources at 8 mA
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# GDS layers of the kit
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
TEXTS = {"Metal3": (30, 25), "Metal5": (67, 25)}

# Sheet resistance in ohm/sq, the larger of the two styles of the kit's Magic
# extraction rules
SHEET_OHM = {"Metal3": 0.103, "Metal5": 0.103}

# Latch-up: N+ area within 20 um of a substrate tie
TIE_REACH_UM = 20.0

# Spacing beside wide lines: (layers, wider than, run above, least space), um
WIDE_RULES = (
    (("Metal1",), 0.30, 1.0, 0.22),
    (("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    (("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.60),
    (("TopMetal2",), 5.0, 50.0, 5.0),
)

FULL_SCALE_A = 8.0e-3
CELLS = 255
ROW_CELLS = 16          # the fullest row of the array


class LayoutError(RuntimeError):
    """A GDS that is missing, unreadable or lacks what the figures need."""


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def labels(layout, top, layer, name):
    """Points of the texts `name` on a text layer, in um."""
    index = layout.find_layer(*layer)
    points = []
    if index is None:
        return points
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text() and shape.text_string == name:
            point = iterator.trans() * shape.text_pos
            points.append(db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        iterator.next()
    return points


def um(layout, value):
    return int(round(value / layout.dbu))


# =============================================================================
# LU.b
# =============================================================================

def lu_b_violations(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    far = nplus - ties.sized(um(layout, TIE_REACH_UM))
    return far.count()


# =============================================================================
# Spacing beside wide lines
# =============================================================================

def wide_space_violations(layout, top):
    count = 0
    for layers, width, run, space in WIDE_RULES:
        for name in layers:
            metal = region(layout, top, METALS[name])
            if metal.is_empty():
                continue
            # parts strictly wider than the threshold, from an opening of the layer
            half = um(layout, width) // 2 + 1
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            pairs = metal.space_check(um(layout, space), False, db.Metrics.Projection, None,
                                      um(layout, run) + 1, None)
            for pair in pairs.each():
                gap = db.Region(pair.polygon(1))
                if not gap.interacting(wide.sized(1)).is_empty():
                    count += 1
    return count


# =============================================================================
# Straps
# =============================================================================

def vertical_straps(layout, metal, least_width_um):
    """Upright pieces wider than least_width_um that span half the layer's height or more."""
    half = um(layout, least_width_um) // 2
    wide = metal.sized(-half, 0, 2).sized(half, 0, 2) & metal
    tall = um(layout, 0.5 * metal.bbox().height() * layout.dbu) // 2
    return (wide.sized(0, -tall, 2).sized(0, tall, 2) & wide).merged()


def strap_ohm(layout, polygon, sheet):
    """End-to-end resistance of a straight strap: sheet x length / width."""
    box = polygon.bbox()
    length = max(box.width(), box.height()) * layout.dbu
    width = min(box.width(), box.height()) * layout.dbu
    return sheet * length / width


def vbn_strap_ohm(layout, top):
    metal = region(layout, top, METALS["Metal3"])
    if not labels(layout, top, TEXTS["Metal3"], "vbn"):
        raise LayoutError("no vbn label on Metal3")
    straps = list(vertical_straps(layout, metal, 1.0).each())
    if not straps:
        raise LayoutError("no vbn strap on Metal3")
    return max(strap_ohm(layout, polygon, SHEET_OHM["Metal3"]) for polygon in straps)


def vss_figures(layout, top):
    """Worse side strap, narrowest row line and the ground difference of the Metal5 vss."""
    metal = region(layout, top, METALS["Metal5"])
    points = labels(layout, top, TEXTS["Metal5"], "vss")
    if metal.is_empty() or not points:
        raise LayoutError("no vss labelled on Metal5")
    straps = vertical_straps(layout, metal, 1.0)
    lines = metal - straps
    if lines.is_empty():
        raise LayoutError("no Metal5 vss line across the array")
    centre = (lines.bbox().left + lines.bbox().right) / 2.0

    # a strap feeds the lines only where the supply joins it, at its label
    sides = set()
    strap_values = []
    for polygon in straps.each():
        strap_values.append(strap_ohm(layout, polygon, SHEET_OHM["Metal5"]))
        box = polygon.bbox()
        for point in points:
            spot = db.Point(um(layout, point.x), um(layout, point.y))
            if box.contains(spot):
                sides.add("left" if box.center().x < centre else "right")
    if not sides:
        raise LayoutError("no vss label lies on a Metal5 strap")

    # each row line carries the current of its cells to the straps
    cut = db.Region(db.Box(int(centre) - 1, lines.bbox().bottom, int(centre) + 1, lines.bbox().top))
    widths = [polygon.bbox().height() * layout.dbu for polygon in (lines & cut).each()]
    if not widths:
        raise LayoutError("no Metal5 line crosses the array's centre")
    line = SHEET_OHM["Metal5"] * lines.bbox().width() * layout.dbu / min(widths)
    row_current = FULL_SCALE_A * ROW_CELLS / CELLS

    # uniform current along a line: I R / 8 fed from both ends, I R / 2 from one
    divisor = 8.0 if len(sides) == 2 else 2.0
    return max(strap_values), line, row_current * line / divisor * 1e3


# =============================================================================
# Netlist of the same layout
# =============================================================================

GATPOLY = (5, 0)


def channel_count(layout, top):
    return (region(layout, top, GATPOLY) & region(layout, top, ACTIV)).count()


def netlist_transistors(path, cell):
    """MOS instances of one subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such netlist")
    count = None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            count = 0
        elif words[0].lower() == ".ends":
            if count is not None:
                return count
        elif count is not None and any(word.startswith("sg13_") and word.endswith("mos") for word in words):
            count += 1
    raise LayoutError(f"{path}: no complete subcircuit {cell}")


# =============================================================================
# Main
# =============================================================================

def measure(path, netlist=None):
    layout, top = read_layout(path)
    if netlist is not None:
        # the figures are this circuit's only where the GDS is the one extracted
        drawn = channel_count(layout, top)
        extracted = netlist_transistors(netlist, top.name)
        if drawn != extracted:
            raise LayoutError(f"{path} has {drawn} channels, {netlist} has {extracted} transistors")
    vss_strap, vss_line, ground = vss_figures(layout, top)
    return {
        "lu_b_violations": lu_b_violations(layout, top),
        "wide_space_violations": wide_space_violations(layout, top),
        "vbn_strap_ohm": vbn_strap_ohm(layout, top),
        "vss_strap_ohm": vss_strap,
        "vss_line_ohm": vss_line,
        "ground_difference_mv": ground,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--netlist", type=Path, help="extracted netlist of the same layout")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.gds, arguments.netlist)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
