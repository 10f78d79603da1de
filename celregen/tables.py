import csv
import json
import math
from pathlib import Path

import numpy as np

from . import ngspice
from .kits import ROOT, kit as find_kit, number, read_json

VGS_STEP = 0.025
VSB = (0.0, 0.3, 0.6, 0.9, 1.2)
RESISTOR_LENGTHS = (5, 20)
# dense at low VDS, where the tail mirror works at ss_cold, then fractions of the corner's supply
VDS_LOW = (0.05, 0.1, 0.15, 0.2, 0.3, 0.45)
VDS_FRACTIONS = (0.5, 0.75, 1.0)

SWEPT = ("device", "w_um", "l_um", "vsb", "vds", "vgs")
MEASURED = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "cdd", "vth")
DERIVED = ("gm_id", "gm_cgg", "id_w", "ro")
COLUMNS = SWEPT + MEASURED + DERIVED
# interpolated on a log scale, and as a share of the current
LOGARITHMIC = ("id", "id_w")
PER_CURRENT = ("gm", "gds", "gmbs")


class TableError(Exception):
    pass


class RangeError(TableError):
    pass


def table_path(kit_name, corner_name, root=ROOT):
    return Path(root, "build", "tables", kit_name, f"{corner_name}.csv")


def drain_voltages(corner):
    values = set(VDS_LOW) | {round(fraction * corner.vdd, 4) for fraction in VDS_FRACTIONS}
    return sorted(value for value in values if value <= corner.vdd + 1e-9)


def instances(kit):
    for index, device in enumerate(kit.devices):
        for length in kit.lengths(device):
            yield f"xd{index}_l{number(length).replace('.', 'p')}", device, length


def resistor_instances(kit):
    for index, model in enumerate(kit.resistors):
        for length in RESISTOR_LENGTHS:
            yield f"vr{index}_{length}", f"xr{index}_{length}", model, length


