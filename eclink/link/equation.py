# Equation (1) of the link

from dataclasses import dataclass
from functools import cache

from .coefficients import distributed_coefficient, lumped_coefficient
from .driver import EDGES, delay_table, driver_model, find_cell, find_timing, load_library
from .model import Link, LinkError

TERMS = ("lump", "driver", "cross", "distributed", "receiver_through_wire")

# Library units that the driver fit and the terms below take for granted
TIME_UNIT = "1ns"
LOAD_UNIT = (1.0, "pf")


class EquationError(LinkError):
    pass


@cache
def coefficients():
    return lumped_coefficient(), distributed_coefficient()


@dataclass(frozen=True)
class EquationResult:
    link: Link
    edge: str
    lump: float
    driver: float
    cross: float
    distributed: float
    receiver_through_wire: float
    total: float
    rdr_kohm: float
    cdr_pf: float
    crx_pf: float
    load_pf: float
    past: str = ""

    @property
    def terms(self):
        return {name: getattr(self, name) for name in TERMS}


# Library checks and receiver pin

def check_units(library):
    time_unit = library.attr("time_unit")
    if time_unit is None or time_unit.strip().lower() != TIME_UNIT:
        raise EquationError(f"{library.filename}: time_unit is {time_unit!r}, the equation needs {TIME_UNIT!r}")
    load_units = library.complex("capacitive_load_unit")
    try:
        load_unit = (float(load_units[0][0]), load_units[0][1].strip().lower())
    except (IndexError, ValueError):
        raise EquationError(f"{library.filename}: capacitive_load_unit is missing or unreadable") from None
    if load_unit != LOAD_UNIT:
        raise EquationError(f"{library.filename}: capacitive_load_unit is {load_unit}, the equation needs {LOAD_UNIT}")


def receiver_capacitance(library, cell_name, pin_name, edge):
    """Input capacitance in pF of the receiver pin for the edge it sees."""
    cell = find_cell(library, cell_name)
    pin = cell.group("pin", pin_name)
    if pin is None:
        raise EquationError(f"{cell.name} has no pin {pin_name}")
    if pin.attr("direction") != "input":
        raise EquationError(f"{cell.name} pin {pin_name} is not an input (direction {pin.attr('direction')})")
    name = f"{edge}_capacitance"
    text = pin.attr(name)
    if text is None:
        raise EquationError(f"{cell.name} pin {pin_name} has no {name}")
    try:
        value = float(text)
    except ValueError:
        raise EquationError(f"{cell.name} pin {pin_name} {name} {text!r} is not a number") from None
    if not value >= 0:
        raise EquationError(f"{cell.name} pin {pin_name} {name} {value:g} pF is negative")
    return value


def check_link(link):
    if not link.lump_f >= 0:
        raise EquationError(f"lump {link.lump_f:g} F must be zero or positive")
    for side, wire in (("tx", link.tx), ("rx", link.rx)):
        if not wire.length_um >= 0:
            raise EquationError(f"{side} wire {wire.text()} must have a length of zero or more")


# Terms

def delay_loads(library, cell_name, arc_name, edge):
    """Load index of the arc's delay table for the output edge, in pF."""
    cell = find_cell(library, cell_name)
    timing = find_timing(cell, arc_name)
    return delay_table(library, cell, timing, arc_name, edge).index_2


def evaluate(link, library_path, edge):
    """The 50% delay of the link by equation (1) for a rising or falling receiver pin."""
    if edge not in EDGES:
        raise EquationError(f"edge {edge!r} is neither rise nor fall")
    check_link(link)
    library = load_library(library_path)
    check_units(library)
    crx_pf = receiver_capacitance(library, link.receiver, link.receiver_pin, edge)

    # Fit the driver at the whole load it sees
    tx, rx = link.tx, link.rx
    load_pf = (tx.capacitance + rx.capacitance + link.lump_f) * 1e12 + crx_pf

    # The wire does not invert, so the driver output edge is the receiver edge for every driver.
    # A load past the table's loads takes the window at the table's end, and says so.
    loads = delay_loads(library, link.driver, link.arc, edge)
    fitted_pf = min(max(load_pf, loads[0]), loads[-1])
    past = "" if fitted_pf == load_pf else (
        f"the whole load {load_pf:.4g} pF lies past the driver table's load {fitted_pf:g} pF, so Rdr and Cdr are "
        f"fitted at the table's end")
    model = driver_model(library, link.driver, link.arc, edge, fitted_pf, link.slew_ns)

    # Assemble the terms in ohms, farads and seconds
    a, b = coefficients()
    rdr = model.rdr_kohm * 1e3
    cdr = model.cdr_pf * 1e-12
    crx = crx_pf * 1e-12
    terms = {
        "lump": a * (rdr + tx.resistance) * link.lump_f,
        "driver": a * rdr * (tx.capacitance + rx.capacitance + crx + cdr),
        "cross": a * tx.resistance * rx.capacitance,
        "distributed": b * (tx.resistance * tx.capacitance + rx.resistance * rx.capacitance),
        "receiver_through_wire": a * (tx.resistance + rx.resistance) * crx,
    }
    return EquationResult(
        link=link, edge=edge, **terms, total=sum(terms.values()),
        rdr_kohm=model.rdr_kohm, cdr_pf=model.cdr_pf, crx_pf=crx_pf, load_pf=load_pf, past=past,
    )


def wire_resistance_ratio(link, rdr_kohm):
    """Wire resistance of both sides over the driver resistance."""
    if not rdr_kohm > 0:
        raise EquationError(f"Rdr {rdr_kohm:g} kohm is not positive")
    return link.wire_resistance / (rdr_kohm * 1e3)


# Report

def format_terms(result):
    link = result.link
    lines = [
        f"{link.driver} {link.arc} {link.tx.text()} {link.lump_f * 1e15:g}f {link.rx.text()} "
        f"{link.receiver}:{link.receiver_pin}, slew {link.slew_ns:g} ns, receiver {result.edge}",
        f"Rdr {result.rdr_kohm:.4f} kohm, Cdr {result.cdr_pf:.5f} pF, Crx {result.crx_pf:.6f} pF, "
        f"fitted at {result.load_pf:.5f} pF" + (f" ({result.past})" if result.past else ""),
    ]
    for name in TERMS:
        lines.append(f"{name:<22} {getattr(result, name) * 1e12:10.3f} ps")
    lines.append(f"{'total':<22} {result.total * 1e12:10.3f} ps")
    return "\n".join(lines)
