import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from spicelib import RawRead

from .kits import ROOT

SEED = 1
# newton iterations, by count, for an operating point and for each step of a dc sweep
ITERATIONS = (".option itl1=200 itl2=100",)
FAULTS = re.compile(r"^\s*(error|fatal)\b|\bfailed\b|timestep too small|singular matrix|no such vector|"
                    r"unknown model|could not find|cannot open|not found|unable to find|aborted|no convergence|"
                    r"is not available",
                    re.IGNORECASE)


class SimulationError(Exception):
    pass


@dataclass
class Run:
    kit: object
    name: str
    deck: str
    outputs: tuple = ()
    seed: int = SEED
    folder: Path = field(default=None)


def workers():
    return len(os.sched_getaffinity(0))


def faults(text):
    return [line.strip() for line in text.splitlines() if FAULTS.search(line)]


def simulate(run, root=ROOT):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(root, "build", "runs", run.name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = ["set num_threads=1", f"set rndseed={run.seed}", *run.kit.init_lines()]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    # rndseed leaves the draws of agauss in .param lines random, and only the option seeds them
    title, _, body = run.deck.partition("\n")
    (folder / "deck.sp").write_text(f"{title}\n.option seed={run.seed}\n{body}")
    log = folder / "ngspice.log"
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment)
    text = log.read_text(errors="replace")
    found = faults(text)
    if done.returncode != 0 or found:
        reason = found[0] if found else f"ngspice exited with {done.returncode}"
        raise SimulationError(f"{run.name}: {reason}; see {log}")
    for output in run.outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{run.name}: ngspice wrote no {output}; see {log}")
    run.folder = folder
    return run


def simulate_all(runs, root=ROOT):
    """Every run on a pool as wide as the affinity mask; the first failure is raised once all have ended."""
    with ThreadPoolExecutor(max_workers=min(workers(), max(len(runs), 1))) as pool:
        futures = [pool.submit(simulate, run, root) for run in runs]
    errors = [future.exception() for future in futures if future.exception()]
    if errors:
        raise errors[0]
    return [future.result() for future in futures]


VECTOR = re.compile(r"@\w\.([\w.]+)\.\w+\[(\w+)\]")


def read_raw(path):
    """Every vector of a raw file by name; an operating-point vector @m.x1.m...[gm] is keyed (x1, gm)."""
    try:
        # all traces in one pass, since a trace read on its own scans the whole file again
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
    except Exception as error:
        raise SimulationError(f"{path}: not a raw file ({error})") from None
    vectors = {}
    for index, name in enumerate(raw.get_trace_names()):
        wave = raw.get_trace(index).get_wave()
        match = VECTOR.search(name)
        key = (match.group(1), match.group(2)) if match else name.lower()
        vectors[key] = wave
    if not vectors or any(len(wave) == 0 for wave in vectors.values()):
        raise SimulationError(f"{path}: a raw file with no data")
    return vectors
