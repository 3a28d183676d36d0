#!/usr/bin/env python3
"""Ilotra noise budget"""

# The method is that of "Noise analysis of higher-order translinear filters", sections IV and V:
# every collector noise current is carried to the states through its own signal-dependent column
# of G(t), and a source that feeds both states (i4 of Q4) gets the cross-correlation term of its
# eqn (11). Every result is an estimate from the state-space model, not a circuit simulation.

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import signal

ELECTRON_CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
DEFAULT_PARAMETERS = Path(__file__).with_name("budget_parameters.toml")

# Injection points: state 1, state 2, and straight to the output
STATE1, STATE2, OUTPUT = 0, 1, 2

PORTS = ("input", "b", "x1", "h", "b5", "x2", "output")
BLOCKS = ("core", "vi_input", "ptat_bias", "bias_sources", "out_mirror")


class BudgetError(Exception):
    pass


@dataclass
class Core:
    """Current-mode state space tau dx/dt = A x + B Iin + G(t) i, Iout = x2"""

    a: float
    b: float
    c: float
    io: float
    ut: float
    capacitance: float

    def __post_init__(self):
        for name in ("io", "ut", "capacitance"):
            if not getattr(self, name) > 0:
                raise BudgetError(f"{name} must be positive, got {getattr(self, name)}")
        if not self.c - self.a * self.b > 0:
            raise BudgetError(f"c - a b must be positive for a stable core, got a={self.a} b={self.b} c={self.c}")
        if not self.b - self.a > 0:
            raise BudgetError(f"b - a must be positive for a stable core, got a={self.a} b={self.b}")

    @property
    def tau(self):
        return self.capacitance * self.ut / self.io

    @property
    def fo(self):
        return 1.0 / (2 * math.pi * self.tau)

    @property
    def matrix(self):
        return np.array([[self.a, -self.c], [1.0, -self.b]])

    def transfers(self, frequency):
        """Rows H1, H2 and 1: from each injection point to Iout"""
        s = 2j * math.pi * np.asarray(frequency, dtype=float) * self.tau
        determinant = (s - self.a) * (s + self.b) + self.c
        return np.array([1 / determinant, (s - self.a) / determinant, np.ones_like(s)])

    def states(self, idc, m, tone_hz, points=512):
        """Noise-free x1, x2 and Iin over one period of Iin = IDC (1 + m sin wt)"""
        phase = 2 * math.pi * np.arange(points) / points
        x2_dc = idc / (self.c - self.a * self.b)
        x1_dc = self.b * x2_dc
        s = 2j * math.pi * tone_hz * self.tau
        determinant = (s - self.a) * (s + self.b) + self.c
        x1_ac = (s + self.b) / determinant * idc * m
        x2_ac = 1 / determinant * idc * m
        x1 = x1_dc + np.imag(x1_ac * np.exp(1j * phase))
        x2 = x2_dc + np.imag(x2_ac * np.exp(1j * phase))
        iin = idc * (1 + m * np.sin(phase))
        for name, wave in (("x1", x1), ("x2", x2), ("Iin", iin)):
            if wave.min() <= 0:
                raise BudgetError(
                    f"{name} falls to {wave.min() / idc:.3f} IDC at m = {m} and {tone_hz:g} Hz; "
                    "the log-domain core has no small-signal state there")
        return x1, x2, iin

    def shot_columns(self, x1, x2, iin):
        """Columns of G(t) and collector currents of Q1 to Q10, per the loop equations"""
        io, c = self.io, self.c
        zero = np.zeros_like(x1)
        one = np.ones_like(x1)
        i4 = io * x1 / x2
        return {
            "Q1": ((iin / io, zero, zero), io * one),
            "Q2": ((one, zero, zero), iin),
            "Q3": ((-x1 / io, zero, zero), io * iin / x1),
            "Q4": ((-c * x2 ** 2 / (io * x1), -x2 / io, zero), i4),
            "Q5": ((zero, zero, x2 / io), io * one),
            "Q6": ((zero, zero, -one), x2),
            "Q7": ((x1 / io, zero, zero), c * io * x2 / x1),
            "Q8": ((c * x2 ** 2 / (io * x1), zero, zero), i4),
            "Q9": ((-c * x2 / io, zero, zero), io * one),
            "Q10": ((-c * x2 / io, zero, zero), io * one),
        }

    def port_columns(self, x1, x2, iin):
        """Columns of G(t) for a current added at each port of the core

        input is Iin at node a, b feeds Q1, x1 and h are sources into C1 and the Q9-Q10 stack, b5
        feeds Q5 (and leaves Q4 at node x2), x2 is the sink at C2, output is the load current.
        """
        io, c = self.io, self.c
        zero = np.zeros_like(x1)
        one = np.ones_like(x1)
        return {
            "input": (one, zero, zero),
            "b": (iin / io, zero, zero),
            "x1": (x1 / io, zero, zero),
            "h": (-2 * c * x2 / io, zero, zero),
            "b5": (zero, x2 / io, x2 / io),
            "x2": (zero, -x2 / io, zero),
            "output": (zero, zero, one),
        }

    def nominal_port_currents(self, idc):
        """DC current of each Io-derived port, for a common fractional bias error"""
        return {"input": idc, "b": self.io, "x1": self.a * self.io, "h": self.io,
                "b5": self.io, "x2": (self.b + 1) * self.io, "output": 0.0}


