# RC network solver

import math
from dataclasses import dataclass

import numpy as np

from ..errors import EclinkError

GROUND = "0"
EDGES = ("rise", "fall")

# Limits, as counts
STEP_LIMIT = 200000
NEWTON_LIMIT = 20

# Newton ends when the driver node moves less than this, in volts
NEWTON_TOLERANCE = 1e-9

# Steps a ramp when the driver gives the step
STEPS_A_RAMP = 200


class SolverError(EclinkError):
    pass


def check_edge(edge):
    if edge not in EDGES:
        raise SolverError(f"edge {edge!r} is neither rise nor fall")


class RCNetwork:
    """Node capacitances to ground and resistors between nodes; node 0 is ground."""

    def __init__(self):
        self.capacitance = {}
        self.resistors = []

    def _node(self, node):
        if not isinstance(node, str) or not node.strip():
            raise SolverError(f"node {node!r} is not a name")
        return node

    def add_capacitor(self, node, farads):
        node = self._node(node)
        if node == GROUND:
            raise SolverError("a capacitor needs a node other than ground")
        farads = float(farads)
        if not math.isfinite(farads) or farads < 0:
            raise SolverError(f"capacitance {farads!r} F at {node} is negative or not finite")
        self.capacitance[node] = self.capacitance.get(node, 0.0) + farads

    def add_resistor(self, first, second, ohms):
        first, second = self._node(first), self._node(second)
        if first == second:
            raise SolverError(f"resistor from {first} to itself")
        ohms = float(ohms)
        if not math.isfinite(ohms) or ohms <= 0:
            raise SolverError(f"resistance {ohms!r} ohm from {first} to {second} is not positive")
        self.resistors.append((first, second, ohms))

    @property
    def nodes(self):
        names = set(self.capacitance)
        for first, second, _ in self.resistors:
            names.update((first, second))
        names.discard(GROUND)
        return sorted(names)

    def matrices(self, driver_node):
        """Node list, capacitance vector and conductance matrix, after checking that every node hangs on the driver."""
        nodes = self.nodes
        if driver_node not in nodes:
            raise SolverError(f"driver node {driver_node} is not in the network")
        index = {node: position for position, node in enumerate(nodes)}
        capacitance = np.array([self.capacitance.get(node, 0.0) for node in nodes])
        conductance = np.zeros((len(nodes), len(nodes)))
        neighbours = {node: set() for node in nodes}
        for first, second, ohms in self.resistors:
            for node, other in ((first, second), (second, first)):
                if node != GROUND:
                    conductance[index[node], index[node]] += 1.0 / ohms
                    if other != GROUND:
                        conductance[index[node], index[other]] -= 1.0 / ohms
                        neighbours[node].add(other)

        # Walk the resistors from the driver node
        reached, stack = {driver_node}, [driver_node]
        while stack:
            for other in neighbours[stack.pop()] - reached:
                reached.add(other)
                stack.append(other)
        floating = [node for node in nodes if node not in reached]
        if floating:
            raise SolverError(f"nodes {', '.join(floating[:5])} have no resistive path to the driver node {driver_node}")
        return nodes, capacitance, conductance


class RampDriver:
    """A straight ramp from rail to rail behind a resistor; a ramp time of 0 is a step."""

    def __init__(self, ohms, vdd, ramp_time, start=0.0, input_share=0.5):
        if not ohms > 0 or not vdd > 0 or not ramp_time >= 0 or not 0 < input_share < 1:
            raise SolverError(f"ramp driver of {ohms!r} ohm, {vdd!r} V, ramp {ramp_time!r} s is not valid")
        self.ohms = float(ohms)
        self.vdd = float(vdd)
        self.ramp_time = float(ramp_time)
        self.start = float(start)
        self.input_share = input_share

    def start_level(self, edge):
        return 0.0 if edge == "rise" else self.vdd

    def capacitance(self, edge):
        return 0.0

    def time_step(self, edge):
        return self.ramp_time / STEPS_A_RAMP if self.ramp_time > 0 else None

    def start_time(self, edge):
        return 0.0

    def input_crossing(self, edge):
        share = self.input_share if edge == "rise" else 1.0 - self.input_share
        return self.start + share * self.ramp_time

    def input_level(self, edge, time):
        if time < self.start:
            done = 0.0
        elif self.ramp_time == 0 or time >= self.start + self.ramp_time:
            done = 1.0
        else:
            done = (time - self.start) / self.ramp_time
        return self.vdd * done if edge == "rise" else self.vdd * (1.0 - done)

    def current(self, edge, time, volts):
        return (self.input_level(edge, time) - volts) / self.ohms, -1.0 / self.ohms


@dataclass(frozen=True)
class Solution:
    delay: float
    crossing: float
    steps: int
    newton_most: int
    step: float
    crossings: tuple = ()
    trace: tuple = ()


