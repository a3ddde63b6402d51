"""Bitline swing at sense enable, reading 0.

The selected cell8t holds 0 and discharges the precharged BLL through its read stack (AR over
NL) while the sense-enable tap runs. WL1 and DWL rise together, so with t = 0 at WL1's rise

    C_BL dV/dt = -I_rd(V),   V(0) = V_pre,   swing = VDD - V(t_tap)

I_rd(V) is the read current of one cell holding 0 with WL1 at VDD, against the bitline voltage
(a DC sweep of the cell alone). t_tap is the sae_delay tap's delay from DWL (50%) to SAE (50%)
with its own load on SAE. C_BL is the whole BLL node of the drawn column, devices and wires: a
known current i0 drawn from BLL with every wordline low discharges it at dV/dt = -i0 / C_BL.
V_pre is BLL's level once the precharge is off: the precharge device's gate edge lifts it some
10 mV above VDD, which the same run shows before i0 starts.

Spread. A cell whose read current is (1 + d) I_rd(V) follows the same path (1 + d) times faster,
V_d(t) = V((1 + d) t), so to first order in d

    sigma_swing = t_tap I_rd(V(t_tap)) / C_BL x sigma_I/I

sigma_I/I (the read current's relative spread under mismatch) is an input here: the model_agree
bench prints the sensitivity t_tap I_rd(V(t_tap)) / C_BL, and `make model-records` takes
sigma_I/I from 40 mismatch samples of benches/cell_iread.sp at the same corner and supply.
"""

from collections import namedtuple

import numpy as np
from scipy.integrate import solve_ivp

from model.margins import read_wrdata

ReadCurrent = namedtuple("ReadCurrent", "v_bl i_rd")
Swing = namedtuple("Swing", "swing v_end sensitivity")


class SwingDataError(ValueError):
    """A simulator output that is missing, garbled or not what the circuit should give."""


def crossing(t, v, level, rising):
    """The first time v crosses level in the given direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else \
        np.flatnonzero(above[:-1] & ~above[1:])
    if edges.size == 0:
        return None
    k = edges[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


# parameters from block runs

def read_current(v_bl, i_rd, vdd, q=None):
    """I_rd(V_BL) from a DC sweep of BLL, 0 to VDD, of one cell holding 0 with WL1 at VDD.

    q, if given, is the cell's storage node along the sweep: it must stay below VDD/2, or the
    cell has flipped and the curve is not a read current.
    """
    v_bl = np.asarray(v_bl, dtype=float)
    i_rd = np.asarray(i_rd, dtype=float)
    if v_bl.ndim != 1 or v_bl.shape != i_rd.shape or v_bl.size < 10:
        raise SwingDataError("read current: V_BL and I_rd must be 1-D, equal, 10 points or more")
    if abs(v_bl[0]) > 1e-3 or abs(v_bl[-1] - vdd) > 1e-3 or np.any(np.diff(v_bl) <= 0):
        raise SwingDataError(f"read current: the sweep ran {v_bl[0]:.4f}..{v_bl[-1]:.4f} V, "
                             f"not rising from 0 to {vdd} V")
    if q is not None and np.max(q) > vdd / 2:
        raise SwingDataError(f"read current: the cell lost its 0 (Q reached {np.max(q):.3f} V)")
    if not i_rd[-1] > 0:
        raise SwingDataError(f"read current: {i_rd[-1]:.3g} A at V_BL = VDD; no read current")
    return ReadCurrent(v_bl, i_rd)


def read_current_file(path, v_column, i_column, q_column, vdd):
    """read_current() from an ngspice wrdata file of the DC sweep."""
    data = read_wrdata(path, [v_column, i_column, q_column], min_rows=10)
    return read_current(data[v_column], data[i_column], vdd, data[q_column])


def tap_delay(t, v_dwl, v_sae, vdd):
    """t_tap: DWL rising through VDD/2 to SAE rising through VDD/2."""
    t_dwl = crossing(t, v_dwl, vdd / 2, rising=True)
    if t_dwl is None:
        raise SwingDataError("tap delay: DWL never rose through VDD/2")
    after = np.asarray(t) >= t_dwl
    t_sae = crossing(np.asarray(t)[after], np.asarray(v_sae)[after], vdd / 2, rising=True)
    if t_sae is None:
        raise SwingDataError("tap delay: SAE never rose through VDD/2 after DWL")
    return t_sae - t_dwl


def bitline_cap(t, v_bl, i0, vdd, top=0.05, bottom=0.45):
    """C_BL = i0 (t2 - t1) / (V1 - V2), BLL discharged by the constant current i0.

    V1 = VDD - top and V2 = VDD - bottom bracket the swings that a read sees.
    """
    v1, v2 = vdd - top, vdd - bottom
    t1 = crossing(t, v_bl, v1, rising=False)
    t2 = crossing(t, v_bl, v2, rising=False)
    if t1 is None or t2 is None or not t2 > t1:
        raise SwingDataError(f"bitline capacitance: BLL did not fall through {v1:.3f} V "
                             f"and then {v2:.3f} V")
    return i0 * (t2 - t1) / (v1 - v2)


def released_level(t, v_bl, t_released, vdd):
    """V_pre: BLL at t_released, after the precharge is off and before anything discharges it."""
    v_pre = float(np.interp(t_released, t, v_bl))
    if abs(v_pre - vdd) > 0.1 * vdd:
        raise SwingDataError(f"precharge level: BLL at {v_pre:.3f} V, not near VDD = {vdd} V")
    return v_pre


# the swing

def swing(curve, c_bl, t_tap, vdd, v_pre=None):
    """Swing of BLL at SAE: C_BL dV/dt = -I_rd(V) from V_pre (VDD if not given) over t_tap."""
    v_pre = vdd if v_pre is None else v_pre
    if not (c_bl > 0 and t_tap >= 0):
        raise SwingDataError(f"swing: C_BL = {c_bl:.3g} F and t_tap = {t_tap:.3g} s")

    def i_rd(v):
        return np.interp(v, curve.v_bl, curve.i_rd)

    if t_tap == 0:
        v_end = v_pre
    else:
        path = solve_ivp(lambda t, v: -i_rd(v) / c_bl, (0.0, t_tap), [v_pre],
                         rtol=1e-9, atol=1e-12, max_step=t_tap / 50)
        if not path.success:
            raise SwingDataError(f"swing: the integration failed ({path.message})")
        v_end = path.y[0, -1]
    return Swing(vdd - v_end, v_end, t_tap * i_rd(v_end) / c_bl)


def swing_sigma(result, sigma_i_rel):
    """sigma of the swing for a read current spread sigma_I/I."""
    return result.sensitivity * sigma_i_rel
