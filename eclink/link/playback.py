# Equation (1) played back in ngspice

from pathlib import Path

from ..char.jobs import format_number, single_ramp_points
from ..errors import EclinkError
from ..spice import run_deck, fill_template
from .deck import network_lines
from .driver import library_thresholds
from .equation import evaluate
from .model import link_network

DECKS = Path(__file__).parent / "decks"

# Time before the ramp, time constants to settle, and steps a time constant
LEAD_NS = 0.1
SETTLE_CONSTANTS = 10
STEPS_A_CONSTANT = 400


class PlaybackError(EclinkError):
    pass


def playback_equation(link, library, edge, corner, run_dir, rdr_scale=1.0, other_edge=False):
    """Delay in seconds of the linear driver of equation (1) driving the link's own RC network.

    rdr_scale and other_edge let a test play back a wrong driver, which must miss.
    Returns the playback delay and the equation (1) result that it is compared with.
    """
    result = evaluate(link, library, edge)
    model = evaluate(link, library, "fall" if edge == "rise" else "rise") if other_edge else result
    rdr_ohm = model.rdr_kohm * 1e3 * rdr_scale
    cdr_f = model.cdr_pf * 1e-12
    if rdr_ohm <= 0 or cdr_f < 0:
        raise PlaybackError(f"Rdr {rdr_ohm:g} ohm and Cdr {cdr_f:g} F cannot be played back")

    # Build the same network as the solver, with the receiver pin capacitance apart
    network, receiver_node = link_network(link, 0.0)
    crx_f = result.crx_pf * 1e-12
    thresholds = library_thresholds(library)
    vdd = corner.vdd
    rises = edge == "rise"
    ramp = thresholds.ramp_time(link.slew_ns, edge)
    total_f = cdr_f + link.total_capacitance + crx_f
    constant_ns = (rdr_ohm + link.wire_resistance) * total_f * 1e9
    stop = LEAD_NS + ramp + SETTLE_CONSTANTS * constant_ns
    step = min(ramp, constant_ns) / STEPS_A_CONSTANT

    deck = fill_template(DECKS / "equation_playback.sp", {
        "cell": link.driver,
        "arc": link.arc,
        "edge": edge,
        "slew": format_number(link.slew_ns),
        "link": f"{link.tx.text()} {link.lump_f * 1e15:g}f {link.rx.text()}",
        "temp": format_number(corner.temp),
        "points": single_ramp_points(vdd, LEAD_NS, ramp, rises),
        "rdr": format_number(rdr_ohm),
        "cdr": format_number(cdr_f) if cdr_f > 0 else "1e-21",
        "network": "\n".join(network_lines(network)),
        "receiver_node": receiver_node,
        "crx": format_number(crx_f),
        "input_level": format_number(thresholds.input_level(vdd, edge)),
        "output_level": format_number(thresholds.output_level(vdd, edge)),
        "step": format_number(step * 1e-9),
        "stop": format_number(stop * 1e-9),
        "settle": format_number((stop - constant_ns) * 1e-9),
    })
    measures = run_deck(deck, run_dir, expected=["delay", "settled"], name="equation_playback")

    # Check that the receiver node reached its rail
    target = vdd if rises else 0.0
    if abs(measures["settled"] - target) > 0.02 * vdd:
        raise PlaybackError(f"equation playback in {run_dir}: the receiver node ends at {measures['settled']:.3f} V")
    return measures["delay"], result
