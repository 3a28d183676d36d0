#!/usr/bin/env python3
"""Ilotra bench measurements"""

import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

HARMONICS = 10

# Collector-emitter probes of every npn13G2 that benches/npn_probes.spice defines
NPN_PROBES = ("vce_q1", "vce_q2", "vce_q3", "vce_q4", "vce_q5", "vce_q6", "vce_q7", "vce_q8", "vce_q9", "vce_q10",
              "vce_ptat_q1", "vce_ptat_q2", "vce_bias_qcas", "vce_bias_qcr", "vce_bias_qcc")

# Base-emitter probe beside each collector-emitter probe, and the device that both probe
NPN_BASE_PROBES = tuple("vbe_" + name[len("vce_"):] for name in NPN_PROBES)
NPN_DEVICES = {"vce_q1": "lpf_core Q1", "vce_q2": "lpf_core Q2", "vce_q3": "lpf_core Q3", "vce_q4": "lpf_core Q4",
               "vce_q5": "lpf_core Q5", "vce_q6": "lpf_core Q6", "vce_q7": "lpf_core Q7", "vce_q8": "lpf_core Q8",
               "vce_q9": "lpf_core Q9", "vce_q10": "lpf_core Q10", "vce_ptat_q1": "ptat_bias Q1",
               "vce_ptat_q2": "ptat_bias Q2", "vce_bias_qcas": "bias_sources QCAS", "vce_bias_qcr": "bias_sources QCR",
               "vce_bias_qcc": "bias_sources QCC"}


class MeasureError(Exception):
    pass


# SPICE netlist text

def spice_lines(text):
    """Logical lines of a SPICE text, each continuation line joined to the line above it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


# ngspice ASCII raw files

def read_raw(path):
    """Vectors of an ASCII ngspice raw file, by lower-case name"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        complex_data = any(line.startswith("Flags:") and "complex" in line for line in lines)
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + index].split("\t")[2].lower() for index in range(count)]
        values = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: unparsed, not an ASCII raw file") from None
    numbers = []
    for line in lines[values + 1:]:
        fields = line.split()
        if not fields:
            continue
        text = fields[-1]
        try:
            if complex_data:
                real, imaginary = text.split(",")
                numbers.append(complex(float(real), float(imaginary)))
            else:
                numbers.append(float(text))
        except ValueError:
            raise MeasureError(f"{path}: unparsed value {text!r}") from None
    if len(numbers) != count * points:
        raise MeasureError(f"{path}: unparsed, {len(numbers)} values for {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count)
    data = {name: table[:, index] for index, name in enumerate(names)}
    for name, vector in data.items():
        if not np.all(np.isfinite(vector)):
            raise MeasureError(f"{path}: {name} is not finite")
    return data


# Tables written by ngspice wrdata with wr_singlescale and wr_vecnames

def read_table(path):
    """Return {name: vector}; a complex vector comes as two columns of one name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def read_values(path, names):
    """Numbers under a header of names, one row, as ngspice echo writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) != 2 or lines[0].split() != list(names):
        raise MeasureError(f"{path}: expected a header {' '.join(names)} and one row")
    try:
        values = [float(word) for word in lines[1].split()]
    except ValueError:
        raise MeasureError(f"{path}: unparsed row {lines[1]!r}") from None
    if len(values) != len(names) or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: row does not hold {len(names)} finite values")
    return values


def read_value(path, name):
    return read_values(path, [name])[0]


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


# Second-order low-pass response

def cutoff_and_q(frequency, response):
    """fo where the phase is -90 degrees from DC, Q = |H(fo)| / |H(0)|."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    phase = np.degrees(np.unwrap(np.angle(response)))
    if abs(phase[0]) > 10:
        raise MeasureError(f"DC phase {phase[0]:.1f} deg: the gain is not positive at the lowest frequency")
    below = np.nonzero(phase <= -90)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("phase never crosses -90 deg inside the sweep")
    k = below[0]
    fraction = (-90 - phase[k - 1]) / (phase[k] - phase[k - 1])
    log_fo = math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1]))
    fo = math.exp(log_fo)
    magnitude = np.interp(log_fo, np.log(frequency), np.abs(response))
    return fo, magnitude / abs(response[0])


# Tones in a transient record

def tone_amplitudes(time, signal, fundamental, periods):
    """DC and harmonic amplitudes over the last whole periods, resampled evenly."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    span = periods / fundamental
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")
    points = 64 * HARMONICS * periods
    grid = time[-1] - span + np.arange(points) * (span / points)
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples) / points
    dc = spectrum[0].real
    amplitudes = np.array([2 * abs(spectrum[periods * k]) for k in range(1, HARMONICS + 1)])
    return dc, amplitudes


