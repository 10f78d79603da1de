import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from celregen import proof

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


def predictions_root(tmp_path, case):
    folder = tmp_path / "build" / "predictions"
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "sky130.json")
    return tmp_path


@pytest.fixture
def root(tmp_path):
    return predictions_root(tmp_path, "proof_predictions.json")


def current_log(value):
    return f"idd_ua = {value}\n"


# 100 uA predicted, so the ratio is the measured value over 100
@pytest.mark.parametrize("value, ratio", [(79.9, 0.799), (80.1, 0.801), (133.32, 1.3332), (133.34, 1.3334)])
def test_ratios_just_inside_and_just_outside_each_band_edge(root, value, ratio):
    found = proof.ratios("sky130", "current", current_log(value), "tt", root)
    assert f"{found['idd_ratio']:.6g}" == f"{ratio:.6g}"


def test_the_decision_bench_prints_its_figures_and_the_tau_ratio(root):
    found = proof.ratios("sky130", "decision", (CASES / "decision_tt.txt").read_text(), "tt", root)
    assert found["tau_ratio"] == pytest.approx(found["tau_ps"] / 30.0, rel=1e-12)
    assert {"td_1mv_ns", "memory_fit_uv", "tau_stray_pct"} <= found.keys()


@pytest.mark.parametrize("bench, case", [("current", "proof_current_missing.txt"), ("decision", "decision_bent.txt")])
def test_a_missing_value_prints_no_ratio(root, bench, case):
    found = proof.ratios("sky130", bench, (CASES / case).read_text(), "tt", root)
    assert "tau_ratio" not in found and "idd_ratio" not in found


