import json
import math
from pathlib import Path

import pytest

from celregen import model, sizer
from celregen.design import design_path
from celregen.kits import kit
from celregen.tables import RangeError, Table, load_resistors

ROOT = Path(__file__).parents[1]


def entry(order, binding=0.0, stretch=0.0, current=100.0):
    return {"order": order, "binding": {"tau": binding}, "stretch": {"noise": stretch}, "current": current}


@pytest.mark.parametrize("first, second, chosen", [
    (entry(0, current=120), entry(1, current=100), 1),
    (entry(0, stretch=0.2, current=90), entry(1, stretch=0.1, current=150), 1),
    (entry(0, binding=0.01, current=90), entry(1, current=200), 1),
    (entry(0, current=100), entry(1, current=100), 0),
])
def test_two_designs_in_either_order_give_one_choice(first, second, chosen):
    assert sizer.choose([first, second])["order"] == chosen
    assert sizer.choose([second, first])["order"] == chosen


def test_rows_come_from_the_locked_limits():
    found = {name: (figure, limit, corners, stretch) for name, figure, limit, corners, stretch in sizer.rows(kit("sky130"))}
    assert found["tau"] == ("tau_ps", pytest.approx(50.0), ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"), False)
    every = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
    assert found["offset_sigma"][1] == sizer.OFFSET_AIM_MV and found["offset_sigma"][2] == every
    assert found["supply_step"][2] == every
    assert found["offset_3sigma"][2] == ("tt",)
    assert all(row[3] for row in sizer.rows(kit("sg13g2")))


@pytest.mark.parametrize("value, missed", [(49.9, 0.0), (50.1, pytest.approx(0.002))])
def test_a_figure_just_inside_and_just_past_its_limit(value, missed):
    specification = [("tau", "tau_ps", 50.0, ("tt",), False)]
    binding, stretch = sizer.misses({"tt": {"tau_ps": value}}, specification)
    assert binding["tau"] == missed and stretch == {}


def test_a_gm_id_off_the_table_refuses_the_grid_point():
    sky130 = kit("sky130")
    with pytest.raises(RangeError, match="gm/ID 40 /V is outside"):
        sizer.candidate(sky130, sizer.Point(1.0, 4, 80, 0.5, 40, 0.3), Table.load("sky130", "tt"), load_resistors("sky130", "tt"))


def test_an_impossible_specification_is_refused_with_the_row_that_binds(monkeypatch):
    for name, values in (("LATCH_SCALES", (1.0,)), ("CROSS_FINGERS", (4,)), ("TAILS_UA", (80,)), ("PAIR_LENGTHS_UM", (0.5,)),
                         ("PAIR_GM_ID", (12,)), ("DROPS_V", (0.3,))):
        monkeypatch.setattr(sizer, name, values)
    sky130 = kit("sky130")
    specification = [row if row[0] != "tau" else ("tau", "tau_ps", 1.0, row[3], False) for row in sizer.rows(sky130)]
    with pytest.raises(sizer.SizerError, match="tau binds"):
        sizer.size(sky130, progress=lambda line: None, specification=specification)


@pytest.mark.parametrize("name", [
    pytest.param("sky130", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the sizer refuses every point of its grid, the nearest 0.0073 % past the settling limit, "
        "and the committed block predicts 657 uV of noise and 9.0 mV of offset sigma at ss_cold "
        "(Comparator model, Resize for noise)"))),
    "sg13g2"])
def test_a_resize_reproduces_the_committed_design(name):
    best, _, _ = sizer.size(kit(name), progress=lambda line: None)
    committed = json.loads(design_path(name, ROOT).read_text())
    assert best["design"] == committed


@pytest.mark.parametrize("headroom, missed", [(0.001, 0.0), (-0.001, pytest.approx(0.001))])
def test_the_tail_headroom_at_ss_cold_just_inside_and_just_past(headroom, missed):
    # headroom_v is the tail's drain voltage less its saturation voltage and the 50 mV kept above it
    binding, _ = sizer.misses({"ss_cold": {"headroom_v": headroom}}, [])
    assert binding["headroom"] == missed


