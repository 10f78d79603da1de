import csv
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kits, ngspice
from .benches import conditions_lines
from .kits import CLOCK_EDGE, CLOCK_PERIOD, NOMINAL, ROOT, number
from .reduce import ReduceError, net_of, parse

SCHEMATIC = ROOT / "designs" / "sky130" / "comparator.spice"
BENCH = ROOT / "build" / "benches" / "sky130" / "offset.spice"

EDGE = 75e-12 + CLOCK_EDGE / 2
SPACING = 7.5e-12
WIDTH = 3e-12
RANGE = 200e-3
BITS = 12
STEP = RANGE / 2 ** BITS
TARGET = 1.25e-3
ACCEPTED = (0.5e-3, 2e-3)
LARGEST = 2e-15
FREQUENCY = 1e9
COUPLING = 10e-18
SESSION = 24
# the coupling capacitor's voltage over one impulse, as (fraction of WIDTH, fraction of the step), so that
# the current follows a raised cosine in six flat pieces
RISE = tuple((part / 6, part / 6 - math.sin(2 * math.pi * part / 6) / (2 * math.pi)) for part in range(7))
BOLTZMANN = 1.380649e-23

LATCH = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8")
MIRROR = {"M1": "M2", "M3": "M4", "M5": "M6", "pn": "pp", "xn": "xp"}
PREAMPLIFIER = {"pn": ("MP1", "RL1"), "pp": ("MP2", "RL2")}
RESET = {"outputs": ("outn", "outp"), "xn": ("M5", "source"), "xp": ("M6", "source")}


class ImpulseError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    fingers: int
    nodes: dict
    lines: list = field(default_factory=list)


def group_name(instance):
    match = re.fullmatch(r"(?i)x(\w+?)(?:_\d+)?", instance)
    if not match:
        raise ImpulseError(f"cannot name the device of instance {instance}")
    return match[1].upper()


def roles(nodes):
    if len(nodes) == 4:
        return dict(zip(("drain", "gate", "source", "body"), nodes))
    if len(nodes) == 3:
        return dict(zip(("plus", "minus", "body"), nodes))
    raise ImpulseError(f"a device with {len(nodes)} terminals")


def signature(model, parameters, nets):
    if "gate" in nets:
        return (model, parameters.get("l"), parameters.get("w"), nets["gate"],
                frozenset((nets["drain"], nets["source"])), nets["body"])
    return (model, parameters.get("l"), frozenset((nets["plus"], nets["minus"])), nets["body"])


def read_netlist(path):
    try:
        return parse(Path(path).read_text(), str(path))
    except (OSError, ReduceError) as error:
        raise ImpulseError(str(error)) from None


def devices(path, schematic=SCHEMATIC):
    """Every device of the schematic found in a netlist, by the nets of its terminals, with the nodes
    that its fingers share there; a device whose fingers sit on different pieces of a net is refused."""
    reference = {}
    for instance, nodes, model, parameters, _ in read_netlist(schematic).devices:
        name = group_name(instance)
        nets = roles(nodes)
        key = signature(model, parameters, nets)
        if key in reference and reference[key][0] != name:
            raise ImpulseError(f"{reference[key][0]} and {name} cannot be told apart in the schematic")
        count = reference.get(key, (name, nets, 0))[2]
        reference[key] = (name, nets, count + int(parameters.get("m", 1)))

    netlist = read_netlist(path)
    found = {}
    for instance, nodes, model, parameters, words in netlist.devices:
        placed = roles(nodes)
        nets = {role: net_of(node) for role, node in placed.items()}
        match = reference.get(signature(model, parameters, nets))
        if match is None:
            continue
        name, wanted, _ = match
        if "drain" in placed and nets["drain"] != wanted["drain"]:
            placed["drain"], placed["source"] = placed["source"], placed["drain"]
        if "plus" in placed and nets["plus"] != wanted["plus"]:
            placed["plus"], placed["minus"] = placed["minus"], placed["plus"]
        device = found.setdefault(name, Device(name, model, 0, placed))
        if device.nodes != placed:
            raise ImpulseError(f"{path}: the fingers of {name} sit on {device.nodes} and on {placed}")
        device.fingers += int(parameters.get("m", 1))
        device.lines.append((instance, nodes, model, words))

    for name, wanted, count in reference.values():
        if name not in found:
            raise ImpulseError(f"{path} has no {name}")
        if found[name].fingers != count:
            raise ImpulseError(f"{path} has {found[name].fingers} fingers of {name}, the schematic {count}")
    return found, netlist.ports


def bench_circuit(kit, netlist, bench=BENCH):
    """The offset bench's circuit around the given netlist, with the supply step moved out of the run,
    and a map from the comparator's ports to the bench's nets."""
    try:
        text = Path(bench).read_text()
    except OSError:
        raise ImpulseError(f"{bench} does not exist; build it with celregen benches --kit {kit.name}") from None
    text, controls = re.subn(r"(?ms)^\.control$.*?^\.endc$\n?", "", text)
    text, ends = re.subn(r"(?m)^\.end\s*\Z", "", text.rstrip() + "\n")
    text, steps = re.subn(r"(?m)^\.param first_step=\d+$", ".param first_step=1e6", text)
    text, netlists = re.subn(r"(?m)^\.include\s+comparator\.spice\s*$", f'.include "{Path(netlist).resolve()}"', text)
    conditions = "\n".join(conditions_lines(kit, "python3 -m celregen.impulses"))
    text, found = re.subn(r"(?m)^\.include\s+conditions\.spice\s*$", lambda _: conditions, text)
    if (controls, ends, steps, netlists, found) != (1, 1, 1, 1, 1):
        raise ImpulseError(f"{bench} is not the offset bench this reads: a control block, .end, first_step "
                           f"and both includes are expected once each")
    instance = re.search(r"(?m)^x1\s+(.*)\s+comparator\s*$", text)
    if not instance:
        raise ImpulseError(f"{bench} has no instance x1 of comparator")
    return text, instance[1].split()


