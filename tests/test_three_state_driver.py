# Three-state driver on the load beside its output

from pathlib import Path

import pytest
from click.testing import CliRunner

from eclink.cli import main
from eclink.kit import Corner, Kit
from eclink.liberty import Table, parse_file, parse_text, table_from_group
from eclink.link.csm import CsmError, arc_setup, csm_command
from eclink.link.driver import (EDGES, DriverError, beside_output, driver_model, find_cell, own_capacitance,
                                playback_rdr, library_thresholds)

ROOT = Path(__file__).parent.parent
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
CORNER = Corner.parse("tt_025C_1v80")

# The statement's example link's whole load with the receiver's first part, beside Z, in pF
EXAMPLE_LOAD = 0.09366
PLAYBACK_LIMIT = 0.05

# A table whose corners all differ, on a load index that counts 0.004 pF of the output's own
OWN = 0.004
TABLE = Table([0.01, 0.1, 1.0], [0.005, 0.02, 0.1], [[1.0, 2.0, 4.5], [1.3, 2.6, 6.0], [3.1, 4.7, 9.9]], kind="cell_rise")


def cell_text(pin_lines):
    """A small library with one cell whose output Z carries pin_lines."""
    body = "\n".join(f"        {line}" for line in pin_lines)
    return f"""library (small) {{
  cell (tri) {{
    pin (A) {{ direction : input; capacitance : 0.002; }}
    pin (TE_B) {{ direction : input; capacitance : 0.002; }}
    pin (Z) {{
        direction : output;
        function : "A";
{body}
    }}
  }}
}}
"""


def small_cell(pin_lines):
    return find_cell(parse_text(cell_text(pin_lines)), "tri")


# The view of a table beside the output

@pytest.mark.parametrize("slew, load", [
    (0.05, 0.003),    # off the grid in both axes, first intervals
    (0.4, 0.05),      # off the grid in both axes, last intervals
    (0.1, 0.016),     # on the slew grid, at a written load less the own capacitance
])
def test_beside_table_is_the_written_table_at_load_plus_own(slew, load):
    beside = beside_output(TABLE, OWN)
    print(f"three-state driver: beside {slew} ns, {load} pF gives {beside.lookup(slew, load):.6f}, "
          f"written at {load + OWN} pF {TABLE.lookup(slew, load + OWN):.6f}")
    assert beside.index_2 == pytest.approx([0.001, 0.016, 0.096])
    assert beside.index_1 == TABLE.index_1
    assert beside.lookup(slew, load) == pytest.approx(TABLE.lookup(slew, load + OWN), rel=1e-12)


def test_no_own_capacitance_keeps_the_table():
    assert beside_output(TABLE, 0.0) is TABLE


def test_own_capacitance_just_past_the_first_load_fails():
    print("three-state driver: a load index from 0.005 pF against 0.005 and 0.0050001 pF of the output")
    assert beside_output(TABLE, 0.005).index_2[0] == 0.0
    with pytest.raises(DriverError, match="below the output's own written capacitance"):
        beside_output(TABLE, 0.0050001)


# The written capacitance of the output

def test_own_capacitance_of_a_three_state_output():
    assert own_capacitance(small_cell(['three_state : "TE_B";', "capacitance : 0.004381;"]), "Z") == 0.004381


def test_own_capacitance_of_an_ordinary_output_is_zero():
    assert own_capacitance(small_cell(["capacitance : 0.004381;"]), "Z") == 0.0


@pytest.mark.parametrize("lines, message", [
    (['three_state : "TE_B";'], "has no written capacitance"),
    (['three_state : "TE_B";', 'capacitance : "some";'], "has no written capacitance"),
    (['three_state : "TE_B";', "capacitance : -0.001;"], "has a capacitance of -0.001"),
])
def test_missing_or_garbled_own_capacitance_fails(lines, message):
    with pytest.raises(DriverError, match=message):
        own_capacitance(small_cell(lines), "Z")


# ebufn_2 A:Z of the committed library

@pytest.fixture(scope="module")
def library():
    return parse_file(LIBRARY)


def written_table(library, kind):
    cell = find_cell(library, "ebufn_2")
    timing = next(timing for timing in cell.group("pin", "Z").groups("timing")
                  if timing.attr("related_pin") == "A" and timing.attr("timing_type") in (None, "combinational"))
    return table_from_group(timing.group(kind), library)


