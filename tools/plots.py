# Generates the datasheet's plots (doc/plots/) from the run folders that `make plot-runs` leaves in build/sheet/.

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import READY_FLOOR_V, read_waveforms  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEMPS = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 70.0}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100

# RAIL slopes of the detector bench: its slow ramp crosses the trip window at 0.35 V in 10 s
DETECTOR_SLOPES_V_PER_MS = {"trip_rise_v": 0.035e-3, "trip_rise_pump_v": 0.1, "trip_rise_fast_v": 25.0}

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)


class PlotError(Exception):
    pass


# Run folders

def read_run(folder):
    """Corner, VIN, temperature and printed figures of one run folder of signoff sim."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck} is missing")
    text = deck.read_text()
    first = re.match(r"\* run at (\S+?),", text)
    vdd = re.search(r"^\.param vdd=(\S+)", text, re.M)
    temp = re.search(r"^\.temp (\S+)", text, re.M)
    if not (first and vdd and temp):
        raise PlotError(f"{deck} does not name its corner, vdd and temperature")
    figures = {}
    for log in ("run.log", "post.log"):
        if (folder / log).is_file():
            for line in (folder / log).read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match[1].lower()] = float(match[2])
    return {"folder": folder, "corner": first[1], "vdd": float(vdd[1]), "temp": float(temp[1]), "figures": figures}


def runs(root, name, corner, bench):
    """Every run of a bench in build/sheet/NAME_CORNER, by rising VIN and temperature."""
    parent = Path(root) / f"{name}_{corner}" / "spec" / bench
    folders = sorted(path for path in parent.glob("*") if path.is_dir()) if parent.is_dir() else []
    if not folders:
        raise PlotError(f"no {bench} runs in {parent}")
    found = [read_run(folder) for folder in folders]
    return sorted(found, key=lambda run: (run["vdd"], run["temp"]))


def figure(run, name):
    if name not in run["figures"]:
        raise PlotError(f"{run['folder']} prints no {name}")
    return run["figures"][name]


def save(fig, out, name):
    path = Path(out) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return path


# Plots

def plot_ring_swing(root, out):
    """Swing of the stage that drives the buffer against VIN, at each corner's temperature."""
    fig, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        found = runs(root, "swing", corner, "ring80")
        vin = [run["vdd"] * 1e3 for run in found]
        swing = [figure(run, "swing_pct") for run in found]
        axes.plot(vin, swing, "o-", color=COLOURS[corner], label=f"{corner}, {found[0]['temp']:g} C")
    axes.axhline(60, color="grey", linestyle="--", linewidth=1)
    axes.text(axes.get_xlim()[1], 60, "60 % ", ha="right", va="bottom", color="grey")
    axes.set_xlabel("VIN (mV)")
    axes.set_ylabel("swing (% of VIN)")
    axes.set_ylim(0, 105)
    axes.set_title("ring80: swing of the stage that drives the buffer")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    return save(fig, out, "ring_swing.png")


def plot_startup(root, out):
    """RAIL and READY after the 200 mV input step, in ring periods, at each corner."""
    fig, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        found = [run for run in runs(root, "startup", corner, "ready") if abs(run["vdd"] - 0.2) < 1e-9]
        if len(found) != 1:
            raise PlotError(f"expected one 200 mV ready run at {corner}, found {len(found)}")
        run = found[0]
        period = figure(run, "probe_period_s")
        columns = read_waveforms(run["folder"] / "ready.txt", ("vin", "rail", "ready"))
        start = columns["time"][np.argmax(columns["vin"] > 0.1)]
        periods = (columns["time"] - start) / period
        keep = periods >= -5
        # About 2000 points a line keep the file small
        step = max(1, int(keep.sum() // 2000))
        axes.plot(periods[keep][::step], columns["rail"][keep][::step], color=COLOURS[corner],
                  label=f"RAIL, {corner}, {run['temp']:g} C")
        axes.plot(periods[keep][::step], columns["ready"][keep][::step], color=COLOURS[corner], linestyle="--",
                  label=f"READY, {corner}")
    axes.axhspan(0.45, 0.65, color="grey", alpha=0.12, linewidth=0)
    axes.axhline(READY_FLOOR_V, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("ring periods after the 200 mV input step")
    axes.set_ylabel("V")
    axes.set_title("ready: start-up with 5 pF on RAIL (shaded: trip window)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize="small", ncol=2)
    return save(fig, out, "startup.png")


def plot_detector(root, out):
    """Rising trip against temperature on the slow ramp, and against RAIL slope at each corner's temperature."""
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner in CORNERS:
        found = runs(root, "detector", corner, "detector")
        temps = [run["temp"] for run in found]
        left.plot(temps, [figure(run, "trip_rise_v") for run in found], "o-", color=COLOURS[corner], label=corner)
        own = CORNER_TEMPS[corner]
        at_own = [run for run in found if run["temp"] == own]
        if len(at_own) != 1:
            raise PlotError(f"no detector run at {corner}, {own:g} C")
        slopes = list(DETECTOR_SLOPES_V_PER_MS.values())
        trips = [figure(at_own[0], name) for name in DETECTOR_SLOPES_V_PER_MS]
        right.plot(slopes, trips, "o-", color=COLOURS[corner], label=f"{corner}, {own:g} C")
    for axes in (left, right):
        axes.axhspan(0.45, 0.65, color="grey", alpha=0.12, linewidth=0)
        axes.grid(alpha=0.3)
        axes.legend(loc="upper left", fontsize="small")
    left.set_xlabel("temperature (C), slow ramp")
    left.set_ylabel("rising trip (V)")
    right.set_xscale("log")
    right.set_xlabel("RAIL slope (V/ms)")
    fig.suptitle("detector: rising trip (shaded: 0.45 to 0.65 V)")
    return save(fig, out, "detector_trip.png")


# Each plot reads its own runs and writes one PNG
PLOTS = (plot_ring_swing, plot_startup, plot_detector)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim run folders")
    parser.add_argument("--runs", default="build/sheet")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    for plot in PLOTS:
        path = plot(args.runs, args.out)
        print(f"{path}: {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plots: {error}")
