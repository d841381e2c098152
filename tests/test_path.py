# ==============================================================================
# test_path.py  Receive path composed from fitted blocks
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

from ginslice import MeasureError
from ginslice.fit import Rational
from ginslice.path import (input_noise, loop_high_pass, output_density, pulse_samples,
                           receive_path, slice_parameters)
from ginslice.response import integrated_noise

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import link  # noqa: E402

TWO_PI = 2 * np.pi


def pair(rt, natural, quality, extra=(), zeros=()):
    """R_T / (1 + s/(Q w0) + s^2/w0^2) times real poles at extra and zeros (Hz)."""
    w0 = TWO_PI * natural
    roots = np.roots([1 / w0**2, 1 / (quality * w0), 1])
    poles = np.concatenate((roots, -TWO_PI * np.asarray(extra, dtype=float)))
    zeros = -TWO_PI * np.asarray(zeros, dtype=float)
    return Rational(zeros, poles, (rt * np.prod(-poles) / np.prod(-zeros)).real)


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
def test_slice_parameters_name_the_pair_whichever_order_the_poles_come_in():
    transfer = pair(-5300, 700e6, 0.65, extra=[4e9])
    transfer = Rational([], transfer.poles[::-1], transfer.gain)
    named = slice_parameters(transfer)
    assert named["rt_ohm"] == pytest.approx(-5300)
    assert named["f0_mhz"] == pytest.approx(700)
    assert named["q"] == pytest.approx(0.65)
    assert named["other_poles_mhz"] == pytest.approx([4000])


def test_slice_parameters_of_two_real_poles():
    transfer = Rational([], [-TWO_PI * 200e6, -TWO_PI * 800e6], TWO_PI**2 * 200e6 * 800e6)
    named = slice_parameters(transfer)
    assert named["f0_mhz"] == pytest.approx(400)
    assert named["q"] == pytest.approx(0.4)


def test_loop_high_pass_is_3_db_down_at_its_corner():
    high_pass = loop_high_pass(0.6e6)
    assert abs(high_pass.response(np.array([0.6e6]))[0]) == pytest.approx(2**-0.5)
    assert high_pass.dc_gain == 0
    with pytest.raises(MeasureError):
        loop_high_pass(0.0)


def test_receive_path_keeps_the_slice_gain_times_the_unit_gain():
    path = receive_path(pair(-5000, 700e6, 0.7), Rational([], [-TWO_PI * 1.2e9], 0.8 * TWO_PI * 1.2e9 * -1),
                        loop_high_pass(0.5e6))
    assert abs(path.response(np.array([20e6]))[0]) == pytest.approx(4000, rel=2e-3)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def test_eight_uncorrelated_slices_add_in_power():
    frequency = np.logspace(6, 9, 31)
    unit = Rational([], [-1e15], 0.5e15)
    density = output_density(frequency, np.full(31, 10e-9), unit, loop_high_pass(1.0))
    assert density == pytest.approx(np.sqrt(8) * 0.5 * 10e-9, rel=1e-6)


def test_input_noise_divides_by_the_midband_gain():
    frequency = np.logspace(5, 10, 51)
    flat = Rational([], [-1e15], 2000e15)
    density = np.full(51, 1e-9)
    expected = integrated_noise(frequency, density) / 2000
    assert input_noise(frequency, density, flat) == pytest.approx(expected)
    assert expected == pytest.approx(1e-9 * np.sqrt(1e9 - 1e6) / 2000)


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------
def test_pulse_samples_reach_past_the_high_pass_tail():
    transfer = pair(4000, 700e6, 0.7) * loop_high_pass(0.5e6)
    pulses = pulse_samples(transfer, phases=4)
    assert pulses.shape[0] == 4
    assert pulses.shape[1] * 800e-12 > 16 / (TWO_PI * 0.5e6)
    assert np.sum(pulses[0]) == pytest.approx(0, abs=1e-6 * np.max(pulses))
    assert np.max(pulses) == pytest.approx(4000, rel=0.05)


