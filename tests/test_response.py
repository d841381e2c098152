# ==============================================================================
# test_response.py  Transimpedance, noise and loop-gain figures
# ==============================================================================
import itertools

import numpy as np
import pytest
from scipy.optimize import brentq

from ginslice import MeasureError
from ginslice.response import (input_noise, integrated_noise, low_end_gain, phase_margin,
                               return_ratio, slice_figures, transimpedance_figures,
                               worst_transimpedance)

FREQUENCY = np.logspace(4, 10, 601)


def transimpedance(frequency=FREQUENCY, gain=2818.0, low=0.5e6, natural=500e6, quality=1.0):
    """One-pole high-pass times a second-order low-pass."""
    s = 1j * frequency
    high_pass = (s / low) / (1 + s / low) if low else 1.0
    low_pass = 1 / (1 + s / (quality * natural) + (s / natural) ** 2)
    return np.abs(gain * high_pass * low_pass)


def second_order_bandwidth(natural, quality):
    """-3 dB point of 1/(1 - x^2 + jx/Q), x = f/f0."""
    b = 2 - 1 / quality**2
    return natural * np.sqrt((b + np.sqrt(b**2 + 4)) / 2)


def exact_corner(low, high, **shape):
    """Frequency between low and high where the exact response is 3 dB under 20 MHz."""
    def level(frequency):
        return 20 * np.log10(transimpedance(np.array([frequency]), **shape)[0])

    threshold = level(20e6) - 3
    return brentq(lambda frequency: level(frequency) - threshold, low, high, xtol=1e-3)


def second_order_peaking(quality):
    return 20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality**2)))


# ------------------------------------------------------------------------------
# Transimpedance
# ------------------------------------------------------------------------------
def test_peaked_response_gives_known_figures():
    figures = transimpedance_figures(FREQUENCY, transimpedance(quality=1.0))
    assert figures["zt_dbohm"] == pytest.approx(20 * np.log10(2818), abs=0.02)
    assert figures["bw_mhz"] == pytest.approx(second_order_bandwidth(500, 1.0), rel=3e-3)
    assert figures["flow_mhz"] == pytest.approx(0.5, rel=5e-3)
    assert figures["flow_mhz"] * 1e6 == pytest.approx(exact_corner(1e5, 20e6), rel=2e-4)
    assert figures["bw_mhz"] * 1e6 == pytest.approx(exact_corner(20e6, 5e9), rel=2e-4)
    assert figures["peaking_db"] == pytest.approx(second_order_peaking(1.0), abs=0.02)


def test_flat_response_has_no_peaking():
    quality = 1 / np.sqrt(2)
    figures = transimpedance_figures(FREQUENCY, transimpedance(natural=400e6, quality=quality))
    assert figures["bw_mhz"] == pytest.approx(400, rel=3e-3)
    assert figures["peaking_db"] < 0.01


def test_midband_is_read_at_20_mhz():
    # a step of 1 dB at 50 MHz must not move the midband figure
    magnitude = transimpedance() * np.where(FREQUENCY > 50e6, 10 ** (1 / 20), 1.0)
    figures = transimpedance_figures(FREQUENCY, magnitude)
    assert figures["zt_dbohm"] == pytest.approx(20 * np.log10(2818), abs=0.02)
    assert figures["peaking_db"] == pytest.approx(1 + second_order_peaking(1.0), abs=0.05)


def test_sweep_without_roll_off_has_no_bandwidth():
    frequency = FREQUENCY[FREQUENCY <= 300e6]
    figures = transimpedance_figures(frequency, transimpedance(frequency))
    assert isinstance(figures["bw_mhz"], MeasureError)
    assert "no -3 dB point" in str(figures["bw_mhz"])
    assert figures["flow_mhz"] == pytest.approx(0.5, rel=5e-3)


def test_response_without_high_pass_has_no_low_cut_off():
    figures = transimpedance_figures(FREQUENCY, transimpedance(low=0))
    assert isinstance(figures["flow_mhz"], MeasureError)
    assert "no low cut-off" in str(figures["flow_mhz"])
    assert figures["hp_depth_db"] == pytest.approx(0, abs=0.02)


def test_shelf_of_a_dead_loop_is_shallow():
    # a dead loop leaves only a 6 dB shelf, which still has a -3 dB point
    shelf = 1 - 0.5 / (1 + 1j * FREQUENCY / 50e3)
    magnitude = transimpedance(low=0) * np.abs(shelf)
    figures = transimpedance_figures(FREQUENCY, magnitude)
    assert figures["flow_mhz"] < 0.1
    depth = -20 * np.log10(np.abs(1 - 0.5 / (1 + 1j * 10e3 / 50e3)))
    assert figures["hp_depth_db"] == pytest.approx(depth, abs=0.02)
    assert 5 < figures["hp_depth_db"] < 6.1


