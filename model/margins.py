"""Static margins of the cell8t SRAM cell: read SNM from butterfly curves, write trip points.

Product code for the cell_margins bench (benches/cell_margins.py writes and runs the ngspice decks;
this module reads what ngspice wrote and turns it into margins). numpy only.

Read SNM (Seevinck's construction). Two voltage transfer curves share one plane, x = V(Q) and
y = V(QB): curve 1 is y = f1(x) (the inverter driving QB, its input Q swept), curve 2 is
x = f2(y) (the inverter driving Q, its input QB swept, with the read access device loading Q).
Between the curves lie two lobes. For decreasing curves the largest axis-aligned square in a lobe
has one corner on each curve and its diagonal along (1, 1). Rotating by 45 degrees,

    u = (x - y) / sqrt(2),   v = (x + y) / sqrt(2),

puts every such diagonal at constant u, so with D(u) = v1(u) - v2(u) the side of the largest
square is max|D| / sqrt(2) over the lobe. D > 0 is lobe a, the upper-left lobe (low x, high y:
the state Q = 0 when x is Q), bounded by curve 1 above-right; D < 0 is lobe b, the lower-right
lobe (Q = 1). The lobes meet at the metastable crossing, where D falls through 0. A lobe that
does not exist (the cell is monostable there) has a margin of 0. Read SNM is the smaller lobe.

Write margin. With both wordlines high, one bitline is swept down from VDD while the other stays
at VDD; the trip is the swept bitline's voltage where the cell's two nodes cross (the flip).
The BLL trip writes 0 into a cell holding Q = 1, the BLR trip writes 1 into a cell holding Q = 0
(QB = 1). The write margin is the smaller trip; a cell that never flips in the sweep has a trip
of 0 (no margin).
"""

import math
import os
from collections import namedtuple

import numpy as np

SQRT2 = math.sqrt(2.0)

SnmResult = namedtuple("SnmResult", "snm lobe_a lobe_b")
WriteMargin = namedtuple("WriteMargin", "wm trip_bll trip_blr binding")


class MarginDataError(ValueError):
    """A simulator output file that is missing, empty or garbled, or curves that make no sense."""


# ----------------------------------------------------------------------------------------------
# Reading ngspice output


def read_wrdata(path, columns, min_rows=3):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    The first line holds the vector names (the scale first), every further line one number per
    name. Returns {name: numpy array} for the names asked for (plus the scale under its own
    name). Raises MarginDataError on a missing or empty file, a missing column, a short or
    non-numeric row, a non-finite value, or fewer than min_rows rows.
    """
    if not os.path.isfile(path):
        raise MarginDataError(f"{path}: simulator output missing")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if not lines:
        raise MarginDataError(f"{path}: simulator output empty")
    names = lines[0].split()
    try:
        float(names[0])
        raise MarginDataError(f"{path}: no header line of vector names")
    except ValueError:
        pass
    for col in columns:
        if col not in names:
            raise MarginDataError(f"{path}: column {col!r} missing (have {names})")
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise MarginDataError(
                f"{path}:{n}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise MarginDataError(f"{path}:{n}: not a number: {ln.strip()!r}") from None
    if len(rows) < min_rows:
        raise MarginDataError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MarginDataError(f"{path}: non-finite value in the data")
    return {name: data[:, i] for i, name in enumerate(names)}


# ----------------------------------------------------------------------------------------------
# Read SNM


def _rotated(x, y, name):
    """A decreasing curve as v(u), u strictly increasing."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise MarginDataError(f"{name}: x and y must be 1-D, of equal length, 3 points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MarginDataError(f"{name}: non-finite point")
    u = (x - y) / SQRT2
    v = (x + y) / SQRT2
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    keep = np.concatenate(([True], np.diff(u) > 1e-12))
    u, v = u[keep], v[keep]
    if u.size < 3:
        raise MarginDataError(f"{name}: curve collapses to fewer than 3 distinct points")
    # A transfer curve of an inverter falls: along it x and y move in opposite senses, so a point
    # order by u must also order x (ascending) and y (descending), within noise.
    xs, ys = (u + v) / SQRT2, (v - u) / SQRT2
    span = max(np.ptp(xs), np.ptp(ys), 1e-12)
    if np.any(np.diff(xs) < -1e-3 * span) or np.any(np.diff(ys) > 1e-3 * span):
        raise MarginDataError(f"{name}: not a decreasing transfer curve")
    return u, v


