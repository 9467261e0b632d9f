# Link SPEF

import math
import time
from pathlib import Path

from .. import __version__
from .model import DRIVER_NODE, LinkError, link_network

# Relative difference allowed between the written total and the link capacitance
TOTAL_TOLERANCE = 1e-9

HEADER = """*SPEF "IEEE 1481-1998"
*DESIGN "{design}"
*DATE "{date}"
*VENDOR "eclink"
*PROGRAM "eclink"
*VERSION "{version}"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""


def number(value):
    return f"{value:.9g}"


def spef_network(link, receiver_cap_f):
    """Node capacitances in F and resistors in ohm of the link, without the receiver pin capacitance."""
    if not (math.isfinite(receiver_cap_f) and receiver_cap_f >= 0):
        raise LinkError(f"receiver pin capacitance {receiver_cap_f!r} F is negative or not finite")
    network, receiver_node = link_network(link, receiver_cap_f)

    # Take the pin capacitance back off, because STA adds it from the Liberty
    capacitance = dict(network.capacitance)
    capacitance[receiver_node] -= receiver_cap_f

    # Clear the rounding residue of a node that held only the pin
    if abs(capacitance[receiver_node]) < TOTAL_TOLERANCE * max(link.total_capacitance, receiver_cap_f):
        capacitance[receiver_node] = 0.0
    total = sum(capacitance.values())
    if abs(total - link.total_capacitance) > TOTAL_TOLERANCE * max(link.total_capacitance, 1e-18):
        raise LinkError(f"network capacitance {total:g} F differs from the link capacitance {link.total_capacitance:g} F")
    return capacitance, network.resistors, receiver_node


def write_spef(link, receiver_cap_f, path, design="link", driver_instance="udrv", driver_pin="X",
               receiver_instance="urcv", net="link"):
    """SPEF of the link net in fF and ohm, with the pi segments of the solver and the deck."""
    output = link.arc.split(":")[-1].strip()
    if driver_pin != output:
        raise LinkError(f"driver pin {driver_pin} is not the output of arc {link.arc}")
    capacitance, resistors, receiver_node = spef_network(link, receiver_cap_f)

    # Name the pins by instance and the inner nodes by number along the net
    names = {"net": "*1", "driver": "*2", "receiver": "*3"}
    driver_name = f"{names['driver']}:{driver_pin}"
    receiver_name = f"{names['receiver']}:{link.receiver_pin}"
    nodes = {DRIVER_NODE: driver_name}
    if receiver_node != DRIVER_NODE:
        nodes[receiver_node] = receiver_name
    order = list(capacitance) + [node for resistor in resistors for node in resistor[:2]]
    inner = [node for node in dict.fromkeys(order) if node not in nodes]
    nodes.update({node: f"{names['net']}:{index}" for index, node in enumerate(inner, 1)})

    lines = [HEADER.format(design=design, date=time.asctime(), version=__version__)]
    lines.append(
        f"// {receiver_instance}:{link.receiver_pin} capacitance {number(receiver_cap_f * 1e15)} fF "
        "is not written, because STA takes it from the Liberty"
    )
    lines += [
        "",
        "*NAME_MAP",
        f"{names['net']} {net}",
        f"{names['driver']} {driver_instance}",
        f"{names['receiver']} {receiver_instance}",
        "",
        f"*D_NET {names['net']} {number(sum(capacitance.values()) * 1e15)}",
        "*CONN",
        f"*I {driver_name} O",
        f"*I {receiver_name} I",
    ]

    # List grounded capacitances
    grounded = [(node, farads) for node, farads in capacitance.items() if farads > 0]
    if grounded:
        lines.append("*CAP")
        lines += [f"{index} {nodes[node]} {number(farads * 1e15)}" for index, (node, farads) in enumerate(grounded, 1)]

    # List segment resistors, and join the two pins when no wire separates
    # them, because OpenSTA leaves an unreached receiver pin out of the load
    named = [(nodes[first], nodes[second], ohms) for first, second, ohms in resistors]
    if receiver_node == DRIVER_NODE:
        named.append((driver_name, receiver_name, 0.0))
    lines.append("*RES")
    lines += [f"{index} {first} {second} {number(ohms)}" for index, (first, second, ohms) in enumerate(named, 1)]
    lines += ["*END", ""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
