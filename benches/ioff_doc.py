"""Writes doc/ioff.md from the ioff runs (make ioff): the rows that benches/ioff.sp echoes.

usage: python3 benches/ioff_doc.py OUT.md NAME:VDD:TEMP:LOG ...
Fails (exit 1) on a missing log or a missing or garbled row.
"""
import sys

BUDGET_NA = 1.6  # retention leakage budget of one cell at ff, 1.32 V, 85 C (architecture)


def rows(text, tag):
    out = []
    for ln in text.splitlines():
        if ln.startswith(tag + " |"):
            cells = [c.strip() for c in ln.split("|")[1:-1]]
            out.append(cells)
    return out


def num(s):
    v = float(s)
    if not v == v or v < 0:
        raise ValueError(f"bad value {s!r}")
    return v


def g(v):
    return f"{v:.3g}"


def corner(name, vdd, temp, log):
    text = open(log).read()
    main = rows(text, "ioff_row")
    narrow = rows(text, "ioff_narrow")
    cell = rows(text, "ioff_cell")
    if len(main) != 7 or len(narrow) != 7 or len(cell) != 2:
        raise ValueError(f"{log}: {len(main)} sweep rows, {len(narrow)} narrow rows, "
                         f"{len(cell)} cell rows (7, 7, 2 expected)")
    main = [[r[0]] + [num(x) for x in r[1:]] for r in main]
    narrow = [r[:3] + [num(x) for x in r[3:]] for r in narrow]
    cell = [[r[0]] + [num(x) for x in r[1:]] for r in cell]
    md = [f"## {name}, {vdd} V, {temp} C", "",
          "Off-current per um of width (A/um), W = 1 um, gate on source, Vds = VDD:", "",
          "| L (um) | NMOS | NMOS 2-stack | stack factor | PMOS | PMOS 2-stack | stack factor |",
          "|---|---|---|---|---|---|---|"]
    for r in main:
        md.append("| " + " | ".join([r[0]] + [g(v) for v in r[1:]]) + " |")
    md += ["", "At the cell's widths (current per device, and per um):", "",
           "| device | W (um) | L (um) | A | A/um |", "|---|---|---|---|---|"]
    for r in narrow:
        md.append("| " + " | ".join(r[:3] + [g(v) for v in r[3:]]) + " |")
    md += ["", "One cell8t (schematic), retention bias (BLL = VDD, BLR = VDD/2, WL1 = WL2 = 0), "
           "current delivered by each source (A); the total counts BLR only when it delivers:", "",
           "| state | VDD | BLL | BLR | cell |", "|---|---|---|---|---|"]
    for r in cell:
        md.append("| " + " | ".join([r[0]] + [g(v) for v in r[1:]]) + " |")
    n_best = min(main, key=lambda r: r[1])
    p_best = min(main, key=lambda r: r[4])
    summary = dict(
        name=name, n_best=n_best, p_best=p_best,
        fn=(min(r[3] for r in main), max(r[3] for r in main)),
        fp=(min(r[6] for r in main), max(r[6] for r in main)),
        n013=main[0][1], nmax=max(main, key=lambda r: r[1]), p013=main[0][4],
        cell_q0=cell[0][4], cell_q1=cell[1][4])
    return md, summary


def main(argv):
    out, specs = argv[1], argv[2:]
    body, sums = [], {}
    for spec in specs:
        name, vdd, temp, log = spec.split(":", 3)
        md, s = corner(name, vdd, temp, log)
        body += md + [""]
        sums[name] = s
    ff = sums.get("ff")
    lines = ["# Off-current of the lv MOS, and the cell's retention leakage", "",
             "Made by `make ioff`: benches/ioff.sp, a plain ngspice deck with the kit's "
             "cornerMOSlv.lib (schematic netlist of cell8t), one DC sweep of the supply 0 -> VDD "
             "per corner (single devices, no latch), the cell from a settled transient; "
             "benches/ioff_doc.py writes this page. Figures are from the schematic.", "",
             "Each corner ran as `cd build/ioff/CORNER && ngspice -b ../../../benches/ioff.sp`, "
             "with corner.inc = `.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib "
             "mos_CORNER`, `.temp`, `.param vdd` as in each heading.", ""]
    if ff:
        lines += [
            "**What it means for sizing.** "
            f"At ff the lv NMOS leaks least at L = {ff['n_best'][0]} um "
            f"({g(ff['n_best'][1])} A/um; {g(ff['nmax'][1])} A/um at L = {ff['nmax'][0]} um: "
            "its threshold falls with length), so every NMOS of the cell is at the minimum "
            "length, at the least-leaky narrow width; the lv PMOS leaks least at the longest L "
            f"swept, {ff['p_best'][0]} um ({g(ff['p_best'][4])} A/um, against "
            f"{g(ff['p013'])} at 0.13 um), so the cell's two PMOS are long. "
            f"Two stacked off devices leak {ff['fn'][0]:.1f}-{ff['fn'][1]:.1f}x less (NMOS) and "
            f"{ff['fp'][0]:.1f}-{ff['fp'][1]:.1f}x less (PMOS) than one: a stack is the cheap "
            "cure for any always-on leakage path.", "",
            f"**Cell.** One cell8t in its leakier state (Q = 0) leaks {ff['cell_q0'] * 1e9:.2f} nA "
            f"at ff, 1.32 V, 85 C against the budget of {BUDGET_NA} nA/cell "
            f"({'within' if ff['cell_q0'] * 1e9 <= BUDGET_NA else 'OVER'} budget; "
            f"{ff['cell_q1'] * 1e9:.2f} nA with Q = 1)"
            + (f"; {sums['tt']['cell_q0'] * 1e12:.1f} pA at tt, 1.2 V, 27 C." if "tt" in sums
               else "."), ""]
    lines += body
    with open(out, "w") as fh:
        fh.write("\n".join(lines).rstrip() + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError, IndexError) as exc:
        print(f"ioff_doc: {exc}", file=sys.stderr)
        sys.exit(1)
