"""Fits of the averaged model's parameters from the block runs, and the model's own formulas."""

import math

import numpy as np
from scipy import optimize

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
    return params["k_rout"] * STAGES / (freq * C_FLY)


def fit_pump_charge(params, freq, tau, load_cap):
    """c_pump from the open rail's time constant: tau = Rout (c_pump + load_cap)."""
    c_pump = tau / pump_rout(params, freq) - load_cap
    if not math.isfinite(c_pump) or c_pump < 0:
        raise FitError(f"the open rail settles faster ({tau:.3g} s) than its own load capacitance allows")
    return float(c_pump)


def fit_pump(points, temp_c, max_error=0.01):
    """gain, i_leak and k_rout from settled rails at known loads and clock frequencies.

    Each point is (vin, freq, rail, load current). The rail is Voc - Rout I with Voc and Rout from
    pump_voc and pump_rout, so an open point at two frequencies separates the gain from the leakage
    and a loaded point sets Rout. i_leak may come out negative: a pump whose switches cannot finish
    their transfer in half a period (a stage on the wrong clock phase, at ss_cold) gives a higher
    open rail at the slower clock, and the term then interpolates between the two clocks rather than
    standing for a leakage. Returns the parameters and the worst error as a share of the highest rail.
    """
    points = np.asarray(points, float)
    if points.ndim != 2 or points.shape[1] != 4 or len(points) < 3:
        raise FitError("the pump fit needs three or more points of vin, freq, rail and load current")
    if not np.all(np.isfinite(points)):
        raise FitError("a pump point is not a number")
    vin, freq, rail, load = points.T
    if np.ptp(freq) <= 0 or np.ptp(load) <= 0:
        raise FitError("the pump points need two clock frequencies and two loads")
    scale = float(np.max(rail))

    def unpack(values):
        return {"gain": values[0], "i_leak": values[1] * 1e-12, "k_rout": values[2]}

    def residual(values):
        params = unpack(values)
        return (pump_voc(params, vin, freq, temp_c) - pump_rout(params, freq) * load - rail) / scale

    start = [0.9, 1.0, 1.5]
    result = optimize.least_squares(residual, start, bounds=([0.05, -1e6, 0.05], [2.0, 1e6, 100.0]),
                                    x_scale=[0.1, 1.0, 0.1], xtol=1e-12, ftol=1e-12, gtol=1e-12)
    worst = float(np.max(np.abs(result.fun)))
    if not result.success or not np.all(np.isfinite(result.x)) or worst > max_error:
        raise FitError(f"the pump fit did not converge: {result.message}, worst error {worst * 100:.3g} % of the rail")
    return {name: float(value) for name, value in unpack(result.x).items()}, worst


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
