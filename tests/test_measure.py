"""Known answers for the bench measurements, on synthetic waveforms."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_measure(bench, data):
    """measure.py's command line on a record, at a 200 mV input."""
    return subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), bench, "--data", data, "--vin", "0.2"],
                          capture_output=True, text=True)


def start_up(period=10e-6, vin=0.2, step=100e-6, ready_at=600e-6, rail_stall=None, ready_share=1.0,
             stop_after=3, length=1e-3, samples=20001, ready_falls=None, rise=500e-6, restart_at=None):
    """A chain that starts at the step, pumps RAIL, and raises READY at ready_at, after which the ring runs
    stop_after more periods, and from restart_at runs again."""
    time = np.linspace(0, length, samples)
    vin_wave = np.where(time >= step, vin, 0.0)
    current = np.where(time >= step, -10e-6, 0.0)
    running = (time >= step) & (time <= ready_at + stop_after * period)
    if restart_at is not None:
        running |= time >= restart_at
    osc = np.where(running, vin / 2 * (1 + np.sin(2 * np.pi * (time - step) / period - np.pi / 2)), 0.0)
    rail = np.clip((time - step) / rise * 0.55, 0, None)
    if rail_stall is not None:
        rail = np.minimum(rail, rail_stall)
    ready = np.where(time >= ready_at, rail, rail * ready_share if rail_stall is not None else 0.01 * rail)
    if ready_falls is not None:
        ready = np.where(time >= ready_falls, 0.0, ready)
    clk = np.where(running & (osc > vin / 2), vin, 0.0)
    clkb = np.where(running & (osc <= vin / 2), 0.9 * vin, 0.0)
    return {"time": time, "vin": vin_wave, "iteg": current, "rail": rail, "ready": ready,
            "osc": osc, "vddr": vin_wave, "g": np.where(time >= ready_at, rail, 0.004), "clk": clk, "clkb": clkb}


# Reading

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_waveforms(tmp_path / "none.txt", ["rail"])


def test_garbled_number_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(CASES / "garbled.txt", ["rail"])


def test_short_row_fails():
    with pytest.raises(measure.MeasureError, match="rows do not match"):
        measure.read_waveforms(CASES / "short_row.txt", ["rail"])


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "a.txt", {"time": np.array([0, 1, 2.0]), "rail": np.zeros(3)})
    with pytest.raises(measure.MeasureError, match="lacks ready"):
        measure.read_waveforms(path, ["rail", "ready"])


def test_time_must_increase(tmp_path):
    path = write(tmp_path / "a.txt", {"time": np.array([0, 2, 1.0]), "rail": np.zeros(3)})
    with pytest.raises(measure.MeasureError, match="time"):
        measure.read_waveforms(path, ["rail"])


# Edges

def test_crossings_give_the_period_and_the_edge():
    time = np.linspace(0, 1e-3, 100001)
    phase = 0.3
    signal = np.sin(2 * np.pi * time / 100e-6 + phase)
    rising = measure.crossings(time, signal, 0.0, rising=True)
    falling = measure.crossings(time, signal, 0.0, rising=False)
    assert np.mean(np.diff(rising)) == pytest.approx(100e-6, rel=1e-4)
    assert rising[0] == pytest.approx(100e-6 * (1 - phase / (2 * np.pi)), rel=1e-4)
    assert falling[0] == pytest.approx(100e-6 * (0.5 - phase / (2 * np.pi)), rel=1e-4)


# READY

def test_ready_known_answer(tmp_path):
    found = measure.measure_ready(start_up(), 0.2)
    assert found["ready"] == 1
    # 500 us from the step at 10 us a period
    assert found["ready_periods"] == 50
    assert found["rail_at_ready_v"] == pytest.approx(0.55, abs=0.002)
    assert found["pin_uw"] == pytest.approx(2.0, rel=1e-3)
    assert found["g_peak_mv"] == pytest.approx(4.0, rel=1e-3)
    assert found["stop_periods"] == 3
    assert found["ready_held"] == 1


