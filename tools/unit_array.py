#!/usr/bin/env python3
# =============================================================================
# unit_array.py   Types out the common-centroid unit cell array
# =============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "cells" / "unit_array.spice"

CORE = 16                   # sites per side inside the dummy ring
SEGMENTS = 19
BINARY_SEGMENTS = 4
UNARY_CELLS = 16
QUADRANT = CORE // 2

# Wire load estimate
# The source is 4 fingers of 4.29 um by 3.42 um, about 110 um2 with contacts, so
# a cell with its switch pair and substrate ties is taken as 16 um on a side.
# A Metal2 line 0.4 um wide between two neighbours at minimum space, from the
# PDK's extraction rules: 0.4 um x 18.2 aF/um2 + 2 x 34.8 aF/um fringe
# + 2 x 41.0 aF/um coupling = 0.159 fF/um.
PITCH_UM = 16.0
WIRE_FF_PER_UM = 0.16


def segment_cells(segment):
    return 2 ** segment if segment < BINARY_SEGMENTS else UNARY_CELLS


# =============================================================================
# Placement
# =============================================================================

def quadrant_labels():
    """Segment of each site of the top-left quadrant, (row, column) from the array corner.

    Every label is mirrored into the other three quadrants, so every segment
    except the single LSB has its centroid exactly on the array centre.
    """
    inner = QUADRANT - 1
    labels = {(inner, inner): "centre"}
    labels[(inner - 1, inner - 1)] = 2
    labels[(inner, inner - 1)] = 3
    labels[(inner - 1, inner)] = 3

    # Unary segments take one site in each 4 x 4 sub-quadrant, mirrored about the
    # quadrant centre, so their sites also share the quadrant's centroid.
    classes = []
    for a in range(QUADRANT // 2):
        for b in range(QUADRANT // 2):
            group = {(a, b), (inner - a, inner - b), (a, inner - b), (inner - a, b)}
            classes.append(sorted(group))
    whole = [group for group in classes if not any(site in labels for site in group)]
    broken = [site for group in classes if any(site in labels for site in group)
              for site in group if site not in labels]
    whole.sort(key=lambda group: sum(abs(r - 3.5) + abs(c - 3.5) for r, c in group))
    groups = whole + [broken[k:k + 4] for k in range(0, len(broken), 4)]

    for segment, group in zip(range(BINARY_SEGMENTS, SEGMENTS), groups):
        for site in group:
            labels[site] = segment
    assert len(labels) == QUADRANT * QUADRANT
    return labels


def placement():
    """Segment number or None (dummy) for every core site, keyed by (row, column)."""
    sites = {}
    for (r, c), label in quadrant_labels().items():
        for row, column in ((r, c), (r, CORE - 1 - c), (CORE - 1 - r, c), (CORE - 1 - r, CORE - 1 - c)):
            sites[(row, column)] = label

    # Centre block: LSB, the two-cell segment on a diagonal, and the spare dummy.
    middle = QUADRANT
    sites[(middle - 1, middle - 1)] = 0
    sites[(middle - 1, middle)] = 1
    sites[(middle, middle - 1)] = 1
    sites[(middle, middle)] = None
    return sites


def full_grid():
    """Every site of the array with the dummy ring, in row-major order."""
    core = placement()
    grid = []
    for row in range(CORE + 2):
        for column in range(CORE + 2):
            inside = 0 < row <= CORE and 0 < column <= CORE
            segment = core[(row - 1, column - 1)] if inside else None
            grid.append((row, column, segment))
    return grid


# =============================================================================
# Netlist
# =============================================================================

def wire_loads():
    """Estimated wire capacitance of each net in farads."""
    rows_run = CORE * CORE * PITCH_UM + CORE * PITCH_UM        # a line per row and a spine
    loads = {"sum": rows_run, "dmp": rows_run, "vbn": rows_run}
    for segment in range(SEGMENTS):
        # A switch line crosses the array once and then visits each of its cells.
        length = (segment_cells(segment) + CORE) * PITCH_UM
        loads[f"sw{segment}"] = length
        loads[f"swb{segment}"] = length
    return {net: length * WIRE_FF_PER_UM * 1e-15 for net, length in loads.items()}


def ports():
    return (["sum", "dmp", "vbn"] + [f"sw{k}" for k in range(SEGMENTS)]
            + [f"swb{k}" for k in range(SEGMENTS)] + ["vss"])


def placement_map(grid):
    width = CORE + 2
    lines = ["* Placement, row 0 at the top, segment number or D for a dummy", "*"]
    lines.append("*      " + " ".join(f"{c:>2}" for c in range(width)))
    for row in range(width):
        cells = grid[row * width:(row + 1) * width]
        text = " ".join(" D" if s is None else f"{s:>2}" for _, _, s in cells)
        lines.append(f"*  {row:>2}  {text}")
    return lines


def netlist():
    grid = full_grid()
    loads = wire_loads()
    lines = [
        "* =============================================================================",
        "* unit_array.spice   Common-centroid array of 255 unit cells",
        "* =============================================================================",
        "* Generated by tools/unit_array.py, do not edit by hand.",
        "*",
        f"* Wire loads assume a cell pitch of {PITCH_UM:g} um and {WIRE_FF_PER_UM:g} fF/um of Metal2.",
        "*",
    ]
    lines += placement_map(grid)
    lines += ["", ".subckt unit_array " + " ".join(ports()), ""]

    lines.append("* active cells")
    for row, column, segment in grid:
        if segment is not None:
            lines.append(f"xcell_r{row:02d}_c{column:02d} sum dmp sw{segment} swb{segment} vbn vss unit_cell")

    lines += ["", "* dummy cells"]
    for row, column, segment in grid:
        if segment is None:
            lines.append(f"xdummy_r{row:02d}_c{column:02d} vss vss vss vss vss vss unit_cell")

    lines += ["", "* estimated wire loads"]
    for net, value in loads.items():
        lines.append(f"xwire_{net:<6} {net:<6} vss cparasitic c={value:.4e}")

    lines += ["", ".ends unit_array"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out cells/unit_array.spice")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    arguments.output.write_text(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
