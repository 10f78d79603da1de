import math
import shutil
from pathlib import Path

import pytest

from celregen import impulses, kits, ngspice

CASES = Path(__file__).parent / "cases" / "impulses"
BOLTZMANN = 1.380649e-23


def test_two_sources_in_either_order_give_the_same_sum():
    first = [(0.0, 2e12, 1e-22), (7.5e-12, 3e12, 2e-22), (15e-12, 1e12, 1e-22)]
    second = [(-30e-12, 5e11, 4e-23), (0.0, 1e12, 4e-23)]
    forward = impulses.variance_sum({"M1": first, "pn": second})
    backward = impulses.variance_sum({"pn": list(reversed(second)), "M1": [first[2], first[0], first[1]]})
    assert forward == pytest.approx(backward, rel=1e-12)

    # a constant sensitivity and density over a span T gives h²·S/2·T
    assert impulses.variance_sum({"M5": [(0.0, 2e12, 1e-22), (30e-12, 2e12, 1e-22)]}) == pytest.approx(4e24 * 1e-22 / 2 * 30e-12)


def test_a_negative_density_or_a_repeated_instant_is_refused():
    with pytest.raises(impulses.ImpulseError):
        impulses.variance_sum({"M1": [(0.0, 1e12, -1e-22), (7.5e-12, 1e12, 1e-22)]})
    with pytest.raises(impulses.ImpulseError):
        impulses.impulse_terms([(0.0, 1e12, 1e-22), (0.0, 2e12, 1e-22)])


@pytest.mark.parametrize("minus, double, holds", [
    (-1000e-6, 2000e-6, True),
    (-1000e-6 + 2 * impulses.STEP - 1e-6, 2000e-6, True),
    (-1000e-6 + 2 * impulses.STEP + 1e-6, 2000e-6, False),
    (-1000e-6 - 2 * impulses.STEP - 1e-6, 2000e-6, False),
    (-1000e-6, 2000e-6 - 2 * impulses.STEP - 1e-6, False),
    (-1000e-6, 2000e-6 + 2 * impulses.STEP + 1e-6, False),
])
def test_linearity_holds_within_two_steps_and_fails_just_past(minus, double, holds):
    assert (impulses.linearity(1000e-6, minus, double) is None) == holds


def test_a_linearity_failure_is_reported_with_its_figures():
    point = impulses.Point("M5", 3, 0.4e-15)
    point.shifts = {0.4e-15: -732e-6, -0.4e-15: 684e-6, 0.8e-15: -1123e-6}
    found = impulses.verdict(point)
    assert "2q moves -1123 uV against twice -732 uV" in found
    assert "-q" not in found
    # the odd part stands for the sensitivity, whatever the even part does
    assert point.sensitivity() == pytest.approx((-732e-6 - 684e-6) / 0.8e-15)


def search_log(count, skip=None, twice=None, garble=None, bracket=1):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", f"bracket = {bracket:e}",
             "14: condition met: stop  when time = 5.36e-08"]
    for index in range(count):
        if index == skip:
            continue
        value = "nan" if index == garble else f"{0.0244 - 0.1 * index:e}"
        lines.append(f"trip_{index} = {value}")
        if index == twice:
            lines.append(f"trip_{index} = {value}")
    return "\n".join(lines) + "\n"


def test_a_search_log_gives_its_trip_points_in_volts():
    assert impulses.read_trips(search_log(3), 3) == pytest.approx([24.4e-6, -75.6e-6, -175.6e-6])


@pytest.mark.parametrize("text", [
    search_log(3, skip=1),
    search_log(3, twice=2),
    search_log(3, garble=0),
    search_log(3, bracket=0),
    search_log(2),
    search_log(4),
    search_log(3) + "vos_mv = 1.0\n",
    "",
])
def test_a_search_log_missing_a_figure_or_garbled_is_refused(text):
    with pytest.raises(impulses.ImpulseError):
        impulses.read_trips(text, 3)


def density_log(points, finished=True, drop=None, garble=None):
    lines = []
    for index in range(points):
        lines += [f"point {index}", "frequency = 1.000000e+09", "inoise_spectrum = 8.1e-09"]
        if index != drop:
            lines.append(f"onoise_spectrum = {'x' if index == garble else '2.878540e-12'}")
        lines += ["onoise.m.xm5_0.msky130_fd_pr__nfet_01v8_lvt.1overf = 6.737455e-14",
                  "onoise.m.xm5_0.msky130_fd_pr__nfet_01v8_lvt.id = 2.868182e-12"]
    if finished:
        lines.append("points done")
    return "\n".join(lines) + "\n"


