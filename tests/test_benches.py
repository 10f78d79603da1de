import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from celregen import benches, decision, kits, model, weights
from celregen.design import design_path, load

ROOT = Path(__file__).parents[1]
KIT = kits.kit("sky130")
BUILT = ROOT / "build/benches/sky130"
NETLIST = ROOT / "designs/sky130/comparator.spice"
PLANTED_VOLTS = 200e-6

pytestmark = pytest.mark.bench


def simulate(folder, body):
    try:
        return benches.simulate(folder, body, KIT)
    except benches.BenchError as error:
        pytest.fail(str(error))


def decision_bench(folder, netlist):
    return benches.decision_run(folder, netlist, KIT, BUILT)


def latch_gates():
    transistors = {device["name"]: device for device in load(design_path("sky130", ROOT))["transistors"]}
    return transistors["M1"], transistors["M2"]


def planted(folder):
    # a source in series with the gate of M1 alone, in a copy of the netlist
    first, _ = latch_gates()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "comparator.spice"
    path.write_text("\n".join(weights.plant(NETLIST.read_text().splitlines(), first, PLANTED_VOLTS)) + "\n")
    return path


def preamplifier_gain(folder):
    first, second = latch_gates()
    conditions = KIT.conditions()
    vdd, vcm, bias = conditions["vdd"], conditions["vcm"], conditions["ibias"]
    body = f"""
.include "{NETLIST}"
x1 vdd 0 0 inp inn ibias outp outn comparator
vvdd vdd 0 {vdd}
ibias vdd ibias {bias}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
.control
alter vinp dc = {vcm + 0.5e-3}
alter vinn dc = {vcm - 0.5e-3}
op
let gain = (v(x1.{first['gate']}) - v(x1.{second['gate']})) / 1m
print gain
.endc
"""
    return float(re.search(r"(?m)^gain = (\S+)", simulate(folder, body))[1])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    benches.netlist(KIT, ["decision"])
    work = tmp_path_factory.mktemp("benches")
    with ThreadPoolExecutor(max_workers=2) as pool:
        clean = pool.submit(decision_bench, work / "clean", NETLIST)
        offset = pool.submit(decision_bench, work / "planted", planted(work / "netlist"))
        gain = pool.submit(preamplifier_gain, work / "gain")
        return {"clean": clean.result(), "planted": offset.result(), "gain": gain.result()}


def test_planted_offset_keeps_tau(runs):
    clean, offset = runs["clean"][1], runs["planted"][1]
    assert "tau_ps" in clean and "tau_ps" in offset
    assert offset["tau_ps"] == pytest.approx(clean["tau_ps"], rel=0.03)


def test_planted_offset_moves_the_trip_point(runs):
    shift = runs["planted"][0]["trip_uv"] - runs["clean"][0]["trip_uv"]
    expected = -PLANTED_VOLTS * 1e6 / runs["gain"]
    assert shift == pytest.approx(expected, rel=0.1)


def test_the_model_gives_the_preamplifier_gain_of_the_simulation(runs):
    # the pair's tail sits between the tables' VSB values, where its conductances are interpolated
    design = load(design_path("sky130", ROOT))
    corner = model.Corner(KIT, KIT.corner("tt"), design, model.Wiring({}, {"outp": 0.0, "outn": 0.0}))
    assert corner.preamplifier()["gain"] == pytest.approx(runs["gain"], rel=0.03)


def test_decision_time_follows_the_regeneration_model(runs):
    values, found = runs["clean"]
    tau, gain, swing, half_period = found["tau_ps"] * 1e-12, runs["gain"], KIT.supply / 2, kits.CLOCK_PERIOD / 2

    # t0 from td = t0 + tau ln(Vswing/(A dV)) at the 100 uV and 10 uV pairs, with A the preamplifier's gain
    pairs = {name: step for name, step in decision.STEPS.items() if abs(step) < 1e-3}
    start = sum(values[f"td_{name}"] - tau * math.log(swing / (gain * abs(step))) for name, step in pairs.items()) / len(pairs)
    predicted = start + tau * math.log(swing / (gain * 1e-3))

    assert 0 < start < min(predicted, half_period)
    assert found["td_1mv_ns"] == pytest.approx(predicted * 1e9, rel=0.05)


def predicted_tt():
    path = ROOT / "build/predictions/sky130.json"
    assert path.is_file(), f"{path} is missing; run make predictions"
    return json.loads(path.read_text())["corners"]["tt"]


def test_predicted_decision_time_against_the_bench(runs):
    # the schematic at tt; the model counts the layout's wiring capacitance but not its resistance
    measured = runs["clean"][1]["td_1mv_ns"]
    assert 0.5 < predicted_tt()["td_1mv_ns"] / measured < 2


def test_gain_and_start_give_back_the_1mv_input(runs):
    values, found = runs["clean"]
    prediction = predicted_tt()
    tau, start, gain = prediction["tau_ps"] * 1e-12, prediction["t0_ps"] * 1e-12, prediction["gain"]
    swing = KIT.supply / 2
    implied = swing / gain * math.exp(-(found["td_1mv_ns"] * 1e-9 - start) / tau)
    assert 0.5e-3 < implied < 2e-3


PLANTED_M5_VOLTS = 20e-3


