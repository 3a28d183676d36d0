"""Bench measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def lowpass(frequency, fo, q, gain=1.0):
    s = 1j * np.asarray(frequency) / fo
    return gain / (1 + s / q + s * s)


def write_table(path, columns):
    """Write columns as ngspice wrdata does; a complex column becomes two of one name."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(f"{value:.12e}" for value in row) for row in np.array(data).T]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def probe_runs(ratio, loading=0.3 + 0.1j, input_admittance=2e-6):
    """Probe voltages and current that a unilateral loop of this return ratio gives."""
    ratio = np.asarray(ratio, dtype=complex)
    forward = -ratio * (1 + loading)
    output_impedance = loading / input_admittance
    v_voltage_run = 1 / (forward - 1 - loading)
    i_voltage_run = input_admittance * v_voltage_run
    v_current_run = output_impedance / (1 - forward + loading)
    return v_voltage_run, i_voltage_run, v_current_run


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * np.asarray(frequency)
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def two_pole_margin(dc_gain, pole1, pole2):
    grid = np.logspace(0, 10, 200001)
    magnitude = np.abs(two_pole(grid, dc_gain, pole1, pole2))
    crossing = grid[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


FREQUENCY = np.logspace(3, 7, 401)
LOOP_FREQUENCY = np.logspace(0, 9, 901)


# Cutoff and Q

@pytest.mark.parametrize("fo,q", [(61e3, 2.0), (30.5e3, 2.0), (61e3, 1.0), (45e3, 4.0)])
def test_cutoff_and_q_known_answer(fo, q):
    print(f"second-order response fo {fo:g} Hz, Q {q}")
    found_fo, found_q = measure.cutoff_and_q(FREQUENCY, lowpass(FREQUENCY, fo, q))
    assert found_fo == pytest.approx(fo, rel=2e-3)
    assert found_q == pytest.approx(q, rel=5e-3)


def test_cutoff_ignores_dc_gain():
    found_fo, found_q = measure.cutoff_and_q(FREQUENCY, lowpass(FREQUENCY, 61e3, 2.0, gain=0.8))
    assert found_q == pytest.approx(2.0, rel=2e-3)


def test_cutoff_rejects_inverted_gain():
    with pytest.raises(MeasureError):
        measure.cutoff_and_q(FREQUENCY, -lowpass(FREQUENCY, 61e3, 2.0))


def test_cutoff_rejects_sweep_that_stops_short():
    frequency = np.logspace(2, 4, 50)
    with pytest.raises(MeasureError):
        measure.cutoff_and_q(frequency, lowpass(frequency, 61e3, 2.0))


# Stopband

STOPBAND_FREQUENCY = np.logspace(3, 8, 501)


def resonance(frequency, centre, level_db, q=2.0):
    """Band-pass of peak gain level_db at centre."""
    s = 1j * np.asarray(frequency) / centre
    return 10 ** (level_db / 20) * (s / q) / (1 + s / q + s * s)


def test_stopband_of_a_plain_lowpass_is_its_lower_edge():
    expected = 20 * math.log10(abs(lowpass(3e6, 61e3, 2.0)))
    print(f"second-order response: {expected:.2f} dB at 3 MHz")
    found = measure.stopband_db(STOPBAND_FREQUENCY, lowpass(STOPBAND_FREQUENCY, 61e3, 2.0))
    assert found == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("level", [-45.0, -60.0])
def test_stopband_known_answer(level):
    print(f"feedthrough peak of {level} dB at 10 MHz")
    response = lowpass(STOPBAND_FREQUENCY, 10e3, 2.0, gain=0.5) + resonance(STOPBAND_FREQUENCY, 10e6, level + 20 * math.log10(0.5))
    assert measure.stopband_db(STOPBAND_FREQUENCY, response) == pytest.approx(level, abs=0.2)


@pytest.mark.parametrize("first,second", [(-50.0, -46.0), (-46.0, -50.0)])
def test_stopband_takes_the_larger_peak_in_either_order(first, second):
    print(f"peaks of {first} dB at 4 MHz and {second} dB at 20 MHz")
    response = (lowpass(STOPBAND_FREQUENCY, 10e3, 2.0) + resonance(STOPBAND_FREQUENCY, 4e6, first, q=8)
                + resonance(STOPBAND_FREQUENCY, 20e6, second, q=8))
    assert measure.stopband_db(STOPBAND_FREQUENCY, response) == pytest.approx(max(first, second), abs=0.2)


def test_stopband_ignores_peaks_outside_the_band():
    response = (lowpass(STOPBAND_FREQUENCY, 10e3, 2.0) + resonance(STOPBAND_FREQUENCY, 10e6, -60.0)
                + resonance(STOPBAND_FREQUENCY, 1e6, -30.0, q=40) + resonance(STOPBAND_FREQUENCY, 80e6, -30.0, q=40))
    assert measure.stopband_db(STOPBAND_FREQUENCY, response) == pytest.approx(-60.0, abs=0.3)


def test_stopband_rejects_a_sweep_that_stops_short():
    frequency = np.logspace(3, 6, 301)
    with pytest.raises(MeasureError):
        measure.stopband_db(frequency, lowpass(frequency, 61e3, 2.0))


def test_stopband_rejects_a_zero_gain_at_dc():
    response = lowpass(STOPBAND_FREQUENCY, 61e3, 2.0)
    response[0] = 0
    with pytest.raises(MeasureError):
        measure.stopband_db(STOPBAND_FREQUENCY, response)


def test_ac_figures(tmp_path):
    response = lowpass(STOPBAND_FREQUENCY, 61e3, 2.0, gain=2e-6) + resonance(STOPBAND_FREQUENCY, 10e6, -44.0 + 20 * math.log10(2e-6))
    write_table(tmp_path / "ac.txt", {"frequency": STOPBAND_FREQUENCY, "hout": response})
    figures = measure.bench_ac(tmp_path)
    assert figures["fo_khz"] == pytest.approx(61.0, rel=5e-3)
    assert figures["q"] == pytest.approx(2.0, rel=1e-2)
    assert figures["stopband_db"] == pytest.approx(-44.0, abs=0.2)


def test_ac_fails_on_a_garbled_table(tmp_path):
    write_table(tmp_path / "ac.txt", {"frequency": STOPBAND_FREQUENCY, "hout": lowpass(STOPBAND_FREQUENCY, 61e3, 2.0)})
    lines = (tmp_path / "ac.txt").read_text().splitlines()
    lines[400] = lines[400].rsplit(" ", 1)[0] + " garbled"
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.bench_ac(tmp_path)


# Tones and distortion

def tone_record(amplitude, second, third=0.0, dc=1e-6, frequency=10e3, periods=8):
    time = np.linspace(0, periods / frequency, 20000)
    phase = 2 * math.pi * frequency * time
    signal = dc + amplitude * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase))
    return time, signal


