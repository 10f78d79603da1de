import csv
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches, kits, mismatch, model, ngspice, noise, tables
from .benches import BenchError, decision_run
from .decision import LogError
from .design import DesignError, design_path, load as load_design
from .kits import ROOT, Corner
from .rc_compare import REDUCED, CompareError, layout_key

RECORD = Path("doc/crossings.csv")
ROWS = ("tau", "td_1mv")
NOISE = "noise"
FIGURES = {"tau": "tau_ps", "td_1mv": "td_1mv_ns", "noise": "vn_uv"}
NOISE_FIELDS = ("vn_uv", "vn_error_uv")
FIELDS = ("crossing", "process", "vdd", "temp", "passives", "tau_ps", "td_1mv_ns", "trip_uv", "memory_uv",
          *NOISE_FIELDS, "verdict")
# the noise bench runs at this many crossings, those of lowest preamplifier gain
NOISE_COUNT = 2

# the crossings that CI does not run: slow and cold at high supply, fast and hot at low supply,
# passives against transistors, and the skewed corners at nominal and at both extremes
CROSSINGS = (
    Corner("ss_cold_high_supply", "ss", 1.98, -40, "high", "high"),
    Corner("ff_hot_low_supply", "ff", 1.62, 125, "low", "low"),
    Corner("ss_cold_low_passives", "ss", 1.62, -40, "low", "low"),
    Corner("ss_hot_low_passives", "ss", 1.62, 125, "low", "low"),
    Corner("ff_cold_high_passives", "ff", 1.98, -40, "high", "high"),
    Corner("ff_hot_high_passives", "ff", 1.98, 125, "high", "high"),
    Corner("sf_nominal", "sf", 1.8, 27),
    Corner("fs_nominal", "fs", 1.8, 27),
    Corner("sf_cold_low_supply", "sf", 1.62, -40),
    Corner("fs_cold_low_supply", "fs", 1.62, -40),
    Corner("sf_hot_high_supply", "sf", 1.98, 125),
    Corner("fs_hot_high_supply", "fs", 1.98, 125),
)


class CrossingError(Exception):
    pass


def limits(kit, root=ROOT):
    """The most each row allows, from the locked limits."""
    judged = (*ROWS, NOISE)
    try:
        found = {spec["name"]: spec["max"] for spec in kit.specification(root) if spec["name"] in judged}
    except kits.KitError as error:
        raise CrossingError(str(error)) from None
    if set(found) != set(judged):
        raise CrossingError(f"{kit.limits} has no limit of {', '.join(sorted(set(judged) - set(found)))}")
    return found


def verdict(figures, bounds, rows=ROWS):
    """'met', or the rows missed. A row with no figure is missed: the latch did not decide both signs,
    or the noise bench's S-curve was not bracketed."""
    missed = []
    for row in rows:
        value = figures.get(FIGURES[row])
        if value is None:
            missed.append(f"{row} not printed")
        elif value > bounds[row]:
            missed.append(f"{row} {value:.4g} over {bounds[row]:g}")
    return "met" if not missed else "; ".join(missed)


def build_tables(kit):
    """Device tables and resistor heads at each crossing that has none, beside those of the sign-off corners,
    so that the model can predict there."""
    resistors_path = tables.resistors_path(kit.name)
    resistors = kits.read_json(resistors_path, CrossingError, "no resistor table {path}; make tables builds it")
    # make tables writes the resistor heads afresh with its own corners and drops the crossings', so a crossing
    # whose head is gone is built again, its device table with it
    missing = [corner for corner in CROSSINGS
               if corner.name not in resistors or not tables.table_path(kit.name, corner.name).is_file()]
    if not missing:
        return []
    try:
        done = ngspice.simulate_all([tables.run_for(kit, corner) for corner in missing])
        for corner, run in zip(missing, done):
            tables.write_csv(tables.table_path(kit.name, corner.name), tables.rows_of(kit, corner, run),
                             f"celregen.crossings from ngspice run {run.folder.name}")
            resistors[corner.name] = tables.resistors_of(kit, run)
    except ngspice.SimulationError as error:
        raise CrossingError(str(error)) from None
    resistors_path.write_text(json.dumps(resistors, indent=1) + "\n")
    return [corner.name for corner in missing]


def preamplifier_gains(kit):
    """The model's preamplifier gain at each crossing, from the device tables."""
    try:
        design = load_design(design_path(kit.name, ROOT))
        wiring = model.load_wiring(kit.name)
        laws = mismatch.load(kit.name)
        return {corner.name: model.Corner(kit, corner, design, wiring).predict(laws, with_offset=False)["preamplifier_gain"]
                for corner in CROSSINGS}
    except (DesignError, model.ModelError, tables.TableError, mismatch.MismatchError) as error:
        raise CrossingError(str(error)) from None


def pick(gains, count=NOISE_COUNT):
    """The count crossings of lowest gain, lowest first; of equal gains, the one listed first in CROSSINGS."""
    order = [corner.name for corner in CROSSINGS]
    strangers = sorted(set(gains) - set(order))
    if strangers:
        raise CrossingError(f"no crossing is named {', '.join(strangers)}")
    if not all(math.isfinite(value) for value in gains.values()):
        raise CrossingError(f"the gains are not all finite: {gains}")
    return tuple(sorted(gains, key=lambda name: (gains[name], order.index(name)))[:count])


