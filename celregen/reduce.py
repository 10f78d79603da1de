import heapq
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .kits import KitError, kit as find_kit

BOUND = 0.1e-12
DEVICE = re.compile(r"(?i)^[xm]\S*$")
ASSIGNMENT = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")


class ReduceError(Exception):
    pass


def value(word, where):
    match = NUMBER.match(word)
    if not match:
        raise ReduceError(f"{where}: {word!r} is not a number")
    number = float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)
    return number


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def capacitance(self):
        return sum(farads for _, _, farads in self.capacitors)


def parse(text, where="netlist"):
    """A flat subcircuit of four-terminal devices, resistors and capacitors, as Magic writes it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ReduceError(f"{where}: a continuation line comes first")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    netlist = None
    ended = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        place = f"{where}: line {number}"
        head = words[0].lower()
        if ended:
            raise ReduceError(f"{place}: {words[0]} after .ends")
        if head == ".subckt":
            if netlist or len(words) < 3:
                raise ReduceError(f"{place}: a second or empty .subckt")
            netlist = Netlist(words[1], words[2:])
        elif netlist is None:
            raise ReduceError(f"{place}: {words[0]} outside a .subckt")
        elif head == ".ends":
            ended = True
        elif head.startswith("r"):
            if len(words) != 4:
                raise ReduceError(f"{place}: a resistor needs two nodes and a value")
            ohms = value(words[3], place)
            if ohms <= 0:
                raise ReduceError(f"{place}: resistance {words[3]} is not positive")
            netlist.resistors.append((words[1], words[2], ohms))
        elif head.startswith("c"):
            if len(words) != 4:
                raise ReduceError(f"{place}: a capacitor needs two nodes and a value")
            farads = value(words[3], place)
            if farads < 0:
                raise ReduceError(f"{place}: capacitance {words[3]} is negative")
            netlist.capacitors.append((words[1], words[2], farads))
        elif DEVICE.match(head):
            named = [index for index, word in enumerate(words) if "=" in word]
            model = (named[0] if named else len(words)) - 1
            if model < 3:
                raise ReduceError(f"{place}: a device needs two nodes or more and a model")
            parameters = {}
            for word in words[model + 1:]:
                match = ASSIGNMENT.match(word)
                if not match:
                    raise ReduceError(f"{place}: {word!r} is not a parameter")
                parameters[match[1].lower()] = value(match[2], place)
            netlist.devices.append((words[0], words[1:model], words[model], parameters, words[model + 1:]))
        else:
            raise ReduceError(f"{place}: cannot read {words[0]!r}")
    if netlist is None:
        raise ReduceError(f"{where}: no .subckt")
    if not ended:
        raise ReduceError(f"{where}: no .ends")
    return netlist


def net_of(node):
    # Magic names the pieces of a net NET__piece
    return node.split("__")[0]


def terminal_groups(netlist):
    """Each node's group: the same terminal of every finger of one device, which the fingers share."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def union(a, b):
        a, b = find(a), find(b)
        if a != b:
            parent[max(a, b)] = min(a, b)

    first = {}
    for _, nodes, model, parameters, _ in netlist.devices:
        nets = [net_of(node) for node in nodes]
        if len(nodes) == 4:
            drain, gate, source, body = nets
            signature = (model, parameters.get("l"), parameters.get("w"), tuple(sorted((drain, source))), gate, body)
            roles = ("channel", "gate", "channel", "body")
        else:
            signature = (model, parameters.get("l"), parameters.get("w"), tuple(nets))
            roles = tuple(f"end{index}" for index in range(len(nodes)))
        for node, net, role in zip(nodes, nets, roles):
            key = (signature, role, net)
            find(node)
            if key in first:
                union(first[key], node)
            else:
                first[key] = node
    return find


