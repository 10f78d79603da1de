import re
from pathlib import Path

import pytest

from celregen import benches, kits, noise

ROOT = Path(__file__).parents[1]
KIT = kits.kit("sky130")
NETLIST = ROOT / "build/layout/sky130/comparator_rc.spice"
KNOWN_UV = 300.0

pytestmark = pytest.mark.bench


def test_a_known_input_source_gives_its_sigma(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make extract"
    benches.netlist(KIT, ["noise"])
    deck = (ROOT / "build/benches/sky130/noise.spice").read_text()

    # the device sources stay off, and a source held for each clock period adds a known sigma at the input
    deck, found = re.subn(r"(?m)^\.param known=0$", f".param known={KNOWN_UV:g}u", deck)
    assert found == 1, "the noise bench has no known-source parameter"
    built = tmp_path / "built"
    built.mkdir()
    (built / "noise.spice").write_text(".option seed=1\n" + deck)
    try:
        log = benches.run("noise", tmp_path / "run", NETLIST, KIT, built)
    except benches.BenchError as error:
        pytest.fail(str(error))

    values = noise.read(log)
    assert values["per"] * noise.LEVELS == 700
    assert values["spread_uv"] == pytest.approx(KNOWN_UV / 2)
    found = noise.figures(values)
    assert "vn_uv" in found, "the S-curve gave no sigma"
    assert abs(found["vn_uv"] - KNOWN_UV) < 3 * found["vn_error_uv"], found