def offset_bench(folder, netlist):
    try:
        log = benches.run("offset", folder, netlist, KIT, BUILT)
    except benches.BenchError as error:
        pytest.fail(str(error))
    printed = dict(re.findall(r"(?m)^\s*(vos_mv|vos_shift_mv|vos_shift_bound)\s*=\s*(\S+)\s*$", log))
    assert set(printed) == {"vos_mv", "vos_shift_mv", "vos_shift_bound"}, f"the offset bench printed {sorted(printed)}"
    assert float(printed.pop("vos_shift_bound")) == 0, "the stepped search left its window"
    return {name: float(value) * 1e-3 for name, value in printed.items()}


@pytest.fixture(scope="module")
def planted_m5(tmp_path_factory):
    # a threshold error of either sign on M5 alone, planted in series with its gates
    benches.netlist(KIT, ["offset"])
    fifth = next(device for device in load(design_path("sky130", ROOT))["transistors"] if device["name"] == "M5")
    work = tmp_path_factory.mktemp("planted_m5")

    def run(volts):
        folder = work / f"{volts:+g}"
        folder.mkdir()
        netlist = folder / "comparator.spice"
        netlist.write_text("\n".join(weights.plant(NETLIST.read_text().splitlines(), fifth, volts)) + "\n")
        return offset_bench(folder / "run", netlist)

    with ThreadPoolExecutor(max_workers=2) as pool:
        plus, minus = pool.map(run, (PLANTED_M5_VOLTS, -PLANTED_M5_VOLTS))
    return {name: (plus[name] - minus[name]) / (2 * PLANTED_M5_VOLTS) for name in plus}


def test_the_offset_bench_sees_m5_as_the_decision_bench_does(planted_m5):
    # the trip point's move per volt at M5's gates, from the decision bench by python3 -m celregen.weights
    assert planted_m5["vos_mv"] == pytest.approx(-0.3196, rel=0.1)


def schematic_weights(step=0.0, corner_name="tt"):
    from celregen import model
    corner = model.Corner(KIT, KIT.corner(corner_name), load(design_path("sky130", ROOT)),
                          model.Wiring({}, {"outp": 0.0, "outn": 0.0}))
    return corner.latch_weights(corner.preamplifier(), step)


def test_the_model_weighs_m5_as_the_offset_bench_does(planted_m5):
    # the schematic has no wiring, so neither has the model here
    assert schematic_weights()["M5"] == pytest.approx(-planted_m5["vos_mv"], rel=0.2)


def test_the_supply_step_follows_the_model_at_m5(planted_m5):
    # the step lowers M5's weight, so the stepped trip point moves back toward the unplanted one
    predicted = schematic_weights()["M5"] - schematic_weights(0.1)["M5"]
    assert planted_m5["vos_shift_mv"] * predicted > 0
    assert 0.5 < planted_m5["vos_shift_mv"] / predicted < 2


PLANTED_COLD_VOLTS = 5e-3
COLD = KIT.corner("ss_cold")


def trip_point(folder, netlist, corner):
    try:
        log = benches.run("offset", folder, netlist, KIT, BUILT, corner)
    except benches.BenchError as error:
        pytest.fail(str(error))
    found = re.findall(r"(?m)^\s*vos_mv\s*=\s*(\S+)\s*$", log)
    assert len(found) == 1, f"the offset bench printed {len(found)} trip points; see {folder / 'run.log'}"
    return float(found[0]) * 1e-3


@pytest.fixture(scope="module")
def planted_cold(tmp_path_factory):
    # a source of either sign in series with the gates of one latch device at a time
    benches.netlist(KIT, ["offset"])
    transistors = {device["name"]: device for device in load(design_path("sky130", ROOT))["transistors"]}
    work = tmp_path_factory.mktemp("planted_cold")

    def run(case):
        name, volts = case
        folder = work / f"{name}{volts:+g}"
        folder.mkdir()
        netlist = folder / "comparator.spice"
        netlist.write_text("\n".join(weights.plant(NETLIST.read_text().splitlines(), transistors[name], volts)) + "\n")
        return case, trip_point(folder / "run", netlist, COLD)

    cases = [(name, sign * PLANTED_COLD_VOLTS) for name in ("M1", "M5", "M3") for sign in (1, -1)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        trips = dict(pool.map(run, cases))
    return {name: (trips[(name, PLANTED_COLD_VOLTS)] - trips[(name, -PLANTED_COLD_VOLTS)]) / (2 * PLANTED_COLD_VOLTS)
            for name in ("M1", "M5", "M3")}


@pytest.fixture(scope="module")
def cold_weights():
    return schematic_weights(corner_name="ss_cold")


@pytest.mark.parametrize("name", ["M1", "M5"])
def test_the_model_weighs_the_latch_as_the_offset_bench_does_at_ss_cold(planted_cold, cold_weights, name):
    # the schematic has no wiring, so neither has the model here
    assert cold_weights[name] == pytest.approx(-planted_cold[name], rel=0.2)


@pytest.mark.xfail(strict=True, reason="listed miss: M3 at ss_cold, the model weighs it 0.181 where the "
                                       "offset bench on the schematic moves 0.024 per volt; at the planted weight "
                                       "the predicted sigma would fall by about 0.1 mV")
def test_the_model_weighs_m3_as_the_offset_bench_does_at_ss_cold(planted_cold, cold_weights):
    assert cold_weights["M3"] == pytest.approx(-planted_cold["M3"], rel=0.2)
