#!/usr/bin/env python3
"""Ramp start of a client deck"""

import re
import sys
from pathlib import Path


def nodesets(state_text):
    """The .ic lines that wrnodev wrote, as .nodeset lines."""
    lines = [line for line in state_text.splitlines() if line.startswith(".ic ")]
    if not lines:
        raise ValueError("no .ic lines in the ramp's end state")
    return "\n".join(".nodeset " + line[len(".ic "):] for line in lines) + "\n"


def started_deck(deck_text, nodeset_file, parameter="start_lines", value=3):
    """The deck with the start parameter set to value and the start values included before .end."""
    deck, count = re.subn(rf"^\.param {parameter}=\S*$", f".param {parameter}={value}", deck_text, flags=re.M)
    if count == 0:
        raise ValueError(f"no line '.param {parameter}=...' in the deck")
    lines = deck.rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        raise ValueError("the deck does not end with .end")
    return "\n".join(lines[:-1] + [f".include {nodeset_file}", ".end"]) + "\n"


def main(folder=Path(".")):
    print("writing the ramp's end state as start values", flush=True)
    (folder / "ramp_end.nodeset").write_text(nodesets((folder / "ramp_end.ic").read_text()))
    (folder / "ramp_started.sp").write_text(started_deck((folder / "run.sp").read_text(), "ramp_end.nodeset"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"ramp start: {error}", file=sys.stderr)
        sys.exit(1)