def lump(netlist):
    """Shares each device terminal among the device's fingers, then eliminates every other node of a net's
    resistor network (Kron reduction), which keeps the resistance between the kept nodes exactly. The
    capacitance of an eliminated node goes to the kept nodes in proportion to its voltage transfer from them."""
    group = terminal_groups(netlist)
    ports = set(netlist.ports)
    nets = {}
    for a, b, _ in netlist.resistors:
        for node in (a, b):
            nets.setdefault(net_of(node), set()).add(node)
    for _, nodes, _, _, _ in netlist.devices:
        for node in nodes:
            nets.setdefault(net_of(node), set()).add(node)
    for a, b, _ in netlist.capacitors:
        for node in (a, b):
            nets.setdefault(net_of(node), set()).add(node)
    terminals = {node for _, nodes, _, _, _ in netlist.devices for node in nodes}

    # kept nodes are numbered within their net, and one that holds the net's label or port takes its name
    names = {}
    for net, members in nets.items():
        count = 0
        for node in sorted(members):
            if node in terminals or node == net or node in ports:
                root = group(node) if node in terminals else node
                if node == net:
                    names[root] = net
                elif root not in names:
                    count += 1
                    names[root] = f"{net}__{count}"
    kept_of = {}
    for net, members in nets.items():
        for node in members:
            if node in terminals:
                kept_of[node] = names[group(node)]
            elif node == net or node in ports:
                kept_of[node] = names[node]

    conductance = {}
    for a, b, ohms in netlist.resistors:
        conductance.setdefault(net_of(a), []).append((a, b, 1 / ohms))

    resistors, weights = [], {}
    for net, members in sorted(nets.items()):
        kept = sorted({kept_of[node] for node in members if node in kept_of})
        inner = sorted(node for node in members if node not in kept_of)
        if not kept:
            raise ReduceError(f"net {net} reaches no device and no port")
        index = {name: position for position, name in enumerate(kept)}
        index.update({node: len(kept) + position for position, node in enumerate(inner)})

        def at(node):
            return index[kept_of[node]] if node in kept_of else index[node]

        size = len(kept) + len(inner)
        matrix = np.zeros((size, size))
        for a, b, siemens in conductance.get(net, []):
            if net_of(b) != net:
                raise ReduceError(f"a resistor joins nets {net} and {net_of(b)}")
            i, j = at(a), at(b)
            if i != j:
                matrix[i, i] += siemens
                matrix[j, j] += siemens
                matrix[i, j] -= siemens
                matrix[j, i] -= siemens
        count = len(kept)
        reduced = matrix[:count, :count]
        if inner:
            inside = matrix[count:, count:]
            across = matrix[:count, count:]
            if np.linalg.matrix_rank(inside) < len(inner):
                raise ReduceError(f"net {net} has a piece that reaches neither a device nor a port")
            transfer = -np.linalg.solve(inside, across.T)
            reduced = reduced + across @ transfer
            for node, row in zip(inner, transfer):
                weights[node] = {kept[i]: float(share) for i, share in enumerate(row / row.sum()) if share > 1e-9}
        for i in range(count):
            for j in range(i + 1, count):
                if -reduced[i, j] > 1e-9:
                    resistors.append((kept[i], kept[j], float(-1 / reduced[i, j])))
    for node, name in kept_of.items():
        weights[node] = {name: 1.0}

    paired = {}
    for a, b, farads in netlist.capacitors:
        for first, share_a in weights.get(a, {a: 1.0}).items():
            for second, share_b in weights.get(b, {b: 1.0}).items():
                if first != second:
                    key = tuple(sorted((first, second)))
                    paired[key] = paired.get(key, 0.0) + farads * share_a * share_b

    lumped = Netlist(netlist.name, list(netlist.ports))
    for name, nodes, model, parameters, words in netlist.devices:
        lumped.devices.append((name, [kept_of[node] for node in nodes], model, parameters, words))
    lumped.resistors = sorted(resistors)
    lumped.capacitors = sorted((a, b, farads) for (a, b), farads in paired.items())
    return lumped


def terminal_capacitance(kit, netlist):
    """What each node drives besides its wiring: the gate capacitance of every device at it, at every terminal."""
    transistors = {kit.prefix + device for device in kit.devices}
    found = {}
    for name, nodes, model, parameters, _ in netlist.devices:
        if model not in transistors:
            continue
        if "w" not in parameters or "l" not in parameters:
            raise ReduceError(f"{name} has no w or l")
        gate = kit.gate_capacitance_ff_um2 * 1e-15 * parameters["w"] * parameters["l"] * parameters.get("m", 1.0)
        for node in nodes:
            found[node] = found.get(node, 0.0) + gate
    return found


