#!/usr/bin/env python3
"""The model's records, as CSV files in doc/runs/ and plots in doc/img/: retention leakage against
temperature by block (benches/leak_blocks.sp through model/leakage.py, block runs in
build/leak/CORNER_T/), the read bit-error rate at each corner's operating point and against margin
(model/ber.py), and the bitline swing at SAE against supply. The last two read the runs that
`make model-records` leaves in build/records/. The leakage plot's markers are read from a macro_ret
run folder, and the records stop if it is missing or a figure in it is not read.
"""

import argparse
import glob
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from model import ber as ber_model  # noqa: E402
from model import leakage  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
OSDI = os.path.join(KIT, "libs.tech", "ngspice", "osdi")
STDCELL = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

DECK = os.path.join(ROOT, "benches", "leak_blocks.sp")
RUNS = os.path.join(ROOT, "build", "leak")
EXTRACTED = os.path.join(ROOT, "build", "records", "agree", "netlists", "column.spice")
SCHEMATIC = os.path.join(ROOT, "build", "netlist", "column.spice")
LOADS = os.path.join(ROOT, "build", "netlist", "column_loads.spice")
DOC_RUNS = os.path.join(ROOT, "doc", "runs")
DOC_IMG = os.path.join(ROOT, "doc", "img")

# corner: (MOS, resistor, capacitor sections, VDD), as signoff/westandby.limits.toml sets them
CORNERS = {
    "ff": ("mos_ff", "res_bcs", "cap_bcs", 1.32),
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", 1.08),
}
TEMPS = (0, 27, 45, 65, 85)

# VDDP is held at 0 V. The sense amplifiers' pair gates (on BLL and DBL) leak into channels reset
# to VDDP, and the header's off-current grows with its drain voltage, so both are largest with
# VDDP lowest and the blocks' sum is an upper bound for the 0.1-0.4 V that VDDP floats at.
VDDP = 0.0

# the leakage plot's markers come from a macro_ret run: the one that `make signoff` leaves, unless
# --macro-ret names another
MACRO_RET = os.path.join(ROOT, "build", "signoff", "westandby", "spec", "macro_ret")

BLOCK_LABELS = {
    "column": "columns (16)",
    "refcol": "reference column",
    "blr_bias": "BLR bias",
    "retseq": "sequencer",
    "header": "header",
}


def fail(message):
    sys.exit(f"records.py: {message}")


# macro_ret's figures

LEAK_UA = re.compile(r"^\s*leak_ua\b.*$", re.M)
LEAK_UA_VALUE = re.compile(r"^\s*leak_ua\s*=\s*(\S+)\s*$")
RUN_TEMP = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)


class MacroRetError(ValueError):
    """A macro_ret run that is missing, garbled or without its leakage figure."""


def macro_ret_log(path):
    """(temperature in C, leak_ua) from one macro_ret run.log: the temperature ngspice reports and
    the one leak_ua line, which the bench withholds until VDDP and BLR_BIAS have settled."""
    if not os.path.isfile(path):
        raise MacroRetError(f"{path}: macro_ret run log missing")
    with open(path, errors="replace") as fh:
        text = fh.read()
    lines = LEAK_UA.findall(text)
    if not lines:
        withheld = " (the bench withheld it: retention current not settled)" \
            if "leak_ua withheld" in text else ""
        raise MacroRetError(f"{path}: no leak_ua line{withheld}")
    if len(lines) > 1:
        raise MacroRetError(f"{path}: leak_ua printed {len(lines)} times")
    match = LEAK_UA_VALUE.match(lines[0])
    try:
        leak = float(match.group(1)) if match else None
    except ValueError:
        leak = None
    if leak is None or not math.isfinite(leak) or leak <= 0:
        raise MacroRetError(f"{path}: leak_ua line not read: {lines[0].strip()!r}")
    temps = RUN_TEMP.findall(text)
    if not temps:
        raise MacroRetError(f"{path}: no 'Doing analysis at TEMP' line")
    try:
        temp = float(temps[0])
    except ValueError:
        raise MacroRetError(f"{path}: temperature not read: {temps[0]!r}") from None
    return temp, leak


