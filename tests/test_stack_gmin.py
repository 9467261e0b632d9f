# Tables of cells with stack nodes at the sign-off's gmin

from pathlib import Path

import pytest

from eclink.bounds import TABLE
from eclink.char.arcs import SideState
from eclink.char.check import simulate_driven
from eclink.char.leakage import GMIN
from eclink.char.shipped import ShippedLibrary
from eclink.kit import Corner, Kit
from eclink.liberty import parse_file, table_from_group

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
CORNER = "tt_025C_1v80"

# Slow slews and small loads, where a stack node that gmin's shunts discharge moves the delay most. The
# ebufn_2 loads are the load index, which counts Z's written capacitance beside the capacitor.
ROWS = [
    ("nand3_2", "C", "Y", "combinational", "cell_fall", {"A": True, "B": True}, 1.5, 0.0005, "on the grid"),
    ("nand3_2", "C", "Y", "combinational", "cell_fall", {"A": True, "B": True}, 1.224, 0.00082, "between"),
    ("ebufn_2", "TE_B", "Z", "three_state_enable", "rise_transition", {"A": True}, 1.5, 0.0076347, "between"),
    ("ebufn_2", "TE_B", "Z", "three_state_enable", "rise_transition", {"A": True}, 1.224, 0.007901, "between"),
    ("ebufn_2", "TE_B", "Z", "three_state_enable", "cell_rise", {"A": True}, 0.411, 0.007901, "between"),
]


@pytest.fixture(scope="module")
def setting():
    assert LIBRARY.exists(), f"{LIBRARY} is missing"
    kit = Kit()
    return kit, parse_file(LIBRARY), ShippedLibrary(kit.liberty(CORNER)).thresholds


def table_and_capacitance(library, cell, related, pin, timing_type, kind):
    group = library.group("cell", cell).group("pin", pin)
    timing = next(t for t in group.groups("timing")
                  if t.attr("related_pin") == related and (t.attr("timing_type") or "combinational") == timing_type)
    pin_pf = float(group.attr("capacitance")) if group.attr("three_state") else 0.0
    return table_from_group(timing.group(kind), library), pin_pf


@pytest.mark.parametrize("row", ROWS, ids=[f"{row[0]}_{row[1]}_{row[4]}_{row[6]}_{row[7]}" for row in ROWS])
def test_table_against_a_run_at_the_signoff_gmin(setting, row, tmp_path):
    kit, library, thresholds = setting
    short, related, pin, timing_type, kind, values, slew, load, where = row
    cell = kit.full_name(short)
    table, pin_pf = table_and_capacitance(library, cell, related, pin, timing_type, kind)
    edge = kind.split("_")[-1] if kind.startswith("cell") else kind.split("_")[0]
    mode = "enable" if timing_type == "three_state_enable" else "combinational"

    # The state whose output moves along the table's edge
    if mode == "enable":
        state = SideState(values, positive=edge == "rise", edge_rises=False)
        input_rises = None
    else:
        state = SideState(values, positive=False)
        input_rises = edge == "fall"
    output, delay, transition = simulate_driven(
        kit, Corner.parse(CORNER), thresholds, 1.8, NETLISTS / f"{cell}.spice", cell, kit.ports(cell), pin, related,
        state, slew, load, tmp_path, pin_pf, mode, input_rises)
    assert output == edge
    simulated = delay if kind.startswith("cell") else transition
    written = table.lookup(slew, load)
    error = abs(written - simulated)
    print(f"stack gmin: {short} {related}:{pin} {kind} {where} at {slew} ns and {load * 1000:.4g} fF, gmin {GMIN:g} S: "
          f"table {written * 1000:.2f} ps, ngspice {simulated * 1000:.2f} ps ({100 * (written / simulated - 1):+.2f}%)")
    assert error <= TABLE.allowed(simulated)
