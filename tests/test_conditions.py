import re
import subprocess

import pytest

from celregen import benches, kits, xschem
from celregen.design import PORTS

# a comparator that draws 1 mA per volt of supply and 1 mA per volt at inp, so that the current
# bench's mean supply current shows the supply and the common mode that the deck applied
STUB = """* comparator stub of tests/test_conditions.py
.subckt comparator vdd vss clk inp inn ibias outp outn
rsupply vdd vss 1k
gcommon vdd vss inp vss 1m
rbias ibias vss 1k
rclk clk vss 1meg
routp outp vss 1meg
routn outn vss 1meg
.ends comparator
"""


def stub_designs(folder, kit_name):
    design = folder / kit_name
    design.mkdir(parents=True)
    (design / "comparator.spice").write_text(STUB)
    symbol = xschem.symbol_lines({"kit": kit_name, "cell": "comparator", "ports": PORTS}, "tests/test_conditions.py")
    (design / "comparator.sym").write_text("\n".join(symbol) + "\n")
    return folder


@pytest.mark.parametrize("kit_name", sorted(kits.KITS))
def test_a_bench_netlisted_for_each_kit_carries_its_supply_and_common_mode(kit_name, tmp_path):
    kit = kits.kit(kit_name)
    designs = stub_designs(tmp_path / "designs", kit_name)
    deck, = benches.netlist(kit, ["current"], designs=designs, out=tmp_path / "benches")

    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=120)
    printed = re.search(r"(?m)^idd_ua\s*=\s*(\S+)", done.stdout)
    assert done.returncode == 0 and printed, done.stdout[-2000:] + done.stderr[-2000:]

    expected = (kit.supply / 1e3 + kit.common_mode * 1e-3 + kits.BIAS_CURRENT) * 1e6
    assert float(printed[1]) == pytest.approx(expected, abs=0.5)


def test_the_conditions_come_from_the_kit():
    assert kits.kit("sky130").conditions()["vdd"] == 1.8 and kits.kit("sky130").conditions()["vcm"] == 0.9
    assert kits.kit("sg13g2").conditions()["vdd"] == 1.2 and kits.kit("sg13g2").conditions()["vcm"] == 0.6


def test_the_supply_is_the_nominal_corner_of_the_limits():
    for kit in map(kits.kit, kits.KITS):
        assert kit.supply == kit.corner(kits.NOMINAL).vdd


def test_signoff_kit_names_map_to_the_same_kit():
    assert kits.kit("ihp-sg13g2") is kits.kit("sg13g2")
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.kit("nokit")


def test_a_bench_without_a_written_comparator_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="comparator.spice does not exist"):
        benches.netlist(kits.kit("sg13g2"), ["current"], designs=tmp_path, out=tmp_path / "benches")


def test_a_missing_testbench_fails(tmp_path):
    designs = stub_designs(tmp_path / "designs", "sky130")
    with pytest.raises(benches.BenchError, match="no testbench"):
        benches.netlist(kits.kit("sky130"), ["nobench"], designs=designs, out=tmp_path / "benches")


def test_a_missing_symbol_fails(tmp_path):
    designs = stub_designs(tmp_path / "designs", "sky130")
    (designs / "sky130" / "comparator.sym").unlink()
    with pytest.raises(benches.BenchError, match="comparator.sym does not exist"):
        benches.netlist(kits.kit("sky130"), ["current"], designs=designs, out=tmp_path / "benches")
