# ==============================================================================
# response.py  Transimpedance, noise and loop-gain figures
# ==============================================================================
import numpy as np

from ginslice import MeasureError, attempt

MIDBAND = 20e6
HIGH_PASS_FREQUENCY = 10e3
NOISE_START = 1e6
NOISE_STOP = 1e9


# ------------------------------------------------------------------------------
# Transimpedance
# ------------------------------------------------------------------------------
def decibels(magnitude):
    if np.any(magnitude <= 0):
        raise MeasureError("magnitude not positive")
    return 20 * np.log10(magnitude)


def at_frequency(frequency, magnitude, target):
    """|Z| in dB at target, interpolated in log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                           f"misses {target:.4g} Hz")
    return np.interp(np.log10(target), np.log10(frequency), decibels(magnitude))


def first_fall(log_frequency, level_db, threshold):
    """Log frequency where the trace first drops below threshold, or None."""
    below = np.flatnonzero(level_db < threshold)
    if len(below) == 0:
        return None
    k = below[0]
    fraction = (threshold - level_db[k - 1]) / (level_db[k] - level_db[k - 1])
    return log_frequency[k - 1] + fraction * (log_frequency[k] - log_frequency[k - 1])


def transimpedance_figures(frequency, magnitude):
    """zt_dbohm, flow_mhz, bw_mhz, peaking_db and hp_depth_db of one response.

    A cut-off that the sweep does not show is returned as its MeasureError.
    The adder share alone leaves a 6 dB shelf near 50 kHz with a -3 dB point
    of its own, so hp_depth_db, the depth of the response at 10 kHz under
    midband, tells a working loop high-pass from a dead loop.
    """
    level = decibels(magnitude)
    midband = at_frequency(frequency, magnitude, MIDBAND)
    return {
        "zt_dbohm": midband,
        "flow_mhz": attempt(lambda: lower_cutoff(frequency, level, midband) / 1e6),
        "bw_mhz": attempt(lambda: upper_cutoff(frequency, level, midband) / 1e6),
        "peaking_db": max(level.max() - midband, 0.0),
        "hp_depth_db": midband - at_frequency(frequency, magnitude, HIGH_PASS_FREQUENCY),
    }


def lower_cutoff(frequency, level, midband):
    """Frequency below MIDBAND where the response first falls 3 dB under midband."""
    lower = frequency < MIDBAND
    downward = first_fall(np.concatenate(([np.log10(MIDBAND)], np.log10(frequency[lower])[::-1])),
                          np.concatenate(([midband], level[lower][::-1])), midband - 3)
    if downward is None:
        raise MeasureError("no low cut-off in the sweep")
    return 10**downward


def upper_cutoff(frequency, level, midband):
    """Frequency above MIDBAND where the response first falls 3 dB under midband."""
    upper = frequency > MIDBAND
    upward = first_fall(np.concatenate(([np.log10(MIDBAND)], np.log10(frequency[upper]))),
                        np.concatenate(([midband], level[upper])), midband - 3)
    if upward is None:
        raise MeasureError("no -3 dB point in the sweep")
    return 10**upward


def slice_figures(frequency, magnitude):
    """zs_dbohm, peaking_db and bw_mhz of a DC-coupled slice response."""
    level = decibels(magnitude)
    midband = at_frequency(frequency, magnitude, MIDBAND)
    return {
        "zs_dbohm": midband,
        "bw_mhz": attempt(lambda: upper_cutoff(frequency, level, midband) / 1e6),
        "peaking_db": max(level[frequency >= MIDBAND].max() - midband, 0.0),
    }


WORST = {"zt_dbohm": min, "flow_mhz": max, "bw_mhz": min, "peaking_db": max, "hp_depth_db": min}


def worst_transimpedance(figure_sets):
    """The worst of several responses, figure by figure; a missing one stays missing."""
    worst = {}
    for name, pick in WORST.items():
        values = [figures[name] for figures in figure_sets]
        missing = [value for value in values if isinstance(value, MeasureError)]
        worst[name] = missing[0] if missing else pick(values)
    return worst


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def integrated_noise(frequency, density, start=NOISE_START, stop=NOISE_STOP):
    """RMS of a noise density from start to stop (trapezoid in frequency)."""
    if frequency[0] > start * (1 + 1e-9) or frequency[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"noise sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                           f"does not cover {start:.4g} to {stop:.4g} Hz")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    power = density**2
    inside = (frequency > start) & (frequency < stop)
    ends = np.interp(np.log10([start, stop]), np.log10(frequency), power)
    grid = np.concatenate(([start], frequency[inside], [stop]))
    values = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    return np.sqrt(np.trapezoid(values, grid))


def input_noise(noise_frequency, density, ac_frequency, magnitude):
    """Input-referred RMS noise current in uA."""
    gain = 10 ** (at_frequency(ac_frequency, magnitude, MIDBAND) / 20)
    return integrated_noise(noise_frequency, density) / gain * 1e6


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
def return_ratio(data, injection=1.0, tolerance=1e-4):
    """Return ratio T from the two probe runs (Tian, Kapur et al., 2001).

    The probe is Vprobe a b (AC 1 in run 1) and Iprobe 0 b (AC injection in
    run 2). With the voltage ratio Tv = -va1/vb1 and the current ratio
    Ti = -ip2/(ip2 + injection), where ip is the current from a through the
    probe into b, T = (Tv Ti - 1)/(Tv + Ti + 2), so 1/(1 + T) is the
    closed-loop factor of a negative-feedback loop.
    """
    def phasor(name):
        return data[f"{name}_re"] + 1j * data[f"{name}_im"]

    va1, vb1, ip2 = phasor("va1"), phasor("vb1"), phasor("ip2")
    va2, vb2 = phasor("va2"), phasor("vb2")
    if np.any(np.abs(va1 - vb1 - 1) > tolerance):
        raise MeasureError("probe run 1: v(a) - v(b) is not the unit drive")
    if np.any(np.abs(va2 - vb2) > tolerance * np.maximum(1, np.abs(va2))):
        raise MeasureError("probe run 2: v(a) and v(b) differ")
    if np.any(vb1 == 0) or np.any(ip2 == -injection):
        raise MeasureError("probe data degenerate")

    voltage_ratio = -va1 / vb1
    current_ratio = -ip2 / (ip2 + injection)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def low_end_gain(ratio):
    """Loop gain in dB at the first frequency of the sweep."""
    return decibels(np.abs(ratio[:1]))[0]


def phase_margin(frequency, ratio):
    """Smallest phase margin over the downward unity crossings, and its frequency.

    The unwrapped phase is shifted by whole turns so that it starts in
    [-225, 135) degrees. A negative-feedback loop then starts near 0 (or -90
    with an integrator), and a positive-feedback one near -180, which gives no
    margin.
    """
    level = decibels(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * np.floor((phase[0] + 225) / 360)

    index = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if len(index) == 0:
        raise MeasureError("loop gain never falls through unity")
    fraction = level[index] / (level[index] - level[index + 1])
    log_frequency = np.log10(frequency)
    crossing = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
    margins = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])

    worst = np.argmin(margins)
    return margins[worst], 10 ** crossing[worst]
