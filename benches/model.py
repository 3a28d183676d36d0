#!/usr/bin/env python3
"""Ilotra model bench"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# Two's complement trim codes in the order of their unsigned index
TRIM_NAMES = ("0", "p1", "p2", "p3", "m4", "m3", "m2", "m1")

# Io of the core bench, as in benches/model_core.sp
CORE_BENCH_IO = 1e-6

# Terminals (collector, base, emitter) of the state devices in lpf_core
STATE_DEVICES = {"q3": ("ccol", "b", "x1"), "q4": ("c4", "x1", "x2")}

# Nodes that follow a state node, so that no capacitor to them carries state current
# b5 sits one VBE of Q5 above x2, and Q5 carries a constant Io.
STATE_FOLLOWERS = {"x1": (), "x2": ("b5",)}


def progress(text):
    print(f"model: {text}", file=sys.stderr)


# Netlist reading

def netlist_lines(path, seen=None):
    """Logical lines of a SPICE file and its includes, with continuations joined."""
    path = Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    result = []
    for line in measure.spice_lines(path.read_text()):
        words = line.split()
        if words and words[0].lower() == ".include":
            target = Path(words[1].strip("\"'"))
            if not target.is_absolute():
                target = path.parent / target
            result.extend(netlist_lines(target, seen))
        else:
            result.append(line)
    return result


def subcircuit(lines, name):
    """Instance lines of one subcircuit, as word lists."""
    body = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(words)
    raise MeasureError(f"no subcircuit {name} in the netlist")


def capacitors_on(body, node, skip=()):
    """Capacitors with one terminal on node and the other on no node of skip: (name, other node, rest of the line)."""
    found = []
    for words in body:
        name = words[0]
        if name[0].lower() == "x" and len(words) > 3 and words[3].lower() == "cap_cmim":
            pins, rest = words[1:3], words[3:]
        elif name[0].lower() == "c" and len(words) > 3:
            pins, rest = words[1:3], words[3:]
        else:
            continue
        pins = [pin.lower() for pin in pins]
        if pins.count(node) == 1 and not set(pins) & set(skip):
            found.append((name, pins[1] if pins[0] == node else pins[0], rest, pins[0] == node))
    if not found:
        raise MeasureError(f"no capacitor on {node} in lpf_core")
    return found


def npn_instances(body, terminals):
    """Names of the npn13G2 instances with these collector, base and emitter nets."""
    names = [words[0].lower() for words in body
             if len(words) > 5 and words[5].lower() == "npn13g2" and tuple(w.lower() for w in words[1:4]) == terminals]
    if not names:
        raise MeasureError(f"no npn13G2 with terminals {' '.join(terminals)} in lpf_core")
    return names


# ngspice ASCII raw file of an operating point

def read_raw(path):
    """Each vector's value at the operating point"""
    return {name: float(vector[0]) for name, vector in measure.read_raw(path).items()}


def collector_current(raw, instances, prefix="xdut"):
    total = 0.0
    for instance in instances:
        key = f"i(@q.{prefix}.{instance}.qnpn13g2[ic])"
        if key not in raw:
            raise MeasureError(f"no collector current {key} in the core run")
        total += raw[key]
    return total


# Step response of the model

def read_record(path):
    table = measure.read_table(path)
    return measure.column(table, "time", path), measure.column(table, "iout", path)


