# OpenSTA anchor of a link

from dataclasses import replace
from pathlib import Path

from ..errors import EclinkError
from .path import (EDGES, RECEIVER_INSTANCE, PathError, path_cells, report_sections, run_sta, section_rows,
                    write_sta_inputs)

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "link.tcl"

# OpenSTA's own calculator first, then the two-pole one
CALCULATORS = ("default", "dmp_ceff_two_pole")

# The whole report of OpenSTA when it finds no path
NO_PATH = "No paths found."


class AnchorError(EclinkError):
    pass


class NoPathError(AnchorError):
    pass


def receiver_arrivals(text, receiver_pin):
    """Arrival in ns at the receiver pin for each of its edges, from the two reports of the link script."""
    try:
        sections = report_sections(text)
        arrivals = {}
        for edge in EDGES:
            if [line.strip() for _, line in sections[edge]] == [NO_PATH]:
                raise NoPathError(f"OpenSTA link report: no path through a {edge} at {receiver_pin}")
            rows, _ = section_rows(edge, sections[edge])
            found = [value for name, value in rows.items() if name.split(" ")[0] == receiver_pin]
            if len(found) != 1:
                raise PathError(f"the {edge} report has {len(found)} rows of {receiver_pin}, not one")
            seen, time = found[0]
            if seen != edge:
                raise PathError(f"the {edge} report passes {receiver_pin} with a {seen}")
            arrivals[edge] = time
    except PathError as error:
        raise AnchorError(f"OpenSTA link report: {error}") from None
    return arrivals


def sta_link_delays(link, kit, library_path, folder, states, netlist_dir="build/extracted", calculators=CALCULATORS):
    """OpenSTA's delay in s from the driver input to the receiver pin, for each calculator and receiver edge.

    states gives, for each receiver edge, the driver state at which that
    edge is timed, as the deck or the current-source delay names it
    ("A0&!A1", or "none" for a driver without side inputs). The driver's
    side inputs are tied to that state, so OpenSTA times the same circuit.
    The driver and receiver sit in the timed path's netlist with the link
    SPEF; each calculator's output is kept as sta_CALCULATOR.txt in folder,
    or, when the two edges take two states, in folder/stateN for state
    index N. A calculator other than the default that finds no path through
    a link with no wire resistance gives None (OpenSTA 3.1.0's
    dmp_ceff_two_pole does so on the zero-ohm resistor that joins the two
    pins); any other report without the path fails.
    """
    folder = Path(folder)
    missing = [edge for edge in EDGES if edge not in states]
    if missing:
        raise AnchorError(f"OpenSTA link: no driver state for the {' and '.join(missing)} edge")
    try:
        cells = path_cells(link, kit, library_path, netlist_dir)
        indices = {edge: cells.driver.state_index(states[edge]) for edge in EDGES}
    except EclinkError as error:
        raise AnchorError(f"OpenSTA link inputs: {error}") from None

    # Time each driver state once, with the edges that take it
    delays = {calculator: {} for calculator in calculators}
    chosen = sorted(set(indices.values()))
    for index in chosen:
        edges = [edge for edge in EDGES if indices[edge] == index]
        place = folder if len(chosen) == 1 else folder / f"state{index}"
        try:
            verilog, spef = write_sta_inputs(link, replace(cells, driver=cells.driver.for_state(index)), place)
        except EclinkError as error:
            raise AnchorError(f"OpenSTA link inputs: {error}") from None
        for calculator in calculators:
            arrivals = calculator_arrivals(link, library_path, verilog, spef, place, calculator)
            if arrivals is None:
                delays[calculator] = None
            elif delays[calculator] is not None:
                delays[calculator].update({edge: arrivals[edge] * 1e-9 for edge in edges})
    return delays


def calculator_arrivals(link, library_path, verilog, spef, place, calculator):
    """Arrivals in ns at the receiver pin with one calculator, or None where it may find no path."""
    pin = f"{RECEIVER_INSTANCE}/{link.receiver_pin}"
    try:
        text = run_sta(library_path, verilog, spef, link.slew_ns, script=SCRIPT,
                       extra={"ECLINK_DCALC": calculator, "ECLINK_RECEIVER_PIN": pin})
    except PathError as error:
        raise AnchorError(f"OpenSTA with the {calculator} calculator: {error}") from None
    report = place / f"sta_{calculator}.txt"
    report.write_text(text)
    try:
        return receiver_arrivals(text, pin)
    except NoPathError as error:
        if calculator == CALCULATORS[0] or link.wire_resistance != 0:
            raise AnchorError(f"{report}: {error}") from None
        return None
    except AnchorError as error:
        raise AnchorError(f"{report}: {error}") from None
