#!/usr/bin/env python3
"""Summarises the write_mc runs under a signoff sim folder for doc/runs/write_mc.txt: one line a run
with write_ok, spare1_ps, spare0_ps and wl_high_ps, then the count and the least spare of each mode.
A run with no write_ok counts as a failed sample."""
import re
import sys
from pathlib import Path

from compare_runs import FIGURE

FIGURES = ["write_ok", "spare1_ps", "spare0_ps", "wl_high_ps"]


def main(argv):
    folder = Path(argv[1])
    runs = sorted(folder.glob("*/run.log"), key=lambda p: [int(x) if x.isdigit() else x for x in re.split(r"(\d+)", p.parent.name)])
    if not runs:
        sys.exit(f"write_mc_report: no runs under {folder}")
    modes = {}
    for log in runs:
        found = {name: float(value) for name, value in FIGURE.findall(log.read_text()) if name in FIGURES}
        print(f"{log.parent.name}: " + "  ".join(f"{k} {found[k]:g}" for k in FIGURES if k in found))
        mode = "FAST" if "speed_1" in log.parent.name else "LOW"
        modes.setdefault(mode, []).append(found)
    for mode, rows in modes.items():
        ok = sum(1 for r in rows if r.get("write_ok") == 1)
        least = {k: min((r[k] for r in rows if k in r), default=None) for k in ("spare1_ps", "spare0_ps")}
        print(f"# {mode}: write_ok in {ok} of {len(rows)} samples; least spare writing 1 "
              f"{least['spare1_ps']} ps, writing 0 {least['spare0_ps']} ps")


if __name__ == "__main__":
    main(sys.argv)
