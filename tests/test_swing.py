"""Tests of model/swing.py: known swings, the fits on synthetic ngspice output, bad inputs."""
import math
import os

import numpy as np
import pytest

from model import swing as sw
from model.margins import MarginDataError, read_wrdata

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.2
V = np.linspace(0.0, VDD, 241)


def constant(i):
    return sw.ReadCurrent(V, np.full_like(V, i))


def resistor(r):
    return sw.ReadCurrent(V, V / r)


# known answers

def test_constant_current_gives_i_t_over_c():
    result = sw.swing(constant(20e-6), 40e-15, 0.5e-9, VDD)
    assert result.swing == pytest.approx(20e-6 * 0.5e-9 / 40e-15, rel=1e-9)
    assert result.v_end == pytest.approx(VDD - 0.25, rel=1e-9)


def test_zero_current_gives_zero_swing():
    result = sw.swing(constant(0.0), 40e-15, 0.5e-9, VDD)
    assert result.swing == pytest.approx(0.0, abs=1e-12)
    assert result.sensitivity == pytest.approx(0.0, abs=1e-12)


def test_twice_the_capacitance_halves_the_swing():
    single = sw.swing(constant(20e-6), 40e-15, 0.5e-9, VDD).swing
    double = sw.swing(constant(20e-6), 80e-15, 0.5e-9, VDD).swing
    assert double == pytest.approx(single / 2, rel=1e-9)
    assert single == pytest.approx(0.25, rel=1e-9)


def test_zero_tap_gives_zero_swing():
    assert sw.swing(constant(20e-6), 40e-15, 0.0, VDD).swing == 0.0


def test_resistive_cell_decays_exponentially():
    # I = V / R: V(t) = VDD exp(-t / RC); 20 kohm x 40 fF = 0.8 ns
    r, c, t = 20e3, 40e-15, 0.4e-9
    result = sw.swing(resistor(r), c, t, VDD)
    assert result.swing == pytest.approx(VDD * (1 - math.exp(-t / (r * c))), rel=1e-6)
    assert result.sensitivity == pytest.approx(t * result.v_end / r / c, rel=1e-6)


def test_precharge_lift_delays_the_swing():
    # from 10 mV above VDD with a constant current, the swing is 10 mV less
    result = sw.swing(constant(20e-6), 40e-15, 0.5e-9, VDD, v_pre=VDD + 0.01)
    assert result.swing == pytest.approx(0.24, rel=1e-9)


def test_sigma_scales_with_the_current_spread():
    # constant current: the swing is proportional to I, so sigma_swing / swing = sigma_I / I
    result = sw.swing(constant(20e-6), 40e-15, 0.5e-9, VDD)
    assert sw.swing_sigma(result, 0.05) == pytest.approx(0.05 * 0.25, rel=1e-9)
    assert sw.swing_sigma(result, 0.10) == pytest.approx(2 * sw.swing_sigma(result, 0.05))


def test_bad_parameters_fail():
    with pytest.raises(sw.SwingDataError, match="C_BL"):
        sw.swing(constant(20e-6), 0.0, 0.5e-9, VDD)
    with pytest.raises(sw.SwingDataError, match="t_tap"):
        sw.swing(constant(20e-6), 40e-15, -1e-12, VDD)


def test_crossing_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert sw.crossing(t, v, 0.5, rising=True) == pytest.approx(0.5)
    assert sw.crossing(t, v, 0.5, rising=False) == pytest.approx(1.5)
    assert sw.crossing(t, v, 2.0, rising=True) is None


# the fits on synthetic ngspice output (tests/cases/swing_*.txt: I = V / 20 kohm at 1.2 V and
# V / 25 kohm at 1.0 V; t_tap 0.3 and 2.0 ns; 30 uA into 40 and 50 fF from 10 mV above VDD)