def test_ramp_reports_no_hold():
    found = measure.measure_ready(start_up(), 0.2, after=False)
    assert found["ready"] == 1
    assert "ready_held" not in found


def test_ready_share_at_low_rail_known_answer():
    found = measure.measure_ready(start_up(), 0.2, after=False, low_rail=True)
    assert found["ready_share_low_rail"] == pytest.approx(0.01, rel=1e-6)


def test_ready_share_takes_the_largest_in_either_order():
    rising = start_up()
    rail = rising["rail"]
    early_peak = np.where((rail > 0.15) & (rail < 0.2), 0.4 * rail, 0.2 * rail)
    late_peak = np.where((rail > 0.3) & (rail < 0.35), 0.4 * rail, 0.2 * rail)
    for ready in (early_peak, late_peak):
        case = dict(rising, ready=np.where(rising["time"] >= 600e-6, rail, ready))
        assert measure.measure_ready(case, 0.2, after=False, low_rail=True)["ready_share_low_rail"] == pytest.approx(0.4, rel=1e-6)


def test_ready_share_outside_the_low_rail_window_is_ignored():
    rising = start_up()
    rail = rising["rail"]
    ready = np.where(rail < 0.09, 0.9 * rail, 0.1 * rail)
    case = dict(rising, ready=np.where(rising["time"] >= 600e-6, rail, ready))
    assert measure.measure_ready(case, 0.2, after=False, low_rail=True)["ready_share_low_rail"] == pytest.approx(0.1, rel=1e-6)


def test_ready_share_needs_the_low_rail_window():
    with pytest.raises(measure.MeasureError, match="between 0.1 and 0.42"):
        measure.measure_ready(start_up(rail_stall=0.09), 0.2, after=False, low_rail=True)


def test_ready_periods_follow_the_period():
    assert measure.measure_ready(start_up(period=20e-6), 0.2)["ready_periods"] == 25


def test_ready_that_falls_while_the_ring_runs_is_not_held():
    found = measure.measure_ready(start_up(ready_falls=620e-6), 0.2)
    assert found["ready"] == 1
    assert found["ready_held"] == 0


def test_hiccup_after_the_ring_has_stopped_is_held():
    # The ring stops three periods after READY, READY falls 17 periods later and the ring restarts
    found = measure.measure_ready(start_up(ready_falls=800e-6, restart_at=810e-6), 0.2)
    assert found["stop_periods"] == 3
    assert found["ready_held"] == 1


def test_ready_that_falls_before_the_ring_is_quiet_is_not_held():
    # Three periods of quiet are needed after the last edge: READY falls two periods after it
    found = measure.measure_ready(start_up(ready_falls=650e-6, restart_at=700e-6), 0.2)
    assert found["stop_periods"] == 3
    assert found["ready_held"] == 0


def test_ring_that_never_stops_is_not_held():
    found = measure.measure_ready(start_up(stop_after=100), 0.2)
    assert found["ready_held"] == 0


def test_ready_floor_at_a_low_rail():
    # RAIL stalls at 0.35 V and READY sits at 0.6 of it (0.21 V): above RAIL/2, under the 0.225 V floor
    found = measure.measure_ready(start_up(rail_stall=0.35, ready_share=0.6, ready_at=2e-3, rise=300e-6), 0.2)
    assert found["ready"] == 0


@pytest.mark.xfail(strict=True, reason="listed miss: READY at 0.6 of a 0.4 V rail is 0.24 V, above both the "
                   "0.225 V floor and RAIL/2, so the READY rule counts it as high")
def test_ready_floor_review_case():
    found = measure.measure_ready(start_up(rail_stall=0.4, ready_share=0.6, ready_at=2e-3, rise=300e-6), 0.2)
    assert found["ready"] == 0


def test_ready_counts_only_above_half_the_rail():
    rail = np.array([0.6, 0.6, 0.6])
    ready = np.array([0.29, 0.31, 0.6])
    assert list(measure.ready_high(ready, rail)) == [False, True, True]