def thd_db(amplitudes):
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    return 20 * math.log10(max(distortion, 1e-30) / amplitudes[0])


# Loop gain from a Tian probe pair

def return_ratio(v_voltage_run, i_voltage_run, v_current_run):
    """Return ratio from two AC runs at the break point, for a unilateral loop.

    The probe is a series voltage source from the loop's output side (+) to its input side (-),
    and a current source into the input side. Run one drives the voltage source with ac 1 and
    records the input side's voltage and the probe current; run two drives the current source
    with ac 1 and records the input side's voltage. Positive means negative feedback.
    """
    v1 = np.asarray(v_voltage_run, dtype=complex)
    i1 = np.asarray(i_voltage_run, dtype=complex)
    v2 = np.asarray(v_current_run, dtype=complex)
    if np.any(v1 == 0):
        raise MeasureError("zero voltage at the probe in the voltage run")
    loading = -(v2 / v1) * (i1 / v1)
    forward = 1 + loading + 1 / v1
    return -forward / (1 + loading)


def phase_margin(frequency, ratio):
    """Phase margin at the first unity crossing of a return ratio.

    The crossing phase is taken as a lag in (-360, 0] degrees. Below the crossing the phase is
    not judged, because a break point inside nested loops can show an open loop that is
    itself unstable at low frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below one inside the sweep")
    k = below[0]
    log_m = np.log(magnitude[k - 1:k + 1])
    fraction = (0 - log_m[0]) / (log_m[1] - log_m[0])
    step = np.angle(ratio[k] / ratio[k - 1])
    crossing_phase = math.degrees(np.angle(ratio[k - 1]) + fraction * step)
    lag = crossing_phase - 360 * math.ceil(crossing_phase / 360)
    log_f = math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1]))
    return 180 + lag, math.exp(log_f)


def peak_gain_db(ratio):
    return 20 * math.log10(float(np.max(np.abs(ratio))))


# Bench post-processing, one figure per printed line

def settle_time(time, signal, level):
    """Time after which the signal stays at or above level."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if signal[-1] < level:
        raise MeasureError(f"ends at {signal[-1]:.4g}, below {level:.4g}: never reached")
    below = np.nonzero(signal < level)[0]
    if below.size == 0:
        return time[0]
    k = below[-1]
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def bench_startup(folder, share=0.9, live_floor=0.01, output_floor=0.1e-6):
    live, live_output = read_values(folder / "startup_live.txt", ["live", "live_output"])
    if live < live_floor:
        raise MeasureError(f"operating point holds no live bias ({live:.4g} V across the PTAT resistor)")
    if live_output < output_floor:
        raise MeasureError(f"operating point holds no live output ({live_output:.4g} A at iout)")
    record = read_table(folder / "startup.txt")
    time = column(record, "time")
    figures = {"t90_us": 1e6 * settle_time(time, column(record, "bias"), share * live),
               "output_t90_us": 1e6 * settle_time(time, column(record, "output"), share * live_output)}

    # Highest VCE of each npn13G2 while it conducts, from the start of the ramp
    live_vbe = read_live_vbe(folder / "startup_live_vbe.txt")
    figures["vce_ramp_max_v"] = highest_conducting_vce(read_table(folder / "startup_npn.txt"), live_vbe, "ramp")
    return figures


def read_live_vbe(path):
    return dict(zip(NPN_BASE_PROBES, read_values(path, NPN_BASE_PROBES)))


def conducting_vce(record, live_vbe, window=0.06, probes=NPN_PROBES, start=None):
    """{probe: (highest VCE, its time)} over the samples where VBE is within window of its live value.

    A device conducts about a tenth of its live current or more inside a 60 mV window. Every device
    must conduct at the end of the record, or the run never reached the operating point. With start,
    only the samples from that time on count.
    """
    time = column(record, "time")
    counted = np.ones(time.size, dtype=bool) if start is None else time >= start
    if not counted.any():
        raise MeasureError(f"the record ends at {time[-1]:.4g} s, before {start:.4g} s")
    highest = {}
    for probe in probes:
        base_probe = "vbe_" + probe[len("vce_"):]
        if base_probe not in live_vbe:
            raise MeasureError(f"no live value of {base_probe}")
        vce, vbe = column(record, probe), column(record, base_probe)
        conducting = vbe >= live_vbe[base_probe] - window
        if not conducting[-1]:
            raise MeasureError(f"{probe} ends at VBE {vbe[-1]:.4f} V, more than {window} V below its live "
                               f"{live_vbe[base_probe]:.4f} V: the run did not reach the operating point")
        index = int(np.argmax(np.where(conducting & counted, vce, -np.inf)))
        highest[probe] = (float(vce[index]), float(time[index]))
    return highest


