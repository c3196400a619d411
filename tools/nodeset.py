#!/usr/bin/env python3
# =============================================================================
# nodeset.py   Start values of every node from an ngspice log
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

TABLE_TITLE = "Initial Transient Solution"
SAME = 1e-3   # V, solutions closer than this share one start value


class NodesetError(Exception):
    pass


def read_solution(path, table=1):
    """Node voltages of the initial transient solution with this number in a log."""
    if not Path(path).is_file():
        raise NodesetError(f"{path}: no such file")
    lines = Path(path).read_text(errors="replace").splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == TABLE_TITLE]
    if len(starts) < table:
        raise NodesetError(f"{path}: {len(starts)} '{TABLE_TITLE}' tables, table {table} asked for")

    # title, rule, blank, header, rule, then one node a line up to a blank line
    number = starts[table - 1] + 1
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


def read_spec(spec):
    """A log and a table number written as LOG or LOG#N."""
    path, _, table = spec.partition("#")
    try:
        number = int(table) if table else 1
    except ValueError:
        raise NodesetError(f"bad table number in {spec!r}")
    if number < 1:
        raise NodesetError(f"bad table number in {spec!r}")
    return read_solution(path, number)


def combine(default, cases):
    """One start value a node, chosen among the solutions by the cases' conditions."""
    if not cases:
        return default
    names = [name for name, _ in default]
    for condition, nodes in cases:
        if sorted(name for name, _ in nodes) != sorted(names):
            raise NodesetError(f"the solution for {condition!r} holds other nodes than the default")
    values = [dict(nodes) for _, nodes in cases]
    combined = []
    for name, value in default:
        choices = [table[name] for table in values]
        if max(abs(choice - value) for choice in choices) < SAME:
            combined.append((name, value))
            continue
        text = "".join(f"{condition} ? {choice:.4g} : " for (condition, _), choice in zip(cases, choices))
        combined.append((name, "{" + text + f"{value:.4g}" + "}"))
    return combined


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
        group = " ".join(f"v({name})={value:.4g}" if isinstance(value, float) else f"v({name})={value}"
                         for name, value in nodes[start:start + per_line])
        text.append((".nodeset " if start == 0 else "+ ") + group)
    Path(output).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a .nodeset of every node from an ngspice log")
    parser.add_argument("log", help="ngspice log holding an initial transient solution, as LOG or LOG#N")
    parser.add_argument("output", help="include file to write")
    parser.add_argument("--source", default=None, help="name of the run, for the file's header")
    parser.add_argument("--when", nargs=2, action="append", default=[], metavar=("CONDITION", "LOG"),
                        help="use this solution where the parameter condition holds, the first that holds")
    parser.add_argument("--per-line", type=int, default=4)
    parser.add_argument("--keep", default="", help="only the nodes whose names match this expression")
    args = parser.parse_args(argv)
    try:
        keep = re.compile(args.keep)
    except re.error:
        print(f"error: bad expression {args.keep!r}", file=sys.stderr)
        return 1
    try:
        nodes = combine(read_spec(args.log), [(condition, read_spec(spec)) for condition, spec in args.when])
    except NodesetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    nodes = [(name, value) for name, value in nodes if keep.match(name)]
    if not nodes:
        print(f"error: no node matches {args.keep!r}", file=sys.stderr)
        return 1
    write_nodeset(nodes, args.source or args.log, args.output, args.per_line)
    print(f"{len(nodes)} nodes written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
