# Reduced link: moments, pi model, effective capacitance and D2M

import math
from dataclasses import dataclass
from statistics import NormalDist

from ..errors import EclinkError
from .driver import EDGES, arc_table, delay_table, find_cell, find_timing, library_thresholds, load_library
from .evaluate import beyond_loads, RECEIVER_ITERATIONS, RECEIVER_TOLERANCE, Receiver
from .model import DRIVER_NODE, link_network

# Effective capacitance iteration: count limit and the relative change that ends it
CEFF_ITERATIONS = 30
CEFF_TOLERANCE = 1e-4


class ReduceError(EclinkError):
    pass


@dataclass(frozen=True)
class Moments:
    """Driving-point admittance moments y1 (F), y2 (F s), y3 (F s^2) and transfer moments m1 (s), m2 (s^2).

    Y(s) = y1 s + y2 s^2 + y3 s^3 + ... at the driver node, and
    H(s) = 1 + m1 s + m2 s^2 + ... from the driver node to the receiver node.
    """

    y1: float
    y2: float
    y3: float
    m1: float
    m2: float

    @property
    def resistive(self):
        """Whether any resistance lies between the driver and the charge it drives."""
        return self.y2 != 0.0


def tree_moments(network, root, target, order=2):
    """Node voltage moments of an RC tree driven at root by a unit voltage, and its admittance moments.

    Returns (node moments, admittance moments): node moments maps each node
    to [m0, m1, ..., m_order], and the admittance moments are y1 to
    y_(order+1). A network that is not a tree hanging on root is refused.
    """
    nodes = network.nodes
    if root not in nodes or target not in nodes:
        raise ReduceError(f"the network has no node {root if root not in nodes else target}")
    neighbours = {node: [] for node in nodes}
    for first, second, ohms in network.resistors:
        neighbours[first].append((second, ohms))
        neighbours[second].append((first, ohms))

    # Order the nodes from the root outward, each with its parent resistor
    parent = {root: (None, 0.0)}
    order_list = [root]
    for node in order_list:
        for other, ohms in neighbours[node]:
            if other == parent[node][0]:
                continue
            if other in parent:
                raise ReduceError(f"the network has a loop through {other}, so it is not an RC tree")
            parent[other] = (node, ohms)
            order_list.append(other)
    if len(order_list) != len(nodes):
        floating = sorted(set(nodes) - set(order_list))
        raise ReduceError(f"nodes {', '.join(floating[:5])} have no resistive path to {root}")

    capacitance = {node: network.capacitance.get(node, 0.0) for node in nodes}
    moments = {node: [1.0] for node in nodes}
    admittance = [sum(capacitance.values())]
    for _ in range(order):
        # Sum the charge of each subtree, from the leaves in
        charge = {node: capacitance[node] * moments[node][-1] for node in nodes}
        for node in reversed(order_list[1:]):
            charge[parent[node][0]] += charge[node]

        # Step down from the root: each resistor drops the charge of its subtree
        following = {root: 0.0}
        for node in order_list[1:]:
            above, ohms = parent[node]
            following[node] = following[above] - ohms * charge[node]
        for node in nodes:
            moments[node].append(following[node])
        admittance.append(sum(capacitance[node] * following[node] for node in nodes))
    return moments, admittance


def link_moments(link, receiver_cap_f, segments=None):
    """Moments of the link's 20-segment network with the receiver pin capacitance on its node."""
    network, receiver = (link_network(link, receiver_cap_f) if segments is None
                         else link_network(link, receiver_cap_f, segments))
    nodes, admittance = tree_moments(network, DRIVER_NODE, receiver, order=2)
    return Moments(admittance[0], admittance[1], admittance[2], nodes[receiver][1], nodes[receiver][2])


@dataclass(frozen=True)
class PiModel:
    c1: float
    r: float
    c2: float

    @property
    def total(self):
        return self.c1 + self.c2


def pi_model(moments):
    """C1, R, C2 of the driving-point admittance from y1 to y3.

    With no resistance between the driver and the charge (y2 = 0) the link
    is not reduced: the whole capacitance is C1, and R and C2 are zero.
    """
    y1, y2, y3 = moments.y1, moments.y2, moments.y3
    if not (math.isfinite(y1) and y1 > 0):
        raise ReduceError(f"the link's total capacitance {y1!r} F is not positive")
    if not moments.resistive:
        return PiModel(y1, 0.0, 0.0)
    if not (y2 < 0 < y3):
        raise ReduceError(f"the admittance moments y2 {y2:.6g} and y3 {y3:.6g} are not those of an RC tree")
    c2 = y2 * y2 / y3
    return PiModel(y1 - c2, -y3 * y3 / y2 ** 3, c2)


