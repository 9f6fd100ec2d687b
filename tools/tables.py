#!/usr/bin/env python3
"""Device and inverter tables of nfet_01v8_lvt and pfet_01v8_lvt for sizing ticstart."""

import argparse
import concurrent.futures
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

LENGTHS = (0.35, 0.5, 1, 2, 4)
WIDTH = 1.0
GATE_STEP = 0.005
GATE_TOP = 0.45
SUPPLIES = (0.04, 0.06, 0.08, 0.1, 0.15, 0.2, 0.25, 0.3)
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}

# Reference inverter, close to the balance that the tables give at 200 mV
INVERTER = {"wn": 4.0, "ln": 0.5, "wp": 1.0, "lp": 2.0}


def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def device_deck(corner, temperature):
    lines = [f"* device sweep {corner} {temperature}", *kit.model_lines(corner), f".temp {temperature}",
             "vgate gate 0 0", "egate pgate 0 gate 0 -1"]
    saves = []
    for index, length in enumerate(LENGTHS):
        lines += [f"vn{index} gate dn{index} 0",
                  f"xn{index} dn{index} gate 0 0 {DEVICES['nfet']} w={WIDTH} l={length} {junctions(WIDTH)}",
                  f"vp{index} pgate dp{index} 0",
                  f"xp{index} dp{index} pgate 0 0 {DEVICES['pfet']} w={WIDTH} l={length} {junctions(WIDTH)}"]
        saves += [f"i(vn{index})", f"i(vp{index})",
                  f"@m.xn{index}.m{DEVICES['nfet']}[vth]", f"@m.xp{index}.m{DEVICES['pfet']}[vth]"]
    lines += [".control", "save " + " ".join(saves), f"dc vgate 0 {GATE_TOP} {GATE_STEP}",
              "wrdata devices.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path, count):
    """wrdata writes x, y pairs for every vector; keep the sweep and the y of each."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise kit.SimulationError(f"{path}: a row has {len(words)} numbers, not {2 * count}")
        rows.append([float(words[0])] + [float(words[2 * column + 1]) for column in range(count)])
    if not rows:
        raise kit.SimulationError(f"{path} holds no data")
    return rows


def device_rows(corner, temperature, folder):
    place = Path(folder, f"devices_{corner}_{temperature}")
    kit.run(device_deck(corner, temperature), place, "devices")
    data = read_columns(place / "devices.txt", 4 * len(LENGTHS))
    found = []
    for index, length in enumerate(LENGTHS):
        for offset, kind in ((0, "nfet"), (1, "pfet")):
            current = [abs(row[1 + 4 * index + offset]) for row in data]
            threshold = [abs(row[1 + 4 * index + 2 + offset]) for row in data]
            for step, row in enumerate(data):
                if step == 0 or step == len(data) - 1:
                    continue
                slope = (math.log(current[step + 1]) - math.log(current[step - 1])) / (2 * GATE_STEP)
                found.append({"device": kind, "corner": corner, "temp": temperature, "l_um": length, "vgs_v": round(row[0], 4),
                              "id_per_um_a": current[step] / WIDTH, "gm_id_per_v": slope, "vth_v": threshold[step]})
    return found


def inverter_deck(corner, temperature, supply, window):
    size = INVERTER
    gate = f"{DEVICES['nfet']} w={size['wn']} l={size['ln']} {junctions(size['wn'])}"
    load = f"{DEVICES['pfet']} w={size['wp']} l={size['lp']} {junctions(size['wp'])}"
    lines = [f"* inverter at {supply} V, {corner} {temperature}", *kit.model_lines(corner), f".temp {temperature}",
             f"vdd vdd 0 {supply}", "vin in 0 0",
             "xdn out in 0 0 " + gate, "xdp out in vdd vdd " + load]
    # Chain of five for the delay, driven through 100 kohm with an edge of one tenth of the window
    edge = window / 10
    lines.append(f"vstep s0 0 pwl(0 0 {window / 20} 0 {window / 20 + edge} {supply} {window / 2} {supply} "
                 f"{window / 2 + edge} 0)")
    lines.append("rsource s0 c0 100k")
    for stage in range(5):
        lines += [f"xcn{stage} c{stage + 1} c{stage} 0 0 " + gate, f"xcp{stage} c{stage + 1} c{stage} vdd vdd " + load]
    lines += [f"xln c6 c5 0 0 {gate}", f"xlp c6 c5 vdd vdd {load}", ".control",
              f"dc vin 0 {supply} {supply / 400}",
              "let gain = -deriv(v(out))",
              "meas dc vm_v find v(in) when v(out)=v(in)",
              "meas dc gain_max max gain",
              "echo dc_result $&vm_v $&gain_max",
              "set middle = $&vm_v",
              f"tran {window / 4000} {window}",
              f"meas tran t_out_rise trig v(c2) val=$middle fall=1 targ v(c3) val=$middle rise=1",
              f"meas tran t_out_fall trig v(c2) val=$middle rise=1 targ v(c3) val=$middle fall=1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_row(corner, temperature, supply, folder):
    """Switching point and peak gain from a DC sweep; stage delay from a chain, where the gain regenerates."""
    window = 1e-6
    for attempt in range(24):
        place = Path(folder, f"inverter_{corner}_{temperature}_{int(supply * 1000)}mV")
        output = kit.run(inverter_deck(corner, temperature, supply, window), place, "inverter",
                         may_fail=("t_out_rise", "t_out_fall"))
        found = [words[1:] for words in map(str.split, output.split("\n")) if words[:1] == ["dc_result"]]
        if len(found) != 1 or len(found[0]) != 2:
            raise kit.SimulationError(f"{place}: the switching point is missing")
        vm, gain = map(float, found[0])
        row = {"corner": corner, "temp": temperature, "vdd_v": supply, "vm_v": vm, "gain": gain, "tpd_s": math.nan, "window_s": window}
        if gain < 1.2:
            return row
        if "failed!" in output:
            window *= 2
            continue
        delays = {words[0]: float(words[2]) for words in map(str.split, output.split("\n"))
                  if len(words) > 2 and words[0] in ("t_out_rise", "t_out_fall") and words[1] == "="}
        if len(delays) != 2:
            raise kit.SimulationError(f"{place}: the delays are missing")
        rise, fall = delays["t_out_rise"], delays["t_out_fall"]
        # The time step is a 4000th of the window, so a delay of fewer than ten steps is read again finer
        if min(fall, rise) > window / 400:
            return row | {"tpd_s": (fall + rise) / 2}
        window /= 3
    raise kit.SimulationError(f"no inverter delay at {corner} {temperature} C {supply} V")


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def _pick(rows, **match):
    found = [row for row in rows if all(row[key] == value or isinstance(value, float) and abs(row[key] - value) < 1e-9
                                        for key, value in match.items())]
    if len(found) != 1:
        raise kit.SimulationError(f"the tables hold {len(found)} rows for {match}")
    return found[0]


def summary(devices, inverters):
    """The committed digest of the tables, in Markdown."""
    corners = [("tt", 27), ("ss", 0), ("ff", 70)]
    lines = ["# Device tables", "",
             "Generated by `make tables` (tools/tables.py), which sweeps sky130_fd_pr__nfet_01v8_lvt and "
             "sky130_fd_pr__pfet_01v8_lvt with ngspice on the kit's combined models. Every device is 1 um wide "
             "with its drain on its gate (VDS = VGS), so the current is that of a stage at a supply equal to VGS. "
             "The full sweeps are in build/tables/devices.csv and build/tables/inverter.csv.", "",
             "## Current density", "", "Drain current per um of width, in nA/um.", "",
             "| Device | L (um) | " + " | ".join(f"{c} {t} C, {v} mV" for c, t in corners for v in (80, 200, 300)) + " |",
             "|---|---|" + "---|" * 9]
    for device in DEVICES:
        for length in LENGTHS:
            cells = [f"{_pick(devices, device=device, corner=c, temp=t, l_um=length, vgs_v=v / 1000)['id_per_um_a'] * 1e9:.3g}"
                     for c, t in corners for v in (80, 200, 300)]
            lines.append(f"| {device} | {length} | " + " | ".join(cells) + " |")
    lines += ["", "## Subthreshold slope and threshold", "",
              "Slope from the largest gm/ID between 50 and 250 mV, in mV/decade; threshold is the model's at VGS = VDS = 200 mV.", "",
              "| Device | L (um) | " + " | ".join(f"{c} {t} C slope | {c} {t} C Vth (V)" for c, t in corners) + " |",
              "|---|---|" + "---|" * 6]
    for device in DEVICES:
        for length in LENGTHS:
            cells = []
            for corner, temperature in corners:
                sweep = [row for row in devices if row["device"] == device and row["corner"] == corner
                         and row["temp"] == temperature and row["l_um"] == length]
                # Below 50 mV the drain barely conducts and the log of the current is noise
                best = max(row["gm_id_per_v"] for row in sweep if 0.05 <= row["vgs_v"] <= 0.25)
                threshold = _pick(sweep, vgs_v=0.2)["vth_v"]
                cells += [f"{1000 * math.log(10) / best:.0f}", f"{threshold:.3f}"]
            lines.append(f"| {device} | {length} | " + " | ".join(cells) + " |")
    size = INVERTER
    lines += ["", "## Reference inverter", "",
              f"A plain inverter of nfet {size['wn']:g}/{size['ln']:g} and pfet {size['wp']:g}/{size['lp']:g} (W/L in um), "
              "bodies on its rails. The switching point and the peak gain come from a DC sweep, and the stage delay "
              "from the third of a chain of five at fanout one. No delay is given where the peak gain is under 1.2, "
              "since the chain then does not regenerate.", "",
              "| Corner | Temp (C) | VDD (mV) | Switching point (mV) | Peak gain | Stage delay (us) |", "|---|---|---|---|---|---|"]
    for corner in kit.CORNERS:
        for temperature in kit.TEMPERATURES:
            for supply in SUPPLIES:
                row = _pick(inverters, corner=corner, temp=temperature, vdd_v=supply)
                delay = "" if math.isnan(row["tpd_s"]) else f"{row['tpd_s'] * 1e6:.3g}"
                lines.append(f"| {corner} | {temperature} | {supply * 1000:.0f} | {row['vm_v'] * 1000:.1f} | "
                             f"{row['gain']:.2f} | {delay} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("-j", "--jobs", type=int, default=8)
    parser.add_argument("--summary", help="write the Markdown digest here")
    args = parser.parse_args(argv)
    out = Path(args.out)
    conditions = [(corner, temperature) for corner in kit.CORNERS for temperature in kit.TEMPERATURES]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        devices = [row for rows in pool.map(lambda case: device_rows(*case, out / "runs"), conditions) for row in rows]
        cases = [(corner, temperature, supply) for corner, temperature in conditions for supply in SUPPLIES]
        inverters = list(pool.map(lambda case: inverter_row(*case, out / "runs"), cases))
    write_csv(out / "devices.csv", devices)
    write_csv(out / "inverter.csv", inverters)
    if args.summary:
        Path(args.summary).write_text(summary(devices, inverters))
    print(f"devices = {len(devices)}")
    print(f"inverter_points = {len(inverters)}")


if __name__ == "__main__":
    try:
        main()
    except kit.SimulationError as error:
        sys.exit(f"tables: {error}")
