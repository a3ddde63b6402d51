"""Bit-error rate of one read: bitline swing at sense enable against sense-amplifier offset.

The amplifier compares BLL (its IN) with the dummy bitline DBL (its REF), which sits dV_ref below
VDD at SAE. Its offset v_os is the IN - REF at which its decision turns from 0 to 1 (sa_offset's
offset_mv). A cell holding 0 has pulled BLL down by the swing, so IN - REF = dV_ref - swing; a
cell holding 1 leaves BLL where the unselected cells' leakage has taken it, VDD - droop, so
IN - REF = dV_ref - droop. Hence

    reading 0 fails when  -v_os > swing - dV_ref
    reading 1 fails when   v_os > dV_ref - droop

The amplifiers kick their inputs as SAE rises. All sixteen REF inputs sit on DBL and one IN on
each BLL, so DBL dips by more than BLL, by the kick imbalance k (model_agree's dbl_dip1_mv less
bll_dip1_mv). The decision is taken while the kick lands, so k is charged in full to reading 0,
whose margin it narrows, and not credited to reading 1, whose margin it widens:

    reading 0 fails when  -v_os > swing - dV_ref - k

Swing, droop and offset are independent and Gaussian, swing ~ N(mu_swing, sigma_swing),
droop ~ N(droop, sigma_droop), v_os ~ N(mu_os, sigma_os), dV_ref fixed:

    BER0 = Phi(-(mu_swing - dV_ref - k + mu_os) / sqrt(sigma_swing^2 + sigma_os^2))
    BER1 = Phi(-(dV_ref - droop - mu_os) / sqrt(sigma_droop^2 + sigma_os^2))

Phi is the standard normal distribution, taken as exp(log_ndtr) so that rates of 1e-12 and far
below come out without underflow (log10 rates are returned as well).

The rate of a mode is the worse of BER0 and BER1. A memory holds whatever its user writes (an
all-zero block is common), so the rate that a word sees is bounded by the worse case, not by the
mean; the mean, the rate for equally likely data, is returned beside it.

The margin that a target rate needs is m = -ndtri(target) x sigma (7.03 sigma for 1e-12).
"""

import math
from collections import namedtuple

import numpy as np
from scipy.special import log_ndtr, ndtri

LN10 = math.log(10.0)

ReadPoint = namedtuple("ReadPoint",
                       "mu_swing sigma_swing dv_ref droop sigma_os sigma_droop mu_os kick",
                       defaults=(0.0, 0.0, 0.0))
ReadBer = namedtuple("ReadBer", "ber ber0 ber1 mean binding log10_ber0 log10_ber1 margin0 margin1")


class BerInputError(ValueError):
    """An input that no read can have: a negative or non-finite spread, a non-finite level."""


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise BerInputError(f"{name} = {value} is not finite")
    return value


def _spread(name, value):
    value = _finite(name, value)
    if value < 0.0:
        raise BerInputError(f"{name} = {value} is negative")
    return value


def log_tail(margin, sigma):
    """ln P(N(0, sigma) > margin), the natural log of the failing tail.

    A spread of 0 leaves a certain outcome: ln 0 = -inf for a positive margin, ln 1 = 0 for a
    negative one, ln 0.5 on the edge.
    """
    margin = _finite("margin", margin)
    sigma = _spread("sigma", sigma)
    if sigma == 0.0:
        if margin > 0.0:
            return -math.inf
        return 0.0 if margin < 0.0 else math.log(0.5)
    return float(log_ndtr(-margin / sigma))


def failure_rate(margin, sigma):
    """P(N(0, sigma) > margin): the rate at which an offset of spread sigma overturns a margin."""
    return math.exp(log_tail(margin, sigma))


def read_ber(point):
    """BER0, BER1 and the mode's rate (the worse of the two) for one ReadPoint."""
    mu_swing = _finite("mu_swing", point.mu_swing)
    dv_ref = _finite("dv_ref", point.dv_ref)
    droop = _finite("droop", point.droop)
    sigma_swing = _spread("sigma_swing", point.sigma_swing)
    sigma_os = _spread("sigma_os", point.sigma_os)
    sigma_droop = _spread("sigma_droop", point.sigma_droop)
    mu_os = _finite("mu_os", point.mu_os)
    kick = _finite("kick", point.kick)

    margin0 = mu_swing - dv_ref - kick + mu_os
    margin1 = dv_ref - droop - mu_os
    ln0 = log_tail(margin0, math.hypot(sigma_swing, sigma_os))
    ln1 = log_tail(margin1, math.hypot(sigma_droop, sigma_os))
    ber0 = math.exp(ln0)
    ber1 = math.exp(ln1)

    binding = "reading 0" if ln0 >= ln1 else "reading 1"
    return ReadBer(ber=max(ber0, ber1), ber0=ber0, ber1=ber1, mean=0.5 * (ber0 + ber1),
                   binding=binding, log10_ber0=ln0 / LN10, log10_ber1=ln1 / LN10,
                   margin0=margin0, margin1=margin1)


def mode_ber(points):
    """{mode: ReadBer} for {mode: ReadPoint} (FAST and LOW, or one corner's modes)."""
    if not points:
        raise BerInputError("no read point given")
    return {mode: read_ber(point) for mode, point in points.items()}


def margin_for(target, sigma):
    """The margin whose failing tail is exactly target, for a total spread sigma."""
    target = _finite("target", target)
    sigma = _spread("sigma", sigma)
    if not 0.0 < target < 0.5:
        raise BerInputError(f"target rate {target} is not between 0 and 0.5")
    return float(-ndtri(target) * sigma)


def ber_curve(margins, sigma):
    """Failing tail against margin, as a numpy array (log_ndtr, so no underflow to 0 early)."""
    sigma = _spread("sigma", sigma)
    margins = np.asarray(margins, dtype=float)
    if sigma == 0.0:
        raise BerInputError("a curve against margin needs a spread above 0")
    return np.exp(log_ndtr(-margins / sigma))
