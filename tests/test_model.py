import json
import math
from pathlib import Path

import pytest

from celregen import design as designs, model, reduce
from celregen.kits import BIAS_CURRENT, CLOCK_PERIOD, LOAD, kit
from celregen.tables import Table, load_resistors

ROOT = Path(__file__).parents[1]
KIT = kit("sky130")


@pytest.fixture(scope="module")
def sized():
    design = designs.load(designs.design_path("sky130", ROOT))
    corner = model.Corner(KIT, KIT.corner("tt"), design, model.load_wiring("sky130", ROOT))
    return design, corner, corner.predict(model.mismatch.load("sky130"))


def fingers(design, name):
    return next(entry["fingers"] for entry in design["transistors"] if entry["name"] == name)


def test_preamplifier_gain_is_gm_times_the_load(sized):
    design, corner, found = sized
    table = Table.load("sky130", "tt")
    tail, output = found["tail_v"], found["preamplifier_v"]
    gm = table.at("nfet_01v8", 0.5, KIT.common_mode - tail, output - tail, tail)["gm"] * fingers(design, "MP1")
    load = load_resistors("sky130", "tt")["res_high_po_0p69"]
    ohms = load["head_ohm"] + load["ohm_per_um"] * design["resistors"][0]["l_um"]
    assert found["load_ohm"] == pytest.approx(ohms, rel=1e-9)
    assert found["preamplifier_gain"] == pytest.approx(gm * ohms, rel=0.05)


def test_tail_current_is_the_mirror_ratio_of_the_bias(sized):
    design, _, found = sized
    mirrored = BIAS_CURRENT * fingers(design, "MT") / fingers(design, "MB") * 1e6
    # the tail works at under a third of the diode's drain voltage, so it carries less
    assert 0.75 * mirrored < found["tail_ua"] < mirrored


def test_tau_against_a_hand_calculation(sized):
    design, corner, found = sized
    # gate capacitance of the cross-coupled gates at 8 fF/um2, the load, and the wiring at one output
    wiring = model.load_wiring("sky130", ROOT)
    gates = 8e-15 * (0.35 * fingers(design, "M4") + 0.15 * fingers(design, "M6"))
    cout = LOAD + wiring["outp"] + wiring["outn:outp"] + gates
    assert found["cout_ff"] * 1e-15 == pytest.approx(cout, rel=0.3)

    # gm of M3 and M5 from their gm/ID at the metastable point, with no pole at the sources
    state = corner.metastable(found["preamplifier_v"])
    current = state["current_a"]
    gm = current * (state["M3"]["gm"] / state["M3"]["id"] + state["M5"]["gm"] / state["M5"]["id"])
    plain = found["cout_ff"] * 1e-15 / gm
    # the loop's gate resistance into the gates of M3 and M5 slows it to tau·(tau − plain) = plain·R·C
    delay = (wiring.gate_ohms["outp"] + wiring.gate_ohms["outn"]) / 2 * (state["M3"]["cgg"] + state["M5"]["cgg"])
    hand = (plain + math.sqrt(plain ** 2 + 4 * plain * delay)) / 2
    assert hand * 1e12 < found["tau_ps"] < 1.6 * hand * 1e12


def test_preamplifier_settling_against_a_hand_calculation(sized):
    design, corner, found = sized
    # the load in parallel with nothing, into the latch gates at 8 fF/um2, the pair's drains at
    # 0.6 fF a finger, and the wiring of one preamplifier output
    wiring = model.load_wiring("sky130", ROOT)
    capacitance = 8e-15 * 0.15 * fingers(design, "M1") + 0.6e-15 * fingers(design, "MP1") + wiring["pp"]
    assert found["settling_ps"] * 1e-12 == pytest.approx(found["load_ohm"] * capacitance, rel=0.3)