def macro_ret_source(path):
    """Which column a run simulated, from the cells.spice that signoff writes beside run.log."""
    if not os.path.isfile(path):
        raise MacroRetError(f"{path}: the run's cells missing")
    with open(path, errors="replace") as fh:
        text = fh.read()
    if re.search(r"^\* column, extracted\b", text, re.M):
        return "extracted slice"
    if re.search(r"^\.subckt column\s", text, re.M | re.I):
        return "column schematic"
    raise MacroRetError(f"{path}: no column in the run's cells")


def macro_ret_points(folder):
    """[(corner, temperature C, leak_ua)] of every corner of CORNERS in a macro_ret run folder
    (signoff leaves FOLDER/CORNER/run.log), and the column it simulated."""
    if not os.path.isdir(folder):
        raise MacroRetError(f"{folder}: no macro_ret run folder")
    points, sources = [], set()
    for corner in CORNERS:
        run = os.path.join(folder, corner)
        temp, leak = macro_ret_log(os.path.join(run, "run.log"))
        sources.add(macro_ret_source(os.path.join(run, "cells.spice")))
        points.append((corner, temp, leak))
    if len(sources) > 1:
        raise MacroRetError(f"{folder}: the corners simulated different columns "
                            f"({sorted(sources)})")
    return points, sources.pop()


def find_macro_ret(build):
    """The macro_ret run folder under build/: signoff's own, or else the only one there is."""
    if os.path.isdir(MACRO_RET):
        return MACRO_RET
    found = sorted({os.path.dirname(os.path.dirname(path)) for path in
                    glob.glob(os.path.join(build, "**", "spec", "macro_ret", "*", "run.log"),
                              recursive=True)})
    if not found:
        raise MacroRetError(f"no macro_ret run under {build} (make signoff, or give --macro-ret)")
    if len(found) > 1:
        raise MacroRetError("several macro_ret runs under build/, give one with --macro-ret: "
                            + ", ".join(os.path.relpath(f, ROOT) for f in found))
    return found[0]


# leakage runs


def column_source(choice, extracted):
    extracted = os.path.abspath(extracted)
    if choice == "extracted" or (choice == "auto" and os.path.isfile(extracted)):
        if not os.path.isfile(extracted):
            fail(f"no extracted column at {extracted} "
                 "(a signoff sim run with the layout leaves one)")
        return "extracted", extracted
    if not os.path.isfile(SCHEMATIC):
        fail(f"no column netlist at {SCHEMATIC} (make netlists)")
    return "schematic", SCHEMATIC


def blr_bias_subckt():
    """The blr_bias subcircuit out of column_loads.spice (the schematic column has the rest)."""
    if not os.path.isfile(LOADS):
        fail(f"no {LOADS} (make netlists)")
    with open(LOADS) as fh:
        text = fh.read()
    match = re.search(r"^\.subckt blr_bias .*?^\.ends.*?$", text, re.MULTILINE | re.DOTALL)
    if not match:
        fail(f"{LOADS} holds no blr_bias subcircuit")
    return match.group(0) + "\n"


def write_run_folder(folder, corner, temp, kind, column):
    mos, res, cap, vdd = CORNERS[corner]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "corner.inc"), "w") as fh:
        fh.write(f".lib {MODELS}/cornerMOSlv.lib {mos}\n.lib {MODELS}/cornerRES.lib {res}\n"
                 f".lib {MODELS}/cornerCAP.lib {cap}\n.temp {temp}\n.param vdd={vdd}\n"
                 f".param vddp={VDDP}\n")

    lines = [f".include {STDCELL}", f".include {column}"]
    if kind == "extracted":
        lines.append(f".include {LOADS}")
        node = "v(xcol{c}.xc{i}_{n})"
    else:
        with open(os.path.join(folder, "blr_bias.spice"), "w") as fh:
            fh.write(blr_bias_subckt())
        lines.append(".include blr_bias.spice")
        node = "v(xcol{c}.xc{i}.{n})"
    for block in ("refcol", "header", "retseq"):
        lines.append(f".include {ROOT}/design/{block}.spice")
    # every cell at Q=0, the leakier state
    for c in range(16):
        ic = [f"{node.format(c=c, i=i, n='q')}=0 {node.format(c=c, i=i, n='qb')}={{vdd}}"
              for i in range(16)]
        lines.append(".ic " + " ".join(ic))
    with open(os.path.join(folder, "blocks.inc"), "w") as fh:
        fh.write("\n".join(lines) + "\n")

    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\nset ng_nomodcheck\n")
        for lib in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            fh.write(f"osdi {OSDI}/{lib}.osdi\n")