# Ring swing

def ring(amplitudes, period=1e-3, vin=0.08, per_period=200):
    count = len(amplitudes)
    time = np.linspace(0, count * period, count * per_period + 1)
    envelope = np.repeat(amplitudes, per_period)
    envelope = np.append(envelope, amplitudes[-1])
    osc = vin / 2 + envelope / 2 * np.sin(2 * np.pi * time / period)
    return {"time": time, "osc": osc, "vddr": np.full_like(time, vin), "g": np.zeros_like(time)}


def test_swing_over_the_last_periods():
    # 30 small periods, then 6 large ones: only the last five count
    found = measure.measure_swing(ring([0.02] * 30 + [0.06] * 6), 0.08)
    assert found["swing_pct"] == pytest.approx(75, rel=0.01)
    assert found["period_us"] == pytest.approx(1000, rel=1e-3)
    found = measure.measure_swing(ring([0.06] * 30 + [0.02] * 6), 0.08)
    assert found["swing_pct"] == pytest.approx(25, rel=0.01)


def test_supply_drop_of_the_ring():
    columns = ring([0.06] * 36)
    columns["vddr"] = np.full_like(columns["time"], 0.078)
    assert measure.measure_swing(columns, 0.08)["vddr_drop_pct"] == pytest.approx(2.5, rel=1e-6)


def test_swing_needs_thirty_periods():
    found = measure.measure_swing(ring([0.06] * 20), 0.08)
    assert found["periods"] < 30
    assert found["swing_pct"] == 0.0


def test_swing_of_a_ring_that_starts_late():
    # Twelve idle periods, then 36 running ones: the record is longer, and the swing is reported
    found = measure.measure_swing(ring([0.0] * 12 + [0.06] * 36), 0.08)
    assert found["periods"] == 35
    assert found["swing_pct"] == pytest.approx(75, rel=0.01)


def test_ring_that_never_runs_has_no_swing():
    found = measure.measure_swing(ring([0.0] * 48), 0.08)
    assert found["periods"] == 0
    assert found["swing_pct"] == 0.0


def test_edges_before_the_step_do_not_count():
    # 20 periods of a running ring after 20 periods of an unpowered record whose nodes flicker at aV
    columns = ring([0.0] * 20 + [0.06] * 20)
    unpowered = columns["time"] < 20e-3
    flicker = 1e-18 * np.sin(2 * np.pi * columns["time"] / 1e-3)
    columns["vddr"] = np.where(unpowered, 2e-18, columns["vddr"])
    columns["osc"] = np.where(unpowered, 1e-18 + flicker, columns["osc"])
    found = measure.measure_swing(columns, 0.08)
    assert found["periods"] == 19
    assert found["swing_pct"] == 0.0


def test_swing_of_a_stopped_ring_is_small():
    columns = ring([0.06] * 40)
    columns["osc"] = np.full_like(columns["time"], 0.04)
    assert measure.measure_swing(columns, 0.08)["swing_pct"] == 0.0


def test_running_power_over_the_last_periods():
    # 500 nA while the ring starts, then 50 nA over the last six periods: 80 mV x 50 nA = 4 nW
    columns = ring([0.06] * 36)
    columns["vin"] = np.full_like(columns["time"], 0.08)
    columns["iteg"] = np.where(columns["time"] < 30e-3, -500e-9, -50e-9)
    found = measure.measure_swing(columns, 0.08, power=True)
    assert found["pin_nw"] == pytest.approx(4.0, rel=1e-3)
    columns["iteg"] = np.where(columns["time"] < 30e-3, -50e-9, -500e-9)
    assert measure.measure_swing(columns, 0.08, power=True)["pin_nw"] == pytest.approx(40.0, rel=1e-3)


def test_ring80_without_input_current_fails(tmp_path):
    columns = ring([0.06] * 36)
    path = write(tmp_path / "ring80.txt", {name: columns[name] for name in ("time", "osc", "vddr", "g")})
    run = run_measure("ring80", path)
    assert run.returncode != 0 and "lacks vin, iteg" in run.stderr


