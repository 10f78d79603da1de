import json
import math
from pathlib import Path

import numpy as np
import pytest

from celregen import ngspice, tables
from celregen.cli import main
from celregen.kits import kit
from celregen.tables import RangeError, Table, TableError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLOPE, THERMAL = 1.4, 0.02585


@pytest.fixture(scope="module")
def ekv():
    return Table.read(CASES / "table_ekv.csv", "case", "tt")


# closed-form device of the cases

def threshold(vsb):
    return 0.4 + 0.25 * (math.sqrt(0.7 + vsb) - math.sqrt(0.7))


def ekv_gm_id(vgs, vsb):
    half = (vgs - threshold(vsb)) / (2 * SLOPE * THERMAL)
    rise = 1 / (1 + math.exp(-half))
    return rise / (SLOPE * THERMAL * math.log1p(math.exp(half)))


def test_gm_id_lookup_lands_on_the_closed_form(ekv):
    point = ekv.by_gm_id("nmos", 0.5, 10.0, 0.5)
    assert point["gm_id"] == pytest.approx(10.0, rel=1e-9)
    assert ekv_gm_id(point["vgs"], 0.0) == pytest.approx(10.0, rel=0.02, abs=0)


def test_current_density_lookup_between_the_tabulated_biases(ekv):
    point = ekv.by_id_w("nmos", 1.0, 2e-6, 0.3, 0.15)
    assert point["id_w"] == pytest.approx(2e-6, rel=1e-9, abs=0)
    assert point["vds"] == 0.3 and point["vsb"] == 0.15
    assert threshold(0.0) < point["vth"] < threshold(0.3)


def test_gm_id_just_inside_and_just_outside(ekv):
    sweep = ekv.sweep("nmos", 0.5, 0.5)
    peak, floor = sweep["gm_id"].max(), sweep["gm_id"][-1]
    assert ekv.by_gm_id("nmos", 0.5, peak * 0.999, 0.5)["gm_id"] == pytest.approx(peak * 0.999)
    assert ekv.by_gm_id("nmos", 0.5, floor * 1.001, 0.5)["gm_id"] == pytest.approx(floor * 1.001)
    for target in (peak * 1.001, floor * 0.999):
        with pytest.raises(RangeError, match=r"gm/ID .* is outside the nmos L=0.5 um table .* it spans"):
            ekv.by_gm_id("nmos", 0.5, target, 0.5)


def test_current_density_just_inside_and_just_outside(ekv):
    sweep = ekv.sweep("nmos", 1.0, 1.0, 0.3)
    lowest, highest = sweep["id_w"].min(), sweep["id_w"][-1]
    for target in (lowest * 1.001, highest * 0.999):
        assert ekv.by_id_w("nmos", 1.0, target, 1.0, 0.3)["id_w"] == pytest.approx(target, rel=1e-9, abs=0)
    for target in (lowest * 0.999, highest * 1.001, 0.0, -1e-6):
        with pytest.raises(RangeError, match="ID/W"):
            ekv.by_id_w("nmos", 1.0, target, 1.0, 0.3)


@pytest.mark.parametrize("vds, vsb, label", [(0.0999, 0.0, "VDS"), (1.0001, 0.0, "VDS"), (0.5, -0.0001, "VSB"),
                                             (0.5, 0.3001, "VSB")])
def test_bias_just_outside_the_table(ekv, vds, vsb, label):
    ekv.sweep("nmos", 0.5, 0.1, 0.0)
    ekv.sweep("nmos", 0.5, 1.0, 0.3)
    with pytest.raises(RangeError, match=rf"{label} .* is outside"):
        ekv.by_gm_id("nmos", 0.5, 10.0, vds, vsb)


def test_length_or_device_not_tabulated(ekv):
    with pytest.raises(RangeError, match=r"L=0.75 um of nmos is not tabulated; the lengths are 0.5, 1 um"):
        ekv.by_gm_id("nmos", 0.75, 10.0, 0.5)
    with pytest.raises(RangeError, match="no device pmos"):
        ekv.by_gm_id("pmos", 0.5, 10.0, 0.5)


def branch_table(values):
    curve = {"vgs": np.arange(len(values)) * 0.1, "vds": 0.5, "vsb": 0.0, "l_um": 0.5, "w_um": 1.0, "device": "nmos"}
    for quantity in tables.MEASURED + tables.DERIVED:
        curve[quantity] = np.ones(len(values))
    curve["gm_id"] = np.array(values, dtype=float)
    return curve


@pytest.mark.parametrize("values, vgs", [([5, 20, 18, 25, 10, 3], 0.32), ([5, 25, 18, 20, 10, 3], 0.1 + 0.1 * 3 / 7)])
def test_gm_id_branch_starts_at_the_greatest_value(ekv, values, vgs):
    point = ekv._solve(branch_table(values), "gm_id", 22.0, False, "gm/ID", "/V")
    assert point["vgs"] == pytest.approx(vgs)