@dataclass
class Source:
    """A stationary noise with one-sided density(f) that reaches the core's ports

    weights maps a port to its current per unit of the noise, a number or a function of frequency
    (complex, for a source measured through a transfer). A white source with modulated intensity
    gives its modulation through columns instead.
    """

    name: str
    block: str
    density: object
    weights: dict = field(default_factory=dict)
    white: bool = False
    columns: tuple = None

    def density_at(self, frequency):
        value = self.density(frequency) if callable(self.density) else self.density
        return np.broadcast_to(np.asarray(value, dtype=float), np.shape(frequency))

    def weight_at(self, port, frequency):
        weight = self.weights[port]
        if callable(weight):
            magnitude = np.abs(np.asarray(frequency, dtype=float))
            value = np.asarray(weight(magnitude), dtype=complex)
            return np.where(np.asarray(frequency) < 0, np.conj(value), value)
        return np.full(np.shape(frequency), complex(weight))


def flicker_density(white, corner_hz):
    """white (1 + corner/f), held at its 1 Hz value below 1 Hz"""
    def density(frequency):
        frequency = np.maximum(np.abs(np.asarray(frequency, dtype=float)), 1.0)
        return white * (1 + corner_hz / frequency)
    return density


def table_density(frequency_table, density_table):
    """Log-log interpolation of a simulated density, held at its ends"""
    frequency_table = np.asarray(frequency_table, dtype=float)
    log_density = np.log(np.maximum(np.asarray(density_table, dtype=float), 1e-300))
    log_frequency = np.log(frequency_table)

    def density(frequency):
        frequency = np.clip(np.abs(np.asarray(frequency, dtype=float)), frequency_table[0], frequency_table[-1])
        return np.exp(np.interp(np.log(frequency), log_frequency, log_density))
    return density


def table_weight(frequency_table, weight_table):
    """Interpolation of a complex transfer in magnitude and unwrapped phase"""
    frequency_table = np.asarray(frequency_table, dtype=float)
    weight_table = np.asarray(weight_table, dtype=complex)
    log_frequency = np.log(frequency_table)
    magnitude = np.abs(weight_table)
    phase = np.unwrap(np.angle(weight_table))

    def weight(frequency):
        frequency = np.log(np.clip(frequency, frequency_table[0], frequency_table[-1]))
        return np.interp(frequency, log_frequency, magnitude) * np.exp(1j * np.interp(frequency, log_frequency, phase))
    return weight