def d2m(moments):
    """Wire delay by the second-moment metric, ln2 m1^2 / sqrt(m2), in s; zero without resistance."""
    if moments.m1 == 0.0 and moments.m2 == 0.0:
        return 0.0
    if not (moments.m1 < 0 < moments.m2):
        raise ReduceError(f"the transfer moments m1 {moments.m1:.6g} and m2 {moments.m2:.6g} are not those of an RC tree")
    return math.log(2.0) * moments.m1 ** 2 / math.sqrt(moments.m2)


def wire_slew(moments, lower=0.2, upper=0.8):
    """Step-response slew of the wire between two shares of the swing, in s, from a lognormal of m1 and m2.

    The impulse response is taken as a lognormal with mean -m1 and second
    raw moment 2 m2; zero without resistance.
    """
    if moments.m1 == 0.0 and moments.m2 == 0.0:
        return 0.0
    mean, square = -moments.m1, 2.0 * moments.m2
    if not (mean > 0 and square > mean * mean):
        raise ReduceError(f"the transfer moments m1 {moments.m1:.6g} and m2 {moments.m2:.6g} have no lognormal")
    sigma = math.sqrt(math.log(square / (mean * mean)))
    median = mean / math.exp(sigma * sigma / 2.0)
    if not 0.0 < lower < upper < 1.0:
        raise ReduceError(f"slew shares {lower:g} and {upper:g} do not lie in order between 0 and 1")
    low, high = NormalDist().inv_cdf(lower), NormalDist().inv_cdf(upper)
    return median * (math.exp(sigma * high) - math.exp(sigma * low))


# Effective capacitance

def ramp_share(pi, ramp_time, start, end):
    """Charge of the pi model between two times of a unit ramp of ramp_time, over that of C1 + C2 at its end.

    Returns the single capacitance that takes the same charge from the
    ramp between start and end (times within the ramp).
    """
    if pi.r == 0.0 or pi.c2 == 0.0:
        return pi.total
    tau = pi.r * pi.c2

    # Far capacitor voltage under a unit ramp: (t - tau (1 - exp(-t / tau))) / ramp_time
    def far(time):
        return (time - tau * (1.0 - math.exp(-time / tau))) / ramp_time

    near = (end - start) / ramp_time
    return pi.c1 + pi.c2 * (far(end) - far(start)) / near


@dataclass(frozen=True)
class ReducedDelay:
    edge: str
    moments: Moments
    pi: PiModel
    ceff_delay: float
    ceff_slew: float
    driver_delay: float
    driver_slew: float
    wire_delay: float
    wire_slew: float
    receiver_slew: float
    iterations: int
    crx_pf: float
    held: str = ""

    @property
    def delay(self):
        return self.driver_delay + self.wire_delay

    @property
    def shielding(self):
        """Effective capacitance of the delay over the total, 1 for an unshielded load."""
        return self.ceff_delay / self.moments.y1


def swing_shares(thresholds, edge):
    """Lower slew, upper slew and delay thresholds as shares of the swing that the edge has travelled."""
    lower, upper = (getattr(thresholds, f"slew_{side}_threshold_pct_{edge}") / 100.0 for side in ("lower", "upper"))
    middle = getattr(thresholds, f"output_threshold_pct_{edge}") / 100.0
    if edge == "fall":
        return 1.0 - upper, 1.0 - lower, 1.0 - middle
    return lower, upper, middle


def effective_capacitance(pi, slew_at, thresholds, edge, limit=CEFF_ITERATIONS, tolerance=CEFF_TOLERANCE,
                          name="link"):
    """Effective capacitances of the delay and of the slew, by iteration on the driver's transition table.

    slew_at(C) gives the driver's table transition in s at a load of C
    farads. The driver output is a ramp whose 20 to 80%
    time is the table transition at the slew capacitance. The delay
    capacitance takes the pi model's charge up to the delay threshold, the
    slew capacitance the charge between the slew thresholds. Returns
    (delay capacitance, slew capacitance, passes).
    """
    if pi.r == 0.0 or pi.c2 == 0.0:
        return pi.total, pi.total, 0
    lower, upper, middle = swing_shares(thresholds, edge)
    derate = thresholds.slew_derate_from_library

    ceff_delay = ceff_slew = pi.total
    for count in range(1, limit + 1):
        ramp = slew_at(ceff_slew) * derate / (upper - lower)
        if not ramp > 0:
            raise ReduceError(f"{name} {edge}: the driver transition at {ceff_slew * 1e15:.4g} fF is not positive")
        next_delay = ramp_share(pi, ramp, 0.0, middle * ramp)
        next_slew = ramp_share(pi, ramp, lower * ramp, upper * ramp)
        moved = max(abs(next_delay / ceff_delay - 1.0), abs(next_slew / ceff_slew - 1.0))
        ceff_delay, ceff_slew = next_delay, next_slew
        if moved < tolerance:
            return ceff_delay, ceff_slew, count
    raise ReduceError(
        f"{name} {edge}: the effective capacitance does not converge within {limit} passes "
        f"(last {ceff_delay * 1e15:.5g} fF of delay and {ceff_slew * 1e15:.5g} fF of slew, change {moved:.2%}, "
        f"limit {tolerance:.2%})"
    )


