"""Offset spread script tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spread  # noqa: E402
from spread import SpreadError  # noqa: E402

CORE_SCHEMATIC = """\
.subckt lpf_core vssa vlift a afb b x1 h b5 x2 ccol c6
XQ1[1] b afb vlift vssa npn13G2 Nx=1 selft=0
XQ1[0] b afb vlift vssa npn13G2 Nx=1 selft=0
XQ7[0] x1 c4 vlift vssa npn13G2 Nx=1 selft=0
XC1[0] x1 vlift cap_cmim w=64.5u l=64.5u m=1
.ends
"""

CORE_EXTRACTED = """\
.subckt lpf_core vssa vlift a afb b x1 h b5 x2 ccol c6
X0 x1 vlift cap_cmim l=64.5u w=64.5u
X1 x1 c4 vlift vssa npn13G2 selft=0
X2 b afb vlift vssa npn13G2 selft=0
C0 b vssa 1.2e-16
X3 b afb vlift vssa npn13G2 selft=0
.ends
"""


def write_run(folder, index, text):
    log = folder / "spec" / "idle" / f"tt_sample_{index}" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_sample_offsets_need_every_run_log(tmp_path):
    write_run(tmp_path, 1, "offset_na = 12.5\n")
    (tmp_path / "spec" / "idle" / "tt_sample_2").mkdir()
    with pytest.raises(SpreadError):
        spread.sample_offsets(tmp_path, 2)


def test_core_devices_sorted_by_their_nets(tmp_path):
    print("two Q1 units and one Q7 unit in the extracted core, found by collector, base and emitter")
    (tmp_path / "core.spice").write_text(CORE_SCHEMATIC)
    sections = spread.core_sections(tmp_path / "core.spice")
    text, count = spread.quiet(CORE_EXTRACTED, "core Q1-Q6", lambda fields: spread.core_group(fields, sections))
    assert count == 2
    lines = text.splitlines()
    assert lines[1].endswith("cap_cmim l=64.5u w=64.5u mm_ok=0")
    assert lines[2].endswith("selft=0 mm_ok=0")
    assert lines[3].endswith("selft=0") and lines[5].endswith("selft=0")
    assert lines[4] == "C0 b vssa 1.2e-16"


def test_core_device_on_unknown_nets_fails(tmp_path):
    (tmp_path / "core.spice").write_text(CORE_SCHEMATIC)
    sections = spread.core_sections(tmp_path / "core.spice")
    with pytest.raises(SpreadError):
        spread.quiet("X9 h h m9 vssa npn13G2 selft=0\n", "core Q1-Q6", lambda fields: spread.core_group(fields, sections))


def test_bias_device_outside_every_section_fails():
    assert spread.bias_group("XMNX2B x2 vbnx x2_degen vssa sg13_hv_nmos w=20u l=5u".split()) == \
        "bias_sources x2 sinks and their reference"
    assert spread.bias_group("XRNX2[1] x2_degen vssa vssa rppd w=1u l=38.75u".split()) == \
        "bias_sources x2 sinks and their reference"
    with pytest.raises(SpreadError):
        spread.bias_group("XMNEW a b c vssa sg13_hv_nmos w=1u l=1u".split())


def test_statistics_known_answer():
    print("offsets -100, 0, 100 and 200 nA: mean 50, sample sigma 129.1")
    mean, sigma, low, high = spread.statistics([200.0, -100.0, 100.0, 0.0])
    assert mean == pytest.approx(50.0)
    assert sigma == pytest.approx(math.sqrt(50000 / 3))
    assert (low, high) == (-100.0, 200.0)


def test_sample_offsets_in_seed_order(tmp_path):
    write_run(tmp_path, 10, "idd_ua = 22.8\noffset_na = -273.5\n")
    write_run(tmp_path, 9, "offset_na = 360.75\nidd_ua = 22.1\n")
    assert spread.sample_offsets(tmp_path, 2) == [360.75, -273.5]


@pytest.mark.parametrize("text", ["idd_ua = 22.8\n", "offset_na = garbled\n", "offset_na = nan\n",
                                  "offset_na = 1\noffset_na = 2\n"])
def test_sample_offsets_refuse_missing_or_garbled_logs(tmp_path, text):
    write_run(tmp_path, 1, "offset_na = 12.5\n")
    write_run(tmp_path, 2, text)
    with pytest.raises(SpreadError):
        spread.sample_offsets(tmp_path, 2)
    with pytest.raises(SpreadError):
        spread.sample_offsets(tmp_path, 3)


def test_table_adds_group_sigmas_as_root_sum_of_squares():
    print("groups of sigma 30 and 40 nA add to 50 nA; the floor run is left out of the sum")
    results = {"all devices": [-50.0, 50.0], "core Q1-Q6": [-30 / math.sqrt(2), 30 / math.sqrt(2)],
               "vi_input": [40 / math.sqrt(2), -40 / math.sqrt(2)], "no device": [-5.7, -5.7]}
    text = spread.table(results)
    assert "Root sum of squares of the group sigmas: 50 nA, against 71 nA" in text
    assert [line.split()[0] for line in text.splitlines()[3:7]] == ["all", "core", "vi_input", "no"]