def run_one(folder):
    start = time.monotonic()
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    with open(os.path.join(folder, "wall.txt"), "w") as fh:
        fh.write(f"{seconds:.1f}\n")
    return folder, result.returncode, seconds


def leak_runs(jobs, reuse, choice, extracted):
    kind, column = column_source(choice, extracted)
    folders = {(c, t): os.path.join(RUNS, f"{c}_{t}") for c in CORNERS for t in TEMPS}
    if not reuse:
        for (corner, temp), folder in folders.items():
            write_run_folder(folder, corner, temp, kind, column)
        print(f"leak_blocks: {len(folders)} runs, {jobs} at a time, column {kind} ({column})",
              flush=True)
        failed = []
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            for folder, code, seconds in pool.map(run_one, folders.values()):
                print(f"  {os.path.relpath(folder, ROOT)}: {seconds:.0f} s", flush=True)
                if code != 0:
                    failed.append(f"ngspice exited {code}: {folder}/run.log")
        if failed:
            fail("; ".join(failed))
        with open(os.path.join(RUNS, "column.txt"), "w") as fh:
            fh.write(f"{kind} {column}\n")
    else:
        marker = os.path.join(RUNS, "column.txt")
        if not os.path.isfile(marker):
            fail(f"--reuse: no earlier runs in {RUNS}")
        with open(marker) as fh:
            kind, column = fh.read().split()

    points = {c: {} for c in CORNERS}
    wall = 0.0
    for (corner, temp), folder in folders.items():
        try:
            points[corner][temp] = leakage.read_leak_log(os.path.join(folder, "run.log"))
        except leakage.LeakDataError as err:
            fail(str(err))
        wall_file = os.path.join(folder, "wall.txt")
        if os.path.isfile(wall_file):
            with open(wall_file) as fh:
                wall += float(fh.read())
    return points, kind, column, wall


# leakage records


