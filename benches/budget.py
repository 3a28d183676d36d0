#!/usr/bin/env python3
"""Noise budget bench"""

# The budget is checked against ngspice .noise of the whole filter at the same corner. Its inputs
# come from simulation at that corner: Io from the filter's operating point, UT = k T / q, C from
# a run of the core's capacitors alone, and the other blocks' noise from each block run alone with
# its bias lines and ports held at the filter's operating point. A block run gives the noise that
# the block itself makes at its ports, which the budget then carries through its own transfers;
# the whole filter's .noise would give the answer that the budget is compared with.

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "model"))
import noise_budget as nb  # noqa: E402
from measure import MeasureError, read_raw  # noqa: E402

SWEEP = "dec 20 1 200k"
FAILURE = re.compile(r"error|abort|singular|too small|no such|not found|cannot|can't|failed", re.IGNORECASE)

# Port currents of bias_sources, with the sign that makes each the core's own port current
BIAS_PORTS = {"b": ("pb", 1), "x1": ("px1", 1), "h": ("ph", 1), "b5": ("pb5", 1), "x2": ("px2", -1)}


# A failed run or an unreadable result is a measurement error, as in the other benches
BenchError = MeasureError


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def write_spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
    for model in models:
        if not (pdk / model).is_file():
            raise BenchError(f"missing compiled model {pdk / model}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk / model}" for model in models]
    lines += ["optran 1 1 1 0 0 0"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, deck, outputs):
    """Run one deck; any error line, missing output or non-zero exit fails the bench

    The bench fixture finds the project through $ROOT, as in signoff's own deck runs.
    """
    print(f"running {name}", flush=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, ROOT=str(ROOT)))
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}): " + "; ".join(bad[:5]))
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name}: ngspice wrote no {output}")
    return log


def pick(data, name, path):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in data:
            return data[key]
    raise BenchError(f"{path} has no vector {name}")


def header_lines(title):
    return [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]


# Whole filter: operating point, .noise of the load current, and the lift transfer

