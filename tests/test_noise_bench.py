import json
import math
import re
from pathlib import Path

import pytest

from celregen import benches, kits, noise

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
KIT = kits.kit("sky130")
NETLIST = ROOT / "build/layout/sky130/comparator_rc.spice"
SCHEMATIC = ROOT / "designs/sky130/comparator.spice"
KNOWN_UV = 300.0
BOLTZMANN = 1.380649e-23

# points 25 and 30 of the bench's sweep from 1 MHz at ten points a decade
PREAMPLIFIER_HZ = 10 ** 8.5
LATCH_HZ = 1e9

PREAMPLIFIER = ("MP1", "MP2")
LOADS = ("RL1", "RL2")
TWINS = benches.TWINS
PORTS = {"vdd": "vdd", "vss": "0", "clk": "clk", "inp": "inp", "inn": "inn", "ibias": "ibias",
         "outp": "outp", "outn": "outn"}
PRINTED = re.compile(r"\s*(?:const\.)?(\w+)\s*=\s*(\S+)\s*$")

# each charge node: the gate of its input-pair device and the gate of its cross-coupled device
SOURCES = {"xn": ("pp", "outp"), "xp": ("pn", "outn")}


def instances(text):
    """Each device line of a netlist as (name, nodes, model, parameters)."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        models = [k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if models:
            k = models[0]
            found.append((words[0], words[1:k], words[k], words[k + 1:]))
    return found


def groups(path):
    """The schematic's fingers by device, such as M1 or RL2."""
    found = {}
    for name, nodes, model, parameters in instances(path.read_text()):
        found.setdefault(name[1:].split("_")[0].upper(), []).append((nodes, model, parameters))
    return found


def piece(node):
    return node.split("__")[0]


def charge_node(text, node):
    """The nodes that the input pair's drains and the cross-coupled pair's sources use for one charge node,
    and the pieces that a resistor joins to the node itself."""
    pair_gate, cross_gate = SOURCES[node]
    drains, sources = set(), set()
    for _, nodes, model, _ in instances(text):
        ends = {end for end in (nodes[0], nodes[2]) if piece(end) == node}
        if model == "sky130_fd_pr__nfet_01v8" and piece(nodes[1]) == pair_gate:
            drains |= ends
        if model == "sky130_fd_pr__nfet_01v8_lvt" and piece(nodes[1]) == cross_gate:
            sources |= ends
    joined = {node}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Rr" and node in words[1:3]:
            joined |= {end for end in words[1:3] if piece(end) == node}
    return drains, sources, joined


def printed(text):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def bench_node(node):
    return PORTS.get(node, f"x1.{node}")


def bias(nodes, voltages):
    """VGS, VDS and VSB of a device from the node voltages of an operating point."""
    drain, gate, source, bulk = (voltages[node] for node in nodes)
    return gate - source, drain - source, source - bulk


@pytest.fixture(scope="module")
def deck():
    benches.netlist(KIT, ["noise"])
    return (ROOT / "build/benches/sky130/noise.spice").read_text()


# parser

def test_the_source_capacitances_are_read():
    values = noise.read((CASES / "noise_sources_rc_tt.txt").read_text())
    assert values["cxn_ff"] == pytest.approx(19.85957)
    assert values["cxp_ff"] == pytest.approx(19.85614)
    assert "vn_uv" in noise.figures(values)


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^cxn_ff = .*\n", "", text), "no cxn_ff"),
    (lambda text: re.sub(r"(?m)^cxp_ff = .*\n", "", text), "no cxp_ff"),
    (lambda text: text.replace("cxp_ff = ", "cxp_ff = x"), "not a number"),
    (lambda text: text + "cxn_ff = 1.9859567670e+01\n", "printed twice"),
])
def test_a_run_without_its_source_capacitances_fails(edit, message):
    text = edit((CASES / "noise_sources_rc_tt.txt").read_text())
    with pytest.raises(noise.NoiseError, match=message):
        noise.figures(noise.read(text))


def test_an_unbracketed_run_needs_no_source_capacitances():
    assert noise.figures(noise.read("bracket = 0.000000e+00\n")) == {}


# twins

