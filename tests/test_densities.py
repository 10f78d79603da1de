import math
import re
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from celregen import densities, ngspice
from celregen.densities import NoiseTable
from celregen.kits import kit, number
from celregen.latch import BOLTZMANN
from celregen.ngspice import SimulationError
from celregen.tables import RangeError, Table, TableError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def exponential():
    return NoiseTable.read(CASES / "densities_exp.csv", "case", "tt")


# closed-form device of the cases

def case_thermal(l_um, vsb, vds, vgs):
    return 1e-24 / l_um * math.exp(3.0 * vgs - 0.5 * vds - 0.8 * vsb)


def case_flicker(l_um, vsb, vds, vgs):
    return 1e-25 / l_um * vds * (1 + 2 * vgs) * (1 - vsb)


def test_thermal_density_between_the_grid_points_on_a_log_scale(exponential):
    found = exponential.at("nmos", 0.5, 0.37, 0.3, 0.13)
    assert found["thermal"] == pytest.approx(case_thermal(0.5, 0.13, 0.3, 0.37), rel=1e-9, abs=0)


def test_flicker_density_next_to_equilibrium_on_a_linear_scale(exponential):
    found = exponential.at("nmos", 1.0, 0.45, 0.02, 0.2)
    assert found["flicker"] == pytest.approx(case_flicker(1.0, 0.2, 0.02, 0.45), rel=1e-9, abs=0)
    assert exponential.at("nmos", 1.0, 0.45, 0.0, 0.2)["flicker"] == 0.0


@pytest.mark.parametrize("vgs, vds, vsb", [(1.0, 1.0, 0.3), (0.0, 0.0, 0.0), (1.0 + 5e-10, 1.0 + 5e-10, 0.3 + 5e-10),
                                           (-5e-10, -5e-10, -5e-10)])
def test_bias_on_the_edge_of_the_grid(exponential, vgs, vds, vsb):
    found = exponential.at("nmos", 0.5, vgs, vds, vsb)
    assert found["thermal"] == pytest.approx(case_thermal(0.5, min(max(vsb, 0), 0.3), min(max(vds, 0), 1),
                                                          min(max(vgs, 0), 1)), rel=1e-6, abs=0)


@pytest.mark.parametrize("vgs, vds, vsb, message", [
    (0.5, 1.000000002, 0.0, r"VDS 1.000000002 V is outside the nmos L=0.5 um noise table of case at tt: it spans 0 to 1 V"),
    (-2e-9, 0.5, 0.0, r"VGS -2e-09 V is outside the nmos L=0.5 um noise table .* it spans 0 to 1 V"),
    (0.5, 0.5, 0.300000002, r"VSB 0.300000002 V is outside the nmos L=0.5 um noise table .* it spans 0 to 0.3 V"),
    (0.5, -2e-9, 0.0, r"VDS -2e-09 V is outside"),
])
def test_bias_just_outside_the_grid_is_refused(exponential, vgs, vds, vsb, message):
    with pytest.raises(RangeError, match=message):
        exponential.at("nmos", 0.5, vgs, vds, vsb)


def test_device_or_length_not_tabulated(exponential):
    with pytest.raises(RangeError, match=r"densities_exp.csv has no device pmos; it has nmos"):
        exponential.at("pmos", 0.5, 0.5, 0.5)
    with pytest.raises(RangeError, match=r"L=0.75 um of nmos is not tabulated; the lengths are 0.5, 1 um"):
        exponential.at("nmos", 0.75, 0.5, 0.5)


@pytest.mark.parametrize("case, message", [
    ("garbled", r"densities_garbled.csv:60: a field is not a number"),
    ("header", r"densities_header.csv:2: the header is not device,l_um,vsb,vds,vgs,thermal,flicker"),
    ("zero", r"densities_zero.csv:93: a thermal density that is not positive"),
    ("short", r"do not fill the VSB x VDS x VGS grid"),
])
def test_broken_noise_tables_fail(case, message):
    with pytest.raises(TableError, match=message):
        NoiseTable.read(CASES / f"densities_{case}.csv")


