#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

CONFIG = "signoff/ilotra.toml"
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CORNERS = ["slow_cold", "tt", "fast_hot"]
COLOURS = {"slow_cold": "tab:blue", "tt": "tab:green", "fast_hot": "tab:red"}
VIEW = "extracted core, other blocks schematic"
THD_TONES = [10e3, 30e3, 60e3]
THD_MODULATIONS = [0.1, 0.2, 0.44, 0.7, 1.0]


# Runs

def simulate(name, bench, corners, at=None, reuse=False):
    """Run one bench through signoff sim into build/plots/NAME; return its bench folder."""
    out = RUNS / name
    if not reuse:
        command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0", "-j", "2",
                   "--out", str(out.relative_to(ROOT))]
        if at:
            command += ["--at", at]
        print("running " + " ".join(command), flush=True)
        run = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        print(run.stdout.rstrip())
        print(f"signoff sim exit {run.returncode}; the figures below come from the run files", flush=True)
    folder = out / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run folder")
    return folder


def run_folders(folder, corner):
    """Run folders of one corner, with or without swept parameters."""
    found = sorted(path for path in folder.iterdir() if path.is_dir() and
                   (path.name == corner or path.name.startswith(corner + "_")))
    if not found:
        raise MeasureError(f"{folder}: no run at {corner}")
    return found


def read_curve(path, name):
    """First two numeric columns of a text file (lines starting with # are comments)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing {name} file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            rows.append((float(words[0]), float(words[1])))
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: unparsed {name} line {line!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two {name} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {name} frequencies must be positive and rising, values finite")
    return data[:, 0], data[:, 1]


def save(figure, name):
    path = DOC / f"{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = path.stat().st_size
    print(f"wrote {path.relative_to(ROOT)}, {size // 1024} kB")
    if size > 100 * 1024:
        raise MeasureError(f"{path}: {size // 1024} kB is too large for the datasheet")


# Plots

def plot_ac(arguments):
    folder = simulate("ac", "ac", CORNERS, reuse=arguments.reuse)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = measure.read_table(folder / corner / "ac.txt")
        frequency, response = measure.column(table, "frequency"), measure.column(table, "hout")
        fo, q = measure.cutoff_and_q(frequency, response)
        gain = 20 * np.log10(np.abs(response) / abs(response[0]))
        axis.semilogx(frequency, gain, color=COLOURS[corner], label=f"{corner}: fo {fo / 1e3:.1f} kHz, Q {q:.2f}")
        print(f"ac {corner}: fo {fo / 1e3:.3f} kHz, Q {q:.4f}")
    axis.set(xlabel="Frequency (Hz)", ylabel="iout / DC gain (dB)", ylim=(-100, 12))
    axis.set_title(f"Response from vid to iout\nsignoff sim ac, {VIEW}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "ac")


def plot_noise(arguments):
    budget = None
    if not arguments.spice_only:
        budget = read_curve(arguments.budget, "noise budget PSD")
    folder = simulate("noise", "noise", CORNERS, reuse=arguments.reuse)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = measure.read_table(folder / corner / "noise_psd.txt")
        frequency = measure.column(table, "frequency")
        density = measure.column(table, "onoise_spectrum")
        axis.loglog(frequency, density * 1e12, color=COLOURS[corner], label=f"{corner}, ngspice .noise")
    title = f"Output noise density at iout\nsignoff sim noise, {VIEW}"
    if budget is not None:
        axis.loglog(budget[0], np.sqrt(budget[1]) * 1e12, "k--", label="noise budget at tt, estimate (model)")
        title = f"Output noise density at iout, signoff sim noise\n({VIEW}) and the noise budget's estimate"
    axis.set(xlabel="Frequency (Hz)", ylabel="Noise (pA/rtHz)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "noise")


def sine_points(folder, corner, key):
    """(x, THD in dB) of the swept sine runs at the corner, x read from the run's own files."""
    # Rows with their own at (full scale, common mode) add runs to the sweep; keep only those that
    # the sweep alone names.
    swept = re.compile(rf"{re.escape(corner)}_{key[1]}_[0-9.e+-]+")
    points = []
    for run in run_folders(folder, corner):
        if not swept.fullmatch(run.name):
            continue
        thd = measure.bench_sine(run)["thd_db"]
        value = measure.read_value(run / key[0], key[1])
        print(f"sine {run.name}: {key[1]} {value:g}, THD {thd:.2f} dB")
        points.append((value, thd))
    if not points:
        raise MeasureError(f"{folder}: no run of the {key[1]} sweep at {corner}")
    return sorted(points)


def sine_sweep(name, parameter, values, arguments):
    """THD points of the sine bench at tt with one parameter swept; every value must have run."""
    swept = ",".join(f"{value:g}" for value in values)
    folder = simulate(name, "sine", ["tt"], at=f"{parameter}={swept}", reuse=arguments.reuse)
    points = sine_points(folder, "tt", (f"sine_{parameter}.txt", parameter))
    found = [value for value, _ in points]
    if not np.allclose(found, values):
        raise MeasureError(f"{parameter} values {found} are not {values}")
    return points


