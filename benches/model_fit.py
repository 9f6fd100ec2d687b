"""Fits of the averaged model's parameters from the block runs, and the model's own formulas."""

import math

import numpy as np
from scipy import integrate, optimize

from measure import MeasureError, read_waveforms, ring_edges

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
STAGES = 5
C_FLY = 2e-12


class FitError(Exception):
    pass


class NeverReached(FitError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# Ring

def ring_level(path, level, least_edges=4):
    """Ring period, mean input and input current over the settled edges of one level's record.

    The record holds the last transient of the period probe, whose second half carries at least four
    rising edges. Only edges in that half count, since the ring and VDDR are still starting before it,
    and only while VDDR is above half of the input level.
    """
    columns = read_waveforms(path, ["osc", "vddr", "vin", "iteg"])
    time = columns["time"]
    half = time[0] + 0.5 * (time[-1] - time[0])
    edges = ring_edges(time, columns["osc"], columns["vddr"])
    # Before the step both nodes sit at a few aV, where rounding alone crosses half of VDDR
    powered = np.interp(edges, time, columns["vddr"]) > 0.5 * level
    edges = edges[(edges >= half) & powered]
    if len(edges) < least_edges:
        raise MeasureError(f"{path}: {len(edges)} ring edges in the record's second half, fewer than {least_edges}")
    first, last = float(edges[0]), float(edges[-1])
    inside = (time >= first) & (time <= last)
    span = time[inside]
    vin = float(np.trapezoid(columns["vin"][inside], span) / (last - first))
    current = float(np.trapezoid(columns["iteg"][inside], span) / (last - first))
    return {"period": (last - first) / (len(edges) - 1), "vin": vin, "iin": abs(current)}


def fit_ring(vin, freq, temp_c, v_ref=0.2, bend=True):
    """ln f = ln f_ref + (VIN - v_ref) / (n VT) + bend (VIN - v_ref)^2, by linear least squares."""
    vin, freq = np.asarray(vin, float), np.asarray(freq, float)
    if len(vin) != len(freq) or len(vin) < (4 if bend else 3):
        raise FitError(f"the ring fit needs more levels than {len(vin)}")
    if not (np.all(np.isfinite(freq)) and np.all(freq > 0) and np.all(np.isfinite(vin))):
        raise FitError("a ring frequency is not a positive number")
    x = vin - v_ref
    columns = [np.ones_like(x), x] + ([x * x] if bend else [])
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.log(freq), rcond=None)
    if rank < matrix.shape[1]:
        raise FitError("the ring levels do not fix every parameter")
    slope = solution[1]
    if slope <= 0:
        raise FitError("the fitted ring frequency falls as VIN rises")
    params = {"f_ref": float(math.exp(solution[0])), "v_ref": v_ref,
              "n_ring": float(1 / (slope * thermal_voltage(temp_c))),
              "bend": float(solution[2]) if bend else 0.0}
    return params


def ring_frequency(params, vin, temp_c):
    x = np.asarray(vin, float) - params["v_ref"]
    return params["f_ref"] * np.exp(x / (params["n_ring"] * thermal_voltage(temp_c)) + params["bend"] * x * x)


def fit_run_charge(vin, freq, current):
    """Charge per period and volt that the running chain draws from VIN, by least squares through zero."""
    drawn = np.asarray(freq, float) * np.asarray(vin, float)
    current = np.asarray(current, float)
    if not np.all(np.isfinite(current)) or np.any(current < 0):
        raise FitError("an input current is not a positive number")
    return float(np.dot(drawn, current) / np.dot(drawn, drawn))


# Pump

def pump_voc(params, vin, freq, temp_c):
    leak = params["i_leak"] * -np.expm1(-np.asarray(vin, float) / thermal_voltage(temp_c))
    return params["gain"] * (STAGES + 1) * vin - STAGES * leak / (freq * C_FLY)


def pump_rout(params, freq):
    """Output resistance at a small drop, the five stages in series."""
    return params["k_rout"] * STAGES / (freq * C_FLY)


