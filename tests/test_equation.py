# Equation (1) evaluator

import dataclasses
import math
from pathlib import Path

import pytest

from eclink.kit import Kit
from eclink.liberty import LibertyError, parse_file
from eclink.link.coefficients import distributed_coefficient
from eclink.link.driver import EDGES, DriverError, driver_model
from eclink.link.equation import TERMS, EquationError, evaluate, format_terms, wire_resistance_ratio
from eclink.link.model import Link, LinkError, parse_lump, parse_wire

ROOT = Path(__file__).parent.parent
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
CASES = Path(__file__).parent / "cases" / "equation"

# Per-um wire values from the LEF numbers (RPERSQ, CPERSQDIST, EDGECAPACITANCE at minimum width)
MET2_OHMS_PER_UM = 0.125 / 0.14
MET2_FARADS_PER_UM = (16.9423e-6 * 0.14 + 2 * 37.759e-6) * 1e-12
MET3_OHMS_PER_UM = 0.047 / 0.3
MET3_FARADS_PER_UM = (12.3729e-6 * 0.3 + 2 * 40.989e-6) * 1e-12

TERM_TOLERANCE = 1e-3

# Links: driver, arc, tx, lump, rx, receiver pin, slew in ns
LINKS = {
    "statement": ("buf_8", "A:X", "met2:400u", "50f", "met2:100u", "nand3_2:A", 0.1),
    "asymmetric": ("buf_8", "A:X", "met2:2000u", "200f", "met2:200u", "nand3_2:A", 0.1),
    "mixed": ("buf_8", "A:X", "met3:1000u", "100f", "met2:500u", "nand3_2:A", 0.1),
}

# Lump share of the asymmetric link that moves when its wires are swapped
SWAP_SHIFT_PS = 223


@pytest.fixture(scope="module")
def tlef():
    return Kit("sky130A").tlef


@pytest.fixture(scope="module")
def library():
    return parse_file(LIBRARY)


def make_link(tlef, driver, arc, tx, lump, rx, load, slew_ns):
    receiver, pin = load.split(":")
    return Link(driver, arc, parse_wire(tx, tlef), parse_lump(lump), parse_wire(rx, tlef), receiver, pin, slew_ns)


def swapped(link):
    return dataclasses.replace(link, tx=link.rx, rx=link.tx)


def hand_terms(link, rdr_kohm, cdr_pf, crx_pf):
    """Every term of equation (1) in seconds, from the per-um values and lengths of the link."""
    a = math.log(2)
    b = distributed_coefficient()
    rdr, cdr, crx = rdr_kohm * 1e3, cdr_pf * 1e-12, crx_pf * 1e-12
    rtx, ctx, ltx = link.tx.ohms_per_um, link.tx.farads_per_um, link.tx.length_um
    rrx, crx_wire, lrx = link.rx.ohms_per_um, link.rx.farads_per_um, link.rx.length_um
    clump = link.lump_f
    return {
        "lump": a * (rdr + rtx * ltx) * clump,
        "driver": a * rdr * (ctx * ltx + crx_wire * lrx + crx + cdr),
        "cross": a * rtx * crx_wire * ltx * lrx,
        "distributed": b * (rtx * ctx * ltx**2 + rrx * crx_wire * lrx**2),
        "receiver_through_wire": a * (rtx * ltx + rrx * lrx) * crx,
    }


def pin_capacitance(library, cell, pin, edge):
    group = next(item for item in library.groups("cell") if item.name == f"sky130_fd_sc_hd__{cell}")
    return float(group.group("pin", pin).attr(f"{edge}_capacitance"))


# Wire values

def test_wire_values_from_lef(tlef):
    checks = (("met2", MET2_OHMS_PER_UM, MET2_FARADS_PER_UM), ("met3", MET3_OHMS_PER_UM, MET3_FARADS_PER_UM))
    for name, ohms, farads in checks:
        wire = parse_wire(f"{name}:1000u", tlef)
        print(f"equation: {name} {wire.ohms_per_um:.6f} ohm/um, {wire.farads_per_um * 1e18:.4f} aF/um")
        assert wire.ohms_per_um == pytest.approx(ohms, rel=1e-12)
        assert wire.farads_per_um == pytest.approx(farads, rel=1e-12)
        assert wire.length_um == pytest.approx(1000)


# Terms against the hand sums

@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("name", ["asymmetric", "mixed"])
def test_terms_by_hand(tlef, name, edge):
    link = make_link(tlef, *LINKS[name])
    result = evaluate(link, LIBRARY, edge)
    expected = hand_terms(link, result.rdr_kohm, result.cdr_pf, result.crx_pf)
    shown = ", ".join(f"{term} {getattr(result, term) * 1e12:.3f}" for term in TERMS)
    print(f"equation: {name} {edge}: {shown} ps")
    assert result.edge == edge
    for term in TERMS:
        assert getattr(result, term) == pytest.approx(expected[term], rel=TERM_TOLERANCE), term
    assert result.total == pytest.approx(sum(expected.values()), rel=TERM_TOLERANCE)

    # Check the load of the driver fit
    wires_pf = (link.tx.length_um * link.tx.farads_per_um + link.rx.length_um * link.rx.farads_per_um) * 1e12
    assert result.load_pf == pytest.approx(wires_pf + link.lump_f * 1e12 + result.crx_pf, rel=1e-9)


