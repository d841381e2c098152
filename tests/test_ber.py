# ==============================================================================
# test_ber.py  Q factor, bit error ratio and sensitivity
# ==============================================================================
import itertools
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from ginslice import MeasureError
from ginslice.ber import (ber_from_q, bit_error_ratio, decision_cursors, eye_levels,
                          eye_opening, noiseless_sensitivity, optical_currents,
                          output_sigma, periodic_cursors, q_from_ber, read_spectrum,
                          sensitivity, worst_ber)
from ginslice.prbs import pattern

CASES = Path(__file__).resolve().parent / "cases"
PULSES = np.loadtxt(CASES / "ber_pulse.txt")
CENTRE = 1

# Every one and every zero sees both neighbours of the other value at least once
BITS = np.array([1, 1, 0, 1, 0, 0, 1, 0])

# Inner half-eye at 1 A average of the centre phase, pre 200, main 1600 and
# post 400 V/A: (1600 - 200 - 400) (ER - 1) / (ER + 1)
CENTRE_HALF_EYE = 1000 * 9 / 11


def power_dbm(current):
    return 10 * np.log10(current / 0.42 / 1e-3)


# ------------------------------------------------------------------------------
# Noiseless eye
# ------------------------------------------------------------------------------
def test_cursors_fold_onto_the_period():
    cursors = periodic_cursors(np.arange(1.0, 21.0), 8)
    assert list(cursors) == [27, 30, 33, 36, 18, 20, 22, 24]


def test_main_cursor_comes_first():
    assert list(periodic_cursors(PULSES[CENTRE], 8)) == [0, 200, 1600, 400, 0, 0, 0, 0]
    assert list(decision_cursors(PULSES[CENTRE], 8)) == [1600, 400, 0, 0, 0, 0, 0, 200]


def test_eye_levels_of_a_short_pattern():
    zero, one = optical_currents(55e-6, 10)
    assert (zero, one) == pytest.approx((10e-6, 100e-6), rel=1e-12)
    currents = np.where(BITS == 1, one, zero)
    levels = eye_levels(currents, decision_cursors(PULSES[CENTRE], 8))
    # 1600 i[n] + 400 i[n-1] + 200 i[n+1], i in uA, levels in mV
    expected = [160 + 4 + 20, 160 + 40 + 2, 16 + 40 + 20, 160 + 4 + 2,
                16 + 40 + 2, 16 + 4 + 20, 160 + 4 + 2, 16 + 40 + 20]
    assert levels * 1e3 == pytest.approx(expected, abs=1e-9)
    assert eye_opening(levels, BITS) == pytest.approx(0.166 - 0.076, abs=1e-12)


def test_noiseless_sensitivity_of_the_centre_phase():
    result = noiseless_sensitivity(PULSES, BITS, 2.5e-3)
    # 2.5 mV / (1000 V/A 9/11) = 3.0556 uA, 7.275 uW
    assert result["current_ua"] == pytest.approx(3.0556, abs=1e-4)
    assert result["power_dbm"] == pytest.approx(-21.382, abs=1e-3)
    assert result["phase"] == CENTRE


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_best_phase_in_any_row_order(order):
    result = noiseless_sensitivity(PULSES[list(order)], BITS, 2.5e-3)
    assert result["phase"] == order.index(CENTRE)
    assert result["current_ua"] == pytest.approx(3.0556, abs=1e-4)


def test_threshold_at_the_mean_limits_an_off_centre_eye():
    # three ones and a zero put the mean a quarter swing under the ones
    bits = np.array([1, 1, 1, 0])
    result = noiseless_sensitivity([[0, 1000, 0]], bits, 2.5e-3)
    assert result["current_ua"] == pytest.approx(2.5e-3 / (1000 * 0.25 * 18 / 11) * 1e6)


def test_high_pass_tail_folds_to_a_level_free_eye():
    # a tail of -1/300 of the main cursor for 300 bits spans more than two periods
    pulse = np.concatenate(([1000.0], np.full(300, -1000 / 300)))
    cursors = decision_cursors(pulse, 127)
    assert cursors.sum() == pytest.approx(0, abs=1e-9)
    levels = eye_levels(np.where(pattern() == 1, 100e-6, 10e-6), cursors)
    assert np.mean(levels) == pytest.approx(0, abs=1e-12)
    assert eye_opening(levels, pattern()) > 0


# ------------------------------------------------------------------------------
# Closed-form noise
# ------------------------------------------------------------------------------
def test_q_of_1e_12():
    assert q_from_ber(1e-12) == pytest.approx(7.034, abs=5e-4)
    assert ber_from_q(7.034) == pytest.approx(1e-12, rel=2e-3)
    for q in (1.0, 4.75, 7.034, 9.0):
        assert q_from_ber(ber_from_q(q)) == pytest.approx(q, rel=1e-9)


def test_flat_spectrum_gives_known_rms():
    frequency, density = read_spectrum(CASES / "noise_flat.dat")
    assert output_sigma(frequency, density) == pytest.approx(20e-9 * np.sqrt(1e10 - 1e5),
                                                             rel=1e-12)


def test_isi_free_sensitivity_in_closed_form():
    sigma = output_sigma(*read_spectrum(CASES / "noise_flat.dat"))
    gain = 2000.0
    result = sensitivity([[0, gain, 0]], BITS, sigma, 0.0)
    expected = q_from_ber(1e-12) * sigma * 11 / (9 * gain)
    assert result["power_dbm"] == pytest.approx(power_dbm(expected), abs=0.01)
    assert result["current_ua"] == pytest.approx(expected * 1e6, rel=1e-6)
    assert result["q"] == pytest.approx(7.034, abs=5e-4)