def test_a_density_log_gives_total_and_flicker():
    (total, flicker), = impulses.read_densities(density_log(1), 1)
    assert total == pytest.approx(2.878540e-12 ** 2)
    assert flicker == pytest.approx(6.737455e-14 ** 2)


@pytest.mark.parametrize("text", [density_log(2, finished=False), density_log(2, drop=1), density_log(2, garble=0),
                                  density_log(1), density_log(2).replace("1.000000e+09", "1.000000e+06", 1)])
def test_a_density_log_cut_short_or_garbled_is_refused(text):
    with pytest.raises(impulses.ImpulseError):
        impulses.read_densities(text, 2)


def test_a_noiseless_log_without_its_capacitances_is_refused():
    text = (CASES / "noiseless_no_capacitance.txt").read_text()
    with pytest.raises(impulses.ImpulseError, match="cxp_ff"):
        impulses.read_noiseless(text, ["outn", "outp"])


def test_impulses_on_a_sampled_rc_give_its_kt_over_c(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    # R parallel to C, sampled at the end; each copy of the network takes one impulse before that instant
    resistance, capacitance, temperature = 10e3, 100e-15, 27.0
    constant = resistance * capacitance
    sample = 6e-9
    charge = 1e-15
    instants = [sample - constant * step / 8 for step in range(0, 41)]
    lines = []
    for index, instant in enumerate(instants):
        stair = impulses.staircase([(instant, charge)], sample + 2e-9)
        lines += impulses.pwl(f"Vstair{index} stair{index} 0", stair)
        lines += [f"Cinto{index} stair{index} out{index} {impulses.COUPLING:g}",
                  f"R{index} out{index} 0 {resistance:g}", f"C{index} out{index} 0 {capacitance:g}"]
    # read once the last impulse has ended, which moves every reading by a fraction of a percent
    reading = sample + impulses.WIDTH
    lines += [".control", f"tran 1p {sample + 1e-9:g} 0 1p"]
    lines += [f"meas tran held{index} find v(out{index}) at={reading:g}" for index in range(len(instants))]
    lines += [".endc", ".end"]

    resistor = impulses.Device("R", "", 1, {"plus": "a", "minus": "b"}, [("Rload", ["a", "b"], f"{resistance:g}", [])])
    density = impulses.density_deck([(resistor, {"plus": "p", "minus": "d"})], [{"d": 0.0, "g": 0.0, "p": 0.0}])
    kit = kits.KITS["sky130"]
    runs = ngspice.simulate_all([ngspice.Run(kit, "rc-impulses", "* rc impulses\n" + "\n".join(lines) + "\n"),
                                 ngspice.Run(kit, "rc-density", f"* rc density\n.temp {temperature:g}\n" + density)],
                                root=tmp_path)
    text = (runs[0].folder / "ngspice.log").read_text()
    held = impulses.kits.read_printed(text, impulses.re.compile(r"^\s*(held\d+)\s*=\s*(\S+)"), impulses.ImpulseError)
    assert len(held) == len(instants)
    (total, flicker), = impulses.read_densities((runs[1].folder / "ngspice.log").read_text(), 1)
    assert total == pytest.approx(4 * BOLTZMANN * (temperature + 273.15) / resistance, rel=1e-3)

    entries = [(instant, held[f"held{index}"] / charge, total - flicker) for index, instant in enumerate(instants)]
    sigma = math.sqrt(impulses.variance_sum({"R": entries}))
    expected = math.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)
    assert sigma == pytest.approx(expected, rel=0.03)


def test_the_window_brackets_one_percent_of_the_peak_in_either_order():
    profile = {-8: 0.0099, -4: 0.0101, 0: 1.0, 4: 0.5, 8: 0.0101, 12: 0.0099, 16: 0.0001}
    forward = impulses.window(profile)
    backward = impulses.window(dict(reversed(list(profile.items()))))
    assert forward == backward == (-8, 12, False, False)
    # a profile still above the floor at its last instant is open at that end
    assert impulses.window({0: 1.0, 4: 0.5, 8: 0.02}) == (0, 8, True, True)


def test_a_device_whose_fingers_sit_on_two_pieces_of_a_net_is_refused(tmp_path):
    netlist = tmp_path / "split.spice"
    text = impulses.SCHEMATIC.read_text()
    assert "XM5_0 outn outp xn " in text
    netlist.write_text(text.replace("XM5_0 outn outp xn ", "XM5_0 outn outp xn__9 "))
    with pytest.raises(impulses.ImpulseError, match="M5"):
        impulses.devices(netlist)
