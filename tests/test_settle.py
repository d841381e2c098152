# ==============================================================================
# test_settle.py  Wake-up, start-up and power-down current
# ==============================================================================
import numpy as np
import pytest

from ginslice import MeasureError
from ginslice.settle import pd_current, power_on_time, start_figures, wake_times, window_mean

SUPPLY = 1.2


def edge(time, at, low, high, width=2e-9):
    """Linear step from low to high centred on at."""
    return np.interp(time, [at - width / 2, at + width / 2], [low, high])


# ------------------------------------------------------------------------------
# Time-weighted means
# ------------------------------------------------------------------------------
def test_window_mean_weights_by_time_on_uneven_steps():
    time = np.array([0, 1, 2, 4, 4.5, 10])
    values = np.array([1, 1, 1, 1, 3, 3.0])
    # areas from 1 to 6: 3 flat, 1 on the ramp, 4.5 at the top
    assert window_mean(time, values, 1, 6) == pytest.approx(8.5 / 5, rel=1e-12)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="outside the run"):
        window_mean(time, time, -1e-9, 0.5e-6)


def test_window_with_too_few_samples_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="samples"):
        window_mean(time, time, 0.41e-6, 0.49e-6)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
WAKE_TIME = np.arange(0, 3e-6 + 0.5e-9, 1e-9)
RELEASE = 0.1e-6
TAU = 0.3e-6


def wake_trace(error=None, vout=0.8, idd=None, pd=None):
    time = WAKE_TIME
    if error is None:
        error = np.where(time < RELEASE, 0.1, 0.1 * np.exp(-(time - RELEASE) / TAU))
    if idd is None:
        idd = edge(time, RELEASE + 50e-9, 10e-6, 20e-3)
    if pd is None:
        pd = edge(time, RELEASE, SUPPLY, 0.0)
    vout = np.broadcast_to(vout, time.shape)
    return {"time": time, "vout": vout + error, "vref": vout + np.zeros_like(time),
            "idd": idd, "pd": pd, "vdd": np.full_like(time, SUPPLY)}


def wake_time(trace):
    """The one wake-up time of a trace with a single release."""
    (time,) = wake_times(trace)
    if isinstance(time, MeasureError):
        raise time
    return time


def test_exponential_settling_gives_known_wake_time():
    expected = TAU * np.log(0.1 / 5e-3)
    assert wake_time(wake_trace()) == pytest.approx(expected * 1e6, abs=1.5e-3)


def test_wake_time_runs_to_the_last_excursion():
    trace = wake_trace()
    blip = (WAKE_TIME > 1.5e-6) & (WAKE_TIME < 1.52e-6)
    trace["vout"] = np.where(blip, trace["vref"] - 6e-3, trace["vout"])
    assert wake_time(trace) == pytest.approx(1.52 - 0.1, abs=1.5e-3)


@pytest.mark.parametrize("error_sign", [1, -1])
def test_either_sign_of_error_counts(error_sign):
    trace = wake_trace(error=error_sign * np.where(WAKE_TIME < 0.9e-6, 20e-3, 1e-3))
    assert wake_time(trace) == pytest.approx(0.8, abs=1.5e-3)


def test_wake_waits_for_half_the_active_supply_current():
    trace = wake_trace(error=np.zeros_like(WAKE_TIME), idd=edge(WAKE_TIME, 0.6e-6, 10e-6, 20e-3))
    assert wake_time(trace) == pytest.approx(0.5, abs=1.5e-3)


def test_wake_waits_for_out_above_0_4_v():
    vout = edge(WAKE_TIME, 0.7e-6, 0.2, 0.6, width=100e-9)
    trace = wake_trace(error=np.zeros_like(WAKE_TIME), vout=vout)
    assert wake_time(trace) == pytest.approx(0.6, abs=1.5e-3)


def test_wake_waits_for_out_below_vdd_less_0_1_v():
    vout = edge(WAKE_TIME, 0.9e-6, 1.3, 0.9, width=100e-9)
    trace = wake_trace(error=np.zeros_like(WAKE_TIME), vout=vout)
    assert wake_time(trace) == pytest.approx(0.8, abs=1.5e-3)


def test_wake_trace_never_settled_fails():
    with pytest.raises(MeasureError, match="not settled"):
        wake_time(wake_trace(error=np.full_like(WAKE_TIME, 6e-3)))


def test_wake_trace_settled_throughout_fails():
    trace = wake_trace(error=np.zeros_like(WAKE_TIME), idd=np.full_like(WAKE_TIME, 20e-3))
    with pytest.raises(MeasureError, match="settled throughout"):
        wake_time(trace)


def test_wake_trace_settled_before_release_fails():
    trace = wake_trace(error=np.where(WAKE_TIME < 50e-9, 0.1, 0.0),
                       idd=np.full_like(WAKE_TIME, 20e-3))
    with pytest.raises(MeasureError, match="pd had no effect"):
        wake_time(trace)


