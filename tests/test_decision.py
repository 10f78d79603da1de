import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from celregen import decision

CASES = Path(__file__).parent / "cases"


def printed(path, capsys):
    code = decision.main([str(path)])
    return code, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_clean_run_prints_every_figure(capsys):
    code, found = printed(CASES / "decision_tt.txt", capsys)
    assert code == 0
    assert set(found) == {"td_1mv_ns", "tau_growth_ps", "tau_stray_pct", "tau_ps", "trip_error_uv", "memory_uv"}
    assert 20 < float(found["tau_ps"]) < 40
    assert float(found["td_1mv_ns"]) == pytest.approx(0.2012, abs=1e-3)


def test_bent_fit_prints_no_tau(capsys):
    code, found = printed(CASES / "decision_bent.txt", capsys)
    assert code == 0
    assert float(found["tau_stray_pct"]) > 10
    assert "tau_ps" not in found
    assert "td_1mv_ns" in found


@pytest.mark.parametrize("case", ["decision_wrong_way.txt", "decision_undecided.txt"])
def test_a_failed_step_prints_no_tau(case, capsys):
    code, found = printed(CASES / case, capsys)
    assert code == 0
    assert "tau_ps" not in found and "memory_uv" not in found
    assert "td_1mv_ns" in found


def test_a_failed_1mv_step_prints_no_decision_time():
    text = (CASES / "decision_tt.txt").read_text().replace("end_m1mv = -", "end_m1mv = ")
    assert decision.figures(decision.read(text)).keys().isdisjoint({"td_1mv_ns", "tau_growth_ps", "tau_ps"})


def test_no_trip_point_prints_nothing(capsys):
    assert printed(CASES / "decision_unbracketed.txt", capsys) == (0, {})


@pytest.mark.parametrize("case", ["decision_truncated.txt", "decision_twice.txt", "decision_garbled.txt", "decision_missing.txt"])
def test_a_broken_log_fails(case, capsys):
    assert printed(CASES / case, capsys) == (2, {})


def test_post_script_reads_the_run_folder(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "decision_tt.txt").read_text())
    done = subprocess.run([sys.executable, "-m", "celregen.decision"], capture_output=True, text=True,
                          cwd=Path(__file__).parents[1], env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0
    assert "tau_ps = " in done.stdout


def synthetic(tau, bend):
    """Decision times on a line of slope tau, with the middle pair moved off it by bend."""
    values = {"bracket": 1.0, "trip_uv": 0.0}
    for name, step in decision.STEPS.items():
        time = 1e-10 - tau * math.log(abs(step)) + (bend if abs(step) == 1e-4 else 0.0)
        values[f"td_{name}"] = time
        values[f"end_{name}"] = math.copysign(0.9, step)
    return values


@pytest.mark.parametrize("share, printed_tau", [(0.099, True), (0.101, False)])
def test_stray_just_inside_and_just_past_the_bound(share, printed_tau):
    tau = 40e-12
    # a least-squares line through three ln-spaced pairs leaves 2/3 of a middle bend at the middle pair
    found = decision.figures(synthetic(tau, share * tau * 1.5))
    assert found["tau_stray_pct"] == pytest.approx(share * 100, rel=1e-6)
    assert ("tau_ps" in found) is printed_tau
    if printed_tau:
        assert found["tau_ps"] == pytest.approx(40, rel=1e-6)
