"""Datasheet plot input tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_curve_takes_the_first_two_columns():
    frequency, psd = datasheet_plots.read_curve(CASES / "noise_budget_psd.txt", "noise budget PSD")
    print(f"{len(frequency)} budget points")
    assert list(frequency) == [1.0, 10.0, 100.0]
    assert list(psd) == [2.5e-21, 1e-22, 4e-24]


def test_garbled_curve_fails():
    with pytest.raises(MeasureError):
        datasheet_plots.read_curve(CASES / "noise_budget_psd_garbled.txt", "noise budget PSD")


@pytest.mark.parametrize("text", ["", "# only a comment\n", "1 2\n", "1 2\n1 3\n", "10 2\n1 3\n", "1 2\n10 nan\n",
                                  "1\n10\n"])
def test_short_or_disordered_curve_fails(tmp_path, text):
    (tmp_path / "curve.txt").write_text(text)
    with pytest.raises(MeasureError):
        datasheet_plots.read_curve(tmp_path / "curve.txt", "model THD")


def test_missing_overlay_fails_before_any_run(tmp_path):
    for plot in ("noise", "thd_frequency"):
        assert datasheet_plots.main([plot, "--budget", str(tmp_path / "psd.txt"),
                                     "--model", str(tmp_path / "thd.txt")]) == 1
