from pathlib import Path

import numpy as np
import pytest

from celregen import design as designs, latch, model
from celregen.kits import kit
from celregen.tables import RangeError

ROOT = Path(__file__).parents[1]
KIT = kit("sky130")


@pytest.fixture(scope="module")
def corner():
    design = designs.load(designs.design_path("sky130", ROOT))
    return model.Corner(KIT, KIT.corner("tt"), design, model.load_wiring("sky130", ROOT))


@pytest.fixture(scope="module")
def transient(corner):
    preamplifier = corner.preamplifier()
    found = latch.Latch(corner, preamplifier)
    times, states = found.trajectory()
    return corner, preamplifier, found, times, states


def test_the_evaluation_ends_at_the_metastable_point(transient):
    corner, preamplifier, _, _, states = transient
    # the preamplifier outputs are still coming back from the latch's kick, so the gates sit a little low
    state = corner.metastable(states[3, -1])
    assert states[0, -1] == pytest.approx(state["output_v"], abs=0.02)
    assert states[1, -1] == pytest.approx(state["source_v"], abs=0.02)
    assert states[2, -1] == pytest.approx(state["tail_v"], abs=0.02)
    assert preamplifier["output_v"] - 0.3 < states[3, -1] < preamplifier["output_v"]


def test_the_reset_leaves_the_outputs_near_a_pmos_threshold_below_the_supply(transient):
    corner, _, found, times, states = transient
    before = states[0, np.searchsorted(times, found.reset - latch.STEP_LEAD) - 1]
    threshold = corner.point("M3", corner.vdd - before, corner.vdd - before)["vth"]
    # M3 and M4 charge the shorted outputs as diodes, so slowly in weak inversion that 2 ns leaves
    # them short of the threshold
    assert corner.vdd - threshold - 0.15 < before < corner.vdd - threshold


def test_m1_weighs_the_inverse_of_the_preamplifier_gain(corner, transient):
    _, preamplifier, _, _, _ = transient
    weights = corner.latch_weights(preamplifier)
    # a volt at M1's gate is a volt of preamplifier output; the latch's kick back into the
    # preamplifier outputs makes the input a little weaker than the planted source
    assert weights["M1"] == pytest.approx(1 / preamplifier["gain"], rel=0.15)
    assert weights["M3"] < weights["M5"]


def test_a_supply_step_moves_the_weights_by_a_small_part(corner, transient):
    _, preamplifier, _, _, _ = transient
    nominal = corner.latch_weights(preamplifier)
    stepped = corner.latch_weights(preamplifier, 0.1)
    for name in nominal:
        assert 0 < abs(stepped[name] - nominal[name]) < 0.5 * nominal[name]


def test_a_transient_off_the_tables_is_refused(monkeypatch):
    # a corner of its own, since a corner keeps the transient that its weights ran
    design = designs.load(designs.design_path("sky130", ROOT))
    fresh = model.Corner(KIT, KIT.corner("tt"), design, model.load_wiring("sky130", ROOT))
    preamplifier = fresh.preamplifier()

    def refuse(*args):
        raise RangeError("VSB 1.5 V is outside the table")

    monkeypatch.setattr(fresh, "current", refuse)
    with pytest.raises(model.ModelError, match="latch transient at tt failed: VSB 1.5 V"):
        fresh.latch_weights(preamplifier)


def test_a_latch_with_no_input_gain_is_refused(corner, transient):
    _, preamplifier, _, _, _ = transient
    with pytest.raises(model.ModelError, match="does not respond to its input at tt"):
        corner.latch_weights(dict(preamplifier, gain=0.0))
