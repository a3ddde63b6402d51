"""Tests of model/ber.py: read bit-error rates with known answers, the worse of two, bad inputs."""
import math

import pytest

from model import ber as b

# standard normal tails, from tables: Phi(-1), Phi(-2), Phi(-8), Phi(-10), Phi(-20);
# log10 Phi(-40);
# the quantile for 1e-12
PHI_1 = 0.158655254
PHI_2 = 0.022750132
PHI_8 = 6.22096057e-16
PHI_10 = 7.61985302e-24
PHI_20 = 2.75362412e-89
LOG10_PHI_40 = -349.4370065
Z_1E12 = 7.034483825


def point(mu_swing, dv_ref, sigma_os, droop=0.0, sigma_swing=0.0, sigma_droop=0.0, mu_os=0.0,
          kick=0.0):
    return b.ReadPoint(mu_swing=mu_swing, sigma_swing=sigma_swing, dv_ref=dv_ref, droop=droop,
                       sigma_os=sigma_os, sigma_droop=sigma_droop, mu_os=mu_os, kick=kick)


def test_large_swing_offset_free_is_below_1e12():
    r = b.read_ber(point(mu_swing=0.30, dv_ref=0.10, sigma_os=0.0, sigma_swing=0.01))
    assert r.ber < 1e-12
    assert r.ber0 == pytest.approx(PHI_20, rel=1e-6)
    assert r.ber1 == 0.0


@pytest.mark.parametrize("sigma_os", [0.0, 0.002, 0.012, 0.05])
def test_swing_equal_to_dvref_gives_half(sigma_os):
    r = b.read_ber(point(mu_swing=0.1, dv_ref=0.1, sigma_os=sigma_os, sigma_swing=0.004))
    assert r.ber0 == pytest.approx(0.5, abs=1e-12)


def test_offset_alone_gives_half_on_the_edge():
    assert b.read_ber(point(mu_swing=0.1, dv_ref=0.1, sigma_os=0.0)).ber0 == 0.5


def test_spreads_add_in_quadrature():
    # margin 10 mV over sqrt(3^2 + 4^2) = 5 mV: two sigma. A plain sum (7 mV) gives 0.0766,
    # a single spread 4 mV gives 0.0062.
    r = b.read_ber(point(mu_swing=0.110, dv_ref=0.100, sigma_os=0.004, sigma_swing=0.003))
    assert r.ber0 == pytest.approx(PHI_2, rel=1e-6)
    assert r.margin0 == pytest.approx(0.010)


def test_reading_zero_below_dvref_fails_more_than_half():
    r = b.read_ber(point(mu_swing=0.090, dv_ref=0.100, sigma_os=0.010))
    assert r.ber0 == pytest.approx(1.0 - PHI_1, rel=1e-6)


def test_kick_narrows_reading_zero_only():
    # swing 0.3 - dV_ref 0.1 - kick 0.18 leaves 20 mV: two sigma of 10 mV; with the kick's sign
    # swapped it would be 380 mV. Reading 1 keeps dV_ref - droop = 100 mV, not 280 or -80.
    r = b.read_ber(point(mu_swing=0.300, dv_ref=0.100, sigma_os=0.010, kick=0.180))
    assert r.margin0 == pytest.approx(0.020)
    assert r.ber0 == pytest.approx(PHI_2, rel=1e-6)
    assert r.margin1 == pytest.approx(0.100)


def test_reading_one_subtracts_droop():
    # margin dV_ref - droop = 10 mV over sigma_os 10 mV; with droop added it would be 190 mV
    r = b.read_ber(point(mu_swing=0.5, dv_ref=0.100, droop=0.090, sigma_os=0.010))
    assert r.margin1 == pytest.approx(0.010)
    assert r.ber1 == pytest.approx(PHI_1, rel=1e-6)


def test_droop_spread_counts_in_reading_one_only():
    r = b.read_ber(point(mu_swing=0.5, dv_ref=0.100, droop=0.080, sigma_os=0.006,
                         sigma_droop=0.008))
    assert r.ber1 == pytest.approx(PHI_2, rel=1e-6)
    assert r.ber0 < 1e-100


