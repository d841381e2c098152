# ==============================================================================
# settle.py  Time-domain means, crossings and settling times
# ==============================================================================
import numpy as np

from ginslice import MeasureError, attempt

TAIL = 100e-9
MINIMUM_WINDOW_SAMPLES = 3


# ------------------------------------------------------------------------------
# Time-weighted means
# ------------------------------------------------------------------------------
def window_mean(time, values, start, stop, minimum_samples=MINIMUM_WINDOW_SAMPLES):
    """Time-weighted mean of the linearly interpolated trace over [start, stop]."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:.4g} s to {stop:.4g} s lies outside the run "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < minimum_samples:
        raise MeasureError(f"{inside} samples from {start:.4g} s to {stop:.4g} s, "
                           f"at least {minimum_samples} needed")
    area = integral_at(time, values, np.array([start, stop]))
    return (area[1] - area[0]) / (stop - start)


def tail_mean(time, values, length=TAIL):
    return window_mean(time, values, time[-1] - length, time[-1])


def integral_at(time, values, points):
    """Exact integral of the linear interpolant from time[0] to each point."""
    steps = np.diff(time)
    running = np.concatenate(([0.0], np.cumsum(steps * (values[1:] + values[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    offset = points - time[index]
    slope = (values[index + 1] - values[index]) / steps[index]
    return running[index] + values[index] * offset + slope * offset**2 / 2


# ------------------------------------------------------------------------------
# Crossings and settling
# ------------------------------------------------------------------------------
def crossings(time, values, level, direction):
    """Interpolated times where the trace passes level, rising or falling."""
    above = values >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settled_from(time, settled, what):
    """Time of the first sample of the final settled run.

    The sample after the last unsettled one closes the unsettled interval, so
    the result is late by at most one time step.
    """
    if len(settled) == 0 or not settled[-1]:
        raise MeasureError(f"{what}: not settled at the last sample")
    unsettled = np.flatnonzero(~settled)
    if len(unsettled) == 0:
        return time[0]
    return time[unsettled[-1] + 1]


# ------------------------------------------------------------------------------
# Wake-up from power-down
# ------------------------------------------------------------------------------
def wake_times(data, window=5e-3):
    """Microseconds from each pd release until out and ref agree within the window.

    Each release is judged up to the start of the next rise of pd, or to the
    end of the run, and one that does not settle in that interval gives its
    MeasureError. The rise starts at the last sample where pd is still within
    0.001% of the supply of its low level before it passes 10% of the supply,
    because the pd edge moves the supply current at once through the header
    gates. Settled means |out - ref| below the
    window, the supply current above half its active value, and out between
    0.4 V and vdd - 0.1 V.
    """
    time, idd, pd = data["time"], data["idd"], data["pd"]
    supply = data["vdd"][-1]

    releases = crossings(time, pd, supply / 2, "fall")
    if len(releases) == 0:
        raise MeasureError("wakeup: no pd release")
    rises = crossings(time, pd, 0.1 * supply, "rise")

    active = tail_mean(time, idd)
    if active <= 0:
        raise MeasureError(f"wakeup: active supply current {active:.4g} A is not positive")

    settled = settled_mask(data, active, window)
    times = []
    for number, release in enumerate(releases, start=1):
        later = rises[rises > release]
        times.append(attempt(release_time, time, pd, settled, release,
                             later[0] if len(later) else None, supply,
                             f"wakeup after release {number}"))
    return times


def release_time(time, pd, settled, release, rise, supply, what):
    """Wake-up time of one release, judged up to the start of the next rise."""
    stop = rise_start(time, pd, release, rise, supply) if rise is not None else time[-1]
    inside = (time >= release) & (time <= stop)
    return settled_after(time[inside], settled[inside], release, what)


def rise_start(time, pd, release, rise, supply):
    """Last sample before the rise where pd is still at its low level."""
    low = (time >= release) & (time < rise)
    if not np.any(low):
        raise MeasureError(f"wakeup: no sample between the release at {release:.4g} s "
                           f"and the next rise at {rise:.4g} s")
    floor = pd[low].min()
    at_floor = np.flatnonzero(low & (pd <= floor + 1e-5 * supply))
    return time[at_floor[-1]]


def settled_mask(data, active, window):
    """Samples where out is within the window of ref and the macro is awake."""
    vout, supply = data["vout"], data["vdd"][-1]
    return ((np.abs(vout - data["vref"]) < window) & (data["idd"] > active / 2)
            & (vout > 0.4) & (vout < supply - 0.1))


def power_on_time(data, window=5e-3):
    """Microseconds from the end of the supply ramp until out settles on ref.

    The ramp ends where vdd first comes within 1% of its final value.
    """
    time, vdd = data["time"], data["vdd"]
    active = tail_mean(time, data["idd"])
    if active <= 0:
        raise MeasureError(f"poweron: active supply current {active:.4g} A is not positive")
    ramp_end = time[np.flatnonzero(np.abs(vdd - vdd[-1]) <= 0.01 * vdd[-1])[0]]
    settled = settled_mask(data, active, window)
    return (settled_from(time, settled, "poweron") - ramp_end) * 1e6


def settled_after(time, settled, release, what):
    if np.all(settled):
        raise MeasureError(f"{what}: settled throughout, pd had no effect")
    return (settled_from(time, settled, what) - release) * 1e6


# ------------------------------------------------------------------------------
# Bias start-up
# ------------------------------------------------------------------------------
def start_figures(data, band=0.05):
    """Reference current, start-up device share and start-up time.

    start_ns is the later of the delays after the supply ramp and after a pd
    pulse until the reference current stays within the band of its final
    value. The range of the final current and the share still carried by the
    start-up device are figures of their own, judged by rows.
    """
    time, iref, istart = (data[name] for name in ("time", "iref", "istart"))
    final = tail_mean(time, iref)
    if final <= 0:
        raise MeasureError(f"startup: final reference current {final:.4g} A is not positive")
    return {
        "start_ns": attempt(start_time, data, final, band),
        "iref_ua": final * 1e6,
        "kick_pct": 100 * tail_mean(time, np.abs(istart)) / final,
    }


def start_time(data, final, band):
    time, vdd, pd, iref = (data[name] for name in ("time", "vdd", "pd", "iref"))
    supply = vdd[-1]

    ramped = np.flatnonzero(np.abs(vdd - supply) <= 0.01 * supply)
    ramp_end = time[ramped[0]]
    pulse_start = first_after(crossings(time, pd, supply / 2, "rise"), ramp_end, "pd pulse")
    release = first_after(crossings(time, pd, supply / 2, "fall"), pulse_start, "pd release")

    inside = np.abs(iref - final) <= band * final
    if inside[0]:
        raise MeasureError("startup: reference current inside the band before the ramp")
    if np.all(inside[(time >= pulse_start) & (time <= release)]):
        raise MeasureError("startup: reference current stays on through the pd pulse")

    before = time < pulse_start
    first = settled_from(time[before], inside[before], "startup before the pd pulse") - ramp_end
    after = time >= release
    second = settled_from(time[after], inside[after], "startup after pd release") - release
    return max(first, second, 0.0) * 1e9


def first_after(times, start, what):
    later = times[times > start]
    if len(later) == 0:
        raise MeasureError(f"startup: no {what}")
    return later[0]


# ------------------------------------------------------------------------------
# Power-down current
# ------------------------------------------------------------------------------
def pd_current(data):
    """Microamperes, time-weighted over the last 100 ns."""
    current = tail_mean(data["time"], data["idd"])
    if current <= 0:
        raise MeasureError(f"pdcur: supply current {current:.4g} A is not positive")
    return current * 1e6
