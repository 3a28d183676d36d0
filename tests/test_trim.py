"""Trim search tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCY = np.logspace(3, 6, 301)


def lowpass(frequency, fo, q=2.0):
    s = 1j * np.asarray(frequency) / fo
    return 1 / (1 + s / q + s * s)


def write_ac(path, response, names=("frequency", "hout", "hout")):
    rows = [f"{f:.12e} {h.real:.12e} {h.imag:.12e}" for f, h in zip(FREQUENCY, response)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


# Codes

@pytest.mark.parametrize("code,bits,value", [(0, (0, 0, 0), 0), (1, (0, 0, 1), 1), (3, (0, 1, 1), 3),
                                             (4, (1, 0, 0), -4), (7, (1, 1, 1), -1)])
def test_code_bits_and_twos_complement(code, bits, value):
    print(f"code {code}: bits {bits}, step {value}")
    assert trim.code_bits(code) == bits
    assert trim.signed_value(code) == value
    assert trim.code_name(code) == "".join(map(str, bits))


@pytest.mark.parametrize("code", [-1, 8, "3", None])
def test_code_outside_three_bits(code):
    with pytest.raises(ValueError):
        trim.code_bits(code)


# fo from the ac record

@pytest.mark.parametrize("fo", [61e3, 30.5e3, 122e3])
def test_fo_from_ac_known_answer(tmp_path, fo):
    print(f"second-order response at {fo:g} Hz")
    write_ac(tmp_path / "ac.txt", lowpass(FREQUENCY, fo))
    assert trim.fo_from_ac(tmp_path / "ac.txt") == pytest.approx(fo / 1e3, rel=2e-3)


def test_fo_from_ac_missing(tmp_path):
    with pytest.raises(MeasureError):
        trim.fo_from_ac(tmp_path / "ac.txt")


def test_fo_from_ac_without_response_column(tmp_path):
    write_ac(tmp_path / "ac.txt", lowpass(FREQUENCY, 61e3), names=("frequency", "vout", "vout"))
    with pytest.raises(MeasureError):
        trim.fo_from_ac(tmp_path / "ac.txt")


def test_fo_from_ac_garbled(tmp_path):
    write_ac(tmp_path / "ac.txt", lowpass(FREQUENCY, 61e3))
    lines = (tmp_path / "ac.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        trim.fo_from_ac(tmp_path / "ac.txt")


def test_fo_from_ac_inverted_response(tmp_path):
    write_ac(tmp_path / "ac.txt", -lowpass(FREQUENCY, 61e3))
    with pytest.raises(MeasureError):
        trim.fo_from_ac(tmp_path / "ac.txt")


# Best code

SLOW_COLD = {4: 38.155, 5: 40.354, 6: 42.852, 7: 45.639, 0: 48.861, 1: 52.51, 2: 56.802, 3: 61.788}


def test_best_code_known_answer():
    code, error = trim.best_code(SLOW_COLD)
    print(f"slow_cold fo by code: best {trim.code_name(code)}, {error:.3f} %")
    assert code == 3
    assert error == pytest.approx(100 * 0.788 / 61, rel=1e-6)


def test_error_is_relative_to_61_khz():
    assert trim.fo_error_pct(48.861) == pytest.approx(19.9, abs=0.01)
    assert trim.fo_error_pct(73.2) == pytest.approx(20.0, abs=0.01)
    assert trim.fo_error_pct(30.5) == pytest.approx(50.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_code_in_either_order(order):
    fo = {0: 58.0, 1: 63.5}
    table = {code: fo[code] for code in order}
    assert trim.best_code(table)[0] == 1
    swapped = {code: fo[1 - code] for code in order}
    assert trim.best_code(swapped)[0] == 0


def test_best_code_tie_goes_to_the_smaller_step():
    assert trim.best_code({3: 64.0, 0: 58.0})[0] == 0
    assert trim.best_code({7: 58.0, 2: 64.0})[0] == 7


@pytest.mark.parametrize("table", [{}, {0: float("nan")}, {0: 59.0, 1: None}, {0: 59.0, 1: "63.5"},
                                   {0: -61.0}, {9: 61.0}])
def test_best_code_rejects_missing_or_garbled(table):
    with pytest.raises((MeasureError, ValueError)):
        trim.best_code(table)


# Trim pins in the fixture

def test_fixture_sets_the_code():
    text = trim.fixture(5)
    assert ".param trim_code=5" in text
    assert ".param trim_code=0" not in text
    assert "Etrim2 trim2_source 0 vdig 0 {floor(trim_code / 4)}" in text


def test_fixture_without_trim_code(tmp_path):
    text = (ROOT / "benches" / "fixture.spice").read_text().replace(".param trim_code=0", "")
    (tmp_path / "fixture.spice").write_text(text)
    with pytest.raises(MeasureError):
        trim.fixture(2, tmp_path / "fixture.spice")


# Live bias at the operating point

def test_live_io_in_microamps():
    assert trim.live_io_ua(1.0018e-6) == pytest.approx(1.0018)


@pytest.mark.parametrize("io", [0.0, -1e-6, 1e-9, float("nan")])
def test_dead_bias_fails(io):
    with pytest.raises(MeasureError):
        trim.live_io_ua(io)
