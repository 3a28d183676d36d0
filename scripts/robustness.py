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


def run_label(name):
    """'seed N' for a mismatch sample's run folder, 'nominal' for any other."""
    match = re.search(r"_sample_(\d+)$", name)
    return f"seed {match.group(1)}" if match else "nominal"


def run_order(name):
    match = re.search(r"_sample_(\d+)$", name)
    return (1, int(match.group(1))) if match else (0, 0)


def bench_figures(folder, bench):
    """{run name: figures or None} of one bench under a signoff sim output folder."""
    return {name: figures(path) for found, name, path in runs(folder) if found == bench}


def three_sigma(values):
    """Mean minus and plus 3 sample sigma."""
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean - 3 * sigma, mean + 3 * sigma


def stand_in(ac_folder, step_folder, code_folder, bounds, tolerance=0.01):
    """Lines and problems of the step bench standing in for the ac bench's missing runs.

    Every seed of the ac bench needs a step run, every step run needs fo and Q inside their rows,
    and where the ac bench has an operating point too, the step's fo and Q must lie within
    tolerance of the ac figures. The nominal run is compared where the step bench has one.
    """
    lines, problems = [], []
    ac = bench_figures(ac_folder, "ac")
    step = bench_figures(step_folder, "step")
    if not step:
        problems.append(f"{step_folder}: no step runs")
        return lines, problems
    corner = re.sub(r"_sample_\d+$", "", min(step, key=run_order))

    # Every run of the step bench beside the ac bench
    lines.append(f"{corner}, step against ac (fo kHz, Q):")
    filled = {"fo_khz": [], "q": []}
    for name in sorted(set(step) | {name for name in ac if run_order(name)[0]}, key=run_order):
        label = run_label(name)
        measured = ac.get(name)
        transient = step.get(name)
        text = f"  {label:>8}: "
        text += (f"ac {measured['fo_khz']:.4g} {measured['q']:.4g}" if measured and {"fo_khz", "q"} <= measured.keys()
                 else "ac no operating point")
        if transient is None or not {"fo_khz", "q"} <= transient.keys():
            problems.append(f"{Path(step_folder).name}/step/{name}: no step figures")
            lines.append(text + ", step failed")
            continue
        text += f", step {transient['fo_khz']:.4g} {transient['q']:.4g}"
        for figure in ("fo_khz", "q"):
            low, high = bounds[figure]
            if not low <= transient[figure] <= high:
                problems.append(f"{Path(step_folder).name}/step/{name}: {figure} {transient[figure]:.4g} "
                                f"outside {low} to {high}")
            if run_order(name)[0]:
                filled[figure].append(transient[figure])
        if measured and {"fo_khz", "q"} <= measured.keys():
            deviations = {figure: transient[figure] / measured[figure] - 1 for figure in ("fo_khz", "q")}
            text += f", step - ac {100 * deviations['fo_khz']:+.2f}% {100 * deviations['q']:+.2f}%"
            problems += [f"{Path(step_folder).name}/step/{name}: {figure} {100 * deviation:+.2f}% from ac, "
                         f"beyond {100 * tolerance:g}%" for figure, deviation in deviations.items()
                         if abs(deviation) > tolerance]
        lines.append(text)

    # The pending rows from the step figures of every seed
    seeds = len(filled["fo_khz"])
    missing = [run_label(name) for name in sorted(ac, key=run_order)
               if run_order(name)[0] and not (ac[name] and "fo_khz" in ac[name])]
    gap = f"no ac operating point at {', '.join(missing)}" if missing else "every ac seed has an operating point"
    for figure, row, unit in (("fo_khz", "fo", " kHz"), ("q", "q", "")):
        values = filled[figure]
        if seeds < 2:
            problems.append(f"{corner}: {seeds} step seeds, too few for the {row} mismatch rows")
            continue
        low, high = three_sigma(values)
        lines.append(f"{row}_mismatch_extremes at {corner}, step: {min(values):.4g} to {max(values):.4g}{unit} "
                     f"over {seeds} seeds ({gap})")
        lines.append(f"{row}_mismatch_3sigma at {corner}, step: {low:.4g} to {high:.4g}{unit}, mean and 3 sigma "
                     f"of {seeds} seeds")
        limit_low, limit_high = bounds[figure]
        if not (limit_low <= low and high <= limit_high):
            problems.append(f"{corner}: {row} mean and 3 sigma {low:.4g} to {high:.4g} outside "
                            f"{limit_low} to {limit_high}")

    # The trim row at code 111
    code = bench_figures(code_folder, "step")
    if len(code) != 1 or not re.search(r"_trim_code_7(\.0)?$", next(iter(code))):
        problems.append(f"{code_folder}: not one step run at trim code 111 (trim_code=7)")
    elif not (code[next(iter(code))] or {}).get("fo_khz"):
        problems.append(f"{code_folder}: no step figures at trim code 111")
    else:
        name, values = next(iter(code.items()))
        lines.append(f"fo_trimmed at {re.sub(r'_trim_code_.*$', '', name)}, code 111, step: "
                     f"fo {values['fo_khz']:.4g} kHz, Q {values.get('q', math.nan):.4g}")
    return lines, problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--stand-in", nargs=3, type=Path, metavar=("AC", "STEP", "STEP_CODE"),
                        help="the ac and step benches over the seeds of one corner, and the step bench at code 111")
    arguments = parser.parse_args()
    bounds = limits()
    lines, problems = summarize(arguments.folders, bounds)
    print("\n".join(lines))
    if arguments.stand_in:
        lines, stand_in_problems = stand_in(*arguments.stand_in, bounds)
        print("\n".join(lines))
        problems += stand_in_problems
    if problems:
        print(f"{len(problems)} problems:")
        print("\n".join(f"  {problem}" for problem in problems))
        return 1
    print("every run converged, and fo and Q lie inside their rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
