# Moments, pi model, effective capacitance and D2M of a link

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from eclink.kit import Kit
from eclink.liberty import parse_file
from eclink.link.driver import delay_table, find_cell, find_timing
from eclink.link.model import Link, parse_lump, parse_wire
from eclink.link.reduce import (Moments, PiModel, ReduceError, d2m, effective_capacitance, format_reduced, link_moments,
                                pi_model, ramp_share, reduced_delay, tree_moments, wire_slew)
from eclink.link.solver import RCNetwork

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"

# One segment: 1 kohm into 100 fF
R, C = 1000.0, 100e-15

# Library thresholds of sky130: delay at 50%, slew from 20% to 80%, no derating
THRESHOLDS = SimpleNamespace(
    slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0, output_threshold_pct_rise=50.0,
    slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0, output_threshold_pct_fall=50.0,
    slew_derate_from_library=1.0,
)


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


@pytest.fixture(scope="module")
def library():
    return parse_file(LIBRARY)


def one_segment():
    network = RCNetwork()
    network.add_resistor("d", "r", R)
    network.add_capacitor("d", 0.0)
    network.add_capacitor("r", C)
    return network


def close(value, expected, tolerance=1e-12):
    return abs(value - expected) <= tolerance * abs(expected)


def test_one_segment_moments_by_hand():
    print("reduce: R into C, y1 = C, y2 = -R C^2, y3 = R^2 C^3, m1 = -R C, m2 = R^2 C^2")
    nodes, admittance = tree_moments(one_segment(), "d", "r")
    assert close(admittance[0], C)
    assert close(admittance[1], -R * C * C)
    assert close(admittance[2], R * R * C ** 3)
    assert close(nodes["r"][1], -R * C)
    assert close(nodes["r"][2], R * R * C * C)
    assert nodes["d"] == [1.0, 0.0, 0.0]


def test_one_pi_segment_of_a_link_by_hand(kit):
    """A met2 wire of one pi segment with 10 fF on its far end: C/2 at the driver, C/2 + 10 fF at the receiver."""
    link = Link("buf_8", "A:X", parse_wire("met2:500u", kit.tlef), 0.0, parse_wire("met2:0u", kit.tlef), "nand3_2",
                "A")
    wire_r, wire_c, far = link.tx.resistance, link.tx.capacitance, 10e-15
    print(f"reduce: one pi segment of {wire_r:.1f} ohm and {wire_c * 1e15:.3f} fF into 10 fF")
    moments = link_moments(link, far, segments=1)
    load = wire_c / 2 + far
    assert close(moments.y1, wire_c + far)
    assert close(moments.y2, -wire_r * load * load)
    assert close(moments.y3, wire_r ** 2 * load ** 3)
    assert close(moments.m1, -wire_r * load)
    assert close(moments.m2, wire_r ** 2 * load ** 2)


def test_uniform_line_against_its_closed_forms(kit):
    """An open uniform line: y2 = -RC^2/3, y3 = 2R^2C^3/15, m1 = -RC/2, m2 = 5R^2C^2/24; pi C/6, 12R/25, 5C/6."""
    link = Link("buf_8", "A:X", parse_wire("met2:2000u", kit.tlef), 0.0, parse_wire("met2:0u", kit.tlef), "nand3_2",
                "A")
    wire_r, wire_c = link.tx.resistance, link.tx.capacitance
    for segments, tolerance in ((20, 2e-3), (400, 1e-5)):
        moments = link_moments(link, 0.0, segments=segments)
        pi = pi_model(moments)
        print(f"reduce: {segments} segments, pi C1 {pi.c1 * 1e15:.4f} fF, R {pi.r:.3f} ohm, C2 {pi.c2 * 1e15:.4f} fF")
        assert close(moments.y2, -wire_r * wire_c ** 2 / 3, tolerance)
        assert close(moments.y3, 2 * wire_r ** 2 * wire_c ** 3 / 15, tolerance)
        assert close(moments.m1, -wire_r * wire_c / 2, tolerance)
        assert close(moments.m2, 5 * wire_r ** 2 * wire_c ** 2 / 24, tolerance)
        assert close(pi.c1, wire_c / 6, 5 * tolerance)
        assert close(pi.c2, 5 * wire_c / 6, tolerance)
        assert close(pi.r, 12 * wire_r / 25, tolerance)

    # The 20-segment network is not the closed form to within a part in 10^5
    assert not close(link_moments(link, 0.0).y2, -wire_r * wire_c ** 2 / 3, 1e-5)


