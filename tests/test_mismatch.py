import json
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from celregen import mismatch
from celregen.kits import kit
from celregen.mismatch import Law, MismatchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GRID = [(width, length) for width in (1.0, 2.0, 4.0) for length in (0.15, 0.25, 0.5, 1.0, 2.0)]


def exact_points(law, figure="vth", errors=None):
    errors = errors or {}
    return [{"w_um": width, "l_um": length, figure: law.sigma(width, length) * (1 + errors.get((width, length), 0.0))}
            for width, length in GRID]


# the fit on points made from a known law

def test_fit_recovers_a_known_law():
    known = Law(a=5.0, l_um=0.06, w_um=0.25)
    found = mismatch.fit(exact_points(known), "vth")
    assert (found.a, found.l_um, found.w_um) == pytest.approx((5.0, 0.06, 0.25), rel=1e-4)
    assert found.residual_pct < 1e-3


@pytest.mark.parametrize("errors, worst", [
    ({(1.0, 0.15): 0.08, (4.0, 2.0): -0.12}, (4.0, 2.0)),
    ({(1.0, 0.15): -0.12, (4.0, 2.0): 0.08}, (1.0, 0.15)),
])
def test_the_worst_point_is_the_largest_miss_in_either_order(errors, worst):
    points = exact_points(Law(a=5.0, l_um=0.06, w_um=0.25), errors=errors)
    for ordered in (points, points[::-1]):
        found = mismatch.fit(ordered, "vth")
        assert tuple(found.worst_at) == worst
        assert found.worst_pct * errors[worst] < 0


def test_four_points_fit_and_three_fail():
    points = exact_points(Law(a=5.0, l_um=0.06, w_um=0.25))
    assert mismatch.fit(points[:4], "vth").a > 0
    with pytest.raises(MismatchError, match="3 points cannot fix three coefficients"):
        mismatch.fit(points[:3], "vth")


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan")])
def test_a_sigma_that_is_not_positive_fails(bad):
    points = exact_points(Law(a=5.0, l_um=0.06, w_um=0.25))
    points[6]["vth"] = bad
    with pytest.raises(MismatchError, match="positive and finite"):
        mismatch.fit(points, "vth")


# the pair decomposition on made-up operating points

def planted_pairs(found, device, width, threshold_mv, factor_pct):
    """Operating points of pairs whose second device differs by a threshold and a current factor."""
    random = np.random.default_rng(7)
    current, transconductance = 20e-6, 200e-6
    names = {quantity: found.operating_point[quantity][0][1] for quantity in ("id", "gm", "vth")}
    vectors = {}
    spreads = {}
    for length in mismatch.lengths(found, device):
        shifts = random.normal(0, threshold_mv * 1e-3, mismatch.PAIRS)
        factors = random.normal(0, factor_pct * 1e-2, mismatch.PAIRS)
        spreads[length] = (np.std(shifts, ddof=1) * 1e3, np.std(factors, ddof=1) * 1e2)
        for pair in range(mismatch.PAIRS):
            first = mismatch.pair_name(width, length, pair, "a")
            second = mismatch.pair_name(width, length, pair, "b")
            vectors[(first, names["vth"])] = np.array([0.45])
            vectors[(first, names["id"])] = np.array([current])
            vectors[(first, names["gm"])] = np.array([transconductance])
            # a higher threshold takes gm times the shift off the current
            moved = (current - transconductance * shifts[pair]) * (1 + factors[pair])
            vectors[(second, names["vth"])] = np.array([0.45 + shifts[pair]])
            vectors[(second, names["id"])] = np.array([moved])
            vectors[(second, names["gm"])] = np.array([transconductance * moved / current])
    return vectors, spreads