@pytest.mark.parametrize("factor, missed", [(0.999, 0.0), (1.001, pytest.approx(0.001))])
def test_the_preamplifier_settling_just_inside_and_just_past(factor, missed):
    # the time constant at which a 10 mV input leaves 5 uV less the margin at the deciding edge
    limit = 0.6 * 4e-9 / math.log(10e-3 * sizer.MARGIN / 5e-6) * 1e12
    predictions = {"tt": {"settling_ps": 100.0}, "ss_hot": {"settling_ps": factor * limit}}
    binding, _ = sizer.misses(predictions, [])
    assert binding["settling"] == missed
    reversed_order = {"ss_hot": predictions["ss_hot"], "tt": predictions["tt"]}
    assert sizer.misses(reversed_order, [])[0]["settling"] == missed


def ranked(order, current, offset_mv):
    design = {"transistors": [], "order": order}
    return {"order": order, "point": order, "design": design, "complete": True, "current": current,
            "predictions": {"tt": {"idd_ua": current, "offset_sigma_mv": offset_mv}}}


@pytest.mark.parametrize("currents, offsets, chosen, transients", [
    ((100, 110, 120), (3.0, 3.0, 3.0), 0, 1),
    ((100, 110, 120), (3.8, 3.0, 3.0), 1, 2),
    ((100, 110, 120), (3.8, 3.8, 3.0), 2, 3),
    ((120, 110, 100), (3.0, 3.0, 3.8), 1, 2),
    ((120, 110, 100), (3.8, 3.8, 3.8), None, 3),
])
def test_the_offset_is_found_in_order_of_current_until_a_design_meets_it(monkeypatch, currents, offsets, chosen, transients):
    # three designs that meet every other row, with their offsets held back until they are asked for
    specification = [("current", "idd_ua", 250.0, ("tt",), False), ("offset_sigma", "offset_sigma_mv", 3.7, ("tt",), False)]
    designs = [ranked(order, current, offset) for order, (current, offset) in enumerate(zip(currents, offsets))]
    monkeypatch.setattr(sizer, "LATCH_SCALES", (0, 1, 2))
    for name in ("CROSS_FINGERS", "TAILS_UA", "PAIR_LENGTHS_UM", "PAIR_GM_ID", "DROPS_V"):
        monkeypatch.setattr(sizer, name, (0,))
    monkeypatch.setattr(sizer, "candidate", lambda kit, point, table, resistors: designs[point.scale]["design"])
    held = lambda design: {"tt": {"idd_ua": designs[design["order"]]["current"], "offset_sigma_mv": float("nan")}}
    monkeypatch.setattr(sizer, "evaluate", lambda kit, design, corners, wiring, laws, spec: (held(design), True))
    evaluated = []

    def offset(kit, entry, corners, wiring, laws, spec):
        evaluated.append(entry["order"])
        return designs[entry["order"]]["predictions"]

    monkeypatch.setattr(sizer, "evaluate_offset", offset)
    if min(offsets) > 3.7:
        with pytest.raises(sizer.SizerError, match="offset_sigma binds at tt, 2.7 % over"):
            sizer.size(kit("sky130"), progress=lambda line: None, specification=specification)
        assert len(evaluated) == transients
        return
    best, _, _ = sizer.size(kit("sky130"), progress=lambda line: None, specification=specification)
    assert best["order"] == chosen and len(evaluated) == transients


