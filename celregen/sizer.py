import itertools
import json
import math
from dataclasses import dataclass

from . import mismatch
from .design import PORTS, check, design_path
from .kits import ROOT, BIAS_CURRENT, CLOCK_PERIOD
from .model import Corner, ModelError, load_wiring
from .tables import RangeError, TableError, load_resistors, Table

MARGIN = 1.2
OFFSET_AIM_MV = 3.7
# a supply-step row holds every one of 20 samples, which a Gaussian shift meets with about 2.5 sigma to spare
STEP_SAMPLES_SIGMA = 2.5
HEADROOM_V = 0.05
# the preamplifier outputs settle from a 10 mV input to 5 uV of the next one, less the margin, in the
# 0.6 of a clock period between an input change and the deciding edge; the decision bench reads
# what is left as memory and prints no tau_ps from 5 uV up
SETTLING_WINDOW_S = 0.6 * CLOCK_PERIOD
SETTLING_TIME_CONSTANTS = math.log(10e-3 / (5e-6 / MARGIN))
# the mirror runs at 1.25 uA a finger of 0.35 um, so that its saturation voltage fits under the input
# pair's sources at ss_cold; at 5 uA a finger of 0.5 um it needed 0.17 V, more than any pair left it
BIAS_FINGERS = 16
LENGTH_BIAS_UM = 0.35

# the grid: latch scale, fingers of M5 and M6 at scale 1, tail current, input pair length and gm/ID,
# and the load's drop at tt
LATCH_SCALES = (1.0, 1.5, 2.0, 2.5, 3.0)
CROSS_FINGERS = (4, 6)
TAILS_UA = (60, 80, 100, 120, 160)
PAIR_LENGTHS_UM = (0.35, 0.5, 1.0)
PAIR_GM_ID = (12, 15, 18, 21)
DROPS_V = (0.2, 0.3, 0.4, 0.5, 0.6)

# model figure of each row, and the factor that turns its limit into the predicted figure's limit
FIGURES = {"tau": ("tau_ps", 1 / MARGIN), "td_1mv": ("td_1mv_ns", 1 / MARGIN), "current": ("idd_ua", 1 / MARGIN),
           "noise": ("noise_uv", 1 / MARGIN), "offset_sigma": ("offset_sigma_mv", None),
           "offset_3sigma": ("offset_sigma_mv", 1 / (3 * MARGIN)),
           "supply_step": ("supply_step_sigma_mv", 1 / (STEP_SAMPLES_SIGMA * MARGIN))}
# each kit's devices by role
ROLES = {"sky130": {"amplifier": "nfet_01v8", "switch": "nfet_01v8", "latch_n": "nfet_01v8_lvt",
                    "latch_p": "pfet_01v8_lvt", "load": "res_high_po_0p69"},
         "sg13g2": {"amplifier": "sg13_lv_nmos", "switch": "sg13_lv_nmos", "latch_n": "sg13_lv_nmos",
                    "latch_p": "sg13_lv_pmos", "load": "rhigh"}}


class SizerError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    scale: float
    cross: int
    tail_ua: int
    pair_l_um: float
    pair_gm_id: float
    drop_v: float


def rows(kit, root=ROOT):
    """Each modelled row of the locked limits: name, model figure, predicted limit, corners, stretch."""
    names = [corner.name for corner in kit.corners(root)]
    found = []
    for spec in kit.specification(root):
        if spec["name"] not in FIGURES:
            continue
        figure, factor = FIGURES[spec["name"]]
        limit = OFFSET_AIM_MV if factor is None else spec["max"] * factor
        # mismatch rows run at the typical corner unless they name theirs
        corners = spec.get("corners", ["tt"] if "samples" in spec else names)
        found.append((spec["name"], figure, limit, tuple(corners), bool(spec.get("stretch"))))
    return found


def device(name, role, model, l_um, fingers, drain, gate, source, body):
    return {"name": name, "role": role, "model": model, "l_um": l_um, "fingers": fingers,
            "drain": drain, "gate": gate, "source": source, "body": body}