@pytest.mark.parametrize("threshold_mv, factor_pct", [(5.0, 0.0), (0.0, 1.0), (5.0, 1.0)])
def test_pair_decomposition_separates_threshold_and_current_factor(threshold_mv, factor_pct):
    found = kit("sky130")
    vectors, spreads = planted_pairs(found, "nfet_01v8", 1.0, threshold_mv, factor_pct)
    for point in mismatch.pair_sigmas(found, "nfet_01v8", 1.0, vectors, "planted"):
        vth, beta = spreads[point["l_um"]]
        assert point["vth"] == pytest.approx(vth, rel=1e-6, abs=1e-9)
        # left in second order: half of (gm/I dVth) squared, 0.125 % at gm/I of 10 /V and 5 mV
        assert point["beta"] == pytest.approx(beta, rel=0.02, abs=0.3 * (threshold_mv / 5) ** 2)


def test_a_pair_without_its_vector_fails():
    found = kit("sky130")
    vectors, _ = planted_pairs(found, "nfet_01v8", 1.0, 5.0, 1.0)
    del vectors[(mismatch.pair_name(1.0, 0.5, 17, "b"), "vth")]
    with pytest.raises(MismatchError, match=r"nfet_01v8 W=1 L=0.5 misses vth"):
        mismatch.pair_sigmas(found, "nfet_01v8", 1.0, vectors, "planted")


# the written fit

def test_missing_fit_fails(tmp_path):
    with pytest.raises(MismatchError, match="no mismatch fit .*; make mismatch builds it"):
        mismatch.load("sky130", tmp_path)


@pytest.mark.parametrize("case, message", [("mismatch_truncated.json", "not JSON"),
                                           ("mismatch_no_law.json", "no fitted law"),
                                           ("mismatch_negative.json", "not a positive finite fit")])
def test_broken_fits_fail(case, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.load("sky130", path=CASES / case)


# the built fits

def built(kit_name):
    return json.loads(mismatch.fit_path(kit_name).read_text())


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_device_has_both_laws(kit_name):
    laws = mismatch.load(kit_name)
    assert sorted(laws) == sorted(kit(kit_name).devices)
    data = built(kit_name)
    for device in laws:
        points = data["devices"][device]["points"]
        assert len(points) == len(mismatch.widths(kit(kit_name))) * len(mismatch.lengths(kit(kit_name), device))
    assert data["pairs"] == 200


def point(kit_name, device, width, length):
    return next(found for found in built(kit_name)["devices"][device]["points"]
                if found["w_um"] == width and found["l_um"] == length)


def test_the_fit_holds_its_own_pairs_at_four_by_half_a_micron():
    law = mismatch.load("sky130")["nfet_01v8"]["vth"]
    assert law.sigma(4.0, 0.5) == pytest.approx(point("sky130", "nfet_01v8", 4.0, 0.5)["vth"], rel=0.15, abs=0)


def kit_parameter(path, name):
    match = re.search(rf"{name}\s*=\s*([0-9.eE+-]+)", Path(path).read_text())
    assert match, f"{name} is not in {path}"
    return float(match.group(1))


def test_sky130_pairs_against_the_kits_own_mismatch_parameters():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")
    single = kit_parameter(root / "models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8") * 1e3
    assert single == pytest.approx(3.356)
    width, length = 4.0, 0.5
    # the subcircuit's own geometry factor on delvto, and a pair differs by sqrt(2) of one device
    shape = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    hand = math.sqrt(2) * single / math.sqrt(width * length) * shape
    assert hand == pytest.approx(3.96, abs=0.01)
    assert point("sky130", "nfet_01v8", width, length)["vth"] == pytest.approx(hand, rel=0.15, abs=0)


def test_sg13g2_pairs_against_the_kits_own_mismatch_parameters():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    single = kit_parameter(root / "sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_delvto_mm") * 1e3
    width, length = 2.0, 2.0
    # at 2/2 um the 2 nm and 4 nm spreads of L and W hardly move the threshold
    hand = math.sqrt(2) * single / math.sqrt(width * length)
    assert point("sg13g2", "sg13_lv_nmos", width, length)["vth"] == pytest.approx(hand, rel=0.15, abs=0)
