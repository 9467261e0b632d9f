# eclink link command

import tempfile
from pathlib import Path

from .. import bounds
from ..errors import EclinkError, ReportError
from ..kit import Corner
from ..outputs import check_file, check_folder, quiet
from ..units import library_value
from ..link.csm import load_library
from ..link.equation import evaluate, format_terms, wire_resistance_ratio
from ..link.evaluate import EDGES, DriverCache, EvaluateError, csm_link, input_pin, receiver_capacitance
from ..link.model import Link, no_wire, parse_lump, parse_wire
from ..link.reduce import format_reduced, reduced_delay
from .anchor import sta_link_delays


def first_arc(library, cell):
    """RELATED:PIN of the cell's first combinational timing arc."""
    group = next((item for item in library.groups("cell") if item.name == cell), None)
    if group is None:
        raise EclinkError(f"driver cell {cell} is not in the library")
    for pin in group.groups("pin"):
        for timing in pin.groups("timing"):
            if (timing.attr("timing_type") or "combinational") == "combinational":
                return f"{timing.attr('related_pin')}:{pin.name}"
    raise EclinkError(f"driver cell {cell} has no combinational arc")


def build_link(kit, library, driver, arc, tx, lump, rx, load, slew):
    if ":" not in load:
        raise EclinkError(f"load {load!r} is not CELL:PIN")
    receiver, pin = load.split(":", 1)
    driver = kit.full_name(driver)
    try:
        slew_ns = library_value(slew, 1e-9)
    except EclinkError as error:
        raise EclinkError(f"--slew: {error}") from None
    if not slew_ns > 0:
        raise EclinkError(f"--slew {slew!r} is not positive")
    tx_wire = parse_wire(tx, kit.tlef)
    rx_wire = no_wire(kit.tlef, tx_wire.layer) if rx is None else parse_wire(rx, kit.tlef)
    return Link(
        driver, arc or first_arc(library, driver), tx_wire, parse_lump(lump), rx_wire, kit.full_name(receiver), pin,
        slew_ns,
    )


def own_run_folder(root, name="link"):
    """A new folder under root for one run, so that two runs at once never share their decks and reports."""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{name}_", dir=root))


def link_command(kit, library_path, driver, arc, tx, lump, rx, load, slew, spef=None, deck_dir=None,
                 netlist_dir="build/extracted", run_root="build/run", progress=quiet):
    """The link report; an error after its first lines carries them, so that the command prints them first."""
    library = load_library(library_path)
    link = build_link(kit, library, driver, arc, tx, lump, rx, load, slew)

    # Check every output place before the first run
    if spef:
        check_file(spef, "SPEF file")
    if deck_dir:
        check_folder(deck_dir, "deck folder")
    check_folder(run_root, "run folder")
    run_root = own_run_folder(run_root)

    lines = [
        f"library: {library_path}",
        f"link: {link.driver} {link.arc}, tx {link.tx.text()}, lump {link.lump_f * 1e15:g} fF, "
        f"rx {link.rx.text()}, receiver {link.receiver}:{link.receiver_pin}, slew {link.slew_ns:g} ns",
        f"wire: tx {link.tx.resistance:.1f} ohm {link.tx.capacitance * 1e15:.2f} fF, "
        f"rx {link.rx.resistance:.1f} ohm {link.rx.capacitance * 1e15:.2f} fF",
        f"runs: {run_root}",
    ]
    try:
        report_lines(lines, link, kit, library, library_path, spef, deck_dir, netlist_dir, run_root, progress)
    except EclinkError as error:
        raise ReportError("\n".join(lines), error) from None
    except OSError as error:
        raise ReportError("\n".join(lines), f"{error.filename or 'link'}: {error.strerror}") from None
    return "\n".join(lines)


def max_transition(library, cell_name, pin_name):
    """max_transition of the receiver pin in ns, else the library's default_max_transition, else None."""
    _, pin = input_pin(library, cell_name, pin_name)
    text = pin.attr("max_transition") or library.attr("default_max_transition")
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise EvaluateError(f"receiver pin {cell_name}:{pin_name}: max_transition {text!r} is not a number") from None


def transition_check(link, edge, slew_ns, limit_ns):
    """One report line of the receiver pin's slew against its max_transition, with STA's slack and verdict."""
    where = f"max_transition {edge}: receiver pin {link.receiver}:{link.receiver_pin}"
    if limit_ns is None:
        return f"{where} slew {slew_ns:.4f} ns, no max_transition in the library"
    slack = limit_ns - slew_ns
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"{where} limit {limit_ns:.4f} ns, slew {slew_ns:.4f} ns, slack {slack:+.4f} ns ({verdict})"


