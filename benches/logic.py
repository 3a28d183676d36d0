#!/usr/bin/env python3
"""Ilotra logic bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Icarus benches: name, sources from the project root
BENCHES = (
    ("tb_trim", ("model/ilotra_lpf_model.sv", "rtl/ilotra_trim.sv", "tests/logic/tb_trim.sv")),
    ("tb_model_tt", ("model/ilotra_lpf_model.sv", "tests/logic/tb_model_tt.sv")),
)


class BenchError(Exception):
    pass


def parse_failures(text):
    """The failure count of one bench: its single summary line, which must match its FAIL lines."""
    counts = re.findall(r"^failures = (\S+)$", text, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"expected one 'failures = N' line, found {len(counts)}")
    if not re.fullmatch(r"\d+", counts[0]):
        raise BenchError(f"unparsed failure count {counts[0]!r}")
    failures = int(counts[0])
    listed = len(re.findall(r"^FAIL: ", text, re.MULTILINE))
    if listed != failures:
        raise BenchError(f"summary gives {failures} failures but {listed} FAIL lines were printed")
    return failures


def run_bench(root, folder, name, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(root / "tests/logic"), "-o", str(binary)]
                              + [str(root / source) for source in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog exited with {compiled.returncode}: {compiled.stderr.strip()}")
    simulated = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {simulated.returncode}, see {log}")
    return parse_failures(simulated.stdout)


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    total = 0
    try:
        for name, sources in BENCHES:
            print(f"logic: running {name}", file=sys.stderr)
            failures = run_bench(root, folder, name, sources)
            print(f"logic: {name} has {failures} failures", file=sys.stderr)
            total += failures
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
