#!/usr/bin/env python3
"""Operating-point guess writer"""

import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["ptat_bias", "bias_sources", "vi_input", "lpf_core", "out_mirror"]

# Input common modes, each with its own set, and the condition that selects it. At fast_hot a set
# taken at one common mode stopped the operating point at the others, so each run gets the set of
# its own common mode.
COMMON_MODES = [(0.6, "vcm < 0.7"), (0.85, "vcm > 0.8"), (0.75, None)]
KIT_SUBCIRCUIT_NODES = re.compile(r"^[^.]+\.[^.]+\.")

# Start-up transients that run at once
PARALLEL = 4

# Corner, supply, temperature, MOS, resistor, capacitor and HBT libraries, and the condition that selects it
CORNERS = [
    ("slow_cold", 2.25, 0, "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "vdd < 2.4"),
    ("fast_hot", 2.75, 85, "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "vdd > 2.6"),
    ("tt", 2.5, 27, "mos_tt", "res_typ", "cap_typ", "hbt_typ", None),
]

# op_guess = 1 picks a corner's set by the supply. A corner whose supply and process disagree, as
# ss at 2.75 V, names its set instead: 2 for slow_cold, 3 for fast_hot, 4 for tt.
SET_NUMBERS = {"slow_cold": 2, "fast_hot": 3, "tt": 4}

HEADER = """\
* Operating-point guesses for ngspice (written by scripts/make_op_guess.py, do not edit)
* From the end of a start-up transient at each corner and input common mode, with every node at
* zero at the start. The supply, or op_guess above 1, and the common mode select the set.
* The rppd model sends ngspice's first Newton steps to NaN from an all-zero start, so a plain
* operating point fails in some runs; these guesses start it near the live state instead.
"""


def deck(models, corner, common_mode):
    name, vdd, temperature, mos, resistor, capacitor, hbt, condition = corner
    libraries = [("cornerMOSlv.lib", mos), ("cornerMOShv.lib", mos), ("cornerRES.lib", resistor),
                 ("cornerCAP.lib", capacitor), ("cornerHBT.lib", hbt)]
    fixture = (ROOT / "benches" / "fixture.spice").read_text().replace("$ROOT", str(ROOT))
    lines = [f"Ilotra operating-point guess at {name}"]
    lines += [f".lib {models / library} {section}" for library, section in libraries]
    lines += [f".temp {temperature}", f".param vdd={vdd} vdig=1.2", ".option reltol=1e-4 method=gear"]
    lines += [f".include {ROOT / 'build' / cell}.spice" for cell in CELLS]
    lines += [fixture, f".param vcm={common_mode}",
              f"Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})",
              "Vvdig vdig 0 1.2",
              "Vid vid 0 0",
              "xdut vdda 0 vinp vinn iout trim2 trim1 trim0 ilotra_lpf",
              ".control", "set num_threads=1", "set filetype=ascii", "alterparam op_guess = 0", "reset",
              "tran 10n 120u 119u 10n uic", "write final.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def last_point(raw):
    """Names and values of the last point of an ascii raw file."""
    text = raw.read_text()
    head, body = text.split("\nValues:")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.split("\nVariables:")[1], re.M)
    values = body.split()
    points = len(values) // (len(names) + 1)
    if points == 0:
        raise SystemExit("no points in the transient")
    row = values[(points - 1) * (len(names) + 1) + 1:points * (len(names) + 1)]
    return dict(zip(names, map(float, row)))


def local_name(name):
    """Node name inside ilotra_lpf_open, or None for fixture and device-internal nodes."""
    name = re.sub(r"^v\((.*)\)$", r"\1", name)
    if name.startswith("xdut.xlpf."):
        local = name[len("xdut.xlpf."):]
    elif name.startswith("xdut.") and name.count(".") == 1:
        local = name[len("xdut."):]
    else:
        return None
    if "#" in local or KIT_SUBCIRCUIT_NODES.match(local):
        return None
    return local


def guesses(values):
    found = {}
    for name, value in values.items():
        local = local_name(name)
        if local is not None:
            found[local] = value
    for port, net in (("pref", "vbp"), ("afb", "a"), ("vlift_sense", "vlift")):
        found[port] = found[net]
    if abs(found.get("xptat.ptat_r", 0)) < 0.01:
        raise SystemExit("the bias did not start in the transient; no guesses written")
    return found


def run_transient(top, init, models, corner, common_mode):
    """Run one start-up transient and return its final point."""
    folder = Path(top) / f"{corner[0]}_{common_mode}"
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "guess.sp").write_text(deck(models, corner, common_mode))
    print(f"running the start-up transient at {corner[0]}, common mode {common_mode} V", flush=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    run = subprocess.run(["ngspice", "-b", "guess.sp"], cwd=folder, env=environment, timeout=1200,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if run.returncode != 0 or not (folder / "final.raw").exists():
        sys.stderr.write(run.stdout[-3000:])
        raise SystemExit(f"the start-up transient failed in {folder.name}")
    return guesses(last_point(folder / "final.raw"))


def run_transients(top, init, models):
    """Run every start-up transient, PARALLEL at a time; return the final point of each."""
    jobs = [(corner, common_mode) for corner in CORNERS for common_mode, _ in COMMON_MODES]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        points = pool.map(lambda job: run_transient(top, init, models, *job), jobs)
        return {(corner[0], common_mode): point for (corner, common_mode), point in zip(jobs, points)}


def main():
    base = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    init += [f"osdi {path}" for path in sorted((base / "osdi").glob("*.osdi"))]
    with tempfile.TemporaryDirectory() as top:
        finals = run_transients(top, init, base / "models")

    # Corners outside, common modes inside, each ending in the set without a condition
    text = HEADER
    first = True
    for corner in CORNERS:
        for common_mode, mode_condition in COMMON_MODES:
            by_supply = "op_guess == 1" + (f" && {corner[-1]}" if corner[-1] else "")
            terms = [f"(op_guess == {SET_NUMBERS[corner[0]]} || ({by_supply}))"]
            terms += [mode_condition] if mode_condition else []
            found = finals[(corner[0], common_mode)]
            lines = [f".nodeset v({name})={value:.4f}" for name, value in sorted(found.items())]
            text += (".if" if first else ".elseif") + f" ({' && '.join(terms)})\n" + "\n".join(lines) + "\n"
            first = False
            print(f"{corner[0]}, common mode {common_mode} V: {len(lines)} guesses")
    target = ROOT / "spice" / "op_guess.spice"
    staging = target.with_suffix(".new")
    staging.write_text(text + ".endif\n")
    staging.replace(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
