# PDK paths and kit data

import os
import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from .errors import KitError
from .models import pruned_library

# Kits that eclink knows how to read, by their folder under $PDK_ROOT. Paths
# are relative to the kit's root; {library} and {corner} are filled in.
KITS = {
    "sky130A": {
        "library": "sky130_fd_sc_hd",
        "prefix": "sky130_fd_sc_hd__",
        "models": "libs.tech/combined/sky130.lib.spice",
        "section": "{process}",
        "prune": True,
        # The load index of a three-state output in the kit's library counts that output's own capacitance
        "index_counts_output": True,
        "osdi": [],
        "magicrc": "libs.tech/magic/sky130A.magicrc",
        "layout": "libs.ref/{library}/mag",
        "spice": "libs.ref/{library}/spice/{library}.spice",
        "lef": "libs.ref/{library}/lef/{library}.lef",
        "tlef": "libs.ref/{library}/techlef/sky130_fd_sc_hd__nom.tlef",
        "liberty": "libs.ref/{library}/lib/{library}__{corner}.lib",
        "supplies": {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"},
        "power": "VPWR",
        "ground": "VGND",
        "corners": "sky130",
    },
    "ihp-sg13g2": {
        "library": "sg13g2_stdcell",
        "prefix": "sg13g2_",
        "models": "libs.tech/ngspice/models/cornerMOSlv.lib",
        "section": "mos_{process}",
        "prune": False,
        "index_counts_output": False,
        "osdi": ["libs.tech/ngspice/osdi/psp103.osdi"],
        "magicrc": "libs.tech/magic/ihp-sg13g2.magicrc",
        "layout": "libs.ref/{library}/gds/{library}.gds",
        "spice": "libs.ref/{library}/spice/{library}.spice",
        "lef": "libs.ref/{library}/lef/{library}.lef",
        "tlef": "libs.ref/{library}/lef/sg13g2_tech.lef",
        "liberty": "libs.ref/{library}/lib/{library}_{corner}.lib",
        "supplies": {"VDD": "vdd", "VSS": "0"},
        "power": "VDD",
        "ground": "VSS",
        "corners": "ihp",
    },
}

# Corner names of each kit family: process, temperature and supply
CORNER_PATTERNS = {
    "sky130": re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$"),
    "ihp": re.compile(r"^(typ|slow|fast)_(\d+)p(\d+)V_(m?)(\d+)C$"),
}
IHP_PROCESS = {"typ": "tt", "slow": "ss", "fast": "ff"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float

    @classmethod
    def parse(cls, name):
        match = CORNER_PATTERNS["sky130"].match(name)
        if match:
            process, negative, temp, volts, hundredths = match.groups()
            temp = -float(temp) if negative else float(temp)
            return cls(name, process, temp, float(f"{volts}.{hundredths}"))
        match = CORNER_PATTERNS["ihp"].match(name)
        if match:
            process, volts, hundredths, negative, temp = match.groups()
            temp = -float(temp) if negative else float(temp)
            return cls(name, IHP_PROCESS[process], temp, float(f"{volts}.{hundredths}"))
        raise KitError(f"corner {name!r} is not of the form tt_025C_1v80 or typ_1p20V_25C")


@dataclass(frozen=True)
class Models:
    """The device models of a kit: library file, section of a process, and compiled Verilog-A.

    With pruned (kit root, cell netlist), a deck reads a copy of its section
    without the subcircuits that no cell uses.
    """
    path: Path
    section_pattern: str
    osdi: tuple = ()
    pruned: tuple = None

    def __str__(self):
        return str(self.path)

    def __fspath__(self):
        return str(self.path)

    def section(self, process):
        return self.section_pattern.format(process=process)

    # Load only the subcircuits that the library's cells use: the whole sky130
    # library takes about 10 s to read, most of a short deck's run
    def library(self, process):
        if self.pruned is None:
            return self.path
        root, netlist = self.pruned
        return pruned_library(self.path, root, netlist, self.section(process))

    def control_lines(self):
        """Lines for the top of a deck's control block, which load each OSDI file before the netlist."""
        return "\n".join(f"pre_osdi {path}" for path in self.osdi)


def model_values(corner, models):
    """Template values of a deck's models: file, section and OSDI lines; a bare path is a kit without OSDI."""
    if isinstance(models, Models):
        return {"models": str(models.library(corner.process)), "process": models.section(corner.process),
                "osdi": models.control_lines()}
    return {"models": str(models), "process": corner.process, "osdi": ""}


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
        self.settings = settings
        self.library = settings["library"]
        self.prefix = settings["prefix"]
        self.models = self.path("models")
        self.osdi = tuple(self.root / item for item in settings["osdi"])
        self.magicrc = self.path("magicrc")
        self.layout_path = self.path("layout")
        self.mag_dir = self.layout_path if self.layout_path.suffix != ".gds" else None
        self.gds = self.layout_path if self.layout_path.suffix == ".gds" else None
        self.spice = self.path("spice")
        self.lef = self.path("lef")
        self.tlef = self.path("tlef")
        self.supplies = dict(settings["supplies"])
        self.power = settings["power"]
        self.ground = settings["ground"]
        for path in (self.models, self.magicrc, self.spice, self.lef, self.layout_path, *self.osdi):
            if not path.exists():
                raise KitError(f"kit {name} is incomplete: {path} is missing")

    def path(self, key, corner=None):
        return self.root / self.settings[key].format(library=self.library, corner=corner)

    @property
    def spice_models(self):
        pruned = (self.root, self.spice) if self.settings["prune"] else None
        return Models(self.models, self.settings["section"], self.osdi, pruned)

    def model_values(self, corner):
        """Template values of a deck's models at a corner."""
        return model_values(corner, self.spice_models)

    def corner(self, name):
        """A corner of this kit's own naming."""
        corner = Corner.parse(name)
        if not CORNER_PATTERNS[self.settings["corners"]].match(name):
            raise KitError(f"corner {name} is not named as the corners of kit {self.name}")
        return corner

    def liberty(self, corner):
        path = self.path("liberty", corner=corner)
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
        """The cell's Magic layout, or the kit's GDS that holds it."""
        name = self.full_name(cell)
        if self.gds is not None:
            if name not in self.gds_cells:
                raise KitError(f"cell {cell} has no layout in kit {self.name} ({self.gds})")
            return self.gds
        path = self.mag_dir / f"{name}.mag"
        if not path.exists():
            raise KitError(f"cell {cell} has no layout in kit {self.name} ({path})")
        return path

    # Read the structure names of the GDS once
    @cached_property
    def gds_cells(self):
        return set(gds_structures(self.gds))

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


def gds_structures(path):
    """Names of the structures of a GDS file, from its BGNSTR and STRNAME records."""
    names = []
    data = Path(path).read_bytes()
    position = 0
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        record = data[position + 2]
        if length < 4:
            raise KitError(f"{path}: GDS record of length {length} at byte {position}")
        if record == 0x06:
            names.append(data[position + 4:position + length].rstrip(b"\0").decode("ascii", "replace"))
        if record == 0x04:
            break
        position += length
    return names
