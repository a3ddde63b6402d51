"""model_agree: the model's bitline swing at sense enable against the extracted column."""

import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from model import swing as sw  # noqa: E402
from model.margins import MarginDataError, read_wrdata  # noqa: E402
from spicebench import (KIT, BenchError, env, run_ngspice, subckt_block,  # noqa: E402
                        wire_cap, write_spiceinit)
from dbl_line import OTHER_COLUMNS, declared_line  # noqa: E402

TEMPLATES = os.path.join(ROOT, "benches", "model_agree")
COLUMN_PORTS = 44
# drawn from BLL for C_BL: about a cell's read current
I0 = 30e-6
# in blocks.sp the precharge is off from 1.1 ns and i0 starts at 1.5 ns
T_RELEASED = 1.45e-9
SAE_NET = "sae"
DBL_NET = "dbl"
# the DBL line that column_read and read_mc include, written from the extraction (make dbl-line)
DBL_INCLUDE = os.path.join(ROOT, "benches", "dbl_line.inc")
# largest difference between that include and the run's own extraction
DBL_TOLERANCE = 0.01
# the amplifiers' kick on BLL and DBL is read within this time after SAE, as column_read does
KICK_WINDOW = 0.3e-9
MODES = (("fast", "vdd", 1), ("low", "vdd_low", 0))

def cell_nodes(block):
    """How the cells' storage nodes are named in the column: flat (extracted) or hierarchical."""
    nets = {tok.lower() for line in block[1:] for tok in line.split()[1:]}
    if "bll" not in nets:
        raise BenchError("the column has no net BLL")
    if "xc0_q" in nets:
        return lambda k, node: f"xc{k}_{node}"
    return lambda k, node: f"xc{k}.{node}"


def column_bl(block):
    """The column with BLL brought out as a last port: its devices and wires unchanged."""
    head = block[0].split()
    if len(head) - 2 != COLUMN_PORTS:
        raise BenchError(f"the column has {len(head) - 2} ports, {COLUMN_PORTS} expected")
    return "\n".join([".subckt column_bl " + " ".join(head[2:]) + " bll"] + block[1:-1]
                     + [".ends column_bl"]) + "\n"


def cell_ic(instance, name, supply, ones=()):
    """Every cell of a column holding 0, except those in ones."""
    lines = []
    for k in range(16):
        q, qb = ("{%s}" % supply, "0") if k in ones else ("0", "{%s}" % supply)
        lines.append(f".ic v({instance}.{name(k, 'q')})={q} v({instance}.{name(k, 'qb')})={qb}")
    return "\n".join(lines)


def fill(template, out, values):
    with open(os.path.join(TEMPLATES, template)) as fh:
        text = fh.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@[A-Z_0-9]+@", text)
    if left:
        raise BenchError(f"{template}: placeholder {left.group(0)} not filled")
    with open(out, "w") as fh:
        fh.write(text)
    return out


def run_deck(workdir, deck, outputs):
    start = time.monotonic()
    run_ngspice(workdir, deck, os.path.splitext(deck)[0] + ".log", outputs)
    print(f"# {os.path.basename(deck)}: {time.monotonic() - start:.0f} s")


def slice_read(path, vdd, reading):
    """BLL and DBL at SAE (50%) in a slice run reading cell 0, and their dips as the amplifiers
    fire: the largest fall within KICK_WINDOW after SAE."""
    data = read_wrdata(path, ["v_supply", "v_wl1", "v_dwl", "v_sae", "v_bll", "v_q0", "v_dbl"],
                       min_rows=50)
    t = data["time"]
    t_wl1 = sw.crossing(t, data["v_wl1"], vdd / 2, rising=True)
    t_dwl = sw.crossing(t, data["v_dwl"], vdd / 2, rising=True)
    t_sae = sw.crossing(t, data["v_sae"], vdd / 2, rising=True)
    if t_wl1 is None or t_dwl is None or t_sae is None or not t_sae > t_dwl:
        raise BenchError(f"{path}: WL1, DWL or SAE did not rise through VDD/2 in order")
    if t[-1] < t_sae + KICK_WINDOW:
        raise BenchError(f"{path}: the run ends before the kick window after SAE")
    at = {name: float(np.interp(t_sae, t, data[name]))
          for name in ("v_supply", "v_bll", "v_q0", "v_dbl")}
    if (at["v_q0"] > vdd / 2) != (reading == 1):
        raise BenchError(f"{path}: the cell lost its {reading} (Q at {at['v_q0']:.3f} V at SAE)")
    window = (t >= t_sae) & (t <= t_sae + KICK_WINDOW)
    return {"bll": at["v_supply"] - at["v_bll"], "dbl": at["v_supply"] - at["v_dbl"],
            "bll_dip": at["v_bll"] - float(np.min(data["v_bll"][window])),
            "dbl_dip": at["v_dbl"] - float(np.min(data["v_dbl"][window])),
            "t_tap": t_sae - t_dwl, "skew": t_dwl - t_wl1}