class Budget:
    def __init__(self, core, idc=None, m=0.0, tone_hz=10e3, sources=(), harmonics=24, points=512):
        self.core = core
        self.idc = core.io if idc is None else idc
        self.m = m
        self.tone_hz = tone_hz
        self.harmonics = harmonics if m > 0 else 0
        self.x1, self.x2, self.iin = core.states(self.idc, m, tone_hz, points)
        self.sources = self.shot_sources() + list(sources)

    def shot_sources(self):
        sources = []
        for name, (columns, current) in self.core.shot_columns(self.x1, self.x2, self.iin).items():
            scale = np.sqrt(current / self.core.io)
            sources.append(Source(name, "core", 2 * ELECTRON_CHARGE * self.core.io, white=True,
                                  columns=tuple(column * scale for column in columns)))
        return sources

    def columns(self, source):
        if source.columns is not None:
            return np.array(source.columns)
        ports = self.core.port_columns(self.x1, self.x2, self.iin)
        return {port: np.array(ports[port]) for port in source.weights}

    def source_psd(self, source, frequency, cross=True):
        """Time-averaged output PSD of one source, eqn (11) generalised to any column of G(t)"""
        frequency = np.asarray(frequency, dtype=float)
        transfers = self.core.transfers(frequency)
        if source.white and source.columns is not None:
            columns = np.array(source.columns)
            correlation = columns @ columns.T / columns.shape[1]
            if not cross:
                correlation = np.diag(np.diag(correlation))
            total = np.einsum("if,ij,jf->f", transfers, correlation, np.conj(transfers)).real
            return total * source.density_at(frequency)

        # Colored source: each harmonic n of G(t) moves the noise from f - n ftone to f
        port_columns = self.columns(source)
        points = next(iter(port_columns.values())).shape[1]
        spectra = {port: np.fft.fft(columns, axis=1) / points for port, columns in port_columns.items()}
        total = np.zeros_like(frequency)
        for harmonic in range(-self.harmonics, self.harmonics + 1):
            shifted = frequency - harmonic * self.tone_hz
            injected = np.zeros((3, frequency.size), dtype=complex)
            for port, spectrum in spectra.items():
                injected += spectrum[:, harmonic % points][:, None] * source.weight_at(port, shifted)[None, :]
            if cross:
                gain = np.abs(np.sum(transfers * injected, axis=0)) ** 2
            else:
                gain = np.sum(np.abs(transfers * injected) ** 2, axis=0)
            total += gain * source.density_at(shifted)
        return total

    def psd(self, frequency, blocks=None):
        total = np.zeros(np.shape(frequency))
        for source in self.sources:
            if blocks is None or source.block in blocks:
                total += self.source_psd(source, frequency)
        return total

    def split(self, frequency):
        """Integrated output noise power of each block, A^2"""
        return {block: integrate(frequency, self.psd(frequency, blocks=(block,)))
                for block in BLOCKS if any(source.block == block for source in self.sources)}

    def cross_term_db(self, frequency):
        """Power of i4 without its cross term over the power with it, in dB"""
        q4 = next(source for source in self.sources if source.name == "Q4")
        with_cross = integrate(frequency, self.source_psd(q4, frequency, cross=True))
        without_cross = integrate(frequency, self.source_psd(q4, frequency, cross=False))
        return 10 * math.log10(without_cross / with_cross)

    def signal_rms(self):
        """Output tone, rms"""
        return self.idc * self.m * abs(self.core.transfers([self.tone_hz])[0, 0]) / math.sqrt(2)


def integrate(frequency, psd):
    return float(np.trapezoid(psd, frequency))


def band(low_hz=1.0, high_hz=200e3, points=4000):
    return np.geomspace(low_hz, high_hz, points)


def simulate_time_domain(core, idc, m, tone_hz, samples_per_period, periods, segment, seed, settle_periods=20):
    """Seeded simulation of the same noisy state-space equations; returns frequency and Welch PSD

    The noise currents are white, held over each step, with variance q I(t) fs (one-sided 2 q I).
    The states step exactly for an input held over the step, so the band sees no integration error.
    """
    rng = np.random.default_rng(seed)
    fs = samples_per_period * tone_hz
    total = (periods + settle_periods) * samples_per_period
    time = np.arange(total) / fs
    iin = idc * (1 + m * np.sin(2 * math.pi * tone_hz * time))

    # Discretise tau dx/dt = A x + u
    a_matrix = core.matrix / core.tau
    b_matrix = np.eye(2) / core.tau
    c_matrix = np.array([[1.0, 0.0], [0.0, 1.0]])
    discrete = signal.cont2discrete((a_matrix, b_matrix, c_matrix, np.zeros((2, 2))), 1 / fs, method="zoh")
    ad, bd = discrete[0], discrete[1]
    filters = {}
    for state_in in (STATE1, STATE2):
        for state_out in (STATE1, STATE2):
            numerator, denominator = signal.ss2tf(ad, bd, c_matrix[state_out:state_out + 1], np.zeros((1, 2)), input=state_in)
            filters[state_in, state_out] = (numerator[0], denominator)

    def run(state_in, state_out, drive):
        numerator, denominator = filters[state_in, state_out]
        return signal.lfilter(numerator, denominator, drive)

    # Noise-free states, from the DC point
    x2_dc = idc / (core.c - core.a * core.b)
    x1_dc = core.b * x2_dc
    drive = iin - idc
    x1 = x1_dc + run(STATE1, STATE1, drive)
    x2 = x2_dc + run(STATE1, STATE2, drive)
    keep = slice(settle_periods * samples_per_period, None)
    x1, x2, iin = x1[keep], x2[keep], iin[keep]
    if x1.min() <= 0 or x2.min() <= 0:
        raise BudgetError("a state falls to zero in the time-domain run")

    # Inject every collector noise through its column
    injected = np.zeros((3, x1.size))
    for columns, current in core.shot_columns(x1, x2, iin).values():
        noise = rng.standard_normal(x1.size) * np.sqrt(ELECTRON_CHARGE * current * fs)
        for point in (STATE1, STATE2, OUTPUT):
            injected[point] += columns[point] * noise
    output = run(STATE1, STATE2, injected[STATE1]) + run(STATE2, STATE2, injected[STATE2]) + injected[OUTPUT]
    frequency, psd = signal.welch(output, fs=fs, nperseg=segment, window="hann", detrend="constant")
    return frequency, psd


