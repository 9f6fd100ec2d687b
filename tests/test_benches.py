"""A failed analysis ends a bench at once, in the period probe and after a main run."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tests" / "cases" / "aborting_run.spice"

PROBE = """.control
set num_threads=1
let window = 200e-6
set probe_osc = osc
set probe_vddr = vddr
.endc
.include {benches}/period_probe.spice
.control
echo finished
.endc"""

MAIN_RUN = """.control
set num_threads=1
let goal = 0
let fired = 0
tran 0.1u 200u
let goal = 200u
.endc
.include {benches}/run_check.spice
.control
echo finished
.endc"""

STOPPED_RUN = """.control
set num_threads=1
let goal = 0
let fired = 0
stop when v(osc) > 0.1
tran 0.1u 200u
let goal = 200u
let fired = v(osc)[length(time) - 1] gt 0.1
.endc
.include {benches}/run_check.spice
.control
echo finished
.endc"""


def run_deck(tmp_path, body, drive):
    kit = Path(os.environ.get("PDK_ROOT", ""), "sky130A")
    assert kit.is_dir(), "the tests need the sky130A kit under PDK_ROOT"
    assert shutil.which("ngspice"), "the tests need ngspice"
    deck = TEMPLATE.read_text().format(kit=kit, drive=drive, body=body.format(benches=ROOT / "benches"))
    path = tmp_path / "deck.spice"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    return result, result.stdout + result.stderr


def test_probe_stops_at_the_first_aborted_run(tmp_path):
    result, log = run_deck(tmp_path, PROBE, 0.4)
    assert log.count("Timestep too small") == 1
    assert "probe: error" in log
    assert "finished" not in log
    assert result.returncode != 0


def test_main_run_that_aborts_fails(tmp_path):
    result, log = run_deck(tmp_path, MAIN_RUN, 0.4)
    assert "Timestep too small" in log
    assert "run_check: error" in log
    assert "finished" not in log
    assert result.returncode != 0


def test_main_run_that_completes_goes_on(tmp_path):
    result, log = run_deck(tmp_path, MAIN_RUN, 0.2)
    assert "Timestep too small" not in log
    assert "finished" in log
    assert result.returncode == 0


def test_run_stopped_by_its_condition_goes_on(tmp_path):
    result, log = run_deck(tmp_path, STOPPED_RUN, 0.2)
    assert "run_check: error" not in log
    assert "finished" in log
    assert result.returncode == 0