def test_tone_amplitude_and_dc():
    time, signal = tone_record(0.44e-6, 0.0)
    dc, amplitudes = measure.tone_amplitudes(time, signal, 10e3, 5)
    assert dc == pytest.approx(1e-6, rel=1e-3)
    assert amplitudes[0] == pytest.approx(0.44e-6, rel=1e-3)


@pytest.mark.parametrize("second,third,expected", [(0.01, 0.0, -40.0), (0.0, 0.001, -60.0), (0.01, 0.01, -36.99)])
def test_thd_known_answer(second, third, expected):
    print(f"tone with second {second} and third {third}")
    time, signal = tone_record(0.44e-6, second, third)
    dc, amplitudes = measure.tone_amplitudes(time, signal, 10e3, 5)
    assert measure.thd_db(amplitudes) == pytest.approx(expected, abs=0.1)


def test_tone_record_too_short():
    time, signal = tone_record(0.44e-6, 0.0, periods=3)
    with pytest.raises(MeasureError):
        measure.tone_amplitudes(time, signal, 10e3, 5)


# Loop gain from the probe runs

@pytest.mark.parametrize("dc_gain,pole1,pole2", [(1000, 1e3, 1e6), (1000, 1e3, 3e5), (300, 1e4, 4e6)])
def test_return_ratio_recovers_margin(dc_gain, pole1, pole2):
    ratio = two_pole(LOOP_FREQUENCY, dc_gain, pole1, pole2)
    margin, crossing = measure.phase_margin(LOOP_FREQUENCY, measure.return_ratio(*probe_runs(ratio)))
    expected = two_pole_margin(dc_gain, pole1, pole2)
    print(f"two-pole loop: margin {margin:.2f} deg, expected {expected:.2f} deg")
    assert margin == pytest.approx(expected, abs=0.5)


def test_positive_feedback_has_negative_margin():
    ratio = -two_pole(LOOP_FREQUENCY, 1000, 1e3, 1e6)
    margin, crossing = measure.phase_margin(LOOP_FREQUENCY, measure.return_ratio(*probe_runs(ratio)))
    assert margin == pytest.approx(two_pole_margin(1000, 1e3, 1e6) - 180, abs=0.5)


def test_margin_of_loop_unstable_below_crossing():
    ratio = two_pole(LOOP_FREQUENCY, 1000, 1e3, 1e6) * (1j * LOOP_FREQUENCY - 10) / (1j * LOOP_FREQUENCY + 10)
    margin, crossing = measure.phase_margin(LOOP_FREQUENCY, ratio)
    assert margin == pytest.approx(two_pole_margin(1000, 1e3, 1e6), abs=0.5)


