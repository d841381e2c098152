# ==============================================================================
# prbs.py  PRBS7 pattern, stimulus and decision margin
# ==============================================================================
import numpy as np

from ginslice import MeasureError
from ginslice.settle import integral_at, window_mean

# ------------------------------------------------------------------------------
# Pattern and timing
# ------------------------------------------------------------------------------
PERIOD_BITS = 127
PERIODS = 2
UNIT_INTERVAL = 800e-12
LEAD_IN = 10e-9
EDGE = 125e-12
PIECES = 8

AVERAGE_CURRENT = 42e-6
EXTINCTION_RATIO = 10.0
ZERO_CURRENT = 2 * AVERAGE_CURRENT / (1 + EXTINCTION_RATIO)
ONE_CURRENT = EXTINCTION_RATIO * ZERO_CURRENT

MAXIMUM_DELAY = 1.5 * UNIT_INTERVAL
LAG_STEP = 1e-12
PHASE_STEP = 5e-12
MINIMUM_SAMPLES_PER_BIT = 4
FLAT_SWING = 1e-6

SECOND_PERIOD_START = LEAD_IN + PERIOD_BITS * UNIT_INTERVAL
SECOND_PERIOD_STOP = LEAD_IN + PERIODS * PERIOD_BITS * UNIT_INTERVAL
STOP_TIME = SECOND_PERIOD_STOP + MAXIMUM_DELAY + UNIT_INTERVAL


def pattern():
    """One period of x^7 + x^6 + 1 from the all-ones seed, the seed sent first."""
    bits = [1] * 7
    while len(bits) < PERIOD_BITS:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits, dtype=np.int8)


def sequence():
    return np.tile(pattern(), PERIODS)


def stimulus(scale=1.0):
    """PWL corner points (time, current) of the photocurrent times scale."""
    levels = np.where(sequence() == 1, ONE_CURRENT, ZERO_CURRENT) * scale
    previous = np.concatenate(([AVERAGE_CURRENT * scale], levels[:-1]))
    change = np.flatnonzero(levels != previous)
    boundary = LEAD_IN + change * UNIT_INTERVAL

    time = np.column_stack((boundary - EDGE / 2, boundary + EDGE / 2)).ravel()
    current = np.column_stack((previous[change], levels[change])).ravel()
    time = np.concatenate(([0.0], time, [STOP_TIME]))
    current = np.concatenate(([AVERAGE_CURRENT * scale], current, [levels[-1]]))
    return time, current


# ------------------------------------------------------------------------------
# Alignment by correlation
# ------------------------------------------------------------------------------
def align(time, error):
    """Path delay: the lag that best matches the second period to the NRZ pattern.

    The lag is searched from 0 to 1.5 UI. A best match at the upper end means
    the eye arrives later than that (a bit or more late), which is no
    alignment. The earliest lag within rounding of the best is taken, so a flat
    top of the correlation is not mistaken for that case.
    """
    start, stop = SECOND_PERIOD_START, SECOND_PERIOD_STOP
    mean = window_mean(time, error, start, stop)
    power = window_mean(time, (error - mean) ** 2, start, stop)
    if np.sqrt(power) < FLAT_SWING:
        raise MeasureError("no alignment: out - ref is flat over the second period")

    lags = np.arange(0.0, MAXIMUM_DELAY + LAG_STEP / 2, LAG_STEP)
    first = PERIOD_BITS - int(np.ceil(MAXIMUM_DELAY / UNIT_INTERVAL)) - 1
    index = np.arange(first, PERIODS * PERIOD_BITS)
    signs = 2.0 * sequence()[index] - 1
    edges = LEAD_IN + index * UNIT_INTERVAL + lags[:, None]
    lower = np.clip(edges, start, stop)
    upper = np.clip(edges + UNIT_INTERVAL, start, stop)

    area = integral(time, error, upper) - integral(time, error, lower)
    correlation = ((area - mean * (upper - lower)) @ signs) / ((stop - start) * np.sqrt(power))

    peak = correlation.max()
    if peak <= 0:
        raise MeasureError("no alignment: no positive correlation with the sent pattern")
    best = np.flatnonzero(correlation >= peak - 1e-9)[0]
    if best == len(lags) - 1:
        raise MeasureError("no alignment: the correlation still rises at 1.5 UI")
    return lags[best]


def integral(time, values, points):
    return integral_at(time, values, points.ravel()).reshape(points.shape)


# ------------------------------------------------------------------------------
# Decision margin
# ------------------------------------------------------------------------------
def margin(time, error, delay):
    """Worst signed distance from ref over the second period's bits at the best phase."""
    index = np.arange(PERIOD_BITS, PERIODS * PERIOD_BITS)
    signs = 2.0 * sequence()[index] - 1
    steps = int(round(UNIT_INTERVAL / 2 / PHASE_STEP))
    phases = UNIT_INTERVAL / 2 + np.arange(-steps, steps + 1) * (UNIT_INTERVAL / 2 / steps)

    samples = LEAD_IN + index[None, :] * UNIT_INTERVAL + delay + phases[:, None]
    if samples.max() > time[-1]:
        raise MeasureError(f"run ends at {time[-1] * 1e9:.4g} ns, the last bit is sampled "
                           f"at {samples.max() * 1e9:.4g} ns")
    distance = signs * np.interp(samples, time, error)
    return distance.min(axis=1).max()


def eye_figures(data):
    """margin_mv, idd_ma, offset_mv and delay_ps from the PRBS run."""
    time = data["time"]
    error = data["vout"] - data["vref"]
    start, stop = SECOND_PERIOD_START, SECOND_PERIOD_STOP

    samples = np.count_nonzero((time >= start) & (time <= stop))
    if samples < MINIMUM_SAMPLES_PER_BIT * PERIOD_BITS:
        raise MeasureError(f"{samples} samples in the second period, at least "
                           f"{MINIMUM_SAMPLES_PER_BIT * PERIOD_BITS} needed")

    delay = align(time, error)
    supply = window_mean(time, data["idd"], start, stop)
    if supply <= 0:
        raise MeasureError(f"supply current {supply:.4g} A is not positive")

    return {
        "margin_mv": margin(time, error, delay) * 1e3,
        "idd_ma": supply * 1e3,
        "offset_mv": window_mean(time, error, start, stop) * 1e3,
        "delay_ps": delay * 1e12,
    }