def stage_current(drop, resistance, slope):
    """A stage's current: its resistance grows by a share slope for each volt of drop, and stops at
    a tenth of itself where the slope is negative."""
    drop = np.asarray(drop, float)
    return drop / (resistance * np.maximum(1 + slope * np.abs(drop), 0.1))


def pump_current(params, vin, freq, rail, temp_c):
    """Settled output current at a rail: five equal drops, each through one stage."""
    drop = pump_voc(params, vin, freq, temp_c) - np.asarray(rail, float)
    return stage_current(drop, pump_rout(params, freq), params["k_drop"])


def fit_pump(points, temp_c, max_error=0.01):
    """gain, i_leak, k_rout and k_drop from settled rails at known load currents and clock frequencies.

    Each point is (vin, freq, rail, load current), and the rail is where pump_current meets the load.
    Open points at two frequencies separate the gain from the leakage, and two loaded points at
    different rails set the resistance at a small drop and its growth with the drop. k_drop may be
    negative, for a pump whose switches pass more per volt at a large drop. i_leak may come out negative:
    a pump whose switches cannot finish their transfer in half a period (a stage on the wrong clock
    phase, at ss_cold) gives a higher open rail at the slower clock, and the term then interpolates
    between the two clocks rather than standing for a leakage. Returns the parameters and the worst
    error as a share of the highest rail.
    """
    points = np.asarray(points, float)
    if points.ndim != 2 or points.shape[1] != 4 or len(points) < 4:
        raise FitError("the pump fit needs four or more points of vin, freq, rail and load current")
    if not np.all(np.isfinite(points)):
        raise FitError("a pump point is not a number")
    vin, freq, rail, load = points.T
    if np.any(load < 0):
        raise FitError("a pump point's load current is negative")
    opened, loaded = load == 0, load > 0
    if opened.sum() < 2 or np.ptp(freq[opened]) <= 0:
        raise FitError("the pump points need open rails at two clock frequencies")
    if loaded.sum() < 2 or np.ptp(rail[loaded]) <= 0:
        raise FitError("the pump points need two loaded rails at different levels")
    scale = float(np.max(rail))

    def unpack(values):
        return {"gain": values[0], "i_leak": values[1] * 1e-12, "k_rout": values[2], "k_drop": values[3]}

    def residual(values):
        params = unpack(values)
        drop = pump_voc(params, vin, freq, temp_c) - rail
        return (drop - load * pump_rout(params, freq) * (1 + params["k_drop"] * np.abs(drop))) / scale

    start = [0.9, 1.0, 1.5, 1.0]
    result = optimize.least_squares(residual, start, bounds=([0.05, -1e6, 0.05, -0.7], [2.0, 1e6, 100.0, 100.0]),
                                    x_scale=[0.1, 1.0, 0.1, 0.1], xtol=1e-12, ftol=1e-12, gtol=1e-12)
    worst = float(np.max(np.abs(result.fun)))
    if not result.success or not np.all(np.isfinite(result.x)) or worst > max_error:
        raise FitError(f"the pump fit did not converge: {result.message}, worst error {worst * 100:.3g} % of the rail")
    return {name: float(value) for name, value in unpack(result.x).items()}, worst


def ladder_rail(params, time, vin, freq, cap, load, temp_c):
    """The model's rail against time after the clock starts, at a steady VIN and clock, on cap.

    The same ladder as the Verilog-A source: the inner nodes start at VIN, since their
    capacitance rides on the clock, and the rail starts at zero. load(rail) is the current drawn
    from the rail besides cap.
    """
    time = np.asarray(time, float)
    lift = (pump_voc(params, vin, freq, temp_c) - vin) / STAGES
    resistance = pump_rout(params, freq) / STAGES
    growth = params["k_drop"] * STAGES
    caps = np.array([params["c_inner"]] * (STAGES - 1) + [params["c_pump"] + cap])

    def slope(_, nodes):
        below = np.concatenate([[vin], nodes[:-1]])
        flow = stage_current(below + lift - nodes, resistance, growth)
        net = flow - np.append(flow[1:], load(nodes[-1]))
        return net / caps

    start = np.append(np.full(STAGES - 1, float(vin)), 0.0)
    result = integrate.solve_ivp(slope, (0.0, float(time[-1])), start, t_eval=time, method="LSODA",
                                 rtol=1e-8, atol=1e-10)
    if not result.success:
        raise FitError(f"the ladder did not integrate: {result.message}")
    return result.y[-1]


