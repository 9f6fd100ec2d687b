#!/usr/bin/env python3
"""Figures of the ticstart benches, from the waveforms that each deck writes with wrdata."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# READY counts as high only above both of these, so that a leakage ratio at a low rail never passes
READY_FLOOR_V = 0.225
LOW_RAIL_V = (0.1, 0.42)
READY_RAIL_SHARE = 0.5

# READY must never count as high while RAIL is under this level: the lowest falling trip of the
# detector bench over the corners (0.368 V, ss_cold 0 C) less a tolerance of about 70 mV
READY_FALL_FLOOR_V = 0.30


class MeasureError(Exception):
    pass


def read_waveforms(path, needed):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two samples")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise MeasureError(f"{path} does not start with a time column")
    if any(len(line) != len(names) for line in lines[1:]):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    columns = dict(zip(names, data.T))
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    missing = [name for name in needed if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return columns


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, by linear interpolation."""
    above = signal > level if np.isscalar(level) else signal > np.asarray(level)
    offset = signal - level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    share = offset[steps] / (offset[steps] - offset[steps + 1])
    return time[steps] + share * (time[steps + 1] - time[steps])


def ready_high(ready, rail):
    return (ready > READY_FLOOR_V) & (ready > READY_RAIL_SHARE * rail)


def first_ready(time, ready, rail, start=0.0):
    """First time from start at which READY counts as high, or None."""
    high = ready_high(ready, rail) & (time >= start)
    return float(time[np.argmax(high)]) if high.any() else None


def ready_spans(time, ready, rail, start=0.0):
    """Start and end times of each stretch in which READY counts as high, from start on. A stretch
    still open at the end of the record ends at None."""
    high = ready_high(ready, rail) & (time >= start)
    change = np.diff(high.astype(int))
    rises = list(time[1:][change > 0])
    falls = list(time[1:][change < 0])
    if high[0]:
        rises.insert(0, float(time[0]))
    spans = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        spans.append((float(rise), float(after[0]) if after else None))
    return spans


def step_time(time, vin, level):
    """When the input first passes half of its final level."""
    rising = np.nonzero(vin > level / 2)[0]
    if not len(rising):
        raise MeasureError("the input never reaches half of its level")
    return float(time[rising[0]])


def ring_edges(time, node, supply):
    """Rising edges of a ring node through half of its own supply."""
    return crossings(time, node, supply / 2, rising=True)


def period_swings(time, signal, edges, what):
    """Peak-to-peak of a signal within each ring period between consecutive edges that holds two samples
    or more; what names the figure in the error for too few edges."""
    if len(edges) < 2:
        raise MeasureError(f"fewer than two ring edges to take the {what} over")
    swings = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time <= end)
        if inside.sum() >= 2:
            swings.append(float(np.ptp(signal[inside])))
    return swings


def period_ripple(time, vddr, edges, vin_level):
    """Largest peak-to-peak of VDDR within one ring period, between consecutive edges, in % of the input."""
    return max(period_swings(time, vddr, edges, "VDDR ripple"), default=0.0) / vin_level * 100


def edge_durations(time, signal, low, high, rising=True, after=-math.inf):
    """Time of each whole edge through low and high whose crossing of their middle comes after the
    given time: from the last crossing of the starting level before that middle to the first crossing
    of the ending level after it."""
    middle = (low + high) / 2
    first, last = (low, high) if rising else (high, low)
    starts = crossings(time, signal, first, rising)
    ends = crossings(time, signal, last, rising)
    durations = []
    middles = crossings(time, signal, middle, rising)
    for moment in middles[middles >= after]:
        before, later = starts[starts <= moment], ends[ends >= moment]
        if not len(before) or not len(later):
            word = "rising" if rising else "falling"
            raise MeasureError(f"a {word} edge at {moment:.4g} s does not pass both {low:.4g} and {high:.4g} V")
        durations.append(float(later[0] - before[-1]))
    return np.array(durations)