def leak_records(points, kind, column, wall, macro):
    curves = {c: leakage.block_curves(points[c]) for c in CORNERS}
    fits = {c: leakage.fit_blocks(points[c]) for c in CORNERS}
    source = f"column {kind} ({os.path.relpath(column, ROOT)}), other blocks schematic"
    head = (f"# model/records.py leak: benches/leak_blocks.sp at ff 1.32 V, tt 1.2 V, ss 1.08 V, "
            f"{', '.join(str(t) for t in TEMPS)} C, VDDP held at {VDDP:g} V, {source}; "
            f"one ngspice run a corner and temperature, {wall:.0f} s of runs in all\n")

    os.makedirs(DOC_RUNS, exist_ok=True)
    with open(os.path.join(DOC_RUNS, "leak_blocks.csv"), "w") as fh:
        fh.write(head)
        fh.write("corner,vdd_v,temp_c,block,count,i_block_a,i_blocks_ua\n")
        for corner in CORNERS:
            for temp in TEMPS:
                for name in leakage.BLOCKS:
                    sim = points[corner][temp][name].current
                    count = leakage.BLOCKS[name][1]
                    fh.write(f"{corner},{CORNERS[corner][3]},{temp},{name},{count},{sim:.4e},"
                             f"{count * sim * 1e6:.5f}\n")
                total = sum(leakage.BLOCKS[b][1] * points[corner][temp][b].current
                            for b in leakage.BLOCKS)
                fh.write(f"{corner},{CORNERS[corner][3]},{temp},macro,1,{total:.4e},"
                         f"{total * 1e6:.5f}\n")

    with open(os.path.join(DOC_RUNS, "leak_fit.csv"), "w") as fh:
        fh.write(head.replace("leak:", "leak, per block:"))
        fh.write("# interp_err_pct: log-linear interpolation, each inner temperature left out and "
                 "predicted from its neighbours; i0_a, t_e_c, exp_residual_pct: the single "
                 "exponential I_b0 exp(T / T_b), least squares on ln I\n")
        fh.write("corner,block,count,interp_err_pct,i0_a,t_e_c,exp_residual_pct\n")
        for corner in CORNERS:
            for name in leakage.BLOCKS:
                fit = fits[corner][name]
                loo = leakage.leave_one_out(curves[corner][name])
                fh.write(f"{corner},{name},{leakage.BLOCKS[name][1]},{100 * loo:.2f},"
                         f"{fit.i0:.4e},{fit.t_e:.2f},{100 * fit.residual:.2f}\n")

    plot_leak(curves, points, macro)

    folder, macro_points, macro_source = macro
    print(f"model against macro_ret ({os.path.relpath(folder, ROOT)}, {macro_source}):")
    for corner, temp, leak in macro_points:
        total, split = leakage.macro_leakage(curves[corner], temp)
        parts = " ".join(f"{name} {float(split[name]) * 1e6:.4f}" for name in leakage.BLOCKS)
        print(f"  {corner} {CORNERS[corner][3]} V {temp:g} C: model {float(total) * 1e6:.4f} uA "
              f"({parts}), macro {leak:g} uA, model/macro {float(total) * 1e6 / leak:.3f}")
    for corner in CORNERS:
        loo = max((leakage.leave_one_out(curves[corner][n]), n) for n in leakage.BLOCKS)
        exp = max((fits[corner][n].residual, n) for n in leakage.BLOCKS)
        print(f"  {corner}: interpolation error {100 * loo[0]:.2f}% ({loo[1]}), single "
              f"exponential residual {100 * exp[0]:.2f}% ({exp[1]})")


def plot_leak(curves, points, macro):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    temps = np.linspace(min(TEMPS), max(TEMPS), 86)
    colours = dict(zip(leakage.BLOCKS, ("C0", "C1", "C2", "C3", "C4")))
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 4.0), dpi=100, sharey=True)
    for ax, corner in zip(axes, ("ff", "tt")):
        total, split = leakage.macro_leakage(curves[corner], temps)
        for name in leakage.BLOCKS:
            ax.semilogy(temps, split[name] * 1e6, color=colours[name], lw=1,
                        label=BLOCK_LABELS[name])
            sims = [leakage.BLOCKS[name][1] * points[corner][t][name].current * 1e6 for t in TEMPS]
            ax.semilogy(TEMPS, sims, ".", color=colours[name], ms=4)
        ax.semilogy(temps, total * 1e6, color="k", lw=1.8, label="macro (model)")
        _, macro_points, macro_source = macro
        for c, t, value in macro_points:
            if c == corner:
                ax.semilogy([t], [value], "D", mfc="none", mec="r", ms=7,
                            label=f"macro_ret, {macro_source}")
        ax.set_title(f"{corner}, {CORNERS[corner][3]} V", fontsize=9)
        ax.set_xlabel("temperature (C)", fontsize=8)
        ax.grid(True, which="both", lw=0.3, alpha=0.5)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("retention leakage (uA)", fontsize=8)
    axes[0].set_ylim(bottom=2e-5)
    axes[0].legend(fontsize=6, loc="lower right")
    fig.suptitle(f"Retention leakage by block, model (dots: block runs, VDDP {VDDP:g} V)",
                 fontsize=9)
    fig.tight_layout()
    os.makedirs(DOC_IMG, exist_ok=True)
    fig.savefig(os.path.join(DOC_IMG, "leak_vs_temp.png"))
    plt.close(fig)


# bit-error rate records

# The records runs (make model-records) leave, under build/records/: agree/ (model_agree at tt, ss
# and ff), agree_fast/ and agree_low/ (model_agree at tt over each mode's supply range), and for
# each corner iread_C/ (cell_iread, 40 samples) and offset_C/ (sa_offset, 40 samples), both at the
# corner's FAST and LOW supply.
RECORDS = os.path.join(ROOT, "build", "records")
LOW_VDD = {"ff": 1.05, "tt": 1.0, "ss": 0.95}
BER_TARGET = 1e-12
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)


