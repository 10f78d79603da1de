import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice, tables
from .kits import ROOT, number
from .tables import RangeError, TableError

VGS_STEP = 0.05
# from equilibrium up, dense where the latch input pair integrates, then fractions of the corner's supply
VDS_LOW = (0.0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45)
VDS_FRACTIONS = (0.5, 0.75, 1.0)
FREQUENCY = 1e9
COLUMNS = ("device", "l_um", "vsb", "vds", "vgs", "thermal", "flicker")
FIGURES = ("thermal", "flicker")
POINTS = "points.txt"
PRINTED = re.compile(r"^(\S+) = (\S+)$")


@dataclass(frozen=True)
class Generators:
    total: str
    separator: str
    thermal: tuple
    flicker: str

    def device(self, kit, instance, device):
        letter = kit.device_letter
        return self.total.format(letter=letter, instance=instance.lower(), model=kit.model(device).lower())

    def vector(self, kit, instance, device, generator):
        return f"{self.device(kit, instance, device)}{self.separator}{generator}"


# the noise vectors of each device in ngspice's noise plot. PSP names its centre and edge flicker
# sources alike, and ngspice finds the centre one by that name; the edge device is off in SG13G2.
GENERATORS = {
    "sky130": Generators(total="onoise.{letter}.{instance}.{letter}{model}", separator=".",
                         thermal=("id", "rd", "rs", "rg", "igs", "igd", "igb", "rbps", "rbpd", "rbpb", "rbsb", "rbdb"),
                         flicker="1overf"),
    "sg13g2": Generators(total="onoise_{letter}.{instance}.{letter}{model}", separator="_",
                         thermal=("idid", "ididedge", "igig", "igs", "igd", "ibs", "ibd", "rgate", "rsource", "rdrain",
                                  "rbulk", "rwell", "rjuns", "rjund"),
                         flicker="flicker"),
}


def generators(kit):
    if kit.name not in GENERATORS:
        raise TableError(f"no noise generators are named for kit {kit.name}")
    return GENERATORS[kit.name]


def table_path(kit_name, corner_name, root=ROOT):
    return Path(root, "build", "tables", kit_name, f"noise_{corner_name}.csv")


def drain_voltages(corner):
    values = set(VDS_LOW) | {round(fraction * corner.vdd, 4) for fraction in VDS_FRACTIONS}
    return sorted(value for value in values if value <= corner.vdd + 1e-9)


def gate_voltages(corner):
    return [round(step * VGS_STEP, 4) for step in range(int(math.floor(corner.vdd / VGS_STEP + 1e-6)) + 1)]


def biases(corner):
    """Every grid point in the order of the run: VSB outermost, VGS innermost."""
    return [(vsb, vds, vgs) for vsb in tables.VSB for vds in drain_voltages(corner) for vgs in gate_voltages(corner)]


def saved(kit):
    """Each instance with the names of its total and flicker vectors."""
    names = generators(kit)
    return [(name, device, length, names.device(kit, name, device), names.vector(kit, name, device, names.flicker))
            for name, device, length in tables.instances(kit)]


