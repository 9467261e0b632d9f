# Current-source delay of a link

from pathlib import Path

from ..errors import EclinkError
from ..liberty import parse_file
from .csm import CurrentSourceDriver, arc_setup, fit_cout, nearest_loads, output_share, settled_run
from .model import DRIVER_NODE, link_network
from .solver import solve

EDGES = ("rise", "fall")


class EvaluateError(EclinkError):
    pass


def receiver_capacitance(library, cell_name, pin_name, edge):
    """Receiver pin capacitance in F for the pin's own edge, from the library."""
    library = library if hasattr(library, "groups") else parse_file(library)
    cells = [cell for cell in library.groups("cell") if cell.name == cell_name or cell.name.endswith(f"__{cell_name}")]
    if len(cells) != 1:
        raise EvaluateError(f"receiver cell {cell_name} is not in the library")
    pin = cells[0].group("pin", pin_name)
    if pin is None:
        raise EvaluateError(f"receiver {cell_name} has no pin {pin_name}")
    if pin.attr("direction") != "input":
        raise EvaluateError(f"receiver pin {cell_name}:{pin_name} is not an input")
    text = pin.attr(f"{edge}_capacitance") or pin.attr("capacitance")
    if text is None:
        raise EvaluateError(f"receiver pin {cell_name}:{pin_name} has no capacitance")
    return float(text) * 1e-12


class DriverCache:
    """One held-output run a driver arc and slew, shared by every link that uses it."""

    def __init__(self, library, kit, netlist_dir="build/extracted", run_root="build/run"):
        self.library = library
        self.kit = kit
        self.netlist_dir = netlist_dir
        self.run_root = Path(run_root)
        self.entries = {}

    def get(self, cell, arc, slew_ns):
        key = (cell, arc, round(slew_ns, 9))
        if key not in self.entries:
            setup = arc_setup(self.library, self.kit, cell, arc, self.netlist_dir)
            folder = self.run_root / f"link_csm_{setup.short}_{setup.related}_{setup.pin}_{slew_ns:g}"
            self.entries[key] = (setup, settled_run(setup, self.kit, slew_ns, folder))
        return self.entries[key]


def csm_delay(link, library, cache, edge):
    """Input 50% to receiver pin 50% in seconds, for the receiver pin's edge."""
    setup, tables = cache.get(link.driver, link.arc, link.slew_ns)
    receiver = receiver_capacitance(library, link.receiver, link.receiver_pin, edge)

    # Fit Cout at the lumped loads around the link's whole load
    total_pf = (link.total_capacitance + receiver) * 1e12
    delays = setup.tables[edge]
    if not delays.index_2[0] <= total_pf <= delays.index_2[-1]:
        raise EvaluateError(
            f"{setup.cell} {link.arc}: the link load {total_pf:.4g} pF lies outside the table's loads "
            f"{delays.index_2[0]:g} to {delays.index_2[-1]:g} pF"
        )
    references = {load: delays.lookup(link.slew_ns, load) for load in nearest_loads(delays.index_2, total_pf)}
    share = output_share(setup.thresholds, edge)
    fit = fit_cout(tables[edge], references, share)

    # Solve the link's RC network driven by the table current
    network, probe = link_network(link, receiver)
    driver = CurrentSourceDriver({edge: tables[edge]}, {edge: fit.cout})
    return solve(network, driver, edge, probe, driver_node=DRIVER_NODE, threshold=share)


def csm_delays(link, library, cache):
    return {edge: csm_delay(link, library, cache, edge) for edge in EDGES}