def _factor(capacitance, conductance, step, driven):
    left = np.diag(2.0 * capacitance / step) + conductance
    right = np.diag(2.0 * capacitance / step) - conductance
    try:
        inverse = np.linalg.inv(left)
    except np.linalg.LinAlgError:
        raise SolverError("the network matrix is singular") from None
    inject = inverse[:, driven].copy()
    return inverse @ right, inject, inject[driven]


def simulate(network, driver, edge, probe_node, driver_node="out", step=None, threshold=0.5,
             step_limit=STEP_LIMIT, newton_limit=NEWTON_LIMIT, shares=(), switch=None, record=False):
    """Trapezoidal transient of the network from rest until the probe node crosses threshold × vdd.

    The driver current enters driver_node together with the driver's own
    capacitance. Only that node is nonlinear, so each step reduces to one
    scalar Newton solve on its voltage. shares are further levels of the
    probe node, as shares of vdd, whose crossing times are returned in
    crossings; the run goes on until the last is crossed. switch, a pair
    of node and farads, adds that capacitance once the probe node has
    crossed threshold, as a receiver whose charge changes at its own
    threshold does. With record, trace holds the time and the probe
    voltage of every step, from the start to the step past the last level.
    """
    check_edge(edge)
    if not 0 < threshold < 1:
        raise SolverError(f"threshold {threshold!r} is not a share of the swing")
    for share in shares:
        if not 0 < share < 1:
            raise SolverError(f"level {share!r} is not a share of the swing")
    nodes, capacitance, conductance = network.matrices(driver_node)
    if probe_node not in nodes:
        raise SolverError(f"probe node {probe_node} is not in the network")
    driven, probe = nodes.index(driver_node), nodes.index(probe_node)
    capacitance[driven] += driver.capacitance(edge)
    if not capacitance[driven] > 0:
        raise SolverError(f"driver node {driver_node} has no capacitance")
    if switch is not None:
        switched, added = switch
        if switched not in nodes:
            raise SolverError(f"switched node {switched} is not in the network")
        if not capacitance[nodes.index(switched)] + added > 0:
            raise SolverError(f"switching {added!r} F leaves node {switched} with no capacitance")

    step = driver.time_step(edge) if step is None else step
    if step is None or not step > 0:
        raise SolverError(f"time step {step!r} s is not positive; a step input needs a given step")

    # Factor the fixed-step system once
    advance, inject, gain = _factor(capacitance, conductance, step, driven)

    # Start from rest at the start level
    rises = edge == "rise"
    levels = {share: share * driver.vdd for share in set(shares) | {threshold}}
    pending = sorted(levels, reverse=not rises)
    volts = np.full(len(nodes), driver.start_level(edge))
    time = driver.start_time(edge)
    amps, _ = driver.current(edge, time, volts[driven])
    if (volts[probe] >= levels[pending[0]]) == rises:
        raise SolverError(f"probe node {probe_node} starts past its {edge} threshold")

    newton_most = 0
    found = {}
    times, probes = ([time], [float(volts[probe])]) if record else (None, None)
    for count in range(1, step_limit + 1):
        following = time + step
        guess = advance @ volts + inject * amps

        # Solve the driver node by Newton
        level = guess[driven]
        for iteration in range(1, newton_limit + 1):
            current, slope = driver.current(edge, following, level)
            change = -(level - guess[driven] - gain * current) / (1.0 - gain * slope)
            level += change
            if abs(change) < NEWTON_TOLERANCE:
                break
        else:
            raise SolverError(
                f"Newton did not converge within {newton_limit} iterations at {following * 1e12:.3f} ps "
                f"(last change {change:.3g} V)"
            )
        newton_most = max(newton_most, iteration)
        amps, _ = driver.current(edge, following, level)
        updated = guess + inject * amps

        # Interpolate each crossing within the step
        before, after = volts[probe], updated[probe]
        while pending and ((after >= levels[pending[0]]) if rises else (after <= levels[pending[0]])):
            share = pending.pop(0)
            found[share] = float(time + step * (levels[share] - before) / (after - before))
            if share == threshold and switch is not None and pending:
                capacitance[nodes.index(switch[0])] += switch[1]
                advance, inject, gain = _factor(capacitance, conductance, step, driven)
        volts, time = updated, following
        if record:
            times.append(time)
            probes.append(float(volts[probe]))
        if not pending:
            crossing = found[threshold]
            return Solution(
                crossing - driver.input_crossing(edge), crossing, count, newton_most, step,
                tuple(sorted(found.items())), (tuple(times), tuple(probes)) if record else (),
            )

    raise SolverError(
        f"probe node {probe_node} did not cross {levels[pending[0]]:.4g} V within {step_limit} steps of "
        f"{step * 1e12:.4g} ps (at {volts[probe]:.4g} V)"
    )


def solve(network, driver, edge, probe_node, **options):
    """Delay in seconds from the driver's input crossing to the probe node's crossing."""
    return simulate(network, driver, edge, probe_node, **options).delay
