"""Known answers for the averaged model's fits, its Verilog-A source and its record table."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import model_fit  # noqa: E402
import record_table  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SOURCE = ROOT / "models" / "ticstart_avg.va"


def close(found, expected, share):
    return abs(found / expected - 1) <= share


# Ring

RING = {"f_ref": 9.6e3, "v_ref": 0.2, "n_ring": 1.6, "bend": 2.3}
LEVELS = [0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3]


def test_ring_fit_recovers_its_parameters():
    freq = model_fit.ring_frequency(RING, LEVELS, 27)
    found = model_fit.fit_ring(LEVELS, freq, 27)
    assert close(found["f_ref"], RING["f_ref"], 0.01)
    assert close(found["n_ring"], RING["n_ring"], 0.01)
    assert close(found["bend"], RING["bend"], 0.02)


def test_ring_fit_follows_temperature():
    # The same frequencies read at 70 C need a smaller n, since VT is larger there
    freq = model_fit.ring_frequency(RING, LEVELS, 27)
    found = model_fit.fit_ring(LEVELS, freq, 70)
    assert close(found["n_ring"], RING["n_ring"] * 300.15 / 343.15, 0.01)


def test_ring_fit_rejects_a_falling_frequency_and_bad_data():
    freq = model_fit.ring_frequency(RING, LEVELS, 27)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_ring(LEVELS, freq[::-1], 27)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_ring(LEVELS, np.append(freq[:-1], math.nan), 27)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_ring(LEVELS[:3], freq[:3], 27)


def ring_record(path, period, vin=0.2, step=10e-6, length=2e-3, samples=40001, noise_before=True):
    """A ring node that runs from the step with a known period, and rounding noise before it."""
    time = np.linspace(0, length, samples)
    on = time >= step
    osc = np.where(on, vin * (np.sin(2 * math.pi * (time - step) / period) > 0), 0.0)
    if noise_before:
        osc = osc + np.where(on, 0.0, 1e-18 * np.sin(time * 7e7))
    vddr = np.where(on, vin, 1e-19)
    iteg = np.where(on, -20e-9, 0.0)
    columns = {"time": time, "osc": osc, "vddr": vddr, "vin": np.where(on, vin, 0.0), "iteg": iteg}
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("period", [104e-6, 52e-6])
def test_ring_level_reads_its_period(tmp_path, period):
    found = model_fit.ring_level(ring_record(tmp_path / "ring.txt", period), 0.2)
    assert close(found["period"], period, 0.005)
    assert close(found["iin"], 20e-9, 0.01)
    assert close(found["vin"], 0.2, 0.01)


def test_ring_level_ignores_noise_before_the_step(tmp_path):
    # A record that ends before the step holds only rounding noise, which crosses half of VDDR
    path = ring_record(tmp_path / "ring.txt", 104e-6, step=3e-3, length=2e-3)
    with pytest.raises(MeasureError, match="fewer than 4"):
        model_fit.ring_level(path, 0.2)


def test_ring_level_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model_fit.ring_level(tmp_path / "absent.txt", 0.2)
    with pytest.raises(MeasureError):
        model_fit.ring_level(CASES / "model_ring_garbled.txt", 0.2)


# Pump

PUMP = {"gain": 0.93, "i_leak": 20e-12, "k_rout": 1.6, "k_drop": 1.2}


def pump_points(params, vin=0.2, freq=9.6e3, held=0.3, temp=27):
    """Open rails at the clock and at half of it, a rail loaded by 4 N / (f Cfly), and a held rail."""
    load = 4 * model_fit.STAGES / (freq * model_fit.C_FLY)
    loaded = optimize.brentq(lambda rail: model_fit.pump_current(params, vin, freq, rail, temp) - rail / load,
                             0, model_fit.pump_voc(params, vin, freq, temp))
    return [(vin, freq, model_fit.pump_voc(params, vin, freq, temp), 0.0),
            (vin, freq, loaded, loaded / load),
            (vin, freq, held, float(model_fit.pump_current(params, vin, freq, held, temp))),
            (vin, freq / 2, model_fit.pump_voc(params, vin, freq / 2, temp), 0.0)]


def test_pump_fit_recovers_its_parameters():
    found, worst = model_fit.fit_pump(pump_points(PUMP), 27)
    assert worst < 1e-6
    for name in PUMP:
        assert close(found[name], PUMP[name], 0.01), name


def test_pump_fit_holds_a_leak_free_pump_at_zero():
    found, _ = model_fit.fit_pump(pump_points(dict(PUMP, i_leak=0.0)), 27)
    assert abs(found["i_leak"]) < 1e-15
    assert close(found["gain"], PUMP["gain"], 0.01)


def test_pump_fit_tells_the_drop_slope_from_the_resistance():
    # Twice the slope at the same small-drop resistance: the held rail passes less current
    soft = dict(PUMP, k_drop=2 * PUMP["k_drop"])
    assert pump_points(soft)[2][3] < 0.8 * pump_points(PUMP)[2][3]
    found, _ = model_fit.fit_pump(pump_points(soft), 27)
    assert close(found["k_drop"], soft["k_drop"], 0.01)
    assert close(found["k_rout"], PUMP["k_rout"], 0.01)


def test_pump_fit_takes_a_resistance_that_falls_with_the_drop():
    # A stage on the wrong clock phase at ff_hot: 65.9 Mohm at a 0.375 V drop, 60.2 Mohm at 0.523 V
    freq = 127051.0
    load = 4 * model_fit.STAGES / (freq * model_fit.C_FLY)
    points = [(0.2, freq, 0.82312, 0.0), (0.2, freq, 0.448161, 0.448161 / load), (0.2, freq, 0.3, 8.69412e-9),
              (0.2, freq / 2, 0.805449, 0.0)]
    found, worst = model_fit.fit_pump(points, 70)
    assert worst < 1e-6
    assert -0.7 < found["k_drop"] < 0
    assert model_fit.pump_current(found, 0.2, freq, 0.3, 70) == pytest.approx(8.69412e-9, rel=1e-5)


def test_pump_current_known_answer():
    # A drop of 1 / k_drop doubles the resistance, so the current is half of drop / rout
    freq = 9.6e3
    rout = model_fit.pump_rout(PUMP, freq)
    voc = model_fit.pump_voc(PUMP, 0.2, freq, 27)
    drop = 1 / PUMP["k_drop"]
    assert model_fit.pump_current(PUMP, 0.2, freq, voc - drop, 27) == pytest.approx(drop / rout / 2, rel=1e-9)
    assert model_fit.pump_current(PUMP, 0.2, freq, voc, 27) == 0
    # above its open rail the pump takes current back
    assert model_fit.pump_current(PUMP, 0.2, freq, voc + 0.1, 27) < 0


def test_pump_voc_has_no_leakage_without_input():
    assert model_fit.pump_voc(PUMP, 0.0, 100.0, 27) == 0
    assert model_fit.pump_voc(dict(PUMP, i_leak=-20e-12), 0.0, 100.0, 27) == 0


def test_pump_fit_takes_an_open_rail_that_rises_as_the_clock_slows():
    # A stage on the wrong clock phase at ss_cold: 0.768 V open, 0.862 V at half the clock
    freq = 667.3
    load = 4 * model_fit.STAGES / (freq * model_fit.C_FLY)
    points = [(0.2, freq, 0.76836, 0.0), (0.2, freq, 0.273735, 0.273735 / load), (0.2, freq, 0.2, 2.03e-11),
              (0.2, freq / 2, 0.862193, 0.0)]
    found, worst = model_fit.fit_pump(points, 0)
    assert worst < 1e-6
    assert found["i_leak"] < 0
    assert model_fit.pump_voc(found, 0.2, freq, 0) == pytest.approx(0.76836, abs=1e-6)
    assert found["gain"] * 6 * 0.2 == pytest.approx(2 * 0.76836 - 0.862193, abs=1e-5)


def test_pump_fit_needs_two_frequencies_and_two_loads():
    points = pump_points(PUMP)
    with pytest.raises(model_fit.FitError, match="two clock frequencies"):
        model_fit.fit_pump([points[0], points[1], points[2], points[0]], 27)
    with pytest.raises(model_fit.FitError, match="two loaded rails"):
        model_fit.fit_pump([points[0], points[1], points[1], points[3]], 27)
    with pytest.raises(model_fit.FitError, match="four or more"):
        model_fit.fit_pump(points[:3], 27)
    with pytest.raises(model_fit.FitError, match="not a number"):
        model_fit.fit_pump(points[:3] + [(0.2, 4.8e3, math.nan, 0.0)], 27)
    with pytest.raises(model_fit.FitError, match="negative"):
        model_fit.fit_pump(points[:2] + [(0.2, 9.6e3, 0.3, -1e-9)] + points[3:], 27)


# Ladder

LADDER = dict(PUMP, c_inner=4e-12, c_pump=1.5e-12)


def test_ladder_without_inner_charge_rises_with_one_time_constant():
    # A linear pump with no inner capacitance is one RC from the open rail
    params = dict(LADDER, k_drop=0.0, c_inner=1e-20)
    freq = 9.6e3
    tau = model_fit.pump_rout(params, freq) * (params["c_pump"] + 5e-12)
    voc = model_fit.pump_voc(params, 0.2, freq, 27)
    time = np.array([0.5, 1.0, 2.0]) * tau
    rail = model_fit.ladder_rail(params, time, 0.2, freq, 5e-12, lambda level: 0.0, 27)
    assert rail == pytest.approx(voc * -np.expm1(-time / tau), rel=1e-3)


def test_ladder_settles_where_the_static_pump_meets_its_load():
    freq, load = 9.6e3, 1e9
    rail = model_fit.ladder_rail(LADDER, [0.5], 0.2, freq, 5e-12, lambda level: level / load, 27)[-1]
    assert model_fit.pump_current(LADDER, 0.2, freq, rail, 27) == pytest.approx(rail / load, rel=1e-3)


def test_ladder_inner_charge_slows_the_rise():
    # The inner nodes start at VIN and lend the rail their charge at first, but they must be lifted
    # with it later
    freq = 9.6e3
    time = [8e-3]
    light = model_fit.ladder_rail(dict(LADDER, c_inner=1e-12), time, 0.2, freq, 5e-12, lambda level: 0.0, 27)
    heavy = model_fit.ladder_rail(dict(LADDER, c_inner=8e-12), time, 0.2, freq, 5e-12, lambda level: 0.0, 27)
    assert heavy[0] < light[0] - 0.05


def test_ladder_fit_recovers_its_capacitances():
    freq, load = 9.6e3, 4 * model_fit.STAGES / (9.6e3 * model_fit.C_FLY)
    time = (np.arange(150) + 0.5) / freq
    rail = model_fit.ladder_rail(LADDER, time, 0.2, freq, 5e-12, lambda level: level / load, 27)
    found, worst = model_fit.fit_ladder(PUMP, time, rail, 0.2, freq, 5e-12, load, 27)
    assert worst < 1e-4
    assert close(found["c_inner"], LADDER["c_inner"], 0.02)
    assert close(found["c_pump"], LADDER["c_pump"], 0.05)


def test_ladder_fit_rejects_bad_data():
    freq, load = 9.6e3, 1e9
    time = (np.arange(150) + 0.5) / freq
    rail = model_fit.ladder_rail(LADDER, time, 0.2, freq, 5e-12, lambda level: level / load, 27)
    with pytest.raises(model_fit.FitError, match="not a number"):
        model_fit.fit_ladder(PUMP, time, np.append(rail[:-1], math.nan), 0.2, freq, 5e-12, load, 27)
    with pytest.raises(model_fit.FitError, match="ten or more"):
        model_fit.fit_ladder(PUMP, time[:5], rail[:5], 0.2, freq, 5e-12, load, 27)
    # a rail that falls as the pump runs is no ladder's
    with pytest.raises(model_fit.FitError, match="did not converge"):
        model_fit.fit_ladder(PUMP, time, rail[::-1], 0.2, freq, 5e-12, load, 27)


def test_held_current_under_ripple():
    period, level = 1e-4, 1.7e-9
    time = np.linspace(0, 150 * period, 150 * 100 + 1)
    current = level + 0.8e-9 * np.exp(-time / (10 * period)) + 2e-9 * np.sin(2 * math.pi * time / period)
    assert model_fit.held_current(time, current, period) == pytest.approx(level, rel=1e-3)
    assert model_fit.held_current(time, 2 * current, period) == pytest.approx(2 * level, rel=1e-3)


def test_held_current_refuses_a_record_still_moving_or_garbled():
    period = 1e-4
    time = np.linspace(0, 150 * period, 15001)
    with pytest.raises(model_fit.FitError, match="not settled"):
        model_fit.held_current(time, 1.7e-9 * (1 - np.exp(-time / (60 * period))), period)
    with pytest.raises(model_fit.FitError, match="not a number"):
        model_fit.held_current(time, np.append(np.ones(15000), math.nan), period)
    with pytest.raises(model_fit.FitError, match="too few"):
        model_fit.held_current(time[:1001], np.ones(1001), period)


def test_settle_finds_level_and_time_constant_under_ripple():
    period, tau, level = 1e-4, 25e-4, 1.13
    time = np.linspace(0, 300 * period, 300 * 100 + 1)
    ripple = 2e-3 * np.sin(2 * math.pi * time / period)
    rail = level - 1.1 * np.exp(-time / tau) + ripple
    found_level, found_tau = model_fit.settle(time, rail, period)
    assert abs(found_level - level) < 1e-4
    assert close(found_tau, tau, 0.01)


def test_settle_refuses_a_rail_far_from_settled():
    period = 1e-4
    time = np.linspace(0, 40 * period, 4001)
    rail = 1.1 * (1 - np.exp(-time / (200 * period)))
    with pytest.raises(model_fit.FitError):
        model_fit.settle(time, rail, period)


# Rail loads

LOADS = {"i_sat": 60e-12, "v_sat": 0.15, "g_load": 30e-12, "i_div": 1e-13, "v_div": 0.25}


def test_detector_fit_recovers_the_current():
    rail = np.linspace(0, 1.4, 1401)
    current = model_fit.detector_current(LOADS, rail)
    found, worst = model_fit.fit_detector(rail, current)
    assert worst < 0.01
    assert close(found["i_sat"], LOADS["i_sat"], 0.03)
    assert close(found["v_sat"], LOADS["v_sat"], 0.03)
    assert close(found["v_div"], LOADS["v_div"], 0.03)
    # Twice the current must read as twice the sink
    doubled, _ = model_fit.fit_detector(rail, 2 * current)
    assert close(doubled["i_sat"], 2 * LOADS["i_sat"], 0.03)


def test_detector_fit_rejects_bad_data():
    rail = np.linspace(0, 1.4, 101)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_detector(rail, np.append(model_fit.detector_current(LOADS, rail[:-1]), math.nan))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_detector(rail, -model_fit.detector_current(LOADS, rail))


def load_ramps(cap, rate=100.0, trip=None):
    """Slow and fast ramps of the same loads; the fast one carries cap and, if given, a trip spike."""
    slow = np.linspace(0, 1.4, 2801)
    fast = np.linspace(0, 1.4, 2801)
    extra = cap * rate + np.zeros_like(fast)
    if trip is not None:
        extra = extra + np.where(np.abs(fast - trip) < 0.02, 20e-9, 0.0)
    return (slow, model_fit.detector_current(LOADS, slow), fast,
            model_fit.detector_current(LOADS, fast) + extra)


def test_load_charge_known_answer():
    assert model_fit.fit_load_charge(*load_ramps(0.4e-12), 100.0) == pytest.approx(0.4e-12, rel=1e-6)
    assert model_fit.fit_load_charge(*load_ramps(0.8e-12), 100.0) == pytest.approx(0.8e-12, rel=1e-6)
    # the same extra current on a ramp ten times as fast is a tenth of the capacitance
    assert model_fit.fit_load_charge(*load_ramps(0.4e-12), 1000.0) == pytest.approx(0.04e-12, rel=1e-6)


def test_load_charge_passes_over_the_trip():
    assert model_fit.fit_load_charge(*load_ramps(0.4e-12, trip=0.6), 100.0) == pytest.approx(0.4e-12, rel=1e-6)


def test_load_charge_reads_less_current_on_the_fast_ramp_as_none():
    slow, slow_current, fast, fast_current = load_ramps(0.4e-12)
    assert model_fit.fit_load_charge(fast, fast_current, slow, slow_current, 100.0) == 0


def test_load_charge_rejects_bad_data():
    slow, slow_current, fast, fast_current = load_ramps(0.4e-12)
    with pytest.raises(model_fit.FitError, match="not a number"):
        model_fit.fit_load_charge(slow, slow_current, fast, np.append(fast_current[:-1], math.nan), 100.0)
    with pytest.raises(model_fit.FitError, match="different lengths"):
        model_fit.fit_load_charge(slow, slow_current, fast, fast_current[:-1], 100.0)
    with pytest.raises(model_fit.FitError, match="rate"):
        model_fit.fit_load_charge(slow, slow_current, fast, fast_current, 0.0)
    with pytest.raises(model_fit.FitError, match="eight points"):
        model_fit.fit_load_charge(slow[:100], slow_current[:100], fast[2000:], fast_current[2000:], 100.0)


# Comparison

def test_error_figure_known_answer_in_both_orders():
    assert model_fit.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_fit.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model_fit.error_pct(1.0, 1.1) == pytest.approx(100 / 11)
    with pytest.raises(model_fit.FitError):
        model_fit.error_pct(1.0, 0.0)
    with pytest.raises(model_fit.FitError):
        model_fit.error_pct(math.nan, 1.0)


def test_rise_times_known_answer():
    # 0.1 V/ms from a step at 1 ms: 0.3 V after 3 ms, 0.75 V after 7.5 ms
    time = np.linspace(0, 10e-3, 1001)
    rail = np.clip(100 * (time - 1e-3), 0, None)
    found = model_fit.rise_times(time, rail, 1e-3, [0.3, 0.75])
    assert found == pytest.approx([3e-3, 7.5e-3], rel=1e-6)
    # levels in the order asked for
    assert model_fit.rise_times(time, rail, 1e-3, [0.75, 0.3]) == pytest.approx([7.5e-3, 3e-3], rel=1e-6)


def test_rise_times_fail_on_a_level_never_reached_or_garbled():
    time = np.linspace(0, 10e-3, 1001)
    rail = 0.7 * -np.expm1(-time / 2e-3)
    with pytest.raises(model_fit.NeverReached, match="never reaches 0.75"):
        model_fit.rise_times(time, rail, 0.0, [0.3, 0.75])
    with pytest.raises(model_fit.FitError, match="not a number"):
        model_fit.rise_times(time, np.append(rail[:-1], math.nan), 0.0, [0.3])
    with pytest.raises(model_fit.FitError, match="not a number"):
        model_fit.rise_times(time, rail[:-1], 0.0, [0.3])


def test_rise_error_takes_the_worst_level_in_either_order():
    chain = [1.0, 2.0, 4.0]
    # 20 % early at the first level, 10 % late at the last
    assert model_fit.rise_error_pct([0.8, 2.0, 4.4], chain) == (pytest.approx(20.0), 0)
    assert model_fit.rise_error_pct([0.9, 2.0, 4.8], chain) == (pytest.approx(20.0), 2)
    # the error is a share of the transistors' time, not of the model's
    assert model_fit.rise_error_pct([2.0], [1.0]) == (pytest.approx(100.0), 0)
    assert model_fit.rise_error_pct([1.0], [2.0]) == (pytest.approx(50.0), 0)


def test_rise_error_rejects_bad_data():
    with pytest.raises(model_fit.FitError, match="number"):
        model_fit.rise_error_pct([1.0, 2.0], [1.0])
    with pytest.raises(model_fit.FitError, match="not a number"):
        model_fit.rise_error_pct([1.0, math.nan], [1.0, 2.0])
    with pytest.raises(model_fit.FitError, match="not positive"):
        model_fit.rise_error_pct([1.0, 2.0], [0.0, 2.0])


# Verilog-A source

def test_model_source_has_no_events():
    text = re.sub(r"//[^\n]*", "", SOURCE.read_text())
    for word in ("cross", "above", "timer", "transition", "idtmod", "absdelay", "last_crossing"):
        assert not re.search(rf"\b{word}\s*\(", text), word
    assert "@" not in text


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    assert openvaf and shutil.which("ngspice"), "openvaf and ngspice must be on the PATH"
    osdi = tmp_path_factory.mktemp("model") / "ticstart_avg.osdi"
    subprocess.run([openvaf, str(SOURCE), "-o", str(osdi)], check=True, capture_output=True)
    return osdi


MODEL = dict(RING, **LADDER, **LOADS, c_load=0.4e-12, c_run=10e-12)


def run_model(osdi, folder, params, source, cap, stop, step):
    """The compiled model driven by an ideal VIN source; returns time, VIN and RAIL."""
    values = " ".join(f"{key}={value:.9g}" for key, value in params.items())
    deck = folder / "model.spice"
    deck.write_text(f"""* model known answer
