# ==============================================================================
# test_fit.py  Rational fits, step and pulse responses
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from ginslice import MeasureError
from ginslice.fit import Rational, fit, read_response

CASES = Path(__file__).resolve().parent / "cases"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_fit_cases", CASES / "make_fit_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = load_generator()
RT = GENERATOR.TRANSIMPEDANCE
W0 = 2 * np.pi * GENERATOR.NATURAL_FREQUENCY
Q = GENERATOR.QUALITY


def natural_and_quality(pole):
    """w0 and Q of a complex pole pair."""
    return abs(pole), abs(pole) / (-2 * pole.real)


def two_pole():
    """RT w0^2 / (s^2 + s w0/Q + w0^2) from its closed-form poles."""
    damping = 1 / (2 * Q)
    pole = W0 * (-damping + 1j * np.sqrt(1 - damping**2))
    return Rational([], [pole, pole.conjugate()], RT * W0**2)


def two_pole_step(time):
    damping = 1 / (2 * Q)
    ringing = W0 * np.sqrt(1 - damping**2)
    decay = np.exp(-damping * W0 * time)
    shape = np.cos(ringing * time) + damping / np.sqrt(1 - damping**2) * np.sin(ringing * time)
    return np.where(time >= 0, RT * (1 - decay * shape), 0.0)


def area(rational, width, stop):
    return quad(lambda t: rational.pulse_response(width, t), 0, stop,
                points=[width], limit=400, epsabs=0, epsrel=1e-11)[0]


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(GENERATOR.cases()))
def test_case_file_is_current_and_small(name):
    text = (CASES / name).read_text()
    assert text == GENERATOR.cases()[name]
    assert len(text) < 20e3


def test_case_files_are_listed():
    listing = (CASES / "README.rst").read_text()
    assert all(name in listing for name in GENERATOR.cases())


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def test_two_pole_fit_recovers_rt_w0_and_q():
    frequency, response = read_response(CASES / "two_pole.dat")
    assert len(frequency) == 101
    result = fit(frequency, response, zeros=0, poles=2)
    assert len(result.zeros) == 0 and len(result.poles) == 2
    natural, quality = natural_and_quality(result.poles[0])
    assert result.dc_gain == pytest.approx(RT, rel=0.01)
    assert natural == pytest.approx(W0, rel=0.01)
    assert quality == pytest.approx(Q, rel=0.01)
    assert result.error < 1e-6


def test_three_pole_fit_recovers_poles_and_zero():
    frequency, response = read_response(CASES / "three_pole.dat")
    result = fit(frequency, response, zeros=1, poles=3)
    real = result.poles[np.argmin(np.abs(result.poles.imag))]
    pair = result.poles[np.argmax(result.poles.imag)]
    assert real.real == pytest.approx(-2 * np.pi * GENERATOR.EXTRA_POLE, rel=0.01)
    assert natural_and_quality(pair) == pytest.approx((W0, Q), rel=0.01)
    assert result.zeros[0].real == pytest.approx(-2 * np.pi * GENERATOR.ZERO, rel=0.01)
    assert abs(result.zeros[0].imag) < 1e-6 * abs(result.zeros[0])
    assert result.dc_gain == pytest.approx(RT, rel=0.01)


def test_fit_short_of_its_tolerance_fails():
    frequency, response = read_response(CASES / "three_pole.dat")
    with pytest.raises(MeasureError, match="misses the data"):
        fit(frequency, response, zeros=0, poles=1)


def test_fewer_points_than_unknowns_fail():
    frequency, response = read_response(CASES / "two_pole.dat")
    with pytest.raises(MeasureError, match="3 points for 4 unknowns"):
        fit(frequency[:3], response[:3], zeros=1, poles=2)


def test_non_finite_data_fails():
    frequency, response = read_response(CASES / "two_pole.dat")
    response[40] = np.nan
    with pytest.raises(MeasureError, match="NaN or infinite"):
        fit(frequency, response, zeros=0, poles=2)


def test_right_half_plane_pole_fails():
    frequency = np.logspace(5, 10, 101)
    unstable = 1 / (1 - 1j * frequency / 1e8)
    with pytest.raises(MeasureError, match="left half-plane"):
        fit(frequency, unstable, zeros=0, poles=1)


def test_weights_leave_an_exact_fit_unchanged():
    frequency, response = read_response(CASES / "two_pole.dat")
    weight = np.where(frequency > 1e9, 10.0, 1.0)
    result = fit(frequency, response, zeros=0, poles=2, weight=weight)
    assert natural_and_quality(result.poles[0]) == pytest.approx((W0, Q), rel=1e-6)