def test_d2m_of_a_single_pole_is_its_exact_delay():
    print("reduce: one pole, D2M = ln2 R C, the exact 50% delay of its step response")
    nodes, admittance = tree_moments(one_segment(), "d", "r")
    moments = Moments(admittance[0], admittance[1], admittance[2], nodes["r"][1], nodes["r"][2])
    assert close(d2m(moments), math.log(2) * R * C)

    # The lognormal slew of one pole lies within 30% of its exact 20-80% time, ln4 R C
    exact = math.log(4) * R * C
    slew = wire_slew(moments)
    print(f"reduce: one pole, lognormal slew {slew * 1e12:.2f} ps against the exact {exact * 1e12:.2f} ps")
    assert 0.7 * exact < slew < exact


def test_zero_resistance_is_not_reduced(kit, library):
    """Zero-length wires: the effective capacitance is the total and the wire delay zero (review finding S2-3)."""
    link = Link("sky130_fd_sc_hd__buf_8", "A:X", parse_wire("met2:0u", kit.tlef), parse_lump("50f"),
                parse_wire("met2:0u", kit.tlef), "sky130_fd_sc_hd__nand3_2", "A", 0.1)
    cell = find_cell(library, link.driver)
    table = delay_table(library, cell, find_timing(cell, link.arc), link.arc, "rise")
    result = reduced_delay(link, library, "rise")
    print(f"reduce: buf_8 into 50 fF and nand3_2 A, {result.delay * 1e12:.2f} ps, effective {result.ceff_delay * 1e15:.3f} fF")
    assert result.moments.y2 == 0.0 and result.moments.m1 == 0.0
    assert result.pi == PiModel(result.moments.y1, 0.0, 0.0)
    assert result.ceff_delay == result.ceff_slew == result.moments.y1
    assert result.wire_delay == 0.0 and result.wire_slew == 0.0
    assert result.iterations == 0
    assert close(result.delay, table.lookup(0.1, result.moments.y1 * 1e12) * 1e-9, 1e-12)

    # A zero-length driver-side wire with a receiver-side wire is reduced
    longer = Link(link.driver, link.arc, link.tx, link.lump_f, parse_wire("met2:800u", kit.tlef), link.receiver,
                  link.receiver_pin, 0.1)
    result = reduced_delay(longer, library, "rise")
    assert result.moments.resistive and result.wire_delay > 0 and result.shielding < 1.0


def test_pi_model_of_garbled_moments_fails():
    with pytest.raises(ReduceError, match="not those of an RC tree"):
        pi_model(Moments(1e-13, -1e-23, -1e-33, -1e-10, 1e-20))
    with pytest.raises(ReduceError, match="not positive"):
        pi_model(Moments(0.0, 0.0, 0.0, 0.0, 0.0))


def test_loop_is_not_a_tree():
    network = one_segment()
    network.add_resistor("d", "x", R)
    network.add_resistor("x", "r", R)
    with pytest.raises(ReduceError, match="loop"):
        tree_moments(network, "d", "r")


def test_effective_capacitance_by_hand():
    """One pass with a constant transition: C1 + C2 (1 - tau / t (1 - exp(-t / tau))) at t = 0.5 ramp."""
    pi = PiModel(10e-15, 500.0, 90e-15)
    transition = 60e-12
    ramp = transition / 0.6
    tau = 500.0 * 90e-15
    t50 = 0.5 * ramp
    expected = 10e-15 + 90e-15 * (1 - tau / t50 * (1 - math.exp(-t50 / tau)))
    delay_c, slew_c, passes = effective_capacitance(pi, lambda farads: transition, THRESHOLDS, "rise")
    print(f"reduce: effective capacitance {delay_c * 1e15:.4f} fF against {expected * 1e15:.4f} fF by hand")
    assert close(delay_c, expected, 1e-12)
    assert passes == 2
    assert pi.c1 < delay_c < slew_c < pi.total
    assert close(ramp_share(pi, ramp, 0.0, t50), expected, 1e-12)


def test_effective_capacitance_count_limit():
    """A transition that grows with load converges in some passes; one pass fewer fails."""
    pi = PiModel(10e-15, 2000.0, 190e-15)
    def growing(farads):
        return 20e-12 + 1.0e3 * farads
    _, _, passes = effective_capacitance(pi, growing, THRESHOLDS, "fall")
    print(f"reduce: converged in {passes} passes")
    assert passes > 2
    effective_capacitance(pi, growing, THRESHOLDS, "fall", limit=passes)
    with pytest.raises(ReduceError, match=f"does not converge within {passes - 1} passes"):
        effective_capacitance(pi, growing, THRESHOLDS, "fall", limit=passes - 1)


