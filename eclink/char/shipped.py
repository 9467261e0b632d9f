# Kit Liberty header and cell attributes

import re
from pathlib import Path

from ..errors import EclinkError
from ..liberty import LibertyError, parse_text
from ..liberty.model import NUMBER_RE
from .thresholds import NAMES as THRESHOLD_NAMES
from .thresholds import Thresholds

# Header attributes copied into every library that eclink writes
COPIED_SIMPLE = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_operating_conditions",
    "default_max_transition",
    "in_place_swap_mode",
) + THRESHOLD_NAMES

COPIED_COMPLEX = ("technology", "capacitive_load_unit", "voltage_map")

CELL_START = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', re.MULTILINE)


class HeaderError(EclinkError):
    pass


def cell_spans(text):
    """Start and end offsets of each top-level cell group, by brace count."""
    spans = {}
    for match in CELL_START.finditer(text):
        depth = 0
        position = match.end() - 1
        while position < len(text):
            character = text[position]
            if character == "{":
                depth += 1
            elif character == "}":
                depth -= 1
                if depth == 0:
                    break
            elif character == '"':
                position = text.index('"', position + 1)
            elif text.startswith("/*", position):
                position = text.index("*/", position) + 1
            position += 1
        spans[match.group(1)] = (match.start(), position + 1)
    return spans


class ShippedLibrary:
    """The header and the cell attributes of a kit Liberty file; never its table values."""

    def __init__(self, path, cells=()):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise HeaderError(f"{self.path}: cannot be read ({error})") from None

        first = CELL_START.search(text)
        header_end = first.start() if first else len(text.rstrip().rstrip("}"))
        spans = cell_spans(text) if cells else {}
        missing = [cell for cell in cells if cell not in spans]
        if missing:
            raise HeaderError(f"{self.path}: no cell {', '.join(missing)}")

        # Parse the header with only the cells asked for
        pieces = [text[:header_end]] + [text[spans[cell][0]:spans[cell][1]] + "\n" for cell in cells]
        try:
            self.library = parse_text("".join(pieces) + "}\n", filename=str(self.path))
        except LibertyError as error:
            raise HeaderError(str(error)) from None
        if self.library.kind != "library":
            raise HeaderError(f"{self.path}: the top group is {self.library.kind}, not library")

        # Check the threshold numbers here, where their lines are known
        for name in THRESHOLD_NAMES:
            attribute = self.library.attribute(name)
            if attribute is not None and not NUMBER_RE.fullmatch(attribute.text.strip()):
                raise HeaderError(f"{attribute.where()}: {name} is not a number ({attribute.text!r})")

        values = {name: self.library.attr(name) for name in THRESHOLD_NAMES}
        self.thresholds = Thresholds.from_attributes(values, source=str(self.path))
        self.operating = self._operating_conditions()

    def _operating_conditions(self):
        name = self.library.attr("default_operating_conditions")
        groups = self.library.groups("operating_conditions")
        chosen = [group for group in groups if group.name == name] or groups
        if not chosen:
            raise HeaderError(f"{self.path}: no operating_conditions group")
        group = chosen[0]
        try:
            return {
                "name": group.name,
                "voltage": float(group.attr("voltage")),
                "temperature": float(group.attr("temperature")),
                "process": float(group.attr("process")),
            }
        except (TypeError, ValueError):
            raise HeaderError(f"{self.path}:{group.line}: operating_conditions lacks voltage, temperature or process") from None

    @property
    def vdd(self):
        return self.operating["voltage"]

    def copied_header(self):
        """Header items to copy, in the kit's order: (kind, name, item)."""
        items = []
        for item in self.library.items:
            name = getattr(item, "name", None)
            kind = getattr(item, "kind", None)
            if kind == "operating_conditions":
                items.append(item)
            elif name in COPIED_SIMPLE or name in COPIED_COMPLEX:
                items.append(item)
        return items

    def cell(self, name):
        group = self.library.group("cell", name)
        if group is None:
            raise HeaderError(f"{self.path}: no cell {name}")
        return group

    def arc_indices(self, cell, pin, related_pin, timing_type="combinational"):
        """index_1 and index_2 of the kit's cell_rise table of an arc."""
        pin_group = self.cell(cell).group("pin", pin)
        if pin_group is None:
            return None
        for timing in pin_group.groups("timing"):
            if timing.attr("related_pin") != related_pin:
                continue
            if (timing.attr("timing_type") or "combinational") != timing_type:
                continue
            table = timing.group("cell_rise") or timing.group("cell_fall")
            if table is None:
                continue
            index_1 = [item for item in table.attributes("index_1") if item.is_complex]
            index_2 = [item for item in table.attributes("index_2") if item.is_complex]
            if not index_1 or not index_2:
                continue
            return index_1[0].numbers()[0], index_2[0].numbers()[0]
        return None