def test_the_twins_are_one_finger_of_each_latch_device():
    design = json.loads((ROOT / "designs/sky130/comparator.json").read_text())
    devices = {device["name"]: device for device in design["transistors"]}
    lines = benches.twins_lines(KIT, design, "test")
    fingers = dict(word.split("=") for line in lines if line.startswith(".param ") for word in line.split()[1:])
    for name in TWINS:
        twin = [line for line in lines if line.startswith(f"Xtwin_{name.lower()} ")]
        assert len(twin) == 1, twin
        assert f"sky130_fd_pr__{devices[name]['model']} " in twin[0]
        assert f"L={devices[name]['l_um']:g} W=1 " in twin[0]
        assert int(fingers[f"fingers_{name.lower()}"]) == devices[name]["fingers"]


def test_a_design_without_a_twin_device_is_refused():
    design = json.loads((ROOT / "designs/sky130/comparator.json").read_text())
    design["transistors"] = [device for device in design["transistors"] if device["name"] != "M7"]
    with pytest.raises(benches.BenchError, match="the design has no M7"):
        benches.twins_lines(KIT, design, "test")


# charge nodes

@pytest.mark.parametrize("path", [SCHEMATIC, NETLIST], ids=["schematic", "reduced"])
@pytest.mark.parametrize("node", ["xn", "xp"])
def test_the_charge_node_joins_the_input_pair_and_the_cross_coupled_sources(path, node):
    assert path.is_file(), f"{path} is missing"
    drains, sources, joined = charge_node(path.read_text(), node)
    # the input pair's drains lie on the node itself, and the cross-coupled sources on it or on a piece
    # that the extraction joins to it by one resistor
    assert drains == {node}, drains
    assert sources and sources <= joined, (sources, joined)


def test_a_missing_charge_node_is_found():
    text = re.sub(r"\bxn\b", "xq", SCHEMATIC.read_text())
    drains, sources, _ = charge_node(text, "xn")
    assert not drains and not sources


# bench runs

@pytest.mark.bench
def test_the_deck_refuses_a_netlist_without_the_charge_node(deck, tmp_path):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(re.sub(r"\bxn\b", "xq", SCHEMATIC.read_text()))
    built = tmp_path / "built"
    built.mkdir()
    (built / "noise.spice").write_text(deck)
    (built / "twins.spice").write_text((ROOT / "build/benches/sky130/twins.spice").read_text())
    with pytest.raises(benches.BenchError, match="no capacitance at x1.xn or x1.xp"):
        benches.run("noise", tmp_path / "run", netlist, KIT, built)


