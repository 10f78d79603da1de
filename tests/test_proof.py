import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from celregen import proof

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def root(tmp_path):
    folder = tmp_path / "build" / "predictions"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "proof_predictions.json", folder / "sky130.json")
    return tmp_path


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
    with pytest.raises(proof.ProofError, match="no ratio is taken for the bench 'noise'"):
        proof.ratios("sky130", "noise", current_log(100), "tt", tmp_path)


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


def test_two_offsets_in_one_log_fail(root):
    with pytest.raises(proof.ProofError, match="vos_mv is printed twice"):
        proof.ratios("sky130", "offset", (CASES / "proof_offset_twice.txt").read_text(), "tt", root)
