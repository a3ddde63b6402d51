"""Tests of model/leakage.py: exponential fits with known answers, the macro's sum, bad logs."""
import math
import os

import numpy as np
import pytest

from model import leakage as lk

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_fit_of_exact_exponential_returns_its_parameters():
    temps = np.array([0.0, 27.0, 45.0, 65.0, 85.0])
    fit = lk.fit_exponential(temps, 2.0e-9 * np.exp(temps / 17.5))
    assert fit.i0 == pytest.approx(2.0e-9, rel=1e-9)
    assert fit.t_e == pytest.approx(17.5, rel=1e-9)
    assert fit.residual < 1e-9


def test_fit_of_falling_current_keeps_its_sign():
    temps = np.array([0.0, 40.0, 85.0])
    fit = lk.fit_exponential(temps, 1e-7 * np.exp(-temps / 50.0))
    assert fit.t_e == pytest.approx(-50.0, rel=1e-9)


def test_flat_current_stays_flat():
    fit = lk.fit_exponential([0.0, 85.0], [3e-9, 3e-9])
    assert fit.residual < 1e-12
    assert lk.evaluate(fit, [0.0, 85.0]) == pytest.approx([3e-9, 3e-9], rel=1e-12)


def test_residual_known_answer():
    # ln I = 0, 1 + d, 2 at 0, 10, 20 C: the least-squares line is d/3 + T/10, off by
    # -2d/3 in the middle, so the residual is 1 - exp(-2d/3) = 0.18127 for d = 0.3
    # (I_sim / I_fit - 1 instead would read 0.2214).
    d = 0.3
    fit = lk.fit_exponential([0.0, 10.0, 20.0], np.exp([0.0, 1.0 + d, 2.0]))
    assert fit.t_e == pytest.approx(10.0, rel=1e-9)
    assert fit.i0 == pytest.approx(math.exp(d / 3), rel=1e-9)
    assert fit.residual == pytest.approx(1.0 - math.exp(-2 * d / 3), rel=1e-9)


def flat(value):
    return lk.block_curve([0.0, 85.0], [value, value])


def test_macro_sum_counts_sixteen_columns():
    curves = {name: flat(i) for name, i in zip(lk.BLOCKS, (1e-9, 2e-9, 3e-9, 4e-9, 5e-9))}
    total, split = lk.macro_leakage(curves, 50.0)
    assert float(split["column"]) == pytest.approx(16e-9, rel=1e-12)
    assert float(total) == pytest.approx(16e-9 + 2e-9 + 3e-9 + 4e-9 + 5e-9, rel=1e-12)


def test_macro_sum_follows_each_block_in_temperature():
    curves = {name: lk.block_curve([0.0, 80.0], [1e-9, 1e-9 * math.exp(4.0)]) for name in lk.BLOCKS}
    curves["blr_bias"] = lk.block_curve([0.0, 80.0], [1e-7, 1e-7 * math.exp(0.2)])
    total, split = lk.macro_leakage(curves, np.array([0.0, 80.0]))
    assert split["column"][1] / split["column"][0] == pytest.approx(math.exp(4.0), rel=1e-9)
    assert split["blr_bias"][1] / split["blr_bias"][0] == pytest.approx(math.exp(0.2), rel=1e-9)
    assert total[0] == pytest.approx(19e-9 + 1e-7, rel=1e-9)


def test_interpolation_is_exponential_between_runs():
    # 1 nA at 0 C, 4 nA at 40 C: 2 nA at 20 C (geometric mean), not 2.5 nA (linear)
    curve = lk.block_curve([40.0, 0.0], [4e-9, 1e-9])
    assert float(lk.interpolate(curve, 20.0)) == pytest.approx(2e-9, rel=1e-12)
    assert float(lk.interpolate(curve, 10.0)) == pytest.approx(math.sqrt(2) * 1e-9, rel=1e-12)
    assert lk.interpolate(curve, [0.0, 40.0]) == pytest.approx([1e-9, 4e-9], rel=1e-12)


