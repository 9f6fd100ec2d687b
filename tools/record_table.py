#!/usr/bin/env python3
"""Table of the model's 1 nF record from the model bench's log at each corner."""

import argparse
import math
import sys
from pathlib import Path

FIGURES = [("record_t075_ms", "Time to 0.75 V, 1 nF (ms)"),
           ("rise_error_50pf_pct", "Model against transistors, time to 0.30 to 0.75 V, 50 pF (%)"),
           ("record_rail_v", "Settled rail, 1 nF (V)"),
           ("rail_error_pct", "Model against transistors, rail after 200 periods, 5 pF (%)"),
           ("rise_error_5pf_pct", "Model against transistors, time to 0.30 to 0.75 V, 5 pF (%)"),
           ("record_cpu_s", "Model CPU, 1 nF record (s)"),
           ("chain_cpu_s", "Transistor CPU, 200 periods, 5 pF (s)"),
           ("store_cpu_s", "Transistor CPU, to 0.75 V, 50 pF (s)")]


class RecordError(Exception):
    pass


def read_figures(path):
    """Every `name = number` line of a log; any other line with an equals sign is garbled."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        if " = " not in line:
            continue
        name, _, text = line.partition(" = ")
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}: garbled figure line: {line!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name.strip()} is {text.strip()}")
        found[name.strip()] = value
    return found


def corner_log(folder, corner):
    """The model bench's command log under one corner's --out folder."""
    logs = sorted(Path(folder, corner).glob(f"spec/model/{corner}*/command.log"))
    if len(logs) != 1:
        raise RecordError(f"{Path(folder, corner)} holds {len(logs)} model bench logs, not one")
    return logs[0]


def table(folder, corners):
    rows = {corner: read_figures(corner_log(folder, corner)) for corner in corners}
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for name, label in FIGURES:
        cells = []
        for corner in corners:
            if name == "record_t075_ms" and name not in rows[corner]:
                cells.append("never")
                continue
            if name not in rows[corner]:
                raise RecordError(f"{corner}: {name} is missing")
            value = rows[corner][name]
            cells.append(f"{value:.0f}" if abs(value) >= 1e3 else f"{value:.4g}")
        lines.append(f"| {label} (`{name}`) | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the folder that holds one --out folder a corner")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args()
    try:
        print(table(arguments.folder, arguments.corners))
    except RecordError as error:
        print(f"record_table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
