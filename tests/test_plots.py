"""Run folders as tools/plots.py reads them, on a case folder in tests/cases/plots."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402

CASES = ROOT / "tests/cases/plots"


def test_run_conditions_and_figures():
    (run,) = plots.runs(CASES, "swing", "tt", "ring80")
    assert (run["corner"], run["vdd"], run["temp"]) == ("tt", 0.08, 27.0)
    assert run["figures"]["swing_pct"] == pytest.approx(93.5484)
    assert run["figures"]["probe_period_s"] == pytest.approx(1.79545e-3)
    assert run["figures"]["vm_v"] == pytest.approx(0.037464)


def test_missing_runs_fail():
    with pytest.raises(plots.PlotError, match="no ring80 runs"):
        plots.runs(CASES, "swing", "ss_cold", "ring80")


def test_missing_figure_fails():
    (run,) = plots.runs(CASES, "swing", "tt", "ring80")
    with pytest.raises(plots.PlotError, match="prints no pin_nw"):
        plots.figure(run, "pin_nw")


def test_deck_without_its_conditions_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text("* a deck\n.end\n")
    with pytest.raises(plots.PlotError, match="does not name"):
        plots.read_run(folder)


def test_model_plot_needs_every_corner(tmp_path):
    with pytest.raises(plots.PlotError, match="no model run"):
        plots.plot_model(tmp_path / "record", tmp_path)


def test_model_plot_fails_on_a_garbled_record(tmp_path):
    # The case's last row lacks its model column
    root = tmp_path / "record"
    for corner in plots.CORNERS:
        folder = root / corner / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_rails.txt").write_text((CASES / "record/tt/spec/model/tt/model_rails.txt").read_text())
    with pytest.raises(plots.MeasureError, match="rows do not match"):
        plots.plot_model(root, tmp_path)
