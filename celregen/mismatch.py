import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import ngspice
from .kits import ROOT, number, read_json

PAIRS = 200
FINGERS = (1, 2, 4)
LENGTHS_UM = (0.25, 0.5, 1.0, 2.0)
DRAIN_V = 0.1
UNITS = {"vth": "mV", "beta": "%"}
LAW = "sigma = a / sqrt(W L) * (1 + l_um / L) * (1 + w_um / W), W and L in um"


class MismatchError(Exception):
    pass


def fit_path(kit_name, root=ROOT):
    return Path(root, "build", "tables", kit_name, "mismatch.json")


def lengths(kit, device):
    shortest = kit.min_length_um[device]
    return (shortest,) + tuple(length for length in LENGTHS_UM if length > shortest + 1e-9)


def widths(kit):
    return tuple(count * kit.finger_width_um for count in FINGERS)


def pair_name(width, length, pair, side):
    return f"xw{number(width).replace('.', 'p')}l{number(length).replace('.', 'p')}n{pair}{side}"


# SKY130 keeps its binned model cards inside each device's subcircuit, so every instance costs
# about 0.8 MB and 6.5 ms to expand; one netlist a device type and width stays under 2 GB
def deck(kit, corner, device, width):
    gate, drain = corner.vdd, DRAIN_V
    sign = -1 if kit.is_pmos(device) else 1
    lines = [f"* mismatch pairs of {kit.name} {device}, W={number(width)} um, at {corner.name}",
             *kit.model_lines(corner, mismatch=True), *ngspice.ITERATIONS,
             f"vg g 0 {number(sign * gate)}", f"vd d 0 {number(sign * drain)}"]
    vectors = []
    for length in lengths(kit, device):
        for pair in range(PAIRS):
            for side in "ab":
                name = pair_name(width, length, pair, side)
                lines.append(kit.instance(name, "d g 0 0", device, length, width))
                vectors += [kit.vector(name, device, kit.operating_point[quantity][0][1])
                            for quantity in ("id", "gm", "vth")]
    lines.append(".control")
    lines += [f"save {' '.join(vectors[start:start + 40])}" for start in range(0, len(vectors), 40)]
    lines += ["op", "write pairs.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def runs(kit, corner):
    found = []
    for device in kit.devices:
        for width in widths(kit):
            name = f"mismatch_{kit.name}_{device}_w{number(width).replace('.', 'p')}"
            found.append((device, width, ngspice.Run(kit=kit, name=name, deck=deck(kit, corner, device, width),
                                                     outputs=("pairs.raw",), seed=len(found) + 1)))
    return found


def pair_sigmas(kit, device, width, vectors, where):
    """Sigma of the threshold difference in mV and of the current-factor difference in % at each length."""
    quantity = {name: kit.operating_point[name][0][1] for name in ("id", "gm", "vth")}
    points = []
    for length in lengths(kit, device):
        values = {}
        for side in "ab":
            for name, parameter in quantity.items():
                try:
                    values[name + side] = np.array([np.real(vectors[(pair_name(width, length, pair, side), parameter)][0])
                                                    for pair in range(PAIRS)])
                except KeyError:
                    raise MismatchError(f"{where}: {device} W={number(width)} L={number(length)} misses {parameter}") from None
        current_a, current_b = np.abs(values["ida"]), np.abs(values["idb"])
        threshold = np.abs(values["vtha"]) - np.abs(values["vthb"])
        mean_current = (current_a + current_b) / 2
        # a pure threshold shift moves the current by gm times the shift; what remains is the current factor
        gm_id = (values["gma"] / current_a + values["gmb"] / current_b) / 2
        beta = (current_a - current_b) / mean_current + gm_id * threshold
        points.append({"w_um": width, "l_um": length, "vth": float(np.std(threshold, ddof=1) * 1e3),
                       "beta": float(np.std(beta, ddof=1) * 1e2)})
    return points


@dataclass
class Law:
    a: float
    l_um: float
    w_um: float
    residual_pct: float = 0.0
    worst_pct: float = 0.0
    worst_at: tuple = ()

    def sigma(self, w_um, l_um):
        return self.a / math.sqrt(w_um * l_um) * (1 + self.l_um / l_um) * (1 + self.w_um / w_um)


def fit(points, figure):
    """Pelgrom's law with short-length and small-width terms, least squares on the log of sigma."""
    if len(points) < 4:
        raise MismatchError(f"{figure}: {len(points)} points cannot fix three coefficients")
    w = np.array([point["w_um"] for point in points], dtype=float)
    l = np.array([point["l_um"] for point in points], dtype=float)
    sigma = np.array([point[figure] for point in points], dtype=float)
    if not np.all(np.isfinite(sigma) & (sigma > 0)):
        raise MismatchError(f"{figure}: every sigma must be positive and finite")

    def misfit(coefficients):
        a, short, narrow = coefficients
        return np.log(a / np.sqrt(w * l) * (1 + short / l) * (1 + narrow / w)) - np.log(sigma)

    start = (float(np.median(sigma * np.sqrt(w * l))), 0.0, 0.0)
    bounds = ([1e-12, -0.5 * l.min(), -0.5 * w.min()], [np.inf, 10.0, 10.0])
    result = least_squares(misfit, start, bounds=bounds, max_nfev=2000)
    if not result.success:
        raise MismatchError(f"{figure}: the fit did not converge ({result.message})")
    law = Law(*(float(value) for value in result.x))
    errors = [law.sigma(point["w_um"], point["l_um"]) / point[figure] - 1 for point in points]
    worst = max(range(len(points)), key=lambda index: abs(errors[index]))
    law.residual_pct = float(np.sqrt(np.mean(np.square(errors))) * 100)
    law.worst_pct = float(errors[worst] * 100)
    law.worst_at = (points[worst]["w_um"], points[worst]["l_um"])
    return law


def build(kits, root=ROOT):
    """The pairs of every kit on one pool, then one fit a kit and device type."""
    planned = [(kit, device, width, run) for kit in kits for device, width, run in runs(kit, kit.corner("tt", root))]
    for kit in kits:
        fit_path(kit.name, root).unlink(missing_ok=True)
    done = ngspice.simulate_all([run for *_, run in planned], root)
    points = {}
    for (kit, device, width, _), run in zip(planned, done):
        path = run.folder / "pairs.raw"
        found = pair_sigmas(kit, device, width, ngspice.read_raw(path), path)
        points.setdefault(kit.name, {}).setdefault(device, []).extend(found)
    written = []
    for kit in kits:
        devices = points[kit.name]
        corner = kit.corner("tt", root)
        result = {"kit": kit.name, "corner": corner.name, "pairs": PAIRS, "gate_v": corner.vdd, "drain_v": DRAIN_V,
                  "law": LAW, "units": UNITS, "devices": {}}
        for device, found in devices.items():
            result["devices"][device] = {figure: vars(fit(found, figure)) for figure in UNITS} | {"points": found}
        path = fit_path(kit.name, root)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1) + "\n")
        written.append(path)
    return written


