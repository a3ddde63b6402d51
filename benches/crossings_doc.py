#!/usr/bin/env python3
"""Write the crossings table (doc/crossings.md) from the run logs that `make crossings` left.

Usage: crossings_doc.py BUILD_FOLDER OUTPUT.md

Every run folder is BUILD_FOLDER/out-GROUP/spec/BENCH/CONDITION[_sample_N]/run.log, with the
figures printed as `name = value`. A run that left no log or misses a figure is written as
missing, and the script then exits 1 once the table is written.
"""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)")

# bench: (figure, column heading, format, test against the row or None)
COLUMNS = {
    "column_read": [
        ("read_ok", "read right", "{:.0f}", lambda v: v == 1),
        ("disturb_mv", "disturb (mV, max 200)", "{:.1f}", lambda v: v <= 200),
        ("margin1_mv", "margin reading 1 (mV)", "{:.1f}", None),
        ("margin0_mv", "margin reading 0 (mV)", "{:.1f}", None),
        ("dvref_mv", "dV_ref at SAE (mV)", "{:.1f}", None),
        ("sense_ps", "SAE to OUT (ps)", "{:.0f}", None),
    ],
    "blr_bias": [
        ("i_divider_na", "divider (nA, max 200)", "{:.1f}", lambda v: v <= 200),
        ("v_blr_ratio", "BLR_BIAS / VDD", "{:.3f}", None),
        ("settle_us", "settling (us)", "{:.2f}", None),
    ],
    "rowdec_check": [
        ("fast_rows_right", "FAST right rows (of 5)", "{:.0f}", lambda v: v == 5),
        ("fast_timing_fails", "FAST timing fails", "{:.0f}", lambda v: v == 0),
        ("fast_dwl_wl1_skew_ps", "DWL against WL1 (ps)", "{:.0f}", None),
        ("fast_dwl_sae_ps", "FAST tap (ps)", "{:.0f}", None),
        ("low_rows_right", "LOW right rows (of 5)", "{:.0f}", lambda v: v == 5),
        ("low_dwl_sae_ps", "LOW tap (ps)", "{:.0f}", None),
        ("ret_wl_max_mv", "WL in retention (mV)", "{:.3g}", None),
    ],
    "wake": [
        ("wake_ok", "write and read right", "{:.0f}", lambda v: v == 1),
        ("t_wake_ns", "t_wake (ns, max 150)", "{:.1f}", lambda v: v <= 150),
        ("i_peak_ma", "peak VDD current (mA, max 5)", "{:.2f}", lambda v: v <= 5),
    ],
    "read_mc": [
        ("read_ok", "right reads", "{:.0f}", lambda v: v == 1),
        ("margin1_mv", "margin reading 1 (mV)", "{:.1f}", None),
        ("margin0_mv", "margin reading 0 (mV)", "{:.1f}", None),
        ("swing0_mv", "swing reading 0 (mV)", "{:.0f}", None),
        ("dvref_mv", "dV_ref (mV)", "{:.1f}", None),
        ("tap_ps", "tap (ps)", "{:.0f}", None),
    ],
}


def read_log(path):
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def condition_label(name):
    """sf_temp_0_vdd_0.95 -> 'sf, 0.95 V, 0 C' (other at-values kept as name=value)."""
    parts = name.split("_")
    corner = []
    while parts and parts[0] not in ("temp", "vdd", "speed", "tret"):
        corner.append(parts.pop(0))
    values = {}
    while len(parts) >= 2:
        key = parts.pop(0)
        if key == "vdd" and parts and parts[0] == "low":
            key = "vdd_low"
            parts.pop(0)
        values[key] = parts.pop(0)
    text = ["_".join(corner)]
    if "vdd" in values:
        text.append(f"{values.pop('vdd')} V")
    if "vdd_low" in values:
        text.append(f"LOW {values.pop('vdd_low')} V")
    if "temp" in values:
        text.append(f"{values.pop('temp')} C")
    if "speed" in values:
        text.append("FAST" if float(values.pop("speed")) == 1 else "LOW")
    text += [f"{k}={v}" for k, v in values.items()]
    return ", ".join(text)


SAMPLE = re.compile(r"_sample_\d+$")


def collect(build):
    """{bench: {condition: [figures of each sample or the one run]}}; a mismatch sample's folder
    is its condition's name with _sample_N at the end."""
    runs = {}
    for log in sorted(build.glob("out-*/spec/*/*/run.log")):
        rel = log.relative_to(build).parts
        bench, condition = rel[2], SAMPLE.sub("", rel[3])
        runs.setdefault(bench, {}).setdefault(condition, []).append(read_log(log))
    return runs


def table(bench, conditions):
    columns = COLUMNS[bench]
    head = ["condition"] + [c[1] for c in columns] + ["rows"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    missing = 0
    for condition in sorted(conditions):
        samples = conditions[condition]
        cells, verdict = [], "met"
        for figure, _, form, test in columns:
            values = [s[figure] for s in samples if figure in s]
            if len(values) < len(samples) or not values:
                cells.append("missing")
                missing += 1
                verdict = "missing"
                continue
            if len(values) == 1:
                cells.append(form.format(values[0]))
            else:
                cells.append(f"{form.format(min(values))} to {form.format(max(values))}")
            if test is not None and not all(test(v) for v in values) and verdict == "met":
                verdict = "missed"
        label = condition_label(condition)
        if len(samples) > 1:
            label += f" ({len(samples)} samples)"
        lines.append("| " + " | ".join([label] + cells + [verdict]) + " |")
    return lines, missing


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    build, output = Path(argv[1]), Path(argv[2])
    runs = collect(build)
    if not runs:
        print(f"crossings_doc: no run logs under {build}", file=sys.stderr)
        return 1
    text = [
        "# Crossings",
        "",
        "Each block's shortest bench run once at the process crossings by `make crossings` (outside",
        "CI), with the drawn column's extraction wherever a bench holds the column and the other",
        "blocks on their schematics. Conditions: sf and fs at both supply ends and at 0 and 85 C;",
        "slow-cold (ss, 0.95 V, 0 C); fast-hot at the low supply (ff, 85 C); and the passives at the",
        "corner opposite the MOS (ss_rbcs: ss MOS with rhigh and MIM at bcs, 1.08 V / LOW 0.95 V, 0 C;",
        "ff_rwcs: ff MOS with rhigh and MIM at wcs, 1.32 V / LOW 1.05 V, 85 C). The rows column holds",
        "each figure that has a row of the specification or of the project to its limit.",
        "",
    ]
    missing_total = 0
    for bench in COLUMNS:
        if bench not in runs:
            text += [f"## {bench}", "", "Not run.", ""]
            missing_total += 1
            continue
        lines, missing = table(bench, runs[bench])
        missing_total += missing
        text += [f"## {bench}", ""] + lines + [""]
    output.write_text("\n".join(text))
    print(f"wrote {output}")
    return 1 if missing_total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