def figures(path):
    """{name: value} of the 'name = number' lines in a run's log; of a repeated name the last is
    kept (model_agree prints swing_err_pct once a mode, which the records do not use)."""
    if not os.path.isfile(path):
        fail(f"run log missing: {path}")
    with open(path, errors="replace") as fh:
        text = fh.read()
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def sample_stats(folder, bench, figure):
    """{vdd: (mean, sigma, n)} of a figure over a signoff sim run's mismatch samples."""
    base = os.path.join(folder, "spec", bench)
    if not os.path.isdir(base):
        fail(f"no samples of {bench} in {folder} (make model-records)")
    groups = {}
    for name in sorted(os.listdir(base)):
        match = re.search(r"_vdd_([0-9.]+)_sample_\d+$", name)
        if not match:
            continue
        values = figures(os.path.join(base, name, "run.log"))
        if figure not in values:
            fail(f"{bench} sample {name}: no {figure} in its run.log")
        groups.setdefault(float(match.group(1)), []).append(values[figure])
    if not groups:
        fail(f"no mismatch samples of {bench} in {folder}")
    stats = {}
    for vdd, values in groups.items():
        if len(values) < 2:
            fail(f"{bench} at {vdd} V: {len(values)} sample, two at least needed for a spread")
        stats[vdd] = (float(np.mean(values)), float(np.std(values, ddof=1)), len(values))
    return stats


def agree_figures(folder, where):
    return figures(os.path.join(folder, "spec", "model_agree", where, "command.log"))


def operating_points(runs):
    """One ReadPoint a corner and mode, in mV, from the records runs."""
    points, notes = {}, {}
    for corner, (_, _, _, vdd_fast) in CORNERS.items():
        agree = agree_figures(os.path.join(runs, "agree"), corner)
        iread = sample_stats(os.path.join(runs, f"iread_{corner}"), "cell_iread", "i_rd_ua")
        offset = sample_stats(os.path.join(runs, f"offset_{corner}"), "sa_offset", "offset_mv")
        for mode, vdd in (("FAST", vdd_fast), ("LOW", LOW_VDD[corner])):
            key = mode.lower()
            need = [f"{key}_{n}" for n in ("model_swing_mv", "swing_sens_mv", "dvref_mv",
                                           "droop1_mv", "bll_dip1_mv", "dbl_dip1_mv")]
            missing = [n for n in need if n not in agree]
            if missing:
                fail(f"model_agree at {corner}: no {', '.join(missing)}")
            if vdd not in iread or vdd not in offset:
                fail(f"{corner} {mode}: no cell_iread or sa_offset samples at {vdd} V")
            i_mean, i_sigma, _ = iread[vdd]
            mu_os, sigma_os, n_os = offset[vdd]
            spread = i_sigma / i_mean
            points[(corner, mode)] = ber_model.ReadPoint(
                mu_swing=agree[f"{key}_model_swing_mv"],
                sigma_swing=agree[f"{key}_swing_sens_mv"] * spread,
                dv_ref=agree[f"{key}_dvref_mv"], droop=agree[f"{key}_droop1_mv"],
                sigma_os=sigma_os, mu_os=mu_os,
                kick=agree[f"{key}_dbl_dip1_mv"] - agree[f"{key}_bll_dip1_mv"])
            notes[(corner, mode)] = (vdd, spread, n_os)
    return points, notes