def deck(kit, corner):
    width = kit.finger_width_um
    lines = [f"* device tables of {kit.name} at {corner.name}", *kit.model_lines(corner), *kit.passives(corner),
             *ngspice.ITERATIONS, "vg ng 0 0", "vd nd 0 0", "vb nb 0 0",
             "* the pmos see the same magnitudes, mirrored",
             "egp pg 0 ng 0 -1", "edp pd 0 nd 0 -1", "ebn bn 0 nb 0 -1",
             "* each resistor at 1 V"]
    vectors = ["v(ng)", "v(nb)", "v(nd)"]
    for source, name, model, length in resistor_instances(kit):
        lines += [f"{source} {name}p 0 1", kit.resistor(name, f"{name}p 0 0", model, length)]
        vectors.append(f"i({source})")
    parameters = sorted({parameter for terms in kit.operating_point.values() for _, parameter in terms})
    for name, device, length in instances(kit):
        nodes = "pd pg 0 nb" if kit.is_pmos(device) else "nd ng 0 bn"
        lines.append(kit.instance(name, nodes, device, length, width))
        vectors += [kit.vector(name, device, parameter) for parameter in parameters]
    lines.append(".control")
    lines += [f"save {' '.join(vectors[start:start + 40])}" for start in range(0, len(vectors), 40)]
    for index, vds in enumerate(drain_voltages(corner)):
        lines += [f"alter vd dc = {number(vds)}",
                  f"dc vg 0 {number(corner.vdd + VGS_STEP / 2)} {VGS_STEP} vb {VSB[0]} {number(VSB[-1] + 0.01)} {number(VSB[1] - VSB[0])}",
                  f"write vds{index}.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_for(kit, corner):
    outputs = tuple(f"vds{index}.raw" for index in range(len(drain_voltages(corner))))
    return ngspice.Run(kit=kit, name=f"tables_{kit.name}_{corner.name}", deck=deck(kit, corner), outputs=outputs)


def operating_value(kit, vectors, name, quantity, where):
    total = 0
    for sign, parameter in kit.operating_point[quantity]:
        if (name, parameter) not in vectors:
            raise ngspice.SimulationError(f"{where}: no vector {parameter} of {name}")
        total = total + (vectors[(name, parameter)] if sign == "+" else -vectors[(name, parameter)])
    return np.real(total)


def rows_of(kit, corner, run):
    width = kit.finger_width_um
    rows = []
    for index, vds in enumerate(drain_voltages(corner)):
        path = run.folder / f"vds{index}.raw"
        vectors = ngspice.read_raw(path)
        if not {"v(ng)", "v(nb)", "v(nd)"} <= vectors.keys():
            raise ngspice.SimulationError(f"{path}: no sweep vectors")
        if not np.allclose(np.real(vectors["v(nd)"]), vds, rtol=0, atol=1e-9):
            raise ngspice.SimulationError(f"{path}: the drain is not at {number(vds)} V")
        vgs = np.round(np.real(vectors["v(ng)"]), 4)
        vsb = np.round(np.real(vectors["v(nb)"]), 4)
        for name, device, length in instances(kit):
            values = {quantity: operating_value(kit, vectors, name, quantity, path) for quantity in MEASURED}
            values["id"] = np.abs(values["id"])
            if kit.is_pmos(device):
                values["vth"] = np.abs(values["vth"])
            if not np.all(values["id"] > 0):
                raise ngspice.SimulationError(f"{path}: {device} L={length} carries no current at some point")
            values["gm_id"] = values["gm"] / values["id"]
            values["gm_cgg"] = values["gm"] / values["cgg"]
            values["id_w"] = values["id"] / width
            values["ro"] = 1 / values["gds"]
            for point in range(len(vgs)):
                rows.append((device, width, length, vsb[point], vds, vgs[point],
                             *(values[quantity][point] for quantity in MEASURED + DERIVED)))
    rows.sort(key=lambda row: row[:6])
    return rows


def resistors_of(kit, run):
    """Each resistor model's resistance as a head plus a slope in its length, from the first sweep."""
    path = run.folder / "vds0.raw"
    vectors = ngspice.read_raw(path)
    found = {}
    for index, model in enumerate(kit.resistors):
        ohms = {}
        for length in RESISTOR_LENGTHS:
            name = f"i(vr{index}_{length})"
            if name not in vectors:
                raise ngspice.SimulationError(f"{path}: no vector {name}")
            current = abs(float(np.real(vectors[name])[0]))
            if not current > 0:
                raise ngspice.SimulationError(f"{path}: {model} at L = {length} um carries no current")
            ohms[length] = 1 / current
        short, long = RESISTOR_LENGTHS
        slope = (ohms[long] - ohms[short]) / (long - short)
        found[model] = {"ohm_per_um": slope, "head_ohm": ohms[short] - slope * short}
    return found


def resistors_path(kit_name, root=ROOT):
    return Path(root, "build", "tables", kit_name, "resistors.json")


def load_resistors(kit_name, corner_name, root=ROOT):
    path = resistors_path(kit_name, root)
    data = read_json(path, TableError, "no resistor table {path}; make tables builds it")
    if corner_name not in data:
        raise TableError(f"{path} has no corner {corner_name}")
    return data[corner_name]


def write_csv(path, rows, command, columns=COLUMNS):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {command}\n")
        writer = csv.writer(stream)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[0]] + [f"{value:.7g}" for value in row[1:]])
    return path


def index_path(kit_name, root=ROOT):
    return Path(root, "build", "tables", kit_name, "index.json")


def build(kits, root=ROOT):
    """Every corner of every kit on one pool, the noise tables with them; a kit's index is written last,
    once all its tables are."""
    # imported here, since the noise tables take their instances from this module
    from . import densities

    planned = [(kit, corner) for kit in kits for corner in kit.corners(root)]
    for kit in kits:
        index_path(kit.name, root).unlink(missing_ok=True)
    runs = [run_for(kit, corner) for kit, corner in planned] + [densities.run_for(kit, corner) for kit, corner in planned]
    done = ngspice.simulate_all(runs, root)
    done, noise = done[:len(planned)], done[len(planned):]
    written = {}
    resistors = {}
    for (kit, corner), run in zip(planned, done):
        resistors.setdefault(kit.name, {})[corner.name] = resistors_of(kit, run)
        path = write_csv(table_path(kit.name, corner.name, root), rows_of(kit, corner, run),
                         f"celregen tables from ngspice run {run.folder.name}")
        written.setdefault(kit.name, {})[corner.name] = {"table": path.name, "vdd": corner.vdd, "temp": corner.temp,
                                                    "vds": drain_voltages(corner)}
    for (kit, corner), run in zip(planned, noise):
        written[kit.name][corner.name]["noise"] = densities.write(kit, corner, run, root).name
    for kit in kits:
        corners = written[kit.name]
        index = {"kit": kit.name, "width_um": kit.finger_width_um, "vgs_step": VGS_STEP, "vsb": VSB,
                 "lengths_um": {device: kit.lengths(device) for device in kit.devices}, "corners": corners}
        resistors_path(kit.name, root).write_text(json.dumps(resistors[kit.name], indent=1) + "\n")
        index_path(kit.name, root).write_text(json.dumps(index, indent=1) + "\n")
    return written