def read_snm(x1, y1, x2, y2):
    """Largest squares in the two lobes of a butterfly plot, and the read SNM (the smaller).

    (x1, y1) and (x2, y2) are the two transfer curves as points in one plane (see the module
    text: lobe a is where curve 1 lies above-right of curve 2, on the low-x, high-y side of the
    metastable point). Returns SnmResult(snm, lobe_a, lobe_b) in the curves' unit.
    """
    u1, v1 = _rotated(x1, y1, "curve 1")
    u2, v2 = _rotated(x2, y2, "curve 2")
    lo, hi = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if not hi > lo:
        raise MarginDataError("the two curves do not overlap")
    # D is piecewise linear between the union of both curves' sample points: its extremes lie on
    # that grid, so the construction is exact for piecewise-linear curves.
    grid = np.union1d(u1[(u1 >= lo) & (u1 <= hi)], u2[(u2 >= lo) & (u2 <= hi)])
    grid = np.union1d(grid, [lo, hi])
    d = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)
    lobe_a, lobe_b = _lobes(d)
    return SnmResult(min(lobe_a, lobe_b) / SQRT2, lobe_a / SQRT2, lobe_b / SQRT2)


def _lobes(d):
    """max D over lobe a and max -D over lobe b, each next to the metastable crossing."""
    scale = max(float(np.max(np.abs(d))), 1e-30)
    sign = np.where(d > 1e-9 * scale, 1, np.where(d < -1e-9 * scale, -1, 0))
    # Runs of one sign, in u order; points where D is 0 join no run.
    runs = []  # [sign, peak of |D|]
    for s, val in zip(sign, np.abs(d)):
        if s == 0:
            continue
        if runs and runs[-1][0] == s:
            runs[-1][1] = max(runs[-1][1], float(val))
        else:
            runs.append([int(s), float(val)])
    # The metastable crossing: a positive run followed by a negative one (D falls through 0 as u
    # grows). Of several (noise), the one with the largest lobes on either side.
    best = None
    for (s0, p0), (s1, p1) in zip(runs, runs[1:]):
        if s0 > 0 and s1 < 0 and (best is None or min(p0, p1) > min(best)):
            best = (p0, p1)
    if best is not None:
        return best
    # No metastable crossing: one state only. Its lobe is the larger region; the other is 0.
    pos = max([p for s, p in runs if s > 0], default=0.0)
    neg = max([p for s, p in runs if s < 0], default=0.0)
    return (pos, 0.0) if pos >= neg else (0.0, neg)


def butterfly(vin, q_out, qb_out):
    """The two curves of an open-loop sweep, in the plane x = V(Q), y = V(QB).

    vin drives both inverter inputs at once; q_out is the inverter driving Q (input QB = vin),
    qb_out the inverter driving QB (input Q = vin). Returns (x1, y1, x2, y2) for read_snm, with
    curve 1 = QB(Q) so that lobe a is the state Q = 0.
    """
    vin = np.asarray(vin, dtype=float)
    return vin, np.asarray(qb_out, dtype=float), np.asarray(q_out, dtype=float), vin


# ----------------------------------------------------------------------------------------------
# Write trips


def find_trip(bl, hi_node, lo_node):
    """Bitline voltage at which a cell holding hi_node > lo_node flips.

    bl, hi_node, lo_node: samples in time order of a slow sweep of the bitline. The trip is the
    first crossing of hi_node - lo_node through 0, linearly interpolated. Returns None when the
    cell does not flip within the sweep. Raises MarginDataError if the cell does not start in
    the state it is said to hold.
    """
    bl = np.asarray(bl, dtype=float)
    diff = np.asarray(hi_node, dtype=float) - np.asarray(lo_node, dtype=float)
    if bl.ndim != 1 or bl.shape != diff.shape or bl.size < 2:
        raise MarginDataError("trip: bitline and node samples must be 1-D and of equal length")
    if not (np.all(np.isfinite(bl)) and np.all(np.isfinite(diff))):
        raise MarginDataError("trip: non-finite sample")
    if diff[0] <= 0:
        raise MarginDataError("trip: the cell does not start in the state it should hold")
    below = np.nonzero(diff <= 0)[0]
    if below.size == 0:
        return None
    k = int(below[0])
    f = diff[k - 1] / (diff[k - 1] - diff[k])
    return float(bl[k - 1] + f * (bl[k] - bl[k - 1]))


def write_margin(trip_bll, trip_blr):
    """The smaller of the two write trips (volts); None (no flip) counts as 0.

    Returns WriteMargin(wm, trip_bll, trip_blr, binding) with binding 'bll' or 'blr'.
    """
    trips = []
    for name, t in (("bll", trip_bll), ("blr", trip_blr)):
        if t is None:
            t = 0.0
        if isinstance(t, bool) or not isinstance(t, (int, float, np.floating, np.integer)):
            raise MarginDataError(f"write trip {name}: not a number: {t!r}")
        t = float(t)
        if not math.isfinite(t) or t < 0:
            raise MarginDataError(f"write trip {name}: {t} is not a bitline voltage")
        trips.append(t)
    binding = "bll" if trips[0] <= trips[1] else "blr"
    return WriteMargin(min(trips), trips[0], trips[1], binding)
