#!/usr/bin/env python3
"""Markdown table of every row's figure at each corner, from a signoff run's values.csv."""

import argparse
import collections
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def rows_of(config):
    """The [[spec]] rows of a configuration and of the files that it includes, in order."""
    found = []
    data = tomllib.loads(Path(config).read_text())
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows_of(included)
    return found + data.get("spec", [])


def limit_text(row):
    parts = ([f"≥ {row['min']:g}"] if "min" in row else []) + ([f"≤ {row['max']:g}"] if "max" in row else [])
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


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


def table(config, values_csv):
    seen = collections.defaultdict(list)
    sources = collections.defaultdict(set)
    with open(values_csv, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                value = float(line["value"])
            except ValueError:
                continue
            corner = line["where"].split(" ")[0]
            seen[(line["row"], corner)].append((line["where"], value))
            sources[line["row"]].add(line.get("netlist") or "")
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | From |", "|---|---|---|---|---|---|"]
    for row in rows_of(config):
        name = row["name"]
        cells = [cell_text(seen.get((name, corner), [])) for corner in CORNERS]
        source = ", ".join(sorted(filter(None, sources.get(name, set())))) or "not measured"
        label = f"{row.get('about', name)} (`{name}`{', stretch' if row.get('stretch') else ''})"
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/ticstart.toml")
    parser.add_argument("--values", default="build/signoff/ticstart/spec/values.csv")
    args = parser.parse_args(argv)
    for path in (args.config, args.values):
        if not Path(path).is_file():
            sys.exit(f"results_table: {path} is missing")
    sys.stdout.write(table(args.config, args.values))


if __name__ == "__main__":
    main()