def design_for(kit, point, pair_fingers, load_um):
    roles = ROLES[kit.name]
    shortest = kit.min_length_um
    n, p = roles["latch_n"], roles["latch_p"]
    latch = lambda count: max(1, round(count * point.scale))
    tail_fingers = round(point.tail_ua * 1e-6 / (BIAS_CURRENT / BIAS_FINGERS))
    amplifier, switch = roles["amplifier"], roles["switch"]
    transistors = [
        device("MB", "bias diode", amplifier, LENGTH_BIAS_UM, BIAS_FINGERS, "ibias", "ibias", "vss", "vss"),
        device("MT", "preamplifier tail", amplifier, LENGTH_BIAS_UM, tail_fingers, "tail", "ibias", "vss", "vss"),
        device("MP1", "preamplifier input, inp", amplifier, point.pair_l_um, pair_fingers, "pn", "inp", "tail", "vss"),
        device("MP2", "preamplifier input, inn", amplifier, point.pair_l_um, pair_fingers, "pp", "inn", "tail", "vss"),
        device("M1", "latch input, outn side", switch, shortest[switch], latch(8), "xn", "pp", "lt", "vss"),
        device("M2", "latch input, outp side", switch, shortest[switch], latch(8), "xp", "pn", "lt", "vss"),
        device("M3", "latch pull-up, outn", p, shortest[p], latch(6), "outn", "outp", "vdd", "vdd"),
        device("M4", "latch pull-up, outp", p, shortest[p], latch(6), "outp", "outn", "vdd", "vdd"),
        device("M5", "latch cross-coupled, outn", n, shortest[n], latch(point.cross), "outn", "outp", "xn", "vss"),
        device("M6", "latch cross-coupled, outp", n, shortest[n], latch(point.cross), "outp", "outn", "xp", "vss"),
        device("M7", "reset switch", p, shortest[p], 6, "outn", "clk", "outp", "vdd"),
        device("M8", "clocked latch tail", switch, shortest[switch], latch(8), "lt", "clk", "vss", "vss"),
    ]
    load = roles["load"]
    resistors = [{"name": "RL1", "role": "preamplifier load, pn", "model": load, "l_um": load_um, "plus": "vdd",
                  "minus": "pn", "body": "vss"},
                 {"name": "RL2", "role": "preamplifier load, pp", "model": load, "l_um": load_um, "plus": "vdd",
                  "minus": "pp", "body": "vss"}]
    return {"kit": kit.name, "cell": "comparator", "ports": list(PORTS), "transistors": transistors,
            "resistors": resistors}


def candidate(kit, point, tt_table, tt_resistors):
    """The design of one grid point, sized at tt; a bias off the tables refuses the point."""
    roles = ROLES[kit.name]
    vdd = kit.supply
    half = point.tail_ua * 1e-6 / 2
    finger = tt_table.by_gm_id(roles["amplifier"], point.pair_l_um, point.pair_gm_id, vdd - point.drop_v - 0.2, 0.3)
    pair_fingers = max(1, round(half / finger["id"]))
    resistor = tt_resistors[roles["load"]]
    load_um = round((point.drop_v / half - resistor["head_ohm"]) / resistor["ohm_per_um"], 1)
    if load_um < 1.0:
        raise ModelError(f"a drop of {point.drop_v} V at {point.tail_ua} uA needs a load shorter than 1 um")
    return design_for(kit, point, pair_fingers, load_um)


def evaluate(kit, design, corners, wiring, laws, specification):
    """Predictions corner by corner without the latch transient, and so without the offset, noise and
    supply-step figures, stopping once a binding row is missed."""
    found = {}
    for corner in corners:
        model = Corner(kit, corner, design, wiring)
        found[corner.name] = model.predict(laws, with_offset=False)
        if corner.name == "ss_cold":
            pre = model.preamplifier()
            tail = model.point("MT", pre["bias_v"], pre["tail_v"])
            found[corner.name]["headroom_v"] = pre["tail_v"] - 2 * tail["id"] / tail["gm"] - HEADROOM_V
        binding, _ = misses(found, specification)
        if max(binding.values(), default=0.0) > 0:
            return found, False
    return found, True