def test_ebufn_driver_reads_the_written_table_at_load_plus_own(library):
    own = own_capacitance(find_cell(library, "ebufn_2"), "Z")
    assert own == pytest.approx(0.004381)
    for edge in EDGES:
        model = driver_model(library, "ebufn_2", "A:Z", edge, EXAMPLE_LOAD, 0.1)
        written = written_table(library, f"cell_{edge}")
        print(f"three-state driver: ebufn_2 A:Z {edge} at {EXAMPLE_LOAD} pF beside Z: Rdr {model.rdr_kohm:.4f} kohm, "
              f"Cdr {model.cdr_pf:.5f} pF, term {model.delay_ns(EXAMPLE_LOAD):.5f} ns, written table at "
              f"{EXAMPLE_LOAD + own:.5f} pF {written.lookup(0.1, EXAMPLE_LOAD + own):.5f} ns")
        assert model.table_ns == pytest.approx(written.lookup(0.1, EXAMPLE_LOAD + own), rel=1e-12)
        assert model.delay_ns(EXAMPLE_LOAD) == pytest.approx(model.table_ns, rel=0.01)


def test_ebufn_playback_matches_the_written_table(library, tmp_path):
    """Second simulation of the fit: a library ramp through Rdr into Cdr and the load beside Z, in ngspice."""
    own = own_capacitance(find_cell(library, "ebufn_2"), "Z")
    thresholds = library_thresholds(library)
    for edge in EDGES:
        model = driver_model(library, "ebufn_2", "A:Z", edge, EXAMPLE_LOAD, 0.1)
        played = playback_rdr(model, EXAMPLE_LOAD, 0.1, thresholds, Kit(), CORNER, tmp_path / edge)
        reference = written_table(library, f"cell_{edge}").lookup(0.1, EXAMPLE_LOAD + own)
        error = played / reference - 1
        print(f"three-state driver: playback {edge} {played:.5f} ns, written table {reference:.5f} ns, {error:+.2%}")
        assert abs(error) <= PLAYBACK_LIMIT


def test_current_source_setup_reads_the_load_beside_z(library):
    own = own_capacitance(find_cell(library, "ebufn_2"), "Z")
    setup = arc_setup(LIBRARY, Kit(), "ebufn_2", "A:Z", NETLISTS)
    assert setup.own_pf == own
    for edge in EDGES:
        written = written_table(library, f"cell_{edge}")
        assert setup.tables[edge].index_2 == pytest.approx([value - own for value in written.index_2], abs=1e-12)
        assert setup.tables[edge].lookup(0.1, EXAMPLE_LOAD) == pytest.approx(written.lookup(0.1, EXAMPLE_LOAD + own))


def test_current_source_setup_fails_on_an_index_below_own(tmp_path):
    text = LIBRARY.read_text().replace("capacitance : 0.004381 ;", "capacitance : 0.006 ;")
    assert text != LIBRARY.read_text(), "the written capacitance of Z is not in the library as expected"
    path = tmp_path / "own_past_index.lib"
    path.write_text(text)
    with pytest.raises(CsmError, match="below the output's own written capacitance"):
        arc_setup(path, Kit(), "ebufn_2", "A:Z", NETLISTS)


def test_cli_names_the_load_beside_z():
    result = CliRunner().invoke(main, ["driver", str(LIBRARY), "--cell", "ebufn_2", "--arc", "A:Z",
                                       "--load", str(EXAMPLE_LOAD), "--slew", "0.1"])
    print(result.output)
    assert result.exit_code == 0, result.output
    assert "Z is a three-state output: each load here is the capacitance beside it" in result.output
    assert "0.004381 pF" in result.output
    other = CliRunner().invoke(main, ["driver", str(LIBRARY), "--cell", "buf_8", "--arc", "A:X", "--load", "0.093"])
    assert other.exit_code == 0 and "three-state" not in other.output


def test_current_source_driver_fits_cout_on_the_load_beside_z(tmp_path):
    """The Cout fit that refused the arc while it read the tables without Z's own capacitance."""
    text = csm_command(str(LIBRARY), Kit(), "ebufn_2", "A:Z", slew="0.1", netlist_dir=NETLISTS,
                       run_root=tmp_path / "run", load=str(EXAMPLE_LOAD), table_dir=tmp_path / "csm", progress=print)
    print(text)
    assert "Z is a three-state output: each load here is the capacitance beside it" in text
    errors = [float(line.split()[-1]) for line in text.splitlines() if line.split() and line.split()[-1][0] in "+-"]
    assert len(errors) == 6 and max(abs(error) for error in errors) < 5.0, errors
