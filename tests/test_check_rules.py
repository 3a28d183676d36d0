"""Rule check tests"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "check_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# A small shape on every layer that the check needs, far from each case
FILLERS = [(ACTIV, 900, 900, 901, 901), (PSD, 900, 900, 901, 901)] + [
    (layer, 900 + 10 * index, 950, 902 + 10 * index, 952)
    for index, layer in enumerate([METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2])]

WRITER = """
import json, sys
import klayout.db as db
path, boxes = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case")
for (layer, datatype), x1, y1, x2, y2 in boxes:
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(path)
"""


@pytest.fixture(scope="module")
def python():
    """A Python with the klayout module: $PYTHON_EXE, or the one running the tests."""
    for candidate in (os.environ.get("PYTHON_EXE"), sys.executable):
        if candidate and subprocess.run([candidate, "-c", "import klayout.db"],
                                        capture_output=True).returncode == 0:
            return candidate
    pytest.fail("no Python with the klayout module; set PYTHON_EXE")


def write_gds(python, path, boxes, fillers=True):
    shapes = list(boxes) + (FILLERS if fillers else [])
    subprocess.run([python, "-c", WRITER], input=json.dumps([str(path), shapes]), text=True, check=True)
    return path


def run_check(python, path):
    result = subprocess.run([python, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def margin(result, rule):
    found = re.search(rf"^{re.escape(rule)}\s+worst margin ([-+0-9.]+) um", result.stdout, re.M)
    assert found, f"no margin for {rule}"
    return float(found.group(1))


def check(python, tmp_path, boxes, **options):
    return run_check(python, write_gds(python, tmp_path / "case.gds", boxes, **options))


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1, y1, x2, y2)]


# Latch-up distance

def test_n_plus_just_inside_reach(python, tmp_path):
    result = check(python, tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 10, 0, 20.95, 1)])
    assert result.returncode == 0
    assert margin(result, "LU.b") == pytest.approx(0.05, abs=0.002)


def test_n_plus_just_outside_reach(python, tmp_path):
    result = check(python, tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 10, 0, 21.05, 1)])
    assert result.returncode == 1
    assert margin(result, "LU.b") == pytest.approx(-0.05, abs=0.002)


@pytest.mark.parametrize("far_first", [True, False])
def test_latchup_picks_the_farthest_area(python, tmp_path, far_first):
    near = [(ACTIV, 10, 0, 13, 1)]
    far = [(ACTIV, 10, 10, 13, 11)]
    areas = far + near if far_first else near + far
    result = check(python, tmp_path, tie(0, 0, 1, 1) + areas)
    assert result.returncode == 0
    assert margin(result, "LU.b") == pytest.approx(20 - (12 ** 2 + 10 ** 2) ** 0.5, abs=0.002)


def test_middle_of_a_large_area_counts(python, tmp_path):
    ring = tie(-23, -23, 23, -21.5) + tie(-23, 21.5, 23, 23) + tie(-23, -21.5, -21.5, 21.5) + tie(21.5, -21.5, 23, 21.5)
    result = check(python, tmp_path, ring + [(ACTIV, -21, -21, 21, 21)])
    assert result.returncode == 1
    assert margin(result, "LU.b") == pytest.approx(-1.5, abs=0.05)


def test_n_plus_in_nwell_and_ties_in_nwell_are_ignored(python, tmp_path):
    well = [(NWELL, 30, -5, 80, 5)]
    result = check(python, tmp_path, tie(0, 0, 1, 1) + tie(50, 0, 51, 1) + well + [(ACTIV, 60, 0, 61, 1)])
    assert result.returncode == 0
    result = check(python, tmp_path, tie(0, 0, 1, 1) + tie(50, 0, 51, 1) + well + [(ACTIV, 25, 0, 26, 1)])
    assert result.returncode == 1
    assert margin(result, "LU.b") == pytest.approx(-5, abs=0.002)


# Wide-metal spacing

def pair(layer, wide, narrow, space, run):
    """A line wide um across and a narrow one, space um apart over run um."""
    return [(layer, 0, 0, wide, run), (layer, wide + space, 0, wide + space + narrow, run)]


def test_metal1_beside_a_wide_line(python, tmp_path):
    result = check(python, tmp_path, pair(METAL1, 0.4, 0.2, 0.23, 5))
    assert result.returncode == 0
    assert margin(result, "M1.e") == pytest.approx(0.01, abs=1e-4)
    result = check(python, tmp_path, pair(METAL1, 0.4, 0.2, 0.21, 5))
    assert result.returncode == 1
    assert margin(result, "M1.e") == pytest.approx(-0.01, abs=1e-4)


def test_metal1_rule_needs_width_and_run(python, tmp_path):
    assert check(python, tmp_path, pair(METAL1, 0.3, 0.2, 0.21, 5)).returncode == 0
    assert check(python, tmp_path, pair(METAL1, 0.4, 0.2, 0.21, 0.9)).returncode == 0


def test_metal3_beside_a_wide_line(python, tmp_path):
    result = check(python, tmp_path, pair(METAL3, 0.5, 0.2, 0.25, 3))
    assert result.returncode == 0
    assert margin(result, "M3.e") == pytest.approx(0.01, abs=1e-4)
    result = check(python, tmp_path, pair(METAL3, 0.5, 0.2, 0.23, 3))
    assert result.returncode == 1
    assert margin(result, "M3.e") == pytest.approx(-0.01, abs=1e-4)


def test_metal4_between_wide_plates(python, tmp_path):
    result = check(python, tmp_path, pair(METAL4, 12, 12, 0.61, 12))
    assert result.returncode == 0
    assert margin(result, "M4.f") == pytest.approx(0.01, abs=1e-4)
    result = check(python, tmp_path, pair(METAL4, 12, 12, 0.59, 12))
    assert result.returncode == 1
    assert margin(result, "M4.f") == pytest.approx(-0.01, abs=1e-4)
    assert margin(result, "M4.e") > 0


def test_topmetal2_beside_a_wide_line(python, tmp_path):
    result = check(python, tmp_path, pair(TOPMETAL2, 6, 2, 5.05, 60))
    assert result.returncode == 0
    assert margin(result, "TM2.bR") == pytest.approx(0.05, abs=1e-4)
    result = check(python, tmp_path, pair(TOPMETAL2, 6, 2, 4.95, 60))
    assert result.returncode == 1
    assert margin(result, "TM2.bR") == pytest.approx(-0.05, abs=1e-4)
    assert check(python, tmp_path, pair(TOPMETAL2, 6, 2, 4.95, 40)).returncode == 0


@pytest.mark.parametrize("close_first", [True, False])
def test_spacing_picks_the_closest_pair(python, tmp_path, close_first):
    close = [(layer, x1 + 20, y1, x2 + 20, y2) for layer, x1, y1, x2, y2 in pair(METAL2, 0.5, 0.2, 0.26, 4)]
    wider = pair(METAL2, 0.5, 0.2, 0.30, 4)
    result = check(python, tmp_path, close + wider if close_first else wider + close)
    assert result.returncode == 0
    assert margin(result, "M2.e") == pytest.approx(0.02, abs=1e-4)


# Inputs that must fail

def test_missing_file_fails(python, tmp_path):
    result = run_check(python, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "missing" in result.stderr


def test_garbled_file_fails(python, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run_check(python, path)
    assert result.returncode == 2
    assert "unreadable" in result.stderr


def test_missing_layer_fails(python, tmp_path):
    boxes = [box for box in FILLERS if box[0] != TOPMETAL2]
    result = check(python, tmp_path, boxes, fillers=False)
    assert result.returncode == 2
    assert "TopMetal2" in result.stderr