def evaluate_offset(kit, entry, corners, wiring, laws, specification):
    """The offset, noise and supply-step rows from the latch transient, at their corners only, stopping
    once a binding row is missed. The offset and the noise share one transient a corner and come before
    any supply step, which costs a second, so a design that misses either is dropped at the cost of one."""
    offset_corners = {corner for _, figure, _, names, _ in specification if figure == "offset_sigma_mv" for corner in names}
    noise_corners = {corner for _, figure, _, names, _ in specification if figure == "noise_uv" for corner in names}
    stepped = {corner for _, figure, _, names, _ in specification if figure == "supply_step_sigma_mv" for corner in names}
    found = {name: dict(values) for name, values in entry["predictions"].items()}
    models, kept = {}, {}
    for corner in (corner for corner in corners if corner.name in offset_corners | noise_corners | stepped):
        model = Corner(kit, corner, entry["design"], wiring)
        pre = model.preamplifier()
        offset, weights, spreads = model.offset(laws, pre, model.metastable(pre["output_v"]))
        models[corner.name], kept[corner.name] = model, (pre, weights, spreads)
        if corner.name in offset_corners | stepped:
            found[corner.name].update(offset_sigma_mv=offset * 1e3, weights=weights)
        if corner.name in noise_corners:
            found[corner.name]["noise_uv"] = math.sqrt(sum(model.noise(pre).values())) * 1e6
        if max(misses(found, specification)[0].values(), default=0.0) > 0:
            return found
    for name in (name for name in models if name in stepped):
        found[name]["supply_step_sigma_mv"] = models[name].supply_step(*kept[name]) * 1e3
        if max(misses(found, specification)[0].values(), default=0.0) > 0:
            return found
    return found


def misses(predictions, specification):
    """Each row's largest miss as a fraction of its limit (0 where met), binding and stretch apart,
    over the corners predicted so far."""
    binding, stretch = {}, {}
    for name, figure, limit, corners, is_stretch in specification:
        # the transient's figures are missing or nan until they are predicted
        values = [predictions[corner][figure] for corner in corners
                  if corner in predictions and not math.isnan(predictions[corner].get(figure, math.nan))]
        if not values:
            continue
        worst = max(values) / limit - 1
        (stretch if is_stretch else binding)[name] = max(worst, 0.0)
    if "headroom_v" in predictions.get("ss_cold", {}):
        binding["headroom"] = max(-predictions["ss_cold"]["headroom_v"], 0.0)
    settling = [values["settling_ps"] for values in predictions.values() if "settling_ps" in values]
    if settling:
        limit = SETTLING_WINDOW_S * 1e12 / SETTLING_TIME_CONSTANTS
        binding["settling"] = max(max(settling) / limit - 1, 0.0)
    return binding, stretch


def worst_corner(predictions, specification, row):
    """' at CORNER' for the corner of a row's largest figure, or nothing for a row of the circuit's own;
    equal figures keep the specification's corner order."""
    for name, figure, _, corners, _ in specification:
        if name != row:
            continue
        values = [(predictions[corner][figure], -order, corner) for order, corner in enumerate(corners)
                  if corner in predictions and not math.isnan(predictions[corner].get(figure, math.nan))]
        if values:
            return f" at {max(values)[2]}"
    return ""


def current(predictions):
    return max(values["idd_ua"] for values in predictions.values())


def rank(entry):
    """Order of preference: binding rows met, then the least stretch miss, then the least current."""
    binding, stretch, supply = entry["binding"], entry["stretch"], entry["current"]
    return (max(binding.values(), default=0.0) > 0, max(binding.values(), default=0.0),
            max(stretch.values(), default=0.0), supply)