@pytest.mark.parametrize("bench, case, message", [
    ("current", "proof_current_twice.txt", "printed twice"),
    ("current", "proof_current_garbled.txt", "not a number"),
    ("decision", "decision_garbled.txt", "not a number"),
    ("decision", "decision_twice.txt", "printed twice"),
])
def test_two_values_or_a_garbled_log_fail(root, bench, case, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.ratios("sky130", bench, (CASES / case).read_text(), "tt", root)


def test_a_corner_without_a_prediction_fails(root):
    with pytest.raises(proof.ProofError, match="no prediction for the corner 'ff_cold'"):
        proof.ratios("sky130", "current", current_log(100), "ff_cold", root)
    with pytest.raises(proof.ProofError, match="no positive idd_ua"):
        proof.ratios("sky130", "current", current_log(100), "ss_hot", root)


def test_missing_predictions_fail(tmp_path):
    with pytest.raises(proof.ProofError, match="no predictions yet in"):
        proof.ratios("sky130", "current", current_log(100), "tt", tmp_path)
    with pytest.raises(proof.ProofError, match="no ratio is taken for the bench 'kickback'"):
        proof.ratios("sky130", "kickback", current_log(100), "tt", tmp_path)


def run(arguments, environment):
    return subprocess.run([sys.executable, "-m", "celregen.proof", *arguments], capture_output=True, text=True,
                          cwd=ROOT, env=os.environ | environment)


def test_the_post_script_reads_the_run_folder_and_exits_non_zero_on_a_fault(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "proof_current_twice.txt").read_text())
    done = run(["sky130", "current"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt"})
    assert done.returncode == 2 and "printed twice" in done.stderr
    done = run(["sky130", "current", str(CASES / "proof_current.txt")], {"SIGNOFF_CORNER": ""})
    assert done.returncode == 2 and "SIGNOFF_CORNER" in done.stderr


def test_an_offset_sample_over_the_predicted_sigma(root):
    found = proof.ratios("sky130", "offset", (CASES / "proof_offset.txt").read_text(), "tt", root)
    assert found == {"vos_ratio": pytest.approx(-3.576660156 / 4.0, rel=1e-12)}


def test_an_offset_search_whose_range_ends_agree_prints_no_ratio(root):
    assert proof.ratios("sky130", "offset", (CASES / "proof_offset_pinned.txt").read_text(), "tt", root) == {}


# the supply_step row allows -1 to +1 mV, so a bound must lie past it
@pytest.mark.parametrize("case, allowed", [("high_inside", False), ("high_past", True), ("low_inside", False), ("low_past", True)])
def test_a_bound_just_inside_the_supply_step_row_fails_and_one_just_past_it_is_printed(root, case, allowed):
    text = (CASES / f"proof_offset_bound_{case}.txt").read_text()
    if allowed:
        assert proof.ratios("sky130", "offset", text, "tt", root) == {"vos_ratio": pytest.approx(-20.76416 / 4.0)}
    else:
        with pytest.raises(proof.ProofError, match="window is too narrow"):
            proof.ratios("sky130", "offset", text, "tt", root)


@pytest.mark.parametrize("case, message", [("proof_offset_no_bound.txt", "printed together"),
                                           ("proof_offset_bound_garbled.txt", "neither 0 nor 1")])
def test_a_shift_without_its_bound_line_or_with_a_garbled_one_fails(root, case, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.ratios("sky130", "offset", (CASES / case).read_text(), "tt", root)


def test_the_bound_is_read_from_the_locked_limits_and_a_missing_row_fails(tmp_path):
    assert proof.band("sky130", "supply_step") == (-1, 1)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/comparator_sky130.limits.toml").write_text('kit = "sky130"\n[[spec]]\nname = "supply_step"\nmax = 1\n')
    with pytest.raises(proof.ProofError, match="no row supply_step with both a min and a max"):
        proof.band("sky130", "supply_step", tmp_path)
    with pytest.raises(proof.ProofError, match="no limits of the row supply_step"):
        proof.band("sky130", "supply_step", tmp_path / "nowhere")
    with pytest.raises(proof.ProofError, match="unknown kit 'nokit'"):
        proof.band("nokit", "supply_step")


def test_two_offsets_in_one_log_fail(root):
    with pytest.raises(proof.ProofError, match="vos_mv is printed twice"):
        proof.ratios("sky130", "offset", (CASES / "proof_offset_twice.txt").read_text(), "tt", root)


@pytest.fixture
def noise_root(tmp_path):
    return predictions_root(tmp_path, "noise_predictions.json")


# each corner predicts the vn_uv of noise_rc_tt.txt over one of these ratios
@pytest.mark.parametrize("corner, ratio", [("tt", 0.799), ("ss_hot", 0.801), ("ss_cold", 1.3332), ("ff_cold", 1.3334)])
def test_noise_ratios_just_inside_and_just_outside_each_band_edge(noise_root, corner, ratio):
    found = proof.ratios("sky130", "noise", (CASES / "noise_rc_tt.txt").read_text(), corner, noise_root)
    assert found["vn_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert (0.8 <= found["vn_ratio"] <= 1.3333) == (0.8 <= ratio <= 1.3333)
    assert found["vn_uv"] == pytest.approx(513.05, abs=0.01)
    assert found["vn_error_uv"] == pytest.approx(41.34, abs=0.01)


@pytest.mark.parametrize("case", ["noise_unbracketed.txt", "noise_flat.txt"])
def test_a_noise_run_with_no_value_prints_no_ratio(noise_root, case):
    found = proof.ratios("sky130", "noise", (CASES / case).read_text(), "tt", noise_root)
    assert "vn_ratio" not in found and "vn_uv" not in found


@pytest.mark.parametrize("case, message", [
    ("noise_garbled.txt", "not a number"),
    ("noise_twice.txt", "m5_open_pa is printed twice"),
    ("noise_short.txt", "no ones_0"),
    ("proof_current.txt", "no noise run"),
])
def test_a_garbled_doubled_or_cut_noise_log_fails(noise_root, case, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.ratios("sky130", "noise", (CASES / case).read_text(), "tt", noise_root)


def test_a_noise_corner_without_a_prediction_fails(noise_root, tmp_path):
    text = (CASES / "noise_rc_tt.txt").read_text()
    with pytest.raises(proof.ProofError, match="no positive noise_uv"):
        proof.ratios("sky130", "noise", text, "ff_hot", noise_root)
    with pytest.raises(proof.ProofError, match="no prediction for the corner 'sf'"):
        proof.ratios("sky130", "noise", text, "sf", noise_root)
    with pytest.raises(proof.ProofError, match="no predictions yet in"):
        proof.ratios("sky130", "noise", text, "tt", tmp_path / "elsewhere")


def test_the_noise_post_script_prints_its_figures_and_exits_non_zero_on_a_fault(noise_root, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(proof, "predictions_path", lambda kit_name, root: noise_root / "build/predictions/sky130.json")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    assert proof.main(["sky130", "noise", str(CASES / "noise_rc_tt.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["vn_uv", "vn_error_uv", "vn_centre_uv", "vn_ratio"]
    assert float(printed["vn_ratio"]) == pytest.approx(0.801, rel=1e-5)
    (tmp_path / "run.log").write_text((CASES / "noise_twice.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert proof.main(["sky130", "noise"]) == 2
    assert "printed twice" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_CORNER", "sf")
    assert proof.main(["sky130", "noise", str(CASES / "noise_rc_tt.txt")]) == 2
    assert "no prediction for the corner 'sf'" in capsys.readouterr().err