def test_mean_offset_favours_reading_zero():
    # v_os is the IN - REF where the decision turns to 1: a mean of +10 mV widens reading 0's
    # margin (10 -> 20 mV) and narrows reading 1's (30 -> 20 mV)
    r = b.read_ber(point(mu_swing=0.110, dv_ref=0.100, droop=0.070, sigma_os=0.010, mu_os=0.010))
    assert r.margin0 == pytest.approx(0.020)
    assert r.margin1 == pytest.approx(0.020)
    assert r.ber0 == pytest.approx(PHI_2, rel=1e-6)
    assert r.ber1 == pytest.approx(PHI_2, rel=1e-6)


def test_mean_offset_favours_reading_one():
    r = b.read_ber(point(mu_swing=0.130, dv_ref=0.100, droop=0.090, sigma_os=0.010, mu_os=-0.010))
    assert r.ber0 == pytest.approx(PHI_2, rel=1e-6)
    assert r.ber1 == pytest.approx(PHI_2, rel=1e-6)


def test_worse_of_two_reading_zero_binds():
    r = b.read_ber(point(mu_swing=0.110, dv_ref=0.100, droop=0.020, sigma_os=0.010))
    assert r.ber0 == pytest.approx(PHI_1, rel=1e-6)
    assert r.ber1 == pytest.approx(PHI_8, rel=1e-6)
    assert r.binding == "reading 0"
    assert r.ber == r.ber0
    assert r.mean == pytest.approx(0.5 * (PHI_1 + PHI_8), rel=1e-6)


def test_worse_of_two_reading_one_binds():
    r = b.read_ber(point(mu_swing=0.180, dv_ref=0.100, droop=0.090, sigma_os=0.010))
    assert r.ber0 == pytest.approx(PHI_8, rel=1e-6)
    assert r.ber1 == pytest.approx(PHI_1, rel=1e-6)
    assert r.binding == "reading 1"
    assert r.ber == r.ber1


def test_far_tail_keeps_its_logarithm():
    r = b.read_ber(point(mu_swing=0.500, dv_ref=0.100, droop=0.0, sigma_os=0.010))
    assert r.log10_ber0 == pytest.approx(LOG10_PHI_40, rel=1e-7)
    assert r.log10_ber1 == pytest.approx(math.log10(PHI_10), rel=1e-6)


def test_margin_for_target():
    assert b.margin_for(1e-12, 1.0) == pytest.approx(Z_1E12, rel=1e-7)
    assert b.margin_for(PHI_2, 0.005) == pytest.approx(0.010, rel=1e-6)
    assert b.failure_rate(b.margin_for(1e-9, 0.012), 0.012) == pytest.approx(1e-9, rel=1e-6)


def test_curve_matches_single_points():
    curve = b.ber_curve([0.0, 10.0, 80.0], 10.0)
    assert curve[0] == pytest.approx(0.5)
    assert curve[1] == pytest.approx(PHI_1, rel=1e-6)
    assert curve[2] == pytest.approx(PHI_8, rel=1e-6)


def test_modes():
    rates = b.mode_ber({"fast": point(0.2, 0.1, 0.01), "low": point(0.11, 0.1, 0.01)})
    assert rates["fast"].ber0 < rates["low"].ber0
    assert rates["low"].ber0 == pytest.approx(PHI_1, rel=1e-6)


@pytest.mark.parametrize("bad", [
    dict(sigma_os=-0.001), dict(sigma_swing=-0.001), dict(sigma_droop=-1e-3),
    dict(sigma_os=float("nan")), dict(mu_swing=float("inf")), dict(dv_ref=float("nan")),
    dict(mu_os=float("nan")),
])
def test_bad_inputs_fail(bad):
    args = dict(mu_swing=0.2, dv_ref=0.1, sigma_os=0.01)
    args.update(bad)
    with pytest.raises(b.BerInputError):
        b.read_ber(point(**args))


def test_bad_targets_and_empty_modes_fail():
    for target in (0.0, 0.5, 1.2, -1e-12, float("nan")):
        with pytest.raises(b.BerInputError):
            b.margin_for(target, 1.0)
    with pytest.raises(b.BerInputError):
        b.mode_ber({})
    with pytest.raises(b.BerInputError):
        b.ber_curve([0.0, 1.0], 0.0)