def main():
    workdir = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    supplies = {"vdd": float(env("SIGNOFF_VDD")), "vdd_low": float(env("SIGNOFF_VDD_LOW"))}
    stdcells = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.isfile(stdcells):
        raise BenchError(f"kit standard cells missing: {stdcells}")

    with open(netlist) as fh:
        column = subckt_block(fh.read(), "column")
    node = cell_nodes(column)
    c_sae = wire_cap(column, SAE_NET)
    c_dbl_line = OTHER_COLUMNS * wire_cap(column, DBL_NET)
    if c_dbl_line > 0:
        declared = declared_line(DBL_INCLUDE)
        if abs(declared - c_dbl_line) > DBL_TOLERANCE * c_dbl_line:
            raise BenchError(f"{DBL_INCLUDE} gives DBL's line {1e15 * declared:.2f} fF, this run's "
                             f"extraction {1e15 * c_dbl_line:.2f} fF: make dbl-line")
    else:
        print(f"# no capacitor on DBL in the column (schematic): the slice has no DBL line, and "
              f"{os.path.relpath(DBL_INCLUDE, ROOT)} is not compared")
    with open(os.path.join(workdir, "column_bl.spice"), "w") as fh:
        fh.write(column_bl(column))
    write_spiceinit(workdir)
    common = {"HEADER": header, "NETLIST": netlist, "STDCELLS": stdcells, "ROOT": ROOT,
              "C_SAE": f"{c_sae:.4g}", "C_DBL_LINE": f"{c_dbl_line:.4g}"}

    # the model's parameters
    deck = fill("blocks.sp", os.path.join(workdir, "blocks.sp"), dict(
        common, I0=I0, T_STOP="12n",
        CELL_IC=cell_ic("xcf", node, "vf") + "\n" + cell_ic("xcl", node, "vl")))
    run_deck(workdir, deck, ["read_current.txt", "blocks.txt"])
    blocks = read_wrdata(os.path.join(workdir, "blocks.txt"),
                         ["dwl_fast", "sae_fast", "bl_fast", "dwl_low", "sae_low", "bl_low"],
                         min_rows=50)
    model = {}
    for mode, supply, _ in MODES:
        vdd = supplies[supply]
        curve = sw.read_current_file(os.path.join(workdir, "read_current.txt"), f"v_bl_{mode}",
                                     f"i_rd_{mode}", f"q_{mode}", vdd)
        t_tap = sw.tap_delay(blocks["time"], blocks[f"dwl_{mode}"], blocks[f"sae_{mode}"], vdd)
        c_bl = sw.bitline_cap(blocks["time"], blocks[f"bl_{mode}"], I0, vdd)
        v_pre = sw.released_level(blocks["time"], blocks[f"bl_{mode}"], T_RELEASED, vdd)
        model[mode] = (curve, t_tap, c_bl, v_pre, sw.swing(curve, c_bl, t_tap, vdd, v_pre))

    # the extracted column; figures are printed once every run has been read
    figures = [f"c_sae_ff = {1e15 * c_sae:.2f}", f"c_dbl_line_ff = {1e15 * c_dbl_line:.2f}"]
    for mode, supply, speed in MODES:
        vdd = supplies[supply]
        curve, t_tap, c_bl, v_pre, result = model[mode]
        runs = {}
        for reading in (0, 1):
            deck = fill("slice.sp", os.path.join(workdir, f"slice_{mode}_{reading}.sp"), dict(
                common, SUPPLY=supply, SPEED=speed, BLL="xcol.bll", CELL0_Q=f"xcol.{node(0, 'q')}",
                T_STOP=f"{1.8e-9 + 2 * t_tap:.3g}",
                CELL_IC=cell_ic("xcol", node, "vm", ones=(0,) if reading else ())))
            run_deck(workdir, deck, ["slice.txt"])
            runs[reading] = slice_read(os.path.join(workdir, "slice.txt"), vdd, reading)
        read0, read1 = runs[0], runs[1]
        slice_v = read0["bll"]
        if not slice_v > 0:
            raise BenchError(f"{mode}: the slice's BLL did not fall by SAE "
                             f"({1e3 * slice_v:.1f} mV)")
        figures += [f"{mode}_i_rd_ua = {1e6 * curve.i_rd[-1]:.2f}",
                    f"{mode}_c_bl_ff = {1e15 * c_bl:.2f}",
                    f"{mode}_v_pre_rise_mv = {1e3 * (v_pre - vdd):.1f}",
                    f"{mode}_t_tap_ps = {1e12 * t_tap:.1f}",
                    f"{mode}_t_tap_slice_ps = {1e12 * read0['t_tap']:.1f}",
                    f"{mode}_wl1_dwl_skew_ps = {1e12 * read0['skew']:.1f}",
                    f"{mode}_slice_swing_mv = {1e3 * slice_v:.1f}",
                    f"{mode}_model_swing_mv = {1e3 * result.swing:.1f}",
                    f"{mode}_swing_sens_mv = {1e3 * result.sensitivity:.1f}",
                    f"{mode}_dvref_mv = {1e3 * read0['dbl']:.1f}",
                    f"{mode}_droop1_mv = {1e3 * read1['bll']:.1f}",
                    f"{mode}_bll_dip1_mv = {1e3 * read1['bll_dip']:.1f}",
                    f"{mode}_dbl_dip0_mv = {1e3 * read0['dbl_dip']:.1f}",
                    f"{mode}_dbl_dip1_mv = {1e3 * read1['dbl_dip']:.1f}",
                    f"swing_err_pct = {100 * abs(result.swing - slice_v) / slice_v:.2f}"]
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sw.SwingDataError, MarginDataError, OSError, ValueError,
            subprocess.TimeoutExpired) as exc:
        print(f"model_agree: {exc}", file=sys.stderr)
        sys.exit(1)
