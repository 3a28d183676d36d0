"""Ramp start tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ramp_start  # noqa: E402

STATE = "* Intermediate Transient Solution\n.ic v(vdda) = 2.5\n.ic v(xfilter.vlift) = 0.29045\n"
DECK = "title\nVdd vdda 0 2.5\n.control\nop\n.endc\n.param vdd=2.5\n.param start_lines=2.0\n.end\n"


def test_ic_lines_become_nodesets():
    text = ramp_start.nodesets(STATE)
    assert text == ".nodeset v(vdda) = 2.5\n.nodeset v(xfilter.vlift) = 0.29045\n"


def test_a_state_without_ic_lines_fails():
    with pytest.raises(ValueError):
        ramp_start.nodesets("* nothing written\n")


def test_the_copy_starts_from_the_state():
    text = ramp_start.started_deck(DECK, "ramp_end.nodeset")
    assert ".param start_lines=3\n" in text and "start_lines=2" not in text
    assert text.endswith(".include ramp_end.nodeset\n.end\n")
    assert text.count(".include") == 1


def test_a_deck_without_the_start_parameter_fails():
    with pytest.raises(ValueError):
        ramp_start.started_deck(DECK.replace(".param start_lines=2.0\n", ""), "ramp_end.nodeset")


def test_a_deck_without_end_fails():
    with pytest.raises(ValueError):
        ramp_start.started_deck(DECK.replace(".end\n", ""), "ramp_end.nodeset")


def test_main_writes_both_files(tmp_path):
    (tmp_path / "ramp_end.ic").write_text(STATE)
    (tmp_path / "run.sp").write_text(DECK)
    assert ramp_start.main(tmp_path) == 0
    assert (tmp_path / "ramp_end.nodeset").read_text().startswith(".nodeset v(vdda)")
    assert "start_lines=3" in (tmp_path / "ramp_started.sp").read_text()


def test_main_without_the_state_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(OSError):
        ramp_start.main(tmp_path)
