import shutil
import tomllib
from pathlib import Path

import pytest

from celregen.kits import KitError, kit

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_corners_are_those_of_the_locked_limits(kit_name):
    found = kit(kit_name)
    limits = tomllib.loads((ROOT / found.limits).read_text())
    assert limits["kit"] == found.signoff_name
    assert [vars(corner) for corner in found.corners()] == [
        {"res": "typical", "cap": "typical"} | entry for entry in limits["corner"]]


def copied_limits(tmp_path, found, change):
    target = tmp_path / found.limits
    target.parent.mkdir(parents=True)
    shutil.copy(ROOT / found.limits, target)
    target.write_text(change(target.read_text()))
    return tmp_path


def test_limits_of_another_kit_are_refused(tmp_path):
    found = kit("sky130")
    root = copied_limits(tmp_path, found, lambda text: text.replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(KitError, match="for kit 'nokit', not sky130"):
        found.corners(root)


def test_garbled_or_missing_limits_fail(tmp_path):
    found = kit("sg13g2")
    with pytest.raises(KitError, match="no limits file"):
        found.corners(tmp_path)
    root = copied_limits(tmp_path, found, lambda text: text.replace("vdd = 1.08", "vdd = = 1.08", 1))
    with pytest.raises(KitError, match="not TOML"):
        found.corners(root)


def test_a_corner_with_an_unknown_key_fails(tmp_path):
    found = kit("sky130")
    root = copied_limits(tmp_path, found, lambda text: text.replace("temp = 125", "temperature = 125", 1))
    with pytest.raises(KitError, match="corner ss_hot"):
        found.corners(root)


def test_an_unknown_corner_is_named():
    with pytest.raises(KitError, match="no corner 'tt_typo'; .* has tt, ss_hot, ss_cold, ff_cold, ff_hot"):
        kit("sky130").corner("tt_typo")


@pytest.mark.parametrize("kit_name, mismatch, section", [("sky130", False, "ss"), ("sky130", True, "ss_mm"),
                                                          ("sg13g2", False, "mos_ss"), ("sg13g2", True, "mos_ss_mismatch")])
def test_model_lines_of_a_corner(kit_name, mismatch, section):
    found = kit(kit_name)
    library, temperature = found.model_lines(found.corner("ss_cold"), mismatch)
    assert library.endswith(f" {section}") and Path(library.split()[1]).is_file()
    assert temperature == ".temp -40"