def choose(entries):
    """The preferred entry; equal ranks keep the grid's order, so the choice does not depend on the list's."""
    return min(entries, key=lambda entry: (rank(entry), entry["order"]))


def size(kit, root=ROOT, progress=print, specification=None):
    tt = kit.corner("tt", root)
    try:
        tt_table = Table.load(kit.name, "tt", root)
        tt_resistors = load_resistors(kit.name, "tt", root)
        laws = mismatch.load(kit.name, root)
    except (TableError, mismatch.MismatchError) as error:
        raise SizerError(str(error)) from None
    wiring = load_wiring(kit.name, root)
    corners = kit.corners(root)
    specification = specification or rows(kit, root)
    grid = list(itertools.product(LATCH_SCALES, CROSS_FINGERS, TAILS_UA, PAIR_LENGTHS_UM, PAIR_GM_ID, DROPS_V))
    entries, refused = [], {}
    for order, values in enumerate(grid):
        point = Point(*values)
        if order % 60 == 0:
            progress(f"sizer: {kit.name} point {order + 1} of {len(grid)}, {len(entries)} sized, {len(refused)} refused")
        try:
            design = candidate(kit, point, tt_table, tt_resistors)
            predictions, complete = evaluate(kit, design, corners, wiring, laws, specification)
        except (ModelError, RangeError) as error:
            refused[point] = str(error)
            continue
        binding, stretch = misses(predictions, specification)
        entries.append({"order": order, "point": point, "design": design, "predictions": predictions,
                        "complete": complete, "binding": binding, "stretch": stretch, "current": current(predictions)})
    if not entries:
        reason = next(iter(refused.values()), "the grid is empty")
        raise SizerError(f"no grid point of {kit.name} has an operating point inside the tables; the first: {reason}")

    # the transient's rows (offset, noise, supply step) can only add to a design's misses, so its rank
    # without them bounds it from below, and the search ends at the first design whose bound is no
    # better than the best one found
    best, transients = None, 0
    for entry in sorted(entries, key=lambda entry: (rank(entry), entry["order"])):
        if best is not None and (rank(entry), entry["order"]) >= (rank(best), best["order"]):
            break
        if not entry["complete"]:
            best = choose([entry] + ([best] if best else []))
            continue
        if transients % 10 == 0:
            progress(f"sizer: {kit.name} offset of design {transients + 1}, {entry['current']:.0f} uA")
        transients += 1
        try:
            predictions = evaluate_offset(kit, entry, corners, wiring, laws, specification)
        except ModelError as error:
            refused[entry["point"]] = str(error)
            continue
        binding, stretch = misses(predictions, specification)
        entry = dict(entry, predictions=predictions, binding=binding, stretch=stretch)
        best = choose([entry] + ([best] if best else []))
    if best is None:
        raise SizerError(f"no grid point of {kit.name} has a latch transient inside the tables; "
                         f"the first: {next(iter(refused.values()))}")
    if max(best["binding"].values(), default=0.0) > 0:
        row = max(best["binding"], key=best["binding"].get)
        where = worst_corner(best["predictions"], specification, row)
        raise SizerError(f"no grid point of {kit.name} meets the specification; {row} binds{where}, "
                         f"{best['binding'][row] * 100:.2g} % over its limit in the nearest design")
    return best, len(entries), refused


def write(kit, best, root=ROOT):
    design = best["design"]
    check(json.loads(json.dumps(design)))
    target = design_path(kit.name, root)
    target.parent.mkdir(parents=True, exist_ok=True)
    lines = ["{", f'  "kit": "{design["kit"]}",', f'  "cell": "{design["cell"]}",',
             f'  "ports": {json.dumps(design["ports"])},', '  "transistors": [']
    lines.append(",\n".join(f"    {json.dumps(entry)}" for entry in design["transistors"]))
    lines += ["  ],", '  "resistors": [']
    lines.append(",\n".join(f"    {json.dumps(entry)}" for entry in design["resistors"]))
    lines += ["  ]", "}"]
    target.write_text("\n".join(lines) + "\n")
    return target