def step_fo_q(time, signal, step_time, step, extrema=6):
    """fo and Q of a second-order step response from its ringing.

    The error from the final value rings as exp(-sigma t) cos(wd t + phi): its zero crossings are
    pi/wd apart, and successive extrema fall by exp(-sigma pi/wd).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 100 or time.size != signal.size:
        raise MeasureError("record too short")
    after = time > step_time
    before = signal[~after]
    if before.size < 2:
        raise MeasureError("no samples before the step")
    final = float(np.mean(signal[-max(10, time.size // 50):]))
    initial = float(np.mean(before[-10:]))
    if (final - initial) * step <= 0:
        raise MeasureError(f"output moves by {final - initial:.3g} for a step of {step:.3g}: the gain is not positive")
    error = signal[after] - final
    moment = time[after]
    crossings = np.nonzero(np.diff(np.sign(error)) != 0)[0]
    if crossings.size < extrema + 1:
        raise MeasureError(f"{crossings.size} crossings of the final value: too little ringing to measure")
    crossings = crossings[:extrema + 1]
    times = moment[crossings] - error[crossings] * (moment[crossings + 1] - moment[crossings]) \
        / (error[crossings + 1] - error[crossings])
    half_period = float(np.mean(np.diff(times)))
    peaks = np.array([np.max(np.abs(error[crossings[k] + 1:crossings[k + 1] + 1])) for k in range(extrema)])
    if np.any(peaks <= 0) or np.any(np.diff(peaks) >= 0):
        raise MeasureError("extrema of the ringing do not decay")
    damped = math.pi / half_period
    sigma = float(np.mean(np.log(peaks[:-1] / peaks[1:]))) / half_period
    natural = math.hypot(damped, sigma)
    return natural / (2 * math.pi), natural / (2 * sigma)


# Tools

def run_ngspice(folder, deck, text, root):
    (folder / deck).write_text(text)
    log = folder / deck.replace(".sp", ".log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=dict(os.environ, ROOT=str(root))).returncode
    content = log.read_text()
    if status != 0:
        raise MeasureError(f"ngspice exited with {status} on {deck}, see {log}")
    failure = re.search(r"^\s*(Error\b.*|.*simulation\(s\) aborted.*|.*Timestep too small.*)$", content,
                        re.MULTILINE | re.IGNORECASE)
    if failure:
        raise MeasureError(f"{deck}: {failure.group(1).strip()}, see {log}")


def compose(deck, header, netlist):
    """A bench deck with the corner's header and netlist after its title line."""
    lines = Path(deck).read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def need(tool):
    if shutil.which(tool) is None:
        raise MeasureError(f"missing tool: {tool}")


# Block parameters

def measure_ptat(folder, header, netlist, root):
    progress("measuring Io and the thermal voltage on ptat_bias at every trim code")
    run_ngspice(folder, "model_ptat.sp", compose(root / "benches/model_ptat.sp", header, netlist), root)
    table = measure.read_table(folder / "model_ptat.txt")
    codes = measure.column(table, "code")
    if list(codes) != list(range(8)):
        raise MeasureError(f"ptat run holds codes {list(codes)}, not 0 to 7")
    io = measure.column(table, "io")
    if np.any(io <= 0):
        raise MeasureError("ptat_bias carries no current at some code")
    ut = measure.column(table, "dvbe")[0] / math.log(8)
    return io, ut


def measure_capacitance(folder, header, netlist, root, frequency=61e3):
    progress("measuring C1 and C2 from the capacitors of lpf_core alone")
    body = subcircuit(netlist_lines(netlist), "lpf_core")
    lines = ["Ilotra model: capacitors of lpf_core alone", f".include {header}"]
    for state in ("x1", "x2"):
        for name, other, rest, first in capacitors_on(body, state, STATE_FOLLOWERS[state]):
            pins = (f"{state}_drive", "0") if first else ("0", f"{state}_drive")
            lines.append(f"{name}_{state} {pins[0]} {pins[1]} {' '.join(rest)}")
        lines.append(f"V{state} {state}_drive 0 dc 0 ac 1")
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}",
              f"let c1 = -imag(i(vx1)) / (2 * pi * {frequency})",
              f"let c2 = -imag(i(vx2)) / (2 * pi * {frequency})",
              'echo "c1 c2" > model_cap.txt', 'echo "$&c1 $&c2" >> model_cap.txt', ".endc", ".end"]
    run_ngspice(folder, "model_cap.sp", "\n".join(lines) + "\n", root)
    c1, c2 = measure.read_values(folder / "model_cap.txt", ["c1", "c2"])
    if c1 <= 0 or c2 <= 0:
        raise MeasureError(f"capacitances {c1:.3g} and {c2:.3g} F must be positive")
    return c1, c2


def measure_core_factor(folder, header, netlist, root):
    progress("measuring the state currents of lpf_core at Io = 1 uA")
    run_ngspice(folder, "model_core.sp", compose(root / "benches/model_core.sp", header, netlist), root)
    raw = read_raw(folder / "model_core.raw")
    body = subcircuit(netlist_lines(netlist), "lpf_core")
    currents = [collector_current(raw, npn_instances(body, terminals)) for terminals in STATE_DEVICES.values()]
    if min(currents) <= 0:
        raise MeasureError(f"state device currents {currents} must be positive")
    return math.sqrt(currents[0] * currents[1]) / CORE_BENCH_IO