def ber_records(runs):
    points, notes = operating_points(runs)
    os.makedirs(DOC_RUNS, exist_ok=True)
    with open(os.path.join(DOC_RUNS, "ber_points.csv"), "w") as fh:
        fh.write("# model/records.py ber from make model-records: model_agree (extracted column, "
                 "model swing, dV_ref, droop and kick), cell_iread and sa_offset (40 samples "
                 "each, cell and amplifier schematic) at each corner's FAST and LOW supply; "
                 "mV; kick charged to reading 0 only (model/ber.py)\n")
        fh.write("corner,mode,vdd_v,mu_swing,sigma_i_rel,sigma_swing,dv_ref,droop,kick,mu_os,"
                 "sigma_os,margin0,margin1,log10_ber0,log10_ber1,ber\n")
        for (corner, mode), p in points.items():
            r = ber_model.read_ber(p)
            vdd, spread, _ = notes[(corner, mode)]
            fh.write(f"{corner},{mode},{vdd},{p.mu_swing:.1f},{spread:.4f},{p.sigma_swing:.2f},"
                     f"{p.dv_ref:.1f},{p.droop:.1f},{p.kick:.1f},{p.mu_os:.2f},"
                     f"{p.sigma_os:.2f},{r.margin0:.1f},{r.margin1:.1f},{r.log10_ber0:.1f},"
                     f"{r.log10_ber1:.1f},{r.ber:.3e}\n")
            print(f"  {corner} {mode} {vdd} V: margin0 {r.margin0:.1f} mV, margin1 "
                  f"{r.margin1:.1f} mV, sigma {math.hypot(p.sigma_swing, p.sigma_os):.2f} / "
                  f"{p.sigma_os:.2f} mV, BER {r.ber:.2e} ({r.binding})")

    margins = np.linspace(0.0, 140.0, 281)
    with open(os.path.join(DOC_RUNS, "ber.csv"), "w") as fh:
        fh.write("# model/records.py ber: bit-error rate of one read against an equal margin m "
                 "both ways, the worse reading, Phi(-(m - |mu_os|) / sigma_os), offset from "
                 "sa_offset's 40 samples in make model-records (amplifier schematic)\n")
        keys = list(points)
        fh.write("margin_mv," + ",".join(f"ber_{c}_{m.lower()}" for c, m in keys) + "\n")
        rates = {k: ber_model.ber_curve(margins - abs(points[k].mu_os), points[k].sigma_os)
                 for k in keys}
        for i, m in enumerate(margins):
            fh.write(f"{m:.1f}," + ",".join(f"{rates[k][i]:.4e}" for k in keys) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "C0", "ss": "C2", "ff": "C3"}
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for (corner, mode), p in points.items():
        ax.semilogy(margins, rates[(corner, mode)], color=colours[corner],
                    ls="-" if mode == "FAST" else "--", lw=1.2,
                    label=f"{corner} {mode}, offset {p.mu_os:.1f} +- {p.sigma_os:.1f} mV")
    ax.axhline(BER_TARGET, color="k", lw=0.6, ls=":")
    ax.set_ylim(1e-30, 1)
    ax.set_xlim(margins[0], margins[-1])
    ax.set_xlabel("margin at SAE (mV)", fontsize=8)
    ax.set_ylabel("bit-error rate of one read", fontsize=8)
    ax.set_title("Read bit-error rate against margin, model, amplifier offset alone "
                 "(ber_points.csv: each corner's margins)", fontsize=7)
    ax.grid(True, which="both", lw=0.3, alpha=0.5)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=6.5, loc="upper right")
    fig.tight_layout()
    os.makedirs(DOC_IMG, exist_ok=True)
    fig.savefig(os.path.join(DOC_IMG, "ber.png"))
    plt.close(fig)


