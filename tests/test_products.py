# Fresh Liberty products of the CI sample

import tomllib
from pathlib import Path

import pytest

from eclink.char.shipped import ShippedLibrary
from eclink.char.thresholds import NAMES as THRESHOLD_NAMES
from eclink.kit import Kit
from eclink.liberty import parse_file
from eclink.spice import run_deck

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "build" / "sample"
BUILT = SAMPLE / "cells"
COMMITTED = ROOT / "lib" / "cells"
CORNER = "tt_025C_1v80"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def signed_cells():
    configuration = tomllib.loads((ROOT / "signoff" / "eclink.toml").read_text())
    return configuration["library"]["cells"]


@pytest.fixture(scope="module")
def libraries():
    found = {}
    for cell in signed_cells():
        path = BUILT / f"{cell}.lib"
        assert path.exists(), f"{path} was not built; run make sample-sky130 before the product tests"
        found[cell] = parse_file(path)
    return found


def test_every_signed_cell_is_built_and_committed(libraries):
    print(f"products: {len(libraries)} fresh libraries")
    for cell in libraries:
        assert (COMMITTED / f"{cell}.lib").exists(), f"{cell} has no committed sample in lib/cells"


def test_header_matches_kit(libraries):
    shipped = ShippedLibrary(Kit().liberty(CORNER))
    for cell, library in libraries.items():
        for name in THRESHOLD_NAMES:
            assert float(library.attr(name)) == float(shipped.library.attr(name)), f"{cell} {name}"
        assert library.attr("time_unit") == "1ns"
        assert library.complex("capacitive_load_unit") == [["1.0000000000", "pf"]]
        assert library.prologue and "eclink char" in library.prologue[0].text


def test_tables_carry_their_own_indices(libraries):
    for cell, library in libraries.items():
        templates = {group.name: group for group in library.groups("lu_table_template")}
        timings = [timing for pin in library.group("cell", cell).groups("pin") for timing in pin.groups("timing")]
        assert timings, f"{cell} has no timing group"
        for timing in timings:
            for kind in TABLES:
                table = timing.group(kind)
                assert table is not None, f"{cell} lacks {kind}"

                # A disable drives no edge, and its transitions are scalar zeros
                if timing.attr("timing_type") == "three_state_disable" and kind.endswith("transition"):
                    assert table.name == "scalar" and table.complex("values") == [['0.000000']], f"{cell} {kind}"
                    continue
                index_1 = table.complex("index_1")[0][0].split(",")
                index_2 = table.complex("index_2")[0][0].split(",")
                rows = table.complex("values")[0]
                assert table.name == f"del_1_{len(index_1)}_{len(index_2)}"
                assert table.name in templates
                assert len(rows) == len(index_1)
                assert all(len(row.split(",")) == len(index_2) for row in rows)


def test_pins_have_capacitance_and_limits(libraries):
    for cell, library in libraries.items():
        group = library.group("cell", cell)
        for pin in group.groups("pin"):
            if pin.attr("direction") == "input":
                for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    assert float(pin.attr(name)) > 0, f"{cell} {pin.name} {name}"
            else:
                last_load = max(
                    float(timing.group("cell_rise").complex("index_2")[0][0].split(",")[-1])
                    for timing in pin.groups("timing")
                )
                assert float(pin.attr("max_capacitance")) == pytest.approx(last_load)
        assert len(group.groups("pg_pin")) == 4