def measure_psrr(folder, header, netlist, root):
    progress("measuring the output current for a supply tone")
    run_ngspice(folder, "model_psrr.sp", compose(root / "benches/model_psrr.sp", header, netlist), root)
    table = measure.read_table(folder / "model_psrr.txt")
    frequency = measure.column(table, "frequency")
    response = measure.column(table, "hsupply")
    low = np.abs(response[np.argmin(np.abs(frequency - 10e3))])
    high = np.abs(response[np.argmin(np.abs(frequency - 1e6))])
    capacitance = math.sqrt(max(high ** 2 - low ** 2, 0.0)) / (2 * math.pi * 1e6)
    return low, capacitance


def noise_density(root, io, ut, capacitance):
    progress("reading the output noise density from the noise budget")
    script = root / "model/noise_budget.py"
    if not script.is_file():
        raise MeasureError(f"{script}: missing")
    result = subprocess.run([sys.executable, str(script), "density", "--io", f"{io:.9g}", "--ut", f"{ut:.9g}",
                             "--capacitance", f"{capacitance:.9g}"], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"noise budget exited with {result.returncode}: {result.stderr.strip()}")
    return parse_density(result.stdout)


def parse_density(text):
    values = re.findall(r"^output_density_a_rthz\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasureError("the noise budget printed no single output_density_a_rthz line")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"unparsed noise density {values[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"noise density {value} must be positive")
    return value


# Model and transistor runs

def model_plusargs(parameters):
    arguments = [f"+{name}={float(parameters[name]):.9g}" for name in ("io", "ut", "c1", "c2", "core_factor", "psrr_gain",
                                                               "psrr_cap")]
    arguments += [f"+io_ratio_{code}={float(ratio):.9g}" for code, ratio in enumerate(parameters["io_ratio"])]
    return arguments


def run_model(folder, root, parameters):
    progress("running the model's step response in Icarus")
    need("iverilog")
    need("vvp")
    binary = folder / "model_step.vvp"
    record = folder / "model_step.txt"
    record.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(root / "model/ilotra_lpf_model.sv"),
                               str(root / "benches/model_step.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    # Measure the step without noise, because the ringing is read from single crossings
    arguments = model_plusargs(parameters) + ["+noise_density=0", f"+record={record}"]
    simulated = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    (folder / "model_step.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0 or "record written" not in simulated.stdout:
        raise MeasureError(f"vvp failed ({simulated.returncode}), see {folder / 'model_step.log'}")
    time, iout = read_record(record)
    return step_fo_q(time, iout, 20e-6, 0.2 * parameters["io"])


def run_transistor_ac(folder, header, netlist, root):
    progress("running the transistor ac bench of the whole filter")
    run_ngspice(folder, "ac.sp", compose(root / "benches/ac.sp", header, netlist), root)
    figures = measure.bench_ac(folder)
    return figures["fo_khz"] * 1e3, figures["q"]


def main():
    root = Path.cwd()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2
    progress(f"corner {corner} in {folder}")
    try:
        need("ngspice")
        io, ut = measure_ptat(folder, header, netlist, root)
        c1, c2 = measure_capacitance(folder, header, netlist, root)
        core_factor = measure_core_factor(folder, header, netlist, root)
        psrr_gain, psrr_cap = measure_psrr(folder, header, netlist, root)
        density = noise_density(root, io[0], ut, math.sqrt(c1 * c2))
        parameters = {"io": io[0], "ut": ut, "c1": c1, "c2": c2, "core_factor": core_factor, "psrr_gain": psrr_gain,
                      "psrr_cap": psrr_cap, "io_ratio": list(io / io[0])}
        fo, q = run_model(folder, root, parameters)
        transistor_fo, transistor_q = run_transistor_ac(folder, header, netlist, root)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures = {"fo_error_pct": 100 * abs(fo - transistor_fo) / transistor_fo, "fo_khz": fo / 1e3, "q": q,
               "transistor_fo_khz": transistor_fo / 1e3, "transistor_q": transistor_q,
               "io_ua": io[0] * 1e6, "ut_mv": ut * 1e3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12,
               "core_factor": core_factor, "psrr_10k_na_per_v": psrr_gain * 1e9, "psrr_cap_ff": psrr_cap * 1e15,
               "noise_density_pa_rthz": density * 1e12}
    for name, ratio in zip(TRIM_NAMES, io / io[0]):
        figures[f"io_ratio_{name}"] = ratio
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
