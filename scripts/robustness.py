#!/usr/bin/env python3
"""Operating-point robustness summary"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"could not be simulated|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


def limits(path=ROOT / "signoff" / "ilotra.limits.toml"):
    """(min, max) of the fo and q rows."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    found = {}
    for name, figure in (("fo", "fo_khz"), ("q", "q")):
        if name not in rows or "min" not in rows[name] or "max" not in rows[name]:
            raise SystemExit(f"{path}: no row {name} with min and max")
        found[figure] = (rows[name]["min"], rows[name]["max"])
    return found


def figures(run):
    """Figures that a run's deck and post script printed, or None where the run failed.

    A post script's figures must all be numbers; the deck's log also holds ngspice's own lines, so
    there only numbers count.
    """
    found = {}
    for name, strict in (("run.log", False), ("post.log", True)):
        path = run / name
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        if FAILURE.search(text):
            return None
        for line in text.splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                if strict:
                    return None
                continue
            if not math.isfinite(value):
                return None
            found[match.group(1).lower()] = value
    return found or None


def runs(folder):
    """Run folders under a signoff sim output folder, as (bench, run name, path)."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        return []
    return [(bench.name, run.name, run) for bench in sorted(spec.iterdir()) if bench.is_dir()
            for run in sorted(bench.iterdir()) if run.is_dir()]


def summarize(folders, bounds, needed=("fo_khz", "q")):
    """Lines of the summary and the list of problems."""
    lines, problems = [], []
    for folder in folders:
        found = runs(folder)
        if not found:
            problems.append(f"{folder}: no runs")
            continue
        groups = {}
        for bench, name, path in found:
            groups.setdefault(bench, []).append((name, figures(path)))
        for bench, results in groups.items():
            converged = [(name, values) for name, values in results if values is not None]
            failed = [name for name, values in results if values is None]
            problems += [f"{Path(folder).name}/{bench}/{name}: no operating point or no figures" for name in failed]
            text = f"{Path(folder).name} {bench}: {len(converged)} of {len(results)} runs converged"
            for figure in needed if bench == "ac" else ():
                values = [(values[figure], name) for name, values in converged if figure in values]
                problems += [f"{Path(folder).name}/{bench}/{name}: no {figure}"
                             for name, values in converged if figure not in values]
                if not values:
                    continue
                low, high = bounds[figure]
                text += f", {figure} {min(values)[0]:.4g} to {max(values)[0]:.4g}"
                problems += [f"{Path(folder).name}/{bench}/{name}: {figure} {value:.4g} outside {low} to {high}"
                             for value, name in values if not low <= value <= high]
            if bench == "loops":
                margins = [values["pm_min_deg"] for _, values in converged if "pm_min_deg" in values]
                if margins:
                    text += f", pm_min_deg {min(margins):.4g} to {max(margins):.4g}"
            lines.append(text)
    return lines, problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", type=Path)
    arguments = parser.parse_args()
    lines, problems = summarize(arguments.folders, limits())
    print("\n".join(lines))
    if problems:
        print(f"{len(problems)} problems:")
        print("\n".join(f"  {problem}" for problem in problems))
        return 1
    print("every run converged, and fo and Q lie inside their rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
