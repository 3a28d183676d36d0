#!/usr/bin/env python3
"""Ilotra trim search"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, cutoff_and_q, read_table, read_value  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET_KHZ = 61.0
CODES = range(8)

# Io is the drain current of MB, the PMOS that feeds the Q2 side of the PTAT cell; every core
# source is a copy of it.
IO_DEVICE = "@n.xdut.xlpf.xptat.xmb.nsg13_hv_pmos[ids]"


# Trim codes

def code_bits(code):
    """Pin levels trim2, trim1, trim0 of a code given as its unsigned value."""
    if code not in CODES:
        raise ValueError(f"trim code {code!r} is not 0 to 7")
    return (code >> 2) & 1, (code >> 1) & 1, code & 1


def signed_value(code):
    """Two's complement value of the three bits, 000 nominal."""
    trim2, trim1, trim0 = code_bits(code)
    return -4 * trim2 + 2 * trim1 + trim0


def code_name(code):
    return "".join(str(bit) for bit in code_bits(code))


# Measurements

def fo_from_ac(path):
    """fo in kHz of a whole-filter ac record written by wrdata."""
    table = read_table(path)
    fo, _ = cutoff_and_q(column(table, "frequency", path), column(table, "hout", path))
    return fo / 1e3


def fo_error_pct(fo_khz, target_khz=TARGET_KHZ):
    return 100 * abs(fo_khz - target_khz) / target_khz


def best_code(fo_by_code, target_khz=TARGET_KHZ):
    """Code whose fo is nearest the target, and its error in %; a tie goes to the smaller step."""
    if not fo_by_code:
        raise MeasureError("no code has an fo")
    for code, fo in fo_by_code.items():
        code_bits(code)
        if not isinstance(fo, (int, float)) or not math.isfinite(fo) or fo <= 0:
            raise MeasureError(f"code {code}: fo {fo!r} is not a positive number")
    code = min(fo_by_code, key=lambda code: (fo_error_pct(fo_by_code[code], target_khz), abs(signed_value(code))))
    return code, fo_error_pct(fo_by_code[code], target_khz)


# Decks

def fixture(code, path=ROOT / "benches" / "fixture.spice"):
    """The bench fixture with the trim pins driven to the code's levels from vdig."""
    code_bits(code)
    text = Path(path).read_text().replace("$ROOT", str(ROOT))
    line = ".param trim_code=0"
    if text.count(line) != 1:
        raise MeasureError(f"fixture: no single line '{line}'")
    return text.replace(line, f".param trim_code={code}")


def deck(title, code, sources, control):
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             fixture(code), *sources, "xdut vdda 0 vinp vinn iout trim2 trim1 trim0 ilotra_lpf",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(code):
    """ac at the code, whose pins are high from the start of the fixture's supply ramp."""
    sources = ["Vsupply supply 0 {vdd}", "Vvdig vdig 0 {vdig}", "Vid vid 0 dc 0 ac 1",
               f".save i(vsense) {IO_DEVICE}"]
    control = ["op", f"let io = {IO_DEVICE}", 'echo "io" > io.txt', 'echo "$&io" >> io.txt',
               "ac dec 100 1k 1Meg", "let hout = i(vsense)", "wrdata ac.txt hout"]
    return deck(f"Ilotra ac response at trim code {code_name(code)}", code, sources, control)


# Runs

def ngspice(folder, name, text, outputs):
    """Run one deck in folder; every named output must be written afresh."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    missing = [output for output in outputs if not (folder / output).is_file()]
    if run.returncode != 0 or missing:
        raise MeasureError(f"{folder.name}/{name}: ngspice exit {run.returncode}, missing {missing or 'nothing'}")


def run_code(top, code):
    """fo in kHz and Io in uA at one code."""
    folder = top / f"code_{code_name(code)}"
    folder.mkdir(exist_ok=True)
    ngspice(folder, "ac", ac_deck(code), ["ac.txt", "io.txt"])
    return fo_from_ac(folder / "ac.txt"), live_io_ua(read_value(folder / "io.txt", "io"))


def live_io_ua(io, floor=0.1e-6):
    """Io in uA; an operating point without a live bias fails."""
    if not io >= floor:
        raise MeasureError(f"Io {io:.3g} A at the operating point: the bias is not live")
    return 1e6 * io


def main():
    top = Path(os.environ.get("SIGNOFF_DIR", "."))
    os.environ.setdefault("ROOT", str(ROOT))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    fo_by_code = {}
    failed = []
    for code in CODES:
        print(f"trim code {code_name(code)} at {corner}", file=sys.stderr, flush=True)
        try:
            fo_by_code[code], io = run_code(top, code)
        except MeasureError as error:
            print(f"trim code {code_name(code)}: {error}", file=sys.stderr)
            failed.append(code_name(code))
            continue
        print(f"  fo {fo_by_code[code]:.3f} kHz, Io {io:.4f} uA", file=sys.stderr)
    if failed:
        print(f"trim search failed at code {', '.join(failed)}", file=sys.stderr)
        return 1

    code, error = best_code(fo_by_code)
    print(f"fo_error_pct = {error:.6g}")
    print(f"code = {code}")
    for each in sorted(CODES, key=signed_value):
        print(f"fo_khz_{code_name(each)} = {fo_by_code[each]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