def deck(kit, corner):
    devices = list(tables.instances(kit))
    lines = [f"* channel noise of {kit.name} at {corner.name}", *kit.model_lines(corner), *ngspice.ITERATIONS,
             "vg ng 0 0", "vd nd 0 0", "vb nb 0 0",
             "* the pmos see the same magnitudes, mirrored",
             "egp pg 0 ng 0 -1", "edp pd 0 nd 0 -1", "ebn bn 0 nb 0 -1",
             "* a noiseless input of unit gain, then each source current added in through a unit ccvs",
             "vin nin 0 dc 0 ac 1", "ein n0 0 nin 0 1"]
    for index, (name, device, length) in enumerate(devices):
        nodes = f"pd pg s{index} nb" if kit.is_pmos(device) else f"nd ng s{index} bn"
        following = "out" if index == len(devices) - 1 else f"n{index + 1}"
        lines += [kit.instance(name, nodes, device, length, kit.finger_width_um), f"vs{index} s{index} 0 0",
                  f"h{index} {following} n{index} vs{index} 1"]
    vectors = [vector for *_, total, flicker in saved(kit) for vector in (total, flicker)]
    lines.append(".control")
    # only each device's total and flicker are saved and printed, since arithmetic on the summary's vectors
    # at every point costs twenty times the noise analysis; the thermal part is the total less the flicker
    lines += [f"save {' '.join(vectors[start:start + 10])}" for start in range(0, len(vectors), 10)]
    lines += ["set numdgt=12", f"foreach vsb {' '.join(number(value) for value in tables.VSB)}", "alter vb dc = $vsb",
              f"foreach vds {' '.join(number(value) for value in drain_voltages(corner))}", "alter vd dc = $vds",
              f"foreach vgs {' '.join(number(value) for value in gate_voltages(corner))}", "alter vg dc = $vgs",
              f"noise v(out) vin dec 1 {FREQUENCY:g} {FREQUENCY:g} 1",
              f"echo point $vsb $vds $vgs >> {POINTS}", f"print line all >> {POINTS}", "destroy all",
              "end", "end", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_for(kit, corner):
    return ngspice.Run(kit=kit, name=f"noise_{kit.name}_{corner.name}", deck=deck(kit, corner), outputs=(POINTS,))


def read_points(path, expected, names):
    """The printed value of each named vector at each expected bias (VSB, VDS, VGS), in the order of the run."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ngspice.SimulationError(f"ngspice wrote no {path}") from None
    wanted = set(names)
    found = []
    for line_number, line in enumerate(lines, 1):
        where = f"{path}:{line_number}"
        words = line.split()
        if line.startswith("*"):
            continue
        if words[:1] == ["point"]:
            if len(found) == len(expected):
                raise ngspice.SimulationError(f"{where}: a point past the {len(expected)} of the grid")
            due = ", ".join(number(value) for value in expected[len(found)])
            try:
                bias = tuple(float(word) for word in words[1:])
            except ValueError:
                raise ngspice.SimulationError(f"{where}: {line!r} is not a point of three voltages") from None
            if len(bias) != 3 or not np.allclose(bias, expected[len(found)], rtol=0, atol=1e-9):
                raise ngspice.SimulationError(f"{where}: {line!r} where VSB, VDS and VGS {due} V were due")
            found.append({})
            continue
        match = PRINTED.match(line)
        if not found or not match:
            raise ngspice.SimulationError(f"{where}: an unparsed line {line!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ngspice.SimulationError(f"{where}: {name} is {word!r}, not a number") from None
        if not math.isfinite(value):
            raise ngspice.SimulationError(f"{where}: {name} is {word}")
        if name == "frequency":
            if abs(value - FREQUENCY) > 1e-6 * FREQUENCY:
                raise ngspice.SimulationError(f"{where}: the noise ran at {word} Hz, not {FREQUENCY:g}")
            continue
        if name not in wanted:
            raise ngspice.SimulationError(f"{where}: an unexpected vector {name}")
        if name in found[-1]:
            raise ngspice.SimulationError(f"{where}: {name} is printed twice at one point")
        found[-1][name] = value
    if len(found) != len(expected):
        raise ngspice.SimulationError(f"{path}: {len(found)} points, not {len(expected)}")
    for bias, values in zip(expected, found):
        missing = [name for name in names if name not in values]
        if missing:
            raise ngspice.SimulationError(f"{path}: no vector {missing[0]} at VSB, VDS and VGS "
                                          f"{', '.join(number(value) for value in bias)} V")
    return found


def rows_of(kit, corner, run):
    path = run.folder / POINTS
    expected = biases(corner)
    devices = saved(kit)
    found = read_points(path, expected, [vector for *_, total, flicker in devices for vector in (total, flicker)])
    rows = []
    for name, device, length, total, flicker in devices:
        for (vsb, vds, vgs), values in zip(expected, found):
            flicker_density = values[flicker] ** 2
            thermal = values[total] ** 2 - flicker_density
            if not thermal > 0:
                raise ngspice.SimulationError(f"{path}: {device} L={number(length)} um at VGS {number(vgs)} V, "
                                              f"VDS {number(vds)} V, VSB {number(vsb)} V has a thermal density of "
                                              f"{thermal:.4g} A^2/Hz")
            rows.append((device, length, vsb, vds, vgs, thermal, flicker_density))
    rows.sort(key=lambda row: row[:5])
    return rows


def write(kit, corner, run, root=ROOT):
    return tables.write_csv(table_path(kit.name, corner.name, root), rows_of(kit, corner, run),
                            f"celregen tables from ngspice run {run.folder.name}", COLUMNS)


class NoiseTable(tables.Grid):
    """One kit and corner: the thermal and flicker densities of one finger at 1 GHz, in A^2/Hz, on a
    VSB x VDS x VGS grid for each device and length."""

    columns = COLUMNS
    figures = FIGURES
    first_axis = 2
    label = "noise table"

    @staticmethod
    def locate(kit_name, corner_name, root):
        return table_path(kit_name, corner_name, root)

    @staticmethod
    def check(values, where):
        if values[-2] <= 0 or values[-1] < 0:
            raise TableError(f"{where}: a thermal density that is not positive or a negative flicker density")

    @staticmethod
    def completed(curve, rows):
        # lists, since at() finds its cell by bisection
        return dict(curve, vsb=curve["vsb"].tolist(), vds=curve["vds"].tolist(), vgs=curve["vgs"].tolist())

    @staticmethod
    def _bracket(axis, value, label, where):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise RangeError(f"{label} {value:.12g} V is outside {where()}: it spans "
                             f"{number(axis[0])} to {number(axis[-1])} V")
        upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
        fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return upper - 1, min(max(fraction, 0.0), 1.0)

    def at(self, device, l_um, vgs, vds, vsb=0.0):
        """The thermal and flicker densities of one finger at one bias, trilinear in the logarithms."""
        curve = self._curve(device, l_um)

        def where():
            return f"the {device} L={number(l_um)} um noise table of {self.kit_name} at {self.corner_name}"

        (body, along_b), (drain, along_d), (gate, along_g) = (
            self._bracket(curve[axis], value, axis.upper(), where) for axis, value in (("vsb", vsb), ("vds", vds), ("vgs", vgs)))
        weights = np.array([(along_b if i else 1 - along_b) * (along_d if j else 1 - along_d) * (along_g if k else 1 - along_g)
                            for i in (0, 1) for j in (0, 1) for k in (0, 1)])
        found = {}
        for figure in FIGURES:
            cube = curve[figure][body:body + 2, drain:drain + 2, gate:gate + 2].ravel()
            # the flicker density is zero where the drain current is, so there it is interpolated linearly
            if cube.min() > 0:
                found[figure] = math.exp(weights @ np.log(cube))
            else:
                found[figure] = float(weights @ cube)
        return found