# Settling and idle current

def test_settle_takes_the_end():
    time = np.linspace(0, 1, 1001)
    rail = 0.8 * (1 - np.exp(-time / 0.05))
    found = measure.measure_settle({"time": time, "rail": rail})
    assert found["rail_v"] == pytest.approx(0.8, rel=1e-3)
    assert abs(found["rail_drift_mv"]) < 0.1


def test_settle_drift_of_a_rising_rail():
    time = np.linspace(0, 1, 1001)
    found = measure.measure_settle({"time": time, "rail": 0.5 + 0.1 * time})
    # The last tenth averages 0.595 V and the tenth before it 0.585 V
    assert found["rail_drift_mv"] == pytest.approx(10, rel=1e-3)


def test_settle_of_a_falling_rail_drifts_down():
    time = np.linspace(0, 1, 1001)
    found = measure.measure_settle({"time": time, "rail": 0.9 - 0.1 * time})
    assert found["rail_drift_mv"] == pytest.approx(-10, rel=1e-3)


def test_quiet_magnitudes():
    time = np.linspace(0, 1, 101)
    found = measure.measure_quiet({"time": time, "iteg_ready": np.full_like(time, -40e-9),
                                   "iteg_disabled": np.full_like(time, 7e-9)})
    assert found["iin_ready_na"] == pytest.approx(40)
    assert found["iin_disabled_na"] == pytest.approx(7)


# Lowest input

def staircase(levels, dies_below, period=1e-3, hold=20):
    time = np.linspace(0, len(levels) * hold * period, len(levels) * hold * 100 + 1)
    index = np.minimum((time / (hold * period)).astype(int), len(levels) - 1)
    level = np.array(levels)[index]
    amplitude = np.where(level >= dies_below, level * 0.9, 0.0)
    osc = level / 2 + amplitude / 2 * np.sin(2 * np.pi * time / period)
    return {"time": time, "vin": level, "level": level, "osc": osc, "vddr": level}


def test_minvin_finds_the_last_running_level():
    levels = [0.08, 0.07, 0.06, 0.05, 0.04]
    assert measure.measure_minvin(staircase(levels, 0.055))["vin_min_mv"] == pytest.approx(60)
    assert measure.measure_minvin(staircase(levels, 0.045))["vin_min_mv"] == pytest.approx(50)


def test_minvin_fails_when_nothing_runs():
    with pytest.raises(measure.MeasureError):
        measure.measure_minvin(staircase([0.08, 0.07], 0.1))


# Command line

def test_command_line_prints_figures(tmp_path):
    write(tmp_path / "ready.txt", start_up())
    done = run_measure("ready", str(tmp_path / "ready.txt"))
    assert done.returncode == 0
    assert "ready = 1" in done.stdout
    assert "ready_periods = 50" in done.stdout


def test_command_line_fails_on_a_garbled_file():
    done = run_measure("ready", str(CASES / "garbled.txt"))
    assert done.returncode != 0
    assert "measure:" in done.stderr


def test_low_ring_benches_read_their_own_records(tmp_path):
    # Each bench reads BENCH.txt in its run folder, so the low ring's record is never the first ring's
    write(tmp_path / "ready_low.txt", start_up(period=20e-6))
    write(tmp_path / "ready.txt", start_up())
    record = ring([0.03] * 30 + [0.05] * 6, vin=0.05)
    record["vin"] = np.full_like(record["time"], 0.05)
    record["iteg"] = np.full_like(record["time"], -2e-9)
    write(tmp_path / "ring_low.txt", record)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.2"}
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "ready_low"], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "ready_periods = 25" in done.stdout
    environment["SIGNOFF_VDD"] = "0.05"
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "ring_low"], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "swing_pct = 100" in done.stdout
    assert "pin_nw = 0.1" in done.stdout