class Grid:
    """Figures of one finger of each device and length on a VSB x VDS x VGS grid, read from a CSV file whose
    columns run from the device and its length to VSB, VDS and VGS and then the figures."""

    columns = COLUMNS
    figures = MEASURED + DERIVED
    # the file's column of VSB; the length is the column before it
    first_axis = 3
    label = "table"

    def __init__(self, kit_name, corner_name, curves, path):
        self.kit_name = kit_name
        self.corner_name = corner_name
        self.curves = curves
        self.path = path

    @staticmethod
    def locate(kit_name, corner_name, root):
        return table_path(kit_name, corner_name, root)

    @classmethod
    def load(cls, kit_name, corner_name, root=ROOT):
        kit = find_kit(kit_name)
        table = cls.read(cls.locate(kit_name, corner_name, root), kit_name, corner_name)
        for device in kit.devices:
            missing = [length for length in kit.lengths(device) if (device, length) not in table.curves]
            if missing:
                raise TableError(f"{table.path} lacks {device} at L = {', '.join(number(length) for length in missing)} um")
        return table

    @staticmethod
    def check(values, where):
        if min(values[COLUMNS.index(name) - 1] for name in LOGARITHMIC) <= 0:
            raise TableError(f"{where}: a current is not positive")

    @classmethod
    def read(cls, path, kit_name="?", corner_name="?"):
        path = Path(path)
        try:
            lines = path.read_text().splitlines()
        except FileNotFoundError:
            raise TableError(f"no {cls.label} {path}; make tables builds it") from None
        comments = next((index for index, line in enumerate(lines) if not line.startswith("#")), len(lines))
        reader = csv.reader(lines[comments:])
        header = next(reader, None)
        if header is None or tuple(header) != cls.columns:
            raise TableError(f"{path}:{comments + 1}: the header is not {','.join(cls.columns)}")
        groups = {}
        for row in reader:
            where = f"{path}:{comments + reader.line_num}"
            if len(row) != len(cls.columns):
                raise TableError(f"{where}: {len(row)} fields, not {len(cls.columns)}")
            try:
                values = [float(word) for word in row[1:]]
            except ValueError:
                raise TableError(f"{where}: a field is not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise TableError(f"{where}: a field is not finite")
            cls.check(values, where)
            groups.setdefault((row[0], values[cls.first_axis - 2]), []).append(values)
        if not groups:
            raise TableError(f"{path}: no rows")
        curves = {key: cls.grid(np.array(rows), f"{path}: {key[0]} L={number(key[1])} um") for key, rows in groups.items()}
        return cls(kit_name, corner_name, curves, path)

    @classmethod
    def grid(cls, rows, where):
        first = cls.first_axis - 1
        axes = [np.unique(rows[:, column]) for column in range(first, first + 3)]
        shape = tuple(len(axis) for axis in axes)
        if len(rows) != math.prod(shape) or len(np.unique(rows[:, first:first + 3], axis=0)) != len(rows):
            raise TableError(f"{where}: {len(rows)} rows do not fill the VSB x VDS x VGS grid "
                             f"of {' x '.join(str(size) for size in shape)}")
        if min(shape) < 2:
            raise TableError(f"{where}: the grid needs two values or more of VSB, VDS and VGS")
        rows = rows[np.lexsort((rows[:, first + 2], rows[:, first + 1], rows[:, first]))]
        curve = {"vsb": axes[0], "vds": axes[1], "vgs": axes[2]}
        for offset, figure in enumerate(cls.figures):
            curve[figure] = rows[:, first + 3 + offset].reshape(shape)
        return cls.completed(curve, rows)

    @staticmethod
    def completed(curve, rows):
        return dict(curve, w_um=rows[0, 0])

    def lengths(self, device):
        return sorted(length for name, length in self.curves if name == device)

    def _curve(self, device, l_um):
        for (name, length), curve in self.curves.items():
            if name == device and abs(length - l_um) < 1e-6:
                return curve
        devices = sorted({name for name, _ in self.curves})
        if device not in devices:
            raise RangeError(f"{self.path} has no device {device}; it has {', '.join(devices)}")
        raise RangeError(f"{self.path}: L={number(l_um)} um of {device} is not tabulated; the lengths are "
                         f"{', '.join(number(length) for length in self.lengths(device))} um")


class Table(Grid):
    """One kit and corner: each device and length holds its quantities on a VSB x VDS x VGS grid."""

    @staticmethod
    def _bracket(axis, value, label, where):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise RangeError(f"{label} {number(value)} V is outside {where}: it spans "
                             f"{number(axis[0])} to {number(axis[-1])} V")
        upper = int(min(max(np.searchsorted(axis, value), 1), len(axis) - 1))
        fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return upper - 1, upper, min(max(fraction, 0.0), 1.0)

    def sweep(self, device, l_um, vds, vsb=0.0):
        """Every quantity against VGS at one VDS and VSB, interpolated between the tabulated ones."""
        curve = self._curve(device, l_um)
        where = f"the {device} L={number(l_um)} um table of {self.kit_name} at {self.corner_name}"
        low_b, high_b, along_b = self._bracket(curve["vsb"], vsb, "VSB", where)
        low_d, high_d, along_d = self._bracket(curve["vds"], vds, "VDS", where)
        found = {"vgs": curve["vgs"], "vds": vds, "vsb": vsb, "l_um": l_um, "w_um": curve["w_um"], "device": device}
        weights = (((low_b, low_d), (1 - along_b) * (1 - along_d)), ((low_b, high_d), (1 - along_b) * along_d),
                   ((high_b, low_d), along_b * (1 - along_d)), ((high_b, high_d), along_b * along_d))
        for quantity in MEASURED + DERIVED:
            values = curve[quantity]
            if quantity in LOGARITHMIC:
                found[quantity] = np.exp(sum(weight * np.log(values[index]) for index, weight in weights))
            elif quantity in PER_CURRENT:
                found[quantity] = sum(weight * values[index] / curve["id"][index] for index, weight in weights)
            else:
                found[quantity] = sum(weight * values[index] for index, weight in weights)
        # the conductances follow the current, which moves by decades between the VSB values; taken
        # linearly they put the preamplifier's gain 9 % high at tt and 14 % high at ss_cold
        for quantity in PER_CURRENT:
            found[quantity] = found[quantity] * found["id"]
        found["gm_id"] = found["gm"] / found["id"]
        found["gm_cgg"] = found["gm"] / found["cgg"]
        found["ro"] = 1 / found["gds"]
        return found

    @staticmethod
    def _point(sweep, lower, fraction):
        point = {key: sweep[key] for key in ("vds", "vsb", "l_um", "w_um", "device")}
        for quantity in ("vgs",) + MEASURED + DERIVED:
            values = sweep[quantity]
            if quantity in LOGARITHMIC:
                point[quantity] = math.exp((1 - fraction) * math.log(values[lower]) + fraction * math.log(values[lower + 1]))
            else:
                point[quantity] = (1 - fraction) * values[lower] + fraction * values[lower + 1]
        return point

    def _solve(self, sweep, key, target, rising, label, unit):
        values = np.log(sweep[key]) if key in LOGARITHMIC else sweep[key]
        wanted = math.log(target) if key in LOGARITHMIC and target > 0 else target
        # the branch starts where the quantity turns, because below it leakage bends gm/ID and ID/W back
        start = int(np.argmin(values) if rising else np.argmax(values))
        branch = values[start:] if rising else -values[start:]
        goal = wanted if rising else -wanted
        where = (f"the {sweep['device']} L={number(sweep['l_um'])} um table of {self.kit_name} at {self.corner_name} "
                 f"(VDS {number(sweep['vds'])} V, VSB {number(sweep['vsb'])} V)")
        span = sorted((sweep[key][start], sweep[key][-1]))
        if target <= 0 and key in LOGARITHMIC or not branch[0] <= goal <= branch[-1]:
            raise RangeError(f"{label} {number(target)} {unit} is outside {where}: it spans "
                             f"{number(span[0])} to {number(span[1])} {unit}")
        # a target met at several biases has no single answer, so it is refused like one outside
        crossings = np.flatnonzero(np.diff(branch >= goal))
        if len(crossings) > 1:
            biases = ", ".join(number(sweep["vgs"][start + index]) for index in crossings)
            raise RangeError(f"{label} {number(target)} {unit} is met at {len(crossings)} biases of {where}, "
                             f"between VGS {biases} V and the next step")
        above = int(np.argmax(branch >= goal))
        if above == 0:
            return self._point(sweep, start, 0.0)
        lower = start + above - 1
        step = branch[above] - branch[above - 1]
        return self._point(sweep, lower, (goal - branch[above - 1]) / step if step else 0.0)

    def at(self, device, l_um, vgs, vds, vsb=0.0):
        """Every quantity of one finger at one bias, interpolated between the tabulated gate voltages."""
        sweep = self.sweep(device, l_um, vds, vsb)
        gates = sweep["vgs"]
        if not gates[0] - 1e-9 <= vgs <= gates[-1] + 1e-9:
            raise RangeError(f"VGS {number(vgs)} V is outside the {device} L={number(l_um)} um table of "
                             f"{self.kit_name} at {self.corner_name}: it spans {number(gates[0])} to {number(gates[-1])} V")
        upper = int(min(max(np.searchsorted(gates, vgs), 1), len(gates) - 1))
        fraction = min(max((vgs - gates[upper - 1]) / (gates[upper] - gates[upper - 1]), 0.0), 1.0)
        return self._point(sweep, upper - 1, fraction)

    def current(self, device, l_um, vgs, vds, vsb=0.0):
        """The drain current of one finger at one bias, as at() gives it, interpolating the current alone."""
        curve = self._curve(device, l_um)
        where = f"the {device} L={number(l_um)} um table of {self.kit_name} at {self.corner_name}"
        low_b, high_b, along_b = self._bracket(curve["vsb"], vsb, "VSB", where)
        low_d, high_d, along_d = self._bracket(curve["vds"], vds, "VDS", where)
        gates = curve["vgs"]
        if not gates[0] - 1e-9 <= vgs <= gates[-1] + 1e-9:
            raise RangeError(f"VGS {number(vgs)} V is outside {where}: it spans {number(gates[0])} to {number(gates[-1])} V")
        upper = int(min(max(np.searchsorted(gates, vgs), 1), len(gates) - 1))
        along_g = min(max((vgs - gates[upper - 1]) / (gates[upper] - gates[upper - 1]), 0.0), 1.0)
        logarithm = np.log(curve["id"][[low_b, high_b]][:, [low_d, high_d]][:, :, [upper - 1, upper]])
        weights_b = np.array([1 - along_b, along_b])[:, None, None]
        weights_d = np.array([1 - along_d, along_d])[None, :, None]
        weights_g = np.array([1 - along_g, along_g])[None, None, :]
        return float(np.exp(np.sum(logarithm * weights_b * weights_d * weights_g)))

    def by_gm_id(self, device, l_um, gm_id, vds, vsb=0.0):
        """The bias of one finger at a gm/ID, on the branch above the peak of gm/ID."""
        return self._solve(self.sweep(device, l_um, vds, vsb), "gm_id", gm_id, False, "gm/ID", "/V")

    def by_id_w(self, device, l_um, id_w, vds, vsb=0.0):
        """The bias of one finger at a current density in A/um, interpolated on a log scale."""
        return self._solve(self.sweep(device, l_um, vds, vsb), "id_w", id_w, True, "ID/W", "A/um")