def test_margin_beyond_ninety_degrees_of_lag():
    ratio = two_pole(LOOP_FREQUENCY, 1000, 1e3, 1e6) / (1 + 1j * LOOP_FREQUENCY / 5e5) ** 2
    grid = np.logspace(0, 9, 900001)
    full = two_pole(grid, 1000, 1e3, 1e6) / (1 + 1j * grid / 5e5) ** 2
    crossing = grid[np.argmin(np.abs(np.abs(full) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6) + 2 * math.atan(crossing / 5e5))
    margin, found = measure.phase_margin(LOOP_FREQUENCY, ratio)
    print(f"four-pole loop: margin {margin:.2f} deg, expected {expected:.2f} deg")
    assert margin == pytest.approx(expected, abs=1.0)


def test_margin_needs_a_crossing():
    ratio = two_pole(LOOP_FREQUENCY, 1e12, 1.0, 1e10)
    with pytest.raises(MeasureError):
        measure.phase_margin(LOOP_FREQUENCY, ratio)


def test_peak_gain_of_positive_loop():
    ratio = 0.3 / (1 + 1j * LOOP_FREQUENCY / 1e5)
    assert measure.peak_gain_db(measure.return_ratio(*probe_runs(ratio))) == pytest.approx(20 * math.log10(0.3), abs=0.01)


# Files and bench figures

def test_read_table_pairs_complex_columns(tmp_path):
    write_table(tmp_path / "t.txt", {"frequency": [1.0, 2.0], "h": np.array([1 + 2j, 3 - 4j])})
    table = measure.read_table(tmp_path / "t.txt")
    assert table["h"][1] == 3 - 4j


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_read_table_garbled(tmp_path):
    (tmp_path / "t.txt").write_text("frequency h\n1.0 2.0\n2.0 nonsense\n")
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "t.txt")


def write_loop(folder, stem, ratio):
    v1, i1, v2 = probe_runs(ratio)
    write_table(folder / f"{stem}_voltage.txt", {"frequency": LOOP_FREQUENCY, "vy": v1, "iprobe": i1})
    write_table(folder / f"{stem}_current.txt", {"frequency": LOOP_FREQUENCY, "vy": v2})


@pytest.mark.parametrize("follower,lift", [((1000, 1e3, 3e5), (1000, 1e3, 1e7)), ((1000, 1e3, 1e7), (1000, 1e3, 3e5))])
def test_loops_picks_the_smaller_margin(tmp_path, follower, lift):
    write_loop(tmp_path, "follower", two_pole(LOOP_FREQUENCY, *follower))
    write_loop(tmp_path, "lift", two_pole(LOOP_FREQUENCY, *lift))
    expected = two_pole_margin(1000, 1e3, 3e5)
    assert measure.bench_loops(tmp_path)["pm_min_deg"] == pytest.approx(expected, abs=0.5)


def test_loops_fails_without_the_lift_run(tmp_path):
    write_loop(tmp_path, "follower", two_pole(LOOP_FREQUENCY, 1000, 1e3, 3e5))
    with pytest.raises(MeasureError):
        measure.bench_loops(tmp_path)


def write_sine(folder, vpeak, second=0.005, gain=1.02, modulation=0.44, probes=None, tone=10e3):
    (folder / "sine_transfer.txt").write_text("level slope\n1e-6 2e-6\n")
    time, signal = tone_record(gain * 2e-6 * vpeak, second, frequency=tone, periods=8 * tone / 10e3)
    if probes is None:
        probes = {name: 0.8 + 0 * time for name in measure.NPN_PROBES}
        probes["vce_q1"] = 1.0 + 0 * time
        probes["vce_q2"] = 1.3 + 0.01 * np.sin(time * 1e5)
        probes["vce_q8"] = 0.45 - 0.02 * np.sin(time * 1e5)
    write_table(folder / "sine.txt", {"time": time, "iload": signal, **probes})
    (folder / "sine_vpeak.txt").write_text(f"vpeak\n{vpeak}\n")
    (folder / "sine_modulation.txt").write_text(f"modulation\n{modulation}\n")
    (folder / "sine_tone.txt").write_text(f"tone\n{tone:g}\n")


def test_sine_figures(tmp_path):
    write_sine(tmp_path, 0.22)
    figures = measure.bench_sine(tmp_path)
    assert figures["gain_10k"] == pytest.approx(1.02, rel=2e-3)
    assert figures["thd_db"] == pytest.approx(20 * math.log10(0.005), abs=0.1)
    assert figures["vce_max_v"] == pytest.approx(1.31, abs=1e-3)
    assert figures["vce_min_v"] == pytest.approx(0.43, abs=1e-3)


def test_sine_rejects_wrong_modulation(tmp_path):
    write_sine(tmp_path, 0.11)
    with pytest.raises(MeasureError):
        measure.bench_sine(tmp_path)


def test_sine_takes_modulation_from_the_deck(tmp_path):
    print("tone at m = 1 with the deck's modulation file saying 1")
    write_sine(tmp_path, 0.5, modulation=1)
    assert measure.bench_sine(tmp_path)["gain_10k"] == pytest.approx(1.02, rel=2e-3)
    (tmp_path / "sine_modulation.txt").write_text("modulation\n0.44\n")
    with pytest.raises(MeasureError):
        measure.bench_sine(tmp_path)