def short(kit, netlist, bound=BOUND):
    """Shorts every resistor whose resistance times the capacitance at its two nodes is below the bound,
    the smallest first, and sums the resistors that this puts in parallel."""
    ports = set(netlist.ports)
    capacitance = dict(terminal_capacitance(kit, netlist))
    for a, b, farads in netlist.capacitors:
        for node in (a, b):
            capacitance[node] = capacitance.get(node, 0.0) + farads

    links = {}
    for a, b, ohms in netlist.resistors:
        if a == b:
            continue
        links.setdefault(a, {})
        links.setdefault(b, {})
        links[a][b] = links[a].get(b, 0.0) + 1 / ohms
        links[b][a] = links[a][b]
    joined = {}

    def root(node):
        while node in joined:
            node = joined[node]
        return node

    def constant(a, b):
        return (capacitance.get(a, 0.0) + capacitance.get(b, 0.0)) / links[a][b]

    def keeper(a, b):
        # a port, then a net's label, keeps its name
        rank = {node: (node not in ports, node != net_of(node), node) for node in (a, b)}
        if a in ports and b in ports:
            raise ReduceError(f"ports {a} and {b} are joined by a resistor")
        return (a, b) if rank[a] < rank[b] else (b, a)

    heap = [(constant(a, b), a, b) for a in links for b in links[a] if a < b]
    heapq.heapify(heap)
    while heap:
        time, a, b = heapq.heappop(heap)
        if a not in links or b not in links.get(a, {}) or abs(constant(a, b) - time) > 1e-9 * time:
            continue
        if time >= bound:
            break
        kept, gone = keeper(a, b)
        joined[gone] = kept
        capacitance[kept] = capacitance.get(kept, 0.0) + capacitance.pop(gone, 0.0)
        for other, siemens in links.pop(gone).items():
            del links[other][gone]
            if other == kept:
                continue
            links[kept][other] = links[kept].get(other, 0.0) + siemens
            links[other][kept] = links[kept][other]
        for other in links[kept]:
            heapq.heappush(heap, (constant(kept, other), *sorted((kept, other))))

    shorted = Netlist(netlist.name, list(netlist.ports))
    for name, nodes, model, parameters, words in netlist.devices:
        shorted.devices.append((name, [root(node) for node in nodes], model, parameters, words))
    shorted.resistors = sorted((a, b, 1 / siemens) for a in links for b, siemens in links[a].items() if a < b)
    paired = {}
    for a, b, farads in netlist.capacitors:
        a, b = sorted((root(a), root(b)))
        if a != b:
            paired[(a, b)] = paired.get((a, b), 0.0) + farads
    shorted.capacitors = sorted((a, b, farads) for (a, b), farads in paired.items())
    return shorted


def merge(netlist):
    """Fingers that share every node and parameter after the reduction, as one instance of m=N.

    ngspice evaluates a model once for each instance, and the sized block has over 300 fingers. The
    kit scales each instance's mismatch by 1/sqrt(l*w*mult), so mult=N gives the N fingers' sum the
    spread of N independent ones."""
    groups = {}
    for name, nodes, model, parameters, words in netlist.devices:
        if "m" in parameters or "mult" in parameters:
            raise ReduceError(f"{name} already carries a multiplier")
        key = (tuple(nodes), model, tuple(words))
        if key in groups:
            groups[key][1] += 1
        else:
            groups[key] = [(name, nodes, model, parameters, words), 1]
    merged = Netlist(netlist.name, netlist.ports, resistors=netlist.resistors, capacitors=netlist.capacitors)
    for (name, nodes, model, parameters, words), count in groups.values():
        if count > 1:
            parameters = dict(parameters, m=float(count), mult=float(count))
            words = [*words, f"m={count}", f"mult={count}"]
        merged.devices.append((name, nodes, model, parameters, words))
    return merged