def test_a_noise_table_without_a_length_of_the_kit_fails(tmp_path):
    lines = densities.table_path("sky130", "tt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("pfet_01v8_lvt,0.5,")]
    folder = tmp_path / "build" / "tables" / "sky130"
    folder.mkdir(parents=True)
    (folder / "noise_tt.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(TableError, match="lacks pfet_01v8_lvt at L = 0.5 um"):
        NoiseTable.load("sky130", "tt", tmp_path)


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(TableError, match=r"no noise table .*noise_nocorner.csv; make tables builds it"):
        NoiseTable.load("sky130", "nocorner")
    with pytest.raises(TableError, match="no noise table"):
        NoiseTable.read(tmp_path / "noise_tt.csv")


# printed points of a noise run

POINTS = [(0.0, 0.1, 0.5), (0.0, 0.1, 0.55)]
VECTORS = ["onoise.m.xa.mn", "onoise.m.xa.mn.1overf"]


def test_printed_points_are_read():
    found = densities.read_points(CASES / "densities_points.txt", POINTS, VECTORS)
    assert found == [{"onoise.m.xa.mn": 1.5e-12, "onoise.m.xa.mn.1overf": 3e-15},
                     {"onoise.m.xa.mn": 2e-12, "onoise.m.xa.mn.1overf": 4e-15}]


@pytest.mark.parametrize("case, vectors, message", [
    ("missing", VECTORS, r"no vector onoise.m.xa.mn.1overf at VSB, VDS and VGS 0, 0.1, 0.55 V"),
    ("garbled", VECTORS, r"densities_points_garbled.txt:8: onoise.m.xa.mn is '2.0e-1x', not a number"),
    ("unparsed", VECTORS, r"densities_points_unparsed.txt:8: an unparsed line"),
    ("twice", VECTORS, r"densities_points_twice.txt:10: onoise.m.xa.mn.1overf is printed twice"),
    ("misplaced", VECTORS, r"densities_points_misplaced.txt:6: 'point 0 0.1 0.6' where VSB, VDS and VGS 0, 0.1, 0.55 V"),
    ("", VECTORS[:1], r"densities_points.txt:5: an unexpected vector onoise.m.xa.mn.1overf"),
])
def test_broken_printed_points_fail(case, vectors, message):
    name = f"densities_points_{case}.txt" if case else "densities_points.txt"
    with pytest.raises(SimulationError, match=message):
        densities.read_points(CASES / name, POINTS, vectors)


def test_a_points_file_that_ngspice_never_wrote_fails(tmp_path):
    with pytest.raises(SimulationError, match="ngspice wrote no"):
        densities.read_points(tmp_path / "points.txt", POINTS, VECTORS)


@pytest.mark.parametrize("kit_name, corner_name, drains, last_gate", [
    ("sky130", "tt", [0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.9, 1.35, 1.8], 1.8),
    ("sky130", "ss_hot", [0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.81, 1.215, 1.62], 1.6),
    ("sg13g2", "ss_cold", [0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.54, 0.81, 1.08], 1.05),
])
def test_the_grid_stays_under_the_supply(kit_name, corner_name, drains, last_gate):
    corner = kit(kit_name).corner(corner_name)
    assert densities.drain_voltages(corner) == pytest.approx(drains)
    gates = densities.gate_voltages(corner)
    assert gates[0] == 0 and gates[-1] == pytest.approx(last_gate) and len(gates) == round(last_gate / 0.05) + 1


# built tables

@lru_cache(maxsize=None)
def built(kit_name, corner_name="tt"):
    return NoiseTable.load(kit_name, corner_name)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_corner_has_a_noise_table(kit_name):
    found = kit(kit_name)
    for corner in found.corners():
        table = built(kit_name, corner.name)
        assert table.path.read_text().startswith("# generated by celregen tables from ngspice run noise_")
        for device in found.devices:
            assert table.lengths(device) == pytest.approx(list(found.lengths(device)))
            curve = table._curve(device, found.lengths(device)[0])
            assert curve["vds"][0] == 0 and curve["vds"][-1] == pytest.approx(corner.vdd)
            assert curve["vgs"][0] == 0 and curve["vgs"][-1] > corner.vdd - densities.VGS_STEP
            assert np.all(curve["thermal"] > 0) and np.all(curve["flicker"] >= 0)


# the latch devices of designs/sky130/comparator.json, each at a VGS between the grid points, the NMOS
# at a VSB between them; every instance has sources of its own, so that the instances do not meet
LATCH = [("nfet_01v8", 0.15, 0.15), ("nfet_01v8_lvt", 0.15, 0.15), ("pfet_01v8_lvt", 0.35, 0.0)]
# saturation, then triode at two drain voltages
BIASES = [(0.87, 1.0), (0.87, 0.1), (0.87, 0.4)]
CASES_SKY130 = [(device, length, vgs, vds, vsb) for device, length, vsb in LATCH for vgs, vds in BIASES]
CASES_SG13G2 = [("sg13_lv_nmos", 0.13, 0.62, 0.5, 0.15), ("sg13_lv_pmos", 0.13, 0.62, 0.2, 0.0)]
# on grid points, where the table holds the run's own figures
GRID = {"sky130": [("nfet_01v8", 0.15, 0.9, 0.45, 0.3), ("pfet_01v8", 0.5, 1.2, 0.05, 0.0)],
        "sg13g2": [("sg13_lv_nmos", 0.5, 0.6, 0.45, 0.3), ("sg13_lv_pmos", 0.25, 0.8, 0.1, 0.0)]}
SUPPLY = 2.0


def direct(kit_name, points, name):
    """Each point's thermal, flicker and total densities in A^2/Hz from one noise run, once every generator
    of its device is found to be one that the kit names."""
    found = kit(kit_name)
    names = densities.generators(found)
    lines = [f"* {name}", *found.model_lines(found.corner("tt")), "vin nin 0 dc 0 ac 1", "ein n0 0 nin 0 1"]
    for index, (device, length, vgs, vds, vsb) in enumerate(points):
        if found.is_pmos(device):
            reference, gate, drain, body = SUPPLY, SUPPLY - vgs, SUPPLY - vds, SUPPLY + vsb
        else:
            reference, gate, drain, body = 0.0, vgs, vds, -vsb
        following = "out" if index == len(points) - 1 else f"n{index + 1}"
        lines += [f"vr{index} r{index} 0 {number(reference)}", f"vs{index} r{index} s{index} 0",
                  f"vg{index} g{index} 0 {number(gate)}", f"vd{index} d{index} 0 {number(drain)}",
                  f"vb{index} b{index} 0 {number(body)}",
                  found.instance(f"xp{index}", f"d{index} g{index} s{index} b{index}", device, length,
                                 found.finger_width_um),
                  f"h{index} {following} n{index} vs{index} 1"]
    lines += [".control", "set numdgt=12", "noise v(out) vin dec 1 1e9 1e9 1", "print line all > direct.txt",
              ".endc", ".end"]
    run = ngspice.simulate(ngspice.Run(kit=found, name=name, deck="\n".join(lines) + "\n", outputs=("direct.txt",)))
    printed = []
    for line in (run.folder / "direct.txt").read_text().splitlines():
        match = re.fullmatch(r"(\S+) = (\S+)", line)
        assert match, f"an unparsed line {line!r}"
        printed.append((match.group(1), float(match.group(2))))
    results = []
    for index, (device, length, *_) in enumerate(points):
        total = names.device(found, f"xp{index}", device)
        totals = [value for vector, value in printed if vector == total]
        assert len(totals) == 1, f"no single {total}"
        parts = [(vector[len(total) + len(names.separator):], value) for vector, value in printed
                 if vector.startswith(total + names.separator)]
        generators = {generator for generator, _ in parts}
        assert generators == set(names.thermal) | {names.flicker}, f"{device} has generators {sorted(generators)}"
        thermal = sum(value ** 2 for generator, value in parts if generator != names.flicker)
        flicker = sum(value ** 2 for generator, value in parts if generator == names.flicker)
        results.append({"thermal": thermal, "flicker": flicker, "total": totals[0] ** 2})
    return results


@pytest.fixture(scope="module")
def direct_sky130():
    return direct("sky130", CASES_SKY130 + GRID["sky130"], "test_densities_sky130")


@pytest.fixture(scope="module")
def direct_sg13g2():
    return direct("sg13g2", CASES_SG13G2 + GRID["sg13g2"], "test_densities_sg13g2")


@pytest.mark.parametrize("index", range(len(CASES_SKY130)),
                         ids=[f"{device}-vgs{vgs}-vds{vds}-vsb{vsb}" for device, _, vgs, vds, vsb in CASES_SKY130])
def test_latch_device_against_a_direct_noise_run(direct_sky130, index):
    device, length, vgs, vds, vsb = CASES_SKY130[index]
    measured = direct_sky130[index]
    assert measured["thermal"] + measured["flicker"] == pytest.approx(measured["total"], rel=1e-9, abs=0)
    table = built("sky130").at(device, length, vgs, vds, vsb)
    assert table["thermal"] == pytest.approx(measured["thermal"], rel=0.1, abs=0), \
        f"table {table['thermal']:.4g}, direct {measured['thermal']:.4g} A^2/Hz"


@pytest.mark.parametrize("index", range(len(CASES_SG13G2)), ids=[case[0] for case in CASES_SG13G2])
def test_sg13g2_device_against_a_direct_noise_run(direct_sg13g2, index):
    device, length, vgs, vds, vsb = CASES_SG13G2[index]
    measured = direct_sg13g2[index]
    assert measured["thermal"] + measured["flicker"] == pytest.approx(measured["total"], rel=1e-9, abs=0)
    table = built("sg13g2").at(device, length, vgs, vds, vsb)
    for figure in ("thermal", "flicker"):
        assert table[figure] == pytest.approx(measured[figure], rel=0.1, abs=0), \
            f"{figure}: table {table[figure]:.4g}, direct {measured[figure]:.4g} A^2/Hz"


@pytest.mark.parametrize("kit_name, index", [(kit_name, index) for kit_name in GRID for index in range(len(GRID[kit_name]))])
def test_grid_point_against_the_sum_of_its_generators(request, kit_name, index):
    cases = {"sky130": CASES_SKY130, "sg13g2": CASES_SG13G2}[kit_name]
    device, length, vgs, vds, vsb = GRID[kit_name][index]
    measured = request.getfixturevalue(f"direct_{kit_name}")[len(cases) + index]
    table = built(kit_name).at(device, length, vgs, vds, vsb)
    for figure in ("thermal", "flicker"):
        assert table[figure] == pytest.approx(measured[figure], rel=1e-5, abs=0), figure


def equilibrium(device, l_um, vgs):
    """The tabulated thermal density at VDS = 0 and 4kT times gds extrapolated to VDS = 0 from the device tables."""
    corner = kit("sky130").corner("tt")
    table = Table.load("sky130", "tt")
    low, high = (table.at(device, l_um, vgs, vds)["gds"] for vds in (0.05, 0.1))
    conductance = 2 * low - high
    density = built("sky130").at(device, l_um, vgs, 0.0)["thermal"]
    return density, 4 * BOLTZMANN * (corner.temp + 273.15) * conductance


@pytest.mark.xfail(strict=True, reason="listed miss: nfet_01v8 L 0.15 um at VGS 0.9 V and VDS 0 has a channel density "
                                       "of 3.338e-24 A^2/Hz against 4kT·gds0 of 3.857e-24 A^2/Hz from the gds "
                                       "extrapolated from VDS 0.05 and 0.1 V, a ratio of 0.865")
def test_channel_density_at_equilibrium_is_4kt_gds0():
    density, expected = equilibrium("nfet_01v8", 0.15, 0.9)
    assert density == pytest.approx(expected, rel=0.1, abs=0), f"{density:.4g} against 4kT·gds0 {expected:.4g} A^2/Hz"


def flicker_share(device, l_um, vgs, vds, vsb):
    found = built("sky130").at(device, l_um, vgs, vds, vsb)
    return found["flicker"] / found["thermal"], found


@pytest.mark.parametrize("vgs, vds", [(0.87, 1.0), (0.87, 0.1)], ids=["saturation", "triode"])
def test_flicker_share_of_the_latch_pair_at_1_ghz(vgs, vds):
    share, found = flicker_share("nfet_01v8", 0.15, vgs, vds, 0.15)
    print(f"nfet_01v8 L 0.15 um at VGS {vgs} V, VDS {vds} V: flicker over thermal at 1 GHz {share:.3g}")
    assert found["thermal"] > 0 and found["flicker"] > 0, f"flicker over thermal {share:.3g}"
