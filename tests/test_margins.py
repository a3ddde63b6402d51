"""Tests of model/margins.py: butterflies and write trips with known answers, bad inputs."""
import math
import os

import numpy as np
import pytest

from model import margins as m

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def pwl(x, a, b, vdd=1.0):
    """Ideal piecewise-linear inverter on 0..vdd: vdd below a, 0 above b, straight between."""
    return vdd * np.clip((b - x) / (b - a), 0.0, 1.0)


X = np.linspace(0.0, 1.0, 1001)  # 1 mV steps on a 1 V scale; every knee lies on the grid


# Known answers. Curve 1 is y = f1(x), curve 2 is x = f2(y), with thresholds (a, b).
# Lobe a (upper left): the largest square has its lower-left corner on curve 2 at x = 0 and its
# upper-right corner on curve 1. With b2 <= y0: side s = a1 on the flat part of curve 1, or, on
# its slope, y0 + s = (b1 - s)/(b1 - a1) with y0 >= b2:
#   f1 = (0.3, 0.5), f2 = (0.45, 0.55): s = (2.5 - 0.55) / 6 = 0.325
# Lobe b is lobe a with the curves' roles exchanged:
#   f1' = (0.45, 0.55), f2' = (0.3, 0.5): s = (5.5 - 0.5) / 11 = 5/11
# Equal curves (0.4, 0.6): s = 0.4 in both lobes.
LOBE_SMALL = 0.325
LOBE_LARGE = 5.0 / 11.0


def test_symmetric_pwl_butterfly():
    r = m.read_snm(X, pwl(X, 0.4, 0.6), pwl(X, 0.4, 0.6), X)
    assert r.lobe_a == pytest.approx(0.4, abs=1e-9)
    assert r.lobe_b == pytest.approx(0.4, abs=1e-9)
    assert r.snm == pytest.approx(0.4, abs=1e-9)


def test_ideal_step_inverters_give_half_vdd():
    r = m.read_snm(X, pwl(X, 0.5, 0.501), pwl(X, 0.5, 0.501), X)
    assert r.snm == pytest.approx(0.5, abs=2e-3)


def test_unequal_lobes_small_lobe_a():
    r = m.read_snm(X, pwl(X, 0.3, 0.5), pwl(X, 0.45, 0.55), X)
    assert r.lobe_a == pytest.approx(LOBE_SMALL, abs=1e-9)
    assert r.lobe_b == pytest.approx(LOBE_LARGE, abs=1e-9)
    assert r.snm == pytest.approx(LOBE_SMALL, abs=1e-9)


def test_unequal_lobes_small_lobe_b():
    # The same two inverters in the other roles: the small lobe moves to b, and is still picked.
    r = m.read_snm(X, pwl(X, 0.45, 0.55), pwl(X, 0.3, 0.5), X)
    assert r.lobe_a == pytest.approx(LOBE_LARGE, abs=1e-9)
    assert r.lobe_b == pytest.approx(LOBE_SMALL, abs=1e-9)
    assert r.snm == pytest.approx(LOBE_SMALL, abs=1e-9)


def test_scales_with_supply():
    # On a 0.95 V scale every side scales by 0.95 (a unit or axis slip shows here).
    x = 0.95 * X
    r = m.read_snm(x, pwl(x, 0.3 * 0.95, 0.5 * 0.95, 0.95), pwl(x, 0.45 * 0.95, 0.55 * 0.95, 0.95), x)
    assert r.snm == pytest.approx(0.95 * LOBE_SMALL, abs=1e-9)
    assert r.lobe_b == pytest.approx(0.95 * LOBE_LARGE, abs=1e-9)


def test_swapped_axes_of_one_curve_is_not_the_same_answer():
    # Giving curve 2 as (y, x) by mistake plots it as y = f2(x): a different butterfly.
    right = m.read_snm(X, pwl(X, 0.3, 0.5), pwl(X, 0.45, 0.55), X)
    wrong = m.read_snm(X, pwl(X, 0.3, 0.5), X, pwl(X, 0.45, 0.55))
    assert abs(wrong.snm - right.snm) > 0.05