def mean_over(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or stop <= start:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# Benches

def clock_swing(time, columns, edges, vin_level):
    """The smaller of CLK's and CLKB's median swing over the given ring periods, in % of the input."""
    swings = [float(np.median(period_swings(time, columns[name], edges, "clock swing"))) for name in ("clk", "clkb")]
    return min(swings) / vin_level * 100


def measure_ready(columns, vin_level, settle_periods=3, after=True, low_rail=False, clock=False):
    """Start-up from an input step: whether and when READY rises, and (after) whether it holds while the ring stops."""
    time, rail, ready, osc, vddr = (columns[name] for name in ("time", "rail", "ready", "osc", "vddr"))
    start = step_time(time, columns["vin"], vin_level)
    edges = ring_edges(time, osc, vddr)
    edges = edges[edges >= start]
    found = {}
    moment = first_ready(time, ready, rail, start)
    found["ready"] = int(moment is not None)
    stop = moment if moment is not None else float(time[-1])
    found["ready_periods"] = int(np.sum(edges <= stop))
    power = columns["vin"] * columns["iteg"]
    found["pin_uw"] = abs(mean_over(time, power, start, stop)) * 1e6
    found["g_peak_mv"] = float(np.max(columns["g"][(time >= start) & (time < stop)])) * 1e3
    if low_rail:
        found["ready_share_low_rail"] = low_rail_share(time, ready, rail, start, stop)
    # VDDR's ripple and the clock's swing from the third period on, once the store has charged
    pumping = edges[2:][edges[2:] <= stop]
    found["vddr_ripple_pct"] = period_ripple(time, vddr, pumping, vin_level)
    if clock:
        found["clk_swing_pct"] = clock_swing(time, columns, pumping, vin_level)
    if moment is None:
        found["rail_at_ready_v"] = float(rail[-1])
        if after:
            found["ready_held"] = 0
            found["stop_periods"] = 0
        return found
    found["rail_at_ready_v"] = float(np.interp(moment, time, rail))
    if not after:
        return found

    # After READY the ring must stop while READY stays high. The ring has stopped at the first edge
    # that no other follows within settle_periods periods; a restart after READY falls again, with no
    # main converter on the rail, is the next hiccup cycle and is not judged here.
    later, before = edges[edges > moment], edges[edges <= moment]
    period = ring_period(edges, moment) if len(before) >= 2 else math.inf
    following = np.append(later, math.inf)
    gaps = np.diff(np.insert(following, 0, moment))
    stopped = int(np.argmax(gaps > settle_periods * period))
    last = float(later[stopped - 1]) if stopped else moment
    found["stop_periods"] = stopped
    quiet_until = last + settle_periods * period
    if quiet_until > time[-1]:
        found["ready_held"] = 0
        return found
    span = (time >= moment) & (time <= quiet_until)
    found["ready_held"] = int(bool(np.all(ready_high(ready[span], rail[span]))))
    return found


def low_rail_share(time, ready, rail, start, stop):
    """Largest READY/RAIL while RAIL lies between 0.1 and 0.42 V, from start until READY first rises."""
    low, high = LOW_RAIL_V
    inside = (time >= start) & (time < stop) & (rail >= low) & (rail <= high)
    if not inside.any():
        raise MeasureError(f"RAIL never lies between {low} and {high} V before READY rises")
    return float(np.max(ready[inside] / rail[inside]))


def ring_period(edges, before):
    """Mean ring period over the last five periods before a time."""
    earlier = edges[edges <= before]
    if len(earlier) < 2:
        raise MeasureError("fewer than two ring edges before READY")
    return float(np.mean(np.diff(earlier[-6:])))


def measure_hiccup(columns, vin_level):
    """READY cycles with no main converter: the rail dip when G charges, the hold, the rail at
    READY's fall, READY under the falling window, and the periods from the fall to the ring's restart."""
    time, rail, ready, osc, vddr, g = (columns[name] for name in ("time", "rail", "ready", "osc", "vddr", "g"))
    start = step_time(time, columns["vin"], vin_level)
    edges = ring_edges(time, osc, vddr)
    edges = edges[edges >= start]
    spans = ready_spans(time, ready, rail, start)
    after = time >= start
    low = after & ready_high(ready, rail) & (rail < READY_FALL_FLOOR_V)
    found = {"ready_cycles": len(spans), "ready_low_rail": int(bool(low.any()))}
    if not spans:
        return found
    rise, fall = spans[0]
    period = ring_period(edges, rise)
    rail_at_rise = float(np.interp(rise, time, rail))
    found["rail_at_ready_v"] = rail_at_rise

    # The dip ends once G has reached 90 % of RAIL, or after three periods
    charged = np.nonzero((time > rise) & (g >= 0.9 * rail))[0]
    until = min(float(time[charged[0]]) if len(charged) else math.inf, rise + 3 * period)
    if fall is not None:
        until = min(until, fall)
    window = (time >= rise) & (time <= until)
    found["dip_mv"] = (rail_at_rise - float(np.min(rail[window]))) * 1e3
    end = fall if fall is not None else float(time[-1])
    found["ready_hold_periods"] = (end - rise) / period
    if fall is None:
        return found
    rail_at_fall = float(np.interp(fall, time, rail))
    found["rail_at_fall_v"] = rail_at_fall
    found["hyst_margin_mv"] = (rail_at_rise - rail_at_fall) * 1e3 - found["dip_mv"]
    restart = edges[edges > fall]
    if len(restart):
        found["restart_periods"] = (float(restart[0]) - fall) / period
    return found


def measure_park(columns, vin_level, later=50, span=5):
    """Input current a number of ring periods after EN is pulled low, as a magnitude in nA."""
    time, osc, vddr = columns["time"], columns["osc"], columns["vddr"]
    parked = np.nonzero(columns["park"] > 0.5)[0]
    if not len(parked):
        raise MeasureError("EN is never pulled low in the record")
    moment = float(time[parked[0]])
    start = step_time(time, columns["vin"], vin_level)
    edges = ring_edges(time, osc, vddr)
    period = ring_period(edges[edges >= start], moment)
    stop = moment + later * period
    if stop > time[-1]:
        raise MeasureError(f"the record ends before {later} periods after EN falls")
    return {"rail_at_park_v": float(np.interp(moment, time, columns["rail"])),
            "iin_park_na": abs(mean_over(time, columns["iteg"], stop - span * period, stop)) * 1e9,
            "rail_parked_v": float(np.interp(stop, time, columns["rail"]))}


def measure_swing(columns, vin_level, node="osc", last=5, least=30, power=False):
    """Peak-to-peak swing of a ring node over its last periods, as a share of the input, and (power)
    the mean input power over the same periods in nW."""
    time, signal, vddr = columns["time"], columns[node], columns["vddr"]
    edges = ring_edges(time, signal, vddr)
    # Before the step both nodes sit at a few aV, where rounding alone crosses half of VDDR
    edges = edges[np.interp(edges, time, vddr) > vin_level / 2]
    found = {"periods": max(len(edges) - 1, 0)}
    if len(edges) >= last + 1:
        start, stop = edges[-last - 1], edges[-1]
        found["period_us"] = float(stop - start) / last * 1e6
    else:
        # The ring is not running: report what is left of its swing at the end of the record
        start, stop = time[-1] - 0.2 * (time[-1] - time[0]), time[-1]
    inside = (time >= start) & (time <= stop)
    found["swing_pct"] = float(np.ptp(signal[inside])) / vin_level * 100
    found["vddr_drop_pct"] = (1 - mean_over(time, vddr, start, stop) / vin_level) * 100
    window = edges[(edges >= start) & (edges <= stop)]
    found["vddr_ripple_pct"] = (period_ripple(time, vddr, window, vin_level) if len(window) >= 2
                                else float(np.ptp(vddr[inside])) / vin_level * 100)
    if power:
        found["pin_nw"] = abs(mean_over(time, columns["vin"] * columns["iteg"], start, stop)) * 1e9
    # A ring that has not run for the least number of periods has no sustained swing to report
    if found["periods"] < least:
        found["swing_pct"] = 0.0
    return found


def measure_buffer(columns, vin_level, last=2, low=0.1, high=0.9):
    """Edges of CLK and CLKB through 10 and 90 % of VDDR over the last periods of the input, each as a
    share of the period, and the smaller of their swings, all in %."""
    time, osc = columns["time"], columns["osc"]
    edges = ring_edges(time, osc, vin_level)
    if len(edges) < last + 1:
        raise MeasureError(f"the input has fewer than {last + 1} rising edges")
    start, stop = edges[-last - 1], edges[-1]
    period = float(stop - start) / last
    # Edges are counted from the input's edge at start on, and read from half a period before it
    inside = time >= start - period / 2
    found = {"period_us": period * 1e6}
    worst = 0.0
    for name in ("clk", "clkb"):
        signal = columns[name][inside]
        counted = signal[time[inside] >= start]
        found[f"{name}_swing_pct"] = float(np.ptp(counted)) / vin_level * 100
        found[f"{name}_low_mv"] = float(np.min(counted)) * 1e3
        for rising, word in ((True, "rise"), (False, "fall")):
            durations = edge_durations(time[inside], signal, low * vin_level, high * vin_level, rising, start)
            if not len(durations):
                raise MeasureError(f"{name.upper()} has no {word} in the last {last} periods")
            found[f"{name}_{word}_pct"] = float(np.max(durations)) / period * 100
            worst = max(worst, found[f"{name}_{word}_pct"])
    found["edge_pct"] = worst
    found["swing_pct"] = min(found["clk_swing_pct"], found["clkb_swing_pct"])
    return found


def measure_settle(columns, share=0.1):
    """Settled rail over the last share of the record, and its drift against the share before."""
    time, rail = columns["time"], columns["rail"]
    start = time[-1] - share * (time[-1] - time[0])
    found = {"rail_v": mean_over(time, rail, start, time[-1])}
    found["rail_drift_mv"] = (found["rail_v"] - mean_over(time, rail, 2 * start - time[-1], start)) * 1e3
    return found


def measure_quiet(columns, share=0.2):
    """Idle input currents over the last share of the record, as magnitudes in nA."""
    time = columns["time"]
    start = time[-1] - share * (time[-1] - time[0])
    return {"iin_ready_na": abs(mean_over(time, columns["iteg_ready"], start, time[-1])) * 1e9,
            "iin_disabled_na": abs(mean_over(time, columns["iteg_disabled"], start, time[-1])) * 1e9}


def measure_minvin(columns, least_periods=3, least_pct=60.0):
    """Lowest input level of a falling staircase at which the ring still swings least_pct of it."""
    time, vin, osc, vddr = columns["time"], columns["vin"], columns["osc"], columns["vddr"]
    levels = sorted({round(float(level), 4) for level in columns["level"]}, reverse=True)
    lowest = None
    for level in levels:
        hold = np.abs(columns["level"] - level) < 1e-6
        span = time[hold]
        if len(span) < 20:
            continue
        # Judge the second half of each hold, once the ring has followed the step
        middle = span[0] + 0.5 * (span[-1] - span[0])
        inside = hold & (time >= middle)
        edges = ring_edges(time[inside], osc[inside], vddr[inside])
        swing = float(np.ptp(osc[inside])) / level * 100
        if len(edges) >= least_periods + 1 and swing >= least_pct:
            lowest = level
        else:
            break
    if lowest is None:
        raise MeasureError("the ring does not oscillate even at the first level")
    return {"vin_min_mv": lowest * 1e3}


# The low-input chain's benches share their runs with the first ring's, so they measure alike
START_UP = (lambda columns, vin: measure_ready(columns, vin, clock=True),
            ("vin", "iteg", "rail", "ready", "osc", "vddr", "g", "clk", "clkb"))
SWING = (lambda columns, vin: measure_swing(columns, vin, power=True) | {"g_peak_mv": float(np.max(columns["g"])) * 1e3},
         ("vin", "iteg", "osc", "vddr", "g"))

BENCHES = {
    "ready": (lambda columns, vin: measure_ready(columns, vin, low_rail=True, clock=True), START_UP[1]),
    "ready_low": START_UP,
    "ramp": (lambda columns, vin: measure_ready(columns, vin, after=False),
             ("vin", "iteg", "rail", "ready", "osc", "vddr", "g")),
    "ring80": SWING,
    "ring_low": SWING,
    "settle": (lambda columns, vin: measure_settle(columns), ("rail",)),
    "buffer": (lambda columns, vin: measure_buffer(columns, vin), ("osc", "clk", "clkb")),
    "quiet": (lambda columns, vin: measure_quiet(columns), ("iteg_ready", "iteg_disabled")),
    "minvin": (lambda columns, vin: measure_minvin(columns), ("vin", "level", "osc", "vddr")),
    "hiccup": (lambda columns, vin: measure_hiccup(columns, vin), ("vin", "rail", "ready", "osc", "vddr", "g")),
    "park": (lambda columns, vin: measure_park(columns, vin), ("vin", "iteg", "rail", "park", "osc", "vddr")),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--data", help="wrdata file (default: BENCH.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vin", type=float, help="input level in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    data = args.data or Path(os.environ.get("SIGNOFF_DIR", "."), f"{args.bench}.txt")
    vin = args.vin if args.vin is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vin) or vin <= 0:
        raise MeasureError("the input level is unknown: give --vin or set SIGNOFF_VDD")
    function, needed = BENCHES[args.bench]
    found = function(read_waveforms(data, needed), vin)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"measure: {error}")