@pytest.mark.parametrize("noises, chosen", [
    ((333.0, 334.0), 0),
    ((334.0, 333.0), 1),
    ((334.0, 334.0), None),
])
def test_a_design_just_past_the_noise_limit_is_refused(monkeypatch, noises, chosen):
    # the noise comes with the latch transient, so it is held back until the transient is asked for
    limit = 400.0 / sizer.MARGIN
    specification = [("current", "idd_ua", 250.0, ("tt", "ss_cold"), False), ("noise", "noise_uv", limit, ("tt", "ss_cold"), False)]
    designs = [ranked(order, current, 3.0) for order, current in enumerate((100, 110))]
    for design, noise in zip(designs, noises):
        design["predictions"] = {"tt": {"idd_ua": design["current"], "noise_uv": 300.0},
                                 "ss_cold": {"idd_ua": design["current"], "noise_uv": noise}}
    monkeypatch.setattr(sizer, "LATCH_SCALES", (0, 1))
    for name in ("CROSS_FINGERS", "TAILS_UA", "PAIR_LENGTHS_UM", "PAIR_GM_ID", "DROPS_V"):
        monkeypatch.setattr(sizer, name, (0,))
    monkeypatch.setattr(sizer, "candidate", lambda kit, point, table, resistors: designs[point.scale]["design"])
    held = lambda design: {corner: {"idd_ua": designs[design["order"]]["current"], "noise_uv": float("nan")}
                           for corner in ("tt", "ss_cold")}
    monkeypatch.setattr(sizer, "evaluate", lambda kit, design, corners, wiring, laws, spec: (held(design), True))
    monkeypatch.setattr(sizer, "evaluate_offset", lambda kit, entry, corners, wiring, laws, spec: designs[entry["order"]]["predictions"])
    if chosen is None:
        with pytest.raises(sizer.SizerError, match=r"noise binds at ss_cold, 0.2 % over"):
            sizer.size(kit("sky130"), progress=lambda line: None, specification=specification)
        return
    best, _, _ = sizer.size(kit("sky130"), progress=lambda line: None, specification=specification)
    assert best["order"] == chosen


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_a_design_that_misses_only_the_noise_at_one_corner_is_refused_with_that_corner(monkeypatch, corner):
    limit = 400.0 / sizer.MARGIN
    corners = ("tt", "ss_hot", "ss_cold")
    specification = [("current", "idd_ua", 250.0, corners, False), ("tau", "tau_ps", 50.0, corners, False),
                     ("noise", "noise_uv", limit, corners, False)]
    design = ranked(0, 100, 3.0)
    design["predictions"] = {name: {"idd_ua": 100.0, "tau_ps": 30.0, "noise_uv": 300.0} for name in corners}
    design["predictions"][corner]["noise_uv"] = 340.0
    monkeypatch.setattr(sizer, "LATCH_SCALES", (0,))
    for name in ("CROSS_FINGERS", "TAILS_UA", "PAIR_LENGTHS_UM", "PAIR_GM_ID", "DROPS_V"):
        monkeypatch.setattr(sizer, name, (0,))
    monkeypatch.setattr(sizer, "candidate", lambda kit, point, table, resistors: design["design"])
    held = {name: {"idd_ua": 100.0, "tau_ps": 30.0, "noise_uv": float("nan")} for name in corners}
    monkeypatch.setattr(sizer, "evaluate", lambda kit, candidate, corner_list, wiring, laws, spec: (held, True))
    monkeypatch.setattr(sizer, "evaluate_offset", lambda kit, entry, corner_list, wiring, laws, spec: design["predictions"])
    with pytest.raises(sizer.SizerError, match=rf"noise binds at {corner}, 2 % over"):
        sizer.size(kit("sky130"), progress=lambda line: None, specification=specification)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_the_worst_corner_of_two_unequal_figures_in_either_order(order):
    predictions = {"tt": {"noise_uv": 320.0}, "ss_cold": {"noise_uv": 350.0}}
    specification = [("noise", "noise_uv", 333.0, order, False)]
    assert sizer.worst_corner(predictions, specification, "noise") == " at ss_cold"
    assert sizer.worst_corner(predictions, specification, "settling") == ""
