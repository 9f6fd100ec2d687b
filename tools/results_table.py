#!/usr/bin/env python3
"""Markdown table of every row's figure at each corner, from a signoff run's values.csv.

The last column names the netlist: a row whose bench deck includes, at any depth, a cell that the
configuration lists with a layout was simulated with that cell extracted. With --margins the table
has a line for each row and corner, with the least margin to the limit there (negative where missed)."""

import argparse
import collections
import csv
import functools
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def _load(config):
    """A configuration and the files that it includes, outermost last."""
    data = tomllib.loads(Path(config).read_text())
    found = []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += _load(included)
    return found + [data]


def entries(files, key):
    """The [[key]] tables of loaded configuration files, in order."""
    return [entry for data in files for entry in data.get(key, [])]


def included_files(deck, seen=None):
    """Every file that a deck includes, at any depth, as resolved paths."""
    seen = set() if seen is None else seen
    path = Path(deck).resolve()
    if path in seen:
        return seen
    if not path.is_file():
        raise SystemExit(f"results_table: {deck} is missing")
    seen.add(path)
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\s\"]+)", line, re.I)
        if match and "$" not in match[1]:
            included_files(path.parent / match[1], seen)
    return seen


def netlist_of(bench, decks, drawn, commands=None, listed=()):
    """'extracted CELL' for the drawn cells whose schematic the bench's deck includes, and 'schematic of
    CELL' for the other listed cells that it includes; 'schematic' when it includes no drawn cell.
    drawn holds the names of the cells that the configuration simulates from their layout, listed those
    of every cell that it names. A command bench (commands maps it to the cells that it lists) is the
    averaged model, fitted from block runs."""
    commands = commands or {}
    if bench in commands:
        names = set(commands[bench])
        prefix = "model, fitted from "
    else:
        deck = decks.get(bench)
        names = {path.stem for path in included_files(deck)} if deck else set()
        prefix = ""
    found = sorted(cell for cell in drawn if cell in names)
    if not found:
        return "model, fitted from schematics" if prefix else "schematic"
    rest = sorted(cell for cell in set(listed) - set(drawn) if cell in names)
    return f"{prefix}extracted {', '.join(found)}" + (f", schematic of {', '.join(rest)}" if rest else "")


def limit_text(row):
    parts = ([f"≥ {row['min']:g}"] if "min" in row else []) + ([f"≤ {row['max']:g}"] if "max" in row else [])
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def margin(row, value):
    """Distance of a figure from its row's limit, positive inside it. A window gives its nearer edge."""
    edges = ([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else [])
    if not edges:
        raise SystemExit(f"results_table: row {row['name']} has no limit")
    return min(edges)


def margin_text(row, values):
    least = min(margin(row, value) for _, value in values)
    return f"{least:.4g}" + (f" {row['unit']}" if row.get("unit") else "")


def cell_text(values):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0][1]:.4g}"
    numbers = [value for _, value in values]
    if all(" sample " in where for where, _ in values):
        return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} samples)"
    return ", ".join(f"{value:.4g} at {_temperature(where)}" for where, value in values)


def _temperature(where):
    for word in where.split():
        if word.startswith("temp="):
            return f"{float(word[5:]):g} C"
    return where


def table(config, values_csv, corners=CORNERS, margins=False):
    files = _load(config)
    decks = {bench["name"]: bench.get("deck") for bench in entries(files, "bench")}
    drawn = {cell["name"] for cell in entries(files, "cell") if "layout" in cell}
    # A library-wide layout key draws every listed cell
    for data in files:
        library = data.get("library", {})
        if "layout" in library:
            drawn |= set(library.get("cells", []))
    commands = {bench["name"]: [bench["cell"]] if isinstance(bench.get("cell"), str) else bench.get("cell", [])
                for bench in entries(files, "bench") if "command" in bench}
    # Rows share benches, and each bench's include tree is read once
    listed = {cell["name"] for cell in entries(files, "cell")}
    for data in files:
        listed |= set(data.get("library", {}).get("cells", []))
    source_of = functools.cache(lambda bench: netlist_of(bench, decks, drawn, commands, listed))
    seen = collections.defaultdict(list)
    with open(values_csv, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SystemExit(f"results_table: {values_csv}: no number in {line}")
            corner = line["where"].split(" ")[0]
            seen[(line["row"], corner)].append((line["where"], value))
    if margins:
        return _margin_table(entries(files, "spec"), seen, corners, source_of)
    lines = ["| Row | Limit | " + " | ".join(corners) + " | From |", "|---|---|" + "---|" * len(corners) + "---|"]
    for row in entries(files, "spec"):
        name = row["name"]
        cells = [cell_text(seen.get((name, corner), [])) for corner in corners]
        if not any(cells):
            source = "not measured"
        else:
            source = source_of(row["figure"].split(".")[0])
        label = f"{row.get('about', name)} (`{name}`{', stretch' if row.get('stretch') else ''})"
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines) + "\n"


def _margin_table(rows, seen, corners, source_of):
    lines = ["| Row | Figure | Corner | Limit | Value | Margin | From |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        label = f"`{name}`{' (stretch)' if row.get('stretch') else ''} | `{row['figure']}`"
        measured = [corner for corner in corners if seen.get((name, corner))]
        if not measured:
            lines.append(f"| {label} |  | {limit_text(row)} | not measured |  |  |")
            continue
        source = source_of(row["figure"].split(".")[0])
        for corner in measured:
            values = seen[(name, corner)]
            lines.append(f"| {label} | {corner} | {limit_text(row)} | {cell_text(values)} | "
                         f"{margin_text(row, values)} | {source} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/ticstart.toml")
    parser.add_argument("--values", default="build/signoff/ticstart/spec/values.csv")
    parser.add_argument("--corners", default=",".join(CORNERS), help="columns, comma-separated")
    parser.add_argument("--margins", action="store_true", help="a line for each row and corner, with its margin")
    args = parser.parse_args(argv)
    for path in (args.config, args.values):
        if not Path(path).is_file():
            sys.exit(f"results_table: {path} is missing")
    sys.stdout.write(table(args.config, args.values, tuple(args.corners.split(",")), args.margins))


if __name__ == "__main__":
    main()
