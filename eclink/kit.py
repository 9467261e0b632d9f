# PDK paths and kit data

import os
import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from .errors import KitError

# Kits that eclink knows how to read, by their folder under $PDK_ROOT
KITS = {
    "sky130A": {
        "library": "sky130_fd_sc_hd",
        "models": "libs.tech/combined/sky130.lib.spice",
        "magicrc": "libs.tech/magic/sky130A.magicrc",
        "tlef": "sky130_fd_sc_hd__nom.tlef",
    },
}

CORNER_PATTERN = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float

    @classmethod
    def parse(cls, name):
        match = CORNER_PATTERN.match(name)
        if not match:
            raise KitError(f"corner {name!r} is not of the form tt_025C_1v80")
        process, negative, temp, volts, hundredths = match.groups()
        temp = -float(temp) if negative else float(temp)
        vdd = float(f"{volts}.{hundredths}")
        return cls(name, process, temp, vdd)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


class Kit:
    def __init__(self, name="sky130A", root=None):
        if name not in KITS:
            raise KitError(f"kit {name} is not known to eclink (known: {', '.join(KITS)})")
        self.name = name
        self.root = Path(root) if root else pdk_root() / name
        if not self.root.is_dir():
            raise KitError(f"kit {name} is not installed: {self.root} does not exist")
        settings = KITS[name]
        self.library = settings["library"]
        self.prefix = self.library + "__"
        self.models = self.root / settings["models"]
        self.magicrc = self.root / settings["magicrc"]
        reference = self.root / "libs.ref" / self.library
        self.mag_dir = reference / "mag"
        self.spice = reference / "spice" / f"{self.library}.spice"
        self.lef = reference / "lef" / f"{self.library}.lef"
        self.tlef = reference / "techlef" / settings["tlef"]
        self.lib_dir = reference / "lib"
        for path in (self.models, self.magicrc, self.spice, self.lef):
            if not path.exists():
                raise KitError(f"kit {name} is incomplete: {path} is missing")

    def liberty(self, corner):
        path = self.lib_dir / f"{self.library}__{corner}.lib"
        if not path.exists():
            raise KitError(f"kit {self.name} ships no Liberty for corner {corner} ({path})")
        return path

    # Read subcircuit headers once
    @cached_property
    def subcircuits(self):
        ports = {}
        lines = self.spice.read_text().splitlines()
        for index, line in enumerate(lines):
            if not line.lower().startswith(".subckt"):
                continue
            words = line.split()
            follow = index + 1
            while follow < len(lines) and lines[follow].startswith("+"):
                words += lines[follow][1:].split()
                follow += 1
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
        return ports

    def full_name(self, cell):
        name = cell if cell.startswith(self.prefix) else self.prefix + cell
        if name not in self.subcircuits:
            raise KitError(f"cell {cell} is not in kit {self.name} ({self.library})")
        return name

    def short_name(self, cell):
        return cell[len(self.prefix):] if cell.startswith(self.prefix) else cell

    def ports(self, cell):
        return list(self.subcircuits[self.full_name(cell)])

    def layout(self, cell):
        path = self.mag_dir / f"{self.full_name(cell)}.mag"
        if not path.exists():
            raise KitError(f"cell {cell} has no layout in kit {self.name} ({path})")
        return path

    # Read macro sizes from the cell LEF
    @cached_property
    def macro_sizes(self):
        sizes = {}
        macro = None
        for line in self.lef.read_text().splitlines():
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1]
            elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                sizes[macro] = (float(words[1]), float(words[3]))
                macro = None
        return sizes

    def area(self, cell):
        name = self.full_name(cell)
        if name not in self.macro_sizes:
            raise KitError(f"cell {cell} has no SIZE in {self.lef}")
        width, height = self.macro_sizes[name]
        return width * height
