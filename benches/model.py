#!/usr/bin/env python3
"""Averaged model bench: block runs, the model's fit, the model against the stop-open chain, and the 1 nF record."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
from measure import MeasureError, read_waveforms, ring_edges, step_time  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# Block runs go to a fixed pool of three ngspice processes, one thread each. The pump and chain runs
# take 50 points a period, as `settle` does
WORKERS = 3

LEVELS = [0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3]
CHAIN_PERIODS = 200
CHAIN_CAP = 5e-12
RECORD_CAP = 1e-9
RECORD_LEVEL = 0.75
DETECTOR_TOP = 1.4

# Rise: the model's time to each level against the stop-open chain's, on 5 pF and on a 50 pF store
RISE_LEVELS = [round(0.3 + 0.05 * index, 2) for index in range(10)]
STORE_CAP = 50e-12
# The store's chain ends a few periods after RAIL passes the top level, or at this bound
STORE_PERIODS = 2000
STORE_AFTER = 5
# Its rail and ring move slowly against the step, so half the chain's step count a period does
STORE_STEPS = 50
STORE_SEGMENT = 50
STORE_PATIENCE = 10

# Pump runs long enough to fit the rail's exponential settling
PUMP_PERIODS = 300
PUMP_CAP = 0.5e-12
# The loaded run's resistance is 4 N / (f Cfly), which holds the rail near 0.55 to 0.75 of the open
# one. It runs on 5 pF, and the ladder's capacitances are fitted to its rise.
PUMP_LOAD_SHARE = 4
PUMP_LOADED_CAP = CHAIN_CAP
# The bench clock starts as VIN's step ends, as the chain's ring does
CLOCK_START = 11e-6
# The held run sets the rail low, where the stages' switches saturate
HELD_RAIL = 0.3
HELD_PERIODS = 150
# Rail loads on a slow ramp, and at about the chain's speed for their capacitance
FAST_RAMP_RATE = 100.0
# With VIN held at zero the model's rail must stay within this of zero
ZERO_INPUT_RAIL = 1e-3

# The buffer and the pump from OSC and OSCB to RAIL, with their well diodes, as every block run holds them
BUFFER_AND_PUMP = """xbuffer osc oscb clk clkb ba1 ba2 ba3 bb1 bb2 bb3 vddr 0 clock_buffer
xbuffer_wells ba1 ba2 ba3 bb1 bb2 bb3 clk clkb vddr 0 clock_buffer_wells
xpump vddr rail clk clkb pn1 pn2 pn3 pn4 0 pump
xpump_wells vddr pn1 pn2 pn3 pn4 rail 0 pump_wells
"""

# Lines in an ngspice log that void a run
FATAL = ("error", "timestep too small", "aborted", "singular matrix", "no such vector")


class SimulationError(Exception):
    pass


def show(name, value, digits=6):
    """Prints a figure as name = number, and fails on a value that is not a finite number."""
    value = float(value)
    if not math.isfinite(value):
        raise model_fit.FitError(f"{name} is {value}")
    print(f"{name} = {value:.{digits}g}", flush=True)


class Bench:
    def __init__(self, work, header, netlist, vdd, temp):
        self.work, self.header, self.netlist = work, header, netlist
        self.vdd, self.temp = vdd, temp
        self.cpu = {}

    def includes(self, chain=True):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT}/circuits/{cell}_wells.spice" for cell in ("detector", "pump", "clock_buffer", "stop_gate")]
        if chain:
            lines += [f".include {ROOT}/circuits/sbi_ring_wells.spice"]
        return "\n".join(lines)

    def run(self, name, deck):
        """Runs one deck in the bench folder, and returns its CPU time in seconds."""
        path = self.work / f"{name}.spice"
        path.write_text(deck)
        log = self.work / f"{name}.log"
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.work, stdout=out,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        text = log.read_text(errors="replace").lower()
        bad = [line for line in text.splitlines() if any(word in line for word in FATAL)]
        if process.returncode != 0 or bad:
            detail = bad[0].strip() if bad else f"exit code {process.returncode}"
            raise SimulationError(f"{name}: {detail} (see {log})")
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        return self.cpu[name]

    # Block runs

    def ring_level(self, level, window):
        name = f"ring_{round(level * 1000)}mv"
        deck = f"""* Ring with its real loads at {level} V: header, buffer and pump, RAIL on 1 pF
{self.includes()}
vteg teg 0 pwl(0 0 10u 0 11u {level})
rteg teg vin 10
xheader vin g vddr 0 header
vg g 0 0
xring osc oscb fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 vddr 0 sbi_ring
xwells fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 vddr 0 sbi_ring_wells
{BUFFER_AND_PUMP}crail rail 0 1p
cw_vddr vddr 0 20f

