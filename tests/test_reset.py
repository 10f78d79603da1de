from pathlib import Path

import pytest

from celregen import design as designs, latch, model
from celregen.kits import kit

ROOT = Path(__file__).parents[1]
KIT = kit("sky130")


def transient(corner_name):
    design = designs.load(designs.design_path("sky130", ROOT))
    corner = model.Corner(KIT, KIT.corner(corner_name), design, model.load_wiring("sky130", ROOT))
    return latch.Latch(corner, corner.preamplifier())


@pytest.mark.parametrize("corner_name", ["tt", "ss_cold"])
def test_the_outputs_meet_well_before_the_supply_step(corner_name):
    found = transient(corner_name)
    times, states = found.equalisation()
    assert 0 < times[-1] < found.reset - latch.STEP_LEAD
    # the high output holds a cross-coupled NMOS on, so the sources and the tail start the common mode
    # well above ground
    assert states[1, -1] > 0.3
    assert states[2, -1] == pytest.approx(states[1, -1], abs=0.02)


def test_a_reset_switch_that_cannot_pull_the_outputs_together_is_refused(monkeypatch):
    found = transient("ss_cold")
    current = found.current
    monkeypatch.setattr(found, "current", lambda name, *bias: 0.0 if name == "M7" else current(name, *bias))
    with pytest.raises(latch.TransientError, match="reset switch leaves the outputs .* apart at ss_cold"):
        found.weights()