def plot_thd_frequency(arguments):
    model = None
    if not arguments.spice_only:
        model = read_curve(arguments.model, "model THD")
    points = sine_sweep("thd_frequency", "tone", THD_TONES, arguments)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.semilogx([tone for tone, _ in points], [thd for _, thd in points], "o", color=COLOURS["tt"],
                  label="transistors, tt")
    title = f"THD at m = 0.44 against tone frequency\nsignoff sim sine at tt, {VIEW}"
    if model is not None:
        # The model is linear until x1 clips, so below about 45 kHz its THD is the record's numerical
        # floor; show it at the plot's lower edge.
        axis.semilogx(model[0], np.maximum(model[1], -99.0), "k-", label="SystemVerilog model, tt")
        title = f"THD at m = 0.44 against tone frequency, signoff sim sine\nat tt ({VIEW}) and the model"
    axis.axhline(-40, color="grey", linestyle=":", label="limit at 10 kHz")
    axis.set(xlabel="Tone frequency (Hz)", ylabel="THD (dB)", xlim=(1e3, 1e5), ylim=(-100, 0))
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "thd_frequency")


def plot_thd_modulation(arguments):
    points = sine_sweep("thd_modulation", "modulation", THD_MODULATIONS, arguments)
    found = [level for level, _ in points]
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(found, [thd for _, thd in points], "o-", color=COLOURS["tt"], label="transistors, tt")
    axis.axhline(-40, color="grey", linestyle=":", label="limit at m = 0.44")
    axis.set(xlabel="Modulation m (peak over Io)", ylabel="THD at 10 kHz (dB)")
    axis.set_title(f"THD at 10 kHz against modulation\nsignoff sim sine at tt, {VIEW}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "thd_modulation")


def plot_startup(arguments):
    folder = simulate("startup", "startup", CORNERS, reuse=arguments.reuse)
    figure, (bias_axis, output_axis) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    for corner in CORNERS:
        record = measure.read_table(folder / corner / "startup.txt")
        time = measure.column(record, "time") * 1e6
        bias_axis.plot(time, measure.column(record, "bias") * 1e3, color=COLOURS[corner], label=corner)
        output_axis.plot(time, measure.column(record, "output") * 1e6, color=COLOURS[corner], label=corner)
        figures = measure.bench_startup(folder / corner)
        print(f"startup {corner}: bias t90 {figures['t90_us']:.2f} us, output t90 {figures['output_t90_us']:.2f} us")
    bias_axis.set(ylabel="PTAT resistor (mV)")
    output_axis.set(xlabel="Time after the supply ramp starts (us)", ylabel="iout (uA)")
    bias_axis.set_title(f"Start-up from a 10 us supply ramp, vdig 20 us later\nsignoff sim startup, {VIEW}",
                        fontsize=9)
    for axis in (bias_axis, output_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    save(figure, "startup")


def plot_trim(arguments):
    folder = simulate("trim", "trim", CORNERS, reuse=arguments.reuse)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    codes = sorted(trim.CODES, key=trim.signed_value)
    for corner in CORNERS:
        fo = [trim.fo_from_ac(folder / corner / f"code_{trim.code_name(code)}" / "ac.txt") for code in codes]
        best, error = trim.best_code(dict(zip(codes, fo)))
        axis.plot([trim.signed_value(code) for code in codes], fo, "o-", color=COLOURS[corner],
                  label=f"{corner}: best {trim.code_name(best)}, {error:.1f} % off")
        print(f"trim {corner}: " + ", ".join(f"{trim.code_name(code)} {value:.2f}" for code, value in zip(codes, fo)))
    axis.axhspan(61 * 0.9, 61 * 1.1, color="grey", alpha=0.15, label="61 kHz within 10 %")
    axis.set_xticks([trim.signed_value(code) for code in codes], [trim.code_name(code) for code in codes])
    axis.set(xlabel="Trim code (trim2 trim1 trim0)", ylabel="fo (kHz)")
    axis.set_title(f"Cutoff against trim code\nsignoff sim trim, {VIEW}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "trim")


PLOTS = {"ac": plot_ac, "noise": plot_noise, "thd_frequency": plot_thd_frequency,
         "thd_modulation": plot_thd_modulation, "startup": plot_startup, "trim": plot_trim}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw one datasheet plot into doc/")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("--reuse", action="store_true", help="read the last runs in build/plots instead of running")
    parser.add_argument("--budget", default=str(RUNS / "noise_budget_psd.txt"),
                        help="noise budget PSD: frequency in Hz and A^2/Hz")
    parser.add_argument("--model", default=str(RUNS / "model_thd.txt"),
                        help="model THD: frequency in Hz and THD in dB")
    parser.add_argument("--spice-only", action="store_true",
                        help="draw the transistor curves alone, without the budget or model overlay")
    arguments = parser.parse_args(argv)
    RUNS.mkdir(parents=True, exist_ok=True)
    try:
        PLOTS[arguments.plot](arguments)
    except MeasureError as error:
        print(f"plot {arguments.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
