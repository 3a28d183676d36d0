#!/usr/bin/env python3
"""Output offset spread by device group"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ilotra.toml"
SCHEMATIC_CELLS = ["ptat_bias", "bias_sources", "vi_input", "out_mirror"]
CORE_NETLIST = "lpf_core.extracted.spice"
CORE_SCHEMATIC = "lpf_core.spice"
KIT_DEVICES = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "npn13g2")
CORE_FIRST_SECTION = {"XQ1", "XQ2", "XQ3", "XQ4", "XQ5", "XQ6"}

# Sections of bias_sources, by instance name without its bus index
BIAS_SECTIONS = {
    "b source": "RPB MPB MCB",
    "h source": "RPH MPH MCH",
    "b5 source": "RPB5 MPB5 MCB5",
    "x1 half source": "RPX1 MPX1 MCX1",
    "x2 sinks and their reference": "RPREF MPREF MCREF MLVC MNREF RNREF CVBNX MNX2A MNX2B RNX2",
    "vbn line": "RPVBN MPVBN MCVBN MNVBN RNVBN CVBN",
    "vref and vlift regulator": "RPVREF MPVREF MCVREF MCG RREF CVCG CVREF RPTAIL MPTAILA MPTAILB "
                                "MCTAILA MCTAILB MA1 MA2 MA3 MA4 MSH MZ CC CLIFT",
    "vcas generator": "RPFB MPFB MCFB MNFB RNFB MNFEED RNFEED MPFD MPFM CFEED MSU QCR QCAS RCAS RCMSB RCBIT1 "
                      "RCBIT0 SCMSB SCBIT1 SCBIT0 MMSBUP MMSBDN CVCAS QCC",
}

GROUPS = ["core Q1-Q6", "core Q7-Q10", "core capacitors", "vi_input", "ptat_bias"] + \
         [f"bias_sources {section}" for section in BIAS_SECTIONS] + ["out_mirror"]


class SpreadError(Exception):
    pass


def is_device(fields):
    return len(fields) > 1 and fields[0][0] in "Xx" and any(word.lower() in KIT_DEVICES for word in fields[1:])


def device_model(fields):
    return next(word.lower() for word in fields[1:] if word.lower() in KIT_DEVICES)


def core_sections(schematic):
    """Collector, base and emitter nets of each core npn13G2, sorted into Q1-Q6 and Q7-Q10."""
    sections = {}
    for line in schematic.read_text().splitlines():
        fields = line.split()
        if not is_device(fields) or device_model(fields) != "npn13g2":
            continue
        name = re.sub(r"\[.*", "", fields[0]).upper()
        section = "core Q1-Q6" if name in CORE_FIRST_SECTION else "core Q7-Q10"
        nets = tuple(fields[1:4])
        if sections.setdefault(nets, section) != section:
            raise SpreadError(f"{schematic}: nets {nets} belong to both core groups")
    if not sections:
        raise SpreadError(f"{schematic}: no npn13G2")
    return sections


def core_group(fields, sections):
    model = device_model(fields)
    if model == "cap_cmim":
        return "core capacitors"
    if model == "npn13g2":
        nets = tuple(fields[1:4])
        if nets not in sections:
            raise SpreadError(f"extracted npn13G2 {fields[0]} on {nets} matches no schematic device")
        return sections[nets]
    raise SpreadError(f"extracted core device {fields[0]} ({model}) is in no group")


def bias_group(fields):
    name = re.sub(r"\[.*", "", fields[0])[1:].upper()
    for section, names in BIAS_SECTIONS.items():
        if name in names.split():
            return f"bias_sources {section}"
    raise SpreadError(f"bias_sources device {fields[0]} is in no group")


def quiet(text, keep, classify):
    """Netlist text with mm_ok=0 on every kit device outside the group keep."""
    lines = []
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if is_device(fields):
            if classify(fields) == keep:
                count += 1
            else:
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n", count


def write_netlists(folder, keep, build):
    """Write the five netlists of one run; keep is a group name, "all" or "none"."""
    folder.mkdir(parents=True, exist_ok=True)
    sections = core_sections(build / CORE_SCHEMATIC)
    total = 0
    cells = [(CORE_NETLIST, lambda fields: core_group(fields, sections))]
    cells += [(f"{cell}.spice", (lambda fields: bias_group(fields)) if cell == "bias_sources"
               else (lambda fields, cell=cell: cell)) for cell in SCHEMATIC_CELLS]
    for name, classify in cells:
        text = (build / name).read_text()
        if keep == "all":
            for line in text.splitlines():
                if is_device(line.split()):
                    classify(line.split())
                    total += 1
        else:
            text, count = quiet(text, keep, classify)
            total += count
        (folder / name).write_text(text)

    # Copy the core schematic as it is, for the comparison with its layout
    (folder / CORE_SCHEMATIC).write_text((build / CORE_SCHEMATIC).read_text())
    return total


def write_config(folder):
    """The sign-off configuration with its netlists taken from folder."""
    text = CONFIG.read_text()
    relative = folder.relative_to(ROOT)
    swaps = [('netlist = "build/{cell}.spice"', f'netlist = "{relative}/{{cell}}.spice"'),
             ('schematic = "build/{cell}.spice"', f'schematic = "{relative}/{{cell}}.spice"'),
             (f'extracted = "build/{CORE_NETLIST}"', f'extracted = "{relative}/{CORE_NETLIST}"')]
    for old, new in swaps:
        if text.count(old) != 1:
            raise SpreadError(f"{CONFIG}: expected one line {old}")
        text = text.replace(old, new)
    config = folder / "spread.toml"
    config.write_text(text)
    return config


def sample_offsets(out, samples):
    """offset_na of each mismatch sample that signoff sim ran at tt, in seed order."""
    folders = sorted((out / "spec" / "idle").glob("tt_sample_*"), key=lambda folder: int(folder.name.split("_")[-1]))
    if len(folders) != samples:
        raise SpreadError(f"{out}: {len(folders)} sample runs, not {samples}")
    offsets = []
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise SpreadError(f"{log}: missing")
        values = re.findall(r"^offset_na\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
        if len(values) != 1:
            raise SpreadError(f"{log}: {len(values)} values of offset_na")
        try:
            value = float(values[0])
        except ValueError:
            raise SpreadError(f"{log}: unparsed offset_na {values[0]!r}") from None
        if not math.isfinite(value):
            raise SpreadError(f"{log}: offset_na is not finite")
        offsets.append(value)
    return offsets


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def run_group(name, keep, work, samples, cores, seed):
    folder = work / re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
    count = write_netlists(folder, keep, ROOT / "build")
    if keep != "none" and count == 0:
        raise SpreadError(f"group {name} holds no device")
    config = write_config(folder)
    out = folder / "out"
    print(f"running {name}: {count} devices with mismatch, {samples} seeds at tt", flush=True)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "idle", "--corner", "tt", "--samples", str(samples),
               "-j", str(cores), "--out", str(out.relative_to(ROOT))]
    if seed is not None:
        command += ["--seed", str(seed)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpreadError(f"{name}: signoff sim exited {result.returncode}, see {folder / 'signoff.log'}")
    offsets = sample_offsets(out, samples)
    mean, sigma, low, high = statistics(offsets)
    print(f"  {name}: sigma {sigma:.1f} nA, {low:.1f} to {high:.1f} nA", flush=True)
    return offsets


def table(results):
    rows = [("Group", "Sigma (nA)", "Lowest (nA)", "Highest (nA)")]
    for name, offsets in results.items():
        mean, sigma, low, high = statistics(offsets)
        rows.append((name, f"{sigma:.0f}", f"{low:.0f}", f"{high:.0f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines.append(rule)
    # Compare the whole spread with the groups added as independent spreads
    # A device with mm_ok=0 draws no random number, so each run gives its devices other draws than
    # the run of all devices does, and the groups can only be compared with it in sigma.
    groups = [name for name in results if name not in ("all devices", "no device")]
    root_sum = math.sqrt(sum(statistics(results[name])[1] ** 2 for name in groups))
    lines.append("")
    lines.append(f"Root sum of squares of the group sigmas: {root_sum:.0f} nA, against "
                 f"{statistics(results['all devices'])[1]:.0f} nA with every device's mismatch on.")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=16)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--groups", nargs="*", help="run these groups only")
    parser.add_argument("--seed", type=int, help="another draw of the samples")
    parser.add_argument("--work", default="build/spread")
    arguments = parser.parse_args(argv[1:])
    if arguments.samples < 2:
        print("spread: at least two samples", file=sys.stderr)
        return 2
    work = ROOT / arguments.work
    chosen = arguments.groups or GROUPS
    unknown = [name for name in chosen if name not in GROUPS]
    if unknown:
        print(f"spread: unknown groups {', '.join(unknown)}; groups are {', '.join(GROUPS)}", file=sys.stderr)
        return 2

    # Run every device together, then one group at a time, then none as the floor
    runs = [("all devices", "all")] + [(name, name) for name in chosen] + [("no device", "none")]
    results = {}
    try:
        for name, keep in runs:
            results[name] = run_group(name, keep, work, arguments.samples, arguments.cores, arguments.seed)
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1

    text = table(results)
    (work / "spread.rst").write_text(text + "\n")
    print(text)
    print(f"wrote {work / 'spread.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
