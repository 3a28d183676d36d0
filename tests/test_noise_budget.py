"""Noise budget tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import budget as bench  # noqa: E402
import noise_budget as nb  # noqa: E402

IO = 1e-6
UT = 0.026
CAPACITANCE = 100e-12
M = 0.44
ILOTRA = (0.5, 1.0, 1.5)
PAPER = (1.5, 2.0, 4.0)


def core(coefficients, ut=UT):
    return nb.Core(*coefficients, IO, ut, CAPACITANCE)


def total_na(budget, frequency):
    return math.sqrt(nb.integrate(frequency, budget.psd(frequency))) * 1e9


# Averaged PSD against the seeded time-domain simulation

@pytest.mark.parametrize("coefficients, tone", [(ILOTRA, "10k"), (PAPER, "10k"), (PAPER, "fo")])
def test_averaged_psd_matches_time_domain(coefficients, tone):
    filter_core = core(coefficients)
    tone_hz = 10e3 if tone == "10k" else filter_core.fo
    print(f"simulating a={coefficients[0]} b={coefficients[1]} c={coefficients[2]} at m={M}, tone {tone_hz:.0f} Hz")
    worst, rows = nb.compare_time_domain(filter_core, IO, M, tone_hz, 2e3, 200e3, seed=1)
    print(f"worst band deviation {worst:.3f} dB over {len(rows)} bands")
    assert len(rows) >= 15
    assert worst < 1.0


def test_time_domain_sees_a_swapped_cross_term():
    filter_core = core(PAPER)
    tone_hz = filter_core.fo
    print("simulating the paper's set at fo, then comparing a budget with g2 of Q4 negated")
    frequency, simulated = nb.simulate_time_domain(filter_core, IO, M, tone_hz, 512, 13000, 2 ** 14, seed=1)
    inside = (frequency >= 2e3) & (frequency <= 200e3)
    right = nb.Budget(filter_core, IO, M, tone_hz)
    wrong = nb.Budget(filter_core, IO, M, tone_hz)
    q4 = next(source for source in wrong.sources if source.name == "Q4")
    q4.columns = (q4.columns[0], -q4.columns[1], q4.columns[2])
    good, _ = nb.worst_band_deviation(frequency[inside], right.psd(frequency[inside]), simulated[inside], 2e3, 200e3)
    bad, _ = nb.worst_band_deviation(frequency[inside], wrong.psd(frequency[inside]), simulated[inside], 2e3, 200e3)
    print(f"right {good:.2f} dB, swapped {bad:.2f} dB")
    assert good < 1.0
    assert bad > 1.5


# Known answers

def test_dc_density_of_core_shot_noise():
    # Sum of |g|^2 I/Io at DC for a = 0.5, b = 1, c = 1.5: Q1 to Q3, Q5, Q6 one each, Q7 1.5,
    # Q8 to Q10 2.25 each, Q4 |-1.5 + 0.5|^2 = 1, so 14.25 units of 2 q Io
    budget = nb.Budget(core(ILOTRA), IO, 0.0, 10e3)
    density = budget.psd(np.array([1e-3]))[0]
    assert density == pytest.approx(14.25 * 2 * nb.ELECTRON_CHARGE * IO, rel=1e-4)


def test_input_source_sees_the_signal_transfer():
    filter_core = core(ILOTRA)
    source = nb.Source("probe", "vi_input", 1e-24, {"input": 1.0})
    budget = nb.Budget(filter_core, IO, 0.0, 10e3, [source])
    low, peak = budget.source_psd(source, np.array([1e-3, filter_core.fo]))
    assert low == pytest.approx(1e-24, rel=1e-6)
    assert peak == pytest.approx(4e-24, rel=1e-6)


def test_common_bias_error_cancels_in_the_core_at_dc():
    filter_core = core(ILOTRA)
    currents = filter_core.nominal_port_currents(IO)
    core_ports = {port: value for port, value in currents.items() if port not in ("input", "output")}
    common = nb.Source("common", "ptat_bias", 1e-20, core_ports)
    budget = nb.Budget(filter_core, IO, 0.0, 10e3, [common])
    low, peak = budget.source_psd(common, np.array([1e-3, filter_core.fo]))
    assert low < 1e-9 * peak
    for port in core_ports:
        flipped = dict(core_ports, **{port: -core_ports[port]})
        source = nb.Source("flipped", "ptat_bias", 1e-20, flipped)
        assert nb.Budget(filter_core, IO, 0.0, 10e3, [source]).source_psd(source, np.array([1e-3]))[0] > 1e-3 * peak


def test_colored_source_follows_the_modulation_at_white_limit():
    filter_core = core(ILOTRA)
    colored = nb.Source("colored", "bias_sources", lambda frequency: np.full(np.shape(frequency), 1e-24), {"h": 1.0})
    white = nb.Source("white", "bias_sources", 1e-24, white=True,
                      columns=filter_core.port_columns(*filter_core.states(IO, M, 10e3))["h"])
    budget = nb.Budget(filter_core, IO, M, 10e3, [colored, white])
    frequency = np.array([1e3, 30e3, 100e3])
    assert budget.source_psd(colored, frequency) == pytest.approx(budget.source_psd(white, frequency), rel=1e-6)


# The paper's second-order example, section V

def test_paper_cross_term_under_modulation():
    # "nearly 7 dB" too much i4 power, and a PSD "10 dB too large", without the cross term
    filter_core = core(PAPER)
    budget = nb.Budget(filter_core, IO, M, filter_core.fo)
    cross_db = budget.cross_term_db(nb.band(1, 1e8, 20000))
    q4 = next(source for source in budget.sources if source.name == "Q4")
    low = np.array([10.0])
    psd_db = 10 * math.log10(budget.source_psd(q4, low, cross=False)[0] / budget.source_psd(q4, low)[0])
    print(f"paper set at m = {M} and fo: cross term {cross_db:.2f} dB, low-frequency PSD {psd_db:.2f} dB")
    assert 6.0 < cross_db < 7.0
    assert 9.0 < psd_db < 11.0


@pytest.mark.parametrize("coefficients, ratio", [(PAPER, 7.25 / 1.25), (ILOTRA, 3.5 / 2.0)])
def test_cross_term_at_rest_over_a_wide_band(coefficients, ratio):
    # At m = 0, without over with the cross term integrates to a closed form over all frequencies
    budget = nb.Budget(core(coefficients), IO, 0.0, 10e3)
    assert budget.cross_term_db(nb.band(1e-2, 1e9, 40000)) == pytest.approx(10 * math.log10(ratio), abs=0.02)


@pytest.mark.parametrize("coefficients, expected_na", [(PAPER, 1.87), (ILOTRA, 0.97)])
def test_core_shot_noise_at_typical(coefficients, expected_na):
    frequency = nb.band()
    budget = nb.Budget(core(coefficients, ut=nb.BOLTZMANN * 300.15 / nb.ELECTRON_CHARGE), IO, 0.0, 10e3)
    assert total_na(budget, frequency) == pytest.approx(expected_na, rel=0.01)


def test_state_through_zero_is_refused():
    filter_core = core(ILOTRA)
    with pytest.raises(nb.BudgetError, match="x1 falls"):
        nb.Budget(filter_core, IO, M, filter_core.fo)


# Measurement helpers

def test_worst_band_deviation_in_both_orders():
    frequency = np.geomspace(10, 1e5, 400)
    measured = np.ones_like(frequency)
    for first, second in ((2.0, -3.0), (-3.0, 2.0)):
        modelled = np.where(frequency < 1e3, 10 ** (first / 10), 10 ** (second / 10))
        worst, _ = nb.worst_band_deviation(frequency, modelled, measured, 10, 1e5)
        assert worst == pytest.approx(3.0, abs=1e-9)


def test_worst_band_deviation_refuses_bad_input():
    frequency = np.geomspace(10, 1e5, 50)
    with pytest.raises(nb.BudgetError):
        nb.worst_band_deviation(frequency, np.ones(49), np.ones(50), 10, 1e5)
    with pytest.raises(nb.BudgetError):
        nb.worst_band_deviation(frequency, np.zeros(50), np.ones(50), 10, 1e5)
    with pytest.raises(nb.BudgetError):
        nb.worst_band_deviation(frequency, np.ones(50), np.ones(50), 1e6, 1e7)


def test_error_db_in_both_orders():
    assert nb.error_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert nb.error_db(1.0, 2.0) == pytest.approx(6.0206, abs=1e-4)
    for bad in ((0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)):
        with pytest.raises(nb.BudgetError):
            nb.error_db(*bad)


def test_read_raw_known_values():
    total = bench.read_raw(CASES / "raw_total.raw")
    assert bench.pick(total, "onoise_total", "raw_total.raw")[0] == pytest.approx(1.25e-9)
    transfer = bench.read_raw(CASES / "raw_ac.raw")
    values = bench.pick(transfer, "i(vsense)", "raw_ac.raw")
    assert values[0] == pytest.approx(3e-6 - 4e-6j)
    assert abs(values[1]) == pytest.approx(math.sqrt(5) * 1e-6)


@pytest.mark.parametrize("name", ["raw_garbled.raw", "raw_truncated.raw", "missing.raw", "budget_garbled.toml"])
def test_read_raw_refuses_bad_files(name):
    with pytest.raises(bench.BenchError):
        bench.read_raw(CASES / name)


def test_pick_refuses_a_missing_vector():
    with pytest.raises(bench.BenchError, match="no vector"):
        bench.pick(bench.read_raw(CASES / "raw_total.raw"), "onoise_spectrum", "raw_total.raw")


def test_capacitor_deck_keeps_only_capacitors(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "core_capacitors.spice"))
    deck = bench.capacitor_deck()
    assert "npn13G2" not in deck
    assert deck.count("cap_cmim") == 2 and "Cw1 x1 c4" in deck
    assert "xcap_x1 0 0 0 0 0 drive_x1 0 0 0 0 0 core_capacitors" in deck
    assert "xcap_x2 0 0 0 0 0 0 0 0 drive_x2 0 0 core_capacitors" in deck
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "no_core.spice"))
    with pytest.raises(bench.BenchError, match="no lpf_core"):
        bench.capacitor_deck()


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_DIR"):
        bench.main()


# Parameter file and command line

def test_parameter_file_of_the_project_reads():
    parameters = nb.read_parameters(nb.DEFAULT_PARAMETERS)
    assert parameters["core"]["c"] == 1.5
    assert {source["block"] for source in parameters["sources"]} == {"vi_input", "out_mirror", "bias_sources", "ptat_bias"}


@pytest.mark.parametrize("name, message", [
    ("missing.toml", "cannot read"),
    ("budget_garbled.toml", "not valid TOML"),
    ("budget_missing_capacitance.toml", "no capacitance"),
    ("budget_text_number.toml", "not a number"),
    ("budget_unknown_port.toml", "needs ports"),
])
def test_bad_parameter_file_fails(name, message):
    with pytest.raises(nb.BudgetError, match=message):
        nb.read_parameters(CASES / name)
    result = subprocess.run([sys.executable, str(ROOT / "model/noise_budget.py"), "--parameters", str(CASES / name),
                             "density", "--io", "1e-6", "--ut", "0.026", "--capacitance", "1e-10"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert "output_density_a_rthz" not in result.stdout


def test_density_command_prints_an_estimate():
    command = [sys.executable, str(ROOT / "model/noise_budget.py"), "--parameters", str(CASES / "budget_core_only.toml"),
               "density", "--io", "1e-6", "--ut", "0.026", "--capacitance", "1e-10"]
    result = subprocess.run(command, capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    name, value = lines[0].split(" = ")
    assert name == "output_density_a_rthz"
    # Core shot noise alone at fo/100 is the DC figure of test_dc_density_of_core_shot_noise
    assert float(value) == pytest.approx(math.sqrt(14.25 * 2 * nb.ELECTRON_CHARGE * IO), rel=0.01)
    assert "estimate" in lines[1]
    doubled = subprocess.run(command[:-6] + ["--io", "2e-6", "--ut", "0.026", "--capacitance", "1e-10"],
                             capture_output=True, text=True, check=True)
    assert float(doubled.stdout.split()[2]) == pytest.approx(float(value) * math.sqrt(2), rel=0.01)
