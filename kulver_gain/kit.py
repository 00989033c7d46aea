# ------------------------------------------------------------------------------
# kit.py     process kit data for the layout primitives
# ------------------------------------------------------------------------------

import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    grid_nm: int
    devices: dict = field(default_factory=dict)
    min_width_um: dict = field(default_factory=dict)
    min_length_um: dict = field(default_factory=dict)
    max_width_um: dict = field(default_factory=dict)

    @property
    def magic_rc(self):
        return self.root / "libs.tech" / "magic" / "sky130A.magicrc"

    @property
    def spice_lib(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    def device(self, role):
        if role not in self.devices:
            raise KitError(f"kit {self.name} has no device for role '{role}'")
        return self.devices[role]

    def on_grid(self, value_um):
        steps = round(value_um * 1000 / self.grid_nm)
        return abs(steps * self.grid_nm - value_um * 1000) < 1e-6


# ------------------------------------------------------------------------------
# Known kits
# ------------------------------------------------------------------------------

def _sky130():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    return Kit(
        name="sky130",
        root=root,
        grid_nm=5,
        devices={
            "nmos": "sky130_fd_pr__nfet_01v8",
            "pmos": "sky130_fd_pr__pfet_01v8",
            "resistor": "sky130_fd_pr__res_high_po_1p41",
            "mim": "sky130_fd_pr__cap_mim_m3_1",
        },
        min_width_um={
            "sky130_fd_pr__nfet_01v8": 0.42,
            "sky130_fd_pr__pfet_01v8": 0.42,
            "sky130_fd_pr__res_high_po_1p41": 1.41,
            "sky130_fd_pr__cap_mim_m3_1": 2.0,
        },
        min_length_um={
            "sky130_fd_pr__nfet_01v8": 0.15,
            "sky130_fd_pr__pfet_01v8": 0.15,
            "sky130_fd_pr__res_high_po_1p41": 0.50,
            "sky130_fd_pr__cap_mim_m3_1": 2.0,
        },
        # Magic's generator cuts a larger MiM side back to 30 um and goes on
        max_width_um={
            "sky130_fd_pr__cap_mim_m3_1": 30.0,
        },
    )


KITS = {"sky130": _sky130}


def load_kit(name="sky130"):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}' (known: {known})")
    kit = KITS[name]()
    if not kit.magic_rc.is_file():
        raise KitError(f"kit {name}: Magic rc file missing at {kit.magic_rc}")
    return kit