def top(node, ports, nets):
    """A comparator node as the bench names it: the net on its port, or the node inside x1."""
    if node in ports:
        net = nets[ports.index(node)]
        return "0" if net.upper() == "GND" else net
    return f"x1.{node}"


def pwl(name, points):
    words = [f"{time:.12g} {value:.12g}" for time, value in points]
    rows = [" ".join(words[index:index + 6]) for index in range(0, len(words), 6)]
    return [f"{name} pwl(" + rows[0], *(f"+ {row}" for row in rows[1:]), "+ )"]


def staircase(impulses, finish):
    """The coupling capacitor's source voltage for impulses given as (instant, charge): a step of
    charge/COUPLING at each, rising over WIDTH, then held to finish."""
    points = [(0.0, 0.0)]
    for instant, charge in sorted(impulses):
        start = instant - WIDTH / 2
        if start <= points[-1][0]:
            raise ImpulseError(f"an impulse at {instant * 1e12:g} ps overlaps the one before")
        level = points[-1][1]
        points += [(start + WIDTH * part, level + charge / COUPLING * share) for part, share in RISE]
    if finish <= points[-1][0]:
        raise ImpulseError("the staircase ends after its run")
    return points + [(finish, points[-1][1])]


def schedule(count, searches):
    """Each injection's staircase over a search run. Search K owns cycles 2 + BITS·K to 1 + BITS·(K + 1),
    and its impulse recurs in each of them at the same instant from the edge."""
    impulses = [[] for _ in range(count)]
    for index, (injection, instant, charge) in enumerate(searches):
        if not -2.4e-9 < instant < 1.4e-9:
            raise ImpulseError(f"an instant of {instant * 1e12:g} ps from the edge lies outside the cycle's window")
        if injection is None:
            continue
        if not 0 <= injection < count:
            raise ImpulseError(f"search {index} names injection {injection} of {count}")
        first = 2 + BITS * index
        impulses[injection] += [(EDGE + cycle * CLOCK_PERIOD + instant, charge) for cycle in range(first, first + BITS)]
    finish = EDGE + (3 + BITS * len(searches)) * CLOCK_PERIOD
    return [staircase(found, finish) for found in impulses]


def range_ends(first):
    """The loop over the decisions of a running clock, with both ends of the range decided in its first
    two cycles and the run stopped unless they bracket the trip point."""
    return ["while cycle lt cycles",
            "  let const.dout = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]",
            f"  let const.next = {first}",
            "  if cycle eq 0", "    let const.low_end = dout", "  end",
            "  if cycle eq 1", "    let const.high_end = dout",
            "    let bracket = (low_end lt 0) and (high_end gt 0)", "    print bracket",
            "    if bracket eq 0", "      break", "    end", "  end"]


def halving(condition):
    """One bit of the successive approximation in the cycles where condition holds."""
    return [f"  if {condition}", "    if dout gt 0", "      let const.hi = (lo + hi) / 2", "    else",
            "      let const.lo = (lo + hi) / 2", "    end", "  end"]


def next_input():
    """The middle of the interval as the next cycle's input, once the range ends are decided."""
    return ["  if cycle ge 1", "    let const.next = (lo + hi) / 2", "  end", "  let const.cycle = cycle + 1",
            "  if cycle lt cycles", "    alter vd dc = next"]