def test_pin_capacitance_against_a_second_simulation(libraries, tmp_path):
    """clkinv_4 A by a constant-slope current, a different method from charge over swing."""
    print("products: clkinv_4 A capacitance by a second simulation")
    kit = Kit()
    cell = "sky130_fd_sc_hd__clkinv_4"
    pin = libraries[cell].group("cell", cell).group("pin", "A")
    written = float(pin.attr("capacitance"))

    # Ramp 0 to 1.8 V in 2 ns: average current over the middle of the ramp over the slope
    deck = f"""* clkinv_4 input capacitance by ramp current
.lib "{kit.models}" tt
.include "{ROOT / 'build' / 'extracted' / (cell + '.spice')}"
.temp 25
vsupply vdd 0 1.8
vin in 0 pwl(0 0 1n 0 3n 1.8 6n 1.8 8n 0)
x1 in 0 0 vdd vdd out {cell}
.control
tran 5p 9n 0 5p
meas tran rise avg i(vin) from=1.2n to=2.8n
meas tran fall avg i(vin) from=6.2n to=7.8n
.endc
.end
"""
    measures = run_deck(deck, tmp_path, expected=["rise", "fall"], name="ramp_current")
    slope = 1.8 / 2e-9
    second = (abs(measures["rise"]) + abs(measures["fall"])) / 2 / slope * 1e12
    print(f"products: written {written * 1000:.2f} fF, ramp current {second * 1000:.2f} fF")
    assert written == pytest.approx(second, rel=0.25)


def test_three_state_tables_against_direct_runs(libraries, tmp_path):
    """The own check of every table into a three-state output, which stands in for signoff there."""
    from eclink.char.check import check_three_state, worst
    from eclink.char.shipped import ShippedLibrary
    from eclink.kit import Corner

    kit = Kit()
    thresholds = ShippedLibrary(kit.liberty(CORNER)).thresholds
    cells = [cell for cell, library in libraries.items()
             if any(pin.attr("three_state") for pin in library.group("cell", cell).groups("pin"))]
    assert cells, "no written cell has a three-state output"
    for cell in cells:
        rows = check_three_state(BUILT / f"{cell}.lib", kit, Corner.parse(CORNER), thresholds,
                                 ROOT / "build" / "extracted", tmp_path)
        for row in rows:
            print(f"three-state check: {cell} {row.text()}")
        assert {row.mode for row in rows} == {"combinational", "enable", "disable"}
        assert all(row.passed for row in rows), worst(rows).text()


def test_disable_check_fails_on_swapped_edges(libraries, tmp_path):
    """The own disable check must fail on a library whose disable rise and fall tables are swapped."""
    from eclink.char.check import check_disable
    from eclink.char.shipped import ShippedLibrary
    from eclink.kit import Corner
    from eclink.liberty import write_file

    cell = "sky130_fd_sc_hd__ebufn_2"
    library = parse_file(BUILT / f"{cell}.lib")
    pin = library.group("cell", cell).group("pin", "Z")
    timing = next(t for t in pin.groups("timing") if t.attr("timing_type") == "three_state_disable")
    one, other = timing.group("cell_rise"), timing.group("cell_fall")
    one.kind, other.kind = "cell_fall", "cell_rise"
    swapped = tmp_path / "swapped.lib"
    write_file(library, swapped)

    kit = Kit()
    thresholds = ShippedLibrary(kit.liberty(CORNER)).thresholds
    rows = check_disable(swapped, kit, Corner.parse(CORNER), thresholds, ROOT / "build" / "extracted", tmp_path / "run")
    failed = [row for row in rows if not row.passed]
    print(f"products: swapped disable tables fail {len(failed)} of {len(rows)} checks")
    assert failed


def test_arcs_match_the_kit_arcs(libraries):
    """Related pin, timing type and sense of every timing group, against the kit Liberty of the corner.

    The kit writes the select of mux2_4 as two timing groups, one positive_unate and one negative_unate,
    and so does eclink.
    """
    shipped = ShippedLibrary(Kit().liberty(CORNER), list(libraries))

    def arcs(group):
        return sorted(
            (pin.name, timing.attr("related_pin"), timing.attr("timing_type") or "combinational",
             timing.attr("timing_sense"))
            for pin in group.groups("pin") for timing in pin.groups("timing")
        )

    for cell, library in libraries.items():
        written = arcs(library.group("cell", cell))
        print(f"products: {cell} timing groups {written}")
        assert written == arcs(shipped.cell(cell))