def test_high_pass_depth_is_read_at_10_khz():
    # 0.5 MHz corner, 34 dB down at 10 kHz
    depth = -20 * np.log10(0.02 / np.sqrt(1 + 0.02**2))
    figures = transimpedance_figures(FREQUENCY, transimpedance())
    assert figures["hp_depth_db"] == pytest.approx(depth, abs=0.02)
    frequency = FREQUENCY[FREQUENCY >= 1e5]
    with pytest.raises(MeasureError, match="misses"):
        transimpedance_figures(frequency, transimpedance(frequency))


def test_sweep_starting_above_midband_fails():
    frequency = FREQUENCY[FREQUENCY > 30e6]
    with pytest.raises(MeasureError, match="misses"):
        transimpedance_figures(frequency, transimpedance(frequency))


def test_zero_magnitude_fails():
    magnitude = transimpedance()
    magnitude[10] = 0
    with pytest.raises(MeasureError, match="not positive"):
        transimpedance_figures(FREQUENCY, magnitude)


# Each set is worst in a different figure
SETS = [
    {"zt_dbohm": 66.5, "flow_mhz": 0.4, "bw_mhz": 610, "peaking_db": 0.2, "hp_depth_db": 40},
    {"zt_dbohm": 69.0, "flow_mhz": 0.9, "bw_mhz": 450, "peaking_db": 0.1, "hp_depth_db": 31},
    {"zt_dbohm": 68.0, "flow_mhz": 0.6, "bw_mhz": 520, "peaking_db": 1.3, "hp_depth_db": 35},
]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_worst_transimpedance_figure_by_figure(order):
    worst = worst_transimpedance([SETS[k] for k in order])
    assert worst == {"zt_dbohm": 66.5, "flow_mhz": 0.9, "bw_mhz": 450, "peaking_db": 1.3,
                     "hp_depth_db": 31}


@pytest.mark.parametrize("missing", range(3))
def test_one_missing_cut_off_leaves_the_worst_missing(missing):
    sets = [dict(figures) for figures in SETS]
    sets[missing]["bw_mhz"] = MeasureError("no -3 dB point in the sweep")
    worst = worst_transimpedance(sets)
    assert isinstance(worst["bw_mhz"], MeasureError)
    assert worst["zt_dbohm"] == 66.5 and worst["flow_mhz"] == 0.9


# ------------------------------------------------------------------------------
# Slice response
# ------------------------------------------------------------------------------
def test_slice_response_gives_known_figures():
    figures = slice_figures(FREQUENCY, transimpedance(gain=5000.0, low=0, natural=700e6))
    assert figures["zs_dbohm"] == pytest.approx(20 * np.log10(5000), abs=0.02)
    assert figures["bw_mhz"] == pytest.approx(second_order_bandwidth(700, 1.0), rel=3e-3)
    assert figures["peaking_db"] == pytest.approx(second_order_peaking(1.0), abs=0.02)


def test_slice_without_roll_off_has_no_bandwidth():
    frequency = FREQUENCY[FREQUENCY <= 300e6]
    figures = slice_figures(frequency, transimpedance(frequency, low=0))
    assert isinstance(figures["bw_mhz"], MeasureError)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
NOISE_FREQUENCY = np.logspace(5, 10, 1001)


def test_white_noise_integrates_over_1_mhz_to_1_ghz():
    density = np.full_like(NOISE_FREQUENCY, 20e-9)
    expected = 20e-9 * np.sqrt(1e9 - 1e6)
    assert integrated_noise(NOISE_FREQUENCY, density) == pytest.approx(expected, rel=1e-9)


def test_rising_noise_integrates_in_closed_form():
    # density k f, so the power integral is k^2 (f2^3 - f1^3) / 3
    k = 1e-17
    density = k * NOISE_FREQUENCY
    expected = k * np.sqrt((1e27 - 1e18) / 3)
    assert integrated_noise(NOISE_FREQUENCY, density) == pytest.approx(expected, rel=1e-3)


def test_input_noise_divides_by_midband_transimpedance():
    density = np.full_like(NOISE_FREQUENCY, 20e-9)
    magnitude = transimpedance(gain=1000.0)
    expected = 20e-9 * np.sqrt(1e9 - 1e6) / 1000 * 1e6
    result = input_noise(NOISE_FREQUENCY, density, FREQUENCY, magnitude)
    assert result == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("low, high", [(2e6, 1e10), (1e5, 0.9e9)])
def test_noise_sweep_short_of_the_band_fails(low, high):
    frequency = np.logspace(np.log10(low), np.log10(high), 200)
    with pytest.raises(MeasureError, match="does not cover"):
        integrated_noise(frequency, np.full_like(frequency, 1e-9))


def test_negative_noise_density_fails():
    density = np.full_like(NOISE_FREQUENCY, 1e-9)
    density[500] = -1e-9
    with pytest.raises(MeasureError, match="negative"):
        integrated_noise(NOISE_FREQUENCY, density)


# ------------------------------------------------------------------------------
# Loop gain from the probe runs
# ------------------------------------------------------------------------------
LOOP_FREQUENCY = np.logspace(3, 11, 801)


