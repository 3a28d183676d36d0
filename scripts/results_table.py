#!/usr/bin/env python3
"""Sign-off results table"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ["row", "where", "value", "unit", "netlist"]
VIEWS = {"configured": "extracted core, other blocks schematic", "schematic": "schematic"}

# Benches whose figure is not a transistor result
BENCH_VIEWS = {
    "model": "model, parameters from the extracted core and schematic blocks",
    "budget": "noise budget estimate against the extracted core",
    "logic": "RTL and model in Icarus",
    "flow": "routed trim register",
}


class TableError(Exception):
    pass


# Rows of the configuration

def read_specs(config):
    """[[spec]] rows of a configuration and the files that it includes, in order."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"{config}: missing")
    with open(config, "rb") as file:
        data = tomllib.load(file)
    includes = data.get("include", [])
    specs = []
    for include in [includes] if isinstance(includes, str) else includes:
        specs += read_specs(ROOT / include if not Path(include).is_absolute() else include)
    specs += data.get("spec", [])
    return specs


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    if not parts:
        raise TableError(f"row {spec['name']}: no limit")
    return ", ".join(parts) + unit


# Values written by signoff

def read_values(path):
    """{row: [(value, unit and place, view)]} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames != COLUMNS:
            raise TableError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        values = {}
        for number, record in enumerate(reader, 2):
            if None in record or any(record[name] is None for name in COLUMNS):
                raise TableError(f"{path}:{number}: row does not hold {len(COLUMNS)} fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value {record['value']!r} is not finite")
            if record["netlist"] not in VIEWS:
                raise TableError(f"{path}:{number}: unknown netlist {record['netlist']!r}")
            if not record["row"] or not record["where"]:
                raise TableError(f"{path}:{number}: empty row or place")
            where = f"{record['unit']} at {record['where']}" if record["unit"] else f"at {record['where']}"
            values.setdefault(record["row"], []).append((value, where, VIEWS[record["netlist"]]))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def worst(spec, values):
    """The value nearest a limit, or furthest past it, with its place and view."""
    def margin(item):
        value = item[0]
        margins = []
        if "min" in spec:
            margins.append(value - spec["min"])
        if "max" in spec:
            margins.append(spec["max"] - value)
        return min(margins)
    if not values:
        raise TableError(f"row {spec['name']}: no values")
    return min(values, key=margin)


def status(spec, value):
    met = ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
    text = "met" if met else "missed"
    return text + (", stretch" if spec.get("stretch") else "")


def read_pending(path, name="ilotra"):
    """Rows that signoff/pending holds open, by their NAME:spec:ROW keys."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    prefix = f"{name}:spec:"
    return {line.split()[0][len(prefix):] for line in path.read_text().splitlines()
            if line.strip() and line.split()[0].startswith(prefix)}


def table(specs, values, pending=frozenset()):
    unknown = sorted(set(values) - {spec["name"] for spec in specs})
    if unknown:
        raise TableError(f"values of rows that the configuration does not hold: {', '.join(unknown)}")
    rows = []
    for spec in specs:
        about = spec.get("about", spec["name"])
        if spec["name"] in values:
            value, where, view = worst(spec, values[spec["name"]])
            view = BENCH_VIEWS.get(spec["figure"].split(".")[0], view)
            state = status(spec, value)
            if spec["name"] in pending:
                state += ", open in signoff/pending"
            rows.append([about, spec["figure"], limit_text(spec), f"{value:.5g} {where}", view, state])
        else:
            state = "open in signoff/pending" if spec["name"] in pending else ""
            rows.append([about, spec["figure"], limit_text(spec), "not measured", "", state])
    return rows


def rst(rows, source):
    lines = [f".. Generated by scripts/results_table.py from {source}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 34 14 16 16 12 8", "",
             "   * - Row", "     - Figure", "     - Limit", "     - Worst value", "     - View", "     - Status"]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the sign-off results table for the datasheet")
    parser.add_argument("--values", default="build/signoff/ilotra/spec/values.csv")
    parser.add_argument("--config", default="signoff/ilotra.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--output", default="doc/results.rst")
    arguments = parser.parse_args(argv)
    try:
        specs = read_specs(arguments.config)
        print(f"read {len(specs)} rows from {arguments.config}")
        values = read_values(arguments.values)
        print(f"read values of {len(values)} rows from {arguments.values}")
        pending = read_pending(arguments.pending)
        print(f"read {len(pending)} open rows from {arguments.pending}")
        text = rst(table(specs, values, pending), "signoff's values.csv and signoff/pending")
    except TableError as error:
        print(f"results table: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