def fit_ladder(params, time, rail, vin, freq, cap, load_resistance, temp_c, max_error=0.1):
    """c_inner and c_pump from a loaded rail's rise, by least squares on the ladder.

    time and rail are period means from the clock's start. Returns both capacitances and the
    worst error as a share of the settled rail.
    """
    time, rail = np.asarray(time, float), np.asarray(rail, float)
    if time.shape != rail.shape or len(time) < 10:
        raise FitError("the ladder fit needs ten or more period means of the rail")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(rail))) or np.any(np.diff(time) <= 0):
        raise FitError("a rail point for the ladder fit is not a number, or the times do not rise")
    scale = float(np.max(np.abs(rail)))

    def unpack(values):
        return dict(params, c_inner=float(np.exp(values[0])) * 1e-12, c_pump=float(np.exp(values[1])) * 1e-12)

    def residual(values):
        found = ladder_rail(unpack(values), time, vin, freq, cap, lambda level: level / load_resistance, temp_c)
        return (found - rail) / scale

    # The integration's own error roughens the residual, so a grid finds the valley first and the
    # refinement takes differences over 0.1 % of each capacitance
    grid = [(inner, own) for inner in np.log(np.geomspace(0.1, 30, 9)) for own in np.log(np.geomspace(0.1, 30, 9))]
    start = min(grid, key=lambda values: float(np.sum(residual(values) ** 2)))
    result = optimize.least_squares(residual, start, bounds=([math.log(1e-3)] * 2, [math.log(100.0)] * 2),
                                    diff_step=1e-3, xtol=1e-6, ftol=1e-10)
    worst = float(np.max(np.abs(result.fun)))
    if not result.success or worst > max_error:
        raise FitError(f"the ladder fit did not converge: {result.message}, worst error {worst * 100:.3g} % of the rail")
    found = unpack(result.x)
    return {"c_inner": found["c_inner"], "c_pump": found["c_pump"]}, worst


def period_means(time, values, period, start):
    """Means over each whole clock period from start, at the periods' middles less start."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    count = int((time[-1] - start) / period)
    if count < 1:
        raise FitError("the record holds no whole clock period")
    bounds = start + period * np.arange(count + 1)
    grid = bounds[:-1, None] + period * np.arange(50)[None, :] / 50
    return 0.5 * (bounds[:-1] + bounds[1:]) - start, np.interp(grid, time, values).mean(axis=1)


def held_current(time, current, period, share=0.1, tolerance=0.005):
    """Settled current of a held rail: the mean over the record's last share, which must agree with
    the share before it."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise FitError("a held-rail point is not a number")
    _, means = period_means(time, current, period, time[0])
    count = int(round(share * len(means)))
    if count < 3:
        raise FitError(f"the held rail's record holds {len(means)} clock periods, too few to judge its settling")
    last, before = float(np.mean(means[-count:])), float(np.mean(means[-2 * count:-count]))
    if last == 0 or abs(before / last - 1) > tolerance:
        raise FitError(f"the held rail's current has not settled ({before:.4g} then {last:.4g} A)")
    return last