def search_deck(kit, netlist, injections, searches, bench=BENCH):
    """One transient in a running clock: both range ends, then a successive approximation of BITS
    cycles for each search, with its impulse recurring in every cycle at its instant. A search is
    (injection index or None, instant from the edge, charge); each prints trip_K in mV."""
    circuit, nets = bench_circuit(kit, netlist, bench)
    ports = read_netlist(netlist).ports
    stairs = schedule(len(injections), searches)
    lines = [circuit.rstrip(), "",
             "* each impulse is a step of a staircase across a small coupling capacitor, which moves exactly its",
             "* charge whatever time points the solver takes, where a current source's charge follows the steps"]
    for index, (plus, minus) in enumerate(injections):
        lines += pwl(f"Vstair{index} stair{index} 0", stairs[index])
        lines.append(f"Einverse{index} inverse{index} 0 stair{index} 0 -1")
        if plus != "0":
            lines.append(f"Cfrom{index} inverse{index} {top(plus, ports, nets)} {number(COUPLING)}")
        if minus != "0":
            lines.append(f"Cinto{index} stair{index} {top(minus, ports, nets)} {number(COUPLING)}")
    count = len(searches)
    lines += ["", ".control", "setplot const",
              f"let count = {count}", f"let bits = {BITS}", "let cycles = 2 + bits * count",
              f"let span = {RANGE / 2:g}",
              "let lo = -span", "let hi = span", "let low_end = 0", "let high_end = 0", "let dout = 0",
              "let cycle = 0", "let next = 0", "let search = 0", "let trip = 0",
              "let edge = 75p + tedge / 2",
              "let read = edge + 1.5n", "set read = $&read", "stop when time = $read",
              "let finish = edge + cycles * tclk", "set finish = $&finish",
              "save outp outn",
              "alter vd dc = lo",
              "tran 20p $finish",
              *range_ends("span"), *halving("cycle ge 2"),
              "  if (cycle gt 1) and (cycle - 1 - bits * floor((cycle - 1) / bits) eq 0)",
              "    let const.trip = (lo + hi) / 2 * 1e3",
              "    let const.search = floor((cycle - 1) / bits) - 1",
              "    set label = $&search",
              "    let trip_$label = trip",
              "    print trip_$label",
              "    let const.lo = -span",
              "    let const.hi = span",
              "  end",
              *next_input(),
              "    delete all",
              "    let read = edge + cycle * tclk + 1.5n",
              "    set read = $&read",
              "    stop when time = $read",
              "    resume",
              "  end",
              "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def models(kit):
    corner = kit.corner(NOMINAL)
    return "\n".join([*kit.model_lines(corner), *kit.passives(corner)])


def simulate(kit, runs, work, timings=None):
    """Each (name, title, body) as one ngspice run under work/build/runs, on a pool as wide as the
    affinity mask: the logs by name. Each run's wall time is added to timings by name."""
    prepared = [ngspice.Run(kit, name, f"* {title}\n{models(kit)}\n{body}") for name, title, body in runs]
    done = ngspice.simulate_all(prepared, root=work)
    logs = {}
    for run in done:
        log = run.folder / "ngspice.log"
        if timings is not None:
            timings[run.name] = log.stat().st_mtime - (run.folder / "deck.sp").stat().st_mtime
        logs[run.name] = log.read_text(errors="replace")
    return logs


def injections(found):
    """Every injection point of both sides by name, as (node the current leaves, node it enters);
    each run carries all of them, so that the coupling capacitors load both sides alike."""
    points = {name: (found[name].nodes["drain"], found[name].nodes["source"]) for name in LATCH}
    for output, (device, _) in PREAMPLIFIER.items():
        points[output] = (found[device].nodes["drain"], "0")
    points["outputs"] = RESET["outputs"]
    for node in ("xn", "xp"):
        device, role = RESET[node]
        points[node] = (found[device].nodes[role], "0")
    return points


TRIP = re.compile(r"^\s*(?:const\.)?(bracket|trip_\d+)\s*=\s*(\S+)\s*$")
PRINTED = re.compile(r"^\s*(?:const\.)?[\w.\[\]@#]+\s*=\s*\S+")


def read_trips(text, count):
    """The trip points of a search run in volts, strictly: the range bracketed, every search printed once,
    and no other printed figure."""
    for line in text.splitlines():
        if not TRIP.match(line) and PRINTED.match(line) and "condition met" not in line:
            raise ImpulseError(f"an unexpected line in a search run: {line.strip()!r}")
    values = kits.read_printed(text, TRIP, ImpulseError)
    if values.get("bracket") != 1:
        raise ImpulseError("the search never bracketed the trip point between its range ends")
    missing = [index for index in range(count) if f"trip_{index}" not in values]
    if missing:
        raise ImpulseError(f"the run printed no trip point for search {missing[0]} of {count}")
    if len(values) != count + 1:
        raise ImpulseError(f"the run printed {len(values) - 1} trip points for {count} searches")
    return [values[f"trip_{index}"] * 1e-3 for index in range(count)]


def sessions(kit, netlist, points, searches, work, label, timings=None):
    """The shift of every search from its run's own trip point without impulses, each run holding an
    even share of the searches: a list of (shift in volts, run name), in the order given."""
    names = list(points)
    wires = [points[name] for name in names]
    count = max(ngspice.workers(), math.ceil(len(searches) / SESSION))
    shares = [searches[index::count] for index in range(count)]
    runs = []
    for index, share in enumerate(shares):
        if share:
            planned = [(None, 0.0, 0.0)] + [(names.index(name), instant, charge) for name, instant, charge in share]
            runs.append((f"{label}-{index:02d}", f"impulse searches {label} {index}",
                         search_deck(kit, netlist, wires, planned), len(planned), index))
    logs = simulate(kit, [(name, title, deck) for name, title, deck, _, _ in runs], work, timings)
    shifts = [None] * len(searches)
    for name, _, _, planned, index in runs:
        trips = read_trips(logs[name], planned)
        for position, trip in enumerate(trips[1:]):
            shifts[index + position * count] = (trip - trips[0], name)
    return shifts


def noiseless_deck(kit, netlist, found, points, bench=BENCH):
    """The bench without impulses: the reset point's operating point and capacitances, then the trip point
    by the same search, and two more cycles at the trip point with every terminal of the devices saved."""
    circuit, nets = bench_circuit(kit, netlist, bench)
    ports = read_netlist(netlist).ports
    names = {node: top(node, ports, nets) for device in found.values() for node in device.nodes.values()}
    nodes = sorted(set(names.values()) - {"0"})
    outn, outp = (top(node, ports, nets) for node in RESET["outputs"])
    xn, xp = (top(points[node][0], ports, nets) for node in ("xn", "xp"))
    saved = " ".join(f"v({node})" for node in nodes)
    lines = [circuit.rstrip(), "",
             f"Iacross {outn} {outp} dc 0 ac 0", f"Ixn 0 {xn} dc 0 ac 0", f"Ixp 0 {xp} dc 0 ac 0", "",
             ".control", "setplot const",
             "let lo = -100m", "let hi = 100m", "let low_end = 0", "let high_end = 0", "let dout = 0",
             "let cycle = 0", "let next = 0", "let cycles = 16", f"let bits = {BITS}",
             "let edge = 75p + tedge / 2", "let vos = 0",
             "let cdiff = 0", "let cxn = 0", "let cxp = 0",
             *[f"let reset_{index} = 0" for index in range(len(nodes))],
             "* reset point, with the clock low",
             "op",
             *[f"let const.reset_{index} = v({node})" for index, node in enumerate(nodes)],
             "alter iacross ac = 1",
             f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             f"let const.cdiff = imag(1 / (v({outp}) - v({outn}))) / (2 * pi * {FREQUENCY:g})",
             "alter iacross ac = 0", "alter ixn ac = 1",
             f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             f"let const.cxn = imag(1 / v({xn})) / (2 * pi * {FREQUENCY:g})",
             "alter ixn ac = 0", "alter ixp ac = 1",
             f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             f"let const.cxp = imag(1 / v({xp})) / (2 * pi * {FREQUENCY:g})",
             "alter ixp ac = 0",
             "destroy all", "setplot const",
             "let index = 0",
             "while index lt cycles",
             "  let read = edge + index * tclk + 1.5n", "  set read = $&read", "  stop when time = $read",
             "  let index = index + 1",
             "end",
             "let finish = edge + cycles * tclk", "set finish = $&finish",
             f"save outp outn {saved}",
             "alter vd dc = lo",
             "tran 20p $finish",
             *range_ends("hi"), *halving("(cycle ge 2) and (cycle le bits + 1)"),
             *next_input(),
             "    resume",
             "  end",
             "end",
             "let vos_mv = (lo + hi) / 2 * 1e3",
             "let cdiff_ff = cdiff * 1e15", "let cxn_ff = cxn * 1e15", "let cxp_ff = cxp * 1e15",
             "print vos_mv cdiff_ff cxn_ff cxp_ff",
             *[f"print reset_{index}" for index in range(len(nodes))],
             f"write noiseless.raw {saved}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", nodes, names


NOISELESS = re.compile(r"^\s*(?:const\.)?(bracket|vos_mv|cdiff_ff|cxn_ff|cxp_ff|reset_\d+)\s*=\s*(\S+)\s*$")


def read_noiseless(text, nodes):
    values = kits.read_printed(text, NOISELESS, ImpulseError)
    if values.get("bracket") != 1:
        raise ImpulseError("the noiseless run never bracketed the trip point")
    missing = [name for name in ("vos_mv", "cdiff_ff", "cxn_ff", "cxp_ff", *(f"reset_{index}" for index in range(len(nodes))))
               if name not in values]
    if missing:
        raise ImpulseError(f"the noiseless run printed no {missing[0]}")
    for name in ("cdiff_ff", "cxn_ff", "cxp_ff"):
        if not 1 < values[name] < 1000:
            raise ImpulseError(f"{name} is {values[name]:g}, not a node capacitance")
    return values


@dataclass
class Noiseless:
    trip: float
    capacitance: dict
    reset: dict
    time: np.ndarray
    voltages: dict
    names: dict
    cycle: int = 14

    def at(self, node, instant):
        """A comparator node's voltage at an instant from the edge of the recorded cycle."""
        name = self.names[node]
        if name == "0":
            return 0.0
        when = EDGE + self.cycle * CLOCK_PERIOD + instant
        if not self.time[0] <= when <= self.time[-1]:
            raise ImpulseError(f"the noiseless run does not reach {instant * 1e12:g} ps from its edge")
        return float(np.interp(when, self.time, self.voltages[name]))

    def value(self, node):
        """A comparator node's voltage at the reset point."""
        name = self.names[node]
        return 0.0 if name == "0" else self.reset[name]


def noiseless(kit, netlist, found, points, work):
    deck, nodes, names = noiseless_deck(kit, netlist, found, points)
    name = "noiseless"
    run = ngspice.simulate(ngspice.Run(kit, name, f"* noiseless transient\n{models(kit)}\n{deck}",
                                       outputs=("noiseless.raw",)), root=work)
    values = read_noiseless((run.folder / "ngspice.log").read_text(errors="replace"), nodes)
    vectors = ngspice.read_raw(run.folder / "noiseless.raw")
    if "time" not in vectors:
        raise ImpulseError("the noiseless run wrote no time")
    voltages = {}
    for node in nodes:
        key = f"v({node})"
        if key not in vectors:
            raise ImpulseError(f"the noiseless run wrote no {key}")
        voltages[node] = np.asarray(vectors[key], dtype=float)
    return Noiseless(values["vos_mv"] * 1e-3,
                     {"outputs": values["cdiff_ff"] * 1e-15, "xn": values["cxn_ff"] * 1e-15, "xp": values["cxp_ff"] * 1e-15},
                     {node: values[f"reset_{index}"] for index, node in enumerate(nodes)},
                     np.abs(np.asarray(vectors["time"], dtype=float)), voltages, names)


def placed(device, letters):
    """The device's own instance lines with its terminals on the given nodes, by role."""
    lines = []
    for instance, nodes, model, words in device.lines:
        if len(nodes) == 4:
            mapped = [letters["drain"] if nodes[0] == device.nodes["drain"] else letters["source"], letters["gate"],
                      letters["drain"] if nodes[2] == device.nodes["drain"] else letters["source"], letters["body"]]
        else:
            mapped = [letters["plus"] if nodes[0] == device.nodes["plus"] else letters["minus"],
                      letters["plus"] if nodes[1] == device.nodes["plus"] else letters["minus"]]
            mapped += [letters["body"]] if len(nodes) == 3 else []
        lines.append(" ".join([instance, *mapped, model, *words]))
    return lines


def density_deck(parts, biases):
    """Drain current noise into a short at FREQUENCY for one device (or a device and its load) at each bias,
    a bias being the voltage of each lettered node; the short is the node d."""
    letters = sorted({letter for bias in biases for letter in bias})
    if "d" not in letters or "g" not in letters:
        raise ImpulseError("a density run needs the nodes d and g")
    lines = [line for device, letters_ in parts for line in placed(device, letters_)]
    lines += [f"V{letter} {'d_held' if letter == 'd' else letter} 0 dc 0" + (" ac 1" if letter == "g" else "")
              for letter in letters]
    lines += ["Vsense d_held d 0", "Hsense sense 0 Vsense 1", "", ".control"]
    for index, bias in enumerate(biases):
        lines += [f"alter v{letter} dc = {bias[letter]:.9g}" for letter in letters]
        lines += [f"echo point {index}", f"noise v(sense) vg lin 1 {FREQUENCY:g} {FREQUENCY:g} 1", "print all",
                  "destroy all"]
    lines += ["echo points done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


POINT = re.compile(r"^point (\d+)$")
VECTOR = re.compile(r"^\s*([\w.#\[\]]+)\s*=\s*(\S+)\s*$")


def read_densities(text, count):
    """(total, flicker) one-sided current densities in A²/Hz for each point, strictly."""
    found = {}
    current = None
    finished = False
    for line in text.splitlines():
        marker = POINT.match(line.strip())
        if marker:
            current = int(marker[1])
            if current in found:
                raise ImpulseError(f"density point {current} is printed twice")
            found[current] = {}
            continue
        if line.strip() == "points done":
            finished = True
            continue
        match = VECTOR.match(line)
        if not match or current is None:
            continue
        name, word = match.groups()
        if name == "frequency":
            if float(word) != FREQUENCY:
                raise ImpulseError(f"a density run at {word} Hz")
            continue
        if not (name.startswith("onoise") or name.startswith("inoise")):
            raise ImpulseError(f"an unexpected line in a density run: {line.strip()!r}")
        try:
            found[current][name] = float(word)
        except ValueError:
            raise ImpulseError(f"{name} is {word!r}, not a number") from None
    if not finished:
        raise ImpulseError("the density run ended before its last point")
    densities = []
    for index in range(count):
        vectors = found.get(index)
        if not vectors or "onoise_spectrum" not in vectors:
            raise ImpulseError(f"density point {index} has no onoise_spectrum")
        flicker = [value for name, value in vectors.items() if name.endswith((".1overf", "_1overf"))]
        if not flicker:
            raise ImpulseError(f"density point {index} has no flicker generator")
        total = vectors["onoise_spectrum"] ** 2
        if not all(math.isfinite(value) for value in vectors.values()) or total <= 0:
            raise ImpulseError(f"density point {index} is not a positive number")
        densities.append((total, sum(value ** 2 for value in flicker)))
    if len(found) != count:
        raise ImpulseError(f"the density run printed {len(found)} points for {count}")
    return densities


FIRST_CHARGE = {"pn": 0.1e-15, "pp": 0.1e-15, "M8": 2e-15}
ROUNDS = 4
WIDEN = 30.0
FLOOR = 0.01
FINE = 0.1
# before this grid index the instants stay 4 steps apart, because the preamplifier outputs and the reset
# switch change there on their own time constants of hundreds of picoseconds, not on τ
EARLY = -8


@dataclass
class Point:
    source: str
    index: int
    charge: float
    shifts: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)
    settled: bool = False

    @property
    def instant(self):
        return self.index * SPACING

    def first(self):
        return self.shifts[self.charge]

    def sensitivity(self):
        """Shift per unit charge, from the odd part where −q has run."""
        if -self.charge in self.shifts:
            return (self.shifts[self.charge] - self.shifts[-self.charge]) / (2 * self.charge)
        return self.shifts[self.charge] / self.charge


def linearity(shift, minus, double, resolution=STEP):
    """Whether −q and 2q move the trip point by −1 and 2 times the shift of q, within the four half steps
    that three searches' rounding allows: None where it holds, else the reason."""
    bound = 2 * resolution
    reasons = []
    if abs(minus + shift) > bound:
        reasons.append(f"-q moves {minus * 1e6:.0f} uV against {shift * 1e6:.0f} uV")
    if abs(double - 2 * shift) > bound:
        reasons.append(f"2q moves {double * 1e6:.0f} uV against twice {shift * 1e6:.0f} uV")
    return "; ".join(reasons) or None


def rounded(charge):
    return float(f"{charge:.3g}")


class Searcher:
    """Runs searches by (source, grid index, charge), once each, keeping every shift in work/searches.json."""

    def __init__(self, kit, netlist, points, work):
        self.kit, self.netlist, self.points, self.work = kit, netlist, points, Path(work)
        self.path = self.work / "searches.json"
        self.done = json.loads(self.path.read_text()) if self.path.is_file() else {}
        self.timings = {}

    @staticmethod
    def key(source, index, charge):
        return f"{source} {index} {charge:.6e}"

    def run(self, wanted):
        missing = sorted({self.key(*entry): entry for entry in wanted if self.key(*entry) not in self.done}.values())
        if missing:
            label = f"search-{len(list(self.work.glob('build/runs/search-*-00'))):02d}"
            found = sessions(self.kit, self.netlist, self.points,
                             [(source, index * SPACING, charge) for source, index, charge in missing],
                             self.work, label, self.timings)
            for entry, (shift, run) in zip(missing, found):
                self.done[self.key(*entry)] = [shift, run]
            self.path.write_text(json.dumps(self.done, indent=0, sort_keys=True) + "\n")
        return [tuple(self.done[self.key(*entry)]) for entry in wanted]


def settle(searcher, points):
    """Scales each point's charge until its shift lies within ACCEPTED, or the largest charge leaves it below."""
    for round_ in range(ROUNDS):
        open_ = [point for point in points if not point.settled]
        if not open_:
            break
        found = searcher.run([(point.source, point.index, point.charge) for point in open_])
        for point, (shift, run) in zip(open_, found):
            point.shifts[point.charge], point.runs[point.charge] = shift, run
            size = abs(shift)
            if ACCEPTED[0] <= size <= ACCEPTED[1] or round_ == ROUNDS - 1:
                point.settled = True
            elif size < ACCEPTED[0] and point.charge >= LARGEST:
                point.settled = True
            else:
                factor = TARGET / size if size >= 2 * STEP else WIDEN
                point.charge = rounded(min(point.charge * factor, LARGEST))
                if point.charge in point.shifts:
                    point.settled = True


def check_linearity(searcher, points):
    wanted = [(point.source, point.index, sign * point.charge) for point in points for sign in (-1, 2)]
    found = searcher.run(wanted)
    for position, point in enumerate(points):
        for sign, (shift, run) in zip((-1, 2), found[2 * position:2 * position + 2]):
            point.shifts[sign * point.charge], point.runs[sign * point.charge] = shift, run


def coarse_plan():
    """The first instants, 4 grid steps apart: from the edge for the latch devices, and from before it
    for the preamplifier outputs, the reset switch during reset and the reset charges."""
    plan = {name: range(0, 49, 4) for name in LATCH}
    plan["M7"] = range(-12, 49, 4)
    for name in PREAMPLIFIER:
        plan[name] = range(-40, 49, 4)
    for name in RESET:
        plan[name] = range(-8, 1, 4)
    return plan


def profile(points):
    """|sensitivity| by grid index over a source's settled points."""
    return {point.index: abs(point.sensitivity()) for point in sorted(points, key=lambda point: point.index)}


def window(found):
    """The indices that bracket where the sensitivity exceeds FLOOR of its peak, and whether the first
    and the last index are still above it."""
    indices = sorted(found)
    peak = max(found.values())
    above = [index for index in indices if found[index] >= FLOOR * peak]
    low, high = above[0], above[-1]
    before = [index for index in indices if index < low]
    after = [index for index in indices if index > high]
    return before[-1] if before else low, after[0] if after else high, not before, not after


def interpolated(found, index):
    indices = sorted(found)
    values = [math.log(max(found[position], 1e-30)) for position in indices]
    return math.exp(float(np.interp(index, indices, values)))


MEASURED = ("M1", "M3", "M5", "M7", "M8", "pn", "outputs", "xn")
LOWEST, HIGHEST = -300, 186
MOS = {"drain": "d", "gate": "g", "source": "s", "body": "b"}
LOAD = {"plus": "p", "minus": "d", "body": "r"}


def trapezoid(instants):
    instants = np.asarray(instants, dtype=float)
    if len(instants) < 2:
        return np.zeros(len(instants))
    gaps = np.diff(instants)
    return np.concatenate([[gaps[0] / 2], (gaps[:-1] + gaps[1:]) / 2, [gaps[-1] / 2]])


def impulse_terms(entries):
    """(instant, weight, variance) of one source from its (instant, shift per unit charge, one-sided density)
    in any order: a white current of density S over a weight w is a charge of variance S/2·w."""
    entries = sorted(entries)
    instants = [instant for instant, _, _ in entries]
    if len(set(instants)) != len(instants):
        raise ImpulseError("a source has two entries at one instant")
    return [(instant, weight, sensitivity ** 2 * density / 2 * weight)
            for (instant, sensitivity, density), weight in zip(entries, trapezoid(instants))]


def variance_sum(sources):
    """The variance at the input over sources given as a mapping of name to entries, as impulse_terms reads them."""
    if any(density < 0 or not math.isfinite(density) for entries in sources.values() for _, _, density in entries):
        raise ImpulseError("a density is negative or not a number")
    return sum(variance for entries in sources.values() for _, _, variance in impulse_terms(entries))


@dataclass
class Measurement:
    netlist: str
    noiseless: Noiseless
    points: dict
    windows: dict
    symmetric: dict
    densities: dict
    timings: dict
    temperature: float
    counts: dict = field(default_factory=dict)


def explore(searcher, sources, coarsen):
    """The settled points of each source: a coarse pass, widened until the sensitivity falls below
    FLOOR of its peak at both ends, then every grid instant in between (every second one below FINE
    of the peak where coarsen is set)."""
    plan = coarse_plan()
    points = {name: {index: Point(name, index, FIRST_CHARGE.get(name, 0.4e-15)) for index in plan[name]}
              for name in sources}
    settle(searcher, [point for found in points.values() for point in found.values()])

    while True:
        added = []
        for name in sources:
            found = points[name]
            if name in RESET:
                values = profile(found.values())
                lowest = min(found)
                if lowest - 4 >= LOWEST and values[lowest] >= FLOOR * values[0]:
                    added.append(Point(name, lowest - 4, found[lowest].charge))
                continue
            if all(abs(point.first()) < ACCEPTED[0] for point in found.values()):
                continue
            _, _, low_open, high_open = window(profile(found.values()))
            for open_, index, next_ in ((low_open, min(found), min(found) - 4), (high_open, max(found), max(found) + 4)):
                if open_ and LOWEST <= next_ <= HIGHEST and not (name in LATCH and name != "M7" and next_ < 0):
                    added.append(Point(name, next_, found[index].charge))
        if not added:
            break
        for point in added:
            points[point.source][point.index] = point
        settle(searcher, added)

    windows = {}
    added = []
    for name in sources:
        found = points[name]
        if name in RESET:
            windows[name] = (0, 0)
            continue
        values = profile(found.values())
        if all(abs(point.first()) < ACCEPTED[0] for point in found.values()):
            windows[name] = (min(found), max(found))
            continue
        start, stop, _, _ = window(values)
        windows[name] = (start, stop)
        peak = max(values.values())
        for index in range(start, stop + 1):
            if index in found or (index < EARLY and index % 4):
                continue
            guess = interpolated(values, index)
            if coarsen and guess < FINE * peak and index % 2:
                continue
            charge = rounded(min(max(TARGET / guess, 1e-18), LARGEST))
            added.append(Point(name, index, charge))
    for point in added:
        points[point.source][point.index] = point
    settle(searcher, added)
    return points, windows


def used(points, windows, name):
    start, stop = windows[name]
    return [points[name][index] for index in sorted(points[name]) if start <= index <= stop]


def mirror_checks(searcher, points, windows):
    """Each mirror source at the peak and near 30 % of it on both sides, with the measured side's charge:
    symmetric where every shift has the same size within two steps."""
    verdicts = {}
    for name, mirror in MIRROR.items():
        if name not in windows:
            continue
        chosen = used(points, windows, name)
        values = {point.index: abs(point.sensitivity()) for point in chosen}
        peak = max(values, key=values.get)
        picks = {peak}
        for side in ([index for index in values if index < peak], [index for index in values if index > peak]):
            if side:
                picks.add(min(side, key=lambda index: abs(values[index] - 0.3 * values[peak])))
        checks = [Point(mirror, index, points[name][index].charge) for index in sorted(picks)]
        found = searcher.run([(point.source, point.index, point.charge) for point in checks])
        points.setdefault(mirror, {})
        differences = []
        for point, (shift, run) in zip(checks, found):
            point.shifts[point.charge], point.runs[point.charge], point.settled = shift, run, True
            points[mirror][point.index] = point
            differences.append(abs(abs(shift) - abs(points[name][point.index].first())))
        verdicts[mirror] = max(differences) <= 2 * STEP
    return verdicts


def complete_mirror(searcher, points, windows, name, mirror):
    windows[mirror] = windows[name]
    for point in used(points, windows, name):
        if point.index not in points[mirror]:
            points[mirror][point.index] = Point(mirror, point.index, point.charge)
    settle(searcher, [point for point in points[mirror].values() if not point.settled])


def densities(kit, found, state, points, windows, work, timings):
    """Each counted source's one-sided density (total, flicker) at each of its instants, in A²/Hz."""
    runs, plans = [], {}
    for name in LATCH:
        side = name if name in windows else partner(name)
        indices = [point.index for point in used(points, windows, side)]
        device = found[name]
        biases = [{MOS[role]: state.at(node, index * SPACING) for role, node in device.nodes.items()}
                  for index in indices]
        plans[name] = indices
        runs.append((f"density-{name}", f"density of {name}", density_deck([(device, MOS)], biases)))
    for name, (device, load) in PREAMPLIFIER.items():
        bias = {MOS[role]: state.value(node) for role, node in found[device].nodes.items()}
        bias |= {"p": state.value(found[load].nodes["plus"]), "r": state.value(found[load].nodes["body"])}
        plans[name] = None
        runs.append((f"density-{name}", f"density at {name}",
                     density_deck([(found[device], MOS), (found[load], LOAD)], [bias])))
    logs = simulate(kit, runs, work, timings)
    result = {}
    for name, indices in plans.items():
        values = read_densities(logs[f"density-{name}"], 1 if indices is None else len(indices))
        result[name] = values[0] if indices is None else dict(zip(indices, values))
    return result


def partner(name):
    return next((key for key, value in MIRROR.items() if value == name), name)


def chosen(points, windows, name):
    """The side whose impulses count for a source, and its points that enter the sum."""
    if name in RESET:
        side = name if 0 in points.get(name, {}) else partner(name)
        return side, [points[side][0]]
    side = name if name in windows else partner(name)
    return side, [point for point in used(points, windows, side) if point.index >= 0 or name in PREAMPLIFIER]


def counted(measurement):
    """The variance terms at the input: (source, method, run, rows), each row a dict of one instant."""
    points, windows, state = measurement.points, measurement.windows, measurement.noiseless
    kelvin = measurement.temperature + 273.15
    terms = []
    for name in (*LATCH, *PREAMPLIFIER):
        side, entries = chosen(points, windows, name)
        if side != name:
            method = f"impulses on {side} by symmetry, own density"
        else:
            method = "impulses, own density"
        found = [measurement.densities[name] if name in PREAMPLIFIER else measurement.densities[name][point.index]
                 for point in entries]
        white = impulse_terms([(point.instant, point.sensitivity(), total - flicker)
                               for point, (total, flicker) in zip(entries, found)])
        pink = impulse_terms([(point.instant, point.sensitivity(), flicker) for point, (_, flicker) in zip(entries, found)])
        # entries come sorted by instant, as impulse_terms returns its terms
        rows = [{"point": point, "weight": weight, "density": total - flicker, "flicker": flicker,
                 "variance": variance, "flicker_variance": flicker_variance}
                for point, (total, flicker), (_, weight, variance), (_, _, flicker_variance)
                in zip(entries, found, white, pink)]
        terms.append((name, method, f"density-{name}, {runs_of(entries)}", rows))
    for name in RESET:
        side, (point,) = chosen(points, windows, name)
        capacitance = state.capacitance[name]
        method = "kT·C at the edge, C from AC" + ("" if side == name else f", impulse on {side} by symmetry")
        rows = [{"point": point, "weight": 0.0, "density": 0.0, "flicker": 0.0, "capacitance": capacitance,
                 "variance": point.sensitivity() ** 2 * BOLTZMANN * kelvin * capacitance, "flicker_variance": 0.0}]
        terms.append((f"reset {name}", method, f"noiseless, {runs_of([point])}", rows))
    return terms


def reset_check(measurement):
    """M7's own noise before the edge, which the reset charge across the outputs stands for."""
    points = [point for point in used(measurement.points, measurement.windows, "M7") if point.index <= 0]
    entries = []
    for point in points:
        total, flicker = measurement.densities["M7"][point.index]
        entries.append((point.instant, point.sensitivity(), total - flicker))
    return variance_sum({"M7": entries}), len(points)


def runs_of(points):
    names = sorted({run for point in points for run in point.runs.values()})
    return f"{len(names)} search runs" if len(names) > 2 else ", ".join(names)


def total(terms):
    return sum(row["variance"] for _, _, _, rows in terms for row in rows)


def measure(netlist, work, coarsen=False, kit_name="sky130"):
    kit = kits.kit(kit_name)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    found, _ = devices(netlist)
    wires = injections(found)
    searcher = Searcher(kit, netlist, wires, work)
    timings = searcher.timings
    state = noiseless(kit, netlist, found, wires, work)
    timings["noiseless"] = ((work / "build/runs/noiseless/ngspice.log").stat().st_mtime
                            - (work / "build/runs/noiseless/deck.sp").stat().st_mtime)

    points, windows = explore(searcher, MEASURED, coarsen)
    symmetric = mirror_checks(searcher, points, windows)
    for name, mirror in MIRROR.items():
        if symmetric.get(mirror) is False:
            if name in RESET:
                continue
            complete_mirror(searcher, points, windows, name, mirror)

    summed = {id(point): point for name in (*LATCH, *PREAMPLIFIER, *RESET) for point in chosen(points, windows, name)[1]}
    summed |= {id(point): point for point in used(points, windows, "M7") if point.index < 0}
    check_linearity(searcher, [point for point in summed.values() if -point.charge not in point.shifts])
    dense = densities(kit, found, state, points, windows, work, timings)
    counts = {}
    for key, (_, run) in searcher.done.items():
        counts.setdefault(run, []).append(key)
    return Measurement(str(netlist), state, points, windows, symmetric, dense, run_times(work),
                       kit.corner(NOMINAL).temp, counts), found


def verdict(point):
    if -point.charge not in point.shifts or 2 * point.charge not in point.shifts:
        return ""
    return linearity(point.first(), point.shifts[-point.charge], point.shifts[2 * point.charge]) or "linear"


COLUMNS = ("source", "instant_ps", "weight_ps", "charge_fc", "shift_uv", "shift_minus_uv", "shift_double_uv",
           "linearity", "sensitivity_uv_per_fc", "vgs_v", "vds_v", "vsb_v", "density_a2_per_hz", "flicker_a2_per_hz",
           "capacitance_ff", "variance_uv2", "flicker_variance_uv2", "counted", "runs")


def rows(measurement, found, terms):
    """Every source and instant for the CSV: the counted ones with their densities, then every other search."""
    state = measurement.noiseless
    table, seen = [], set()

    def bias(name, point):
        if name in LATCH:
            values = {role: state.at(node, point.instant) for role, node in found[name].nodes.items()}
        elif name in PREAMPLIFIER:
            values = {role: state.value(node) for role, node in found[PREAMPLIFIER[name][0]].nodes.items()}
        else:
            return {}
        return {"vgs_v": values["gate"] - values["source"], "vds_v": values["drain"] - values["source"],
                "vsb_v": values["source"] - values["body"]}

    def entry(name, point, extra, counted_):
        shifts = point.shifts
        return {"source": name, "instant_ps": point.instant * 1e12, "charge_fc": point.charge * 1e15,
                "shift_uv": point.first() * 1e6,
                "shift_minus_uv": shifts[-point.charge] * 1e6 if -point.charge in shifts else "",
                "shift_double_uv": shifts[2 * point.charge] * 1e6 if 2 * point.charge in shifts else "",
                "linearity": verdict(point), "sensitivity_uv_per_fc": point.sensitivity() * 1e-9,
                **extra, "counted": counted_,
                "runs": " ".join(point.runs[charge] for charge in (point.charge, -point.charge, 2 * point.charge)
                                 if charge in point.runs)}

    for name, _, _, items in terms:
        source = name.removeprefix("reset ")
        for row in items:
            point = row["point"]
            seen.add(id(point))
            extra = {"weight_ps": row["weight"] * 1e12, "density_a2_per_hz": row["density"] or "",
                     "flicker_a2_per_hz": row["flicker"] or "", "variance_uv2": row["variance"] * 1e12,
                     "flicker_variance_uv2": row["flicker_variance"] * 1e12,
                     "capacitance_ff": row.get("capacitance", 0) * 1e15 or "",
                     **bias(source, point)}
            table.append(entry(name, point, extra, "yes"))
    for name in sorted(measurement.points):
        for index in sorted(measurement.points[name]):
            point = measurement.points[name][index]
            if id(point) not in seen:
                table.append(entry(name, point, bias(name, point), "no"))
    return table


def write_csv(path, table):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, restval="")
        stream.write("# written by python3 -m celregen.impulses\n")
        writer.writeheader()
        for row in table:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def report(measurement, terms):
    variance = total(terms)
    flicker = sum(row["flicker_variance"] for _, _, _, items in terms for row in items)
    check, count = reset_check(measurement)
    outputs = next(sum(row["variance"] for row in items) for name, _, _, items in terms if name == "reset outputs")
    capacitance = {name: value * 1e15 for name, value in measurement.noiseless.capacitance.items()}
    lines = [f"netlist {measurement.netlist}",
             f"trip point {measurement.noiseless.trip * 1e6:.1f} uV, C across the outputs {capacitance['outputs']:.2f} fF, "
             f"at xn {capacitance['xn']:.2f} fF, at xp {capacitance['xp']:.2f} fF",
             "", f"{'source':<16} {'share':>7} {'sigma_uv':>9}  method; run"]
    for name, method, run, items in terms:
        part = sum(row["variance"] for row in items)
        lines.append(f"{name:<16} {part / variance * 100:6.1f}% {math.sqrt(part) * 1e6:9.1f}  {method}; {run}")
    lines += ["", f"total sigma at the input: {math.sqrt(variance) * 1e6:.1f} uV",
              f"flicker apart (its 1 GHz density over the same instants, not in the total): {math.sqrt(flicker) * 1e6:.1f} uV",
              f"M7's own noise over the {count} instants up to the edge: {math.sqrt(check) * 1e6:.1f} uV, "
              f"against {math.sqrt(outputs) * 1e6:.1f} uV from the reset charge across the outputs (a check, not in the total)"]
    mirrors = ", ".join(f"{mirror} {'symmetric' if same else 'measured'}" for mirror, same in measurement.symmetric.items())
    lines.append(f"mirror side within two steps: {mirrors}")
    failures = [(name, row["point"]) for name, _, _, items in terms for row in items
                if verdict(row["point"]) not in ("linear", "")]
    lines.append(f"linearity: {len(failures)} of {sum(len(items) for *_, items in terms)} counted instants fail")
    for name, point in failures:
        lines.append(f"  {name} at {point.instant * 1e12:.1f} ps, q {point.charge * 1e15:.3g} fC: {verdict(point)}")
    searches = [measurement.timings[run] for run in measurement.counts]
    others = sum(value for key, value in measurement.timings.items() if not key.startswith("search-"))
    count = sum(len(entry) for entry in measurement.counts.values())
    lines.append(f"runs: {len(searches)} search runs of {count} searches, {sum(searches):.0f} s in all, "
                 f"{sum(searches) / max(len(searches), 1):.0f} s a run and {sum(searches) / max(count, 1):.1f} s a search; "
                 f"with the noiseless and density runs {sum(searches) + others:.0f} s at one core each")
    return "\n".join(lines)


def run_times(work):
    """Every run's wall time in a working folder, from its deck's and its log's times."""
    found = {}
    for folder in sorted(Path(work, "build", "runs").glob("*")):
        deck, log = folder / "deck.sp", folder / "ngspice.log"
        if deck.is_file() and log.is_file():
            found[folder.name] = log.stat().st_mtime - deck.stat().st_mtime
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    coarsen = "--coarsen" in argv
    argv = [word for word in argv if word != "--coarsen"]
    if len(argv) != 2:
        print("usage: python3 -m celregen.impulses NETLIST WORK [--coarsen]", file=sys.stderr)
        return 2
    try:
        measurement, found = measure(Path(argv[0]), Path(argv[1]), coarsen)
        terms = counted(measurement)
        write_csv(Path(argv[1]) / "impulses.csv", rows(measurement, found, terms))
        text = report(measurement, terms)
    except (ImpulseError, ngspice.SimulationError, kits.KitError) as error:
        print(f"impulses: {error}", file=sys.stderr)
        return 1
    (Path(argv[1]) / "impulses.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