# ------------------------------------------------------------------------------
# Whole model on made-up block data
# ------------------------------------------------------------------------------
def write_response(path, frequency, response, names):
    rows = np.column_stack((frequency, response.real, response.imag))
    np.savetxt(path, rows, header=" ".join(["frequency", *names]), comments="")


def write_magnitude(path, frequency, values, name):
    np.savetxt(path, np.column_stack((frequency, values)), header=f"frequency {name}",
               comments="")


def made_up_runs(folder, path_scale=1.0):
    """Block data of a known slice and unit; the transistor path is their
    product with a 0.5 MHz high-pass, its frequency axis stretched by path_scale.

    Each block has the orders that the model fits: the slice a pole pair, two
    stage poles and two right-half-plane zeros, the unit a low doublet, its
    output pole and a far pair."""
    frequency = np.logspace(5, np.log10(20e9), 214)
    slice_transfer = pair(-5300, 750e6, 0.66, extra=[4e9, 8e9], zeros=[-16e9, -90e9])
    unit = pair(-0.8, 60e9, 0.6, extra=[8e6, 1.2e9], zeros=[9e6, -77e9])
    high_pass = loop_high_pass(0.5e6)
    for name in ("slice", "adder", "path"):
        (folder / name).mkdir()
    write_response(folder / "slice/slice_response.dat", frequency,
                   slice_transfer.response(frequency), ["zre", "zim"])
    write_response(folder / "adder/unit_response.dat", frequency, unit.response(frequency),
                   ["gre", "gim"])
    noise_frequency = frequency[frequency <= 5e9]
    write_magnitude(folder / "slice/slice_noise.dat", noise_frequency,
                    np.full(len(noise_frequency), 100e-9), "onoise")
    whole = slice_transfer * unit * high_pass
    write_magnitude(folder / "path/noise_ac.dat", noise_frequency,
                    np.abs(whole.response(noise_frequency / path_scale)), "zmag")
    write_magnitude(folder / "path/noise.dat", noise_frequency,
                    np.full(len(noise_frequency), 300e-9), "onoise")
    return whole


def test_model_agrees_with_a_path_made_of_its_own_blocks(tmp_path):
    whole = made_up_runs(tmp_path)
    figures = link.evaluate(tmp_path, np.array([1e-3, -1e-3, 0.5e-3]))
    assert figures["bw_error_pct"] < 0.5
    assert figures["bw_model_mhz"] == pytest.approx(whole.upper_cutoff() / 1e6, rel=1e-3)
    assert figures["offset_mean_mv"] == pytest.approx(1 / 6)
    assert figures["threshold_offset_mv"] == pytest.approx(1 / 6 + 3 * np.std([1, -1, 0.5], ddof=1))
    assert figures["sensitivity_dbm"] < -10


@pytest.mark.parametrize("scale", [0.8, 1.25])
def test_model_bandwidth_error_against_a_slower_or_faster_path(tmp_path, scale):
    whole = made_up_runs(tmp_path, path_scale=scale)
    stretched = Rational(whole.zeros * scale, whole.poles * scale,
                         whole.gain * scale ** (len(whole.poles) - len(whole.zeros)))
    model, transistors = whole.upper_cutoff(), stretched.upper_cutoff()
    figures = link.evaluate(tmp_path, np.array([1e-3, -1e-3, 0.5e-3]))
    assert figures["bw_path_mhz"] == pytest.approx(transistors / 1e6, rel=2e-3)
    assert figures["bw_error_pct"] == pytest.approx(100 * abs(model - transistors) / transistors,
                                                    rel=0.02)
    assert figures["bw_error_pct"] > 15


def test_model_fails_without_the_slice_noise(tmp_path):
    made_up_runs(tmp_path)
    (tmp_path / "slice/slice_noise.dat").unlink()
    with pytest.raises(MeasureError, match="slice_noise.dat"):
        link.evaluate(tmp_path, np.array([1e-3, -1e-3, 0.5e-3]))
