import re
from pathlib import Path

import pytest

from celregen import benches, model
from celregen.design import design_path, load
from celregen.kits import kit, read_printed

ROOT = Path(__file__).parents[1]
KIT = kit("sky130")
NETLIST = ROOT / "designs/sky130/comparator.spice"
LINE = re.compile(r"\s*(kick_mv)\s*=\s*(\S+)\s*$")
SPREAD = 1.5


def kick(log):
    value = read_printed(log, LINE, benches.BenchError).get("kick_mv")
    if value is None:
        raise benches.BenchError("the kickback bench printed no kick_mv")
    return value


def hand_kick(corner):
    # the losing output's discharge through M5 parts the x nodes by its current times M1's channel resistance.
    # The split reaches v(inp) − v(inn) through M1's gate-drain share of its gate node and then MP2's share of its own gate.
    pre = corner.preamplifier()
    state = corner.metastable(pre["output_v"])
    regeneration = corner.regeneration(state)

    # the current is taken where the outputs have parted by the metastable level. Linear regeneration
    # ends there and the losing output falls fastest.
    current = regeneration["cout_f"] * state["output_v"] / (2 * regeneration["tau_s"])

    # lt is at ground once the clock is high, so the latch pair sits in triode
    latch_input = corner.point("M1", pre["output_v"], 0.0)
    split = current / latch_input["gds"]

    pair = pre["pair"]
    output_node = latch_input["cgg"] + pair["cdd"]
    return split * latch_input["cgd"] / output_node * pair["cgd"] / pair["cgg"]


def schematic_corner():
    # the schematic has no wiring, so neither has the model here
    design = load(design_path("sky130", ROOT))
    return model.Corner(KIT, KIT.corner("tt"), design, model.Wiring({}, {"outp": 0.0, "outn": 0.0}))


# log parsing
def test_kick_reads_the_printed_value():
    log = "high                =  5.531551e-03 at=  2.831500e-08\nkick_mv = 4.634205e+00\n"
    assert kick(log) == pytest.approx(4.634205)


def test_a_log_without_kick_mv_fails():
    with pytest.raises(benches.BenchError, match="no kick_mv"):
        kick("high                =  5.531551e-03 at=  2.831500e-08\n")


@pytest.mark.parametrize("log", ["kick_mv = 4.63e+0x\n", "kick_mv = nan\n", "kick_mv = 1.5\nkick_mv = 1.5\n"])
def test_a_garbled_kick_mv_fails(log):
    with pytest.raises(benches.BenchError):
        kick(log)


# bench against the hand calculation
@pytest.mark.bench
def test_kickback_follows_the_hand_calculation(tmp_path):
    try:
        log = benches.run("kickback", tmp_path / "kickback", NETLIST, KIT)
    except benches.BenchError as error:
        pytest.fail(str(error))
    measured, hand = kick(log), hand_kick(schematic_corner()) * 1e3
    assert 1 / SPREAD < measured / hand < SPREAD, f"kick_mv {measured:.3f} against {hand:.3f} by hand"