def highest_conducting_vce(record, live_vbe, event, start=None):
    """Print every device's highest VCE while conducting, and return the highest of them."""
    highest = conducting_vce(record, live_vbe, start=start)
    for probe, (vce, moment) in sorted(highest.items(), key=lambda item: -item[1][0]):
        print(f"{event}: {NPN_DEVICES[probe]}, highest VCE while conducting {vce:.4f} V at {1e6 * moment:.3f} us",
              file=sys.stderr)
    return max(vce for vce, moment in highest.values())


def bench_supply_events(folder):
    live_vbe = read_live_vbe(folder / "events_live_vbe.txt")
    dip_start = read_value(folder / "events_dip_start.txt", "dip_start")
    return {"vce_dip_max_v": highest_conducting_vce(read_table(folder / "events_dip.txt"), live_vbe, "dip",
                                                    start=dip_start),
            "vce_slow_ramp_max_v": highest_conducting_vce(read_table(folder / "events_slow_ramp.txt"), live_vbe,
                                                          "slow ramp")}


# Damped ringing of a small-signal step

def ringing_fo_q(time, signal, points=4000, hysteresis=0.02, largest_residual=0.02):
    """fo, Q and final value of the one pole pair that rings in a record.

    The record is fitted with c + exp(-s t) (a cos(wd t) + b sin(wd t)); then wo = hypot(s, wd),
    fo = wo / (2 pi) and Q = wo / (2 s), since the poles are -wo/(2Q) +- j wo sqrt(1 - 1/(4Q^2)).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 10 or time.size != signal.size:
        raise MeasureError("ringing record holds fewer than 10 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("ringing record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("ringing record's time does not rise")

    # Resample evenly from the window's start
    elapsed = np.linspace(0, time[-1] - time[0], points)
    samples = np.interp(elapsed + time[0], time, signal)

    # Estimate the ringing from crossings of the last tenth's level
    final = float(np.mean(samples[-points // 10:]))
    deviation = samples - final
    scale = float(np.max(np.abs(deviation)))
    if scale <= 1e-9 * float(np.max(np.abs(samples))):
        raise MeasureError("the record is flat: no ringing")
    level = hysteresis * scale
    crossings, peaks, side, peak = [], [], 0, (0.0, 0.0)
    for index, value in enumerate(deviation):
        if abs(value) > abs(peak[1]) and np.sign(value) == side:
            peak = (elapsed[index], value)
        if value > level and side <= 0 or value < -level and side >= 0:
            if side != 0:
                crossings.append(index)
                peaks.append(peak)
            side = 1 if value > 0 else -1
            peak = (elapsed[index], value)
    if len(crossings) < 2:
        raise MeasureError(f"{len(crossings)} crossings of the final level: no ringing to fit")
    half_periods = np.diff(elapsed[crossings])
    damped_guess = math.pi / float(np.median(half_periods[:6]))
    heights = np.array([abs(value) for _, value in peaks[1:7]])
    moments = np.array([moment for moment, _ in peaks[1:7]])
    decay_guess = -np.polyfit(moments, np.log(heights), 1)[0] if heights.size >= 2 else damped_guess / 4
    decay_guess = max(decay_guess, damped_guess / 100)

    # Fit the two rates; the level and both amplitudes follow by least squares
    def basis(rates):
        decay, damped = rates[0] * decay_guess, rates[1] * damped_guess
        envelope = np.exp(-decay * elapsed)
        return np.column_stack([np.ones_like(elapsed), envelope * np.cos(damped * elapsed),
                                envelope * np.sin(damped * elapsed)])

    def residual(rates):
        matrix = basis(rates)
        weights = np.linalg.lstsq(matrix, deviation / scale, rcond=None)[0]
        return matrix @ weights - deviation / scale

    fit = least_squares(residual, [1.0, 1.0], bounds=([1e-3, 0.2], [1e3, 5.0]), x_scale=[1.0, 1.0])
    if not fit.success:
        raise MeasureError(f"ringing fit failed: {fit.message}")
    decay, damped = fit.x[0] * decay_guess, fit.x[1] * damped_guess
    rms = float(np.sqrt(np.mean(fit.fun ** 2)))
    if rms > largest_residual:
        raise MeasureError(f"residual {100 * rms:.2g}% of the ringing: not one damped pole pair")
    weights = np.linalg.lstsq(basis(fit.x), deviation / scale, rcond=None)[0]
    natural = math.hypot(decay, damped)
    return natural / (2 * math.pi), float(natural / (2 * decay)), final + scale * float(weights[0])


def step_fo_q(time, signal, step_time, step_size, skip=1e-6, settle=20e-6, largest_drift=0.01):
    """fo and Q from the response to a step on the input at step_time.

    The output must be settled before the step, within largest_drift of its change, and must
    move the way of the step, since the filter's DC gain is positive.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = (time >= step_time - settle) & (time < step_time)
    if time[0] > step_time - settle or np.count_nonzero(before) < 10:
        raise MeasureError(f"record does not hold {1e6 * settle:.3g} us before the step at {1e6 * step_time:.4g} us")
    after = time >= step_time + skip
    if np.count_nonzero(after) < 10:
        raise MeasureError(f"record ends before the step at {1e6 * step_time:.4g} us has rung")
    level = float(np.mean(signal[before]))
    tail = signal[after][-max(np.count_nonzero(after) // 10, 1):]
    change = float(np.mean(tail)) - level
    if change == 0 or (change > 0) != (step_size > 0):
        raise MeasureError(f"output moved by {change:.4g} for a step of {step_size:.4g}: not the way of the step")
    drift = float(np.ptp(signal[before]))
    if drift > largest_drift * abs(change):
        raise MeasureError(f"output drifts by {drift:.3g} before the step, against a change of {abs(change):.3g}: "
                           "not settled")
    fo, q, final = ringing_fo_q(time[after], signal[after])
    return fo, q, final - level


def bench_step(folder):
    step_time, step_size = read_values(folder / "step_setup.txt", ["step_time", "step_size"])
    record = read_table(folder / "step.txt")
    fo, q, change = step_fo_q(column(record, "time"), column(record, "output"), step_time, step_size)
    print(f"step response: fo {fo / 1e3:.5g} kHz, Q {q:.5g}, output change {1e9 * change:.4g} nA "
          f"for {1e3 * step_size:.3g} mV", file=sys.stderr)
    return {"fo_khz": fo / 1e3, "q": q}


def stopband_db(frequency, response, low=3e6, high=30e6):
    """Largest gain from low to high, in dB relative to the gain at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency[0] >= low or frequency[-1] < high:
        raise MeasureError(f"sweep from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
                           f"{low:.3g} to {high:.3g} Hz")
    if abs(response[0]) == 0:
        raise MeasureError("no gain at the lowest frequency")
    gain = 20 * np.log10(np.maximum(np.abs(response), 1e-300) / abs(response[0]))

    # Take the band edges from the sweep too, since they fall between its points
    log_frequency = np.log(frequency)
    edges = np.interp(np.log([low, high]), log_frequency, gain)
    inside = gain[(frequency > low) & (frequency < high)]
    return float(max(np.max(edges), np.max(inside, initial=-np.inf)))


def bench_ac(folder):
    table = read_table(folder / "ac.txt")
    frequency, response = column(table, "frequency"), column(table, "hout")
    fo, q = cutoff_and_q(frequency, response)
    return {"fo_khz": fo / 1e3, "q": q, "stopband_db": stopband_db(frequency, response)}


def vce_extremes(record, probes=NPN_PROBES):
    """Smallest and largest value over every vce_ column; each listed probe must be there."""
    missing = [name for name in probes if name not in record]
    if missing:
        raise MeasureError(f"no probe column {', '.join(missing)}")
    names = set(probes) | {name for name in record if name.startswith("vce_")}
    lowest = min(float(np.min(record[name])) for name in names)
    highest = max(float(np.max(record[name])) for name in names)
    return lowest, highest


def vce_at_rest(record, probes=NPN_PROBES):
    """Smallest collector-emitter voltage at the last time point, and its probe."""
    missing = [name for name in probes if name not in record]
    if missing:
        raise MeasureError(f"no probe column {', '.join(missing)}")
    names = sorted(set(probes) | {name for name in record if name.startswith("vce_")})
    name = min(names, key=lambda probe: record[probe][-1])
    return float(record[name][-1]), name


def bench_sine(folder, periods=5):
    level, slope = read_values(folder / "sine_transfer.txt", ["level", "slope"])
    if slope <= 0 or level <= 0:
        raise MeasureError(f"DC transfer slope {slope:.3g} A/V and level {level:.3g} A must be positive")
    modulation = read_value(folder / "sine_modulation.txt", "modulation")
    if modulation <= 0:
        raise MeasureError(f"modulation {modulation:.3g} must be positive")
    frequency = read_value(folder / "sine_tone.txt", "tone")
    if frequency <= 0:
        raise MeasureError(f"tone frequency {frequency:.3g} Hz must be positive")
    record = read_table(folder / "sine.txt")
    peak = read_value(folder / "sine_vpeak.txt", "vpeak")
    measured_m = peak * slope / level
    if abs(measured_m / modulation - 1) > 0.02:
        raise MeasureError(f"the tone sets m = {measured_m:.3f}, not {modulation}")
    dc, amplitudes = tone_amplitudes(column(record, "time"), column(record, "iload"), frequency, periods)
    figures = {"gain_10k": amplitudes[0] / (peak * slope), "thd_db": thd_db(amplitudes)}
    figures["vce_min_v"], figures["vce_max_v"] = vce_extremes(record)
    return figures


def bench_ripple(folder, periods=5):
    figures = {}
    for name, frequency in (("ripple_10k_pct", 10e3), ("ripple_1m_pct", 1e6)):
        record = read_table(folder / f"{name}.txt")
        dc, amplitudes = tone_amplitudes(column(record, "time"), column(record, "iload"), frequency, periods)
        if dc <= 0:
            raise MeasureError(f"{name}: output DC {dc:.3g} A is not positive")
        figures[name] = 100 * amplitudes[0] / dc
    return figures


def loop_from_files(folder, stem):
    voltage_run = read_table(folder / f"{stem}_voltage.txt")
    current_run = read_table(folder / f"{stem}_current.txt")
    frequency = column(voltage_run, "frequency")
    if not np.allclose(frequency, column(current_run, "frequency")):
        raise MeasureError(f"{stem}: the two runs have different frequencies")
    ratio = return_ratio(column(voltage_run, "vy"), column(voltage_run, "iprobe"), column(current_run, "vy"))
    return frequency, ratio


def bench_loops(folder):
    margins = []
    for stem in ("follower", "lift"):
        frequency, ratio = loop_from_files(folder, stem)
        margin, crossing = phase_margin(frequency, ratio)
        print(f"{stem} loop: phase margin {margin:.1f} deg at {crossing / 1e6:.3g} MHz", file=sys.stderr)
        margins.append(margin)
    return {"pm_min_deg": min(margins)}


def bench_ptat_loop(folder):
    frequency, ratio = loop_from_files(folder, "ptat")
    return {"loop_gain_db": peak_gain_db(ratio)}


def read_saturation(path):
    """Rows of device name, Vds and Vdsat under the header the idle bench writes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["device", "vds", "vdss"]:
        raise MeasureError(f"{path}: expected the header device vds vdss")
    devices = {}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{path}: unparsed row {line!r}")
        try:
            vds, vdss = float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}: unparsed row {line!r}") from None
        if not (math.isfinite(vds) and math.isfinite(vdss)) or vdss <= 0:
            raise MeasureError(f"{path}: row {line!r} holds no Vdsat")
        name = fields[0]
        if name in devices:
            raise MeasureError(f"{path}: {name} is listed twice")
        devices[name] = (vds, vdss)
    if not devices:
        raise MeasureError(f"{path}: no device")
    return devices


def saturation_margin(devices):
    """Smallest Vds - Vdsat and the device that has it."""
    if not devices:
        raise MeasureError("no device")
    name = min(devices, key=lambda device: devices[device][0] - devices[device][1])
    vds, vdss = devices[name]
    return vds - vdss, name


def bench_idle(folder):
    devices = read_saturation(folder / "idle_saturation.txt")
    margin, name = saturation_margin(devices)
    vds, vdss = devices[name]
    print(f"smallest saturation margin: {name}, Vds {vds:.4f} V against Vdsat {vdss:.4f} V, "
          f"over {len(devices)} devices", file=sys.stderr)
    vce, probe = vce_at_rest(read_table(folder / "idle_vce.txt"))
    print(f"smallest npn13G2 VCE at rest: {probe}, {vce:.4f} V", file=sys.stderr)
    return {"sat_margin_mv": 1e3 * margin, "vce_rest_min_v": vce}


BENCHES = {"ac": bench_ac, "idle": bench_idle, "startup": bench_startup, "sine": bench_sine, "ripple": bench_ripple,
           "loops": bench_loops, "ptat_loop": bench_ptat_loop, "step": bench_step, "supply_events": bench_supply_events}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"measuring {argv[1]} in {folder}", file=sys.stderr)
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
