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
    assert next(line for line in lines() if "`swing`" in line).endswith("| extracted ring, schematic of pump |")
    assert next(line for line in lines() if "`bare_swing`" in line).endswith("| extracted ring |")
    assert next(line for line in lines() if "`trip`" in line).endswith("| schematic |")
    assert next(line for line in lines() if "`unrun`" in line).endswith("| not measured |")


def test_command_bench_is_the_model():
    assert next(line for line in lines() if "`agreement`" in line).endswith(
        "| model, fitted from extracted ring, schematic of pump |")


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


def margin_lines(values=f"{CASE}/values.csv"):
    return results_table.table(f"{CASE}/config.toml", values, ("tt", "ss_cold"), margins=True).splitlines()


def test_margin_is_the_least_over_a_corner():
    # 72.5 and 81.25 % against at least 60: the nearer value leaves 12.5
    swing = next(line for line in margin_lines() if "`swing`" in line)
    assert swing.startswith("| `swing` | `chain.swing_pct` | tt | ≥ 60 % | 72.5 at 0 C, 81.25 at 70 C | 12.5 % |")


def test_margin_in_either_order(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nswing,tt temp=0,81.25,%,schematic\n"
                      "swing,tt temp=70,72.5,%,schematic\ntrip,ss_cold,0.5,V,schematic\n")
    swing = next(line for line in margin_lines(str(values)) if "`swing`" in line)
    assert "| 12.5 % |" in swing


def test_margin_of_a_window_is_its_nearer_edge(tmp_path):
    # 0.5 V inside 0.45 to 0.65 V is 0.05 V from the lower edge; 0.63 V is 0.02 V from the upper
    trip = next(line for line in margin_lines() if "`trip`" in line)
    assert trip == "| `trip` | `alone.trip_v` | ss_cold | ≥ 0.45 and ≤ 0.65 V | 0.5 | 0.05 V | schematic |"
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ntrip,ss_cold,0.63,V,schematic\n")
    assert "| 0.02 V |" in next(line for line in margin_lines(str(values)) if "`trip`" in line)


def test_missed_limit_gives_a_negative_margin(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nswing,tt,55,%,schematic\nunrun,tt,1.5,,schematic\n")
    found = margin_lines(str(values))
    assert "| -5 % |" in next(line for line in found if "`swing`" in line)
    assert "| -0.5 |" in next(line for line in found if "`unrun`" in line)


def test_margins_of_a_row_not_run():
    assert next(line for line in margin_lines() if "`unrun`" in line).endswith("| not measured |  |  |")


def test_library_layout_draws_every_listed_cell(tmp_path):
    config = tmp_path / "config.toml"
    text = (ROOT / CASE / "config.toml").read_text().replace(
        '[library]\ncells = ["ring", "pump"]\n\n[[cell]]\nname = "ring"\nlayout = "build/ring.gds"\n',
        '[library]\ncells = ["ring"]\nlayout = "build/{cell}.gds"\n')
    assert 'layout = "build/{cell}.gds"' in text
    config.write_text(text)
    table = results_table.table(str(config), f"{CASE}/values.csv", ("tt", "ss_cold")).splitlines()
    assert next(line for line in table if "`swing`" in line).endswith("| extracted ring |")
    assert next(line for line in table if "`trip`" in line).endswith("| schematic |")
