# ==============================================================================
# test_post.py  Bench figures printed by post.py from data files
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import post
from test_prbs import eye
from test_response import (probe_columns, second_order_bandwidth, transimpedance, two_pole,
                           two_pole_margin)
from test_settle import pulse_trace, settling, start_trace, wake_trace

POST = Path(__file__).resolve().parents[1] / "model" / "post.py"
FREQUENCY = np.logspace(4, 10, 601)
LOOP_FREQUENCY = np.logspace(3, 11, 801)


def write_table(path, columns):
    """A wrdata table with vector names, the scale in the first column."""
    rows = np.column_stack(list(columns.values()))
    lines = [" ".join(f"{name:<17}" for name in columns)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_frequency(path, frequency, columns):
    write_table(path, {"frequency": frequency, **columns})


def printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    """post.main on the files of tmp_path, giving the exit code and both outputs."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def call(bench):
        code = post.main([bench])
        output = capsys.readouterr()
        return code, output.out, output.err
    return call


# ------------------------------------------------------------------------------
# Figures from good files
# ------------------------------------------------------------------------------
# Each photocurrent is worst in a different figure
RESPONSES = [dict(gain=2400.0, low=0.3e6, natural=600e6, quality=0.8),
             dict(gain=2818.0, low=0.8e6, natural=500e6, quality=0.8),
             dict(gain=2600.0, low=0.4e6, natural=420e6, quality=1.0)]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_ac_prints_the_worst_of_three_photocurrents(tmp_path, run, order):
    for current, index in zip(post.AVERAGE_CURRENTS, order):
        write_frequency(tmp_path / f"ac_{current}.dat", FREQUENCY,
                        {"zmag": transimpedance(FREQUENCY, **RESPONSES[index])})
    code, out, _ = run("ac")
    assert code == 0
    figures = printed(out)
    assert list(figures) == ["zt_dbohm", "flow_mhz", "bw_mhz", "peaking_db", "hp_depth_db"]
    assert figures["zt_dbohm"] == pytest.approx(20 * np.log10(2400), abs=0.02)
    assert figures["flow_mhz"] == pytest.approx(0.8, rel=0.01)
    assert figures["bw_mhz"] == pytest.approx(second_order_bandwidth(420, 1.0), rel=3e-3)
    assert figures["peaking_db"] == pytest.approx(1.25, abs=0.02)
    # the shallowest high-pass is the one with the 0.3 MHz corner
    assert figures["hp_depth_db"] == pytest.approx(10 * np.log10(1 + 30**2), abs=0.02)


def test_noise_prints_input_referred_current(tmp_path, run):
    frequency = np.logspace(5, 10, 501)
    write_frequency(tmp_path / "noise.dat", frequency, {"onoise": np.full_like(frequency, 1e-6)})
    write_frequency(tmp_path / "noise_ac.dat", FREQUENCY, {"zmag": transimpedance(FREQUENCY, gain=2000.0)})
    code, out, _ = run("noise")
    assert code == 0
    assert printed(out)["irn_ua"] == pytest.approx(1e-6 * np.sqrt(1e9 - 1e6) / 2000 * 1e6, rel=2e-3)


def test_stb_prints_margin_and_crossover(tmp_path, run):
    write_frequency(tmp_path / "stb.dat", LOOP_FREQUENCY,
                    probe_columns(two_pole(200, 1e6, 200e6), 3e3, 3e3))
    code, out, _ = run("stb")
    margin, crossover = two_pole_margin(100, 1e6, 200e6)
    assert code == 0
    assert printed(out)["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert printed(out)["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=2e-3)


@pytest.mark.parametrize("track_pole, acquire_pole", [(200e6, 50e6), (50e6, 200e6)])
def test_loopstb_prints_the_worse_mode_either_order(tmp_path, run, track_pole, acquire_pole):
    for mode, pole in (("track", track_pole), ("acquire", acquire_pole)):
        write_frequency(tmp_path / f"loopstb_{mode}.dat", LOOP_FREQUENCY,
                        probe_columns(two_pole(200, 1e6, pole), 3e3, 3e3))
    code, out, _ = run("loopstb")
    figures = printed(out)
    track, acquire = two_pole_margin(100, 1e6, track_pole)[0], two_pole_margin(100, 1e6, acquire_pole)[0]
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(min(track, acquire), abs=0.1)
    assert figures["pm_track_deg"] == pytest.approx(track, abs=0.1)
    assert figures["pm_acquire_deg"] == pytest.approx(acquire, abs=0.1)
    assert figures["lowend_gain_db"] == pytest.approx(20 * np.log10(100), abs=0.01)


def test_prbs_prints_margin_and_supply_current(tmp_path, run):
    time = np.arange(0.0, 216e-9, 20e-12)
    error = eye(delay=300e-12, amplitude=0.1, time=time)
    write_table(tmp_path / "prbs.dat", {"time": time, "vout": 0.8 + error,
                                       "vref": np.full_like(time, 0.8), "idd": np.full_like(time, 0.019)})
    code, out, _ = run("prbs")
    figures = printed(out)
    assert code == 0
    assert figures["margin_mv"] == pytest.approx(100, abs=0.1)
    assert figures["idd_ma"] == pytest.approx(19, rel=1e-6)
    assert figures["delay_ps"] == pytest.approx(300, abs=20)


def test_wakeup_prints_microseconds(tmp_path, run):
    write_table(tmp_path / "wakeup.dat", wake_trace())
    code, out, _ = run("wakeup")
    assert code == 0
    assert printed(out) == {"wake_us": pytest.approx(0.3 * np.log(20), abs=1.5e-3),
                            "wake_1_us": pytest.approx(0.3 * np.log(20), abs=1.5e-3)}


@pytest.mark.parametrize("first_tau, second_tau", [(0.2e-6, 0.4e-6), (0.4e-6, 0.2e-6)])
def test_wakeup_prints_the_worst_release(tmp_path, run, first_tau, second_tau):
    write_table(tmp_path / "wakeup.dat", pulse_trace(first_tau, second_tau))
    code, out, _ = run("wakeup")
    figures = printed(out)
    assert code == 0
    assert figures["wake_us"] == pytest.approx(0.4 * np.log(20), abs=2e-3)
    assert figures["wake_1_us"] == pytest.approx(first_tau * 1e6 * np.log(20), abs=2e-3)
    assert figures["wake_2_us"] == pytest.approx(second_tau * 1e6 * np.log(20), abs=2e-3)


def test_wakeup_without_settling_leaves_the_worst_out(tmp_path, run):
    write_table(tmp_path / "wakeup.dat", pulse_trace(1e-6, 0.2e-6))
    code, out, err = run("wakeup")
    assert code == 0
    assert printed(out) == {"wake_2_us": pytest.approx(0.2 * np.log(20), abs=2e-3)}
    assert "wake_us not measured: wakeup after release 1: not settled" in err


def test_pdcur_prints_microamperes(tmp_path, run):
    time = np.linspace(0, 500e-9, 501)
    write_table(tmp_path / "pdcur.dat", {"time": time, "idd": np.full_like(time, 12e-6)})
    code, out, _ = run("pdcur")
    assert code == 0
    assert printed(out) == {"idd_ua": pytest.approx(12, rel=1e-9)}


def test_startup_prints_nanoseconds(tmp_path, run):
    write_table(tmp_path / "startup.dat", start_trace())
    code, out, _ = run("startup")
    assert code == 0
    assert printed(out)["start_ns"] == pytest.approx(settling(100e-9) * 1e9, abs=2.5)
    assert printed(out)["iref_ua"] == pytest.approx(10, rel=1e-6)
    assert printed(out)["kick_pct"] == 0


def test_stuck_start_up_prints_its_share(tmp_path, run):
    write_table(tmp_path / "startup.dat", start_trace(scale=7.0, kick=2e-6))
    code, out, _ = run("startup")
    assert code == 0
    assert printed(out)["iref_ua"] == pytest.approx(70, rel=1e-6)
    assert printed(out)["kick_pct"] == pytest.approx(100 * 2 / 70, rel=1e-5)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_missing_file_fails(run):
    code, out, err = run("pdcur")
    assert code == 1 and out == ""
    assert "pdcur.dat: file missing" in err


def test_one_response_without_roll_off_leaves_bandwidth_out(tmp_path, run):
    for current in post.AVERAGE_CURRENTS:
        write_frequency(tmp_path / f"ac_{current}.dat", FREQUENCY, {"zmag": transimpedance(FREQUENCY)})
    narrow = FREQUENCY[FREQUENCY < 200e6]
    write_frequency(tmp_path / "ac_42.dat", narrow, {"zmag": transimpedance(narrow)})
    code, out, err = run("ac")
    assert code == 0
    assert list(printed(out)) == ["zt_dbohm", "flow_mhz", "peaking_db", "hp_depth_db"]
    assert "bw_mhz not measured: ac_42.dat: no -3 dB point" in err


def test_ac_without_midband_fails(tmp_path, run):
    for current in post.AVERAGE_CURRENTS:
        write_frequency(tmp_path / f"ac_{current}.dat", FREQUENCY, {"zmag": transimpedance(FREQUENCY)})
    high = FREQUENCY[FREQUENCY > 30e6]
    write_frequency(tmp_path / "ac_100.dat", high, {"zmag": transimpedance(high)})
    code, out, err = run("ac")
    assert code == 1 and out == ""
    assert "ac_100.dat: sweep" in err


def test_loop_without_crossover_still_prints_its_low_end_gain(tmp_path, run):
    write_frequency(tmp_path / "loopstb_track.dat", LOOP_FREQUENCY,
                    probe_columns(two_pole(200, 1e6, 200e6), 3e3, 3e3))
    write_frequency(tmp_path / "loopstb_acquire.dat", LOOP_FREQUENCY,
                    probe_columns(two_pole(1.5, 1e6, 200e6), 3e3, 3e3))
    code, out, err = run("loopstb")
    figures = printed(out)
    assert code == 0
    assert list(figures) == ["pm_track_deg", "ugf_track_mhz", "lowend_gain_db"]
    assert figures["lowend_gain_db"] == pytest.approx(20 * np.log10(0.75), abs=0.01)
    assert "pm_deg not measured: loopstb_acquire.dat: loop gain never falls through unity" in err


def test_stb_without_crossover_prints_nothing(tmp_path, run):
    write_frequency(tmp_path / "stb.dat", LOOP_FREQUENCY,
                    probe_columns(two_pole(1.5, 1e6, 200e6), 3e3, 3e3))
    code, out, err = run("stb")
    assert code == 1 and out == ""
    assert "never falls through unity" in err


def test_garbled_file_fails(tmp_path, run):
    (tmp_path / "pdcur.dat").write_text(" time idd \n 0 1e-5 \n 1e-7 1e-5 \n 2e-7 x \n")
    code, _, err = run("pdcur")
    assert code == 1
    assert "unreadable number" in err


def test_unknown_bench_is_a_usage_error(run):
    code, _, err = run("eye")
    assert code == 2 and "usage" in err


def test_script_prints_figures_and_fails_without_folder(tmp_path):
    time = np.linspace(0, 500e-9, 501)
    write_table(tmp_path / "pdcur.dat", {"time": time, "idd": np.full_like(time, 12e-6)})
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}

    done = subprocess.run([sys.executable, str(POST), "pdcur"], env=environment,
                          capture_output=True, text=True, timeout=30)
    assert done.returncode == 0
    assert done.stdout == "idd_ua = 12\n"

    (tmp_path / "pdcur.dat").unlink()
    done = subprocess.run([sys.executable, str(POST), "pdcur"], env=environment,
                          capture_output=True, text=True, timeout=30)
    assert done.returncode != 0 and done.stdout == ""

    del environment["SIGNOFF_DIR"]
    done = subprocess.run([sys.executable, str(POST), "pdcur"], env=environment,
                          capture_output=True, text=True, timeout=30)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