def test_butterfly_orientation_read_disturbed_q():
    # The inverter driving Q cannot pull Q below 0.2 (the read access device lifts it): the
    # Q = 0 state (lobe a) shrinks. Known answers: lobe a: x0 = 0.2, y0 + s = (0.6 - 0.2 - s)/0.2
    # with y0 >= 0.6, s = 0.7/3; lobe b: 0.4 (flat part), since the slope part allows no more.
    vin = X
    q_out = 0.2 + 0.8 * pwl(vin, 0.4, 0.6)     # Q as a function of QB = vin
    qb_out = pwl(vin, 0.4, 0.6)                # QB as a function of Q = vin
    r = m.read_snm(*m.butterfly(vin, q_out, qb_out))
    assert r.lobe_a == pytest.approx(0.7 / 3.0, abs=1e-9)
    assert r.lobe_b == pytest.approx(0.4, abs=1e-9)
    assert r.snm == pytest.approx(0.7 / 3.0, abs=1e-9)


def test_butterfly_orientation_mirrored():
    # The same weakness on the QB side: now lobe b (Q = 1) is the small one.
    vin = X
    q_out = pwl(vin, 0.4, 0.6)
    qb_out = 0.2 + 0.8 * pwl(vin, 0.4, 0.6)
    r = m.read_snm(*m.butterfly(vin, q_out, qb_out))
    assert r.lobe_a == pytest.approx(0.4, abs=1e-9)
    assert r.lobe_b == pytest.approx(0.7 / 3.0, abs=1e-9)


def test_tanh_butterfly_against_direct_square_search():
    # Smooth inverters: compare with a direct search for the largest square in lobe a.
    def inv(v, vm, g):
        return 0.5 * (1.0 - np.tanh(g * (v - vm)))
    f1 = lambda v: inv(v, 0.42, 8.0)   # y = f1(x)
    f2 = lambda v: inv(v, 0.55, 6.0)   # x = f2(y)
    r = m.read_snm(X, f1(X), f2(X), X)
    # Lower-left corner (f2(y0), y0) on curve 2; the side grows until the upper-right corner
    # meets curve 1 (f1 falls, so a corner inside at s stays inside for every smaller s).
    y0 = np.linspace(0.0, 1.0, 2001)[:, None]
    s = np.linspace(0.0, 1.0, 4001)[None, :]
    x0 = f2(y0)
    inside = (y0 + s <= f1(x0 + s)) & (x0 + s <= 1.0) & (y0 + s <= 1.0)
    first_out = np.where(inside.all(axis=1), s.shape[1], np.argmin(inside, axis=1))
    best = s[0, np.maximum(first_out - 1, 0)].max()
    assert r.lobe_a == pytest.approx(best, abs=1e-3)
    assert 0.1 < r.lobe_a < r.lobe_b


def test_monostable_cell_has_no_small_lobe():
    # Curve 2 never goes below 0.6: the curves cross once, only the state Q = 1 is left.
    q_out = 0.6 + 0.4 * pwl(X, 0.4, 0.6)
    qb_out = pwl(X, 0.4, 0.6)
    r = m.read_snm(*m.butterfly(X, q_out, qb_out))
    assert r.lobe_a == 0.0
    assert r.snm == 0.0
    assert r.lobe_b > 0.2


def test_monostable_cell_with_a_tail_has_no_small_lobe():
    # Curves that stop short of the rails leave a sliver past the one stable point, on the side
    # of lobe a: that sliver is no lobe.
    q_out = 0.6 + 0.35 * pwl(X, 0.4, 0.6)
    qb_out = 0.05 + 0.9 * pwl(X, 0.4, 0.6)
    r = m.read_snm(*m.butterfly(X, q_out, qb_out))
    assert r.lobe_a == 0.0
    assert r.lobe_b == pytest.approx(0.35, abs=1e-9)


def test_bistable_cell_with_tails():
    # Both inverters swing 0.05..0.95: slivers past both stable points, lobes of 0.35
    # (lower-left corner at x0 = 0.05 on curve 2, flat part of curve 1 up to x = 0.4).
    curve = 0.05 + 0.9 * pwl(X, 0.4, 0.6)
    r = m.read_snm(*m.butterfly(X, curve, curve))
    assert r.lobe_a == pytest.approx(0.35, abs=1e-9)
    assert r.lobe_b == pytest.approx(0.35, abs=1e-9)


