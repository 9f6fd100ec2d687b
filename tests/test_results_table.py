"""Known answers for tools/results_table.py on a small configuration in tests/cases/results."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

CASE = "tests/cases/results"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def lines():
    return results_table.table(f"{CASE}/config.toml", f"{CASE}/values.csv", ("tt", "ss_cold")).splitlines()


def test_corners_and_temperatures_in_their_columns():
    swing = next(line for line in lines() if "`swing`" in line)
    assert "| 72.5 at 0 C, 81.25 at 70 C |  |" in swing
    trip = next(line for line in lines() if "`trip`" in line)
    assert "|  | 0.5 |" in trip


def test_extracted_only_where_the_deck_includes_the_drawn_cell():
    assert next(line for line in lines() if "`swing`" in line).endswith("| extracted ring, schematic of the rest |")
    assert next(line for line in lines() if "`trip`" in line).endswith("| schematic |")
    assert next(line for line in lines() if "`unrun`" in line).endswith("| not measured |")


def test_missing_values_file_fails():
    run = subprocess.run([sys.executable, "tools/results_table.py", "--config", f"{CASE}/config.toml",
                          "--values", f"{CASE}/absent.csv"], capture_output=True, text=True)
    assert run.returncode != 0 and "absent.csv is missing" in run.stderr


def test_missing_deck_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text((ROOT / CASE / "config.toml").read_text().replace("chain.spice", "nowhere.spice"))
    with pytest.raises(SystemExit):
        results_table.table(str(config), f"{CASE}/values.csv")


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((ROOT / CASE / "values.csv").read_text() + "trip,tt,garbled,V,schematic\n")
    with pytest.raises(SystemExit, match="no number"):
        results_table.table(f"{CASE}/config.toml", str(values))
