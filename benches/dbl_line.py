#!/usr/bin/env python3
"""Writes benches/dbl_line.inc, DBL's line across the other columns for the plain decks that hang
sixteen amplifiers on DBL (column_read, read_mc), from the drawn column's extraction."""

import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

from spicebench import BenchError, subckt_block, wire_cap  # noqa: E402

# the macro's sixteen columns, less the drawn one that each deck simulates
OTHER_COLUMNS = 15
PARAM = "c_dbl_line"
DECLARED = re.compile(r"^\.param\s+%s\s*=\s*(\S+?)f\s*$" % PARAM, re.M)


def dbl_per_column(netlist):
    """DBL's wiring in one drawn column, in farads, from an extracted netlist of the column."""
    if not os.path.isfile(netlist):
        raise BenchError(f"{netlist}: no extracted column (make dbl-line extracts it)")
    with open(netlist) as fh:
        block = subckt_block(fh.read(), "column")
    total = wire_cap(block, "dbl")
    if not total > 0:
        raise BenchError(f"{netlist}: no capacitor on DBL, so not an extraction of the column")
    return total


def include_text(per_column, source):
    line = OTHER_COLUMNS * per_column
    return (f"* DBL's line across the {OTHER_COLUMNS} other columns, {OTHER_COLUMNS} x "
            f"{1e15 * per_column:.3f} fF: every capacitor on\n"
            f"* DBL in the drawn column's extraction ({source}).\n"
            f"* Written by benches/dbl_line.py (make dbl-line), not by hand.\n"
            f".param {PARAM}={1e15 * line:.2f}f\n")


def declared_line(path):
    """The line's capacitance, in farads, that an include written by this script declares."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing (make dbl-line)")
    with open(path) as fh:
        found = DECLARED.findall(fh.read())
    if len(found) != 1:
        raise BenchError(f"{path}: no single '.param {PARAM}=...f' line")
    try:
        return float(found[0]) * 1e-15
    except ValueError:
        raise BenchError(f"{path}: {PARAM} not read: {found[0]!r}") from None


def main():
    parser = argparse.ArgumentParser(description="DBL's line across the other columns")
    parser.add_argument("netlist", help="the column's extracted netlist (signoff extract)")
    parser.add_argument("include", help="the include to write")
    args = parser.parse_args()
    try:
        per_column = dbl_per_column(args.netlist)
    except (BenchError, OSError) as exc:
        sys.exit(f"dbl_line: {exc}")
    with open(args.include, "w") as fh:
        fh.write(include_text(per_column, "signoff extract signoff/column.toml column"))
    print(f"{args.include}: DBL {1e15 * per_column:.3f} fF a column, "
          f"{1e15 * OTHER_COLUMNS * per_column:.2f} fF across the other {OTHER_COLUMNS}")


if __name__ == "__main__":
    main()