def test_effective_capacitance_that_does_not_converge():
    """A transition that jumps down as the load grows sends the iteration between two values.

    Under 400 ps the slew capacitance is 117.3 fF and under 20 ps it is
    18.1 fF, so a jump at 60 fF sends each to the other.
    """
    pi = PiModel(10e-15, 2000.0, 190e-15)
    def jumping(farads):
        return 400e-12 if farads < 60e-15 else 20e-12
    with pytest.raises(ReduceError, match="does not converge within 30 passes"):
        effective_capacitance(pi, jumping, THRESHOLDS, "rise", name="jumping driver")


def test_reduced_receiver_slew_against_the_current_source_solver(kit, library, tmp_path):
    """A second simulation of the reduced model's receiver slew: the current-source solver's, within 25%."""
    from eclink.link.evaluate import DriverCache, csm_link

    link = Link("sky130_fd_sc_hd__buf_8", "A:X", parse_wire("met2:400u", kit.tlef), parse_lump("50f"),
                parse_wire("met2:100u", kit.tlef), "sky130_fd_sc_hd__nand3_2", "A", 0.1)
    cache = DriverCache(str(LIBRARY), kit, netlist_dir=ROOT / "build" / "extracted", run_root=tmp_path)
    slews = {}
    for edge in ("rise", "fall"):
        reduced = reduced_delay(link, library, edge).receiver_slew
        solved = csm_link(link, library, cache, edge).receiver_slew_ns * 1e-9
        slews[edge] = (reduced, solved)
        print(f"reduce: receiver slew {edge} {reduced * 1e12:.1f} ps, current-source solver {solved * 1e12:.1f} ps")
        assert abs(reduced / solved - 1.0) < 0.25

    # The two edges differ by more than the tolerance, so a swapped edge would fail
    rise, fall = slews["rise"][1], slews["fall"][1]
    assert abs(slews["rise"][0] / fall - 1.0) > 0.25 and abs(slews["fall"][0] / rise - 1.0) > 0.25


def test_printed_pi_model_and_wire_slew_against_a_hand_calculation(kit, library):
    """The printed C1, R, C2 and wire slew of an open met2 line into nand3_2 A, against the line's closed forms."""
    import re
    from statistics import NormalDist

    link = Link("buf_8", "A:X", parse_wire("met2:1500u", kit.tlef), 0.0, parse_wire("met2:0u", kit.tlef), "nand3_2",
                "A", 0.1)
    result = reduced_delay(link, library, "rise")
    text = format_reduced(result)
    print("\n".join(f"reduce: {line}" for line in text.splitlines()))

    # Closed forms of a uniform line of R and C with the receiver's first part CL at its end
    r, c, load = link.tx.resistance, link.tx.capacitance, result.crx_pf * 1e-12
    y1 = c + load
    y2 = -r * (c ** 2 / 3 + c * load + load ** 2)
    y3 = r ** 2 * (2 * c ** 3 / 15 + 2 * c ** 2 * load / 3 + c * load ** 2 + load ** 3)
    c2 = y2 ** 2 / y3
    hand = {"C1": (y1 - c2) * 1e15, "R": -y3 ** 2 / y2 ** 3, "C2": c2 * 1e15}

    # Lognormal wire slew from the transfer moments m1 and m2 of the same line
    share = load / c
    m1 = -r * c * (0.5 + share)
    m2 = (r * c) ** 2 * ((0.5 + share) ** 2 - 1 / 24 - share / 6)
    sigma = math.sqrt(math.log(2 * m2 / m1 ** 2))
    median = -m1 / math.exp(sigma ** 2 / 2)
    low, high = NormalDist().inv_cdf(0.2), NormalDist().inv_cdf(0.8)
    hand["wire"] = median * (math.exp(sigma * high) - math.exp(sigma * low)) * 1e9

    printed = {
        "C1": float(re.search(r"C1 ([0-9.]+) fF", text).group(1)),
        "R": float(re.search(r", R ([0-9.]+) ohm", text).group(1)),
        "C2": float(re.search(r"C2 ([0-9.]+) fF", text).group(1)),
        "wire": float(re.search(r"wire ([0-9.]+) ns\)", text).group(1)),
    }
    # C1 is the difference of two near numbers, so the 20 segments move it most
    allowed = {"C1": 0.03, "R": 0.01, "C2": 0.01, "wire": 0.01}
    for name, value in printed.items():
        print(f"reduce: printed {name} {value:g} against {hand[name]:g} by hand")
    for name, value in printed.items():
        assert value == pytest.approx(hand[name], rel=allowed[name]), name
