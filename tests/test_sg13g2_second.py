# sg13g2 delay and pin capacitance against a second simulation

from pathlib import Path

import pytest

from eclink.kit import Kit, model_values
from eclink.liberty import parse_file, table_from_group
from eclink.spice import run_deck

ROOT = Path(__file__).resolve().parents[1]
CELL = "sg13g2_inv_4"
BUILT = ROOT / "build" / "sg13g2" / "sample" / f"{CELL}.lib"
NETLIST = ROOT / "build" / "sg13g2" / "extracted" / f"{CELL}.spice"
CORNER = "typ_1p20V_25C"
VDD = 1.2

DECK = """* second simulation of {cell}: one straight ramp each way, one load
.lib "{models}" {process}
.include "{netlist}"
.temp 25
vsupply vdd 0 {vdd}
{source}
x1 y a vdd 0 {cell}
{load}
.control
{osdi}
set num_threads=1
tran 1p {stop}n 0 1p
{measures}
.endc
.end
"""


@pytest.fixture(scope="module")
def built():
    assert BUILT.is_file(), f"{BUILT} was not written by make sample-sg13g2"
    assert NETLIST.is_file(), f"{NETLIST} was not written by make sg13g2-extract"
    library = parse_file(BUILT)
    return library, library.group("cell", CELL)


def deck(source, load, stop, measures):
    kit = Kit("ihp-sg13g2")
    values = model_values(kit.corner(CORNER), kit.spice_models)
    return DECK.format(cell=CELL, netlist=NETLIST, vdd=VDD, source=source, load=load, stop=stop,
                       measures="\n".join(measures), **values)


def test_delay_at_a_grid_point(built, tmp_path):
    library, cell = built
    timing = cell.group("pin", "Y").groups("timing")[0]
    tables = {kind: table_from_group(timing.group(kind), library) for kind in ("cell_rise", "cell_fall")}
    index_1, index_2 = tables["cell_rise"].index_1, tables["cell_rise"].index_2
    i, j = len(index_1) // 2, len(index_2) // 2
    slew, load = index_1[i], index_2[j]
    print(f"sg13g2: {CELL} A to Y at slew {slew:g} ns and load {load:g} pF")

    # Rail to rail in slew / 0.6, so that 20% to 80% takes the slew
    full = slew / 0.6
    first, second = 0.2, 0.2 + full + 10.0
    source = (f"vin a 0 pwl(0 0 {first}n 0 {first + full:.6g}n {VDD} {second}n {VDD} "
              f"{second + full:.6g}n 0)")
    measures = [f"meas tran fall trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1",
                f"meas tran rise trig v(a) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1"]
    found = run_deck(deck(source, f"cload y 0 {load}p", second + full + 10.0, measures), tmp_path,
                     ["fall", "rise"], name="delay")
    table = {"cell_fall": tables["cell_fall"].values[i][j], "cell_rise": tables["cell_rise"].values[i][j]}
    simulated = {"cell_fall": found["fall"] * 1e9, "cell_rise": found["rise"] * 1e9}

    # Allow half the difference of the two edges, so that swapped edges fail
    allowed = abs(table["cell_rise"] - table["cell_fall"]) / 2
    for kind in table:
        print(f"sg13g2: {kind} table {table[kind] * 1e3:.2f} ps, second simulation {simulated[kind] * 1e3:.2f} ps, "
              f"allowed {allowed * 1e3:.2f} ps")
        assert abs(table[kind] - simulated[kind]) <= allowed


def test_pin_capacitance_by_constant_current(built, tmp_path):
    _, cell = built
    pin = cell.group("pin", "A")
    table = {"rise": float(pin.attr("rise_capacitance")), "fall": float(pin.attr("fall_capacitance"))}
    print(f"sg13g2: {CELL} A, rise {table['rise'] * 1e3:.3f} fF and fall {table['fall'] * 1e3:.3f} fF in the library")

    # Charge the input with a constant current from one rail to the other, output unloaded
    current = 1e-6
    simulated = {}
    for edge, start, sign in (("rise", 0.0, 1), ("fall", VDD, -1)):
        source = (f"iin 0 a dc {sign * current}\n"
                  f"vhold a0 0 {start}\nshold a a0 hold 0 sw_hold\nvrelease hold 0 pwl(0 1 1n 1 1.001n 0)\n"
                  ".model sw_hold sw vt=0.5 ron=1 roff=1e15")
        target = VDD if edge == "rise" else 0.0
        measures = [f"meas tran reach when v(a)={target * 0.98 + (1 - 0.98) * start:.6g} {edge}=1",
                    f"meas tran leave when v(a)={target * 0.02 + (1 - 0.02) * start:.6g} {edge}=1"]
        found = run_deck(deck(source, "", 40.0, measures), tmp_path / edge, ["reach", "leave"], name="pincap")
        simulated[edge] = current * (found["reach"] - found["leave"]) / (0.96 * VDD) * 1e12

    allowed = max(abs(table["rise"] - table["fall"]) / 2, 0.05 * max(table.values()))
    for edge in table:
        print(f"sg13g2: {edge}_capacitance second simulation {simulated[edge] * 1e3:.3f} fF, "
              f"allowed {allowed * 1e3:.3f} fF")
        assert abs(table[edge] - simulated[edge]) <= allowed