def test_low_ring_bench_without_its_record_fails(tmp_path):
    write(tmp_path / "ring80.txt", ring([0.06] * 36))
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.08"}
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "ring_low"], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "ring_low.txt is missing" in done.stderr


# Hiccup with no main converter

def hiccup(period=10e-6, step=100e-6, rise1=600e-6, fall1=1600e-6, restart=3, rise2=2100e-6, length=2600e-6,
           dip=0.04, top=0.55, fall_rail=0.40, samples=52001, second_dip=None):
    """Two READY cycles: RAIL pumps to top, dips when G charges, decays to fall_rail, and the ring
    restarts a whole number of periods after READY falls."""
    time = np.linspace(0, length, samples)
    vin = np.where(time >= step, 0.2, 0.0)
    restart_at = fall1 + restart * period
    running = ((time >= step) & (time < rise1 + 2 * period)) | ((time >= restart_at) & (time < rise2 + 2 * period))
    osc = np.where(running, 0.1 * (1 + np.sin(2 * np.pi * (time - step) / period - np.pi / 2)), 0.0)
    # The restarted ring starts at the bottom of its swing, so its first rising edge is a quarter period on
    osc = np.where(time >= restart_at, np.where(running, 0.1 * (1 - np.cos(2 * np.pi * (time - restart_at) / period)),
                                                0.0), osc)
    low = top - (second_dip if second_dip is not None else dip)
    rail = np.interp(time, [step, rise1, rise1 + 1e-6, fall1, restart_at, rise2, rise2 + 1e-6, max(length, rise2 + 2e-6)],
                     [0, top, top - dip, fall_rail, fall_rail, top, low, low - 0.05])
    high = ((time >= rise1) & (time < fall1)) | (time >= rise2)
    ready = np.where(high, rail, 0.01 * rail)
    g = np.where(high, np.minimum(rail, (time - np.where(time >= rise2, rise2, rise1)) / 2e-6 * rail), 0.003)
    return {"time": time, "vin": vin, "iteg": np.where(time >= step, -1e-9, 0.0), "rail": rail, "ready": ready,
            "osc": osc, "vddr": vin, "g": g}


def test_hiccup_known_answer():
    found = measure.measure_hiccup(hiccup(), 0.2)
    assert found["ready_cycles"] == 2
    assert found["ready_low_rail"] == 0
    assert found["rail_at_ready_v"] == pytest.approx(0.55, abs=1e-3)
    assert found["dip_mv"] == pytest.approx(40, abs=0.5)
    assert found["rail_at_fall_v"] == pytest.approx(0.40, abs=1e-3)
    # 150 mV of rail hysteresis less the 40 mV dip
    assert found["hyst_margin_mv"] == pytest.approx(110, abs=1)
    assert found["ready_hold_periods"] == pytest.approx(100, abs=0.5)
    assert found["restart_periods"] == pytest.approx(3.25, abs=0.05)


def test_hiccup_dip_is_the_deepest_point_in_both_orders():
    columns = hiccup()
    time, rail = columns["time"], columns["rail"].copy()
    for first, second in ((0.03, 0.045), (0.045, 0.03)):
        shaped = rail.copy()
        # two undershoots while G charges
        shaped[(time >= 600.4e-6) & (time < 600.8e-6)] = 0.55 - first
        shaped[(time >= 601.0e-6) & (time < 601.4e-6)] = 0.55 - second
        columns["rail"] = shaped
        columns["ready"] = np.where(columns["ready"] > 0.1, shaped, columns["ready"])
        assert measure.measure_hiccup(columns, 0.2)["dip_mv"] == pytest.approx(45, abs=0.5)


def test_hiccup_ready_under_the_falling_window_counts():
    found = measure.measure_hiccup(hiccup(fall_rail=0.25), 0.2)
    assert found["ready_low_rail"] == 1
    assert found["rail_at_fall_v"] == pytest.approx(0.25, abs=1e-3)


