import csv
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from celregen import rc_compare, reduce
from celregen.kits import kit

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
KIT = kit("sky130")
GATE = KIT.gate_capacitance_ff_um2 * 1e-15 * 1 * 0.15


def case(name):
    return reduce.parse((CASES / f"reduce_{name}.spice").read_text(), name)


def resistance(netlist, a, b):
    found = [ohms for first, second, ohms in netlist.resistors if {first, second} == {a, b}]
    assert len(found) == 1, netlist.resistors
    return found[0]


@pytest.mark.parametrize("share, kept", [(0.99, False), (1.01, True)])
def test_a_resistor_just_inside_and_just_past_the_bound(share, kept):
    netlist = case("pair")
    # two gate terminals of 1 x 0.15 um, one at each end
    ohms = share * reduce.BOUND / (2 * GATE)
    netlist.resistors = [(a, b, ohms) for a, b, _ in netlist.resistors]
    reduced = reduce.reduce(KIT, netlist)
    assert bool(reduced.resistors) is kept
    gates = {nodes[1] for _, nodes, _, _, _ in reduced.devices}
    assert len(gates) == (2 if kept else 1)


@pytest.mark.parametrize("first, second", [(1000, 3000), (3000, 1000)])
def test_two_resistors_in_series_in_either_order(first, second):
    netlist = case("series")
    netlist.resistors = [("g__a", "g__m", first), ("g__m", "g__b", second)]
    reduced = reduce.reduce(KIT, netlist)
    assert resistance(reduced, "g__1", "g__2") == pytest.approx(4000, rel=1e-9)

    # the bare node's 4 fF goes to each end in proportion to its voltage transfer from that end
    to_ground = {a: farads for a, b, farads in reduced.capacitors if b == "vss"}
    assert to_ground["g__1"] == pytest.approx(4e-15 * second / 4000, rel=1e-9)
    assert to_ground["g__2"] == pytest.approx(4e-15 * first / 4000, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1000, 3000), (3000, 1000)])
def test_two_resistors_in_parallel_in_either_order(first, second):
    netlist = case("pair")
    netlist.resistors = [("g__a", "g__b", first), ("g__b", "g__a", second)]
    reduced = reduce.reduce(KIT, netlist)
    assert resistance(reduced, "g__1", "g__2") == pytest.approx(750, rel=1e-9)


def test_fingers_share_one_gate_and_the_port_keeps_its_name():
    reduced = reduce.reduce(KIT, case("fingers"))
    gates = {nodes[1] for name, nodes, _, _, _ in reduced.devices if name != "X4"}
    assert gates == {"in__1"}
    assert reduced.ports == ["vdd", "vss", "in", "out"]
    assert resistance(reduced, "in", "in__1") == pytest.approx(2000 + 300 / 3, rel=1e-9)


def test_a_short_resistor_into_a_port_takes_the_port_name():
    netlist = case("fingers")
    netlist.resistors = [(a, b, 1.0) for a, b, _ in netlist.resistors]
    reduced = reduce.reduce(KIT, netlist)
    assert not reduced.resistors
    assert {nodes[1] for name, nodes, _, _, _ in reduced.devices if name != "X4"} == {"in"}


@pytest.mark.parametrize("name", ["pair", "series", "fingers"])
def test_the_capacitance_is_kept(name):
    netlist = case(name)
    assert reduce.reduce(KIT, netlist).capacitance() == pytest.approx(netlist.capacitance(), rel=1e-12, abs=0)


@pytest.mark.parametrize("name, message", [("garbled", "a resistor needs two nodes and a value"),
                                           ("truncated", "no .ends"),
                                           ("two_nets", "a resistor joins nets in and out")])