@pytest.mark.parametrize("edge", EDGES)
def test_swap_moves_lump_term(tlef, edge):
    link = make_link(tlef, *LINKS["asymmetric"])
    result = evaluate(link, LIBRARY, edge)
    other = evaluate(swapped(link), LIBRARY, edge)
    shift_ps = (result.lump - other.lump) * 1e12
    expected_ps = math.log(2) * (link.tx.resistance - link.rx.resistance) * link.lump_f * 1e12
    print(f"equation: asymmetric {edge}: swapping the wires moves the lump term by {shift_ps:.1f} ps")
    assert result.rdr_kohm == pytest.approx(other.rdr_kohm, rel=1e-12)
    assert shift_ps == pytest.approx(expected_ps, rel=TERM_TOLERANCE)
    assert shift_ps == pytest.approx(SWAP_SHIFT_PS, abs=1)


# Statement example by hand

@pytest.mark.parametrize("edge", EDGES)
def test_statement_example_by_hand(tlef, library, edge):
    result = evaluate(make_link(tlef, *LINKS["statement"]), LIBRARY, edge)

    # Load and driver model
    ltx, lrx, clump = 400.0, 100.0, 50e-15
    crx = pin_capacitance(library, "nand3_2", "A", edge) * 1e-12
    load = MET2_FARADS_PER_UM * (ltx + lrx) + clump + crx
    model = driver_model(library, "buf_8", "A:X", edge, load * 1e12, 0.1)
    rdr, cdr = model.rdr_kohm * 1e3, model.cdr_pf * 1e-12

    # Equation (1) with the receiver load through the wire
    a, b = math.log(2), distributed_coefficient()
    r, c = MET2_OHMS_PER_UM, MET2_FARADS_PER_UM
    total = (
        a * (rdr + r * ltx) * clump
        + a * rdr * (c * ltx + c * lrx + crx + cdr)
        + a * r * c * ltx * lrx
        + b * (r * c * ltx**2 + r * c * lrx**2)
        + a * (r * ltx + r * lrx) * crx
    )
    print(f"equation: statement example {edge}: {result.total * 1e12:.3f} ps, by hand {total * 1e12:.3f} ps")
    print(format_terms(result))
    assert result.crx_pf * 1e-12 == pytest.approx(crx, rel=1e-12)
    assert result.load_pf * 1e-12 == pytest.approx(load, rel=1e-9)
    assert result.rdr_kohm == pytest.approx(model.rdr_kohm, rel=1e-12)
    assert result.cdr_pf == pytest.approx(model.cdr_pf, rel=1e-12)
    assert result.total == pytest.approx(total, rel=TERM_TOLERANCE)


# Lump position

@pytest.mark.parametrize("edge", EDGES)
def test_lump_near_driver_is_faster(tlef, edge):
    near_driver = evaluate(make_link(tlef, "buf_8", "A:X", "met2:200u", "200f", "met2:1800u", "nand3_2:A", 0.1),
                           LIBRARY, edge)
    near_receiver = evaluate(make_link(tlef, "buf_8", "A:X", "met2:1800u", "200f", "met2:200u", "nand3_2:A", 0.1),
                             LIBRARY, edge)
    print(f"equation: lump near the driver {near_driver.total * 1e12:.1f} ps, "
          f"near the receiver {near_receiver.total * 1e12:.1f} ps ({edge})")
    assert near_driver.load_pf == pytest.approx(near_receiver.load_pf, rel=1e-12)
    assert near_driver.total < near_receiver.total


# Receiver pin capacitance by edge

def test_receiver_capacitance_follows_edge(tlef, library):
    # Pin A has the larger fall capacitance and pin B the larger rise capacitance
    for pin in ("A", "B"):
        link = make_link(tlef, "buf_8", "A:X", "met2:400u", "50f", "met2:100u", f"nand3_2:{pin}", 0.1)
        values = {edge: evaluate(link, LIBRARY, edge).crx_pf for edge in EDGES}
        print(f"equation: nand3_2:{pin} Crx rise {values['rise']:.6f} pF, fall {values['fall']:.6f} pF")
        for edge in EDGES:
            assert values[edge] == pin_capacitance(library, "nand3_2", pin, edge)
        assert values["rise"] != values["fall"]
    assert pin_capacitance(library, "nand3_2", "A", "rise") < pin_capacitance(library, "nand3_2", "A", "fall")
    assert pin_capacitance(library, "nand3_2", "B", "rise") > pin_capacitance(library, "nand3_2", "B", "fall")


# Wire resistance ratio and report