@pytest.mark.parametrize("text", [None, "modulation\n", "modulation\nnan\n", "other\n0.44\n", "modulation\n-0.44\n"])
def test_sine_needs_the_modulation_file(tmp_path, text):
    write_sine(tmp_path, 0.22)
    if text is None:
        (tmp_path / "sine_modulation.txt").unlink()
    else:
        (tmp_path / "sine_modulation.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.bench_sine(tmp_path)


def test_sine_takes_the_tone_from_the_deck(tmp_path):
    print("second harmonic of a 60 kHz tone at -46 dB")
    write_sine(tmp_path, 0.22, tone=60e3)
    assert measure.bench_sine(tmp_path)["thd_db"] == pytest.approx(20 * math.log10(0.005), abs=0.1)
    (tmp_path / "sine_tone.txt").write_text("tone\n30000\n")
    assert measure.bench_sine(tmp_path)["thd_db"] > -20


@pytest.mark.parametrize("text", [None, "tone\n", "tone\nnan\n", "frequency\n10000\n", "tone\n-10000\n"])
def test_sine_needs_the_tone_file(tmp_path, text):
    write_sine(tmp_path, 0.22)
    if text is None:
        (tmp_path / "sine_tone.txt").unlink()
    else:
        (tmp_path / "sine_tone.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.bench_sine(tmp_path)


@pytest.mark.parametrize("order", [("vce_q3", "vce_bias_qcc"), ("vce_bias_qcc", "vce_q3")])
def test_vce_extremes_pick_the_worst_in_either_order(order):
    print(f"low probe {order[0]}, high probe {order[1]}")
    time = np.linspace(0, 1e-4, 1001)
    record = {name: 0.6 + 0 * time for name in measure.NPN_PROBES}
    record[order[0]] = 0.35 + 0.05 * np.sin(time * 1e5)
    record[order[1]] = 1.2 + 0.1 * np.cos(time * 1e5)
    lowest, highest = measure.vce_extremes(record)
    assert lowest == pytest.approx(0.30, abs=1e-3)
    assert highest == pytest.approx(1.30, abs=1e-3)


def test_vce_extremes_count_an_unlisted_probe():
    record = {name: 0.5 * np.ones(10) for name in measure.NPN_PROBES}
    record["vce_extra"] = 1.6 * np.ones(10)
    assert measure.vce_extremes(record) == (pytest.approx(0.5), pytest.approx(1.6))


def test_vce_extremes_keep_the_sign():
    record = {name: 0.5 * np.ones(10) for name in measure.NPN_PROBES}
    record["vce_q8"] = np.linspace(0.4, -0.1, 10)
    assert measure.vce_extremes(record)[0] == pytest.approx(-0.1)


@pytest.mark.parametrize("probe", ["vce_bias_qcc", "vce_bias_qcr", "vce_q8"])
def test_sine_fails_without_a_probe(tmp_path, probe):
    write_sine(tmp_path, 0.22)
    time = measure.read_table(tmp_path / "sine.txt")["time"]
    probes = {name: 0.8 + 0 * time for name in measure.NPN_PROBES if name != probe}
    write_sine(tmp_path, 0.22, probes=probes)
    with pytest.raises(MeasureError):
        measure.bench_sine(tmp_path)


def test_sine_fails_on_a_garbled_probe(tmp_path):
    write_sine(tmp_path, 0.22)
    lines = (tmp_path / "sine.txt").read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " garbled"
    (tmp_path / "sine.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.bench_sine(tmp_path)


def test_main_fails_on_missing_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "ac"]) == 1
    assert measure.main(["measure.py", "nonsense"]) == 2


# Start-up time

def test_settle_time_of_exponential():
    time = np.linspace(0, 100e-6, 10001)
    bias = 0.054 * (1 - np.exp(-time / 5e-6))
    assert measure.settle_time(time, bias, 0.9 * 0.054) == pytest.approx(5e-6 * math.log(10), rel=1e-3)


def test_settle_time_takes_the_last_crossing():
    time = np.linspace(0, 100e-6, 10001)
    bias = np.where(time < 10e-6, time / 10e-6, np.where(time < 30e-6, 0.5, 1.0))
    assert measure.settle_time(time, bias, 0.9) == pytest.approx(30e-6, abs=2e-8)


def test_settle_time_never_reached():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, 0.5 * np.ones_like(time), 0.9)


def write_startup(folder, live="0.054 1.0e-6", bias_delay=5e-6, output_delay=8e-6, npn=None):
    time = np.linspace(0, 100e-6, 10001)
    (folder / "startup_live.txt").write_text(f"live live_output\n{live}\n")
    bias = 0.054 * (1 - np.exp(-time / bias_delay))
    output = np.where(time < 20e-6, -5e-6, 1.0e-6 * (1 - np.exp(-(time - 20e-6) / output_delay)))
    write_table(folder / "startup.txt", {"time": time, "bias": bias, "output": output})
    write_startup_npn(folder, time, npn or {})


def write_startup_npn(folder, time, events, live_vbe=0.6):
    """Every probe at 0.8 V of VCE and its live VBE from 20 us; events {probe: (VCE, VBE, start, end)}."""
    columns = {"time": time}
    for probe, base_probe in zip(measure.NPN_PROBES, measure.NPN_BASE_PROBES):
        columns[probe] = np.where(time < 20e-6, 2.7, 0.8)
        columns[base_probe] = np.where(time < 20e-6, 0.0, live_vbe)
    for probe, (vce, vbe, start, end) in events.items():
        inside = (time >= start) & (time <= end)
        columns[probe] = np.where(inside, vce, columns[probe])
        columns["vbe_" + probe[len("vce_"):]] = np.where(inside, vbe, columns["vbe_" + probe[len("vce_"):]])
    write_table(folder / "startup_npn.txt", columns)
    names = " ".join(measure.NPN_BASE_PROBES)
    values = " ".join(f"{live_vbe}" for name in measure.NPN_BASE_PROBES)
    (folder / "startup_live_vbe.txt").write_text(f"{names}\n{values}\n")