def probe_columns(gain, input_impedance, output_impedance):
    """Both probe runs around an amplifier -gain from b to a.

    b is loaded by input_impedance and a is driven through output_impedance,
    so the return ratio is gain * Zin / (Zin + Zout).
    """
    vb1 = -1 / (gain + output_impedance / input_impedance + 1)
    va1 = vb1 + 1
    ip1 = vb1 / input_impedance
    v2 = 1 / (1 / input_impedance + (1 + gain) / output_impedance)
    ip2 = -(1 + gain) * v2 / output_impedance
    columns = {}
    for name, value in (("va1", va1), ("vb1", vb1), ("ip1", ip1),
                        ("va2", v2), ("vb2", v2), ("ip2", ip2)):
        value = np.broadcast_to(value, LOOP_FREQUENCY.shape)
        columns[f"{name}_re"], columns[f"{name}_im"] = value.real, value.imag
    return columns


def two_pole(dc_gain, first, second, frequency=LOOP_FREQUENCY):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(dc_gain, first, second):
    """Unity crossing and phase margin of a two-pole loop in closed form."""
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - dc_gain**2
    crossover = np.sqrt((-b + np.sqrt(b**2 - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    return margin, crossover


def test_return_ratio_of_a_loaded_amplifier():
    gain = two_pole(200, 1e6, 200e6)
    input_impedance = 1 / (1 / 5e3 + 1j * 2 * np.pi * LOOP_FREQUENCY * 2e-12)
    output_impedance = 2e3
    expected = gain * input_impedance / (input_impedance + output_impedance)
    ratio = return_ratio(probe_columns(gain, input_impedance, output_impedance))
    assert np.allclose(ratio, expected, rtol=1e-9)


def test_probe_runs_give_known_phase_margin():
    # equal Zin and Zout halve the amplifier gain of 200
    columns = probe_columns(two_pole(200, 1e6, 200e6), 3e3, 3e3)
    margin, crossover = phase_margin(LOOP_FREQUENCY, return_ratio(columns))
    expected_margin, expected_crossover = two_pole_margin(100, 1e6, 200e6)
    assert 40 < expected_margin < 70
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert crossover == pytest.approx(expected_crossover, rel=2e-3)


def test_integrator_loop_margin():
    second = 50e6
    crossover = second * np.tan(np.radians(30))
    scale = crossover * np.sqrt(1 + (crossover / second) ** 2)
    ratio = scale / (1j * LOOP_FREQUENCY * (1 + 1j * LOOP_FREQUENCY / second))
    margin, found = phase_margin(LOOP_FREQUENCY, ratio)
    assert margin == pytest.approx(60, abs=0.1)
    assert found == pytest.approx(crossover, rel=2e-3)


def test_positive_feedback_has_no_margin():
    columns = probe_columns(-two_pole(200, 1e6, 200e6), 3e3, 3e3)
    margin, _ = phase_margin(LOOP_FREQUENCY, return_ratio(columns))
    assert margin < 0


def crossing_twice(first_phase, second_phase):
    """Loop gain falling through unity at 1 MHz and at 100 MHz."""
    log_frequency = np.log10(LOOP_FREQUENCY)
    level = np.interp(log_frequency, [3, 6, 7, 8, 11], [20, 0, 10, 0, -60])
    level = np.where(np.isclose(log_frequency, 6) | np.isclose(log_frequency, 8), -0.01, level)
    phase = np.where(log_frequency < 7, first_phase, second_phase)
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_phase, second_phase, worst, frequency",
                         [(-120, -150, 30, 1e8), (-150, -120, 30, 1e6)])
def test_margin_is_the_worst_crossing_either_order(first_phase, second_phase, worst, frequency):
    margin, crossover = phase_margin(LOOP_FREQUENCY, crossing_twice(first_phase, second_phase))
    assert margin == pytest.approx(worst, abs=1e-6)
    assert crossover == pytest.approx(frequency, rel=0.02)


@pytest.mark.parametrize("dc_gain", [0.5, 1e9])
def test_loop_gain_without_crossover_fails(dc_gain):
    with pytest.raises(MeasureError, match="never falls through unity"):
        phase_margin(LOOP_FREQUENCY, two_pole(dc_gain, 1e6, 1e15))


@pytest.mark.parametrize("dc_gain", [0.5, 200])
def test_low_end_gain_is_read_at_the_first_frequency(dc_gain):
    ratio = two_pole(dc_gain, 1e6, 200e6)
    assert low_end_gain(ratio) == pytest.approx(20 * np.log10(dc_gain), abs=1e-3)


def test_reversed_voltage_probe_fails():
    columns = probe_columns(two_pole(200, 1e6, 200e6), 3e3, 3e3)
    for part in ("re", "im"):
        columns[f"va1_{part}"], columns[f"vb1_{part}"] = columns[f"vb1_{part}"], columns[f"va1_{part}"]
    with pytest.raises(MeasureError, match="unit drive"):
        return_ratio(columns)


def test_current_run_with_unequal_probe_ends_fails():
    columns = probe_columns(two_pole(200, 1e6, 200e6), 3e3, 3e3)
    columns["vb2_re"] = columns["vb2_re"] + 0.01
    with pytest.raises(MeasureError, match="differ"):
        return_ratio(columns)