def test_wake_trace_without_release_fails():
    with pytest.raises(MeasureError, match="no pd release"):
        wake_time(wake_trace(pd=np.full_like(WAKE_TIME, SUPPLY)))


PULSE_TIME = np.arange(0, 4e-6 + 0.5e-9, 1e-9)
SECOND_PULSE = (2.0e-6, 2.5e-6)


def pulse_trace(first_tau, second_tau):
    """A release at 0.1 us, a pd pulse from 2.0 to 2.5 us, each release settling on its own tau."""
    time = PULSE_TIME
    pd = (edge(time, RELEASE, SUPPLY, 0.0) + edge(time, SECOND_PULSE[0], 0.0, SUPPLY)
          - edge(time, SECOND_PULSE[1], 0.0, SUPPLY))
    # the output leaves ref 5 ns after pd rises
    off = (time < RELEASE) | ((time > SECOND_PULSE[0] + 5e-9) & (time < SECOND_PULSE[1]))
    since = np.where(time < SECOND_PULSE[1], time - RELEASE, time - SECOND_PULSE[1])
    tau = np.where(time < SECOND_PULSE[1], first_tau, second_tau)
    error = np.where(off, 0.1, 0.1 * np.exp(-np.maximum(since, 0) / tau))
    idd = np.where(off, 10e-6, 20e-3)
    return {"time": time, "vout": 0.8 + error, "vref": np.full_like(time, 0.8),
            "idd": idd, "pd": pd, "vdd": np.full_like(time, SUPPLY)}


@pytest.mark.parametrize("first_tau, second_tau", [(0.2e-6, 0.4e-6), (0.4e-6, 0.2e-6)])
def test_each_release_gets_its_own_wake_time(first_tau, second_tau):
    times = wake_times(pulse_trace(first_tau, second_tau))
    expected = [tau * np.log(0.1 / 5e-3) * 1e6 for tau in (first_tau, second_tau)]
    assert times == pytest.approx(expected, abs=2e-3)


def test_supply_current_that_follows_the_pd_edge_at_once_is_not_a_miss():
    trace = pulse_trace(0.2e-6, 0.2e-6)
    time = trace["time"]
    width = 20e-9
    trace["pd"] = (edge(time, RELEASE, SUPPLY, 0.0)
                   + edge(time, SECOND_PULSE[0], 0.0, SUPPLY, width=width)
                   - edge(time, SECOND_PULSE[1], 0.0, SUPPLY))
    moving = (trace["pd"] > 1e-5 * SUPPLY) & (time > RELEASE + width) & (time < SECOND_PULSE[1])
    trace["idd"] = np.where(moving, 5e-3, trace["idd"])
    first, _ = wake_times(trace)
    assert first == pytest.approx(0.2 * np.log(20), abs=2e-3)


def test_release_not_settled_before_the_next_pulse_fails():
    first, second = wake_times(pulse_trace(1e-6, 0.2e-6))
    assert isinstance(first, MeasureError) and "release 1: not settled" in str(first)
    assert second == pytest.approx(0.2 * np.log(20), abs=2e-3)


def test_wake_trace_with_negative_supply_current_fails():
    trace = wake_trace()
    trace["idd"] = -trace["idd"]
    with pytest.raises(MeasureError, match="not positive"):
        wake_time(trace)


# ------------------------------------------------------------------------------
# Power-on
# ------------------------------------------------------------------------------
def power_on_trace(tau, ramp=10e-6):
    time = np.arange(0, 20e-6 + 0.5e-9, 2e-9)
    vdd = SUPPLY * np.minimum(time / ramp, 1)
    error = 0.05 * np.exp(-np.maximum(time - ramp, 0) / tau)
    return {"time": time, "vout": 0.7 + error, "vref": np.full_like(time, 0.7),
            "idd": np.full_like(time, 20e-3), "vdd": vdd}


@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
def test_power_on_time_counts_from_the_end_of_the_ramp(tau):
    # the ramp counts as ended at 99% of the supply, 0.1 us early
    expected = tau * np.log(0.05 / 5e-3) + 0.1e-6
    assert power_on_time(power_on_trace(tau)) == pytest.approx(expected * 1e6, abs=5e-3)


def test_power_on_never_settled_fails():
    trace = power_on_trace(0.5e-6)
    trace["vout"] = trace["vout"] + 6e-3
    with pytest.raises(MeasureError, match="poweron: not settled"):
        power_on_time(trace)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
START_TIME = np.arange(0, 14e-6 + 1e-9, 2e-9)
RAMP = 10e-6
RAMP_END = 0.99 * RAMP
PULSE = (11e-6, 12e-6)
FINAL = 10e-6


def rise(time, start, tau):
    return np.where(time > start, FINAL * (1 - np.exp(-(time - start) / tau)), 0.0)