def test_startup_rejects_a_dead_operating_point(tmp_path):
    write_startup(tmp_path, live="1e-4 1.0e-6")
    with pytest.raises(MeasureError):
        measure.bench_startup(tmp_path)


def test_startup_rejects_a_dead_output(tmp_path):
    write_startup(tmp_path, live="0.054 -2e-9")
    with pytest.raises(MeasureError):
        measure.bench_startup(tmp_path)


def test_startup_figure(tmp_path):
    write_startup(tmp_path)
    figures = measure.bench_startup(tmp_path)
    assert figures["t90_us"] == pytest.approx(11.51, abs=0.02)
    assert figures["output_t90_us"] == pytest.approx(20 + 8 * math.log(10), abs=0.02)


def test_startup_output_never_reached(tmp_path):
    write_startup(tmp_path, live="0.054 1.2e-6")
    with pytest.raises(MeasureError):
        measure.bench_startup(tmp_path)


@pytest.mark.parametrize("text", ["live\n0.054\n", "live live_output\n0.054 garbled\n"])
def test_startup_needs_both_live_values(tmp_path, text):
    write_startup(tmp_path)
    (tmp_path / "startup_live.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.bench_startup(tmp_path)


def test_startup_fails_without_the_output_column(tmp_path):
    write_startup(tmp_path)
    record = measure.read_table(tmp_path / "startup.txt")
    write_table(tmp_path / "startup.txt", {"time": record["time"], "bias": record["bias"]})
    with pytest.raises(MeasureError):
        measure.bench_startup(tmp_path)


# npn13G2 VCE while conducting after a supply ramp

def test_startup_vce_counts_only_conducting_samples(tmp_path):
    print("QCC at 1.9 V with VBE 50 mV under its live value, then at 2.4 V with VBE 70 mV under it")
    write_startup(tmp_path, npn={"vce_bias_qcc": (1.9, 0.55, 21e-6, 22e-6)})
    figures = measure.bench_startup(tmp_path)
    assert figures["vce_ramp_max_v"] == pytest.approx(1.9)
    write_startup(tmp_path, npn={"vce_bias_qcc": (2.4, 0.53, 21e-6, 22e-6)})
    assert measure.bench_startup(tmp_path)["vce_ramp_max_v"] == pytest.approx(0.8)


def test_startup_vce_ignores_the_supply_before_the_device_conducts(tmp_path):
    print("every probe at 2.7 V of VCE with VBE at 0 before 20 us")
    write_startup(tmp_path)
    assert measure.bench_startup(tmp_path)["vce_ramp_max_v"] == pytest.approx(0.8)


@pytest.mark.parametrize("order", [("vce_q3", "vce_bias_qcc"), ("vce_bias_qcc", "vce_q3")])
def test_startup_vce_picks_the_highest_in_either_order(tmp_path, order):
    print(f"{order[0]} reaches 1.3 V, {order[1]} 1.7 V, both while conducting")
    write_startup(tmp_path, npn={order[0]: (1.3, 0.6, 25e-6, 26e-6), order[1]: (1.7, 0.62, 30e-6, 31e-6)})
    assert measure.bench_startup(tmp_path)["vce_ramp_max_v"] == pytest.approx(1.7)
    record = measure.read_table(tmp_path / "startup_npn.txt")
    live = dict.fromkeys(measure.NPN_BASE_PROBES, 0.6)
    highest = measure.conducting_vce(record, live)
    assert highest[order[1]][0] == pytest.approx(1.7)
    assert highest[order[1]][1] == pytest.approx(30e-6, abs=1e-8)
    assert highest[order[0]][0] == pytest.approx(1.3)


def test_startup_vce_needs_every_device_live_at_the_end(tmp_path):
    write_startup(tmp_path, npn={"vce_q8": (0.8, 0.2, 90e-6, 100e-6)})
    with pytest.raises(MeasureError):
        measure.bench_startup(tmp_path)


@pytest.mark.parametrize("probe", ["vce_bias_qcc", "vbe_bias_qcc", "vbe_q1"])
def test_startup_vce_fails_without_a_probe(tmp_path, probe):
    write_startup(tmp_path)
    record = measure.read_table(tmp_path / "startup_npn.txt")
    del record[probe]
    write_table(tmp_path / "startup_npn.txt", record)
    with pytest.raises(MeasureError):
        measure.bench_startup(tmp_path)


@pytest.mark.parametrize("text", [None, "", "vbe_q1\n0.6\n", "NAMES\n" + " ".join(["0.6"] * 14) + " garbled\n"])
def test_startup_vce_needs_the_live_vbe(tmp_path, text):
    write_startup(tmp_path)
    path = tmp_path / "startup_live_vbe.txt"
    if text is None:
        path.unlink()
    else:
        path.write_text(text.replace("NAMES", " ".join(measure.NPN_BASE_PROBES)))
    with pytest.raises(MeasureError):
        measure.bench_startup(tmp_path)


def test_startup_vce_fails_on_a_garbled_record(tmp_path):
    write_startup(tmp_path)
    lines = (tmp_path / "startup_npn.txt").read_text().splitlines()
    lines[7] = lines[7].rsplit(" ", 1)[0] + " garbled"
    (tmp_path / "startup_npn.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.bench_startup(tmp_path)


def write_supply_events(folder, dip_events=None, slow_events=None, dip_start=50e-6):
    time = np.linspace(0, 100e-6, 10001)
    write_startup_npn(folder, time, dip_events or {})
    (folder / "startup_npn.txt").rename(folder / "events_dip.txt")
    write_startup_npn(folder, time, slow_events or {})
    (folder / "startup_npn.txt").rename(folder / "events_slow_ramp.txt")
    (folder / "startup_live_vbe.txt").rename(folder / "events_live_vbe.txt")
    (folder / "events_dip_start.txt").write_text(f"dip_start\n{dip_start}\n")


def test_supply_events_count_the_dip_from_its_start(tmp_path):
    print("QCC at 1.8 V while conducting at 30 us, before the dip at 50 us, and at 1.4 V at 60 us")
    write_supply_events(tmp_path, dip_events={"vce_bias_qcc": (1.8, 0.6, 30e-6, 31e-6), "vce_q3": (1.4, 0.6, 60e-6, 61e-6)},
                        slow_events={"vce_q8": (1.1, 0.58, 70e-6, 71e-6)})
    figures = measure.bench_supply_events(tmp_path)
    assert figures["vce_dip_max_v"] == pytest.approx(1.4)
    assert figures["vce_slow_ramp_max_v"] == pytest.approx(1.1)


@pytest.mark.parametrize("order", [("vce_q2", "vce_q6"), ("vce_q6", "vce_q2")])
def test_supply_events_pick_the_highest_in_either_order(tmp_path, order):
    write_supply_events(tmp_path, dip_events={order[0]: (1.2, 0.6, 60e-6, 61e-6), order[1]: (1.6, 0.6, 70e-6, 71e-6)})
    assert measure.bench_supply_events(tmp_path)["vce_dip_max_v"] == pytest.approx(1.6)


@pytest.mark.parametrize("missing", ["events_dip.txt", "events_slow_ramp.txt", "events_live_vbe.txt",
                                     "events_dip_start.txt"])
def test_supply_events_fail_without_a_file(tmp_path, missing):
    write_supply_events(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError):
        measure.bench_supply_events(tmp_path)


@pytest.mark.parametrize("text", ["dip_start\ngarbled\n", "dip_start\n2e-4\n"])
def test_supply_events_fail_on_a_garbled_or_late_dip_start(tmp_path, text):
    write_supply_events(tmp_path)
    (tmp_path / "events_dip_start.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.bench_supply_events(tmp_path)


def test_read_value_garbled(tmp_path):
    (tmp_path / "v.txt").write_text("live\nnan\n")
    with pytest.raises(MeasureError):
        measure.read_value(tmp_path / "v.txt", "live")
    (tmp_path / "v.txt").write_text("other\n0.1\n")
    with pytest.raises(MeasureError):
        measure.read_value(tmp_path / "v.txt", "live")


def test_read_values_needs_every_name(tmp_path):
    (tmp_path / "t.txt").write_text("level slope\n1e-6\n")
    with pytest.raises(MeasureError):
        measure.read_values(tmp_path / "t.txt", ["level", "slope"])
    (tmp_path / "t.txt").write_text("level slope\n1e-6 2e-6\n")
    assert measure.read_values(tmp_path / "t.txt", ["level", "slope"]) == [1e-6, 2e-6]


def test_sine_rejects_inverted_transfer(tmp_path):
    write_sine(tmp_path, 0.22)
    (tmp_path / "sine_transfer.txt").write_text("level slope\n1e-6 -2e-6\n")
    with pytest.raises(MeasureError):
        measure.bench_sine(tmp_path)


# Saturation margin of the current sources

def write_saturation(path, rows):
    lines = ["device vds vdss"] + [f"{name} {vds:.6g} {vdss:.6g}" for name, vds, vdss in rows]
    path.write_text("\n".join(lines) + "\n")
    write_vce(path.parent, {})


def write_vce(folder, levels, points=5):
    """idle_vce.txt with every probe at 0.8 V unless levels names it; each level is (first, last)."""
    names = list(measure.NPN_PROBES)
    names += [name for name in levels if name not in names]
    rows = ["time " + " ".join(names)]
    for index in range(points):
        values = []
        for name in names:
            first, last = levels.get(name, (0.8, 0.8))
            values.append(first + (last - first) * index / (points - 1))
        rows.append(" ".join(f"{value:.6g}" for value in [index * 1e-5] + values))
    (folder / "idle_vce.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("rows", [
    [("xbias.xmpb", 0.226, 0.130), ("xbias.xmcb", 0.235, 0.131), ("xout.xm4", 0.147, 0.153)],
    [("xout.xm4", 0.147, 0.153), ("xbias.xmcb", 0.235, 0.131), ("xbias.xmpb", 0.226, 0.130)],
])
def test_saturation_margin_picks_the_smallest_in_either_order(tmp_path, rows):
    print("three devices; xout.xm4 is 6 mV short of saturation, listed first and last")
    write_saturation(tmp_path / "idle_saturation.txt", rows)
    assert measure.bench_idle(tmp_path)["sat_margin_mv"] == pytest.approx(-6.0, abs=1e-6)
    margin, name = measure.saturation_margin(measure.read_saturation(tmp_path / "idle_saturation.txt"))
    assert name == "xout.xm4"


def test_saturation_margin_known_answer(tmp_path):
    print("Vds 0.25 V against Vdsat 0.10 V and 0.30 V against 0.20 V: 100 mV, not 150 or 200")
    write_saturation(tmp_path / "idle_saturation.txt", [("xinput.xm9", 0.25, 0.10), ("xptat.xma", 0.30, 0.20)])
    assert measure.bench_idle(tmp_path)["sat_margin_mv"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("text", [
    None,
    "",
    "device vds\nxbias.xmpb 0.2\n",
    "device vds vdss\n",
    "device vds vdss\nxbias.xmpb 0.226 0.130\nxbias.xmcb.nsg13_hv_pmos  \n",
    "device vds vdss\nxbias.xmpb 0.226 garbled\n",
    "device vds vdss\nxbias.xmpb nan 0.130\n",
    "device vds vdss\nxbias.xmpb 0.226 0\n",
    "device vds vdss\nxbias.xmpb 0.226 0.130\nxbias.xmpb 0.300 0.130\n",
])
def test_saturation_margin_refuses_missing_or_garbled_table(tmp_path, text):
    if text is not None:
        (tmp_path / "idle_saturation.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.bench_idle(tmp_path)


def test_spice_lines_joins_continuations():
    text = "* title\nR1 a b\n+ 1k\n+ tc1=0\nC1 a 0 1p\n"
    assert measure.spice_lines(text) == ["* title", "R1 a b  1k  tc1=0", "C1 a 0 1p"]


def test_spice_lines_keeps_a_leading_continuation():
    assert measure.spice_lines("+ stray\nR1 a b 1k") == ["+ stray", "R1 a b 1k"]


# npn13G2 VCE at rest

@pytest.mark.parametrize("order", [("vce_q2", "vce_q8"), ("vce_q8", "vce_q2")])
def test_vce_at_rest_picks_the_smallest_in_either_order(tmp_path, order):
    print(f"{order[0]} ends at 0.39 V, {order[1]} at 0.45 V")
    write_saturation(tmp_path / "idle_saturation.txt", [("xbias.xmpb", 0.226, 0.130)])
    write_vce(tmp_path, {order[0]: (0.39, 0.39), order[1]: (0.45, 0.45)})
    assert measure.bench_idle(tmp_path)["vce_rest_min_v"] == pytest.approx(0.39, abs=1e-6)
    assert measure.vce_at_rest(measure.read_table(tmp_path / "idle_vce.txt")) == (pytest.approx(0.39), order[0])


def test_vce_at_rest_reads_the_last_point_with_its_sign(tmp_path):
    print("vce_q3 settles from 0.2 V to -0.05 V; vce_q9 passes 0.1 V on its way to 0.6 V")
    write_vce(tmp_path, {"vce_q3": (0.2, -0.05), "vce_q9": (0.1, 0.6)})
    assert measure.vce_at_rest(measure.read_table(tmp_path / "idle_vce.txt")) == (pytest.approx(-0.05), "vce_q3")


def test_vce_at_rest_counts_an_unlisted_probe(tmp_path):
    write_vce(tmp_path, {"vce_extra": (0.3, 0.3)})
    assert measure.vce_at_rest(measure.read_table(tmp_path / "idle_vce.txt"))[1] == "vce_extra"


@pytest.mark.parametrize("text", [None, "", "time vce_q1\n0 0.8\n1e-5 0.8\n", "time " + " ".join(measure.NPN_PROBES) + "\n0 garbled\n"])
def test_idle_refuses_missing_or_garbled_vce(tmp_path, text):
    write_saturation(tmp_path / "idle_saturation.txt", [("xbias.xmpb", 0.226, 0.130)])
    if text is None:
        (tmp_path / "idle_vce.txt").unlink()
    else:
        (tmp_path / "idle_vce.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.bench_idle(tmp_path)


# Ringing of a small-signal step

def step_response(time, fo, q, step_time=0.0, size=1.0, level=0.0):
    """Step response of a second-order low-pass with a DC gain of one."""
    natural = 2 * math.pi * fo
    decay = natural / (2 * q)
    damped = natural * math.sqrt(1 - 1 / (4 * q * q))
    elapsed = np.clip(np.asarray(time) - step_time, 0, None)
    response = 1 - np.exp(-decay * elapsed) * (np.cos(damped * elapsed) + decay / damped * np.sin(damped * elapsed))
    return level + size * response


def write_step(folder, fo=72e3, q=2.0, size=36e-9, step_size=0.02, level=1.3e-6, points=13501):
    time = np.linspace(0, 270e-6, points)
    (folder / "step_setup.txt").write_text(f"step_time step_size\n150e-6 {step_size}\n")
    write_table(folder / "step.txt", {"time": time, "output": step_response(time, fo, q, 150e-6, size, level)})


@pytest.mark.parametrize("fo,q", [(61e3, 2.0), (72e3, 2.2), (48e3, 1.7), (61e3, 1.0)])
def test_ringing_known_answer(fo, q):
    print(f"damped ringing fo {fo:g} Hz, Q {q}")
    time = np.linspace(0, 120e-6, 6001)
    found_fo, found_q, final = measure.ringing_fo_q(time, step_response(time, fo, q, size=-2.0, level=5.0))
    assert found_fo == pytest.approx(fo, rel=0.01)
    assert found_q == pytest.approx(q, rel=0.01)
    assert final == pytest.approx(3.0, rel=1e-3)


def test_ringing_of_uneven_time_steps():
    time = np.sort(np.concatenate([np.linspace(0, 120e-6, 3001), np.linspace(0, 10e-6, 800)[1:-1] + 1e-9]))
    found_fo, found_q, _ = measure.ringing_fo_q(time, step_response(time, 61e3, 2.0))
    assert found_fo == pytest.approx(61e3, rel=0.01)
    assert found_q == pytest.approx(2.0, rel=0.01)


def test_ringing_rejects_a_flat_record():
    time = np.linspace(0, 120e-6, 6001)
    with pytest.raises(MeasureError, match="flat"):
        measure.ringing_fo_q(time, np.full_like(time, 1e-6))


def test_ringing_rejects_a_plain_exponential():
    time = np.linspace(0, 120e-6, 6001)
    with pytest.raises(MeasureError):
        measure.ringing_fo_q(time, 1 - np.exp(-time / 10e-6))


@pytest.mark.parametrize("count", [0, 1, 9])
def test_ringing_rejects_too_few_points(count):
    time = np.linspace(0, 120e-6, count)
    with pytest.raises(MeasureError):
        measure.ringing_fo_q(time, step_response(time, 61e3, 2.0))


def test_ringing_rejects_a_value_that_is_not_finite():
    time = np.linspace(0, 120e-6, 6001)
    signal = step_response(time, 61e3, 2.0)
    signal[300] = np.nan
    with pytest.raises(MeasureError):
        measure.ringing_fo_q(time, signal)


def test_step_figures(tmp_path):
    write_step(tmp_path)
    figures = measure.bench_step(tmp_path)
    assert figures["fo_khz"] == pytest.approx(72.0, rel=0.01)
    assert figures["q"] == pytest.approx(2.0, rel=0.01)


def test_step_change_keeps_its_sign():
    time = np.linspace(0, 270e-6, 13501)
    _, _, change = measure.step_fo_q(time, step_response(time, 61e3, 2.0, 150e-6, -30e-9, 1e-6), 150e-6, -0.02)
    assert change == pytest.approx(-30e-9, rel=1e-3)


def test_step_rejects_the_wrong_sign(tmp_path):
    write_step(tmp_path, step_size=-0.02)
    with pytest.raises(MeasureError, match="not the way of the step"):
        measure.bench_step(tmp_path)


def test_step_rejects_a_flat_record(tmp_path):
    write_step(tmp_path, size=0.0)
    with pytest.raises(MeasureError):
        measure.bench_step(tmp_path)


def test_step_rejects_a_record_with_too_few_points(tmp_path):
    write_step(tmp_path, points=8)
    with pytest.raises(MeasureError):
        measure.bench_step(tmp_path)


def test_step_rejects_an_output_still_moving():
    time = np.linspace(0, 270e-6, 13501)
    signal = step_response(time, 61e3, 2.0, 150e-6, 30e-9, 1e-6) + 20e-9 * np.exp(-time / 100e-6)
    with pytest.raises(MeasureError, match="not settled"):
        measure.step_fo_q(time, signal, 150e-6, 0.02)


def test_step_rejects_a_record_that_starts_late():
    time = np.linspace(140e-6, 270e-6, 6501)
    with pytest.raises(MeasureError):
        measure.step_fo_q(time, step_response(time, 61e3, 2.0, 150e-6, 30e-9, 1e-6), 150e-6, 0.02)


@pytest.mark.parametrize("text", [None, "step_time\n150e-6\n", "step_time step_size\n150e-6 garbled\n"])
def test_step_needs_the_setup_file(tmp_path, text):
    write_step(tmp_path)
    if text is None:
        (tmp_path / "step_setup.txt").unlink()
    else:
        (tmp_path / "step_setup.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.bench_step(tmp_path)


def test_step_fails_without_the_output_column(tmp_path):
    write_step(tmp_path)
    record = measure.read_table(tmp_path / "step.txt")
    write_table(tmp_path / "step.txt", {"time": record["time"]})
    with pytest.raises(MeasureError):
        measure.bench_step(tmp_path)
