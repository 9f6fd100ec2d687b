"""Known answers for tools/area.py on a small netlist in tests/cases/area."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import area  # noqa: E402

CASE = ROOT / "tests/cases/area/top.spice"


def test_leaf_counts_gate_diffusions_and_plate():
    # 4 x 0.5 + 1 + 2 = 5 um2 of transistor and 10 x 5 = 50 um2 of MIM; the well diode adds nothing
    assert area.cell_area(area.read_cells([CASE]), "leaf") == pytest.approx((5.0, 50.0))


def test_instances_add_up():
    assert area.cell_area(area.read_cells([CASE]), "pair") == pytest.approx((10.0, 100.0))


def test_drawn_area_replaces_the_estimate():
    lines = area.table(area.read_cells([CASE]), "top", {"drawn": 250.0}).splitlines()
    assert "| xpair | pair | 10 | 100 | 110 | estimate |" in lines
    assert "| xdrawn | drawn | 26 | 0 | 250.0 | drawn |" in lines
    assert "| xwire | sky130_fd_pr__cap_mim_m3_1 | 0 | 6 | 6 | estimate |" in lines
    assert lines[-1] == "| total | top |  |  | 366 | estimate |"


def test_undefined_cell_fails(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text(CASE.read_text().replace("x2 m b vss leaf", "x2 m b vss nowhere"))
    with pytest.raises(area.AreaError, match="nowhere is not defined"):
        area.cell_area(area.read_cells([netlist]), "pair")


def test_garbled_size_fails(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text(CASE.read_text().replace("w=10 l=5", "w=10 l=five"))
    with pytest.raises(area.AreaError, match="l is not a number"):
        area.cell_area(area.read_cells([netlist]), "leaf")


def test_missing_netlist_fails():
    run = subprocess.run([sys.executable, str(ROOT / "tools/area.py"), str(ROOT / "tests/cases/area/absent.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "absent.spice is missing" in run.stderr


def report(tmp_path, cell, value):
    path = tmp_path / f"{cell}.json"
    path.write_text('{"figures": {"%s.area_um2": %s, "spec.other": 1}}' % (cell, value))
    return path


def test_report_gives_the_drawn_area(tmp_path):
    assert area.report_area("drawn", report(tmp_path, "drawn", 250.5)) == pytest.approx(250.5)


def test_report_without_the_cell_fails(tmp_path):
    with pytest.raises(area.AreaError, match="gives no area for pair"):
        area.report_area("pair", report(tmp_path, "drawn", 250.5))


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{figures")
    with pytest.raises(area.AreaError, match="holds no figures"):
        area.report_area("drawn", path)


def test_budget_shares_known_answer():
    cells = area.read_cells([CASE])
    budgets = [("big", ["pair"], 0.0001), ("rest", ["drawn", "sky130_fd_pr__cap_mim_m3_1"], 0.0005)]
    lines = area.budget_table(cells, "top", {"drawn": 250.0}, budgets).splitlines()
    # pair estimates at 110 um2, 110 % of 100 um2; drawn 250 and the wire's 6 um2 are 256 of 500
    assert "| big | pair | 0.0001 | 0.0001 | 110 % |" in lines
    assert "| rest | drawn, sky130_fd_pr__cap_mim_m3_1 | 0.0003 | 0.0005 | 51 % |" in lines


def test_block_left_out_of_every_budget_fails():
    with pytest.raises(area.AreaError, match="no budget holds drawn"):
        area.budget_table(area.read_cells([CASE]), "top", {}, [("big", ["pair", "sky130_fd_pr__cap_mim_m3_1"], 1)])