def test_rising_curve_is_rejected():
    with pytest.raises(m.MarginDataError):
        m.read_snm(X, X, pwl(X, 0.4, 0.6), X)


def test_curves_must_match_in_length():
    with pytest.raises(m.MarginDataError):
        m.read_snm(X, pwl(X, 0.4, 0.6)[:-1], pwl(X, 0.4, 0.6), X)


# ---- write trips


def _ramp(trip, flips=True, n=951, vdd=0.95):
    bl = np.linspace(vdd, 0.0, n)
    if flips:
        hi = 0.5 * vdd * (1.0 + np.tanh((bl - trip) / 0.01))
    else:
        hi = np.full_like(bl, vdd)
    return bl, hi, vdd - hi


def test_trip_found_at_the_crossing():
    bl, hi, lo = _ramp(0.31)
    assert m.find_trip(bl, hi, lo) == pytest.approx(0.31, abs=1e-4)


def test_trip_none_when_the_cell_does_not_flip():
    bl, hi, lo = _ramp(0.0, flips=False)
    assert m.find_trip(bl, hi, lo) is None


def test_trip_refuses_a_cell_in_the_wrong_state():
    bl, hi, lo = _ramp(0.31)
    with pytest.raises(m.MarginDataError):
        m.find_trip(bl, lo, hi)


def test_trip_with_the_nodes_swapped_is_not_the_trip():
    # Swapping hi and lo is the wrong state from the start: refused, never a silent 0.95 V.
    bl, hi, lo = _ramp(0.5)
    with pytest.raises(m.MarginDataError):
        m.find_trip(bl, lo, hi)


def test_write_margin_picks_the_smaller_trip_either_way():
    a = m.write_margin(0.30, 0.45)
    assert a.wm == pytest.approx(0.30) and a.binding == "bll"
    b = m.write_margin(0.45, 0.30)
    assert b.wm == pytest.approx(0.30) and b.binding == "blr"
    assert (a.trip_bll, a.trip_blr) == (0.30, 0.45)
    assert (b.trip_bll, b.trip_blr) == (0.45, 0.30)


def test_write_margin_no_flip_is_zero():
    r = m.write_margin(None, 0.4)
    assert r.wm == 0.0 and r.binding == "bll"


@pytest.mark.parametrize("bad", [float("nan"), -0.1, "0.3", float("inf")])
def test_write_margin_rejects_bad_trips(bad):
    with pytest.raises(m.MarginDataError):
        m.write_margin(bad, 0.3)


# ---- simulator output files


def test_reads_a_good_file():
    d = m.read_wrdata(os.path.join(CASES, "margins_butterfly_ok.txt"), ["v(q)", "v(qb)"])
    assert list(d["v-sweep"]) == [0.0, 0.475, 0.95]
    assert d["v(q)"][1] == pytest.approx(0.4)
    assert d["v(qb)"][2] == 0.0


@pytest.mark.parametrize("name", [
    "margins_missing.txt",
    "margins_butterfly_empty.txt",
    "margins_butterfly_garbled.txt",
    "margins_butterfly_truncated.txt",
    "margins_butterfly_nan.txt",
    "margins_butterfly_noheader.txt",
])
def test_bad_files_raise_a_clear_error(name):
    path = os.path.join(CASES, name)
    with pytest.raises(m.MarginDataError) as err:
        m.read_wrdata(path, ["v(q)", "v(qb)"])
    assert name in str(err.value)


def test_a_missing_column_is_an_error():
    with pytest.raises(m.MarginDataError, match="v\\(x\\)"):
        m.read_wrdata(os.path.join(CASES, "margins_butterfly_ok.txt"), ["v(q)", "v(x)"])


def test_too_few_rows_is_an_error():
    with pytest.raises(m.MarginDataError):
        m.read_wrdata(os.path.join(CASES, "margins_butterfly_ok.txt"), ["v(q)"], min_rows=10)
