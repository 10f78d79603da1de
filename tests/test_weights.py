import json
from pathlib import Path

import pytest

from celregen import benches, weights
from celregen.kits import kit
from celregen.design import design_path, load

ROOT = Path(__file__).parents[1]
NETLIST = [".subckt comparator vdd vss clk inp inn ibias outp outn",
           "XM5_0 outn outp xn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1",
           "XM5_1 outn outp xn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1",
           "XM6_0 outp outn xp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1",
           ".ends comparator"]
M5 = {"name": "M5", "gate": "outp"}


def test_a_planted_source_moves_every_finger_of_one_device():
    planted = weights.plant(NETLIST, M5, 1e-3)
    assert planted[1].split()[2] == planted[2].split()[2] == "outp_planted_M5"
    assert planted[3] == NETLIST[3]
    assert planted[-2] == "Vplanted_M5 outp_planted_M5 outp 0.001" and planted[-1] == ".ends comparator"


def test_a_device_missing_from_the_netlist_fails():
    with pytest.raises(weights.WeightError, match="no instance of M4"):
        weights.plant(NETLIST, {"name": "M4", "gate": "outn"}, 1e-3)


def test_a_gate_on_another_net_fails():
    with pytest.raises(weights.WeightError, match="not outn"):
        weights.plant(NETLIST, {"name": "M5", "gate": "outn"}, 1e-3)


def test_a_design_without_the_device_fails(tmp_path):
    design = load(design_path("sky130", ROOT))
    design["transistors"] = [entry for entry in design["transistors"] if entry["name"] != "M5"]
    with pytest.raises(weights.WeightError, match="the design has no M5"):
        weights.measure(design, tmp_path)


@pytest.mark.parametrize("text", ["", "{", '{"kit": "nokit"}'])
def test_a_missing_or_garbled_design_fails(tmp_path, text):
    path = tmp_path / "comparator.json"
    if text:
        path.write_text(text)
    assert weights.main([str(path), str(tmp_path / "work")]) == 2


def test_a_bench_without_the_comparator_include_fails(tmp_path):
    (tmp_path / "decision.spice").write_text("* no include\n.include conditions.spice\n")
    with pytest.raises(benches.BenchError, match="includes no comparator.spice"):
        benches.decision_run(tmp_path / "run", tmp_path / "comparator.spice", kit("sky130"), tmp_path)


@pytest.mark.bench
def test_a_source_at_the_preamplifier_input_moves_the_trip_point_by_itself(tmp_path):
    # MP1's gate is the input, so the trip point must move by exactly the planted voltage, against it
    shifts = weights.measure(load(design_path("sky130", ROOT)), tmp_path, devices=("MP1",))
    assert shifts["MP1"] == pytest.approx(-1.0, rel=0.01)