def report_lines(lines, link, kit, library, library_path, spef, deck_dir, netlist_dir, run_root, progress):
    """Append the delays, the SPEF and the deck run to lines, one step at a time."""

    # Reduce the link: moments, pi model, effective capacitance and D2M
    progress("link: moments, pi model and effective capacitance")
    reduced = {edge: reduced_delay(link, library, edge) for edge in EDGES}

    def class_text(edge):
        shield = reduced[edge].shielding
        if bounds.inside_shield_class(shield):
            return f"shielding {shield:.3f}, inside its class"
        return f"shielding {shield:.3f}, OUTSIDE its class (below {bounds.SHIELD_CLASS:g}), not for sign-off"

    for edge in EDGES:
        item = reduced[edge]
        lines.append(
            f"reduced delay {edge}: {item.delay * 1e12:.2f} ps (table delay at the effective capacitance plus D2M), "
            + class_text(edge)
        )
        lines.append(format_reduced(item))

    # Evaluate equation (1) and mark its class
    progress("link: equation (1)")
    equations = {}
    for edge in EDGES:
        result = equations[edge] = evaluate(link, library, edge)
        ratio = wire_resistance_ratio(link, result.rdr_kohm)
        lines.append(f"equation (1) {edge}: {result.total * 1e12:.2f} ps, wire resistance {ratio:.2f} Rdr, "
                     + class_text(edge))
        lines.append(format_terms(result))

    # Solve the current-source delay, which is the judged one
    cache = DriverCache(library_path, kit, netlist_dir=netlist_dir, run_root=run_root, progress=progress)
    solved = {}
    for edge in EDGES:
        progress(f"link: solving the current-source delay, receiver pin {edge}")
        solved[edge] = csm_link(link, library, cache, edge)
    delays = {edge: solved[edge].delay for edge in EDGES}
    for edge in EDGES:
        item = solved[edge]
        lines.append(
            f"current-source delay {edge}: {item.delay * 1e12:.2f} ps, driver state {item.state}, receiver "
            f"{item.first_f * 1e15:.2f} fF then {item.second_f * 1e15:.2f} fF at its slew {item.receiver_slew_ns:.4f} ns"
            + (f" ({item.held})" if item.held else "")
        )

    # Check the receiver pin's slew against its max_transition, as STA does
    limit = max_transition(library, link.receiver, link.receiver_pin)
    for edge in EDGES:
        lines.append(transition_check(link, edge, solved[edge].receiver_slew_ns, limit))

    # Run the deck when asked, first, so that OpenSTA times each edge at the deck's driver state
    simulated = None
    if deck_dir:
        from ..link.deck import run_link_deck

        corner = Corner.parse(library.attr("default_operating_conditions"))
        simulated = run_link_deck(link, kit, library_path, corner, Path(deck_dir), netlist_dir=netlist_dir,
                                  progress=progress)
    states = {edge: simulated[f"state_{edge}"] if simulated else solved[edge].state for edge in EDGES}

    # Anchor on OpenSTA's own delay calculation of the link SPEF
    progress("link: OpenSTA on the link SPEF")
    anchored = sta_link_delays(link, kit, library_path, Path(run_root) / "link_sta", states, netlist_dir=netlist_dir)
    for edge in EDGES:
        shown = [f"{name} {values[edge] * 1e12:.2f} ps" if values else f"{name} finds no path"
                 for name, values in anchored.items()]
        lines.append(f"OpenSTA {edge}: {', '.join(shown)}, driver state {states[edge]}")

    if spef:
        from ..link.spef import write_spef

        progress(f"link: writing SPEF {spef}")
        crx = receiver_capacitance(library, link.receiver, link.receiver_pin, "rise")
        pin = link.arc.split(":", 1)[1]
        lines.append(f"SPEF: {write_spef(link, crx, spef, driver_pin=pin)}")
    if simulated:
        for edge in EDGES:
            reference = simulated[edge]
            models = [("current-source delay", delays[edge]), ("reduced", reduced[edge].delay),
                      ("equation (1)", equations[edge].total)]
            models += [(f"OpenSTA {name}", values[edge]) for name, values in anchored.items() if values]
            errors = ", ".join(f"{name} {100 * (value - reference) / reference:+.2f}%" for name, value in models)
            lines.append(
                f"ngspice deck {edge}: {reference * 1e12:.2f} ps at the slowest driver state "
                f"{simulated[f'state_{edge}']} ({errors})"
            )
