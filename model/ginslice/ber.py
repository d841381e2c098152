# ==============================================================================
# ber.py  Q factor, bit error ratio and sensitivity
# ==============================================================================
import numpy as np
from scipy.optimize import brentq
from scipy.special import erfc, erfcinv, log_ndtr, logsumexp

from ginslice import MeasureError
from ginslice.datafile import read

RESPONSIVITY = 0.42
EXTINCTION_RATIO = 10.0
TARGET_BER = 1e-12
MILLIWATT = 1e-3
DOUBLINGS = 60


# ------------------------------------------------------------------------------
# Q factor and BER
# ------------------------------------------------------------------------------
def ber_from_q(q):
    """BER = erfc(Q / sqrt 2) / 2."""
    return 0.5 * erfc(np.asarray(q) / np.sqrt(2))


def q_from_ber(ber):
    """Q = sqrt 2 erfcinv(2 BER)."""
    ber = np.asarray(ber, dtype=float)
    if np.any((ber <= 0) | (ber >= 1)):
        raise MeasureError(f"BER {ber} is not between 0 and 1")
    return np.sqrt(2) * erfcinv(2 * ber)


# ------------------------------------------------------------------------------
# Eye of the periodic pattern
# ------------------------------------------------------------------------------
def periodic_cursors(pulse, period_bits):
    """cursor[j] = sum of pulse[k] over k = j mod period_bits."""
    pulse = np.asarray(pulse, dtype=float)
    periods = -(-len(pulse) // period_bits)
    padded = np.zeros(periods * period_bits)
    padded[:len(pulse)] = pulse
    return padded.reshape(periods, period_bits).sum(axis=0)


def decision_cursors(pulse, period_bits):
    """Periodic cursors turned so that the main cursor comes first.

    The largest cursor is taken as the main one, so levels[n] of eye_levels is
    the decision on bit n, and a pre-cursor lands at the end of the period.
    """
    cursors = periodic_cursors(pulse, period_bits)
    main = int(np.argmax(cursors))
    if cursors[main] <= 0:
        raise MeasureError("pulse response has no positive cursor")
    return np.roll(cursors, -main)


def eye_levels(currents, cursors):
    """y[n] = sum over k of current[k] cursor[(n - k) mod N]."""
    currents = np.asarray(currents, dtype=float)
    cursors = np.asarray(cursors, dtype=float)
    if len(currents) != len(cursors):
        raise MeasureError(f"{len(currents)} bits against {len(cursors)} cursors")
    bit = np.arange(len(currents))
    return cursors[(bit[:, None] - bit[None, :]) % len(bit)] @ currents


def optical_currents(average_current, extinction_ratio):
    """Zero and one photocurrents, I1 = ER I0 and (I0 + I1) / 2 = average."""
    if extinction_ratio <= 1:
        raise MeasureError(f"extinction ratio {extinction_ratio} is not above 1")
    zero = 2 * average_current / (1 + extinction_ratio)
    return zero, extinction_ratio * zero


def bit_currents(bits, average_current, extinction_ratio):
    zero, one = optical_currents(average_current, extinction_ratio)
    return np.where(np.asarray(bits) == 1, one, zero)


def split_levels(levels, bits):
    """Levels of the ones and of the zeros."""
    levels, bits = np.asarray(levels, dtype=float), np.asarray(bits)
    if len(levels) != len(bits):
        raise MeasureError(f"{len(levels)} levels against {len(bits)} bits")
    ones, zeros = levels[bits == 1], levels[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasureError("pattern lacks ones or zeros")
    return ones, zeros


def eye_opening(levels, bits):
    """Lowest one less highest zero, negative when the eye is closed."""
    ones, zeros = split_levels(levels, bits)
    return ones.min() - zeros.max()


def half_eye(levels, bits):
    """Inner half-eye about the mean of the levels, where the threshold sits.

    It is half the eye opening when the eye is centred on that mean, and the
    nearer side otherwise.
    """
    ones, zeros = split_levels(levels, bits)
    mean = np.mean(levels)
    return min(ones.min() - mean, mean - zeros.max())


# ------------------------------------------------------------------------------
# Error ratio with Gaussian noise
# ------------------------------------------------------------------------------
def log_bit_error_ratio(levels, bits, sigma, threshold):
    """Natural log of bit_error_ratio, finite far below the smallest double."""
    if not sigma > 0:
        raise MeasureError(f"noise sigma {sigma} is not positive")
    ones, zeros = split_levels(levels, bits)
    q = np.concatenate(((ones - threshold) / sigma, (threshold - zeros) / sigma))
    return logsumexp(log_ndtr(-q)) - np.log(len(q))


def bit_error_ratio(levels, bits, sigma, threshold):
    """Mean over the bits of Q((one - threshold) / sigma) and Q((threshold - zero) / sigma)."""
    return np.exp(log_bit_error_ratio(levels, bits, sigma, threshold))


def log_worst_ber(levels, bits, sigma, offset):
    mean = np.mean(levels)
    return max(log_bit_error_ratio(levels, bits, sigma, mean + offset),
               log_bit_error_ratio(levels, bits, sigma, mean - offset))


def worst_ber(levels, bits, sigma, offset):
    """The worse BER of the thresholds at the mean of the levels plus and minus offset."""
    return np.exp(log_worst_ber(levels, bits, sigma, offset))


# ------------------------------------------------------------------------------
# Sensitivity
# ------------------------------------------------------------------------------
def power_dbm(current, responsivity):
    return 10 * np.log10(current / responsivity / MILLIWATT)


def unit_levels(pulses, bits, extinction_ratio):
    """Eye levels at each sampling phase for an average photocurrent of 1 A."""
    pulses = np.atleast_2d(np.asarray(pulses, dtype=float))
    currents = bit_currents(bits, 1.0, extinction_ratio)
    return [eye_levels(currents, decision_cursors(row, len(bits))) for row in pulses]


def sensitivity(pulses, bits, sigma, offset, responsivity=RESPONSIVITY,
                extinction_ratio=EXTINCTION_RATIO, target=TARGET_BER):
    """Average power at which the best phase's worst_ber equals target.

    pulses holds one row per sampling phase, each the pulse response in V per A
    sampled once per unit interval. The levels scale with the average current,
    so the root is searched in log current on log BER.
    """
    if not 0 < target < 0.5:
        raise MeasureError(f"target BER {target} is not between 0 and 0.5")
    if not sigma > 0:
        raise MeasureError(f"noise sigma {sigma} is not positive")
    phases = unit_levels(pulses, bits, extinction_ratio)
    halves = [half_eye(levels, bits) for levels in phases]
    if max(halves) <= 0:
        raise MeasureError("eye closed by intersymbol interference at every phase")

    def excess(log_current):
        current = np.exp(log_current)
        worst = min(log_worst_ber(current * levels, bits, sigma, offset) for levels in phases)
        return worst - np.log(target)

    # bracket by doublings from the inner-eye estimate
    start = np.log((q_from_ber(target) * sigma + abs(offset)) / max(halves))
    low = high = start
    for _ in range(DOUBLINGS):
        if excess(low) > 0:
            break
        low -= np.log(2)
    else:
        raise MeasureError("BER stays below target at every power tried")
    for _ in range(DOUBLINGS):
        if excess(high) < 0:
            break
        high += np.log(2)
    else:
        raise MeasureError(f"BER stays above {target:.3g} up to "
                           f"{power_dbm(np.exp(high), responsivity):.1f} dBm")

    current = np.exp(brentq(excess, low, high, xtol=1e-9))
    best = int(np.argmin([log_worst_ber(current * levels, bits, sigma, offset)
                          for levels in phases]))
    return {
        "power_dbm": float(power_dbm(current, responsivity)),
        "current_ua": float(current * 1e6),
        "phase": best,
        "q": float((current * halves[best] - abs(offset)) / sigma),
    }


def noiseless_sensitivity(pulses, bits, offset, responsivity=RESPONSIVITY,
                          extinction_ratio=EXTINCTION_RATIO):
    """Average power at which the best phase's inner half-eye equals the offset."""
    if offset == 0:
        raise MeasureError("zero offset: the noiseless eye has no power limit")
    halves = [half_eye(levels, bits) for levels in unit_levels(pulses, bits, extinction_ratio)]
    best = int(np.argmax(halves))
    if halves[best] <= 0:
        raise MeasureError("eye closed by intersymbol interference at every phase")
    current = abs(offset) / halves[best]
    return {
        "power_dbm": float(power_dbm(current, responsivity)),
        "current_ua": float(current * 1e6),
        "phase": best,
    }


# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------
def read_spectrum(path):
    """Frequency and output noise density in V/sqrt(Hz) of a .noise run."""
    data = read(path, ["onoise"], scale="frequency")
    return data["frequency"], data["onoise"]


def output_sigma(frequency, density):
    """RMS output noise over the whole band (trapezoid of density squared)."""
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    return np.sqrt(np.trapezoid(density**2, frequency))
