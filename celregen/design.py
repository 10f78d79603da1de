import json
import math
from pathlib import Path

from .kits import kit as find_kit, read_json

PORTS = ["vdd", "vss", "clk", "inp", "inn", "ibias", "outp", "outn"]
TRANSISTOR_FIELDS = {"name": str, "model": str, "l_um": float, "fingers": int, "drain": str, "gate": str, "source": str, "body": str}
RESISTOR_FIELDS = {"name": str, "model": str, "l_um": float, "plus": str, "minus": str, "body": str}


class DesignError(Exception):
    pass


def design_path(kit_name, root="."):
    return Path(root, "designs", kit_name, "comparator.json")


def load(path):
    path = Path(path)
    return check(read_json(path, DesignError, "{path}: no such file"), str(path))


def _field(entry, key, kind, where):
    if key not in entry:
        raise DesignError(f"{where}: missing field {key}")
    value = entry[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DesignError(f"{where}: field {key} is {value!r}, not {kind.__name__}")
    if kind is float and not (math.isfinite(value) and value > 0):
        raise DesignError(f"{where}: field {key} is {value!r}, not a positive length")
    if kind is int and value < 1:
        raise DesignError(f"{where}: field {key} is {value!r}, not a whole number of fingers")
    if kind is str and not value.strip():
        raise DesignError(f"{where}: field {key} is empty")
    return value


def check(data, where="comparator.json"):
    if not isinstance(data, dict):
        raise DesignError(f"{where}: the top level is not an object")
    kit = find_kit(_field(data, "kit", str, where))
    cell = _field(data, "cell", str, where)
    ports = data.get("ports")
    if ports != PORTS:
        raise DesignError(f"{where}: field ports is {ports!r}, not {PORTS}")
    for group in ("transistors", "resistors"):
        if not isinstance(data.get(group), list) or not data[group]:
            raise DesignError(f"{where}: missing field {group}, a list of devices")
    names = set()
    for group, fields in (("transistors", TRANSISTOR_FIELDS), ("resistors", RESISTOR_FIELDS)):
        for index, entry in enumerate(data[group]):
            place = f"{where}: {group}[{index}]"
            if not isinstance(entry, dict):
                raise DesignError(f"{place} is not an object")
            for key, kind in fields.items():
                entry[key] = _field(entry, key, kind, place)
            if entry["name"] in names:
                raise DesignError(f"{place}: name {entry['name']} is used twice")
            names.add(entry["name"])
            kit.model(entry["model"])
            if group == "transistors":
                if entry["model"] in kit.resistors:
                    raise DesignError(f"{place}: {entry['model']} is a resistor")
                least = kit.min_length_um[entry["model"]]
                if entry["l_um"] < least - 1e-9:
                    raise DesignError(f"{place}: l_um {entry['l_um']} is below the {least} um of {entry['model']}")
            elif entry["model"] not in kit.resistors:
                raise DesignError(f"{place}: {entry['model']} is not a resistor")
    nets = {entry[key] for entry in data["transistors"] for key in ("drain", "gate", "source", "body")}
    nets |= {entry[key] for entry in data["resistors"] for key in ("plus", "minus", "body")}
    if missing := [port for port in PORTS if port not in nets]:
        raise DesignError(f"{where}: no device reaches the ports {', '.join(missing)}")
    return {"kit": kit.name, "cell": cell, "ports": ports, "transistors": data["transistors"], "resistors": data["resistors"],
            "notes": data.get("notes", {})}


def write_wiring(kit, root="."):
    from .reduce import gate_resistance, parse, wiring_of
    source = Path(root, "build", "layout", kit.name, "comparator_rc.spice")
    try:
        netlist = parse(source.read_text(), str(source))
    except FileNotFoundError:
        raise DesignError(f"no extracted netlist {source}; make extract writes it") from None
    farads = {name: float(f"{value:.4g}") for name, value in sorted(wiring_of(netlist).items())}
    ohms = {net: float(f"{gate_resistance(netlist, net, other):.4g}") for net, other in (("outn", "outp"), ("outp", "outn"))}
    target = Path(root, "designs", kit.name, "wiring.json")
    target.write_text(json.dumps({"generated_by": f"celregen wiring --kit {kit.name} from {source}",
                                  "farads": farads, "gate_ohms": ohms}, indent=1) + "\n")
    return target


def predictions_path(kit_name, root="."):
    return Path(root, "build", "predictions", f"{kit_name}.json")


def write_predictions(kit, root="."):
    from .model import predict
    design = load(design_path(kit.name, root))
    found = predict(design)
    target = predictions_path(kit.name, root)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps({"generated_by": f"celregen predictions --kit {kit.name}",
                                  "design": str(design_path(kit.name)), "corners": found}, indent=1) + "\n")
    return target