def compare_time_domain(core, idc, m, tone_hz, low_hz, high_hz, seed=1, samples_per_period=512,
                        periods=None, segment=None, bands_per_decade=10):
    """Largest deviation in dB of the averaged PSD from the seeded simulation, over bands"""
    fs = samples_per_period * tone_hz
    if segment is None:
        segment = 2 ** int(math.ceil(math.log2(fs / low_hz * 4)))
    if periods is None:
        periods = int(math.ceil(400 * segment / samples_per_period))
    frequency, simulated = simulate_time_domain(core, idc, m, tone_hz, samples_per_period, periods, segment, seed)
    budget = Budget(core, idc, m, tone_hz)
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    return worst_band_deviation(frequency[inside], budget.psd(frequency[inside]), simulated[inside],
                                low_hz, high_hz, bands_per_decade)


def worst_band_deviation(frequency, modelled, measured, low_hz, high_hz, bands_per_decade=10):
    """Largest absolute dB difference of band means, and each band's centre, means and difference"""
    frequency, modelled, measured = (np.asarray(values, dtype=float) for values in (frequency, modelled, measured))
    if not (frequency.shape == modelled.shape == measured.shape):
        raise BudgetError("frequency, modelled and measured PSDs differ in length")
    edges = np.geomspace(low_hz, high_hz, int(round(math.log10(high_hz / low_hz) * bands_per_decade)) + 1)
    worst = 0.0
    rows = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if not inside.any():
            continue
        model_mean, measured_mean = modelled[inside].mean(), measured[inside].mean()
        if not (model_mean > 0 and measured_mean > 0):
            raise BudgetError(f"a PSD is not positive in the band at {low:.4g} Hz")
        deviation = 10 * math.log10(model_mean / measured_mean)
        rows.append((math.sqrt(low * high), model_mean, measured_mean, deviation))
        worst = max(worst, abs(deviation))
    if not rows:
        raise BudgetError("no frequency falls in the band")
    return worst, rows


def error_db(estimate, reference):
    """Absolute difference of two rms values, in dB"""
    if not (estimate > 0 and reference > 0) or not (math.isfinite(estimate) and math.isfinite(reference)):
        raise BudgetError(f"noise figures must be positive and finite, got {estimate} and {reference}")
    return abs(20 * math.log10(estimate / reference))


# Parameter file