def test_gm_id_met_at_several_biases_is_refused(ekv):
    with pytest.raises(RangeError, match=r"gm/ID 19 /V is met at 3 biases .* between VGS 0.1, 0.2, 0.3 V"):
        ekv._solve(branch_table([5, 25, 18, 20, 10, 3]), "gm_id", 19.0, False, "gm/ID", "/V")


def test_gm_id_met_at_several_biases_on_a_grid_point_is_refused(ekv):
    with pytest.raises(RangeError, match=r"gm/ID 18 /V is met at 3 biases"):
        ekv._solve(branch_table([5, 25, 18, 20, 10, 3]), "gm_id", 18.0, False, "gm/ID", "/V")
    assert ekv._solve(branch_table([5, 25, 20, 10, 3]), "gm_id", 20.0, False, "gm/ID", "/V")["vgs"] == pytest.approx(0.2)


@pytest.mark.parametrize("case, message", [("truncated", r"table_truncated.csv:303: 8 fields, not 18"),
                                           ("short", "do not fill the VSB x VDS x VGS grid"),
                                           ("garbled", r"table_garbled.csv:126: a field is not a number"),
                                           ("header", "the header is not"),
                                           ("negative", r"table_negative.csv:203: a current is not positive")])
def test_broken_tables_fail(case, message):
    with pytest.raises(TableError, match=message):
        Table.read(CASES / f"table_{case}.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no table .*nocorner.csv; make tables builds it"):
        Table.load("sky130", "nocorner")
    with pytest.raises(TableError, match="no table"):
        Table.read(tmp_path / "tt.csv")


