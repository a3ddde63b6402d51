#!/usr/bin/env python3
"""Figures of the same signoff sim runs in two trees, before and after a change: those that moved,
and the names of those that did not (make compare-runs)."""

import argparse
import glob
import os
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)
# a figure moved if it changed by more than this fraction
MOVED = 1e-5


def figures(path):
    """{name: value} of a run log's 'name = number' lines; a value that is not a number fails."""
    with open(path, errors="replace") as fh:
        text = fh.read()
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            sys.exit(f"compare_runs: {path}: {name} not read: {value!r}")
    if not values:
        sys.exit(f"compare_runs: {path}: no figures")
    return values


def logs(tree):
    """{bench/run: log} of every run under tree/*/spec/."""
    found = {}
    for path in glob.glob(os.path.join(tree, "*", "spec", "*", "*", "*.log")):
        if os.path.basename(path) not in ("run.log", "command.log"):
            continue
        parts = path.split(os.sep)
        found[f"{parts[-5]}: {parts[-3]} {parts[-2]}"] = path
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("before", help="folder of the runs before the change, one folder a run set")
    parser.add_argument("after", help="the same runs after it")
    parser.add_argument("--title", default="", help="first line of the record")
    args = parser.parse_args()
    before, after = logs(args.before), logs(args.after)
    if not before or set(before) != set(after):
        sys.exit(f"compare_runs: the two trees hold different runs: "
                 f"{sorted(set(before) ^ set(after)) or 'none at all'}")
    if args.title:
        print(f"# {args.title}")
    for key in sorted(before):
        old, new = figures(before[key]), figures(after[key])
        print(f"{key}:")
        same = []
        for name in old:
            if name not in new:
                print(f"  {name}: {old[name]:.6g} before, missing after")
                continue
            a, b = old[name], new[name]
            if a == b or (a != 0 and abs(b - a) <= MOVED * abs(a)):
                same.append(name)
            else:
                change = f"{100 * (b - a) / abs(a):+.3f}%" if a != 0 else "from 0"
                print(f"  {name}: {a:.6g} -> {b:.6g} ({change})")
        for name in new:
            if name not in old:
                print(f"  {name}: new, {new[name]:.6g}")
        if same:
            print(f"  unchanged within {100 * MOVED:g}%: "
                  + ", ".join(f"{n} {old[n]:.6g}" for n in same))


if __name__ == "__main__":
    main()