def test_wire_resistance_ratio(tlef):
    link = make_link(tlef, *LINKS["mixed"])
    ratio = wire_resistance_ratio(link, 0.5)
    expected = (MET3_OHMS_PER_UM * 1000 + MET2_OHMS_PER_UM * 500) / 500
    print(f"equation: mixed link wire resistance over 0.5 kohm is {ratio:.4f}")
    assert ratio == pytest.approx(expected, rel=1e-12)
    assert wire_resistance_ratio(link, 1e-9) > 0
    for rdr_kohm in (0.0, -0.5):
        with pytest.raises(EquationError, match="not positive"):
            wire_resistance_ratio(link, rdr_kohm)


def test_format_terms_lists_every_term(tlef):
    result = evaluate(make_link(tlef, *LINKS["mixed"]), LIBRARY, "fall")
    text = format_terms(result)
    print("equation: report of the mixed link, fall")
    print(text)
    for term in TERMS + ("total",):
        value = result.total if term == "total" else getattr(result, term)
        line = next(line for line in text.splitlines() if line.split()[0] == term)
        assert line.endswith(" ps")
        assert float(line.split()[1]) == pytest.approx(value * 1e12, abs=1e-3)


# Errors

@pytest.mark.parametrize("edge", EDGES)
def test_refused_driver_window_propagates(tlef, library, edge):
    # nand3_2 at a 1.5 ns slew leaves over 5% in the window around 0.062 pF on both edges
    link = make_link(tlef, "nand3_2", "A:Y", "met2:0u", "57.3f", "met2:0u", "nand3_2:A", 1.5)
    print(f"equation: refused nand3_2 A:Y window at 1.5 ns ({edge})")
    with pytest.raises(DriverError, match="over the 5% limit"):
        evaluate(link, LIBRARY, edge)


def test_receiver_errors(tlef):
    cases = (
        ("nand3_2:Q", EquationError, "has no pin Q"),
        ("nand3_2:Y", EquationError, "pin Y is not an input"),
        ("nand9_1:A", DriverError, "nand9_1 is not in the library"),
    )
    for load, error, message in cases:
        print(f"equation: receiver {load} is refused")
        link = make_link(tlef, "buf_8", "A:X", "met2:400u", "50f", "met2:100u", load, 0.1)
        with pytest.raises(error, match=message):
            evaluate(link, LIBRARY, "rise")


def test_driver_errors(tlef):
    print("equation: unknown driver cell and arc are refused")
    with pytest.raises(DriverError, match="nand9_1 is not in the library"):
        evaluate(make_link(tlef, "nand9_1", "A:Y", "met2:400u", "50f", "met2:100u", "nand3_2:A", 0.1),
                 LIBRARY, "rise")
    with pytest.raises(DriverError, match="no output pin Y"):
        evaluate(make_link(tlef, "buf_8", "A:Y", "met2:400u", "50f", "met2:100u", "nand3_2:A", 0.1),
                 LIBRARY, "rise")


def test_library_errors(tlef):
    link = make_link(tlef, *LINKS["statement"])
    print("equation: garbled, missing and femtofarad libraries are refused")
    with pytest.raises(LibertyError, match="unterminated group"):
        evaluate(link, CASES / "garbled.lib", "rise")
    with pytest.raises(DriverError, match="cannot read the library"):
        evaluate(link, CASES / "missing.lib", "rise")
    with pytest.raises(EquationError, match="capacitive_load_unit"):
        evaluate(link, CASES / "femtofarad.lib", "rise")

    # The fall edge reads its own value, so only the rise edge finds a gap
    with pytest.raises(EquationError, match="has no rise_capacitance"):
        evaluate(link, CASES / "no_rise_capacitance.lib", "rise")
    with pytest.raises(DriverError, match="buf_8 is not in the library"):
        evaluate(link, CASES / "no_rise_capacitance.lib", "fall")


def test_lump_and_edge_limits(tlef):
    link = make_link(tlef, "buf_8", "A:X", "met2:400u", "0f", "met2:100u", "nand3_2:A", 0.1)
    print("equation: a zero lump and wire are taken, a lump of -1 aF, a wire of -1 nm and an unknown edge are refused")
    assert evaluate(link, LIBRARY, "rise").lump == 0.0
    with pytest.raises(EquationError, match="zero or positive"):
        evaluate(dataclasses.replace(link, lump_f=-1e-18), LIBRARY, "rise")
    with pytest.raises(EquationError, match="zero or positive"):
        evaluate(dataclasses.replace(link, lump_f=math.nan), LIBRARY, "rise")
    with pytest.raises(LinkError, match="negative"):
        parse_lump("-1a")
    assert evaluate(dataclasses.replace(link, rx=parse_wire("met2:0u", tlef)), LIBRARY, "rise").cross == 0.0
    with pytest.raises(EquationError, match="length of zero or more"):
        evaluate(dataclasses.replace(link, rx=dataclasses.replace(link.rx, length_um=-1e-3)), LIBRARY, "rise")
    with pytest.raises(EquationError, match="neither rise nor fall"):
        evaluate(link, LIBRARY, "both")