@pytest.mark.parametrize("temp", [-1.0, 40.5])
def test_interpolation_refuses_to_extrapolate(temp):
    with pytest.raises(lk.LeakDataError, match="outside the runs"):
        lk.interpolate(lk.block_curve([0.0, 40.0], [1e-9, 4e-9]), temp)


def test_leave_one_out_known_answer():
    # exact exponential: no error; 1, 3, 4 nA at 0, 10, 20 C: the middle predicted as 2 nA,
    # |2/3 - 1| = 1/3
    temps = [0.0, 10.0, 20.0, 30.0]
    assert lk.leave_one_out(lk.block_curve(temps, np.exp(np.array(temps) / 7.0))) < 1e-12
    assert lk.leave_one_out(lk.block_curve(temps[:3], [1e-9, 3e-9, 4e-9])) == pytest.approx(1 / 3)
    with pytest.raises(lk.LeakDataError):
        lk.leave_one_out(lk.block_curve([0.0, 10.0], [1e-9, 2e-9]))


def test_leave_one_out_takes_the_worse_inner_point_in_either_order():
    # 1, 3, 4.8, 8 nA: 3 is predicted as sqrt(4.8) (off by 1 - sqrt(4.8)/3 = 0.270), 4.8 as
    # sqrt(24) (off by 0.021); the mirror image 1, 2.4, 6, 8 nA has the worse point second
    temps = [0.0, 10.0, 20.0, 30.0]
    first = lk.leave_one_out(lk.block_curve(temps, [1e-9, 3e-9, 4.8e-9, 8e-9]))
    second = lk.leave_one_out(lk.block_curve(temps, [1e-9, 2.4e-9, 6e-9, 8e-9]))
    assert first == pytest.approx(1 - math.sqrt(4.8) / 3, rel=1e-9)
    assert second == pytest.approx(1 - math.sqrt(4.8) / 3, rel=1e-9)


@pytest.mark.parametrize("temps, currents", [
    ([27.0], [1e-9]),
    ([27.0, 27.0], [1e-9, 2e-9]),
    ([0.0, 85.0], [1e-9, 0.0]),
    ([0.0, 85.0], [1e-9, -2e-9]),
    ([0.0, 85.0], [1e-9, float("nan")]),
    ([0.0, 85.0, 40.0], [1e-9, 2e-9]),
])
def test_fit_rejects_bad_points(temps, currents):
    with pytest.raises(lk.LeakDataError):
        lk.fit_exponential(temps, currents)


def test_log_reads_each_block_per_instance():
    rows = lk.read_leak_log(case("leak_blocks_ok.txt"))
    assert set(rows) == set(lk.BLOCKS)
    assert rows["column"].current == pytest.approx(5.04333e-07 / 16, rel=1e-9)
    assert rows["refcol"].current == pytest.approx(5.51254e-08, rel=1e-9)
    assert rows["blr_bias"].current == pytest.approx(1.51953e-07, rel=1e-9)
    assert rows["retseq"].current == pytest.approx(4.9752e-08, rel=1e-9)
    assert rows["header"].current == pytest.approx(2.35117e-08, rel=1e-9)
    assert rows["retseq"].drift == pytest.approx(4.48223e-05, rel=1e-9)


@pytest.mark.parametrize("name, words", [
    ("leak_blocks_missing.txt", "missing"),
    ("leak_blocks_empty.txt", "empty"),
    ("leak_blocks_garbled.txt", "not a number"),
    ("leak_blocks_nomatch.txt", "does not parse"),
    ("leak_blocks_noblock.txt", "no figure for refcol"),
    ("leak_blocks_truncated.txt", "no figure for"),
    ("leak_blocks_error.txt", "ngspice reported"),
    ("leak_blocks_unsettled.txt", "not settled"),
    ("leak_blocks_negative.txt", "not a leakage"),
])
def test_bad_logs_fail_clearly(name, words):
    with pytest.raises(lk.LeakDataError, match=words):
        lk.read_leak_log(case(name))
