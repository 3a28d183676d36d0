# Model THD measurement tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_thd  # noqa: E402


def tone(second, third, periods=8, points=256):
    phase = 2 * math.pi * periods * np.arange(periods * points) / (periods * points)
    return 1e-6 + 0.44e-6 * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase))


def test_known_second_harmonic():
    assert model_thd.thd_db(tone(0.01, 0.0), 8) == pytest.approx(-40.0, abs=0.01)


def test_two_harmonics_add_in_power():
    assert model_thd.thd_db(tone(0.03, 0.04), 8) == pytest.approx(20 * math.log10(0.05), abs=0.01)


def test_twice_the_harmonic_is_6_db_higher():
    assert model_thd.thd_db(tone(0.02, 0.0), 8) - model_thd.thd_db(tone(0.01, 0.0), 8) == pytest.approx(6.02, abs=0.01)


def test_wrong_period_count_misses_the_tone():
    with pytest.raises(model_thd.RecordError):
        model_thd.thd_db(np.ones(2048), 8)


def test_short_record_fails():
    with pytest.raises(model_thd.RecordError):
        model_thd.thd_db(tone(0.01, 0.0)[:64], 8)


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("1.0e-6\nnot-a-number\n")
    with pytest.raises(model_thd.RecordError):
        model_thd.read_record(record)


def test_missing_record_fails(tmp_path):
    with pytest.raises(model_thd.RecordError):
        model_thd.read_record(tmp_path / "absent.txt")