def tail_mean(time, values, share=0.1):
    """Mean over the last share of a record."""
    start = time[-1] - share * (time[-1] - time[0])
    inside = time >= start
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settle(time, rail, period, skip=0.5):
    """Settled level and time constant of a rail that approaches its level exponentially.

    The rail is averaged over each clock period to remove the ripple, and V - A exp(-t / tau) is
    fitted to the periods after the first skip share of the record.
    """
    time, rail = np.asarray(time, float), np.asarray(rail, float)
    count = int((time[-1] - time[0]) / period)
    if count < 10:
        raise FitError(f"the record holds {count} clock periods, fewer than 10")
    bounds = time[-1] - period * np.arange(count, -1, -1)
    grid = bounds[:-1, None] + period * np.arange(50)[None, :] / 50
    means = np.interp(grid, time, rail).mean(axis=1)
    middle = 0.5 * (bounds[:-1] + bounds[1:])
    keep = middle >= time[0] + skip * (time[-1] - time[0])
    x, y = middle[keep] - middle[keep][0], means[keep]
    if len(x) < 5:
        raise FitError("too few periods to fit the rail's settling")
    rise = y[-1] - y[0]
    guess = [y[-1] + 0.1 * rise, max(rise, 1e-6), max(x[-1] / 3, period)]

    def curve(t, level, amount, tau):
        return level - amount * np.exp(-t / tau)

    try:
        values, _ = optimize.curve_fit(curve, x, y, p0=guess, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the rail's settling fit did not converge: {error}") from None
    level, amount, tau = (float(value) for value in values)
    worst = float(np.max(np.abs(curve(x, *values) - y)))
    if not all(math.isfinite(value) for value in values) or tau <= 0 or worst > 0.01 * abs(level):
        raise FitError(f"the rail's settling fit did not converge (tau {tau:.3g} s, worst {worst:.3g} V)")
    # A settling slower than the record leaves its level to extrapolation far beyond the data
    if tau > 2 * (x[-1] - x[0]):
        raise FitError(f"the rail settles with tau {tau:.3g} s, too slow for its {x[-1] - x[0]:.3g} s record")
    return level, tau


# Detector

def detector_current(params, rail):
    rail = np.asarray(rail, float)
    return (params["i_sat"] * -np.expm1(-rail / params["v_sat"]) + params["g_load"] * rail
            + params["i_div"] * np.expm1(rail / params["v_div"]))


def fit_detector(rail, current, low=0.05, floor_share=0.3, judged_from=0.65):
    """i_sat, v_sat, g_load, i_div and v_div of the rail's loads, to the least relative error.

    The current is linear in i_sat, g_load and i_div, so these come from a non-negative least-squares
    solve at each pair of v_sat and v_div on a grid, and the best pair is refined. Errors are taken
    relative to the current or to floor_share of its median, whichever is larger, because the rail
    passes the smallest currents quickly and they move it little. Returns the parameters and the
    worst relative error from judged_from volts up, past the detector's trip, where the rail settles.
    """
    rail, current = np.asarray(rail, float), np.asarray(current, float)
    if rail.shape != current.shape or not (np.all(np.isfinite(rail)) and np.all(np.isfinite(current))):
        raise FitError("a detector point is not a number")
    keep = (rail >= low) & (current > 0)
    if keep.sum() < 8:
        raise FitError("fewer than eight detector points with a positive current")
    rail, current = rail[keep], current[keep]
    judged = rail >= judged_from
    if judged.sum() < 3:
        raise FitError(f"fewer than three detector points from {judged_from} V up")
    scale_current = np.maximum(current, floor_share * float(np.median(current)))

    def solve(v_sat, v_div):
        v_sat, v_div = min(max(v_sat, 0.005), 10.0), min(max(v_div, 0.03), 10.0)
        basis = np.column_stack([-np.expm1(-rail / v_sat), rail, np.expm1(rail / v_div)])
        scale = basis.max(axis=0)
        weights, _ = optimize.nnls(basis / scale / scale_current[:, None], current / scale_current)
        weights = weights / scale
        params = {"i_sat": float(weights[0]), "v_sat": float(v_sat), "g_load": float(weights[1]),
                  "i_div": float(weights[2]), "v_div": float(v_div)}
        error = (detector_current(params, rail) - current) / scale_current
        return params, float(np.sum(error * error))

    grid = [(v_sat, v_div) for v_sat in np.geomspace(0.01, 1.0, 15) for v_div in np.geomspace(0.03, 1.0, 15)]
    start = min(grid, key=lambda pair: solve(*pair)[1])
    result = optimize.minimize(lambda values: solve(*np.exp(values))[1], np.log(start), method="Nelder-Mead",
                               options={"xatol": 1e-4, "fatol": 1e-10, "maxiter": 2000})
    if not result.success:
        raise FitError(f"the detector fit did not converge: {result.message}")
    params, _ = solve(*np.exp(result.x))
    if not all(math.isfinite(value) for value in params.values()):
        raise FitError("the detector fit gave a parameter that is not a number")
    worst = float(np.max(np.abs(detector_current(params, rail[judged]) / current[judged] - 1)))
    return params, worst


def fit_load_charge(slow_rail, slow_current, fast_rail, fast_current, rate, low=0.05):
    """Capacitance of the rail's loads: the median over RAIL of the fast ramp's extra current over
    the slow ramp's, per volt a second of the fast ramp.

    The median passes over the detector's trip, which moves with the ramp's speed. A median below
    zero reads as no capacitance.
    """
    slow_rail, slow_current = np.asarray(slow_rail, float), np.asarray(slow_current, float)
    fast_rail, fast_current = np.asarray(fast_rail, float), np.asarray(fast_current, float)
    for values in (slow_rail, slow_current, fast_rail, fast_current):
        if not np.all(np.isfinite(values)):
            raise FitError("a rail-load ramp point is not a number")
    if slow_rail.shape != slow_current.shape or fast_rail.shape != fast_current.shape:
        raise FitError("the rail-load ramps hold rails and currents of different lengths")
    if not math.isfinite(rate) or rate <= 0:
        raise FitError("the fast ramp's rate is not a positive number")
    order = np.argsort(slow_rail)
    inside = (fast_rail >= max(low, slow_rail.min())) & (fast_rail <= slow_rail.max())
    if inside.sum() < 8:
        raise FitError("fewer than eight points of the fast ramp inside the slow ramp's range")
    extra = fast_current[inside] - np.interp(fast_rail[inside], slow_rail[order], slow_current[order])
    return max(float(np.median(extra)) / rate, 0.0)


# Comparison

def error_pct(model, transistor):
    """Magnitude of the model's rail error against the transistors' rail, in %."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor == 0:
        raise FitError("the rails to compare are not finite, or the transistors' rail is zero")
    return abs(model - transistor) / abs(transistor) * 100


def rise_times(time, rail, start, levels):
    """Time from start at which the rail first reaches each level, interpolated between samples."""
    time, rail = np.asarray(time, float), np.asarray(rail, float)
    if time.shape != rail.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(rail))):
        raise FitError("a rail point is not a number")
    found = []
    for level in levels:
        reached = np.nonzero((rail >= level) & (time > start))[0]
        if not len(reached):
            raise NeverReached(f"the rail never reaches {level:.3g} V")
        index = reached[0]
        if index == 0:
            raise FitError(f"the rail is at {level:.3g} V from the record's start")
        moment = np.interp(level, rail[index - 1:index + 1], time[index - 1:index + 1])
        found.append(float(max(moment, start) - start))
    return np.array(found)


def rise_error_pct(model_times, transistor_times):
    """Largest magnitude of the model's time to a level against the transistors', as % of theirs.

    Returns the figure and the index of the level that sets it.
    """
    model_times, transistor_times = np.asarray(model_times, float), np.asarray(transistor_times, float)
    if model_times.shape != transistor_times.shape or not len(model_times):
        raise FitError("the rise times to compare differ in number")
    if not (np.all(np.isfinite(model_times)) and np.all(np.isfinite(transistor_times))):
        raise FitError("a rise time is not a number")
    if np.any(transistor_times <= 0):
        raise FitError("a transistor rise time is not positive")
    errors = np.abs(model_times / transistor_times - 1) * 100
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst
