import math
from pathlib import Path

import numpy as np
import pytest

from celregen import design as designs, latch, model
from celregen.kits import kit
from celregen.tables import RangeError

ROOT = Path(__file__).parents[1]
KIT = kit("sky130")
KT = latch.BOLTZMANN * 300.15


# impulse sensitivity on circuits with a known answer
def test_an_rc_low_pass_sampled_at_one_instant_holds_kt_over_c():
    capacitance, resistance = 10e-15, 10e3
    step = resistance * capacitance / 200
    systems = [(step, np.array([[capacitance]]), np.array([[-1 / resistance]]))] * 3000
    shifts = latch.adjoint(systems)[:, 0]
    variance = latch.charge_variance(shifts, np.full(len(shifts), 4 * KT / resistance), np.full(len(shifts), step))
    assert math.sqrt(variance) == pytest.approx(math.sqrt(KT / capacitance), rel=0.02)


def test_a_one_pole_integrator_holds_the_analytic_variance():
    capacitance, conductance, density, span = 20e-15, 50e-6, 1e-23, 200e-12
    step = span / 2000
    systems = [(step, np.array([[capacitance]]), np.array([[-conductance]]))] * 2000
    shifts = latch.adjoint(systems)[:, 0]
    variance = latch.charge_variance(shifts, np.full(len(shifts), density), np.full(len(shifts), step))
    rate = conductance / capacitance
    expected = density / 2 / capacitance ** 2 * (1 - math.exp(-2 * rate * span)) / (2 * rate)
    assert variance == pytest.approx(expected, rel=0.02)


def test_two_sources_in_either_order_give_one_sum():
    shifts, densities, steps = [3e12, 1e11], [2e-24, 5e-23], [1e-12, 2e-12]
    forward = latch.charge_variance(shifts, densities, steps)
    backward = latch.charge_variance(shifts[::-1], densities[::-1], steps[::-1])
    apart = sum(latch.charge_variance([s], [d], [t]) for s, d, t in zip(shifts, densities, steps))
    assert forward == backward == pytest.approx(apart)
    assert forward != pytest.approx(latch.charge_variance(shifts, densities[::-1], steps))


@pytest.mark.parametrize("densities", [[1e-24, math.nan], [1e-24, -1e-24], [1e-24]])
def test_a_garbled_or_missing_density_is_refused(densities):
    with pytest.raises(latch.TransientError):
        latch.charge_variance([1e12, 1e12], densities, [1e-12, 1e-12])


def test_no_steps_are_refused():
    with pytest.raises(latch.TransientError, match="no steps"):
        latch.adjoint([])


# the comparator at tt
@pytest.fixture(scope="module")
def corner():
    design = designs.load(designs.design_path("sky130", ROOT))
    return model.Corner(KIT, KIT.corner("tt"), design, model.load_wiring("sky130", ROOT))


@pytest.fixture(scope="module")
def terms(corner):
    return corner.noise(corner.preamplifier())


def test_the_sensitivities_give_back_the_forward_response(corner):
    found = latch.Latch(corner, corner.preamplifier())
    steps = found.linearised()
    sensitivity = latch.adjoint([(step, mass, conductance) for _, step, mass, conductance, _, _, _ in steps])
    for column, name in enumerate(latch.SOURCES):
        summed = sum(float(row @ (step * drive[:, column])) for row, (_, step, _, _, drive, _, _) in zip(sensitivity, steps))
        assert summed == pytest.approx(found.responses()[name], rel=1e-9)


def test_every_source_has_a_share(terms):
    assert set(terms) == {"preamplifier", "M1", "M5", "M3", "reset, outputs", "reset, sources of M5 and M6"}
    assert all(value > 0 for value in terms.values())


def test_a_transient_off_the_noise_tables_is_refused(corner, monkeypatch):
    pre = corner.preamplifier()

    def refuse(*args):
        raise RangeError("VDS 1.9 V is outside the noise table")

    monkeypatch.setattr(corner, "density", refuse)
    with pytest.raises(model.ModelError, match="noise at tt: VDS 1.9 V is outside"):
        corner.noise(pre)


def test_a_missing_noise_table_is_refused(corner, monkeypatch, tmp_path):
    pre = corner.preamplifier()
    monkeypatch.setattr(model, "noise_table", lambda kit_name, corner_name: model.NoiseTable.load(kit_name, corner_name, tmp_path))
    with pytest.raises(model.ModelError, match="make tables"):
        corner.noise(pre)


# the noise bench on the schematic at tt with only the latch's sources on (the twins' device currents and the
# three reset charges), seven levels of 100 decisions, from the bench with twins
LATCH_S_CURVE_UV = 258.0


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: the model's latch share on the schematic at tt is 182 uV against 258 +- 16 uV from the S-curve "
    "with twins; the model leaves out M7 after the edge and gives M1 less than the second method does "
    "(Comparator model, Against the benches)"))
def test_the_latch_share_against_the_s_curve_with_only_the_latch_on():
    design = designs.load(designs.design_path("sky130", ROOT))
    schematic = model.Corner(KIT, KIT.corner("tt"), design, model.Wiring({}, {"outp": 0.0, "outn": 0.0}))
    terms = schematic.noise(schematic.preamplifier())
    latch_share = math.sqrt(sum(value for name, value in terms.items() if name != "preamplifier")) * 1e6
    assert latch_share == pytest.approx(LATCH_S_CURVE_UV, rel=0.2)