def test_hiccup_with_one_cycle_reports_no_restart():
    found = measure.measure_hiccup(hiccup(fall1=3000e-6, rise2=3500e-6, length=2600e-6), 0.2)
    assert found["ready_cycles"] == 1
    assert "rail_at_fall_v" not in found
    assert "restart_periods" not in found


def test_hiccup_lacking_a_column_fails(tmp_path):
    columns = hiccup(samples=5201)
    del columns["g"]
    path = write(tmp_path / "hiccup.txt", columns)
    done = run_measure("hiccup", str(path))
    assert done.returncode != 0
    assert "lacks g" in done.stderr


def test_hiccup_garbled_file_fails():
    done = run_measure("hiccup", str(CASES / "garbled.txt"))
    assert done.returncode != 0
    assert "measure:" in done.stderr


# EN park

def park(period=10e-6, step=100e-6, park_at=500e-6, length=1200e-6, samples=24001):
    time = np.linspace(0, length, samples)
    vin = np.where(time >= step, 0.2, 0.0)
    osc = np.where(time >= step, 0.1 * (1 + np.sin(2 * np.pi * (time - step) / period - np.pi / 2)), 0.0)
    # 20 nA while pumping and for 45 periods after EN falls, then 5 nA
    current = np.where(time >= park_at + 45 * period, -5e-9, -20e-9)
    return {"time": time, "vin": vin, "iteg": current, "rail": np.clip((time - step) / 1e-3, 0, None),
            "park": np.where(time >= park_at, 1.0, 0.0), "osc": osc, "vddr": vin}


def test_park_known_answer():
    found = measure.measure_park(park(), 0.2)
    assert found["iin_park_na"] == pytest.approx(5, rel=1e-3)
    assert found["rail_at_park_v"] == pytest.approx(0.4, abs=1e-3)
    assert found["rail_parked_v"] == pytest.approx(0.9, abs=1e-3)


def test_park_window_follows_the_period():
    # At twice the period the last five of 50 periods start 90 periods after EN falls
    columns = park(period=20e-6, length=1700e-6, samples=34001)
    columns["iteg"] = np.where(columns["time"] >= 500e-6 + 90 * 20e-6 / 2, -5e-9, -20e-9)
    assert measure.measure_park(columns, 0.2)["iin_park_na"] == pytest.approx(5, rel=1e-3)


def test_park_record_too_short_fails():
    with pytest.raises(measure.MeasureError, match="ends before"):
        measure.measure_park(park(length=900e-6, samples=18001), 0.2)


def test_park_without_en_falling_fails():
    columns = park()
    columns["park"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError, match="never pulled low"):
        measure.measure_park(columns, 0.2)


# Clock buffer and VDDR ripple