@pytest.mark.bench
def test_a_known_input_source_gives_its_sigma(deck, tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make extract"

    # the device sources stay off, and a source held for each clock period adds a known sigma at the input
    deck, found = re.subn(r"(?m)^\.param known=0$", f".param known={KNOWN_UV:g}u", deck)
    assert found == 1, "the noise bench has no known-source parameter"
    built = tmp_path / "built"
    built.mkdir()
    (built / "noise.spice").write_text(".option seed=1\n" + deck)
    (built / "twins.spice").write_text((ROOT / "build/benches/sky130/twins.spice").read_text())
    try:
        log = benches.run("noise", tmp_path / "run", NETLIST, KIT, built)
    except benches.BenchError as error:
        pytest.fail(str(error))

    values = noise.read(log)
    assert values["per"] * noise.LEVELS == 700
    assert values["spread_uv"] == pytest.approx(KNOWN_UV / 2)
    found = noise.figures(values)
    assert "vn_uv" in found, "the S-curve gave no sigma"
    assert abs(found["vn_uv"] - KNOWN_UV) < 3 * found["vn_error_uv"], found


# density holds: the bench's own small-signal part at tt on the schematic, then each device alone

def hold_deck(deck, devices):
    head, control = deck.split(".control", 1)
    marker = "* a stop after every decision of the successive approximation"
    assert marker in control, "the noise bench's control block has changed; the hold no longer knows where its densities end"
    control = control.split(marker)[0]

    nodes = sorted({node for name in (*PREAMPLIFIER, *LOADS) for node in devices[name][0][0]} - set(PORTS))
    probes = ["Iprobepre x1.pp x1.pn dc 0 ac 0"]
    saved = ["gain", "zdm", *(f"reset_{node}" for node in (*nodes, "vdd", "inp", "inn"))]

    # a vector of the const plot must exist before an analysis's plot can assign it
    lines = [
        "setplot const",
        *(f"let {name} = 0" for name in saved),
        "",
        "* reset point: the preamplifier's gain and its output impedance to a current across pn and pp",
        "alter vpoint ac = 1",
        "op",
        *(f"let const.reset_{node} = v({bench_node(node)})" for node in (*nodes, "vdd", "inp", "inn")),
        f"ac lin 1 {PREAMPLIFIER_HZ:.9e} {PREAMPLIFIER_HZ:.9e}",
        "let const.gain = mag(v(x1.pn) - v(x1.pp))",
        "alter vpoint ac = 0",
        "alter iprobepre ac = 1",
        f"ac lin 1 {PREAMPLIFIER_HZ:.9e} {PREAMPLIFIER_HZ:.9e}",
        "let const.zdm = mag(v(x1.pn) - v(x1.pp)) / 2",
        "alter iprobepre ac = 0",
    ]
    saved += ["density", "preamp", "temperature"]
    lines += ["setplot const", *(f"print {name}" for name in saved), ".endc", ".end"]
    return head + "\n".join(probes) + "\n.control" + control + "\n".join(lines) + "\n"


def twin_deck(deck):
    """The bench with the clock held at 0.7 of the supply and the outputs held 0.2 V apart, so that every
    latch device conducts and the two sides differ, and the bench's own twin block run at that point."""
    head, control = deck.split(".control", 1)
    head, found = re.subn(r"(?m)^Vclk clk GND .*$", "Vclk clk GND {0.7 * vdd}", head)
    assert found == 1, "the noise bench has no clock source Vclk"
    head += "Bapart outp outn I = 10m * (v(outp) - v(outn) - 0.2)\n"
    body = control.split("    while k lt taps\n", 1)[1].split("      destroy all\n", 1)[0]
    assert "noise v(twin_m1_sense)" in body, "the noise bench's twin block has changed"
    nodes = {"xn": "x1.xn", "pp": "x1.pp", "lt": "x1.lt", "outn": "outn", "outp": "outp", "clk": "clk", "vdd": "vdd"}
    lines = ["setplot const", *(f"let on_{name} = vector(2)" for name in nodes),
             *(f"let dens_{name.lower()} = vector(2)" for name in TWINS), "op",
             *(f"let const.on_{name}[0] = v({node})" for name, node in nodes.items()),
             body.replace("[k]", "[0]"), "setplot const",
             *(f"let twin_{name.lower()} = dens_{name.lower()}[0]" for name in TWINS),
             *(f"let meta_{name} = on_{name}[0]" for name in nodes),
             *(f"print twin_{name.lower()}" for name in TWINS), *(f"print meta_{name}" for name in nodes)]
    return head + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def single_deck(devices, voltages):
    """Each device alone at its bias, all its fingers, with its drain current read through a unit transresistance."""
    names = [f"s_{name.lower()}" for name in (*PREAMPLIFIER, *TWINS)] + [f"r_{name.lower()}" for name in LOADS]
    body, control = [], [".control", "setplot const", *(f"let {name} = 0" for name in names)]
    for name, bias_at, hertz in [*((name, voltages["reset"], PREAMPLIFIER_HZ) for name in PREAMPLIFIER),
                                 *((name, voltages["twin"], LATCH_HZ) for name in TWINS)]:
        tag = name.lower()
        gate_source, drain_source, source_bulk = bias(devices[name][0][0], bias_at)
        for finger, (_, model, parameters) in enumerate(devices[name]):
            body.append(f"X{tag}_{finger} d{tag} g{tag} 0 b{tag} {model} {' '.join(parameters)}")
        body += [f"Vfeed{tag} feed{tag} 0 dc {drain_source:.9g}", f"Vmeter{tag} feed{tag} d{tag} 0",
                 f"Vg{tag} g{tag} 0 dc {gate_source:.9g} ac 1", f"Vb{tag} b{tag} 0 dc {-source_bulk:.9g}",
                 f"Hsense{tag} sense{tag} 0 Vmeter{tag} 1"]
        # a noise run at one frequency leaves only its spectrum, as the current plot
        control += [f"noise v(sense{tag}) vg{tag} lin 1 {hertz:.9e} {hertz:.9e}",
                    f"let const.s_{tag} = onoise_spectrum", "setplot const", f"print s_{tag}"]
    reset = voltages["reset"]
    for name in LOADS:
        tag = name.lower()
        (top, bottom, bulk), model, parameters = devices[name][0]
        assert len(devices[name]) == 1 and bulk == "vss", devices[name]
        body += [f"X{tag} top{tag} bottom{tag} 0 {model} {' '.join(parameters)}",
                 f"Vtop{tag} top{tag} 0 dc {reset[top]:.9g}", f"Vbottom{tag} bottom{tag} 0 dc {reset[bottom]:.9g}"]
        control += ["op", f"let const.r_{tag} = abs((v(top{tag}) - v(bottom{tag})) / i(vtop{tag}))", "setplot const",
                    f"print r_{tag}"]
    return "\n".join(["* each device of the comparator alone", *body, *control, ".endc"])


@pytest.fixture(scope="module")
def holds(deck, tmp_path_factory):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing"
    devices = groups(SCHEMATIC)
    missing = [name for name in (*PREAMPLIFIER, *LOADS, *TWINS) if name not in devices]
    assert not missing, f"the schematic has no {', '.join(missing)}"

    folder = tmp_path_factory.mktemp("holds")
    built = folder / "built"
    built.mkdir()
    (built / "twins.spice").write_text((ROOT / "build/benches/sky130/twins.spice").read_text())
    (built / "noise.spice").write_text(hold_deck(deck, devices))
    try:
        bench = printed(benches.run("noise", folder / "bench", SCHEMATIC, KIT, built))
        (built / "noise.spice").write_text(twin_deck(deck))
        bench |= printed(benches.run("noise", folder / "twins", SCHEMATIC, KIT, built))
    except benches.BenchError as error:
        pytest.fail(str(error))
    reset = {key[6:]: value for key, value in bench.items() if key.startswith("reset_")}
    twin = {key[5:]: value for key, value in bench.items() if key.startswith("meta_")}
    reset["vss"] = twin["vss"] = 0.0

    try:
        alone = printed(benches.simulate(folder / "alone", single_deck(devices, {"reset": reset, "twin": twin}), KIT))
    except benches.BenchError as error:
        pytest.fail(str(error))
    expected = [f"s_{name.lower()}" for name in (*PREAMPLIFIER, *TWINS)] + [f"r_{name.lower()}" for name in LOADS]
    missing = [name for name in expected if not alone.get(name)]
    assert not missing, f"the single-device run printed no {', '.join(missing)}; see {folder / 'alone' / 'run.log'}"
    return bench, alone, devices


@pytest.mark.bench
def test_the_preamplifier_density_is_the_sum_of_its_devices(holds):
    bench, alone, _ = holds

    # a current across pn and pp, the channel noise of MP1 or MP2 and the loads' current noise
    # all reach the output as a differential current, so they share its impedance zdm
    thermal = 4 * BOLTZMANN * bench["temperature"]
    current = sum(alone[f"s_{name.lower()}"] ** 2 for name in PREAMPLIFIER)
    current += sum(thermal / alone[f"r_{name.lower()}"] for name in LOADS)
    hand = math.sqrt(current) * bench["zdm"] / bench["gain"]
    assert hand == pytest.approx(bench["density"], rel=0.10), (hand, bench["density"])

    # the bench injects the difference of the two sides across pn and pp, each side half the sum's power
    assert math.sqrt(current) / 2 == pytest.approx(bench["preamp"], rel=0.10), (math.sqrt(current) / 2, bench["preamp"])


@pytest.mark.bench
@pytest.mark.parametrize("name", TWINS)
def test_each_twin_gives_its_device_alone(holds, name):
    bench, alone, devices = holds

    # one finger of the twin at the bias the bench sets, against every finger of the device at the
    # schematic's own nodes; the outputs held apart make a swapped terminal show
    fingers = len(devices[name])
    assert bench["meta_outp"] - bench["meta_outn"] > 0.1
    assert math.sqrt(fingers) * bench[f"twin_{name.lower()}"] == pytest.approx(alone[f"s_{name.lower()}"], rel=0.02)
