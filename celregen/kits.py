import json
import math
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# bench conditions shared by both kits
NOMINAL = "tt"
BIAS_CURRENT = 20e-6
LOAD = 10e-15
CLOCK_PERIOD = 4e-9
CLOCK_EDGE = 50e-12


class KitError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def read_printed(text, pattern, error):
    """Each `name = number` line of an ngspice log that pattern matches (its groups: name, value);
    error(...) for a name printed twice or a value that is not a finite number."""
    values = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        name, word = match.groups()
        if name in values:
            raise error(f"{name} is printed twice")
        try:
            values[name] = float(word)
        except ValueError:
            raise error(f"{name} is {word!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise error(f"{name} is {word}")
    return values


def read_json(path, error, missing):
    """The parsed file, or error(...) that says it is missing (missing names it as {path}) or not JSON."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise error(missing.format(path=path)) from None
    except json.JSONDecodeError as problem:
        raise error(f"{path}: not JSON ({problem})") from None


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_name: str
    folder: str
    prefix: str
    common_mode: float
    finger_width_um: float
    diffusion_um: float
    gate_capacitance_ff_um2: float
    limits: str
    library: str
    section: str
    mismatch_section: str
    init: tuple
    length_unit: str
    junctions: bool
    device_letter: str
    operating_point: dict
    lengths_um: tuple
    min_length_um: dict = field(default_factory=dict)
    min_width_um: dict = field(default_factory=dict)
    resistors: tuple = ()
    resistor_format: str = ""
    passive_lines: tuple = ()
    res_names: dict = field(default_factory=dict)
    symbols: str = ""
    symbol_pins: dict = field(default_factory=dict)
    # instance attributes of the kit's own xschem symbols, as their format lines read them
    symbol_transistor: str = ""
    symbol_resistor: str = ""

    @property
    def root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), self.folder)

    @property
    def devices(self):
        return tuple(self.min_length_um)

    def lengths(self, device):
        return tuple(length for length in self.lengths_um if length >= self.min_length_um[device] - 1e-9)

    def model(self, device):
        if device not in self.min_length_um and device not in self.resistors:
            raise KitError(f"{self.name} has no device {device}; it has {', '.join(self.devices + self.resistors)}")
        return self.prefix + device

    def is_pmos(self, device):
        self.model(device)
        return "pfet" in device or "pmos" in device

    def read_limits(self, root=ROOT):
        """The path of the kit's locked limits and its contents, refused unless they are this kit's."""
        path = Path(root, self.limits)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise KitError(f"{self.name}: no limits file {path}") from None
        except tomllib.TOMLDecodeError as error:
            raise KitError(f"{path}: not TOML ({error})") from None
        if data.get("kit") != self.signoff_name:
            raise KitError(f"{path} is for kit {data.get('kit')!r}, not {self.signoff_name}")
        return path, data

    def specification(self, root=ROOT):
        """The rows of the locked limits, each as the file gives it."""
        return self.read_limits(root)[1].get("spec", [])

    def corners(self, root=ROOT):
        path, data = self.read_limits(root)
        found = []
        for entry in data.get("corner", []):
            try:
                found.append(Corner(**entry))
            except TypeError as error:
                raise KitError(f"{path}: corner {entry.get('name', '?')}: {error}") from None
        if not found:
            raise KitError(f"{path} names no corner")
        return found

    def corner(self, name, root=ROOT):
        for corner in self.corners(root):
            if corner.name == name:
                return corner
        raise KitError(f"{self.name} has no corner {name!r}; {self.limits} has "
                       f"{', '.join(corner.name for corner in self.corners(root))}")

    @property
    def supply(self):
        return self.corner(NOMINAL).vdd

    def conditions(self):
        """The bench conditions as SPICE parameters, in volts, amperes, farads and seconds."""
        return {"vdd": self.supply, "vcm": self.common_mode, "ibias": BIAS_CURRENT, "cload": LOAD,
                "tclk": CLOCK_PERIOD, "tedge": CLOCK_EDGE}

    def model_lines(self, corner, mismatch=False):
        section = (self.mismatch_section if mismatch else self.section).format(process=corner.process)
        return [f".lib {self.root / self.library} {section}", f".temp {number(corner.temp)}"]

    def init_lines(self):
        return [line.format(kit=self.root) for line in self.init]

    def passives(self, corner):
        """The lines that set the corner's resistors and capacitors after the model section."""
        return [line.format(kit=self.root, res=corner.res, cap=corner.cap,
                            res_param=self.res_names.get(corner.res, corner.res)) for line in self.passive_lines]

    def resistor(self, name, nodes, model, l_um):
        return self.resistor_format.format(name=name, nodes=nodes, model=self.model(model), l=number(l_um))

    def instance(self, name, nodes, device, l_um, w_um):
        unit = self.length_unit
        line = f"{name} {nodes} {self.model(device)} L={number(l_um)}{unit} W={number(w_um)}{unit}"
        if self.junctions:
            # a lone finger's diffusion on each side, so that the drain and source carry junction capacitance
            area = number(w_um * self.diffusion_um)
            perimeter = number(2 * (w_um + self.diffusion_um))
            line += f" ad={area} as={area} pd={perimeter} ps={perimeter}"
        return line

    def vector(self, instance, device, parameter):
        letter = self.device_letter
        return f"@{letter}.{instance.lower()}.{letter}{self.model(device).lower()}[{parameter}]"


# each figure is a signed sum of the model's own operating-point outputs. The models report overlap
# and junction capacitance apart from the intrinsic part, and BSIM4 reports cgd as dQg/dVd.
KITS = {
    "sky130": Kit(
        name="sky130",
        signoff_name="sky130",
        folder="sky130A",
        prefix="sky130_fd_pr__",
        common_mode=0.9,
        finger_width_um=1.0,
        diffusion_um=0.29,
        gate_capacitance_ff_um2=8.0,
        limits="signoff/comparator_sky130.limits.toml",
        library="libs.tech/combined/sky130.lib.spice",
        section="{process}",
        mismatch_section="{process}_mm",
        init=("set ngbehavior=hsa", "set ng_nomodcheck"),
        length_unit="",
        junctions=True,
        device_letter="m",
        operating_point={
            "id": (("+", "id"),),
            "gm": (("+", "gm"),),
            "gds": (("+", "gds"),),
            "gmbs": (("+", "gmbs"),),
            "vth": (("+", "vth"),),
            "cgg": (("+", "cgg"), ("+", "cgso"), ("+", "cgdo"), ("+", "cgbo")),
            "cgd": (("+", "cgdo"), ("-", "cgd")),
            "cdd": (("+", "cdd"), ("+", "cgdo"), ("+", "capbd")),
        },
        lengths_um=(0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0),
        min_length_um={"nfet_01v8": 0.15, "pfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35},
        min_width_um={"nfet_01v8": 0.42, "pfet_01v8": 0.42, "nfet_01v8_lvt": 0.42, "pfet_01v8_lvt": 0.42},
        resistors=("res_xhigh_po_0p35", "res_xhigh_po_0p69", "res_high_po_0p35", "res_high_po_0p69"),
        resistor_format="{name} {nodes} {model} L={l}",
        passive_lines=("* passives of the corner", ".include {kit}/libs.tech/combined/continuous/parameters_res_{res_param}.spice",
                       ".include {kit}/libs.tech/combined/rescap/res_{res}__cap_{cap}.spice",
                       ".include {kit}/libs.tech/combined/rescap/res_{res}__cap_{cap}__lin.spice"),
        res_names={"typical": "nom"},
        symbols="sky130_fd_pr",
        symbol_pins={"drain": "D", "gate": "G", "source": "S", "body": "B", "plus": "P", "minus": "M"},
        symbol_transistor="W={w} L={l} nf=1 mult=1 ad={area} as={area} pd={perimeter} ps={perimeter} model={model} spiceprefix=X",
        symbol_resistor="L={l} mult=1 model={model} spiceprefix=X",
    ),
    "sg13g2": Kit(
        name="sg13g2",
        signoff_name="ihp-sg13g2",
        folder="ihp-sg13g2",
        prefix="",
        common_mode=0.6,
        finger_width_um=1.0,
        diffusion_um=0.34,
        gate_capacitance_ff_um2=12.9,
        limits="signoff/comparator_sg13g2.limits.toml",
        library="libs.tech/ngspice/models/cornerMOSlv.lib",
        section="mos_{process}",
        mismatch_section="mos_{process}_mismatch",
        init=tuple(f"osdi '{{kit}}/libs.tech/ngspice/osdi/{model}.osdi'"
                   for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")),
        length_unit="u",
        junctions=False,
        device_letter="n",
        operating_point={
            "id": (("+", "ids"),),
            "gm": (("+", "gm"),),
            "gds": (("+", "gds"),),
            "gmbs": (("+", "gmb"),),
            "vth": (("+", "vth"),),
            "cgg": (("+", "cgg"), ("+", "cgsol"), ("+", "cgdol")),
            "cgd": (("+", "cgd"), ("+", "cgdol")),
            "cdd": (("+", "cdd"), ("+", "cgdol"), ("+", "cjd")),
        },
        lengths_um=(0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0),
        min_length_um={"sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13},
        min_width_um={"sg13_lv_nmos": 0.15, "sg13_lv_pmos": 0.15},
        resistors=("rppd", "rhigh"),
        resistor_format="{name} {nodes} {model} w=0.5e-6 l={l}e-6",
        passive_lines=("* passives of the corner",
                       ".lib {kit}/libs.tech/ngspice/models/cornerRES.lib res_{res_param}"),
        res_names={"typical": "typ"},
        symbols="sg13g2_pr",
        # the resistor symbols have no body pin; the body is an attribute
        symbol_pins={"drain": "D", "gate": "G", "source": "S", "body": "B", "plus": "P", "minus": "M"},
        symbol_transistor="w={w}u l={l}u ng=1 m=1 model={model} spiceprefix=X",
        symbol_resistor="w=0.5e-6 l={l}e-6 m=1 b=0 body={body} model={model} spiceprefix=X",
    ),
}


def kit(name):
    names = {entry.signoff_name: key for key, entry in KITS.items()}
    if name not in KITS and name not in names:
        raise KitError(f"unknown kit {name!r}: this machine has {', '.join(KITS)}")
    found = KITS[names.get(name, name)]
    if not found.root.is_dir():
        raise KitError(f"kit {name} is not installed: {found.root} does not exist")
    return found