.control
pre_osdi {osdi}
.endc
.temp 27
vin vin 0 {source}
n1 vin rail 0 card
.model card ticstart_avg {values}
crail rail 0 {cap:.6g}
.control
set num_threads=1
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata rail.txt v(vin) v(rail)
.endc
.end
""")
    result = subprocess.run([shutil.which("ngspice"), "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0 and (folder / "rail.txt").is_file(), result.stdout + result.stderr
    table = np.loadtxt(folder / "rail.txt")
    return table[:, 0], table[:, 1], table[:, 3]


def test_model_settles_where_its_equations_say(compiled, tmp_path):
    """The compiled model's settled rail against the same equations solved in Python."""
    _, _, rail = run_model(compiled, tmp_path, MODEL, "0.2", 5e-12, 2, 1e-3)
    freq = model_fit.ring_frequency(MODEL, 0.2, 27)
    expected = optimize.brentq(lambda level: model_fit.pump_current(MODEL, 0.2, freq, level, 27)
                               - model_fit.detector_current(MODEL, level), 0, 1.5)
    assert abs(rail[-1] - expected) < 1e-3


def test_model_rises_as_its_ladder(compiled, tmp_path):
    """The compiled model's rise after a VIN step against the ladder integrated in Python."""
    freq = float(model_fit.ring_frequency(MODEL, 0.2, 27))
    time, _, rail = run_model(compiled, tmp_path, MODEL, "pwl(0 0 1n 0.2)", 5e-12, 80 / freq, 0.01 / freq)
    moments = np.array([2, 5, 10, 20, 40, 80]) / freq
    expected = model_fit.ladder_rail(MODEL, moments - 1e-9, 0.2, freq, 5e-12 + MODEL["c_load"],
                                     lambda level: model_fit.detector_current(MODEL, level), 27)
    assert np.interp(moments, time, rail) == pytest.approx(expected, rel=0.01)
    # the inner charge is there: without it the rail is far higher after 80 periods
    quick = model_fit.ladder_rail(dict(MODEL, c_inner=1e-18), moments[-1:], 0.2, freq, 5e-12 + MODEL["c_load"],
                                  lambda level: model_fit.detector_current(MODEL, level), 27)
    assert rail[-1] < 0.85 * quick[0]


