#!/usr/bin/env python3
# =============================================================================
# nodeset.py   Start values of every node from an ngspice log
# =============================================================================

import argparse
import sys
from pathlib import Path

TABLE_TITLE = "Initial Transient Solution"


class NodesetError(Exception):
    pass


def read_solution(path):
    """Node voltages of the first initial transient solution in a log."""
    if not Path(path).is_file():
        raise NodesetError(f"{path}: no such file")
    lines = Path(path).read_text(errors="replace").splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == TABLE_TITLE]
    if not starts:
        raise NodesetError(f"{path}: no '{TABLE_TITLE}' table")

    # title, rule, blank, header, rule, then one node a line up to a blank line
    number = starts[0] + 1
    while number < len(lines) and not lines[number].split()[:1] == ["Node"]:
        number += 1
    number += 2
    nodes = []
    while number < len(lines) and lines[number].strip():
        fields = lines[number].split()
        if len(fields) != 2:
            raise NodesetError(f"{path}:{number + 1}: cannot read {lines[number].strip()!r}")
        name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise NodesetError(f"{path}:{number + 1}: not a number in {lines[number].strip()!r}")
        if value != value or abs(value) == float("inf"):
            raise NodesetError(f"{path}:{number + 1}: {name} is not finite")
        if "#" not in name:
            nodes.append((name, value))
        number += 1
    if not nodes:
        raise NodesetError(f"{path}: the solution table is empty")
    return nodes


def write_nodeset(nodes, source, output, per_line=4):
    text = [
        "* " + "=" * 77,
        f"* {Path(output).name}   Start values of every node, generated",
        "* " + "=" * 77,
        "",
        f"* Written by tools/nodeset.py from the initial solution of {source}.",
        "* Do not edit. Regenerate with `make nodesets` after a change of the cells.",
    ]
    for start in range(0, len(nodes), per_line):
        group = " ".join(f"v({name})={value:.6g}" for name, value in nodes[start:start + per_line])
        text.append((".nodeset " if start == 0 else "+ ") + group)
    Path(output).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a .nodeset of every node from an ngspice log")
    parser.add_argument("log", help="ngspice log holding an initial transient solution")
    parser.add_argument("output", help="include file to write")
    parser.add_argument("--source", default=None, help="name of the run, for the file's header")
    args = parser.parse_args(argv)
    try:
        nodes = read_solution(args.log)
    except NodesetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_nodeset(nodes, args.source or args.log, args.output)
    print(f"{len(nodes)} nodes written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