# ------------------------------------------------------------------------------
# Step and pulse responses
# ------------------------------------------------------------------------------
def test_one_pole_step_and_pulse():
    a = 2 * np.pi * 500e6
    one_pole = Rational([], [-a], a)
    time = np.linspace(-1e-9, 5e-9, 601)
    expected = np.where(time >= 0, 1 - np.exp(-a * np.maximum(time, 0)), 0.0)
    assert np.allclose(one_pole.step_response(time), expected, rtol=0, atol=1e-9)

    width = 800e-12
    later = np.where(time >= width, 1 - np.exp(-a * np.maximum(time - width, 0)), 0.0)
    assert np.allclose(one_pole.pulse_response(width, time), expected - later, rtol=0, atol=1e-9)
    assert area(one_pole, width, width + 50 / a) == pytest.approx(width, rel=1e-9)


def test_two_pole_step_and_pulse_against_closed_form():
    rational = two_pole()
    assert rational.dc_gain == pytest.approx(RT, rel=1e-12)
    time = np.linspace(-1e-9, 10e-9, 1101)
    assert np.allclose(rational.step_response(time), two_pole_step(time), rtol=0, atol=1e-9 * RT)

    width = 800e-12
    expected = two_pole_step(time) - two_pole_step(time - width)
    assert np.allclose(rational.pulse_response(width, time), expected, rtol=0, atol=1e-9 * RT)
    assert area(rational, width, width + 100 / W0) == pytest.approx(RT * width, rel=1e-9)


def test_fitted_pulse_integral_is_dc_gain_times_width():
    frequency, response = read_response(CASES / "three_pole.dat")
    result = fit(frequency, response, zeros=1, poles=3)
    width = 800e-12
    assert area(result, width, 30e-9) == pytest.approx(result.dc_gain * width, rel=1e-9)


def test_step_needs_a_strictly_proper_response():
    with pytest.raises(MeasureError, match="not strictly proper"):
        Rational([-1e9], [-2e9], 2.0).step_response(np.array([0.0, 1e-9]))


def test_step_needs_distinct_poles():
    with pytest.raises(MeasureError, match="repeated pole"):
        Rational([], [-1e9, -1e9], 1e18).step_response(np.array([0.0, 1e-9]))


def test_pole_without_its_conjugate_fails():
    with pytest.raises(MeasureError, match="not real"):
        Rational([], [-1e9 + 1e9j], 1e9).step_response(np.array([0.0, 1e-9]))


def test_pulse_width_must_be_positive():
    with pytest.raises(MeasureError, match="not positive"):
        two_pole().pulse_response(0.0, np.array([0.0, 1e-9]))


# ------------------------------------------------------------------------------
# Cascade and cut-off
# ------------------------------------------------------------------------------
def test_cascade_is_the_product_of_responses():
    first = two_pole()
    second = Rational([-2 * np.pi * 5e9], [-2 * np.pi * 3e9, -2 * np.pi * 20e9], 2 * np.pi * 12e9)
    frequency = np.logspace(5, 11, 301)
    cascade = first * second
    assert len(cascade.zeros) == 1 and len(cascade.poles) == 4
    expected = first.response(frequency) * second.response(frequency)
    assert np.allclose(cascade.response(frequency), expected, rtol=1e-12, atol=0)
    assert cascade.dc_gain == pytest.approx(first.dc_gain * second.dc_gain, rel=1e-12)
    assert cascade.error is None

    eight = first.scaled(8)
    assert np.allclose(eight.response(frequency), 8 * first.response(frequency), rtol=1e-12)


def test_zero_at_the_origin_gives_no_dc_gain():
    assert Rational([0.0], [-1e6, -1e9], 1e9).dc_gain == 0.0


def closed_form_cutoff(reference):
    """Frequency above reference where the two-pole magnitude is 3 dB under it."""
    def denominator(frequency):
        x = (frequency / GENERATOR.NATURAL_FREQUENCY) ** 2
        return (1 - x) ** 2 + x / Q**2

    c = 10**0.3 * denominator(reference)
    b = 1 / Q**2 - 2
    x = (-b + np.sqrt(b**2 - 4 * (1 - c))) / 2
    return GENERATOR.NATURAL_FREQUENCY * np.sqrt(x)


@pytest.mark.parametrize("reference", [20e6, 1e6])
def test_two_pole_cutoff_against_closed_form(reference):
    expected = closed_form_cutoff(reference)
    assert two_pole().upper_cutoff(reference) == pytest.approx(expected, rel=1e-5)


def test_cutoff_beyond_100_ghz_fails():
    with pytest.raises(MeasureError, match="no -3 dB point"):
        Rational([], [-2 * np.pi * 200e9], 2 * np.pi * 200e9).upper_cutoff()


# ------------------------------------------------------------------------------
# Broken files
# ------------------------------------------------------------------------------
BROKEN = {
    "non_number.dat": "unreadable number",
    "missing_column.dat": "line 4 has 2 fields",
    "no_zim.dat": "column zim missing",
    "not_increasing.dat": "frequency is not increasing",
    "empty.dat": "file empty",
    "absent.dat": "absent.dat: file missing",
}


@pytest.mark.parametrize("name", BROKEN)
def test_broken_file_fails(name):
    with pytest.raises(MeasureError, match=BROKEN[name]):
        read_response(CASES / name)
