# ==============================================================================
# path.py  Receive path composed from the fitted blocks
# ==============================================================================
import numpy as np

from ginslice import MeasureError, ber, fit, prbs
from ginslice.response import MIDBAND, NOISE_START, NOISE_STOP, integrated_noise

PIECES = 8
PHASES = 16
TAIL = 1e-7


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
def slice_parameters(transfer):
    """R_T, the closed-loop pole pair and the rest of a fitted slice.

    With the core amplifier A(s) = A0 / (1 + s/w_A), the transimpedance of the
    letter's equation (1), R_F / (1 + s R_F C_in / A), becomes
    R_T / (1 + s/(Q w_0) + s^2/w_0^2), with w_0^2 = (1 + A0) w_A / (R_F C_in).
    The pair is the pole pair of lowest magnitude; the other poles and the
    zero come from the later stages and the feed-forward through R_F.
    """
    poles = transfer.poles[np.argsort(np.abs(transfer.poles))]
    pair = poles[:2]
    if abs(pair[0].imag) > 0:
        natural = abs(pair[0])
        quality = natural / (-2 * pair[0].real)
    else:
        natural = np.sqrt(pair[0].real * pair[1].real)
        quality = natural / -(pair[0].real + pair[1].real)
    return {
        "rt_ohm": transfer.dc_gain,
        "f0_mhz": natural / (2 * np.pi) / 1e6,
        "q": quality,
        "other_poles_mhz": np.abs(poles[2:]) / (2 * np.pi) / 1e6,
        "zeros_mhz": transfer.zeros / (2 * np.pi) / 1e6,
    }


def loop_high_pass(low_cutoff):
    """First-order high-pass of the offset loop, s / (s + w_L)."""
    if not low_cutoff > 0:
        raise MeasureError(f"loop low cut-off {low_cutoff} Hz is not positive")
    return fit.Rational([0.0], [-2 * np.pi * low_cutoff], 1.0)


def receive_path(slice_transfer, unit_transfer, high_pass):
    """Total photocurrent to out.

    Each of the eight slices takes one eighth of the current and each unit
    adds its slice's output, so the eights cancel.
    """
    return slice_transfer * unit_transfer * high_pass


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def output_density(frequency, slice_density, unit_transfer, high_pass):
    """Output noise density of eight uncorrelated slices through their units."""
    gain = np.abs(unit_transfer.response(frequency) * high_pass.response(frequency))
    return np.sqrt(PIECES) * gain * slice_density


def input_noise(frequency, density, transfer):
    """Input-referred RMS current from NOISE_START to NOISE_STOP."""
    midband = abs(transfer.response(np.array([MIDBAND]))[0])
    return integrated_noise(frequency, density, NOISE_START, NOISE_STOP) / midband


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------
def pulse_samples(transfer, phases=PHASES):
    """Pulse response to one unit interval of current, once a UI from each phase.

    The samples run until the high-pass tail has fallen to TAIL of the peak,
    so that folding them onto the pattern period gives the periodic eye.
    """
    unit = prbs.UNIT_INTERVAL
    slowest = np.min(np.abs(transfer.poles.real))
    length = int(np.ceil(np.log(1 / TAIL) / slowest / unit)) + prbs.PERIOD_BITS
    start = np.arange(phases) * unit / phases
    time = start[:, None] + np.arange(length)[None, :] * unit
    return transfer.pulse_response(unit, time.ravel()).reshape(time.shape)


def sensitivity(transfer, sigma, offset):
    """Average power for BER 1e-12 of the PRBS7 eye with ISI, noise and offset."""
    return ber.sensitivity(pulse_samples(transfer), prbs.pattern(), sigma, offset)
