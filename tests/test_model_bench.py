"""Model bench measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def step_record(fo, q, step=0.2e-6, level=1e-6, gain=1.0, step_time=20e-6, sample=10e-9, length=300e-6):
    """Exact step response of fo, Q and a DC gain, sampled as the model bench writes it."""
    time = np.arange(1, int(length / sample) + 1) * sample
    natural = 2 * math.pi * fo
    zeta = 1 / (2 * q)
    damped = natural * math.sqrt(1 - zeta ** 2)
    after = np.clip(time - step_time, 0, None)
    shape = 1 - np.exp(-zeta * natural * after) * (np.cos(damped * after)
                                                  + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    return time, gain * (level + step * shape)


# Step response

@pytest.mark.parametrize("fo, q", [(61e3, 2.0), (30.5e3, 2.0), (61e3, 1.0), (73e3, 4.0)])
def test_step_known_answer(fo, q):
    time, signal = step_record(fo, q)
    measured_fo, measured_q = model.step_fo_q(time, signal, 20e-6, 0.2e-6)
    assert measured_fo == pytest.approx(fo, rel=0.005)
    assert measured_q == pytest.approx(q, rel=0.01)


def test_step_down_gives_the_same_answer():
    time, signal = step_record(61e3, 2.0, step=-0.2e-6)
    measured_fo, measured_q = model.step_fo_q(time, signal, 20e-6, -0.2e-6)
    assert measured_fo == pytest.approx(61e3, rel=0.005)
    assert measured_q == pytest.approx(2.0, rel=0.01)


def test_inverted_output_fails():
    time, signal = step_record(61e3, 2.0, gain=-1.0)
    with pytest.raises(MeasureError, match="gain is not positive"):
        model.step_fo_q(time, signal, 20e-6, 0.2e-6)


def test_no_ringing_fails():
    time = np.arange(1, 30001) * 10e-9
    signal = 1e-6 + 0.2e-6 * (1 - np.exp(-np.clip(time - 20e-6, 0, None) / 5e-6))
    with pytest.raises(MeasureError):
        model.step_fo_q(time, signal, 20e-6, 0.2e-6)


def test_flat_record_fails():
    time = np.arange(1, 30001) * 10e-9
    with pytest.raises(MeasureError):
        model.step_fo_q(time, np.full(time.size, 1e-6), 20e-6, 0.2e-6)


def test_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model.read_record(tmp_path / "model_step.txt")
    with pytest.raises(MeasureError, match="unparsed|match"):
        model.read_record(CASES / "model_step_garbled.txt")


# Noise budget line

def test_density_parsed():
    assert model.parse_density("noise budget\noutput_density_a_rthz = 1.25e-12\n") == pytest.approx(1.25e-12)


@pytest.mark.parametrize("text", ["", "output_density_a_rthz = abc\n", "output_density_a_rthz = -1e-12\n",
                                  "output_density_a_rthz = 1e-12\noutput_density_a_rthz = 2e-12\n"])
def test_density_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        model.parse_density(text)


# Netlist and operating point

def test_capacitors_and_state_devices_found():
    body = model.subcircuit(model.netlist_lines(CASES / "model_netlist.spice"), "lpf_core")
    on_x1 = model.capacitors_on(body, "x1")
    assert sorted(name for name, *_ in on_x1) == ["Cw10", "X2"]
    on_x2 = model.capacitors_on(body, "x2", model.STATE_FOLLOWERS["x2"])
    assert [(name, other, first) for name, other, _, first in on_x2] == [("X6", "vlift", False)]
    assert "w=64.5u" in on_x2[0][2]
    assert sorted(name for name, *_ in model.capacitors_on(body, "x2")) == ["X6", "XCBX"]
    assert model.npn_instances(body, ("ccol", "b", "x1")) == ["x70", "x71"]


def test_state_node_with_only_followers_fails():
    body = model.subcircuit(model.netlist_lines(CASES / "model_netlist.spice"), "lpf_core")
    with pytest.raises(MeasureError, match="no capacitor"):
        model.capacitors_on(body, "x2", ("b5", "vlift"))


def test_missing_subcircuit_or_device_fails():
    lines = model.netlist_lines(CASES / "model_netlist.spice")
    with pytest.raises(MeasureError, match="no subcircuit"):
        model.subcircuit(lines, "ptat_bias")
    body = model.subcircuit(lines, "lpf_core")
    with pytest.raises(MeasureError, match="no npn13G2"):
        model.npn_instances(body, ("b5", "b5", "x2"))
    with pytest.raises(MeasureError, match="missing"):
        model.netlist_lines(CASES / "no_such_netlist.spice")


def test_collector_currents_summed():
    raw = model.read_raw(CASES / "model_core.raw")
    assert model.collector_current(raw, ["x70", "x71"]) == pytest.approx(0.99e-6)
    with pytest.raises(MeasureError, match="no collector current"):
        model.collector_current(raw, ["x72"])


def test_raw_garbled_or_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="unparsed"):
        model.read_raw(CASES / "model_core_garbled.raw")
    with pytest.raises(MeasureError, match="missing"):
        model.read_raw(tmp_path / "model_core.raw")
