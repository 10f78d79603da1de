import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from scipy.optimize import brentq

from . import mismatch
from .densities import NoiseTable
from .latch import BOLTZMANN, Latch, TransientError
from .kits import BIAS_CURRENT, CLOCK_PERIOD, LOAD, ROOT, kit as find_kit, read_json
from .tables import RangeError, Table, TableError, load_resistors

STEP = 0.1


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    l_um: float
    fingers: int


@lru_cache(maxsize=None)
def table(kit_name, corner_name):
    return Table.load(kit_name, corner_name)


@lru_cache(maxsize=None)
def noise_table(kit_name, corner_name):
    return NoiseTable.load(kit_name, corner_name)


def devices(design):
    found = {entry["name"]: Device(entry["model"], entry["l_um"], entry["fingers"]) for entry in design["transistors"]}
    for name in ("MB", "MT", "MP1", "MP2", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8"):
        if name not in found:
            raise ModelError(f"the design has no {name}")
    return found


def wiring_path(kit_name, root=ROOT):
    return Path(root, "designs", kit_name, "wiring.json")


class Wiring(dict):
    """Each net's wiring capacitance in farads, with the loop's gate resistance at each output in ohms."""

    def __init__(self, farads, gate_ohms):
        super().__init__(farads)
        self.gate_ohms = gate_ohms


def load_wiring(kit_name, root=ROOT):
    path = wiring_path(kit_name, root)
    data = read_json(path, ModelError, "no wiring estimate {path}")
    farads = data.get("farads")
    if not isinstance(farads, dict) or not all(isinstance(value, (int, float)) and value >= 0 for value in farads.values()):
        raise ModelError(f"{path}: no farads of each node")
    ohms = data.get("gate_ohms")
    if not isinstance(ohms, dict) or set(ohms) != {"outp", "outn"} or \
            not all(isinstance(value, (int, float)) and value >= 0 for value in ohms.values()):
        raise ModelError(f"{path}: no gate_ohms of outp and outn")
    return Wiring(farads, ohms)


class Corner:
    """One corner of one design: the operating points and small-signal values that the predictions use."""

    def __init__(self, kit, corner, design, wiring):
        self.kit = kit
        self.corner = corner
        self.vdd = corner.vdd
        self.table = table(kit.name, corner.name)
        self.parts = devices(design)
        self.wiring = wiring
        resistors = load_resistors(kit.name, corner.name)
        load = design["resistors"][0]
        if load["model"] not in resistors:
            raise ModelError(f"the resistor table has no {load['model']}")
        entry = resistors[load["model"]]
        self.load_ohm = entry["head_ohm"] + entry["ohm_per_um"] * load["l_um"]
        self.lowest_vds = float(min(curve["vds"][0] for curve in self.table.curves.values()))
        self.highest_vsb = float(min(curve["vsb"][-1] for curve in self.table.curves.values()))
        # the clock's high level, held to the last tabulated gate voltage, which lies within one step of it
        self.highest_vgs = float(min(curve["vgs"][-1] for curve in self.table.curves.values()))
        self.clock = min(self.vdd, self.highest_vgs)
        self.highest_vds = float(min(curve["vds"][-1] for curve in self.table.curves.values()))
        # the nominal latch transient and the preamplifier that it ran from
        self.nominal = None

    # one device, all fingers
    def point(self, name, vgs, vds, vsb=0.0):
        part = self.parts[name]
        vds_used = max(vds, self.lowest_vds)
        found = dict(self.table.at(part.model, part.l_um, vgs, vds_used, vsb))
        scale = part.fingers
        for key in ("id", "gm", "gds", "gmbs", "cgg", "cgd", "cdd"):
            found[key] = found[key] * scale
        if vds < self.lowest_vds:
            # below the lowest tabulated drain voltage the channel is taken as a resistor, whose current
            # and transconductances scale with its drain voltage
            share = max(vds, 0.0) / self.lowest_vds
            for key in ("id", "gm", "gmbs"):
                found[key] = found[key] * share
            found["gds"] = found["id"] / vds if vds > 0 else found["gds"]
        return found

    def current(self, name, vgs, vds, vsb=0.0):
        part = self.parts[name]
        found = self.table.current(part.model, part.l_um, vgs, max(vds, self.lowest_vds), vsb) * part.fingers
        if vds < self.lowest_vds:
            found = found * max(vds, 0.0) / self.lowest_vds
        return found

    def solve(self, function, low, high, what):
        try:
            return brentq(function, low, high, xtol=1e-7, maxiter=100)
        except ValueError:
            raise ModelError(f"{what} has no solution between {low:.3g} and {high:.3g} at {self.corner.name}") from None

    def bias(self):
        return self.solve(lambda vgs: self.current("MB", vgs, vgs) - BIAS_CURRENT, 0.2, min(self.highest_vgs, self.highest_vds), "the bias diode")

    def preamplifier(self, vdd=None):
        vdd = self.vdd if vdd is None else vdd
        vcm = self.kit.common_mode
        gate = self.bias()

        def balance(tail):
            half = self.current("MT", gate, tail) / 2
            load_node = vdd - half * self.load_ohm
            return self.current("MP1", vcm - tail, load_node - tail, tail) - half

        tail = self.solve(balance, 0.01, min(vcm - 0.2, self.highest_vsb), "the preamplifier's tail node")
        half = self.current("MT", gate, tail) / 2
        output = vdd - half * self.load_ohm
        pair = self.point("MP1", vcm - tail, output - tail, tail)
        resistance = 1 / (1 / self.load_ohm + pair["gds"])
        return {"bias_v": gate, "tail_v": tail, "tail_a": 2 * half, "output_v": output, "gain": pair["gm"] * resistance,
                "pair": pair, "resistance": resistance}

    def metastable(self, preamplifier_v, vdd=None):
        """Both outputs at one voltage with the clock high: the current a side where NMOS and PMOS agree."""
        vdd = self.vdd if vdd is None else vdd

        def nodes(current):
            lowest = max(0.0, vdd - min(self.highest_vgs, self.highest_vds))
            output = self.solve(lambda v: self.current("M3", vdd - v, vdd - v) - current, lowest, vdd - 0.05, "M3")
            tail = self.solve(lambda v: self.current("M8", min(vdd, self.clock), v) - 2 * current, 0.0, output, "M8")
            source = self.solve(lambda v: self.current("M1", preamplifier_v - tail, v - tail, tail) - current,
                                tail, min(output, self.highest_vsb), "M1")
            return output, source, tail

        def residual(log_current):
            current = math.exp(log_current)
            output, source, tail = nodes(current)
            return math.log(self.current("M5", output - source, output - source, source) / current)

        # the first sign change on a log grid, where every node is inside the tables
        grid = [math.log(1e-8) + step * math.log(10) / 4 for step in range(21)]
        previous = None
        for point in grid:
            try:
                value = residual(point)
            except (ModelError, RangeError):
                previous = None
                continue
            if previous is not None and previous[1] > 0 >= value:
                log_current = self.solve(residual, previous[0], point, "the metastable point")
                break
            previous = (point, value)
        else:
            raise ModelError(f"no metastable point inside the tables at {self.corner.name}")
        current = math.exp(log_current)
        output, source, tail = nodes(current)
        return {"current_a": current, "output_v": output, "source_v": source, "tail_v": tail,
                "M1": self.point("M1", preamplifier_v - tail, source - tail, tail),
                "M3": self.point("M3", vdd - output, vdd - output),
                "M5": self.point("M5", output - source, output - source, source),
                "M7": self.point("M7", 0.0, self.lowest_vds),
                "M8": self.point("M8", min(vdd, self.clock), tail)}

    def output_capacitance(self, state):
        m3, m5, m7 = state["M3"], state["M5"], state["M7"]
        # the cross-coupled gates and the gate-drain capacitance between the outputs count twice
        devices_f = (m3["cdd"] + m3["cgd"]) + (m5["cdd"] + m5["cgd"]) + (m3["cgg"] + m3["cgd"]) + (m5["cgg"] + m5["cgd"])
        wires = self.wiring.get("outp", 0.0) + self.wiring.get("outn:outp", 0.0)
        return LOAD + devices_f + m7["cdd"] + wires

    def source_node(self, state):
        m1, m5 = state["M1"], state["M5"]
        capacitance = m1["cdd"] + (m5["cgg"] - m5["cgd"]) + (m5["cdd"] - m5["cgd"]) + self.wiring.get("xp", 0.0)
        return m1["gds"], capacitance

    def gate_delay(self, state):
        """R·C of the gates that each output drives through the wiring's resistance."""
        resistance = (self.wiring.gate_ohms["outp"] + self.wiring.gate_ohms["outn"]) / 2
        return resistance * (state["M3"]["cgg"] + state["M5"]["cgg"])

    def regeneration(self, state):
        """tau = Cout/gm,eff, with M5's transconductance degenerated by the pole at its source, and
        slowed by the R·C of the gates in the loop: tau·(tau − tau0) = tau0·R·C."""
        cout = self.output_capacitance(state)
        conductance, capacitance = self.source_node(state)
        delay = self.gate_delay(state)
        m3, m5 = state["M3"], state["M5"]
        tau = cout / (m3["gm"] + m5["gm"] - m3["gds"] - m5["gds"])
        for _ in range(50):
            admittance = conductance + capacitance / tau
            gm5 = m5["gm"] * admittance / (admittance + m5["gm"] + m5["gmbs"] + m5["gds"])
            gm_eff = gm5 + m3["gm"] - m5["gds"] - m3["gds"]
            if gm_eff <= 0:
                raise ModelError(f"the latch does not regenerate at {self.corner.name}")
            updated = cout / gm_eff
            updated = (updated + math.sqrt(updated ** 2 + 4 * updated * delay)) / 2
            if abs(updated - tau) < 1e-6 * tau:
                break
            tau = updated
        return {"tau_s": tau, "cout_f": cout, "gm_eff_s": gm_eff, "gate_delay_s": delay}

    def saturated_m1(self, preamplifier_v, state):
        """M1 while it integrates the input, saturated between the reset level and the metastable point."""
        lt = state["tail_v"]
        reset_v = self.vdd - state["M3"]["vth"]
        return self.point("M1", preamplifier_v - lt, max(reset_v - state["M5"]["vth"] - lt, self.lowest_vds), lt)

    def transient(self, pre, step=0.0):
        """The latch transient, the nominal one kept for the noise once the weights have run it."""
        if step:
            return Latch(self, pre, step)
        if self.nominal is None or self.nominal[0] is not pre:
            self.nominal = (pre, Latch(self, pre))
        return self.nominal[1]

    def latch_weights(self, pre, step=0.0):
        try:
            return self.transient(pre, step).weights()
        except TransientError as error:
            raise ModelError(str(error)) from None

    def density(self, name, vgs, vds, vsb=0.0):
        """A device's white channel noise, all fingers, in A^2/Hz."""
        part = self.parts[name]
        return noise_table(self.kit.name, self.corner.name).at(part.model, part.l_um, vgs, vds, vsb)["thermal"] * part.fingers

    def noise(self, pre):
        """Each source's variance at the input, in V^2: the preamplifier's pair and loads, the latch devices
        along the transient and the reset kT/C."""
        tail, output = pre["tail_v"], pre["output_v"]
        thermal = 4 * BOLTZMANN * (self.corner.temp + 273.15)
        try:
            preamplifier = self.density("MP1", self.kit.common_mode - tail, output - tail, tail) + thermal / self.load_ohm
            return self.transient(pre).noise(self.density, preamplifier)
        except TransientError as error:
            raise ModelError(str(error)) from None
        except TableError as error:
            raise ModelError(f"the noise at {self.corner.name}: {error}") from None

    def offset(self, laws, pre, state):
        """The input offset's sigma: the input pair, and each latch device at its weight from the latch
        transient. Also the weights and each latch device's own spread, which the supply step reuses."""
        def spread(name, point, current):
            part = self.parts[name]
            law = laws[part.model]
            vth = law["vth"].sigma(self.kit.finger_width_um, part.l_um) / math.sqrt(part.fingers) * 1e-3
            beta = law["beta"].sigma(self.kit.finger_width_um, part.l_um) / math.sqrt(part.fingers) * 1e-2
            return math.hypot(vth, beta * current / point["gm"])

        saturated = self.saturated_m1(pre["output_v"], state)
        spreads = {"M1": spread("M1", saturated, saturated["id"]), "M5": spread("M5", state["M5"], state["current_a"]),
                   "M3": spread("M3", state["M3"], state["current_a"])}
        weights = self.latch_weights(pre)
        latch_sigma = math.sqrt(sum((weights[name] * spreads[name]) ** 2 for name in spreads))
        return math.hypot(spread("MP1", pre["pair"], pre["tail_a"] / 2), latch_sigma), weights, spreads

    def supply_step(self, pre, weights, spreads):
        """The sigma of the trip point's shift when the supply, the clock's high level and the preamplifier
        outputs step down before the deciding edge: each weight's move times its device's spread."""
        stepped = self.latch_weights(pre, STEP)
        return math.sqrt(sum(((stepped[name] - weights[name]) * spreads[name]) ** 2 for name in spreads))

    def predict(self, laws, step=True, with_offset=True):
        pre = self.preamplifier()
        state = self.metastable(pre["output_v"])
        regen = self.regeneration(state)
        tau, cout, gm_eff = regen["tau_s"], regen["cout_f"], regen["gm_eff_s"]
        m1, m3, m5, m8 = state["M1"], state["M3"], state["M5"], state["M8"]

        # integration phase: from the reset level the outputs fall to the metastable point on the current
        # of M1 saturated, which integrates the input; regeneration then adds M1's own current
        reset_v = self.vdd - m3["vth"]
        saturated = self.saturated_m1(pre["output_v"], state)
        start = cout * max(reset_v - state["output_v"], 0.0) / saturated["id"]
        gain = pre["gain"] * (saturated["gm"] * start / cout + m1["gm"] / gm_eff)
        swing = self.vdd / 2
        decision = start + tau * math.log(swing / (gain * 1e-3))

        offset = shift = noise = math.nan
        weights, terms = {}, {}
        if with_offset:
            offset, weights, spreads = self.offset(laws, pre, state)
            terms = self.noise(pre)
            noise = math.sqrt(sum(terms.values()))
            if step:
                shift = self.supply_step(pre, weights, spreads)

        preamplifier_load = m1["cgg"] + pre["pair"]["cdd"] + self.wiring.get("pp", 0.0)
        settling = pre["resistance"] * preamplifier_load

        # supply current: tail, bias, and the charge that each cycle takes from the supply
        lt_capacitance = m8["cdd"] + 2 * m1["cdd"]
        charge = cout * (2 * reset_v - state["output_v"]) + self.source_node(state)[1] * max(reset_v - m5["vth"], 0.0) \
            + lt_capacitance * max(pre["output_v"] - m1["vth"], 0.0)
        supply = pre["tail_a"] + BIAS_CURRENT + charge / CLOCK_PERIOD

        return {"tau_ps": tau * 1e12, "td_1mv_ns": decision * 1e9, "t0_ps": start * 1e12, "gain": gain,
                "preamplifier_gain": pre["gain"], "offset_sigma_mv": offset * 1e3,
                "weights": {name: float(value) for name, value in weights.items()}, "supply_step_sigma_mv": shift * 1e3,
                "noise_uv": noise * 1e6, "noise_terms_uv": {name: math.sqrt(value) * 1e6 for name, value in terms.items()},
                "idd_ua": supply * 1e6, "cout_ff": cout * 1e15, "gm_eff_us": gm_eff * 1e6,
                "metastable_v": state["output_v"], "metastable_ua": state["current_a"] * 1e6,
                "settling_ps": settling * 1e12, "tail_ua": pre["tail_a"] * 1e6, "tail_v": pre["tail_v"], "preamplifier_v": pre["output_v"],
                "load_ohm": self.load_ohm}


def error_probability(prediction, delay_s, sigma_v):
    """P(|v| < dVmin(T)) for a Gaussian input of the given sigma, with dVmin from the regeneration model."""
    tau, start = prediction["tau_ps"] * 1e-12, prediction["t0_ps"] * 1e-12
    smallest = prediction["swing_v"] / prediction["gain"] * math.exp(-(delay_s - start) / tau)
    return math.erf(smallest / (math.sqrt(2) * sigma_v))


def predict(design, root=ROOT):
    kit = find_kit(design["kit"])
    try:
        laws = mismatch.load(kit.name, root)
        wiring = load_wiring(kit.name, root)
        found = {}
        for corner in kit.corners(root):
            found[corner.name] = Corner(kit, corner, design, wiring).predict(laws)
            found[corner.name]["swing_v"] = corner.vdd / 2
    except (TableError, mismatch.MismatchError) as error:
        raise ModelError(str(error)) from None
    return found