def written_files():
    """Every Liberty file that make sample-sky130 writes; a missing one fails."""
    files = [BUILT / f"{cell}.lib" for cell in signed_cells()]
    files += [SAMPLE / name for name in ("ecl_tt_sample.lib", "ecl_tt_sample_subset.lib", "ecl_tt_sample_cap105.lib")]
    return files


@pytest.mark.parametrize("path", written_files(), ids=lambda path: path.name)
def test_liberty_parser_reads_every_written_file(path):
    from eclink.liberty.crosscheck import cross_check

    assert path.exists(), f"{path} was not written by make sample-sky130"
    counts, differences = cross_check(path)
    print(f"products: liberty-parser on {path.name}: {counts}, {len(differences)} differences")
    assert counts["tables"] > 0
    assert differences == [], differences[:5]


# signoff reads the merged library itself, so this reads the other written files
@pytest.mark.parametrize(
    "path", [path for path in written_files() if path.name != "ecl_tt_sample.lib"], ids=lambda path: path.name,
)
def test_opensta_reads_every_written_file(path):
    from eclink.sta.path import read_with_sta

    assert path.exists(), f"{path} was not written by make sample-sky130"
    cells = read_with_sta(path)
    print(f"products: OpenSTA reads {path.name} with {cells} cells and no warning")
    assert cells >= 1


def test_opensta_read_of_a_garbled_file_fails():
    from eclink.sta.path import PathError, read_with_sta

    with pytest.raises(PathError):
        read_with_sta(ROOT / "tests" / "cases" / "header" / "truncated.lib")


def check_leakage_groups(cell, group, shipped_cell):
    """Every input state once, in the kit's order, and cell_leakage_power their mean within its written digits."""
    from eclink.char.leakage import mean_leakage

    states = group.groups("leakage_power")
    whens = [state.attr("when") for state in states]
    kit_whens = [state.attr("when") for state in shipped_cell.groups("leakage_power")]
    inputs = [pin.name for pin in group.groups("pin") if pin.attr("direction") == "input"]
    assert len(states) == 2 ** len(inputs), f"{cell}: {len(states)} leakage states"
    assert whens == kit_whens, f"{cell}: states not in the kit's order"
    values = [float(state.attr("value")) for state in states]
    assert float(group.attr("cell_leakage_power")) == pytest.approx(mean_leakage(values), rel=2e-5), cell
    assert all(state.attr("related_pg_pin") is None for state in states)


def test_leakage_groups_in_the_kit_order(libraries):
    shipped = ShippedLibrary(Kit().liberty(CORNER), signed_cells())
    for cell, library in libraries.items():
        print(f"products: {cell} leakage states {len(library.group('cell', cell).groups('leakage_power'))}")
        check_leakage_groups(cell, library.group("cell", cell), shipped.cell(cell))


def test_three_state_check_counts_the_written_capacitance(libraries, tmp_path):
    """With Z's written capacitance set to 0 in a copy, the capacitor at the smallest load is the whole index, and
    the check must fail there."""
    from eclink.char.check import check_three_state
    from eclink.char.shipped import ShippedLibrary
    from eclink.kit import Corner
    from eclink.liberty import write_file

    cell = "sky130_fd_sc_hd__ebufn_2"
    library = parse_file(BUILT / f"{cell}.lib")
    pin = library.group("cell", cell).group("pin", "Z")
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        pin.set_attr(name, "0.000000")
    changed = tmp_path / "no_capacitance.lib"
    write_file(library, changed)

    kit = Kit()
    thresholds = ShippedLibrary(kit.liberty(CORNER)).thresholds
    rows = check_three_state(changed, kit, Corner.parse(CORNER), thresholds, ROOT / "build" / "extracted",
                             tmp_path / "run")
    failed = [row for row in rows if not row.passed]
    for row in failed:
        print(f"products: Z capacitance 0: {row.text()}")
    smallest = [row for row in rows if row.where == "at the smallest load"]
    assert smallest and all(not row.passed for row in smallest)