def test_a_table_without_a_length_of_the_kit_fails(tmp_path, monkeypatch):
    lines = tables.table_path("sky130", "tt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("nfet_01v8_lvt,1,0.75,")]
    folder = tmp_path / "build" / "tables" / "sky130"
    folder.mkdir(parents=True)
    (folder / "tt.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(TableError, match="lacks nfet_01v8_lvt at L = 0.75 um"):
        Table.load("sky130", "tt", tmp_path)


def test_nokit_is_refused():
    assert main(["tables", "--kit", "nokit"]) == 2
    assert main(["mismatch", "--kit", "nokit"]) == 2


# built tables

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_corner_is_tabulated(kit_name):
    found = kit(kit_name)
    index = json.loads(tables.index_path(kit_name).read_text())
    assert sorted(index["corners"]) == sorted(corner.name for corner in found.corners())
    for corner in found.corners():
        table = Table.load(kit_name, corner.name)
        for device in found.devices:
            sweep = table.sweep(device, found.lengths(device)[0], corner.vdd)
            assert sweep["vgs"][0] == 0 and sweep["vgs"][-1] >= corner.vdd - tables.VGS_STEP
            assert np.all(np.diff(sweep["vgs"]) > 0)


def test_real_gm_id_just_inside_and_just_outside():
    table = Table.load("sky130", "tt")
    sweep = table.sweep("nfet_01v8", 0.5, 0.9)
    peak = sweep["gm_id"].max()
    assert table.by_gm_id("nfet_01v8", 0.5, peak * 0.999, 0.9)["gm_id"] == pytest.approx(peak * 0.999)
    with pytest.raises(RangeError, match=r"gm/ID .* outside the nfet_01v8 L=0.5 um table of sky130 at tt"):
        table.by_gm_id("nfet_01v8", 0.5, peak * 1.001, 0.9)
    with pytest.raises(RangeError, match=r"VDS 0.049 V is outside"):
        table.by_gm_id("nfet_01v8", 0.5, 10, 0.049)


def current_density_points(order):
    return {corner: Table.load("sky130", corner).by_id_w("nfet_01v8", 0.5, 5e-6, 0.45, 0.1) for corner in order}


def test_current_density_lookups_at_two_corners_in_both_orders():
    forward = current_density_points(["tt", "ss_hot"])
    backward = current_density_points(["ss_hot", "tt"])
    for corner in ("tt", "ss_hot"):
        assert forward[corner] == backward[corner]
        assert forward[corner]["id_w"] == pytest.approx(5e-6, rel=1e-9, abs=0)
    # a gm/ID held from tt would overstate gm at ss_hot by about a fifth
    assert 1.1 < forward["tt"]["gm"] / forward["ss_hot"]["gm"] < 1.4


# a table point against its own device, simulated alone; the pmos sits under a real supply here,
# where the tables mirror it around ground

SATURATED = [("sky130", "nfet_01v8", 0.5, 0.7, 0.9, 0.0), ("sky130", "pfet_01v8_lvt", 0.35, 0.8, 0.45, 0.3),
             ("sg13g2", "sg13_lv_nmos", 0.13, 0.5, 0.6, 0.3), ("sg13g2", "sg13_lv_pmos", 0.5, 0.6, 0.3, 0.0)]
# in triode the gate-drain capacitance is large, so that its sign shows
TRIODE = [("sky130", "nfet_01v8", 0.5, 1.2, 0.1, 0.0), ("sg13g2", "sg13_lv_nmos", 0.5, 0.9, 0.1, 0.0)]


def direct(found, device, length, vgs, vds, vsb, name):
    supply = 2.0
    if found.is_pmos(device):
        nodes, bias = "d g s b", [f"vs s 0 {supply}", f"vg g 0 dc {supply - vgs} ac 0", f"vd d 0 dc {supply - vds} ac 0",
                                  f"vb b 0 {supply + vsb}"]
    else:
        nodes, bias = "d g 0 b", [f"vg g 0 dc {vgs} ac 0", f"vd d 0 dc {vds} ac 0", f"vb b 0 {-vsb}"]
    parameters = sorted({parameter for terms in found.operating_point.values() for _, parameter in terms})
    deck = [f"* {name}", *found.model_lines(found.corner("tt")), *bias,
            found.instance("xdut", nodes, device, length, found.finger_width_um), ".control",
            "save " + " ".join(found.vector("xdut", device, parameter) for parameter in parameters),
            "op", "write op.raw", "save all", "alter vg ac = 1", "ac lin 1 1e6 1e6", "write gate.raw",
            "alter vg ac = 0", "alter vd ac = 1", "ac lin 1 1e6 1e6", "write drain.raw", ".endc", ".end"]
    run = ngspice.simulate(ngspice.Run(kit=found, name=name, deck="\n".join(deck) + "\n",
                                       outputs=("op.raw", "gate.raw", "drain.raw")))
    operating, gate, drain = (ngspice.read_raw(run.folder / raw) for raw in ("op.raw", "gate.raw", "drain.raw"))
    omega = 2 * math.pi * 1e6
    # capacitances from the small-signal currents at 1 MHz
    measured = {"cgg": -np.imag(gate["i(vg)"][0]) / omega, "cgd": np.imag(drain["i(vg)"][0]) / omega,
                "cdd": -np.imag(drain["i(vd)"][0]) / omega}
    for quantity in ("id", "gm", "gds", "gmbs", "vth"):
        measured[quantity] = abs(float(tables.operating_value(found, operating, "xdut", quantity, "op.raw")[0]))
    return measured


def tabulated(kit_name, device, length, vgs, vds, vsb):
    sweep = Table.load(kit_name, "tt").sweep(device, length, vds, vsb)
    index = int(np.argmin(np.abs(sweep["vgs"] - vgs)))
    assert sweep["vgs"][index] == pytest.approx(vgs, abs=1e-6)
    return {quantity: sweep[quantity][index] for quantity in tables.MEASURED}


@pytest.mark.parametrize("kit_name, device, length, vgs, vds, vsb", SATURATED)
def test_table_point_against_a_direct_simulation(kit_name, device, length, vgs, vds, vsb):
    table = tabulated(kit_name, device, length, vgs, vds, vsb)
    measured = direct(kit(kit_name), device, length, vgs, vds, vsb, f"test_table_{kit_name}_{device}")
    for quantity in ("id", "gm", "gds", "gmbs", "vth"):
        assert table[quantity] == pytest.approx(measured[quantity], rel=0.01, abs=0), quantity
    for quantity in ("cgg", "cdd"):
        assert table[quantity] == pytest.approx(measured[quantity], rel=0.02, abs=0), quantity
    # in saturation the gate-drain capacitance is a few percent of the gate's, overlap mostly
    assert table["cgd"] == pytest.approx(measured["cgd"], rel=0, abs=0.01 * measured["cgg"])


@pytest.mark.parametrize("kit_name, device, length, vgs, vds, vsb", TRIODE)
def test_triode_capacitances_against_a_direct_simulation(kit_name, device, length, vgs, vds, vsb):
    table = tabulated(kit_name, device, length, vgs, vds, vsb)
    measured = direct(kit(kit_name), device, length, vgs, vds, vsb, f"test_triode_{kit_name}_{device}")
    assert measured["cgd"] > 0.3 * measured["cgg"]
    for quantity in ("cgg", "cgd"):
        assert table[quantity] == pytest.approx(measured[quantity], rel=0.02, abs=0), quantity


def test_real_gm_id_met_at_several_biases_is_refused():
    # the regular pfet's gm/ID rises again above its peak at ss_cold
    with pytest.raises(RangeError, match=r"gm/ID 20.5 /V is met at 3 biases of the pfet_01v8 L=0.5 um table"):
        Table.load("sky130", "ss_cold").by_gm_id("pfet_01v8", 0.5, 20.5, 0.81)