def reduced_delay(link, library, edge, limit=CEFF_ITERATIONS, tolerance=CEFF_TOLERANCE, segments=None,
                  receiver_limit=RECEIVER_ITERATIONS, receiver_tolerance=RECEIVER_TOLERANCE):
    """Table delay at the effective capacitance plus the D2M wire delay, for the receiver pin's edge.

    The receiver pin is the first part of its receiver capacitance, the
    charge up to its threshold, looked up at the slew that the model gives
    at the pin, so lookup and reduction repeat until that slew settles.
    """
    if edge not in EDGES:
        raise ReduceError(f"edge {edge!r} is neither rise nor fall")
    library = load_library(library)
    cell = find_cell(library, link.driver)
    timing = find_timing(cell, link.arc)
    delays = delay_table(library, cell, timing, link.arc, edge)
    slews = arc_table(library, cell, timing, link.arc, f"{edge}_transition")
    thresholds = library_thresholds(library)
    receiver = Receiver(library, link.receiver, link.receiver_pin, hold_slew=True)
    name = f"{link.driver} {link.arc} into {link.receiver}:{link.receiver_pin}"

    past = {}

    def lookup(table, farads):
        try:
            value, end = beyond_loads(table, link.slew_ns, farads * 1e12)
        except EclinkError as error:
            raise ReduceError(f"{name} {edge}: {error}") from None
        if end is not None:
            past[table.kind or "table"] = (farads * 1e12, end)
        return value * 1e-9

    lower, upper, _ = swing_shares(thresholds, edge)
    slew = link.slew_ns
    for count in range(1, receiver_limit + 1):
        # Reduce the link with the receiver's first part on its node
        crx = receiver.part(1, edge, slew)
        moments = link_moments(link, crx, segments)
        pi = pi_model(moments)
        ceff_delay, ceff_slew, passes = effective_capacitance(
            pi, lambda farads: lookup(slews, farads), thresholds, edge, limit, tolerance, name,
        )

        # Add the wire: D2M delay, and the driver and wire slews in quadrature
        driver_slew = lookup(slews, ceff_slew)
        wire = wire_slew(moments, lower, upper) / thresholds.slew_derate_from_library
        following = math.hypot(driver_slew, wire) * 1e9
        if abs(following / slew - 1.0) < receiver_tolerance:
            delay = lookup(delays, ceff_delay)
            notes = [receiver.held_text(edge)] + [
                f"{kind} taken at {load:.4g} pF on the line through the table's two loads nearest {end:g} pF, past its "
                f"end, as STA extrapolates" for kind, (load, end) in past.items()]
            return ReducedDelay(
                edge, moments, pi, ceff_delay, ceff_slew, delay, driver_slew, d2m(moments), wire,
                following * 1e-9, passes, crx * 1e12, "; ".join(note for note in notes if note),
            )
        slew = following
    raise ReduceError(
        f"{name} {edge}: the receiver slew of the reduced link does not settle within {receiver_limit} passes "
        f"(last {slew:.5g} ns, limit {receiver_tolerance:.0%})"
    )


def format_reduced(result):
    moments, pi = result.moments, result.pi
    lines = [
        f"receiver: first part {result.crx_pf * 1e3:.3f} fF at the receiver slew"
        + (f" ({result.held})" if result.held else ""),
        f"moments: y1 {moments.y1 * 1e15:.4f} fF, y2 {moments.y2 * 1e27:.5g} fF ps, y3 {moments.y3 * 1e39:.5g} fF ps^2, "
        f"m1 {moments.m1 * 1e12:.5g} ps, m2 {moments.m2 * 1e24:.5g} ps^2",
    ]
    if moments.resistive:
        lines.append(
            f"pi model: C1 {pi.c1 * 1e15:.3f} fF, R {pi.r:.2f} ohm, C2 {pi.c2 * 1e15:.3f} fF; effective capacitance "
            f"{result.ceff_delay * 1e15:.3f} fF for the delay and {result.ceff_slew * 1e15:.3f} fF for the slew "
            f"(the delay's is {result.shielding:.3f} of the total) after {result.iterations} passes"
        )
    else:
        lines.append(f"no resistance between driver and receiver: not reduced, effective capacitance "
                     f"{result.ceff_delay * 1e15:.3f} fF, the total")
    lines.append(
        f"driver table delay {result.driver_delay * 1e12:.2f} ps, D2M wire delay {result.wire_delay * 1e12:.2f} ps, "
        f"receiver slew {result.receiver_slew * 1e9:.4f} ns (driver {result.driver_slew * 1e9:.4f} ns, "
        f"wire {result.wire_slew * 1e9:.4f} ns)"
    )
    return "\n".join(lines)