def reduce(kit, netlist, bound=BOUND):
    return merge(short(kit, lump(netlist), bound))


def lines(netlist, heading):
    found = [f"* {heading}", f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for name, nodes, model, _, words in netlist.devices:
        found.append(" ".join([name, *nodes, model, *words]))
    found += [f"R{index} {a} {b} {ohms:.6g}" for index, (a, b, ohms) in enumerate(netlist.resistors)]
    found += [f"C{index} {a} {b} {farads:.6g}" for index, (a, b, farads) in enumerate(netlist.capacitors)]
    found.append(f".ends {netlist.name}")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m celregen.reduce KIT FULL_NETLIST REDUCED_NETLIST", file=sys.stderr)
        return 2
    kit_name, source, target = argv
    try:
        kit = find_kit(kit_name)
        full = parse(Path(source).read_text(), source)
        reduced = reduce(kit, full)
    except OSError as error:
        print(f"celregen.reduce: {error}", file=sys.stderr)
        return 2
    except (KitError, ReduceError) as error:
        print(f"celregen.reduce: {error}", file=sys.stderr)
        return 2
    heading = (f"generated by python3 -m celregen.reduce {kit_name} {source} {target}: resistors whose R times "
               f"the capacitance at their nodes is below {BOUND * 1e12:g} ps are shorted, and fingers in parallel merged")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(lines(reduced, heading)) + "\n")
    nodes = {node for a, b, _ in reduced.resistors for node in (a, b)}
    print(f"{target}: {len(full.devices)} fingers to {len(reduced.devices)} instances, "
          f"{len(full.resistors)} resistors to {len(reduced.resistors)}, "
          f"{len({n for a, b, _ in full.resistors for n in (a, b)})} resistor nodes to {len(nodes)}, "
          f"capacitance {full.capacitance() * 1e15:.2f} fF to {reduced.capacitance() * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def wiring_of(netlist):
    """Each net's wiring capacitance to every other net, and the coupling of each pair of nets, in farads."""
    found = {}
    for a, b, farads in netlist.capacitors:
        first, second = net_of(a), net_of(b)
        if first == second:
            continue
        for net in (first, second):
            found[net] = found.get(net, 0.0) + farads
        key = ":".join(sorted((first, second)))
        found[key] = found.get(key, 0.0) + farads
    return found


def gate_resistance(netlist, net, other):
    """The resistance from the drains on `net` of the devices gated by `other` to the gates on `net`,
    each gate weighted by its area: the R of the RC that the regeneration loop sees at each output."""
    drivers, gates = set(), {}
    for _, nodes, _, parameters, _ in netlist.devices:
        if len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        if net_of(gate) == other:
            drivers.update(node for node in (drain, source) if net_of(node) == net)
        if net_of(gate) == net:
            area = parameters.get("w", 0.0) * parameters.get("l", 0.0) * parameters.get("m", 1.0)
            gates[gate] = gates.get(gate, 0.0) + area
    if not drivers or not gates or not sum(gates.values()):
        raise ReduceError(f"no regeneration loop through {net}: it has no drain gated by {other} or no gate")

    # the net's resistor graph with every driver tied into one grounded node
    pieces = sorted({node for a, b, _ in netlist.resistors for node in (a, b) if net_of(a) == net} | set(gates))
    free = [node for node in pieces if node not in drivers]
    index = {node: position for position, node in enumerate(free)}
    laplacian = np.zeros((len(free), len(free)))
    for a, b, ohms in netlist.resistors:
        if net_of(a) != net or net_of(b) != net:
            continue
        for first, second in ((a, b), (b, a)):
            if first in index:
                laplacian[index[first], index[first]] += 1 / ohms
                if second in index:
                    laplacian[index[first], index[second]] -= 1 / ohms
    loaded = [node for node in gates if node in index]
    if not loaded:
        return 0.0
    try:
        inverse = np.linalg.inv(laplacian)
    except np.linalg.LinAlgError:
        raise ReduceError(f"a gate of {net} has no resistive path to its drivers") from None
    area = sum(gates.values())
    return float(sum(gates[node] * inverse[index[node], index[node]] for node in loaded) / area)