def test_read_current_fit():
    curve = sw.read_current_file(os.path.join(CASES, "swing_read_current_ok.txt"),
                                 "v_bl_fast", "i_rd_fast", "q_fast", 1.2)
    assert curve.i_rd[-1] == pytest.approx(60e-6, rel=1e-6)
    assert np.interp(0.6, curve.v_bl, curve.i_rd) == pytest.approx(30e-6, rel=1e-6)
    low = sw.read_current_file(os.path.join(CASES, "swing_read_current_ok.txt"),
                               "v_bl_low", "i_rd_low", "q_low", 1.0)
    assert low.i_rd[-1] == pytest.approx(40e-6, rel=1e-6)


@pytest.mark.parametrize("mode, vdd, t_tap, c_bl", [("fast", 1.2, 0.3e-9, 40e-15),
                                                     ("low", 1.0, 2.0e-9, 50e-15)])
def test_block_fits(mode, vdd, t_tap, c_bl):
    data = read_wrdata(os.path.join(CASES, "swing_blocks_ok.txt"),
                       [f"dwl_{mode}", f"sae_{mode}", f"bl_{mode}"])
    t = data["time"]
    assert sw.tap_delay(t, data[f"dwl_{mode}"], data[f"sae_{mode}"], vdd) == \
        pytest.approx(t_tap, rel=1e-6)
    assert sw.bitline_cap(t, data[f"bl_{mode}"], 30e-6, vdd) == pytest.approx(c_bl, rel=1e-6)
    assert sw.released_level(t, data[f"bl_{mode}"], 1.45e-9, vdd) == \
        pytest.approx(vdd + 0.01, abs=1e-9)


def test_fitted_model_swing():
    # the synthetic fast mode: constant 60 uA from VDD + 10 mV down to VDD (0.2/30 ns at
    # 40 fF), then an exponential decay with RC = 0.8 ns for the rest of t_tap
    curve = sw.read_current_file(os.path.join(CASES, "swing_read_current_ok.txt"),
                                 "v_bl_fast", "i_rd_fast", "q_fast", 1.2)
    result = sw.swing(curve, 40e-15, 0.3e-9, 1.2, v_pre=1.21)
    t_flat = 40e-15 * 0.01 / 60e-6
    expected = 1.2 * (1 - math.exp(-(0.3e-9 - t_flat) / 0.8e-9))
    assert result.swing == pytest.approx(expected, rel=1e-3)


# missing or garbled simulator output

def test_missing_output_fails():
    with pytest.raises(MarginDataError, match="missing"):
        sw.read_current_file(os.path.join(CASES, "swing_no_such_file.txt"),
                             "v_bl_fast", "i_rd_fast", "q_fast", 1.2)


def test_garbled_output_fails():
    with pytest.raises(MarginDataError, match="not a number"):
        sw.read_current_file(os.path.join(CASES, "swing_read_current_garbled.txt"),
                             "v_bl_fast", "i_rd_fast", "q_fast", 1.2)


def test_missing_column_fails():
    with pytest.raises(MarginDataError, match="column"):
        sw.read_current_file(os.path.join(CASES, "swing_read_current_ok.txt"),
                             "v_bl_fast", "i_rd_typo", "q_fast", 1.2)


def test_short_sweep_fails():
    with pytest.raises(sw.SwingDataError, match="sweep ran"):
        sw.read_current_file(os.path.join(CASES, "swing_read_current_short.txt"),
                             "v_bl_fast", "i_rd_fast", "q_fast", 1.2)


def test_flipped_cell_fails():
    with pytest.raises(sw.SwingDataError, match="lost its 0"):
        sw.read_current_file(os.path.join(CASES, "swing_read_current_flipped.txt"),
                             "v_bl_fast", "i_rd_fast", "q_fast", 1.2)


def test_sae_that_never_rises_fails():
    data = read_wrdata(os.path.join(CASES, "swing_blocks_nosae.txt"), ["dwl_fast", "sae_fast"])
    with pytest.raises(sw.SwingDataError, match="SAE never rose"):
        sw.tap_delay(data["time"], data["dwl_fast"], data["sae_fast"], 1.2)


def test_bitline_that_does_not_fall_fails():
    t = np.linspace(0.0, 5e-9, 101)
    with pytest.raises(sw.SwingDataError, match="did not fall"):
        sw.bitline_cap(t, np.full_like(t, 1.2), 30e-6, 1.2)