def load(kit_name, root=ROOT, path=None):
    """The fitted laws of a kit: device -> {'vth': Law in mV, 'beta': Law in %}."""
    path = Path(path or fit_path(kit_name, root))
    data = read_json(path, MismatchError, "no mismatch fit {path}; make mismatch builds it")
    laws = {}
    try:
        for device, entry in data["devices"].items():
            laws[device] = {figure: Law(**{key: entry[figure][key] for key in ("a", "l_um", "w_um")})
                            for figure in UNITS}
    except (KeyError, TypeError, AttributeError) as error:
        raise MismatchError(f"{path}: no fitted law ({error!r} missing or garbled)") from None
    for device, found in laws.items():
        for figure, law in found.items():
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (law.a, law.l_um, law.w_um)) \
                    or law.a <= 0:
                raise MismatchError(f"{path}: the {figure} law of {device} is not a positive finite fit")
    if not laws:
        raise MismatchError(f"{path}: no device")
    return laws


def describe(path):
    data = json.loads(Path(path).read_text())
    lines = []
    for device, entry in data["devices"].items():
        for figure, unit in data["units"].items():
            law = entry[figure]
            name = "AVT" if figure == "vth" else "Abeta"
            width, length = law["worst_at"]
            lines.append(f"{data['kit']} {device:15s} {name:5s} {law['a']:6.3f} {unit}.um  lL {law['l_um']:+.4f} um  "
                         f"wW {law['w_um']:+.4f} um  residual {law['residual_pct']:.1f} % rms, "
                         f"worst {law['worst_pct']:+.1f} % at {number(width)}/{number(length)} um")
    return lines
