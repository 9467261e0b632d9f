# RC network solver

import math

import numpy as np
import pytest

from eclink.link.solver import RampDriver, RCNetwork, SolverError, simulate, solve

VDD = 1.8
OHMS = 1000.0
FARADS = 1e-12
TAU = OHMS * FARADS


def single_node(farads=FARADS):
    network = RCNetwork()
    network.add_capacitor("out", farads)
    return network


def bisect(function, low, high, count=200):
    """Time at which a rising function crosses 0."""
    assert function(low) < 0 < function(high)
    for _ in range(count):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ramp_response(time, ramp):
    """Exact output of a straight ramp from 0 to VDD through OHMS into FARADS."""
    if time <= ramp:
        return VDD / ramp * (time - TAU * (1 - math.exp(-time / TAU)))
    return VDD - VDD * TAU / ramp * (math.exp(ramp / TAU) - 1) * math.exp(-time / TAU)


class SaturatingDriver:
    """A nonlinear source: tanh of the distance to the rail, switched on at time 0."""

    vdd = VDD

    def start_level(self, edge):
        return 0.0 if edge == "rise" else VDD

    def capacitance(self, edge):
        return 0.0

    def time_step(self, edge):
        return 1e-12

    def start_time(self, edge):
        return 0.0

    def input_crossing(self, edge):
        return 0.0

    def current(self, edge, time, volts):
        sign = 1.0 if edge == "rise" else -1.0
        distance = (VDD - volts) if edge == "rise" else volts
        scale = 0.3
        value = 2e-3 * math.tanh(distance / scale)
        slope = -2e-3 / scale / math.cosh(distance / scale) ** 2
        return sign * value, slope


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_step_into_one_capacitor_crosses_at_rc_ln_2(edge):
    print(f"solver: step through 1 kohm into 1 pF, {edge}")
    delay = solve(single_node(), RampDriver(OHMS, VDD, 0.0), edge, "out", step=TAU / 200)
    print(f"solver: {delay * 1e12:.4f} ps against {TAU * math.log(2) * 1e12:.4f} ps")
    assert delay == pytest.approx(TAU * math.log(2), rel=0.005)


@pytest.mark.parametrize("ramp", [0.3 * TAU, 3.0 * TAU])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ramp_into_one_capacitor_matches_closed_form(edge, ramp):
    start = 0.2 * TAU
    exact = bisect(lambda time: ramp_response(time, ramp) - VDD / 2, 1e-18, 20 * TAU) - ramp / 2
    delay = solve(single_node(), RampDriver(OHMS, VDD, ramp, start=start), edge, "out")
    print(f"solver: ramp {ramp * 1e12:.0f} ps {edge}: {delay * 1e12:.4f} ps against {exact * 1e12:.4f} ps")
    assert delay == pytest.approx(exact, rel=0.002)


def ladder_exact(first_ohms, first_farads, second_ohms, second_farads):
    """50% time of the far node of a two-node ladder after a step, from its eigenvectors."""
    capacitance = np.diag([first_farads, second_farads])
    conductance = np.array([
        [1 / first_ohms + 1 / second_ohms, -1 / second_ohms],
        [-1 / second_ohms, 1 / second_ohms],
    ])
    system = -np.linalg.solve(capacitance, conductance)
    values, vectors = np.linalg.eig(system)
    weights = np.linalg.solve(vectors, -VDD * np.ones(2))

    def far(time):
        return VDD + float(np.real(vectors[1] @ (np.exp(values * time) * weights))) - VDD / 2

    return bisect(far, 1e-18, 50 * (first_ohms + second_ohms) * (first_farads + second_farads))


