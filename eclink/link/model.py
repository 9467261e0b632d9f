# Link description and its RC network

from dataclasses import dataclass, field

from ..errors import EclinkError
from ..units import bare, spice_quantity
from .driver import EDGES, delay_table, find_cell, find_timing
from .solver import RCNetwork
from .tech import layer

# Pi segments a wire, in the solver, the SPEF and the ngspice deck
SEGMENTS = 20

DRIVER_NODE = "drv"
JUNCTION_NODE = "j"
RECEIVER_NODE = "rcv"


class LinkError(EclinkError):
    pass


@dataclass(frozen=True)
class Wire:
    layer: str
    length_um: float
    width_um: float
    ohms_per_um: float
    farads_per_um: float

    @property
    def resistance(self):
        return self.ohms_per_um * self.length_um

    @property
    def capacitance(self):
        return self.farads_per_um * self.length_um

    def text(self):
        return f"{self.layer}:{self.length_um:g}u:{self.width_um:g}u"


@dataclass(frozen=True)
class Link:
    driver: str
    arc: str
    tx: Wire
    lump_f: float
    rx: Wire
    receiver: str
    receiver_pin: str
    slew_ns: float = 0.1
    tied: dict = field(default_factory=dict, compare=False)

    @property
    def wire_resistance(self):
        return self.tx.resistance + self.rx.resistance

    @property
    def total_capacitance(self):
        """Wire and lump capacitance, without the receiver pin, in F."""
        return self.tx.capacitance + self.rx.capacitance + self.lump_f


def parse_wire(text, tlef):
    """LAYER:LENGTH[:WIDTH], lengths in metres with SPICE suffixes (met2:400u, met2:400u:0.28u).

    A bare number is refused, because it would be read as metres.
    """
    parts = str(text).strip().split(":")
    if len(parts) not in (2, 3) or not parts[0]:
        raise LinkError(f"wire {text!r} is not LAYER:LENGTH or LAYER:LENGTH:WIDTH")
    routing = layer(tlef, parts[0])
    example = ":".join([parts[0]] + [part.strip() + ("u" if bare(part) else "") for part in parts[1:]])
    try:
        length_um = spice_quantity(parts[1], "m", example) * 1e6
        width_um = spice_quantity(parts[2], "m", example) * 1e6 if len(parts) == 3 else routing.width_um
    except EclinkError as error:
        raise LinkError(f"wire {text!r}: {error}") from None
    if length_um < 0:
        raise LinkError(f"wire {text!r}: the length is negative")
    if width_um < routing.width_um * (1 - 1e-9):
        raise LinkError(f"wire {text!r}: {width_um:g} um is below the minimum width {routing.width_um:g} um")
    return Wire(parts[0], length_um, width_um, routing.resistance(width_um), routing.capacitance(width_um))


def no_wire(tlef, name="met2"):
    return parse_wire(f"{name}:0u", tlef)


def parse_lump(text):
    """Lumped capacitance in F from a SPICE number with its suffix (50f); a bare number is refused."""
    try:
        value = spice_quantity(text, "F", f"{str(text).strip()}f")
    except EclinkError as error:
        raise LinkError(f"lump {error}") from None
    if value < 0:
        raise LinkError(f"lump {text!r} is negative")
    return value


def check_link_range(link, library, given=None):
    """Refuse an input slew or a wire and lump load outside the driver's delay tables, before any model runs.

    given maps the wire and lump options to their text (--tx, --lump, --rx), which the error names.
    """
    cell = find_cell(library, link.driver)
    timing = find_timing(cell, link.arc)
    tables = [delay_table(library, cell, timing, link.arc, edge) for edge in EDGES]
    slews = (max(table.index_1[0] for table in tables), min(table.index_1[-1] for table in tables))
    loads = (max(table.index_2[0] for table in tables), min(table.index_2[-1] for table in tables))
    where = f"{cell.name} {link.arc}"
    if not slews[0] <= link.slew_ns <= slews[1]:
        raise LinkError(f"--slew {link.slew_ns:g} ns is outside the slew index of {where} "
                        f"({slews[0]:g} to {slews[1]:g} ns)")

    # Check the wires and the lump alone, because the receiver pin adds to them inside the model
    total_pf = link.total_capacitance * 1e12
    if not total_pf <= loads[1]:
        named = ", ".join(f"{option} {text}" for option, text in (given or {}).items() if text is not None)
        raise LinkError(f"{named or 'link'}: the wires and the lump total {total_pf:g} pF, above the load index of "
                        f"{where} ({loads[0]:g} to {loads[1]:g} pF)")


def add_wire(network, wire, start, end, segments=SEGMENTS, prefix="w"):
    """Pi segments of one wire from start to end; returns the inner node names."""
    if wire.length_um == 0:
        return []
    nodes = [start] + [f"{prefix}{index}" for index in range(1, segments)] + [end]
    resistance = wire.resistance / segments
    capacitance = wire.capacitance / segments
    for index in range(segments):
        network.add_resistor(nodes[index], nodes[index + 1], resistance)
        network.add_capacitor(nodes[index], capacitance / 2)
        network.add_capacitor(nodes[index + 1], capacitance / 2)
    return nodes[1:-1]


def link_network(link, receiver_cap_f, segments=SEGMENTS):
    """The link as an RC network: returns the network and the receiver node name.

    A wire of zero length joins its two ends, so the lump then sits on the
    driver or the receiver node.
    """
    network = RCNetwork()
    junction = JUNCTION_NODE if link.tx.length_um > 0 else DRIVER_NODE
    receiver = RECEIVER_NODE if link.rx.length_um > 0 else junction
    add_wire(network, link.tx, DRIVER_NODE, junction, segments, prefix="tx")
    add_wire(network, link.rx, junction, receiver, segments, prefix="rx")
    network.add_capacitor(junction, link.lump_f)
    network.add_capacitor(receiver, receiver_cap_f)
    network.add_capacitor(DRIVER_NODE, 0.0)
    return network, receiver
