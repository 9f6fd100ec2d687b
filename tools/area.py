#!/usr/bin/env python3
"""Area of each block of a top-level cell: drawn where signoff gives it, else estimated from the netlists.

A transistor counts its gate (W x L) and the drain and source areas that the netlist gives it, and a
MIM capacitor its plate (W x L). Wells, spacing and wiring are not counted, so a drawn block is larger.
Budgets group cells against a share of the architecture's area budget."""

import argparse
import json
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
MIM = re.compile(r"sky130_fd_pr__cap_mim_")


class AreaError(Exception):
    pass


def read_cells(paths):
    """Subcircuits of the given netlists, by name, as lists of instance lines."""
    cells, current = {}, None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AreaError(f"{path} is missing")
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = cells.setdefault(words[1], [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] == "x":
                current.append(words)
    return cells


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            try:
                found[name.lower()] = float(value)
            except ValueError:
                raise AreaError(f"{' '.join(words)}: {name} is not a number") from None
    return found


def device_area(words):
    """(MOS, MIM) area of one kit device line in um2."""
    model = next((word for word in words if MOS.match(word) or MIM.match(word)), None)
    if model is None:
        return None
    size = parameters(words)
    try:
        if MIM.match(model):
            return 0.0, size["w"] * size["l"]
        return size["w"] * size["l"] + size.get("ad", 0.0) + size.get("as", 0.0), 0.0
    except KeyError as error:
        raise AreaError(f"{' '.join(words)}: no {error.args[0]}") from None


def cell_area(cells, name, seen=()):
    """(MOS, MIM) area of a subcircuit and everything it instantiates, in um2."""
    if name in seen:
        raise AreaError(f"{name} instantiates itself")
    if name not in cells:
        raise AreaError(f"{name} is not defined in the netlists")
    mos = mim = 0.0
    for words in cells[name]:
        found = device_area(words)
        if found is None:
            # Well diodes stand for junctions of wells that are not counted
            child = next((word for word in reversed(words) if "=" not in word), None)
            if child and child.startswith("sky130_fd_pr__model__parasitic__"):
                continue
            found = cell_area(cells, child, seen + (name,))
        mos, mim = mos + found[0], mim + found[1]
    return mos, mim


def blocks(cells, top):
    """Each instance of the top cell, with its cell and its (MOS, MIM) area."""
    if top not in cells:
        raise AreaError(f"{top} is not defined in the netlists")
    rows = []
    for words in cells[top]:
        child = next(word for word in reversed(words) if "=" not in word)
        if MOS.match(child) or MIM.match(child):
            rows.append((words[0], child, *device_area(words)))
        else:
            rows.append((words[0], child, *cell_area(cells, child)))
    return rows


def table(cells, top, drawn):
    """Markdown table of the blocks; drawn maps a cell to its drawn area in um2, which is used in its place."""
    lines = ["| Block | Cell | Transistors (um2) | MIM (um2) | Area (um2) | Source |", "|---|---|---|---|---|---|"]
    total = 0.0
    rows = blocks(cells, top)
    for instance, cell, mos, mim in rows:
        if mos == 0 and mim == 0:
            continue
        if cell in drawn:
            area, source = f"{drawn[cell]:.1f}", "drawn"
            total += drawn[cell]
        else:
            area, source = f"{mos + mim:.0f}", "estimate"
            total += mos + mim
        lines.append(f"| {instance} | {cell} | {mos:.0f} | {mim:.0f} | {area} | {source} |")
    every_drawn = all(cell in drawn for _, cell, mos, mim in rows if mos or mim)
    lines.append(f"| total | {top} |  |  | {total:.0f} | {'drawn' if every_drawn else 'estimate'} |")
    return "\n".join(lines) + "\n"


def report_area(cell, path):
    """A drawn cell's area in um2, from the figures of a signoff report."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is missing")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (ValueError, KeyError, TypeError):
        raise AreaError(f"{path} holds no figures") from None
    value = figures.get(f"{cell}.area_um2") if isinstance(figures, dict) else None
    if not isinstance(value, (int, float)) or value <= 0:
        raise AreaError(f"{path} gives no area for {cell}")
    return float(value)


def budget_table(cells, top, drawn, budgets):
    """Markdown table of each budget's cells against its share, in mm2; budgets is a list of
    (name, cells, mm2). Every cell of the top level must fall in a budget."""
    estimates = {cell: mos + mim for _, cell, mos, mim in blocks(cells, top)}
    used = {cell for _, group, _ in budgets for cell in group}
    present = {cell for cell, estimate in estimates.items() if estimate}
    loose = sorted(present - used)
    if loose:
        raise AreaError(f"no budget holds {', '.join(loose)}")
    lines = ["| Budget | Cells | Area (mm2) | Share (mm2) | Of the share |", "|---|---|---|---|---|"]
    for name, group, share in budgets:
        missing = [cell for cell in group if cell not in present]
        if missing:
            raise AreaError(f"budget {name}: {', '.join(missing)} is not a block of {top}")
        area = sum(drawn.get(cell, estimates[cell]) for cell in group) / 1e6
        lines.append(f"| {name} | {', '.join(group)} | {area:.4f} | {share:g} | {100 * area / share:.0f} % |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--top", default="ticstart")
    parser.add_argument("--drawn", action="append", default=[], metavar="CELL=UM2",
                        help="a drawn cell's area, used in place of its estimate")
    parser.add_argument("--report", action="append", default=[], metavar="CELL=REPORT",
                        help="a drawn cell's area from a signoff report.json")
    parser.add_argument("--budget", action="append", default=[], metavar="NAME=CELL+CELL:MM2",
                        help="a share of the area budget and the cells that it holds")
    args = parser.parse_args(argv)
    drawn = {}
    for item in args.drawn:
        cell, _, value = item.partition("=")
        try:
            drawn[cell] = float(value)
        except ValueError:
            raise AreaError(f"--drawn {item}: no area") from None
    for item in args.report:
        cell, _, path = item.partition("=")
        drawn[cell] = report_area(cell, path)
    budgets = []
    for item in args.budget:
        name, _, rest = item.partition("=")
        group, _, share = rest.partition(":")
        try:
            budgets.append((name, group.split("+"), float(share)))
        except ValueError:
            raise AreaError(f"--budget {item}: no share") from None
    cells = read_cells(args.netlists)
    sys.stdout.write(table(cells, args.top, drawn))
    if budgets:
        sys.stdout.write("\n" + budget_table(cells, args.top, drawn, budgets))


if __name__ == "__main__":
    try:
        main()
    except AreaError as error:
        sys.exit(f"area: {error}")