def filter_deck():
    lines = header_lines("Ilotra budget, whole filter")
    lines += [
        f".include {ROOT / 'benches/fixture.spice'}",
        ".param dut_open=1",
        "Vsupply supply 0 {vdd}",
        "Vvdig vdig 0 {vdig}",
        "Vid vid 0 dc 0 ac 1",
        "xdut vdda 0 vinp vinn iout trim2 trim1 trim0 vbp vbp a a vlift vlift ilotra_lpf_open",
        "* Current into vlift for its transfer to the load",
        "Ilift 0 vlift dc 0 ac 0",
        "Hnoise noise_out 0 Vsense 1",
        ".control",
        "set filetype=ascii",
        "op",
        "write filter_op.raw all",
        f"noise v(noise_out) Vid {SWEEP}",
        "setplot noise1",
        "write filter_noise.raw onoise_spectrum",
        "setplot noise2",
        "write filter_total.raw onoise_total",
        "alter @vid[acmag]=0",
        "alter @ilift[acmag]=1",
        f"ac {SWEEP}",
        "write filter_lift.raw i(vsense)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Capacitors of the core alone

def capacitor_deck():
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text().splitlines()
    body, ports, inside = [], None, False
    for line in netlist:
        fields = line.split()
        if fields[:2] == [".subckt", "lpf_core"]:
            ports, inside = fields[2:], True
            continue
        if inside and fields and fields[0].lower() == ".ends":
            break
        if inside and fields:
            if fields[0][0] in "Cc" or (fields[0][0] in "Xx" and "cap_cmim" in (field.lower() for field in fields)):
                body.append(line)
    if ports is None:
        raise BenchError("the netlist has no lpf_core")
    if not any("cap_cmim" in line.lower() for line in body):
        raise BenchError("lpf_core has no cap_cmim")
    lines = [line for line in header_lines("Ilotra budget, core capacitors alone")[:2]]
    # Nets inside the core (c4, m9) touch capacitors only here, so give them a DC path
    lines += [".option rshunt=1e15"]
    lines += [f".subckt core_capacitors {' '.join(ports)}"] + body + [".ends"]
    for state in ("x1", "x2"):
        nodes = [f"drive_{state}" if port == state else "0" for port in ports]
        lines += [f"xcap_{state} {' '.join(nodes)} core_capacitors", f"Vdrive_{state} drive_{state} 0 dc 0 ac 1"]
    lines += [".control", "set filetype=ascii", "ac lin 1 1k 1k", "write capacitors.raw i(vdrive_x1) i(vdrive_x2)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Each block alone at the filter's operating point

def block_deck(voltage, io):
    def node(name):
        key = f"v({name})"
        if key not in voltage:
            raise BenchError(f"the filter's operating point has no {key}")
        return voltage[key]

    lines = header_lines("Ilotra budget, blocks alone")
    lines += [
        f"Vsupply vdd 0 dc {node('vdda'):.6f}",
        "* Bias lines held at the filter's levels",
        f"Vvbp vbp_held 0 dc {node('vbp'):.6f} ac 1",
        f"Vvbpc vbpc_held 0 dc {node('xdut.vbpc'):.6f}",
        f"Vvbn vbn_held 0 dc {node('xdut.vbn'):.6f} ac 0",
        f"Vvcas vcas_held 0 dc {node('xdut.vcas'):.6f}",
        "* ptat_bias, closed as in the filter",
        "xp vdd 0 0 0 0 vbp_ptat vbp_ptat vbpc_ptat ptat_bias",
        "* bias_sources with its core ports and vlift held",
        "xb vdd 0 vbp_held vbpc_held vbn_bias vcas_bias lift_held lift_held pb px1 ph pb5 px2 pccol 0 0 0 bias_sources",
        f"Vlift lift_held 0 dc {node('vlift'):.6f}",
        f"Vccol pccol 0 dc {node('xdut.ccol'):.6f}",
    ]
    for port, (net, _) in BIAS_PORTS.items():
        lines += [f"V{net} {net} 0 dc {node('xdut.' + port):.6f}", f"H{net} noise_{net} 0 V{net} 1"]
    lines += [
        "Hlift noise_lift 0 Vlift 1",
        "* vi_input with its output held",
        f"Vinp vinp_held 0 dc {node('vinp'):.6f}",
        f"Vinn vinn_held 0 dc {node('vinn'):.6f}",
        "xi vdd 0 vinp_held vinn_held vbp_held vbpc_held vbn_held pa vi_input",
        f"Va pa 0 dc {node('a'):.6f}",
        "Ha noise_a 0 Va 1",
        "* out_mirror fed by Q6's current, its output held",
        f"Ic6 pc6 0 dc {io:.6e}",
        "xo vdd 0 pc6 vcas_held vbpc_held pout out_mirror",
        f"Vout pout 0 dc {node('iout'):.6f}",
        "Hout noise_out 0 Vout 1",
    ]

    # Start every block from its own node voltages in the filter
    prefixes = {"xdut.xptat.": "xp.", "xdut.xbias.": "xb.", "xdut.xinput.": "xi.", "xdut.xout.": "xo."}
    for key, value in sorted(voltage.items()):
        match = re.fullmatch(r"v\((xdut\.x\w+\.)([\w.#]+)\)", key)
        if match and match.group(1) in prefixes and "#" not in match.group(2):
            lines.append(f".nodeset v({prefixes[match.group(1)]}{match.group(2)})={value:.6f}")
    lines += [f".nodeset v(vbp_ptat)={node('vbp'):.6f}", f".nodeset v(vbpc_ptat)={node('xdut.vbpc'):.6f}",
              f".nodeset v(vbn_bias)={node('xdut.vbn'):.6f}", f".nodeset v(vcas_bias)={node('xdut.vcas'):.6f}"]

    lines += [".control", "set filetype=ascii", "op", "write blocks_op.raw all"]
    outputs = {"a": "noise_a", "out": "noise_out", "lift": "noise_lift", "vbp": "vbp_ptat", "vbn": "vbn_bias"}
    outputs.update({net: f"noise_{net}" for net, _ in BIAS_PORTS.values()})
    for name, net in outputs.items():
        lines += [f"noise v({net}) Vvbp {SWEEP}", "setplot noise1",
                  f"write blocks_noise_{name}.raw onoise_spectrum", "destroy all"]
    currents = " ".join(f"i(v{net})" for net, _ in BIAS_PORTS.values())
    lines += [f"ac {SWEEP}", f"write blocks_vbp.raw {currents} i(va) v(vbn_bias)",
              "alter @vvbp[acmag]=0", "alter @vvbn[acmag]=1", f"ac {SWEEP}", "write blocks_vbn.raw i(va)",
              ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n", list(outputs)


def spectrum(folder, name):
    path = folder / f"blocks_noise_{name}.raw"
    data = read_raw(path)
    return pick(data, "frequency", path).real, pick(data, "onoise_spectrum", path).real ** 2


def write_fitted_sources(path, corner, sources):
    """White level at 20 kHz, flicker corner from 10 Hz and port weights at 1 kHz, as TOML"""
    lines = [f"# Block sources fitted from the budget bench at {corner}"]
    for source in sources:
        white = float(source.density_at(np.array([20e3]))[0])
        corner_hz = max(0.0, 10.0 * (float(source.density_at(np.array([10.0]))[0]) / white - 1))
        ports = ", ".join(f"{port} = {source.weight_at(port, np.array([1e3]))[0].real:.4g}" for port in source.weights)
        lines += ["", "[[source]]", f'name = "{source.name}"', f'block = "{source.block}"', f"ports = {{ {ports} }}",
                  f"white = {white:.4g}", f"corner_hz = {corner_hz:.4g}"]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))
    corner = environment("SIGNOFF_CORNER")
    parameters = nb.read_parameters(nb.DEFAULT_PARAMETERS)
    write_spiceinit(folder)

    # Whole filter
    run_ngspice(folder, "filter", filter_deck(),
                ["filter_op.raw", "filter_noise.raw", "filter_total.raw", "filter_lift.raw"])
    operating = read_raw(folder / "filter_op.raw")
    voltage = {name: value[0].real for name, value in operating.items() if name.startswith("v(")}
    io = abs(pick(operating, "i(vsense)", "filter_op.raw")[0].real)
    if not 0.2e-6 < io < 5e-6:
        raise BenchError(f"load current {io:.3e} A at the operating point is no bias current")
    noise = read_raw(folder / "filter_noise.raw")
    frequency = pick(noise, "frequency", "filter_noise.raw").real
    spice_psd = pick(noise, "onoise_spectrum", "filter_noise.raw").real ** 2
    spice_total = pick(read_raw(folder / "filter_total.raw"), "onoise_total", "filter_total.raw")[0].real
    lift = read_raw(folder / "filter_lift.raw")
    lift_transfer = pick(lift, "i(vsense)", "filter_lift.raw")
    lift_frequency = pick(lift, "frequency", "filter_lift.raw").real

    # Core capacitors
    run_ngspice(folder, "capacitors", capacitor_deck(), ["capacitors.raw"])
    capacitors = read_raw(folder / "capacitors.raw")
    capacitance = np.mean([abs(pick(capacitors, f"i(vdrive_{state})", "capacitors.raw")[0]) / (2 * math.pi * 1e3)
                           for state in ("x1", "x2")])

    # Blocks alone
    deck, names = block_deck(voltage, io)
    run_ngspice(folder, "blocks", deck, [f"blocks_noise_{name}.raw" for name in names] + ["blocks_vbp.raw", "blocks_vbn.raw"])
    vbp_ac = read_raw(folder / "blocks_vbp.raw")
    vbn_ac = read_raw(folder / "blocks_vbn.raw")
    ac_frequency = pick(vbp_ac, "frequency", "blocks_vbp.raw").real
    vbn_to_input = -pick(vbn_ac, "i(va)", "blocks_vbn.raw")

    sources = []
    block_frequency, density = spectrum(folder, "a")
    sources.append(nb.Source("vi_input", "vi_input", nb.table_density(block_frequency, density), {"input": 1.0}))
    block_frequency, density = spectrum(folder, "out")
    sources.append(nb.Source("out_mirror", "out_mirror", nb.table_density(block_frequency, density), {"output": 1.0}))
    for port, (net, _) in BIAS_PORTS.items():
        block_frequency, density = spectrum(folder, net)
        sources.append(nb.Source(f"bias_{port}", "bias_sources", nb.table_density(block_frequency, density), {port: 1.0}))
    block_frequency, density = spectrum(folder, "vbn")
    sources.append(nb.Source("bias_vbn", "bias_sources", nb.table_density(block_frequency, density),
                             {"input": nb.table_weight(ac_frequency, vbn_to_input)}))

    # vlift reaches the load only through what the state space leaves out, so its transfer is the
    # filter's own, from a current into vlift.
    block_frequency, density = spectrum(folder, "lift")
    sources.append(nb.Source("bias_vlift", "bias_sources", nb.table_density(block_frequency, density),
                             {"output": nb.table_weight(lift_frequency, lift_transfer)}))

    # PTAT noise on vbp moves every source, and vi_input's sink through vbn as well
    weights = {port: nb.table_weight(ac_frequency, sign * pick(vbp_ac, f"i(v{net})", "blocks_vbp.raw"))
               for port, (net, sign) in BIAS_PORTS.items()}
    through_vbn = pick(vbp_ac, "v(vbn_bias)", "blocks_vbp.raw") * vbn_to_input
    weights["input"] = nb.table_weight(ac_frequency, -pick(vbp_ac, "i(va)", "blocks_vbp.raw") + through_vbn)
    block_frequency, density = spectrum(folder, "vbp")
    sources.append(nb.Source("ptat_vbp", "ptat_bias", nb.table_density(block_frequency, density), weights))

    # Budget at this corner
    ut = nb.BOLTZMANN * (temperature + 273.15) / nb.ELECTRON_CHARGE
    settings = parameters["core"]
    core = nb.Core(settings["a"], settings["b"], settings["c"], io, ut, capacitance)
    band = nb.band(parameters["band"]["low_hz"], parameters["band"]["high_hz"])
    quiet = nb.Budget(core, io, 0.0, parameters["signal"]["tone_hz"], sources)
    loaded = nb.Budget(core, io, parameters["signal"]["m"], parameters["signal"]["tone_hz"], sources)
    budget_total = math.sqrt(nb.integrate(band, quiet.psd(band)))
    loaded_total = math.sqrt(nb.integrate(band, loaded.psd(band)))
    print("computing the time-domain match", flush=True)
    td_worst, _ = nb.compare_time_domain(core, io, parameters["signal"]["m"], parameters["signal"]["tone_hz"],
                                         2e3, parameters["band"]["high_hz"], seed=1)

    write_fitted_sources(folder / "sources.toml", corner, sources)

    # Spectra for the datasheet plot
    with open(folder / "budget_psd.txt", "w") as out:
        out.write(f"# {corner}: frequency_hz, .noise of the whole filter and the budget estimate at m = 0, A^2/Hz\n")
        for point, value in zip(frequency, spice_psd):
            out.write(f"{point:.6e} {value:.6e} {quiet.psd(np.array([point]))[0]:.6e}\n")

    print(f"estimate: noise budget at {corner} from the state-space model, Io {io * 1e6:.4f} uA, "
          f"UT {ut * 1e3:.3f} mV, C {capacitance * 1e12:.3f} pF, fo {core.fo / 1e3:.2f} kHz")
    print(f"io_ua = {io * 1e6:.5g}")
    print(f"ut_mv = {ut * 1e3:.5g}")
    print(f"capacitance_pf = {capacitance * 1e12:.5g}")
    print(f"spice_na = {spice_total * 1e9:.5g}")
    print(f"budget_na = {budget_total * 1e9:.5g}")
    print(f"spice_error_db = {nb.error_db(budget_total, spice_total):.4g}")
    print(f"budget_loaded_na = {loaded_total * 1e9:.5g}")
    print(f"snr_db = {20 * math.log10(loaded.signal_rms() / loaded_total):.4g}")
    print(f"cross_term_db = {quiet.cross_term_db(band):.4g}")
    print(f"cross_term_loaded_db = {loaded.cross_term_db(band):.4g}")
    print(f"td_match_db = {td_worst:.3g}")
    for block, power in quiet.split(band).items():
        print(f"split_{block}_na = {math.sqrt(power) * 1e9:.4g}")
    for source in quiet.sources:
        if source.block != "core":
            print(f"source_{source.name}_na = {math.sqrt(nb.integrate(band, quiet.source_psd(source, band))) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, nb.BudgetError) as error:
        print(f"budget bench failed: {error}", file=sys.stderr)
        sys.exit(1)
