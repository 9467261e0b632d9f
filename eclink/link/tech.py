# Wire resistance and capacitance from the technology LEF

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..errors import EclinkError


class TechError(EclinkError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    width_um: float
    ohms_per_square: float
    cap_per_square_pf: float
    edge_cap_pf_per_um: float

    def resistance(self, width_um=None):
        """Ohm per um: RPERSQ / width."""
        return self.ohms_per_square / (width_um or self.width_um)

    def capacitance(self, width_um=None):
        """F per um: CPERSQDIST * width + 2 * EDGECAPACITANCE (LEF values in pF)."""
        width = width_um or self.width_um
        return (self.cap_per_square_pf * width + 2 * self.edge_cap_pf_per_um) * 1e-12


@lru_cache(maxsize=None)
def routing_layers(path):
    """Routing layers of a technology LEF, with their minimum width and RC values."""
    path = Path(path)
    if not path.exists():
        raise TechError(f"technology LEF {path} does not exist")
    layers = {}
    current = None
    values = {}
    in_definitions = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue

        # Skip property definitions, whose lines also start with LAYER
        if words[0] == "PROPERTYDEFINITIONS":
            in_definitions = True
            continue
        if in_definitions:
            in_definitions = words[:2] != ["END", "PROPERTYDEFINITIONS"]
            continue

        if words[0] == "LAYER" and len(words) == 2 and current is None:
            current, values = words[1], {"line": number}
            continue
        if current is None:
            continue
        if words[0] == "END" and len(words) >= 2 and words[1] == current:
            if values.get("type") == "ROUTING":
                missing = [key for key in ("width", "rpersq", "cpersq", "edge") if key not in values]
                if missing:
                    raise TechError(f"{path}:{values['line']}: layer {current} lacks {', '.join(missing)}")
                layers[current] = Layer(current, values["width"], values["rpersq"], values["cpersq"], values["edge"])
            current = None
            continue
        try:
            if words[0] == "TYPE":
                values["type"] = words[1]
            elif words[0] == "WIDTH" and len(words) >= 2 and "width" not in values and re.match(r"^[\d.]+$", words[1]):
                values["width"] = float(words[1])
            elif words[:2] == ["RESISTANCE", "RPERSQ"]:
                values["rpersq"] = float(words[2])
            elif words[:2] == ["CAPACITANCE", "CPERSQDIST"]:
                values["cpersq"] = float(words[2])
            elif words[0] == "EDGECAPACITANCE":
                values["edge"] = float(words[1])
        except (IndexError, ValueError):
            raise TechError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if current is not None:
        raise TechError(f"{path}: layer {current} has no END")
    if not layers:
        raise TechError(f"{path}: no routing layer")
    return layers


def layer(path, name):
    layers = routing_layers(str(path))
    if name not in layers:
        raise TechError(f"unknown routing layer {name} (known: {', '.join(sorted(layers))})")
    return layers[name]