def test_ber_of_a_symmetric_eye():
    levels = np.where(BITS == 1, 5e-3, -5e-3)
    assert bit_error_ratio(levels, BITS, 1e-3, 0.0) == pytest.approx(norm.sf(5), rel=1e-9)
    assert bit_error_ratio(levels, BITS, 1e-3, 1e-3) == pytest.approx(
        (norm.sf(4) + norm.sf(6)) / 2, rel=1e-9)


# ------------------------------------------------------------------------------
# Doubled sigma and offset sign
# ------------------------------------------------------------------------------
SIGMA = 1.5e-3
OFFSET = 2.5e-3


def inner_eye_sensitivity(sigma):
    """(Q sigma + offset) / half-eye, with 2 of the 8 bits on the inner eye."""
    q = norm.isf(1e-12 * 8 / 2)
    return power_dbm((q * sigma + OFFSET) / CENTRE_HALF_EYE)


def test_doubled_sigma_is_caught():
    single = sensitivity(PULSES, BITS, SIGMA, OFFSET)
    double = sensitivity(PULSES, BITS, 2 * SIGMA, OFFSET)
    assert single["phase"] == double["phase"] == CENTRE
    assert single["power_dbm"] == pytest.approx(inner_eye_sensitivity(SIGMA), abs=0.01)
    assert double["power_dbm"] == pytest.approx(inner_eye_sensitivity(2 * SIGMA), abs=0.01)

    step = inner_eye_sensitivity(2 * SIGMA) - inner_eye_sensitivity(SIGMA)
    assert step > 2
    assert double["power_dbm"] - single["power_dbm"] == pytest.approx(step, abs=0.01)
    assert single["power_dbm"] != pytest.approx(inner_eye_sensitivity(2 * SIGMA), abs=0.5)


def test_q_is_the_inner_eye_not_the_target():
    result = sensitivity(PULSES, BITS, SIGMA, OFFSET)
    assert result["q"] == pytest.approx(norm.isf(4e-12), abs=1e-3)
    assert result["q"] < q_from_ber(1e-12) - 0.05


@pytest.mark.parametrize("bits, worse", [([1, 1, 1, 0], +1), ([1, 0, 0, 0], -1)])
def test_worst_threshold_is_on_the_nearer_side(bits, worse):
    # three ones put the mean near the ones, three zeros near the zeros
    bits = np.array(bits)
    levels = np.where(bits == 1, 10e-3, 0.0)
    mean = np.mean(levels)
    nearer = bit_error_ratio(levels, bits, 1e-3, mean + worse * 1e-3)
    farther = bit_error_ratio(levels, bits, 1e-3, mean - worse * 1e-3)
    assert nearer > 10 * farther
    for sign in (+1, -1):
        assert worst_ber(levels, bits, 1e-3, sign * 1e-3) == pytest.approx(nearer, rel=1e-12)


def test_offset_sign_does_not_change_sensitivity():
    positive = sensitivity(PULSES, BITS, SIGMA, OFFSET)
    negative = sensitivity(PULSES, BITS, SIGMA, -OFFSET)
    assert negative["power_dbm"] == pytest.approx(positive["power_dbm"], abs=1e-9)


def test_without_offset_both_sides_of_the_inner_eye_count():
    result = sensitivity(PULSES, BITS, SIGMA, 0.0)
    expected = power_dbm(norm.isf(1e-12 * 8 / 4) * SIGMA / CENTRE_HALF_EYE)
    assert result["power_dbm"] == pytest.approx(expected, abs=0.01)
    assert inner_eye_sensitivity(SIGMA) - result["power_dbm"] > 0.5


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_missing_spectrum_fails():
    with pytest.raises(MeasureError, match="noise_absent.dat: file missing"):
        read_spectrum(CASES / "noise_absent.dat")


@pytest.mark.parametrize("name, message", [
    ("noise_empty.dat", "file empty"),
    ("noise_truncated.dat", "line 5 has 1 fields"),
    ("noise_wrong_vector.dat", "column onoise missing"),
])
def test_broken_spectrum_fails(name, message):
    with pytest.raises(MeasureError, match=f"{name}: {message}"):
        read_spectrum(CASES / name)


@pytest.mark.parametrize("sigma", [0.0, -1e-3])
def test_sigma_not_positive_fails(sigma):
    levels = np.where(BITS == 1, 5e-3, -5e-3)
    with pytest.raises(MeasureError, match="not positive"):
        bit_error_ratio(levels, BITS, sigma, 0.0)
    with pytest.raises(MeasureError, match="not positive"):
        sensitivity(PULSES, BITS, sigma, OFFSET)


def test_eye_closed_by_isi_fails():
    with pytest.raises(MeasureError, match="closed by intersymbol interference"):
        sensitivity([[0, 700, 1000, 500]], BITS, SIGMA, OFFSET)
    with pytest.raises(MeasureError, match="closed by intersymbol interference"):
        noiseless_sensitivity([[0, 700, 1000, 500]], BITS, OFFSET)


def test_negative_noise_density_fails():
    with pytest.raises(MeasureError, match="negative"):
        output_sigma(np.array([1e6, 1e7]), np.array([1e-9, -1e-9]))