def test_supply_current_against_a_hand_sum(sized):
    _, _, found = sized
    # tail, bias, and both outputs charged from the supply once a cycle
    dynamic = found["cout_ff"] * 1e-15 * 2 * KIT.supply / CLOCK_PERIOD
    hand = (found["tail_ua"] * 1e-6 + BIAS_CURRENT + dynamic) * 1e6
    assert found["idd_ua"] == pytest.approx(hand, rel=0.15)


def test_swapped_tau_formula_is_far_off(sized):
    _, corner, found = sized
    state = corner.metastable(found["preamplifier_v"])
    regeneration = corner.regeneration(state)
    plain = regeneration["cout_f"] / regeneration["gm_eff_s"]
    # tau·(tau − tau0) = tau0·R·C, so tau lies between tau0 and tau0 + R·C
    tau, delay = regeneration["tau_s"], regeneration["gate_delay_s"]
    assert tau * (tau - plain) == pytest.approx(plain * delay, rel=1e-4)
    assert plain < tau < plain + delay


def test_the_gate_delay_is_the_wiring_resistance_times_the_loop_gates(sized):
    _, corner, found = sized
    state = corner.metastable(found["preamplifier_v"])
    wiring = model.load_wiring("sky130", ROOT)
    # about 270 ohms into 18 fF of M3 and M5 gates at tt, near 5 ps
    gates = state["M3"]["cgg"] + state["M5"]["cgg"]
    hand = (wiring.gate_ohms["outp"] + wiring.gate_ohms["outn"]) / 2 * gates
    assert corner.regeneration(state)["gate_delay_s"] == pytest.approx(hand, rel=1e-9)
    assert 2e-12 < hand < 10e-12


@pytest.mark.parametrize("name, length, error, message", [
    ("MP1", 2.5, model.RangeError, "L=2.5 um of nfet_01v8 is not tabulated"),
    ("M5", 0.6, model.ModelError, "no metastable point inside the tables at tt"),
])
def test_a_length_off_the_tables_is_refused_not_extrapolated(sized, name, length, error, message):
    design, _, _ = sized
    changed = json.loads(json.dumps(design))
    for entry in changed["transistors"]:
        if entry["name"] == name:
            entry["l_um"] = length
    corner = model.Corner(KIT, KIT.corner("tt"), changed, model.load_wiring("sky130", ROOT))
    with pytest.raises(error, match=message):
        corner.predict(model.mismatch.load("sky130"))


def test_wiring_matches_the_fresh_extraction():
    path = ROOT / "build/layout/sky130/comparator_rc.spice"
    assert path.is_file(), f"{path} is missing; run make extract"
    fresh = reduce.wiring_of(reduce.parse(path.read_text(), str(path)))
    committed = model.load_wiring("sky130", ROOT)
    nodes = [name for name in committed if ":" not in name] + ["outn:outp"]
    for name in nodes:
        assert committed[name] == pytest.approx(fresh.get(name, 0.0), rel=0.2), name
    netlist = reduce.parse(path.read_text(), str(path))
    for net, other in (("outp", "outn"), ("outn", "outp")):
        assert committed.gate_ohms[net] == pytest.approx(reduce.gate_resistance(netlist, net, other), rel=0.2), net


def test_missing_or_garbled_wiring_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no wiring estimate"):
        model.load_wiring("sky130", tmp_path)
    (tmp_path / "designs" / "sky130").mkdir(parents=True)
    (tmp_path / "designs" / "sky130" / "wiring.json").write_text('{"farads": {"outp": -1}}')
    with pytest.raises(model.ModelError, match="no farads"):
        model.load_wiring("sky130", tmp_path)
    for ohms in ('', ', "gate_ohms": {"outp": 270}', ', "gate_ohms": {"outp": 270, "outn": "x"}'):
        (tmp_path / "designs" / "sky130" / "wiring.json").write_text('{"farads": {"outp": 1e-15}' + ohms + '}')
        with pytest.raises(model.ModelError, match="no gate_ohms"):
            model.load_wiring("sky130", tmp_path)