def swing_records(runs):
    """BLL swing at SAE against supply per mode: tt over each mode's range, and ss and ff."""
    rows = []
    for mode, sweep in (("FAST", "agree_fast"), ("LOW", "agree_low")):
        key = mode.lower()
        for corner, (_, _, _, vdd_fast) in CORNERS.items():
            vdd = vdd_fast if mode == "FAST" else LOW_VDD[corner]
            rows.append((mode, corner, vdd, agree_figures(os.path.join(runs, "agree"), corner)))
        base = os.path.join(runs, sweep, "spec", "model_agree")
        if not os.path.isdir(base):
            fail(f"no model_agree sweep in {base} (make model-records)")
        for name in sorted(os.listdir(base)):
            match = re.match(r"tt_vdd(?:_low)?_([0-9.]+)$", name)
            if match:
                rows.append((mode, "tt", float(match.group(1)), agree_figures(
                    os.path.join(runs, sweep), name)))
    table = []
    for mode, corner, vdd, values in rows:
        key = mode.lower()
        try:
            table.append((mode, corner, vdd, values[f"{key}_slice_swing_mv"],
                          values[f"{key}_model_swing_mv"], values[f"{key}_dvref_mv"]))
        except KeyError as err:
            fail(f"model_agree {corner} {vdd} V: no {err}")
    table.sort()
    with open(os.path.join(DOC_RUNS, "swing_vs_vdd.csv"), "w") as fh:
        fh.write("# model/records.py swing from make model-records: model_agree, BLL swing at "
                 "SAE reading 0 on the extracted column (slice) and the model's, dV_ref at SAE "
                 "(slice), mV\n")
        fh.write("mode,corner,vdd_v,slice_swing_mv,model_swing_mv,dvref_mv\n")
        for row in table:
            fh.write("{},{},{},{:.1f},{:.1f},{:.1f}\n".format(*row))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    markers = {"tt": "o", "ss": "v", "ff": "^"}
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 3.4), dpi=100)
    for ax, mode in zip(axes, ("FAST", "LOW")):
        part = [r for r in table if r[0] == mode]
        tt = sorted((r for r in part if r[1] == "tt"), key=lambda r: r[2])
        ax.plot([r[2] for r in tt], [r[4] for r in tt], "-", color="C0", lw=1, label="model, tt")
        for r in part:
            ax.plot(r[2], r[3], markers[r[1]], color="C1", ms=5, mfc="none")
            ax.plot(r[2], r[5], markers[r[1]], color="C2", ms=4)
        ax.plot([], [], "o", color="C1", mfc="none", label="extracted slice")
        ax.plot([], [], "o", color="C2", label="dV_ref, slice")
        ax.set_title(f"{mode} (o tt, v ss, ^ ff)", fontsize=8)
        ax.set_xlabel("supply (V)", fontsize=8)
        ax.set_ylim(0, None)
        ax.grid(True, lw=0.3, alpha=0.5)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("BLL swing at SAE, reading 0 (mV)", fontsize=8)
    axes[0].legend(fontsize=6.5, loc="lower right")
    fig.tight_layout()
    fig.savefig(os.path.join(DOC_IMG, "swing_vs_vdd.png"))
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="the model's records: leakage, bit-error rate and swing")
    sub = parser.add_subparsers(dest="what", required=True)
    leak = sub.add_parser("leak",
                          help="block runs, leak_blocks.csv, leak_fit.csv, leak_vs_temp.png")
    leak.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time")
    leak.add_argument("--reuse", action="store_true", help="read the runs already in build/leak")
    leak.add_argument("--column", choices=("auto", "extracted", "schematic"), default="auto",
                      help="column netlist; auto takes the extracted one where it exists")
    leak.add_argument("--extracted", default=EXTRACTED,
                      help="the extracted column netlist (a signoff sim run with the layout leaves one)")
    leak.add_argument("--macro-ret", help="a macro_ret run folder with a folder a corner, for the "
                      "plot's markers (default: the one make signoff leaves, or the only one "
                      "under build/)")
    for name, text in (("ber", "ber_points.csv, ber.csv and ber.png"),
                       ("swing", "swing_vs_vdd.csv and swing_vs_vdd.png")):
        part = sub.add_parser(name, help=text)
        part.add_argument("--runs", default=RECORDS, help="the records runs (make model-records)")
    args = parser.parse_args()

    if args.what == "leak":
        # read before the block runs, which take minutes
        try:
            folder = os.path.abspath(args.macro_ret) if args.macro_ret else \
                find_macro_ret(os.path.join(ROOT, "build"))
            macro = (folder, *macro_ret_points(folder))
        except MacroRetError as err:
            fail(str(err))
        leak_records(*leak_runs(args.jobs, args.reuse, args.column, args.extracted), macro)
    elif args.what == "ber":
        ber_records(args.runs)
    else:
        swing_records(args.runs)


if __name__ == "__main__":
    main()