def trapezoid(time, period, rise, fall, vin=0.2, delay=0.0):
    """A clock of a given period whose 0-to-100 % edges take rise and fall, starting at delay."""
    phase = np.mod(time - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return vin * np.where(phase < period / 2, up, 1 - down)


def buffer_record(period=100e-6, clk=(4e-6, 2e-6), clkb=(2e-6, 4e-6), periods=6, per_period=2000):
    time = np.linspace(0, periods * period, periods * per_period + 1)
    osc = trapezoid(time, period, period / 11, period / 11)
    return {"time": time, "osc": osc, "clk": trapezoid(time, period, *clk, delay=period / 20),
            "clkb": trapezoid(time, period, *clkb, delay=period / 20 + period / 2)}


def test_buffer_edges_known_answer():
    found = measure.measure_buffer(buffer_record(), 0.2)
    # 10 to 90 % of a linear edge is 0.8 of it
    assert found["period_us"] == pytest.approx(100, rel=1e-3)
    assert found["clk_rise_pct"] == pytest.approx(3.2, rel=0.01)
    assert found["clk_fall_pct"] == pytest.approx(1.6, rel=0.01)
    assert found["clkb_rise_pct"] == pytest.approx(1.6, rel=0.01)
    assert found["clkb_fall_pct"] == pytest.approx(3.2, rel=0.01)
    assert found["swing_pct"] == pytest.approx(100, rel=1e-3)


def test_buffer_takes_the_slowest_edge_in_either_order():
    slow_clk = measure.measure_buffer(buffer_record(clk=(8e-6, 2e-6), clkb=(2e-6, 4e-6)), 0.2)
    slow_clkb = measure.measure_buffer(buffer_record(clk=(2e-6, 4e-6), clkb=(2e-6, 8e-6)), 0.2)
    assert slow_clk["edge_pct"] == pytest.approx(6.4, rel=0.01)
    assert slow_clkb["edge_pct"] == pytest.approx(6.4, rel=0.01)


def test_buffer_edge_survives_a_droop_through_its_top_level():
    record = buffer_record()
    time = record["time"]
    # A dip under 90 % well after each rising edge of CLK must not be taken as the edge's start
    dip = (np.mod(time - 5e-6, 100e-6) > 30e-6) & (np.mod(time - 5e-6, 100e-6) < 32e-6)
    record["clk"] = np.where(dip, 0.17, record["clk"])
    found = measure.measure_buffer(record, 0.2)
    assert found["clk_fall_pct"] == pytest.approx(1.6, rel=0.01)
    assert found["clk_rise_pct"] == pytest.approx(3.2, rel=0.01)


def test_buffer_that_never_reaches_the_top_level_fails():
    record = buffer_record()
    record["clkb"] = 0.85 * record["clkb"]
    with pytest.raises(measure.MeasureError, match="does not pass both"):
        measure.measure_buffer(record, 0.2)


def test_buffer_swing_and_low_level():
    record = buffer_record()
    record["clk"] = 0.02 + 0.9 * record["clk"]
    found = measure.measure_buffer(record, 0.2)
    assert found["clk_low_mv"] == pytest.approx(20, rel=0.01)
    assert found["swing_pct"] == pytest.approx(90, rel=0.01)


def test_buffer_record_lacking_clkb_fails(tmp_path):
    record = buffer_record()
    del record["clkb"]
    result = run_measure("buffer", write(tmp_path / "buffer.txt", record))
    assert result.returncode != 0 and "lacks clkb" in result.stderr


def test_vddr_ripple_is_the_largest_period_in_either_order():
    time = np.linspace(0, 4e-3, 4001)
    edges = np.array([0.5e-3, 1.5e-3, 2.5e-3, 3.5e-3])
    small = 0.2 - 0.001 * (np.abs(time - 1e-3) < 0.05e-3)
    large = 0.2 - 0.004 * (np.abs(time - 3e-3) < 0.05e-3)
    assert measure.period_ripple(time, np.minimum(small, large), edges, 0.2) == pytest.approx(2.0)
    swapped = 0.2 - 0.004 * (np.abs(time - 1e-3) < 0.05e-3) - 0.001 * (np.abs(time - 3e-3) < 0.05e-3)
    assert measure.period_ripple(time, swapped, edges, 0.2) == pytest.approx(2.0)


def test_vddr_ripple_needs_two_edges():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.MeasureError, match="two ring edges"):
        measure.period_ripple(time, np.full_like(time, 0.2), np.array([0.5e-3]), 0.2)


def test_ready_reports_the_vddr_ripple():
    record = start_up()
    time = record["time"]
    record["vddr"] = record["vddr"] - 0.003 * ((time > 400e-6) & (np.mod(time, 10e-6) < 1e-6))
    found = measure.measure_ready(record, 0.2, low_rail=False)
    assert found["vddr_ripple_pct"] == pytest.approx(1.5, rel=0.01)


def test_ready_reports_the_smaller_clock_swing_in_either_order():
    record = start_up()
    assert measure.measure_ready(record, 0.2, clock=True)["clk_swing_pct"] == pytest.approx(90, rel=1e-3)
    record["clk"], record["clkb"] = record["clkb"], record["clk"]
    assert measure.measure_ready(record, 0.2, clock=True)["clk_swing_pct"] == pytest.approx(90, rel=1e-3)