def start_trace(first_tau=50e-9, second_tau=100e-9, scale=1.0, kick=0.0):
    time = START_TIME
    pd = edge(time, PULSE[0], 0, SUPPLY) - edge(time, PULSE[1], 0, SUPPLY)
    iref = np.where(time < PULSE[0], rise(time, RAMP_END + 50e-9, first_tau),
                    rise(time, PULSE[1] + 50e-9, second_tau))
    return {"time": time, "vdd": SUPPLY * np.minimum(time / RAMP, 1), "pd": pd,
            "iref": scale * iref, "istart": np.full_like(time, -kick)}


def settling(tau):
    """Delay from the edge to within 5% of a rise that starts 50 ns later."""
    return 50e-9 + tau * np.log(20)


def start_time(trace):
    """start_ns, raising the MeasureError that left it unmeasured."""
    value = start_figures(trace)["start_ns"]
    if isinstance(value, MeasureError):
        raise value
    return value


# The ramp counts as done once vdd is within 1% of its final value
@pytest.mark.parametrize("first_tau, second_tau", [(50e-9, 100e-9), (100e-9, 50e-9)])
def test_start_time_is_the_later_delay_either_order(first_tau, second_tau):
    figures = start_figures(start_trace(first_tau, second_tau))
    assert figures["start_ns"] == pytest.approx(settling(100e-9) * 1e9, abs=2.5)
    assert figures["iref_ua"] == pytest.approx(10, rel=1e-6)
    assert figures["kick_pct"] == 0


def test_start_time_runs_to_the_last_exit_from_the_band():
    trace = start_trace(20e-9, 20e-9)
    dip = (START_TIME > RAMP_END + 400e-9) & (START_TIME < RAMP_END + 420e-9)
    trace["iref"][dip] = 0.9 * FINAL
    assert start_time(trace) == pytest.approx(420, abs=2.5)


@pytest.mark.parametrize("scale", [0.45, 2.1])
def test_final_current_is_a_figure(scale):
    figures = start_figures(start_trace(scale=scale))
    assert figures["iref_ua"] == pytest.approx(10 * scale, rel=1e-6)
    assert figures["start_ns"] == pytest.approx(settling(100e-9) * 1e9, abs=2.5)


@pytest.mark.parametrize("kick", [0.05e-6, 0.2e-6])
def test_start_up_share_is_a_figure(kick):
    figures = start_figures(start_trace(kick=kick))
    assert figures["kick_pct"] == pytest.approx(100 * kick / FINAL, rel=1e-6)
    assert figures["start_ns"] == pytest.approx(settling(100e-9) * 1e9, abs=2.5)


def test_no_final_reference_current_fails():
    with pytest.raises(MeasureError, match="not positive"):
        start_figures(start_trace(scale=0.0))


def test_reference_not_settled_before_the_pulse_fails():
    with pytest.raises(MeasureError, match="before the pd pulse"):
        start_time(start_trace(first_tau=1e-6))


def test_reference_never_settled_after_release_fails():
    trace = start_trace()
    trace["iref"] = trace["iref"] * np.where(START_TIME > 13e-6, 1 + 0.1 * np.sin(START_TIME / 20e-9), 1)
    with pytest.raises(MeasureError, match="not settled"):
        start_time(trace)


def test_reference_that_ignores_pd_fails():
    trace = start_trace()
    trace["iref"] = rise(START_TIME, RAMP_END + 50e-9, 50e-9)
    with pytest.raises(MeasureError, match="stays on through the pd pulse"):
        start_time(trace)


def test_reference_on_before_the_ramp_fails():
    trace = start_trace()
    trace["iref"][START_TIME < PULSE[0]] = FINAL
    with pytest.raises(MeasureError, match="before the ramp"):
        start_time(trace)


def test_start_trace_without_pd_pulse_fails():
    trace = start_trace()
    trace["pd"] = np.zeros_like(START_TIME)
    with pytest.raises(MeasureError, match="no pd pulse"):
        start_time(trace)


# ------------------------------------------------------------------------------
# Power-down current
# ------------------------------------------------------------------------------
def test_pd_current_is_the_mean_of_the_last_100_ns():
    time = np.unique(np.concatenate((np.arange(0, 400e-9, 0.5e-9), np.arange(400e-9, 500e-9, 5e-9),
                                     [500e-9])))
    idd = np.where(time < 450e-9, 5e-6, 15e-6)
    idd[time < 300e-9] = 1e-3
    # the interpolant ramps between the samples at 445 and 450 ns
    assert pd_current({"time": time, "idd": idd}) == pytest.approx(10.25, rel=1e-9)


def test_pd_current_of_a_run_shorter_than_100_ns_fails():
    time = np.linspace(0, 80e-9, 81)
    with pytest.raises(MeasureError, match="outside the run"):
        pd_current({"time": time, "idd": np.full_like(time, 10e-6)})


def test_negative_pd_current_fails():
    time = np.linspace(0, 500e-9, 501)
    with pytest.raises(MeasureError, match="not positive"):
        pd_current({"time": time, "idd": np.full_like(time, -10e-6)})
