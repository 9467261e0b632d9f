# Leakage against a second simulation of its own

from pathlib import Path

from eclink.char.jobs import POWER_NODES, setting_values
from eclink.kit import Kit
from eclink.liberty import parse_file
from eclink.spice import fill_template, run_deck

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "sample" / "ecl_tt_sample.lib"
NETLISTS = ROOT / "build" / "extracted"
DECK = ROOT / "tests" / "cases" / "leakage" / "hold_low.sp"
CELL = "sky130_fd_sc_hd__clkinv_4"

# The library's value and the transient's mean agree within this share
LIMIT = 0.01


def test_inverter_input_low_against_a_transient(tmp_path):
    """The operating point of clkinv_4 with A low, as written, against a 200 ns transient that holds A low."""
    assert LIBRARY.exists(), f"{LIBRARY} was not built; run make sample-sky130 first"
    library = parse_file(LIBRARY)
    cell = library.group("cell", CELL)
    states = {group.attr("when"): float(group.attr("value")) for group in cell.groups("leakage_power")}
    unit = library.attr("leakage_power_unit")
    assert unit == "1nW", unit
    written = states["!A"] * 1e-9

    # Hold the input low through a transient and take the mean supply power at its end
    kit = Kit("sky130A")
    corner = kit.corner("tt_025C_1v80")
    netlist = NETLISTS / f"{CELL}.spice"
    ports = next(line.split()[2:] for line in netlist.read_text().splitlines() if line.lower().startswith(".subckt"))
    nodes = ["in" if port == "A" else "out" if port == "Y" else POWER_NODES[port] for port in ports]
    deck = fill_template(DECK, {**setting_values(corner, kit.spice_models, netlist, corner.vdd), "cell": CELL,
                                "ports": " ".join(nodes)})
    measures = run_deck(deck, tmp_path, expected=["supply_current"], name="hold_low")
    transient = -measures["supply_current"] * corner.vdd
    error = written / transient - 1.0
    print(f"leakage: clkinv_4 with A low, library {written * 1e12:.5f} pW, transient {transient * 1e12:.5f} pW, "
          f"{100 * error:+.3f}%")
    assert abs(error) <= LIMIT

    # The other state is far from it, so a swapped state would fail
    assert abs(states["A"] * 1e-9 / transient - 1.0) > 10 * LIMIT
