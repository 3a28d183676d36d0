#!/usr/bin/env python3
"""Model THD against frequency"""

import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FREQUENCIES = (1e3, 2e3, 3e3, 5e3, 7e3, 10e3, 15e3, 20e3, 30e3, 40e3, 44e3, 48e3, 52e3, 56e3, 60e3, 64e3, 68e3, 72e3,
               76e3, 80e3, 90e3, 100e3)
HARMONICS = range(2, 10)


class RecordError(Exception):
    pass


def thd_db(samples, periods):
    """THD in dB of a record of whole periods, harmonics 2 to 9 against the fundamental."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16 * periods or not np.all(np.isfinite(samples)):
        raise RecordError(f"record of {samples.size} samples is too short or not finite for {periods} periods")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise RecordError("the record holds no tone")
    harmonics = [spectrum[k * periods] for k in HARMONICS if k * periods < len(spectrum)]
    return 20 * math.log10(math.sqrt(sum(h * h for h in harmonics)) / fundamental)


def read_record(path):
    try:
        return np.array([float(line) for line in Path(path).read_text().split()])
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None


def step_ns(frequency):
    """A step near 1/20000 of a period, between 2 and 20 ns, keeps each record short in Icarus."""
    return min(20.0, max(2.0, 1e9 / frequency / 20000))


def run(frequency, modulation, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RecordError(f"{tool} is not on PATH")
    binary = folder / f"model_thd_{frequency:.0f}.vvp"
    record = folder / f"model_thd_{frequency:.0f}.txt"
    record.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", f"-Pmodel_thd.STEP_NS={step_ns(frequency)}", "-o", str(binary),
                               str(ROOT / "model/ilotra_lpf_model.sv"), str(ROOT / "scripts/model_thd.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RecordError(f"iverilog: {compiled.stderr.strip()}")
    settle = max(10, math.ceil(200e-6 * frequency))
    ran = subprocess.run(["vvp", "-n", str(binary), f"+frequency={frequency}", f"+modulation={modulation}",
                          f"+settle_periods={settle}", f"+record={record}"], capture_output=True, text=True)
    if ran.returncode != 0 or not record.is_file():
        raise RecordError(f"vvp at {frequency:.0f} Hz: exit {ran.returncode} {ran.stderr.strip()}")
    return thd_db(read_record(record), 8)


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of the SystemVerilog model at tt against tone frequency")
    parser.add_argument("--modulation", type=float, default=0.44)
    parser.add_argument("--output", default=str(ROOT / "build/plots/model_thd.txt"))
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    folder = output.parent / "model_thd"
    folder.mkdir(parents=True, exist_ok=True)

    lines = [f"# THD of the SystemVerilog model at its tt parameters, m = {arguments.modulation}, "
             "written by scripts/model_thd.py", "# frequency_hz thd_db"]
    for frequency in FREQUENCIES:
        try:
            value = run(frequency, arguments.modulation, folder)
        except RecordError as error:
            print(f"model_thd: {error}", file=sys.stderr)
            return 1
        print(f"model_thd: {frequency / 1e3:.0f} kHz, THD {value:.2f} dB", flush=True)
        lines.append(f"{frequency:.6g} {value:.6g}")
    output.write_text("\n".join(lines) + "\n")
    print(f"model_thd: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