@pytest.mark.parametrize("values", [(500.0, 0.2e-12, 2000.0, 0.5e-12), (2000.0, 0.5e-12, 500.0, 0.2e-12)])
def test_two_node_ladder_matches_exact(values):
    first_ohms, first_farads, second_ohms, second_farads = values
    network = RCNetwork()
    network.add_capacitor("near", first_farads)
    network.add_resistor("near", "far", second_ohms)
    network.add_capacitor("far", second_farads)
    exact = ladder_exact(*values)
    step = exact / 1000
    delay = solve(network, RampDriver(first_ohms, VDD, 0.0), "rise", "far", driver_node="near", step=step)
    print(f"solver: ladder {values}: {delay * 1e12:.4f} ps against {exact * 1e12:.4f} ps")
    assert delay == pytest.approx(exact, rel=0.002)

    # Halving the step moves the answer by far less than the tolerance
    finer = solve(network, RampDriver(first_ohms, VDD, 0.0), "rise", "far", driver_node="near", step=step / 2)
    assert finer == pytest.approx(delay, rel=1e-4)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_newton_limit_just_too_small_fails(edge):
    network = single_node(50e-15)
    solution = simulate(network, SaturatingDriver(), edge, "out")
    print(f"solver: saturating driver {edge} needs {solution.newton_most} Newton iterations")
    assert solution.newton_most >= 2
    assert simulate(network, SaturatingDriver(), edge, "out", newton_limit=solution.newton_most).delay == solution.delay
    with pytest.raises(SolverError, match="Newton did not converge"):
        simulate(network, SaturatingDriver(), edge, "out", newton_limit=solution.newton_most - 1)


def test_step_limit_just_too_small_fails():
    driver = RampDriver(OHMS, VDD, 0.0)
    solution = simulate(single_node(), driver, "rise", "out", step=TAU / 100)
    print(f"solver: {solution.steps} steps to the crossing")
    assert simulate(single_node(), driver, "rise", "out", step=TAU / 100, step_limit=solution.steps).steps == solution.steps
    with pytest.raises(SolverError, match="did not cross"):
        simulate(single_node(), driver, "rise", "out", step=TAU / 100, step_limit=solution.steps - 1)


def test_negative_capacitance_fails():
    network = RCNetwork()
    with pytest.raises(SolverError, match="negative"):
        network.add_capacitor("out", -1e-15)
    with pytest.raises(SolverError, match="not finite"):
        network.add_capacitor("out", float("nan"))
    with pytest.raises(SolverError, match="ground"):
        network.add_capacitor("0", 1e-15)


def test_bad_resistor_fails():
    network = RCNetwork()
    with pytest.raises(SolverError, match="not positive"):
        network.add_resistor("a", "b", 0.0)
    with pytest.raises(SolverError, match="itself"):
        network.add_resistor("a", "a", 10.0)
    with pytest.raises(SolverError, match="not a name"):
        network.add_resistor("", "b", 10.0)


def test_unknown_node_fails():
    network = single_node()
    driver = RampDriver(OHMS, VDD, 0.0)
    with pytest.raises(SolverError, match="probe node far is not in the network"):
        solve(network, driver, "rise", "far", step=1e-12)
    with pytest.raises(SolverError, match="driver node near is not in the network"):
        solve(network, driver, "rise", "out", driver_node="near", step=1e-12)


def test_floating_node_fails():
    network = single_node()
    network.add_capacitor("island", 1e-15)
    with pytest.raises(SolverError, match="island have no resistive path"):
        solve(network, RampDriver(OHMS, VDD, 0.0), "rise", "out", step=1e-12)


def test_driver_node_without_capacitance_fails():
    network = RCNetwork()
    network.add_resistor("out", "far", 100.0)
    network.add_capacitor("far", 1e-15)
    with pytest.raises(SolverError, match="no capacitance"):
        solve(network, RampDriver(OHMS, VDD, 0.0), "rise", "far", step=1e-12)


def test_bad_edge_threshold_and_step_fail():
    driver = RampDriver(OHMS, VDD, 0.0)
    with pytest.raises(SolverError, match="neither rise nor fall"):
        solve(single_node(), driver, "up", "out", step=1e-12)
    with pytest.raises(SolverError, match="threshold"):
        solve(single_node(), driver, "rise", "out", step=1e-12, threshold=1.0)
    with pytest.raises(SolverError, match="needs a given step"):
        solve(single_node(), driver, "rise", "out")


def test_output_that_never_crosses_fails():
    # A resistor to ground holds the output at a tenth of the swing
    network = single_node()
    network.add_resistor("out", "0", OHMS / 9)
    with pytest.raises(SolverError, match="did not cross"):
        solve(network, RampDriver(OHMS, VDD, 0.0), "rise", "out", step=TAU / 20, step_limit=2000)
