#!/usr/bin/env python3
"""Ilotra start-up ramp for the bench fixture"""

import argparse
import re
import sys
from pathlib import Path

from measure import spice_lines

ROOT = Path(__file__).resolve().parents[1]

# Instances of ilotra_lpf_open and the leaves whose inner nets get a start value
# The core's inner nets count too: without c4 and m9, Newton's iteration from the ramp's end failed
# and gmin stepping decided the operating point. The core takes the nets that its schematic and its
# extraction share, so that a run with either finds them.
BLOCKS = {"xptat": "ptat_bias", "xbias": "bias_sources", "xinput": "vi_input", "xout": "out_mirror",
          "xcore": "lpf_core"}
CORE_VIEWS = ["lpf_core.spice", "lpf_core.extracted.spice"]

# Nets of ilotra_lpf_open, by where each bench finds them
# The closed filter joins pref to vbp, afb to a and vlift_sense to vlift inside ilotra_lpf; the
# stability benches place ilotra_lpf_open and name vbp, a and vlift at their top level.
INNER_NETS = ["vbpc", "vbn", "vcas", "b", "x1", "h", "b5", "x2", "ccol", "c6"]
JOINED_NETS = ["vbp", "a", "vlift"]

# Ramp: the supply rises in 10 us, the bias is live by about 20 us and the output settles by about
# 45 us at every crossing, so 60 us ends inside the operating point's basin. A 50 ns maximum step
# gives the same operating points as 10 ns did, in a third of the run time. A 60 us ramp left
# fast_hot's operating point without convergence before M10 was added to vi_input.
RAMP = "tran 50n 60u 0 50n uic"


class NetlistError(Exception):
    pass


def subcircuit_nets(text, name):
    """Ports and inner nets of one subcircuit in a SPICE netlist."""
    ports, inner, inside = None, [], False
    for line in spice_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports, inside = fields[2:], True
            continue
        if not inside:
            continue
        if fields[0].lower() == ".ends":
            break
        kind = fields[0][0].lower()
        if kind == "x":
            positional = [field for field in fields[1:] if "=" not in field]
            nets = positional[:-1]
        elif kind in "rcdvi":
            nets = fields[1:3]
        elif kind == "m":
            nets = fields[1:5]
        elif kind == "q":
            nets = fields[1:4]
        else:
            raise NetlistError(f"{name}: unhandled line '{line}'")
        for net in nets:
            if net not in ports and net not in inner:
                inner.append(net)
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    if not inner:
        raise NetlistError(f"{name} has no inner net")
    return ports, inner


def start_nets(netlists):
    """(parameter, closed-filter node, open-filter node) for every net that gets a start value."""
    nets = [(f"start_{net}", f"xdut.{net}", net) for net in JOINED_NETS]
    nets += [(f"start_{net}", f"xdut.xlpf.{net}", f"xdut.{net}") for net in INNER_NETS]
    for instance, cell in BLOCKS.items():
        views = netlists.get(cell)
        if not views:
            raise NetlistError(f"no netlist of {cell}")
        shared = [subcircuit_nets(view, cell)[1] for view in views]
        inner = [net for net in shared[0] if all(net in other for other in shared[1:])]
        if not inner:
            raise NetlistError(f"{cell}: its views share no inner net")
        for net in inner:
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
                raise NetlistError(f"{cell}: net name '{net}' cannot be a parameter")
            nets.append((f"start_{instance[1:]}_{net}", f"xdut.xlpf.{instance}.{net}", f"xdut.{instance}.{net}"))
    return nets


def fixture_text(nets):
    """Parameters, nodesets and the control block of the ramp."""
    lines = ["* Start-up ramp of the bench fixture (written by benches/start_nodes.py from the leaf netlists)", ""]
    lines += ["* Start values, 0 until the ramp has run"]
    lines += [f".param {parameter}=0" for parameter, _, _ in nets]
    for condition, column in (("dut_open == 0", 1), ("dut_open == 1", 2)):
        lines += ["", f".if (start_from_ramp == 1 && {condition})"]
        lines += [f".nodeset v({net[column]})={{{net[0]}}}" for net in nets]
        lines += [".endif"]
    lines += ["", ".control", "set num_threads=1", 'echo "fixture: supply ramp from zero"']
    lines += ["save v(dut_open)"]
    lines += [f"save v({closed}) v({opened})" for _, closed, opened in nets]
    lines += [RAMP, "let last = length(time) - 1", "",
              "* Take the end of the ramp by the names of the filter under test",
              "if v(dut_open)[last] > 0.5"]
    lines += [f"  let {parameter} = v({opened})[last]" for parameter, _, opened in nets]
    lines += ["else"]
    lines += [f"  let {parameter} = v({closed})[last]" for parameter, closed, _ in nets]
    lines += ["end"]
    lines += [f"alterparam {parameter} = $&{parameter}" for parameter, _, _ in nets]
    lines += ["", "* Turn the ramp off and start the bench's operating point from its end",
              "alterparam ramp_on = 0", "alterparam start_from_ramp = 1", "reset", ".endc"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "start_nodes.spice")
    arguments = parser.parse_args()
    netlists = {}
    for cell in BLOCKS.values():
        for name in CORE_VIEWS if cell == "lpf_core" else [f"{cell}.spice"]:
            path = arguments.build / name
            if not path.is_file():
                sys.exit(f"missing {path}")
            netlists.setdefault(cell, []).append(path.read_text())
    try:
        nets = start_nets(netlists)
    except NetlistError as error:
        sys.exit(str(error))
    arguments.output.write_text(fixture_text(nets))
    print(f"wrote {arguments.output}: {len(nets)} start values")


if __name__ == "__main__":
    main()
