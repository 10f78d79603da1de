import os

import numpy as np
import pytest

from celregen import benches, kits, ngspice
from celregen.kits import kit
from celregen.ngspice import Run, SimulationError

# the SG13G2 set-up loads its models in a fraction of a second, and these decks use none of them
KIT = kit("sg13g2")


def draw(name, seed):
    deck = "\n".join([f"* {name}", ".param spread = agauss(1000, 100, 1)", "r1 a 0 {spread}", "i1 0 a 1m",
                      ".control", "op", "write op.raw", ".endc", ".end"]) + "\n"
    run = ngspice.simulate(Run(kit=KIT, name=name, deck=deck, outputs=("op.raw",), seed=seed))
    return float(np.real(ngspice.read_raw(run.folder / "op.raw")["v(a)"][0]))


def test_a_seed_repeats_its_draw_and_another_seed_does_not():
    first, again, other = draw("test_seed_a", 3), draw("test_seed_b", 3), draw("test_seed_c", 4)
    assert first == again
    assert first != other
    assert 0.5 < first < 1.5


def test_the_pool_is_as_wide_as_the_affinity_mask():
    assert ngspice.workers() == len(os.sched_getaffinity(0))


def test_every_run_has_its_own_folder_and_one_thread():
    runs = [Run(kit=KIT, name=f"test_pool_{index}", deck=f"* pool {index}\nr1 a 0 {index + 1}k\ni1 0 a 1m\n"
                ".control\nop\nwrite op.raw\n.endc\n.end\n", outputs=("op.raw",)) for index in range(3)]
    done = ngspice.simulate_all(runs)
    assert len({run.folder for run in done}) == 3
    for index, run in enumerate(done):
        assert "set num_threads=1" in (run.folder / ".spiceinit").read_text()
        assert float(np.real(ngspice.read_raw(run.folder / "op.raw")["v(a)"][0])) == pytest.approx(index + 1)


@pytest.mark.parametrize("body, message", [
    ("x1 a 0 nosuchcell\n.control\nop\n.endc\n", "nosuchcell|unknown subckt|error"),
    ("v1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a 0 1k\n.tran 1n 20n\n.meas tran late when v(a)=5\n", "measure"),
    ("r1 a 0 1k\ni1 0 a 1m\n.control\nop\nprint v(nowhere)\n.endc\n", "nowhere is not available"),
])
def test_a_fault_in_the_log_fails_and_names_the_log(body, message):
    with pytest.raises(SimulationError, match=rf"(?i)({message}).*see .*test_fault.*ngspice.log"):
        ngspice.simulate(Run(kit=KIT, name="test_fault", deck=f"* fault\n{body}.end\n"))


def test_a_missing_result_fails():
    deck = "* nothing written\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError, match=r"wrote no op.raw; see .*ngspice.log"):
        ngspice.simulate(Run(kit=KIT, name="test_missing", deck=deck, outputs=("op.raw",)))


def test_a_pool_raises_the_failure_of_one_run():
    good = Run(kit=KIT, name="test_pool_good", deck="* good\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\nwrite op.raw\n"
               ".endc\n.end\n", outputs=("op.raw",))
    bad = Run(kit=KIT, name="test_pool_bad", deck="* bad\nx1 a 0 nosuchcell\n.end\n")
    with pytest.raises(SimulationError, match="test_pool_bad"):
        ngspice.simulate_all([good, bad])


def test_no_ngspice_on_the_path_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        ngspice.simulate(Run(kit=KIT, name="test_no_ngspice", deck="* none\n.end\n"))


def test_a_file_that_is_not_raw_fails(tmp_path):
    (tmp_path / "op.raw").write_text("Title: nothing\n")
    with pytest.raises(SimulationError, match="not a raw file|no data"):
        ngspice.read_raw(tmp_path / "op.raw")


def test_a_bench_whose_deck_reports_an_error_fails(tmp_path):
    # ngspice reports an undefined vector on stderr and still exits 0
    body = "v1 a 0 1\nr1 a 0 1k\n.control\nop\nlet found = v(nowhere)\nprint found\n.endc"
    with pytest.raises(benches.BenchError, match="invalid"):
        benches.simulate(tmp_path / "run", body, kits.kit("sky130"))


def test_a_bench_that_outlasts_its_time_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "TIMEOUT_S", 1)
    body = "V1 a 0 sin(0 1 1g)\nR1 a b 1k\nC1 b 0 1p\n.tran 1f 10u\n"
    with pytest.raises(benches.BenchError, match="did not end within 1 s"):
        benches.simulate(tmp_path / "run", body, kit("sky130"))