def cell(value):
    if value is None:
        return ""
    return f"{value:.4g}" if isinstance(value, float) else value


def read(path=RECORD, root=ROOT, picked=None):
    """The key of the reduced netlist that the record was run on, and its rows. The picked crossings must carry
    the noise figures and the others none; without picked, any NOISE_COUNT crossings may carry them."""
    try:
        lines = Path(root, path).read_text().splitlines()
    except OSError as error:
        raise CrossingError(f"no record of the crossings ({error}); run python3 -m celregen.crossings") from None
    if not lines or not lines[0].startswith("# generated by python3 -m celregen.crossings on the reduced R/C netlist "):
        raise CrossingError(f"{path} does not name the netlist it was run on")
    reader = csv.DictReader(lines[1:])
    rows = list(reader)
    if [row.get("crossing") for row in rows] != [corner.name for corner in CROSSINGS] or \
            any(None in row or None in row.values() for row in rows):
        raise CrossingError(f"{path} does not hold one whole row for each crossing")
    if tuple(reader.fieldnames) != FIELDS:
        raise CrossingError(f"{path} does not have the columns {', '.join(FIELDS)}; run python3 -m celregen.crossings")

    # noise columns
    carrying = [row["crossing"] for row in rows if any(row[field] for field in NOISE_FIELDS)]
    if picked is None:
        if len(carrying) != NOISE_COUNT:
            raise CrossingError(f"{path} has noise figures at {len(carrying)} crossings, not {NOISE_COUNT}")
        picked = carrying
    strays = [name for name in carrying if name not in picked]
    if strays:
        raise CrossingError(f"{path} has noise figures at {strays[0]}, which is not one of the crossings of lowest gain")
    for row in rows:
        if row["crossing"] not in picked:
            continue
        for field in NOISE_FIELDS:
            if not row[field]:
                raise CrossingError(f"{path} has no {field} at {row['crossing']}, one of the crossings of lowest gain")
            try:
                value = float(row[field])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CrossingError(f"{path}: {field} at {row['crossing']} is {row[field]!r}, not a number")
    return lines[0].rsplit(" ", 1)[1], rows


def run(kit, corner, work, netlist):
    values, figures = decision_run(Path(work, corner.name), netlist, kit, corner=corner)
    return {"crossing": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
            "passives": corner.res, "tau_ps": figures.get("tau_ps"), "td_1mv_ns": figures.get("td_1mv_ns"),
            "trip_uv": values.get("trip_uv"), "memory_uv": figures.get("memory_uv")}


def noise_run(kit, corner, work, netlist, built=ROOT / "build/benches/sky130"):
    # seeded as signoff seeds the sign-off's runs, so that a rerun draws the same noise
    log = benches.run("noise", Path(work, "noise", corner.name), netlist, kit, built, corner, seed=1)
    return noise.figures(noise.read(log))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    # ngspice runs in each bench's folder, so the benches' includes must not be relative to here
    work = Path(argv[0]).resolve() if argv else Path(ROOT, "build/crossings")
    kit = kits.kit("sky130")
    netlist = Path(ROOT, REDUCED)
    try:
        stamp = layout_key()
        bounds = limits(kit)
        built = build_tables(kit)
        if built:
            print(f"built the device tables of {', '.join(built)}")
        predicted = preamplifier_gains(kit)
        picked = pick(predicted)
        for name in picked:
            print(f"noise bench at {name}, preamplifier gain {predicted[name]:.4g}")
        corners = {corner.name: corner for corner in CROSSINGS}
        with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
            noises = {name: pool.submit(noise_run, kit, corners[name], work, netlist) for name in picked}
            decisions = [pool.submit(run, kit, corner, work, netlist) for corner in CROSSINGS]
            found = [future.result() for future in decisions]
            measured = {name: future.result() for name, future in noises.items()}
    except (OSError, BenchError, LogError, noise.NoiseError, CompareError, CrossingError, kits.KitError) as error:
        print(f"celregen.crossings: {error}", file=sys.stderr)
        return 2
    for entry in found:
        figures = measured.get(entry["crossing"], {})
        entry.update({field: figures.get(field) for field in NOISE_FIELDS})
        entry["verdict"] = verdict(entry, bounds, (*ROWS, NOISE) if entry["crossing"] in picked else ROWS)
    target = Path(ROOT, RECORD)
    with target.open("w", newline="") as handle:
        handle.write(f"# generated by python3 -m celregen.crossings on the reduced R/C netlist {stamp}\n")
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        for entry in found:
            writer.writerow({key: cell(entry[key]) for key in FIELDS})
    for entry in found:
        print(f"{entry['crossing']}: {entry['verdict']}")
    print(f"wrote {target}")
    return 0 if all(entry["verdict"] == "met" for entry in found) else 1


if __name__ == "__main__":
    sys.exit(main())