@pytest.mark.parametrize("leak", [20e-12, -20e-12])
def test_model_rail_stays_at_zero_without_input(compiled, tmp_path, leak):
    """No rail before the step, with the leakage of either sign, and a rising rail after it."""
    params = dict(MODEL, i_leak=leak)
    time, vin, rail = run_model(compiled, tmp_path, params, "pwl(0 0 50m 0 50.001m 0.2)", 5e-12, 0.1, 1e-4)
    before = time < 50e-3
    assert np.all(vin[before] == 0)
    assert np.max(np.abs(rail[before])) < 1e-6
    assert rail[-1] > 0.3


# Record table

def test_record_table_reads_a_log(tmp_path):
    folder = tmp_path / "tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("record_t075_ms = 389.5\nrecord_rail_v = 1.098\nrail_error_pct = 0.297\n"
                                        "rise_error_5pf_pct = 4.88\nrise_error_50pf_pct = 1.75\n"
                                        "record_cpu_s = 0.21\nchain_cpu_s = 58.2\nstore_cpu_s = 67.1\n")
    lines = record_table.table(tmp_path, ["tt"]).splitlines()
    assert "| 389.5 |" in lines[2] and "| 1.75 |" in lines[3]
    assert "| 58.2 |" in lines[-2] and "| 67.1 |" in lines[-1]


def test_record_table_missing_and_garbled_logs_fail(tmp_path):
    with pytest.raises(record_table.RecordError):
        record_table.table(tmp_path, ["tt"])
    with pytest.raises(record_table.RecordError, match="garbled"):
        record_table.read_figures(CASES / "model_log_garbled.txt")


def test_record_table_needs_the_store_rise(tmp_path):
    # A log from before the 50 pF run has no rise error to set beside the record
    folder = tmp_path / "tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("record_t075_ms = 389.5\nrecord_rail_v = 1.098\nrail_error_pct = 0.297\n"
                                        "record_cpu_s = 0.21\nchain_cpu_s = 58.2\n")
    with pytest.raises(record_table.RecordError, match="rise_error_50pf_pct is missing"):
        record_table.table(tmp_path, ["tt"])
