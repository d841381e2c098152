# ==============================================================================
# test_tabulate.py  Capture margin from printed mismatch figures
# ==============================================================================
import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tabulate  # noqa: E402

OPEN = [-20.0, 10.0, 0.0, 30.0]
REACH = [110.0, 100.0, 120.0, 105.0]
CLOSED = [0.5, -0.5, 1.0, 0.0]


def write_draws(root, corner, count=4, skip=None):
    for number in range(1, count + 1):
        folder = root / tabulate.RUNS / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        values = {"offset_open_mv": OPEN[number - 1], "reach_mv": REACH[number - 1],
                  "reach_left_mv": REACH[number - 1] + OPEN[number - 1],
                  "offset_closed_mv": CLOSED[number - 1], "sink_min_ua": 5.0 + number}
        lines = [f"{name} = {value:.6e}" for name, value in values.items() if name != skip]
        (folder / "run.log").write_text("ngspice banner\n" + "\n".join(lines) + "\n")


def test_known_draws_give_known_margin(tmp_path, monkeypatch, capsys):
    write_draws(tmp_path, "tt")
    monkeypatch.chdir(tmp_path)
    assert tabulate.main(["tt"]) == 0
    out = capsys.readouterr().out
    sigma = statistics.stdev(OPEN)
    assert f"capture margin {100 / sigma:.2f} sigma" in out
    assert f"worst draw keeps {90 / sigma:.2f} sigma" in out
    spread = abs(statistics.mean(CLOSED)) + 3 * statistics.stdev(CLOSED)
    assert f"|mean| + 3 sigma {spread:.2f} mV" in out
    assert "smallest slice sink current 6.00 uA" in out


def test_missing_figure_fails(tmp_path, monkeypatch):
    write_draws(tmp_path, "tt", skip="reach_mv")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="lacks reach_mv"):
        tabulate.main(["tt"])


def test_corner_without_samples_fails(tmp_path, monkeypatch):
    write_draws(tmp_path, "tt")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="fewer than two samples"):
        tabulate.main(["slow_cold"])