.control
save v(osc) v(vddr) v(vin) i(vteg)
let window = {window:.6g}
set probe_osc = osc
set probe_vddr = vddr
.endc
.include {BENCHES}/period_probe.spice
.control
let osc = v(osc)
let vddr = v(vddr)
let vin = v(vin)
let iteg = i(vteg)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt osc vddr vin iteg
.endc
.end
"""
        self.run(name, deck)
        found = model_fit.ring_level(self.work / f"{name}.txt", level)
        found["level"] = level
        return found

    def pump(self, name, freq, load, cap=PUMP_CAP, held=None):
        """Pump at the corner's VIN, clocked through the buffer by a bench clock at freq, loaded by load
        ohms, or with its rail held by a source at held volts."""
        period = 1 / freq
        edge = period / 11
        stop = CLOCK_START + (HELD_PERIODS if held is not None else PUMP_PERIODS) * period
        if held is not None:
            load_line = f"vhold rail 0 {held:.6g}"
        else:
            load_line = f"rload rail 0 {load:.6g}" if load else "* open rail"
        deck = f"""* Pump at {self.vdd} V, clocked through the buffer by a bench clock at {freq:.6g} Hz
{self.includes()}
vteg teg 0 pwl(0 0 10u 0 11u {self.vdd})
rteg teg vin 10
xheader vin g vddr 0 header
vg g 0 0

* bench clock
* Two adjacent ring nodes: a swing of VIN, edges of two stage delays, the second node one stage
* delay behind the first, each through 1 Mohm
vosc source_osc 0 pulse(0 {self.vdd} {CLOCK_START:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})
vposc source_oscb 0 pulse({self.vdd} 0 {CLOCK_START + period / 22:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})
rosc source_osc osc 1meg
roscb source_oscb oscb 1meg
cosc osc 0 10f
coscb oscb 0 10f

{BUFFER_AND_PUMP}crail rail 0 {cap:.6g}
{load_line}
cw_vddr vddr 0 20f

