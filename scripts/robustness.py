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
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"

# Io of the live operating point at each corner, in uA
# The PTAT cell sets Io alone, so these hold whatever the core and the sources around it become.
CORNER_IO_UA = {"tt": 1.0, "slow_cold": 0.83, "fast_hot": 1.33}
IO_SHARE = 0.2
IOUT_SHARE = 0.1
VLIFT_RANGE_V = (0.15, 0.5)

CLIENT_BENCH = "client_variants"
VARIANT_WORDS = {
    "supply_ohm": lambda value: "straight" if value == 0 else f"{value:g} ohm",
    "controlled_inputs": lambda value: "controlled" if value else "independent",
    "trim_ohm": lambda value: "tied" if value == 0 else f"{value / 1e3:g} kohm",
    "start_lines": lambda value: {0: "none", 1: "lines", 2: "ramp"}.get(value, f"start {value:g}"),
}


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


def live(corner, io_ua, iout_ua, vlift_v):
    """Whether an operating point is the live one, and why not.

    Live means Io within 20% of the corner's Io, iout within 10% of Io, and vlift at its lifted level.
    A dead start or a state that holds only under gmin has Io near zero or the output stuck.
    """
    if corner not in CORNER_IO_UA:
        return False, f"no Io known for corner {corner}"
    nominal = CORNER_IO_UA[corner]
    if not abs(io_ua - nominal) <= IO_SHARE * nominal:
        return False, f"Io {io_ua:.4g} uA, not within {IO_SHARE:.0%} of {nominal:g} uA"
    if not abs(iout_ua - io_ua) <= IOUT_SHARE * io_ua:
        return False, f"iout {iout_ua:.4g} uA, not within {IOUT_SHARE:.0%} of Io"
    low, high = VLIFT_RANGE_V
    if not low <= vlift_v <= high:
        return False, f"vlift {vlift_v:.4g} V, outside {low:g} to {high:g} V"
    return True, ""


def variant(name):
    """Corner and settings of a client variant run from its folder name, or None."""
    for corner in sorted(CORNER_IO_UA, key=len, reverse=True):
        if not name.startswith(corner + "_"):
            continue
        pairs = re.findall(rf"([a-z]+(?:_[a-z]+)*)_({NUMBER})(?:_|$)", name[len(corner) + 1:])
        settings = {key: float(value) for key, value in pairs}
        if sorted(settings) == sorted(VARIANT_WORDS):
            return corner, settings
    return None


def reached_by(run_log):
    """How ngspice reached the first operating point: newton, gmin or source stepping."""
    first = run_log.split("io_ua", 1)[0]
    if "source stepping completed" in first.lower():
        return "source"
    if "gmin stepping completed" in first.lower():
        return "gmin"
    return "newton"


def client_run(path, corner, bounds):
    """Figures of one client variant run, how it reached the live point ("-" where it did not), and
    why it fails, empty when it passes."""
    if not (path / "run.log").is_file():
        return {}, "-", "no run.log"
    run_log = (path / "run.log").read_text(errors="replace")
    if FAILURE.search(run_log):
        return {}, "-", "no operating point"
    if not (path / "post.log").is_file():
        return {}, "-", "no post.log"
    found = figures(path)
    if found is None:
        return {}, "-", "garbled figures"
    for needed in ("io_ua", "iout_ua", "vlift_v", "fo_khz", "q"):
        if needed not in found:
            return found, "-", f"no {needed}"
    alive, reason = live(corner, found["io_ua"], found["iout_ua"], found["vlift_v"])
    if not alive:
        return found, "-", f"not live, {reason}"
    method = reached_by(run_log)
    for figure in ("fo_khz", "q"):
        low, high = bounds[figure]
        if not low <= found[figure] <= high:
            return found, method, f"{figure} {found[figure]:.4g} outside {low} to {high}"
    return found, method, ""


def client_variants(folders, bounds):
    """One line per client variant and corner, and the list of problems."""
    lines = [f"{'corner':<10} {'supply':<9} {'inputs':<12} {'trim':<7} {'start':<6} {'op':<5} {'by':<7} "
             f"{'Io uA':>7} {'iout uA':>8} {'vlift V':>8} {'fo kHz':>7} {'Q':>6}  result"]
    problems, runs_seen = [], 0
    corners = list(CORNER_IO_UA)
    for folder in folders:
        bench = Path(folder) / "spec" / CLIENT_BENCH
        found = [run for run in bench.iterdir() if run.is_dir()] if bench.is_dir() else []
        if not found:
            problems.append(f"{folder}: no {CLIENT_BENCH} runs")
            lines.append(f"{folder}: FAIL, no {CLIENT_BENCH} runs")
            continue
        parsed = []
        for path in found:
            run = variant(path.name)
            if run is None:
                problems.append(f"{path}: not a client variant at a known corner")
                lines.append(f"{path.name}: FAIL, not a client variant at a known corner")
                continue
            parsed.append((corners.index(run[0]), [run[1][key] for key in VARIANT_WORDS], run[0], path))
        for _, settings, corner, path in sorted(parsed):
            runs_seen += 1
            values, method, failure = client_run(path, corner, bounds)
            words = [describe(value) for describe, value in zip(VARIANT_WORDS.values(), settings)]
            alive = method != "-"
            numbers = [f"{values[key]:{width}.{digits}f}" if key in values else f"{'-':>{width}}"
                       for key, width, digits in (("io_ua", 7, 4), ("iout_ua", 8, 4), ("vlift_v", 8, 4),
                                                  ("fo_khz", 7, 2), ("q", 6, 3))]
            result = f"FAIL, {failure}" if failure else "pass, fo and Q inside"
            lines.append(f"{corner:<10} {words[0]:<9} {words[1]:<12} {words[2]:<7} {words[3]:<6} "
                         f"{'live' if alive else 'none':<5} {method:<7} {' '.join(numbers)}  {result}")
            if failure:
                problems.append(f"{CLIENT_BENCH}/{path.name}: {failure}")
    passed = runs_seen - sum(problem.startswith(CLIENT_BENCH + "/") for problem in problems)
    lines.append(f"client variants: {passed} of {runs_seen} runs live, with fo and Q inside")
    return lines, problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="*", type=Path)
    parser.add_argument("--stand-in", nargs=3, type=Path, metavar=("AC", "STEP", "STEP_CODE"),
                        help="the ac and step benches over the seeds of one corner, and the step bench at code 111")
    parser.add_argument("--client", nargs="+", type=Path, default=[],
                        help="signoff sim folders of the client_variants bench")
    arguments = parser.parse_args()
    if not arguments.folders and not arguments.client and not arguments.stand_in:
        parser.error("no folders")
    bounds = limits()
    lines, problems = summarize(arguments.folders, bounds) if arguments.folders else ([], [])
    if arguments.client:
        client_lines, client_problems = client_variants(arguments.client, bounds)
        lines += client_lines
        problems += client_problems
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
