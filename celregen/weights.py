import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decision, kits
from .benches import BenchError, decision_run
from .design import DesignError, load
from .writers import spice_lines

PLANTED_VOLTS = 1e-3
DEVICES = ("MP1", "M1", "M5", "M3")


class WeightError(Exception):
    pass


def plant(lines, device, volts):
    """A source of the given voltage in series with the gate of every finger of one device."""
    gate = device["gate"]
    moved = f"{gate}_planted_{device['name']}"
    planted = []
    for line in lines:
        if line.startswith(f"X{device['name']}_"):
            words = line.split()
            if words[2] != gate:
                raise WeightError(f"{words[0]} has its gate on {words[2]}, not {gate}")
            words[2] = moved
            line = " ".join(words)
        elif line.startswith(".ends"):
            planted.append(f"Vplanted_{device['name']} {moved} {gate} {volts}")
        planted.append(line)
    if not any(moved in line for line in planted[:-2]):
        raise WeightError(f"the netlist has no instance of {device['name']}")
    return planted


def measure(design, work, devices=DEVICES, volts=PLANTED_VOLTS):
    """Trip point shift at the input per volt planted at each device's gate, from the decision bench at tt."""
    kit = kits.kit(design["kit"])
    transistors = {entry["name"]: entry for entry in design["transistors"]}
    missing = [name for name in devices if name not in transistors]
    if missing:
        raise WeightError(f"the design has no {', '.join(missing)}")
    base = spice_lines(design, "python3 -m celregen.weights")
    work = Path(work)
    netlists = {"clean": base}
    for name in devices:
        netlists[name] = plant(base, transistors[name], volts)

    def run(case):
        folder = work / case
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "comparator.spice"
        netlist.write_text("\n".join(netlists[case]) + "\n")
        values, _ = decision_run(folder / "run", netlist, kit)
        if "trip_uv" not in values:
            raise WeightError(f"the decision bench found no trip point for {case}; see {folder / 'run' / 'run.log'}")
        return case, values["trip_uv"] * 1e-6

    with ThreadPoolExecutor(max_workers=min(len(netlists), os.cpu_count() or 1)) as pool:
        trips = dict(pool.map(run, netlists))
    return {name: (trips[name] - trips["clean"]) / volts for name in devices}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m celregen.weights DESIGN.json WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        design = load(Path(argv[0]))
        shifts = measure(design, argv[1])
    except (OSError, json.JSONDecodeError, kits.KitError, DesignError, WeightError, BenchError, decision.LogError) as error:
        print(f"celregen.weights: {error}", file=sys.stderr)
        return 2
    for name, shift in shifts.items():
        print(f"{name}: trip point {shift:+.4f} V at the input per V at the gate, weight {shift / shifts['M1']:.3f} of M1's")
    return 0


if __name__ == "__main__":
    sys.exit(main())
