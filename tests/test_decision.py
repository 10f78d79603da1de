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
    assert set(found) == {"td_1mv_ns", "tau_growth_ps", "tau_stray_pct", "tau_ps", "trip_error_uv", "memory_uv", "memory_fit_uv"}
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
    """Decision times on a line of slope tau, with the middle pair moved off it by bend, and no memory."""
    values = {"bracket": 1.0, "trip_uv": 0.0}
    for name, step in decision.STEPS.items():
        time = 1e-10 - tau * math.log(abs(step)) + (bend if abs(step) == 1e-4 else 0.0)
        values[f"td_{name}"] = time
        values[f"end_{name}"] = math.copysign(0.9, step)
    # the runs at the trip point decide each way from a picovolt, so the memory and trip error are nil
    for name, sign in (("after_low", 1), ("after_high", -1)):
        values[f"td_{name}"] = 1e-10 - tau * math.log(1e-12)
        values[f"end_{name}"] = sign * 0.9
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


def figures_of(case):
    return decision.figures(decision.read((CASES / case).read_text()))


@pytest.mark.parametrize("case, memory", [("decision_memory_plus.txt", 3.5), ("decision_memory_zero.txt", 0.0),
                                          ("decision_memory_minus.txt", -3.5)])
def test_a_measured_memory_keeps_tau(case, memory):
    found = figures_of(case)
    assert found["tau_ps"] == pytest.approx(40, rel=0.02)
    assert found["memory_fit_uv"] == pytest.approx(memory, abs=0.05)
    assert found["memory_uv"] == pytest.approx(found["memory_fit_uv"], abs=1e-6)


@pytest.mark.parametrize("case", ["decision_memory_plus.txt", "decision_memory_minus.txt"])
def test_a_fit_without_the_memory_moves_tau(case):
    # the same runs fitted on ln|step| alone
    values = decision.read((CASES / case).read_text())
    tau, _, _ = decision.fit([(step, values[f"td_{name}"]) for name, step in decision.STEPS.items()])
    assert abs(tau * 1e12 / 40 - 1) > 0.05


@pytest.mark.parametrize("case, printed", [("decision_memory_inside.txt", True), ("decision_memory_past.txt", False),
                                           ("decision_memory_six.txt", False)])
def test_a_positive_memory_of_half_the_smallest_step_prints_no_tau(case, printed):
    found = figures_of(case)
    assert ("tau_ps" in found) is printed
    assert ("memory_fit_uv" in found) is printed
    assert "memory_uv" in found and "td_1mv_ns" in found
    if printed:
        assert found["tau_ps"] == pytest.approx(40, rel=0.02)
    else:
        assert found["memory_uv"] >= 5


def test_real_log_with_a_history_dependent_trip_point_at_ss_hot():
    # the sized block after R/C extraction: the running-clock search left its trip point 14 uV off the middle
    # of the runs after a low and after a high decision, which bent the fit by 50 % while the error was fitted
    found = figures_of("decision_ss_hot_trip_error.txt")
    assert found["trip_error_uv"] == pytest.approx(14.22, abs=0.01)
    assert found["memory_fit_uv"] == pytest.approx(-21.67, abs=0.01)
    assert found["tau_ps"] == pytest.approx(48.20, abs=0.01)
    assert found["tau_ps"] == pytest.approx(found["tau_growth_ps"], rel=0.05)


def test_unequal_memories_in_either_order_give_one_memory():
    low, high = figures_of("decision_memory_low_larger.txt"), figures_of("decision_memory_high_larger.txt")
    assert low["memory_fit_uv"] == pytest.approx(-2, abs=0.05)
    assert high["memory_fit_uv"] == pytest.approx(low["memory_fit_uv"], abs=1e-6)
    assert high["tau_ps"] == pytest.approx(low["tau_ps"], rel=1e-6)
    assert low["trip_error_uv"] < 0 < high["trip_error_uv"]


def test_no_memory_runs_print_no_tau_and_no_memory():
    found = figures_of("decision_no_memory_runs.txt")
    assert found.keys() == {"td_1mv_ns"}


def test_an_undecided_run_at_the_trip_point_prints_no_tau():
    text = (CASES / "decision_memory_minus.txt").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("td_after_high")]
    assert decision.figures(decision.read("\n".join(lines))).keys() == {"td_1mv_ns"}


# a bend that is not memory: both 1 mV points 6 ps late, with the memory runs at zero
@pytest.mark.parametrize("case, tau", [
    ("decision_slow_start_62ps.txt", 62),
    pytest.param("decision_slow_start.txt", 40, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: at 40 ps the fit gives 38.70 ps (3.3 % low) with 5.4 % stray, inside the 10 % bound")),
])
def test_a_bend_that_is_not_memory_is_caught_or_harmless(case, tau):
    found = figures_of(case)
    assert found["memory_fit_uv"] == pytest.approx(0, abs=1e-3)
    assert found["tau_stray_pct"] > 100 * decision.STRAY or found["tau_ps"] == pytest.approx(tau, rel=0.03)


def test_real_log_with_19um_loads_at_ss_hot():
    # the extracted first cut with 19 um loads, whose fit on ln|step| alone strayed by 10.2 %
    found = figures_of("decision_ss_hot_19um.txt")
    assert found["memory_fit_uv"] == pytest.approx(-3.93, abs=0.01)
    assert found["tau_stray_pct"] < 1
    assert found["tau_ps"] == pytest.approx(56.88, abs=0.01)