def read_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError(f"cannot read parameter file {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"parameter file {path} is not valid TOML: {error}") from None

    def number(table, key, where):
        if key not in table:
            raise BudgetError(f"parameter file {path}: [{where}] has no {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"parameter file {path}: [{where}] {key} is not a number: {value!r}")
        return float(value)

    for section in ("core", "signal", "band"):
        if not isinstance(data.get(section), dict):
            raise BudgetError(f"parameter file {path} has no [{section}] table")
    parameters = {
        "core": {key: number(data["core"], key, "core") for key in ("a", "b", "c", "io", "ut", "capacitance")},
        "signal": {key: number(data["signal"], key, "signal") for key in ("m", "tone_hz")},
        "band": {key: number(data["band"], key, "band") for key in ("low_hz", "high_hz")},
        "sources": [],
    }
    for index, entry in enumerate(data.get("source", [])):
        where = f"source {index + 1}"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise BudgetError(f"parameter file {path}: {where} has no name")
        if entry.get("block") not in BLOCKS[1:]:
            raise BudgetError(f"parameter file {path}: {where} names no known block ({', '.join(BLOCKS[1:])})")
        ports = entry.get("ports")
        if ports == "bias":
            ports = None
        elif not isinstance(ports, dict) or not ports or any(port not in PORTS for port in ports):
            raise BudgetError(f"parameter file {path}: {where} needs ports, a table of {', '.join(PORTS)} or \"bias\"")
        else:
            ports = {port: number(ports, port, where + " ports") for port in ports}
        parameters["sources"].append({
            "name": entry["name"], "block": entry["block"], "ports": ports,
            "white": number(entry, "white", where),
            "corner_hz": number(entry, "corner_hz", where) if "corner_hz" in entry else 0.0,
        })
    return parameters


def build_sources(core, idc, entries):
    """A source with ports = "bias" is a fractional error of every Io-derived current"""
    sources = []
    for entry in entries:
        weights = entry["ports"] if entry["ports"] is not None else core.nominal_port_currents(idc)
        sources.append(Source(entry["name"], entry["block"], flicker_density(entry["white"], entry["corner_hz"]),
                              {port: weight for port, weight in weights.items() if weight != 0}))
    return sources


def budget_from_parameters(parameters, io=None, ut=None, capacitance=None, m=None):
    values = dict(parameters["core"])
    for key, value in (("io", io), ("ut", ut), ("capacitance", capacitance)):
        if value is not None:
            values[key] = value
    core = Core(**values)
    m = parameters["signal"]["m"] if m is None else m
    sources = build_sources(core, core.io, parameters["sources"])
    return Budget(core, core.io, m, parameters["signal"]["tone_hz"], sources)


# Command line

def command_density(arguments, parameters):
    budget = budget_from_parameters(parameters, arguments.io, arguments.ut, arguments.capacitance, m=0.0)
    frequency = budget.core.fo / 100
    density = math.sqrt(budget.psd(np.array([frequency]))[0])
    print(f"output_density_a_rthz = {density:.6g}")
    print(f"estimate: noise budget at m = 0 and {frequency:.4g} Hz (fo/100), state-space model with block sources")


def command_psd(arguments, parameters):
    budget = budget_from_parameters(parameters, arguments.io, arguments.ut, arguments.capacitance, m=arguments.m)
    frequency = np.geomspace(parameters["band"]["low_hz"], parameters["band"]["high_hz"], arguments.points)
    columns = [frequency, budget.psd(frequency)] + [budget.psd(frequency, blocks=(block,)) for block in BLOCKS]
    out = open(arguments.output, "w") if arguments.output else sys.stdout
    out.write(f"# estimate: averaged output PSD of the noise budget at m = {budget.m}, A^2/Hz\n")
    out.write("# frequency_hz total " + " ".join(BLOCKS) + "\n")
    for row in np.array(columns).T:
        out.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    if arguments.output:
        out.close()
        print(f"wrote {arguments.output}, estimate")


def command_report(arguments, parameters):
    frequency = band(parameters["band"]["low_hz"], parameters["band"]["high_hz"])
    quiet = budget_from_parameters(parameters, arguments.io, arguments.ut, arguments.capacitance, m=0.0)
    loaded = budget_from_parameters(parameters, arguments.io, arguments.ut, arguments.capacitance)
    total = math.sqrt(integrate(frequency, quiet.psd(frequency)))
    loaded_total = math.sqrt(integrate(frequency, loaded.psd(frequency)))
    print(f"estimate: noise budget, fo {quiet.core.fo / 1e3:.2f} kHz, band {frequency[0]:g} to {frequency[-1]:g} Hz")
    print(f"noise_na = {total * 1e9:.4g}")
    for block, power in quiet.split(frequency).items():
        print(f"{block}_na = {math.sqrt(power) * 1e9:.4g}")
    print(f"cross_term_db = {quiet.cross_term_db(frequency):.3g}")
    print(f"noise_loaded_na = {loaded_total * 1e9:.4g}")
    print(f"cross_term_loaded_db = {loaded.cross_term_db(frequency):.3g}")
    print(f"snr_db = {20 * math.log10(loaded.signal_rms() / loaded_total):.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ilotra noise budget (an estimate)")
    parser.add_argument("--parameters", default=str(DEFAULT_PARAMETERS))
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("density", "psd", "report"):
        command = commands.add_parser(name)
        command.add_argument("--io", type=float)
        command.add_argument("--ut", type=float)
        command.add_argument("--capacitance", type=float)
        command.add_argument("--parameters", default=argparse.SUPPRESS)
        if name == "psd":
            command.add_argument("--m", type=float, default=0.0)
            command.add_argument("--points", type=int, default=200)
            command.add_argument("--output")
    arguments = parser.parse_args(argv)
    try:
        parameters = read_parameters(arguments.parameters)
        {"density": command_density, "psd": command_psd, "report": command_report}[arguments.command](arguments, parameters)
    except BudgetError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