.control
save v(rail) v(vin) i(vteg){" i(vhold)" if held is not None else ""}
let goal = {stop:.6g}
let fired = 0
tran {period / 50:.6g} {stop:.6g} 0 {period / 50:.6g}
.endc
.include {BENCHES}/run_check.spice
.control
let rail = v(rail)
let vin = v(vin)
let iteg = i(vteg)
let ihold = {"i(vhold)" if held is not None else "0 * rail"}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt rail vin iteg ihold
.endc
.end
"""
        self.run(name, deck)
        columns = read_waveforms(self.work / f"{name}.txt", ["rail", "vin", "iteg", "ihold"])
        time = columns["time"]
        after = time >= CLOCK_START
        found = {"name": name, "vin": model_fit.tail_mean(time, columns["vin"]), "freq": freq, "cap": cap,
                 "iin": abs(model_fit.tail_mean(time, columns["iteg"]))}
        if held is not None:
            current = model_fit.held_current(time[after], columns["ihold"][after], period)
            if current <= 0:
                raise MeasureError(f"{name}: the pump sinks {-current:.3g} A from its held rail")
            return dict(found, rail=held, load=current)
        rail, _ = model_fit.settle(time[after], columns["rail"][after], period)
        found.update(rail=rail, load=rail / load if load else 0.0, resistance=load)
        if load:
            found["rise"] = model_fit.period_means(time, columns["rail"], period, CLOCK_START)
        return found

    def detector(self, name, rate):
        """Supply current of the rail's own loads against RAIL on a ramp of rate V/s."""
        ramp = DETECTOR_TOP / rate
        step = ramp / 2800
        deck = f"""* Rail loads against RAIL: detector and stop gate as in the stop-open chain, ramp of {rate:.6g} V/s
{self.includes(chain=False)}
* Gear integration, because under the trapezoidal rule the rail's current rings from step to step
* by more than its pA mean at ss_cold. The current is read across the source resistance.
.options method=gear
vrail source 0 pwl(0 0 {ramp:.6g} {DETECTOR_TOP})
rsource source rail 1meg
xdetector rail ready readyb tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 detector
xwells tap1 tap2 tap3 tap4 tap5 tap6 tap7 rail 0 detector_wells
cready ready 0 20f
vvin vin 0 {self.vdd}
xstop rail rail en vin g 0 stop_gate
xstop_wells rail 0 stop_gate_wells
ren rail en 100k
cg g 0 3f

.control
save v(rail) v(source)
let goal = {ramp:.6g}
let fired = 0
tran {step:.6g} {ramp:.6g} 0 {step:.6g}
.endc
.include {BENCHES}/run_check.spice
.control
let rail = v(rail)
let idd = (v(source) - v(rail)) / 1e6
set wr_singlescale
set wr_vecnames
wrdata {name}.txt rail idd
.endc
.end
"""
        self.run(name, deck)
        columns = read_waveforms(self.work / f"{name}.txt", ["rail", "idd"])
        return columns["rail"], columns["idd"]

    def open_chain(self, cap):
        """The stop-open chain after a step to the corner's VIN, with cap and the detector on RAIL."""
        return f"""{self.includes()}
.include {BENCHES}/open_chain.spice
vteg teg 0 pwl(0 0 10u 0 11u {self.vdd})
rteg teg vin 10
xchain vin rail ready en 0 open_chain
crail rail 0 {cap:.6g}
ren rail en 100k
cready ready 0 20f"""

    def chain(self):
        """Stop-open chain on transistors, 200 mV step, 5 pF, a little over 200 ring periods."""
        deck = f"""* Stop-open chain: {self.vdd} V step, 5 pF and the detector on RAIL, {CHAIN_PERIODS} ring periods
{self.open_chain(CHAIN_CAP)}

.control
save v(rail) v(xchain.osc) v(xchain.vddr) v(vin)
let stop = 0
let step = 0
let goal = 0
let fired = 0
let window = 200e-6
set probe_osc = xchain.osc
set probe_vddr = xchain.vddr
.endc
.include {BENCHES}/period_probe.spice
.control

* a few periods past the 200th, since the probe's period is a coarse one
let stop = 10e-6 + {CHAIN_PERIODS + 10} * period
let step = period / 50
tran $&step $&stop 0 $&step
let goal = stop
.endc
.include {BENCHES}/run_check.spice
.control
let rail = v(rail)
let osc = v(xchain.osc)
let vddr = v(xchain.vddr)
let vin = v(vin)
set wr_singlescale
set wr_vecnames
wrdata chain_rail.txt rail osc vddr vin
.endc
.end
"""
        self.run("chain", deck)
        columns = read_waveforms(self.work / "chain_rail.txt", ["rail", "osc", "vddr", "vin"])
        time = columns["time"]
        start = step_time(time, columns["vin"], self.vdd)
        edges = ring_edges(time, columns["osc"], columns["vddr"])
        edges = edges[edges > start]
        if len(edges) < CHAIN_PERIODS // 2:
            raise MeasureError(f"the chain's ring made only {len(edges)} periods")
        # The period of the running ring, over the second half of its edges
        late = edges[len(edges) // 2:]
        period = float((late[-1] - late[0]) / (len(late) - 1))
        moment = start + CHAIN_PERIODS * period
        if moment > time[-1]:
            raise MeasureError(f"the chain's record ends before {CHAIN_PERIODS} periods")
        return {"period": period, "start": start, "moment": moment, "time": time, "rails": columns["rail"],
                "rail": float(np.interp(moment, time, columns["rail"]))}

    def store(self, period):
        """Stop-open chain on a 50 pF store, from the step until a few periods after RAIL passes the top
        rise level, with the period of the ring's own 200 mV run."""
        top = max(RISE_LEVELS)
        step = period / STORE_STEPS
        deck = f"""* Stop-open chain: {self.vdd} V step, a {STORE_CAP * 1e12:.3g} pF store and the detector on RAIL, until RAIL passes {top} V
{self.open_chain(STORE_CAP)}

.control
save v(rail) v(vin)
let stop = {10e-6 + STORE_PERIODS * period:.6g}
let goal = stop
let fired = 0

* The run goes on in segments of {STORE_SEGMENT} periods. It ends a few periods after RAIL passes the top
* level, or once a segment's gain would need more than {STORE_PATIENCE} segments to get there, so that a
* weak pump (the planted fault) stops early. A run that stops short of a segment's end was aborted,
* and run_check below ends the bench. The segment's end is compared within a step, since the stop
* condition reads it through a substitution of six digits.
let before = 0
let next = {10e-6 + STORE_SEGMENT * period:.6g}
let going = 1
stop when v(rail) > {top}
stop when time > $&next
tran {step:.6g} $&stop 0 {step:.6g}
while going > 0.5
  let now = time[length(time) - 1]
  let level = v(rail)[length(time) - 1]
  let going = 0
  if level > {top}
    delete all
    let goal = now + {STORE_AFTER * period:.6g}
    stop when time > $&goal
    resume
  else
    if now >= next - {step:.6g}
      if now < stop * 0.9999
        if (level - before) * {STORE_PATIENCE} < {top} - level
          echo store: RAIL stalls at $&level V
          let goal = now
        else
          let before = level
          let next = next + {STORE_SEGMENT * period:.6g}
          let going = 1
          delete all
          stop when v(rail) > {top}
          stop when time > $&next
          resume
        end
      end
    end
  end
end
.endc
.include {BENCHES}/run_check.spice
.control
let rail = v(rail)
let vin = v(vin)
set wr_singlescale
set wr_vecnames
wrdata store_rail.txt rail vin
.endc
.end
"""
        self.run("store", deck)
        columns = read_waveforms(self.work / "store_rail.txt", ["rail", "vin"])
        time = columns["time"]
        return {"start": step_time(time, columns["vin"], self.vdd), "time": time, "rails": columns["rail"]}

    # Model runs

    def model_deck(self, title, params, cap, stop, step, name, level=None):
        level = self.vdd if level is None else level
        values = " ".join(f"{key}={value:.9g}" for key, value in params.items())
        return f"""* {title}
.include {self.header}
vteg teg 0 pwl(0 0 10u 0 11u {level})
rteg teg vin 10
n1 vin rail 0 ticstart_avg_card
.model ticstart_avg_card ticstart_avg {values}
crail rail 0 {cap:.6g}

.control
let goal = {stop:.6g}
let fired = 0
tran {step:.6g} {stop:.6g} 0 {step:.6g}
.endc
.include {BENCHES}/run_check.spice
.control
let rail = v(rail)
let vin = v(vin)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt rail vin
.endc
.end
"""

    def model_run(self, name, title, params, cap, stop, step, level=None):
        self.run(name, self.model_deck(title, params, cap, stop, step, name, level))
        columns = read_waveforms(self.work / f"{name}.txt", ["rail", "vin"])
        return columns

    def rise_error(self, label, model, chain):
        """The model's time to each rise level from the step against the chain's, worst as % of the chain's.

        A rail that never reaches a level leaves the figure unprinted, so that its row fails as not
        measured while the other rows are judged on their own figures (a weak pump's settled rail).
        """
        model_start = step_time(model["time"], model["vin"], self.vdd)
        try:
            chain_times = model_fit.rise_times(chain["time"], chain["rails"], chain["start"], RISE_LEVELS)
            model_times = model_fit.rise_times(model["time"], model["rail"], model_start, RISE_LEVELS)
        except model_fit.NeverReached as error:
            print(f"model: no rise_error_{label}_pct: {error}", file=sys.stderr)
            return None
        error, worst = model_fit.rise_error_pct(model_times, chain_times)
        show(f"rise_error_{label}_pct", error, 4)
        show(f"rise_worst_level_{label}_v", RISE_LEVELS[worst])
        return chain_times, model_times


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    env = environment()
    # ngspice reads signoff's start-up file, which loads the compiled model, so the run folder
    # must hold no .spiceinit of its own
    work = Path(env["SIGNOFF_DIR"])
    if (work / ".spiceinit").exists():
        raise SimulationError(f"{work / '.spiceinit'} would hide signoff's start-up file")
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    bench = Bench(work, Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), vdd, temp)

    # Block runs beside the two chains
    with ThreadPoolExecutor(WORKERS) as pool:
        chain_job = pool.submit(bench.chain)
        first = pool.submit(bench.ring_level, vdd, 200e-6)
        detector_job = pool.submit(bench.detector, "detector_ramp", 0.1)

        # The store's chain and the other levels take their periods from the first level
        found = first.result()
        freq = 1 / found["period"]
        store_job = pool.submit(bench.store, found["period"])
        rout = model_fit.STAGES / (freq * model_fit.C_FLY)
        pump_jobs = [pool.submit(bench.pump, "pump_open", freq, None),
                     pool.submit(bench.pump, "pump_loaded", freq, PUMP_LOAD_SHARE * rout, PUMP_LOADED_CAP),
                     pool.submit(bench.pump, "pump_held", freq, None, held=HELD_RAIL),
                     pool.submit(bench.pump, "pump_open_slow", freq / 2, None)]
        fast_job = pool.submit(bench.detector, "detector_fast", FAST_RAMP_RATE)
        # each level starts from 12 periods of a guess from the first level, after the step
        slope = 1 / (1.5 * model_fit.thermal_voltage(temp))
        level_jobs = [pool.submit(bench.ring_level, level, 20e-6 + 12 / (freq * math.exp(slope * (level - vdd))))
                      for level in LEVELS if abs(level - vdd) > 1e-6]
        levels = [found] + [job.result() for job in level_jobs]
        pumps = {item["name"]: item for item in (job.result() for job in pump_jobs)}
        rail_ramp, idd_ramp = detector_job.result()
        fast_rail, fast_idd = fast_job.result()
        chain = chain_job.result()
        store = store_job.result()

    # Ring fit
    levels.sort(key=lambda item: item["level"])
    vins = [item["vin"] for item in levels]
    freqs = [1 / item["period"] for item in levels]
    for item in levels:
        show(f"ring_period_{round(item['level'] * 1000)}mv_us", item["period"] * 1e6)
    params = model_fit.fit_ring(vins, freqs, temp, v_ref=vdd)
    worst_ring = float(np.max(np.abs(model_fit.ring_frequency(params, vins, temp) / freqs - 1))) * 100
    params["c_run"] = model_fit.fit_run_charge(vins, freqs, [item["iin"] for item in levels])

    # Pump fit: the bench clock runs at the ring's own frequency at VIN, which the ring fit gives back
    for item in pumps.values():
        show(f"{item['name']}_rail_v", item["rail"])
    show("pump_held_na", pumps["pump_held"]["load"] * 1e9)
    # The fit's worst error is a row of its own (model_fit_pump), so a pump that the model cannot
    # follow still gives the model's figures, and the planted pump fault fails the model's rows
    pump, worst_pump = model_fit.fit_pump([(item["vin"], item["freq"], item["rail"], item["load"])
                                           for item in pumps.values()], temp, max_error=math.inf)
    params.update(pump)

    # The ladder's capacitances from the loaded rail's rise
    loaded = pumps["pump_loaded"]
    ladder, worst_ladder = model_fit.fit_ladder(params, *loaded["rise"], loaded["vin"], loaded["freq"],
                                                loaded["cap"], loaded["resistance"], temp)
    params.update(ladder)

    # Rail loads
    loads, worst_loads = model_fit.fit_detector(rail_ramp, idd_ramp)
    params.update(loads)
    params["c_load"] = model_fit.fit_load_charge(rail_ramp, idd_ramp, fast_rail, fast_idd, FAST_RAMP_RATE)

    for key, value in params.items():
        show(key, value)
    show("fit_ring_error_pct", worst_ring, 4)
    show("fit_pump_error_pct", round(worst_pump * 100, 4), 4)
    show("fit_ladder_error_pct", worst_ladder * 100, 4)
    show("fit_loads_error_pct", worst_loads * 100, 4)
    freq = float(model_fit.ring_frequency(params, vdd, temp))
    voc = float(model_fit.pump_voc(params, vdd, freq, temp))
    rout = float(model_fit.pump_rout(params, freq))
    show("model_voc_v", voc)
    show("model_rout_gohm", rout * 1e-9)

    # Model against the chain, at the same moment after the same step
    rail_run = bench.model_run("model_rail", "Averaged model, 5 pF, the chain's step", params, CHAIN_CAP,
                               chain["moment"] + chain["period"], chain["period"] / 20)
    rail_model = float(np.interp(chain["moment"], rail_run["time"], rail_run["rail"]))
    error = model_fit.error_pct(rail_model, chain["rail"])
    show("chain_period_us", chain["period"] * 1e6)
    show("rail_model_v", rail_model)
    show("rail_transistor_v", chain["rail"])
    show("rail_error_pct", error, 4)
    write_rails(work / "model_rails.txt", chain, rail_run)

    # Model on the store, for three times the store chain's record
    span = store["time"][-1]
    store_run = bench.model_run("model_store", "Averaged model, 50 pF store, the chain's step", params, STORE_CAP,
                                3 * span, chain["period"] / 20)
    write_rails(work / "model_rails_50pf.txt", dict(store, moment=span), store_run)

    # Model settled, 5 pF
    # The stages' resistance grows with the drop, by this factor at the whole open rail
    drop_factor = max(1 + params["k_drop"] * voc, 1)
    settle_tau = rout * drop_factor * (CHAIN_CAP + params["c_pump"] + params["c_load"]
                                       + model_fit.STAGES * params["c_inner"])
    columns = bench.model_run("model_settled", "Averaged model settling, 5 pF", params, CHAIN_CAP, 30 * settle_tau,
                              settle_tau / 50)
    settled = float(columns["rail"][-1])
    if abs(settled - model_fit.tail_mean(columns["time"], columns["rail"])) > 1e-3:
        raise model_fit.FitError("the model's rail has not settled in 30 time constants")
    show("rail_model_settled_v", settled)

    # VIN held at zero, for as long as the settling run
    columns = bench.model_run("model_zero", "Averaged model, VIN held at zero, 5 pF", params, CHAIN_CAP,
                              30 * settle_tau, settle_tau / 50, level=0.0)
    zero = float(np.max(np.abs(columns["rail"])))
    show("rail_model_zero_input_mv", zero * 1e3, 4)
    if zero > ZERO_INPUT_RAIL:
        raise model_fit.FitError(f"with VIN at zero the model's rail moves to {zero * 1e3:.3g} mV")

    # Record: a 1 nF store charged from the step
    tau = rout * drop_factor * (RECORD_CAP + params["c_pump"] + params["c_load"])
    columns = bench.model_run("model_record", "Averaged model, 1 nF store from the step", params, RECORD_CAP,
                              30 * tau, tau / 50)
    time, rail = columns["time"], columns["rail"]
    start = step_time(time, columns["vin"], vdd)
    reached = np.nonzero(rail >= RECORD_LEVEL)[0]
    if len(reached):
        index = reached[0]
        moment = float(np.interp(RECORD_LEVEL, rail[index - 1:index + 1], time[index - 1:index + 1]))
        show("record_t075_ms", (moment - start) * 1e3)
    else:
        print(f"model: the 1 nF record never reaches {RECORD_LEVEL} V", file=sys.stderr)
    show("record_rail_v", rail[-1])
    show("record_cpu_s", bench.cpu["model_record"], 4)
    show("chain_cpu_s", bench.cpu["chain"], 4)
    show("store_cpu_s", bench.cpu["store"], 4)
    show("bench_cpu_s", sum(bench.cpu.values()), 4)
    write_record(work / "model_record.txt", time, rail)

    # Rise
    bench.rise_error("5pf", rail_run, chain)
    times = bench.rise_error("50pf", store_run, store)
    if times:
        show("store_t075_transistor_ms", times[0][-1] * 1e3)
        show("store_t075_model_ms", times[1][-1] * 1e3)
    return 0


def write_rails(path, chain, columns, points=401):
    """The transistors' and the model's rails from zero to the compared moment, on one grid."""
    grid = np.linspace(0, chain["moment"], points)
    table = np.column_stack([grid, np.interp(grid, chain["time"], chain["rails"]),
                             np.interp(grid, columns["time"], columns["rail"])])
    np.savetxt(path, table, fmt="%.6e", header="time rail_transistor rail_model", comments="")


def write_record(path, time, rail, points=501):
    grid = np.linspace(time[0], time[-1], points)
    table = np.column_stack([grid, np.interp(grid, time, rail)])
    np.savetxt(path, table, fmt="%.6e", header="time rail", comments="")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, model_fit.FitError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
