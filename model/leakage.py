"""Retention leakage of the macro against temperature, by block.

In retention the header has cut VDDP, so the macro draws its current from the always-on blocks
alone, each on its own supply in westandby_core: the sixteen columns (VDDC), the reference column
(VDDR), the BLR bias (VDDB), the retention sequencer (VDDS) and the header (VDDH, whose off-current
is all that VDDP receives). benches/leak_blocks.sp meters each one at a corner and a temperature.

Each block's current is taken from those runs by log-linear interpolation in temperature,

    ln I_b(T) = ln I_b(T_k) + (T - T_k) / (T_k+1 - T_k) x ln(I_b(T_k+1) / I_b(T_k))

between the simulated temperatures T_k (0 to 85 C; nothing outside them), so the model passes
through every block run. The macro's current is

    I(T) = sum_b n_b I_b(T)

with n_b the block's count in the macro. The interpolation's error is estimated by leaving each
inner temperature out and predicting it from its neighbours.

A single exponential per block, I_b(T) = I_b0 exp(T / T_b) fitted by least squares on ln I_b, is
kept as a compact summary (I_b0, T_b) with its residual, the largest |I_fit / I_sim - 1| over
the runs. It misses by up to a fifth: subthreshold current curves upward in ln I against T, and
the columns and the reference column add the current of the sense amplifiers' pair gates (on BLL
and DBL), which grows more slowly with temperature.
"""

import math
import os
import re
from collections import namedtuple

import numpy as np

# block: (supply, count in the macro, count in benches/leak_blocks.sp)
BLOCKS = {
    "column": ("VDDC", 16, 16),
    "refcol": ("VDDR", 1, 1),
    "blr_bias": ("VDDB", 1, 1),
    "retseq": ("VDDS", 1, 1),
    "header": ("VDDH", 1, 1),
}

# a block's average may move by at most this much between the deck's two windows
DRIFT_LIMIT = 0.01

ExpFit = namedtuple("ExpFit", "i0 t_e residual")
BlockCurve = namedtuple("BlockCurve", "temps currents")
BlockLeak = namedtuple("BlockLeak", "current drift")


class LeakDataError(ValueError):
    """A simulator output that is missing, garbled, unsettled or physically impossible."""


_ROW = re.compile(r"^leak_block \|\s*(\S+)\s*\|\s*(\S+)\s*\|\s*(\S+)\s*\|\s*$")
_FAILED = re.compile(r"^\s*error|aborted|timestep too small|no such vector|\bfailed\b|"
                     r"could not find|unknown (model|subckt)", re.IGNORECASE | re.MULTILINE)


def _number(path, text):
    try:
        value = float(text)
    except ValueError:
        raise LeakDataError(f"{path}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LeakDataError(f"{path}: '{text}' is not finite")
    return value


def _points(temps, currents, least):
    temps = np.asarray(temps, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if temps.shape != currents.shape or temps.ndim != 1:
        raise LeakDataError("temperatures and currents differ in shape")
    if np.unique(temps).size != temps.size or temps.size < least:
        raise LeakDataError(f"{least} distinct temperatures needed, got {temps.tolist()}")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(currents))):
        raise LeakDataError("a temperature or current is not finite")
    if np.any(currents <= 0.0):
        raise LeakDataError("a current is not positive")
    order = np.argsort(temps)
    return temps[order], currents[order]


def read_leak_log(path):
    """{block: BlockLeak} from one ngspice log of benches/leak_blocks.sp, per block instance.

    Fails on a missing or empty log, a simulator error, a row that does not parse, a block
    missing or repeated, a current that is not positive, or one that has not settled.
    """
    if not os.path.isfile(path):
        raise LeakDataError(f"{path}: simulator output missing")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        text = fh.read()
    if not text.strip():
        raise LeakDataError(f"{path}: simulator output empty")
    failed = _FAILED.search(text)
    if failed:
        raise LeakDataError(f"{path}: ngspice reported '{failed.group(0).strip()}'")

    rows = {}
    for line in text.splitlines():
        if not line.startswith("leak_block"):
            continue
        match = _ROW.match(line.strip())
        if not match:
            raise LeakDataError(f"{path}: row does not parse: {line.strip()!r}")
        name, current, drift = match.groups()
        if name not in BLOCKS:
            raise LeakDataError(f"{path}: unknown block '{name}'")
        if name in rows:
            raise LeakDataError(f"{path}: block '{name}' printed twice")
        rows[name] = BlockLeak(_number(path, current), _number(path, drift))

    missing = [name for name in BLOCKS if name not in rows]
    if missing:
        raise LeakDataError(f"{path}: no figure for {', '.join(missing)}")
    result = {}
    for name, row in rows.items():
        if row.current <= 0.0:
            raise LeakDataError(f"{path}: {name} draws {row.current:g} A, not a leakage")
        if row.drift > DRIFT_LIMIT:
            raise LeakDataError(f"{path}: {name} not settled "
                                f"(moved {row.drift:.2%} between windows)")
        result[name] = BlockLeak(row.current / BLOCKS[name][2], row.drift)
    return result


def fit_exponential(temps, currents):
    """ExpFit of I = i0 exp(T / t_e) to (T, I) points, least squares on ln I."""
    temps, currents = _points(temps, currents, 2)
    slope, intercept = np.polyfit(temps, np.log(currents), 1)
    i0 = math.exp(intercept)
    t_e = 1.0 / slope if slope != 0.0 else math.inf
    residual = float(np.max(np.abs(i0 * np.exp(temps / t_e) / currents - 1.0)))
    return ExpFit(i0, t_e, residual)


def evaluate(fit, temps):
    """I(T) of one fit."""
    return fit.i0 * np.exp(np.asarray(temps, dtype=float) / fit.t_e)


def block_curve(temps, currents):
    """BlockCurve of one block's runs, sorted by temperature."""
    return BlockCurve(*_points(temps, currents, 2))


def interpolate(curve, temps):
    """I_b(T) by log-linear interpolation; a temperature outside the runs is an error."""
    temps = np.asarray(temps, dtype=float)
    low, high = curve.temps[0], curve.temps[-1]
    if np.any(temps < low) or np.any(temps > high):
        raise LeakDataError(f"temperature outside the runs ({low:g} to {high:g} C)")
    return np.exp(np.interp(temps, curve.temps, np.log(curve.currents)))


def leave_one_out(curve):
    """Largest |I_interp / I_sim - 1| over the inner temperatures, each left out in turn."""
    if curve.temps.size < 3:
        raise LeakDataError("leaving one out needs three temperatures at least")
    worst = 0.0
    for k in range(1, curve.temps.size - 1):
        rest = BlockCurve(np.delete(curve.temps, k), np.delete(curve.currents, k))
        worst = max(worst, abs(float(interpolate(rest, curve.temps[k])) / curve.currents[k] - 1))
    return worst


def block_curves(points):
    """{block: BlockCurve} from {temperature: {block: BlockLeak}} (one corner)."""
    temps = sorted(points)
    return {name: block_curve(temps, [points[t][name].current for t in temps]) for name in BLOCKS}


def fit_blocks(points):
    """{block: ExpFit} from {temperature: {block: BlockLeak}} (one corner)."""
    temps = sorted(points)
    return {name: fit_exponential(temps, [points[t][name].current for t in temps])
            for name in BLOCKS}


def macro_leakage(curves, temps):
    """(total, {block: n_b I_b}) at temps, from {block: BlockCurve}."""
    split = {name: BLOCKS[name][1] * interpolate(curves[name], temps) for name in BLOCKS}
    total = sum(split.values())
    return total, split
