"""npn13G2 probe coverage of the sine, idle and startup benches"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

PROBE = re.compile(r"^let ((?:vce|vbe)_\w+) = v\(([^)]+)\)(?: - v\(([^)]+)\))?\s*$")


def subcircuits(text):
    """{name: (ports, body lines)} of a SPICE text, continuation lines joined."""
    found, current = {}, None
    for line in measure.spice_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def probe_lines(kind):
    """{name: (first node, second node)} of the probe file's lines of one kind; 0 where no second node."""
    probes = {}
    for line in (ROOT / "benches" / "npn_probes.spice").read_text().splitlines():
        match = PROBE.match(line)
        if match and match.group(1).startswith(kind + "_"):
            probes[match.group(1)] = (match.group(2), match.group(3) or "0")
    return probes


def bench_probes():
    """{name: (collector node, emitter node)} of the collector-emitter probes."""
    return probe_lines("vce")


def top_name(net, top_ports, top_map):
    """Bench node name of a net of ilotra_lpf_open."""
    if net not in top_ports:
        return f"xdut.xlpf.{net}"
    outer = top_map[net]
    return {"vdda": "vdda", "vssa": "0"}.get(outer, f"xdut.{outer}")


def npn_nodes():
    """(instance, collector, emitter) of every npn13G2 in the filter, as bench node names."""
    top = subcircuits((ROOT / "spice" / "ilotra_lpf.spice").read_text())
    open_ports, open_body = top["ilotra_lpf_open"]
    closed_ports, closed_body = top["ilotra_lpf"]
    wrapper = next(words for words in closed_body if words[-1] == "ilotra_lpf_open")
    top_map = dict(zip(open_ports, wrapper[1:-1]))
    nodes = []
    for words in open_body:
        if not words[0].lower().startswith("x"):
            continue
        instance, nets, cell = words[0], words[1:-1], words[-1]
        netlist = ROOT / "build" / f"{cell}.spice"
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing; run make first")
        ports, body = subcircuits(netlist.read_text())[cell]
        port_nets = dict(zip(ports, nets))

        def name(node):
            if node in port_nets:
                return top_name(port_nets[node], open_ports, top_map)
            return f"xdut.xlpf.{instance}.{node}"

        for device in body:
            if "npn13G2" in device:
                model = device.index("npn13G2")
                collector, base, emitter = device[1:4]
                assert model == 5, f"unexpected npn13G2 line {' '.join(device)}"
                nodes.append((f"{instance}.{device[0]}", name(collector), name(emitter), name(base)))
    return nodes


def test_every_npn_has_a_probe():
    probes = set(bench_probes().values())
    nodes = npn_nodes()
    print(f"{len(nodes)} npn13G2 instances, {len(probes)} probes")
    assert len(nodes) > 300
    missing = sorted({(device.split("[")[0], collector, emitter) for device, collector, emitter, base in nodes
                      if (collector, emitter) not in probes})
    assert not missing, f"npn13G2 without a probe: {missing}"


def test_every_probe_has_its_base_emitter_probe():
    collector_probes, base_probes = bench_probes(), probe_lines("vbe")
    nodes = npn_nodes()
    print(f"{len(collector_probes)} collector-emitter and {len(base_probes)} base-emitter probes")
    assert set(base_probes) == {"vbe_" + name[len("vce_"):] for name in collector_probes}
    assert tuple(base_probes) == measure.NPN_BASE_PROBES
    for name, (collector, emitter) in collector_probes.items():
        bases = {base for device, device_collector, device_emitter, base in nodes
                 if (device_collector, device_emitter) == (collector, emitter)}
        assert bases == {base_probes["vbe_" + name[len("vce_"):]][0]}, f"{name}: bases {bases}"
        assert base_probes["vbe_" + name[len("vce_"):]][1] == emitter, name


@pytest.mark.parametrize("bench, record", [("sine", "sine.txt"), ("idle", "idle_vce.txt"),
                                           ("startup", "startup_npn.txt"), ("supply_events", "events_dip.txt"),
                                           ("supply_events", "events_slow_ramp.txt")])
def test_bench_writes_the_probes_that_measure_reads(bench, record):
    probes = bench_probes()
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert ".include $ROOT/benches/npn_probes.spice" in deck
    written = re.search(rf"^wrdata {re.escape(record)} (.*)$", deck, re.M).group(1).split()
    assert set(probes) == set(measure.NPN_PROBES)
    assert set(measure.NPN_PROBES) <= set(written)
    if bench in ("startup", "supply_events"):
        assert set(measure.NPN_BASE_PROBES) <= set(written)


def test_saved_nodes_hold_every_probe_node():
    text = (ROOT / "benches" / "npn_nodes.spice").read_text()
    saved = set(re.findall(r"v\(([^)]+)\)", " ".join(line for line in text.splitlines() if line.startswith(".save"))))
    nodes = {node for pair in list(bench_probes().values()) + list(probe_lines("vbe").values()) for node in pair}
    missing = sorted(nodes - saved - {"0"})
    print(f"{len(nodes)} probe nodes, {len(saved)} saved")
    assert not missing, f"npn_nodes.spice saves no {missing}"


@pytest.mark.parametrize("bench, record", [("startup", "startup_live_vbe.txt"), ("supply_events", "events_live_vbe.txt")])
def test_ramp_benches_save_and_write_the_live_base_emitter_probes(bench, record):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert ".include $ROOT/benches/npn_nodes.spice" in deck
    header = re.search(rf'^echo "(vbe_[^"]*)" > {re.escape(record)}$', deck, re.M).group(1).split()
    values = re.search(rf'^echo "([^"]*)" >> {re.escape(record)}$', deck, re.M).group(1).split()
    assert tuple(header) == measure.NPN_BASE_PROBES
    assert values == [f"$&{name}" for name in header]


def test_probe_parser_reads_both_forms():
    assert PROBE.match("let vce_q1 = v(xdut.xlpf.b) - v(xdut.vlift)").groups() == ("vce_q1", "xdut.xlpf.b", "xdut.vlift")
    assert PROBE.match("let vce_ptat_q1 = v(xdut.xlpf.xptat.base)").group(3) is None
