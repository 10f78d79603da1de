import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    folder: str
    prefix: str
    supply: float
    common_mode: float
    finger_width_um: float
    diffusion_um: float
    min_length_um: dict = field(default_factory=dict)
    min_width_um: dict = field(default_factory=dict)
    resistors: tuple = ()

    @property
    def root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), self.folder)

    @property
    def devices(self):
        return tuple(self.min_length_um)

    def model(self, device):
        if device not in self.min_length_um and device not in self.resistors:
            raise KitError(f"{self.name} has no device {device}; it has {', '.join(self.devices + self.resistors)}")
        return self.prefix + device


KITS = {
    "sky130": Kit(
        name="sky130",
        folder="sky130A",
        prefix="sky130_fd_pr__",
        supply=1.8,
        common_mode=0.9,
        finger_width_um=1.0,
        diffusion_um=0.29,
        min_length_um={"nfet_01v8": 0.15, "pfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35},
        min_width_um={"nfet_01v8": 0.42, "pfet_01v8": 0.42, "nfet_01v8_lvt": 0.42, "pfet_01v8_lvt": 0.42},
        resistors=("res_xhigh_po_0p35", "res_xhigh_po_0p69", "res_high_po_0p35", "res_high_po_0p69"),
    ),
    "sg13g2": Kit(
        name="sg13g2",
        folder="ihp-sg13g2",
        prefix="",
        supply=1.2,
        common_mode=0.6,
        finger_width_um=1.0,
        diffusion_um=0.34,
        min_length_um={"sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13},
        min_width_um={"sg13_lv_nmos": 0.15, "sg13_lv_pmos": 0.15},
        resistors=("rppd", "rhigh"),
    ),
}


def kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: this machine has {', '.join(KITS)}")
    found = KITS[name]
    if not found.root.is_dir():
        raise KitError(f"kit {name} is not installed: {found.root} does not exist")
    return found