def test_a_garbled_netlist_fails(name, message):
    with pytest.raises(reduce.ReduceError, match=message):
        reduce.reduce(KIT, case(name))


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert reduce.main(["sky130", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 2
    assert "No such file" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_a_wrong_kit_fails(tmp_path, capsys):
    assert reduce.main(["nokit", str(CASES / "reduce_pair.spice"), str(tmp_path / "out.spice")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# the fresh extraction of the layout, which `make extract` writes before the tests run
def full_netlist():
    path = ROOT / rc_compare.FULL
    assert path.is_file(), f"{path} is missing; run make extract"
    return reduce.parse(path.read_text(), str(path))


def test_the_real_extraction_keeps_its_capacitance_and_devices():
    full = full_netlist()
    reduced = reduce.reduce(KIT, full)
    assert reduced.capacitance() == pytest.approx(full.capacitance(), rel=0.01)
    fingers = lambda netlist: sorted((model, parameters.get("w", 0.0), parameters["l"]) for _, _, model, parameters, _ in netlist.devices
                                     for _ in range(round(parameters.get("m", 1.0))))
    assert fingers(reduced) == fingers(full)
    assert len(reduced.devices) < len(full.devices) / 3
    assert len(reduced.resistors) < len(full.resistors) / 5
    assert set(reduced.ports) <= {node for _, nodes, _, _, _ in reduced.devices for node in nodes} | set(reduced.ports)


def test_the_comparison_with_the_full_netlist_is_of_this_layout():
    recorded, rows = rc_compare.read()
    assert recorded == rc_compare.layout_key(), ("the layout changed since doc/rc_comparison.csv was written; "
                                                 "run python3 -m celregen.rc_compare")
    assert rc_compare.misses(rows) == []


def test_a_second_checkout_at_another_path_gives_the_same_key(tmp_path):
    # Magic names the full extraction's nodes by the checkout's path, so the records must not follow it
    gds = ROOT / "build/layout/sky130/comparator.gds"
    assert gds.is_file(), f"{gds} is missing; run make layout"
    elsewhere = tmp_path / "a" / "second" / "checkout" / "at" / "another" / "path"
    for name in ("signoff/comparator_sky130.toml", "signoff/comparator_sky130.limits.toml",
                 "designs/sky130/comparator.spice", "build/layout/sky130/comparator.gds"):
        (elsewhere / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, elsewhere / name)
    for command in (["signoff", "extract", "signoff/comparator_sky130.toml", "comparator", "-D", "reduced="],
                    [sys.executable, "-m", "celregen.reduce", "sky130", str(rc_compare.FULL), str(rc_compare.REDUCED)]):
        done = subprocess.run(command, cwd=elsewhere, capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout[-800:] + done.stderr[-800:]
    assert (elsewhere / rc_compare.REDUCED).read_bytes() == (ROOT / rc_compare.REDUCED).read_bytes()
    assert rc_compare.layout_key(root=elsewhere) == rc_compare.layout_key()


def test_the_key_follows_the_netlist_and_a_missing_one_fails(tmp_path):
    path = tmp_path / rc_compare.REDUCED
    path.parent.mkdir(parents=True)
    path.write_text("* reduced\nR1 a b 10\n")
    first = rc_compare.layout_key(root=tmp_path)
    path.write_text("* reduced\nR1 a b 11\n")
    assert rc_compare.layout_key(root=tmp_path) != first
    path.unlink()
    with pytest.raises(rc_compare.CompareError, match="no reduced R/C netlist"):
        rc_compare.layout_key(root=tmp_path)


def record(tmp_path, rows, first="# generated by python3 -m celregen.rc_compare; reduced R/C netlist 0123456789abcdef"):
    path = tmp_path / "record.csv"
    with path.open("w", newline="") as stream:
        stream.write(first + "\n")
        writer = csv.DictWriter(stream, rc_compare.FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path


def rows(difference="0.5"):
    return [{"bench": bench, "corner": corner, "figure": figure, "reduced": "1", "full": "1",
             "difference_pct": difference, "bound_pct": f"{bound * 100:g}", "reduced_s": "1", "full_s": "2"}
            for bench, _, figure, bound in rc_compare.FIGURES for corner in rc_compare.CORNERS]


@pytest.mark.parametrize("difference, missed", [("0.99", 0), ("1.01", 2), ("-1.01", 2), ("2.01", 6)])
def test_a_difference_just_past_each_bound_is_a_miss(tmp_path, difference, missed):
    _, found = rc_compare.read(record(tmp_path, rows(difference)))
    assert len(rc_compare.misses(found)) == missed


def test_a_garbled_or_incomplete_record_fails(tmp_path):
    with pytest.raises(rc_compare.CompareError, match="names no reduced R/C netlist"):
        rc_compare.read(record(tmp_path, rows(), first="# written by hand"))
    with pytest.raises(rc_compare.CompareError, match="not every figure"):
        rc_compare.read(record(tmp_path, rows()[1:]))
    with pytest.raises(rc_compare.CompareError, match="not a number"):
        rc_compare.misses(rc_compare.read(record(tmp_path, rows("n/a")))[1])
    with pytest.raises(rc_compare.CompareError, match="no comparison record"):
        rc_compare.read(tmp_path / "none.csv")


def loop(resistors, devices=None):
    """A cross-coupled pair's outp net: a drain at outp__1, gates further along the resistors."""
    lines = [".subckt comparator outp outn vss vdd"]
    lines += devices or ["X0 outp__1 outn xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
                         "X1 outn outp__3 xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
                         "X2 outn outp__4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.45"]
    lines += [f"R{index} {a} {b} {ohms}" for index, (a, b, ohms) in enumerate(resistors)]
    return reduce.parse("\n".join(lines + [".ends"]))


def test_the_gate_resistance_weights_each_gate_by_its_area():
    # outp__3 sits 100 + 50 ohms from the drain, outp__4 100 + 200; areas 0.15 and 0.45 um2
    netlist = loop([("outp__1", "outp__2", 100), ("outp__2", "outp__3", 50), ("outp__2", "outp__4", 200)])
    expected = (0.15 * 150 + 0.45 * 300) / 0.6
    assert reduce.gate_resistance(netlist, "outp", "outn") == pytest.approx(expected, rel=1e-9)


def test_a_merged_gate_weighs_as_its_fingers():
    # three fingers at outp__3 as one instance of m=3 against one finger at outp__4
    devices = ["X0 outp__1 outn xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
               "X1 outn outp__3 xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=3 mult=3",
               "X2 outn outp__4 xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15"]
    netlist = loop([("outp__1", "outp__3", 100), ("outp__1", "outp__4", 200)], devices)
    assert reduce.gate_resistance(netlist, "outp", "outn") == pytest.approx((3 * 100 + 200) / 4, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_two_paths_to_one_gate_in_either_order(order):
    # 300 ohms in parallel with 600 ohms from the drain to both gates at outp__3
    devices = ["X0 outp__1 outn xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
               "X1 outn outp__3 xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15"]
    netlist = loop([("outp__1", "outp__3", 300), ("outp__1", "outp__3", 600)][::order], devices)
    assert reduce.gate_resistance(netlist, "outp", "outn") == pytest.approx(200.0, rel=1e-9)


def test_a_loop_without_a_driver_or_a_path_fails():
    with pytest.raises(reduce.ReduceError, match="no drain gated by outp"):
        reduce.gate_resistance(loop([("outp__1", "outp__3", 100)]), "outp", "outp")
    cut = loop([("outp__1", "outp__2", 100), ("outp__3", "outp__4", 50)])
    with pytest.raises(reduce.ReduceError, match="no resistive path"):
        reduce.gate_resistance(cut, "outp", "outn")


MERGED = """.subckt pair a b c vss
X1 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X2 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X3 c b a vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X4 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.35
.ends pair
"""


def test_fingers_in_parallel_become_one_instance():
    merged = reduce.merge(reduce.parse(MERGED))
    found = {name: (nodes, parameters.get("m"), parameters.get("mult"), words) for name, nodes, _, parameters, words in merged.devices}
    assert found["X1"] == (["a", "b", "c", "vss"], 2.0, 2.0, ["w=1", "l=0.5", "m=2", "mult=2"])
    # swapped drain and source, or another length, stay apart
    assert found["X3"][1] is None and found["X4"][1] is None
    assert len(merged.devices) == 3


def test_a_device_with_a_multiplier_already_fails():
    with pytest.raises(reduce.ReduceError, match="X2 already carries a multiplier"):
        reduce.merge(reduce.parse(MERGED.replace("X2 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.5",
                                                 "X2 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2")))
