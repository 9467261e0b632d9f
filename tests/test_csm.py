# Current-source driver

import dataclasses
import os
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from eclink.cli import main
from eclink.errors import EclinkError
from eclink.extract.runner import extract_cells
from eclink.kit import Kit
from eclink.liberty import LibertyError
from eclink.link import csm
from eclink.link.csm import (CoutFit, CsmError, CurrentSourceDriver, CurrentTable, arc_setup, check_settled,
                             fit_cout, held_output_run, load_table, model_delay_ns, nearest_loads, playback,
                             read_wrdata)
from eclink.link.solver import RCNetwork, simulate

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
CASES = ROOT / "tests" / "cases" / "csm"
SLEW = 0.1
SHARE = 0.5

# Grid loads of buf_8 near 0.05, 0.1 and 0.2 pF; the fit around 0.1 pF takes 0.05, 0.0955 and 0.141
CHECK_LOADS = (0.05, 0.09551975, 0.232079)


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


@pytest.fixture(scope="module")
def netlists(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    print("csm: extract buf_8")
    extract_cells(kit, ["buf_8"], out_dir=folder, jobs=1, run_root=folder / "run")
    return folder


@pytest.fixture(scope="module")
def built(netlists, tmp_path_factory):
    """One held-output run of buf_8 A:X through the command line, shared by the tests below."""
    print("csm: held-output run of buf_8 A:X at slew 0.1 ns")
    folder = tmp_path_factory.mktemp("csm")
    runner = CliRunner()
    started = os.getcwd()
    os.chdir(folder)
    try:
        result = runner.invoke(main, [
            "driver", str(LIBRARY), "--cell", "buf_8", "--arc", "A:X", "--csm", "--slew", "0.1",
            "--netlists", str(netlists),
        ])
    finally:
        os.chdir(started)
    print(result.output)
    return result, Path(folder)


@pytest.fixture(scope="module")
def tables(built):
    result, place = built
    assert result.exit_code == 0, result.output
    return {edge: load_table(place / "build" / "csm" / f"buf_8_A_X_{edge}_0.1.npz") for edge in ("rise", "fall")}


@pytest.fixture(scope="module")
def delay_tables(kit, netlists):
    return arc_setup(LIBRARY, kit, "buf_8", "A:X", netlists).tables


# Command and stored tables

def test_command_prints_cout_fit_loads_and_tables(built):
    result, place = built
    assert result.exit_code == 0, result.output
    text = result.output
    assert "sky130_fd_sc_hd__buf_8 A:X current-source driver at slew 0.1 ns" in text
    assert "Cout (fF)" in text and "error (%)" in text
    for edge in ("rise", "fall"):
        row = next(line for line in text.splitlines() if line.startswith(f"{edge}  "))
        assert float(row.split()[2]) > 0
        assert f"{edge} table: build/csm/buf_8_A_X_{edge}_0.1.npz" in text
        assert (place / "build" / "csm" / f"buf_8_A_X_{edge}_0.1.npz").is_file()
    for load in ("0.05", "0.09552", "0.14104"):
        assert sum(line.split()[-4] == load for line in text.splitlines() if len(line.split()) >= 4) == 2
    assert (place / "build" / "run" / "csm_buf_8_A_X_0.1" / "held_output.sp").is_file()


def test_stored_table_names_netlist_deck_and_slew(tables):
    for edge, (table, cout) in tables.items():
        print(f"csm: {edge} Cout {cout * 1e15:.3f} fF, fit loads {table.extra['fit_loads']}")
        assert table.edge == edge and table.input_edge == edge
        assert table.netlist == "sky130_fd_sc_hd__buf_8.spice"
        assert table.deck == "held_output.sp"
        assert table.slew_ns == SLEW
        assert len(table.levels) == 19 and table.levels[0] == 0 and table.levels[-1] == pytest.approx(1.8)
        assert 0 < cout < 50e-15
        assert table.extra["fit_loads"] == pytest.approx([0.05, 0.09551975, 0.1410395])


def test_held_output_deck_has_a_title_line(built):
    _, place = built
    deck = (place / "build" / "run" / "csm_buf_8_A_X_0.1" / "held_output.sp").read_text()
    assert deck.startswith("* eclink held-output run: sky130_fd_sc_hd__buf_8 A:X")
    assert deck.count("vhold") >= 19


def test_table_current_charges_on_rise_and_discharges_on_fall(tables):
    rise, _ = tables["rise"]
    fall, _ = tables["fall"]
    assert rise.currents[0, -1] > 0.5e-3 and rise.currents[-1, -1] == pytest.approx(0, abs=1e-6)
    assert fall.currents[-1, -1] < -0.5e-3 and fall.currents[0, -1] == pytest.approx(0, abs=1e-6)


# Delay against the library

@pytest.mark.parametrize("load", CHECK_LOADS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_into_lumped_loads_within_2_percent(tables, delay_tables, edge, load):
    table, cout = tables[edge]
    model = model_delay_ns(table, cout, load, SHARE)
    reference = delay_tables[edge].lookup(SLEW, load)
    print(f"csm: {edge} {load:g} pF model {model:.5f} ns, table {reference:.5f} ns, {100 * (model / reference - 1):+.2f}%")
    assert model == pytest.approx(reference, rel=0.02)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_half_step_moves_delay_little(tables, edge):
    table, cout = tables[edge]
    network = RCNetwork()
    network.add_capacitor("out", 0.1e-12)
    driver = CurrentSourceDriver({edge: table}, {edge: cout})
    normal = simulate(network, driver, edge, "out")
    half = simulate(network, driver, edge, "out", step=table.time_spacing / 2)
    print(f"csm: {edge} step {normal.step * 1e12:g} ps {normal.delay * 1e12:.4f} ps, half step {half.delay * 1e12:.4f} ps")
    assert normal.step == table.time_spacing
    assert half.delay == pytest.approx(normal.delay, rel=1e-4)


def test_not_every_check_load_is_a_fit_load(tables):
    table, _ = tables["rise"]
    assert not set(CHECK_LOADS) <= set(table.extra["fit_loads"])


# Playback in ngspice

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_playback_matches_solver_and_table(tables, delay_tables, edge, tmp_path):
    table, cout = tables[edge]
    load = 0.09551975
    played = playback(table, cout, load, SHARE, tmp_path)
    model = model_delay_ns(table, cout, load, SHARE)
    reference = delay_tables[edge].lookup(SLEW, load)
    print(f"csm: playback {edge} {played:.5f} ns, solver {model:.5f} ns, table {reference:.5f} ns")
    assert played == pytest.approx(model, rel=0.02)
    assert played == pytest.approx(reference, rel=0.05)
    deck = (tmp_path / "csm_playback.sp").read_text()
    assert deck.startswith("* eclink current-source playback")
    assert "table2D" in deck


def test_playback_of_a_halved_table_is_outside(tables, delay_tables, tmp_path):
    table, cout = tables["rise"]
    load = 0.09551975
    halved = dataclasses.replace(table, currents=table.currents / 2)
    played = playback(halved, cout, load, SHARE, tmp_path)
    reference = delay_tables["rise"].lookup(SLEW, load)
    print(f"csm: halved table {played:.5f} ns against {reference:.5f} ns")
    assert abs(played / reference - 1) > 0.05


def test_playback_with_swapped_edges_is_outside(tables, delay_tables, tmp_path):
    # Play the fall table, turned over, as the rise edge
    fall, cout = tables["fall"]
    swapped = dataclasses.replace(fall, edge="rise", input_edge="rise", currents=-fall.currents[::-1])
    load = 0.232079
    played = playback(swapped, cout, load, SHARE, tmp_path)
    reference = delay_tables["rise"].lookup(SLEW, load)
    print(f"csm: swapped edges {played:.5f} ns against cell_rise {reference:.5f} ns")
    assert abs(played / reference - 1) > 0.05


def test_playback_that_leaves_the_table_fails(tmp_path):
    # A current that ignores the output voltage drives it past the guard row
    times = np.arange(0, 501) * 1e-12
    levels = np.linspace(0, 1.8, 19)
    table = CurrentTable("rise", "rise", times, levels, np.full((19, 501), 1e-3), 1.8, 0.0, SLEW)
    with pytest.raises(CsmError, match="beyond the table"):
        playback(table, 1e-15, 0.05, SHARE, tmp_path)


def test_playback_guard_rows_extend_linearly():
    times = np.arange(0, 3) * 1e-12
    levels = np.linspace(0, 1.8, 19)
    currents = np.array([[2e-3 - 1e-3 * level] * 3 for level in levels])
    table = CurrentTable("rise", "rise", times, levels, currents, 1.8, 0.0, SLEW)
    rows_levels, rows = table.playback_rows()
    assert rows_levels[0] == pytest.approx(-0.1) and rows_levels[-1] == pytest.approx(1.9)
    assert rows[0][0] == pytest.approx(2.1e-3) and rows[-1][0] == pytest.approx(0.1e-3)
    assert table.current(0.5e-12, -0.1)[0] == pytest.approx(2.1e-3)


# Cout fit

def test_cout_fit_limit_just_past_fails(tables, delay_tables):
    table, _ = tables["fall"]
    references = {load: delay_tables["fall"].lookup(SLEW, load) for load in (0.05, 0.09551975, 0.1410395)}
    fit = fit_cout(table, references, SHARE)
    print(f"csm: fall fit worst {fit.worst:.4%}")
    assert fit.worst > 0
    fit_cout(table, references, SHARE, limit=fit.worst * 1.01)
    with pytest.raises(CsmError, match="over the"):
        fit_cout(table, references, SHARE, limit=fit.worst * 0.99)


@pytest.mark.parametrize("model, worst", [((0.103, 0.098), 0.03), ((0.097, 0.102), 0.03)])
def test_cout_fit_worst_is_largest_error(model, worst):
    fit = CoutFit("rise", 1e-15, (0.05, 0.1), model, (0.1, 0.1))
    assert fit.worst == pytest.approx(worst)


@pytest.mark.parametrize("loads", [
    [0.01, 0.03, 0.05, 0.0955, 0.141, 0.232],
    [0.0955, 0.141, 0.232, 0.05, 0.03, 0.01],
])
def test_nearest_loads_by_ratio(loads):
    picked = nearest_loads(sorted(loads), 0.1)
    assert picked == [0.05, 0.0955, 0.141]
    assert nearest_loads(sorted(loads), 0.2) == [0.0955, 0.141, 0.232]


def test_nearest_loads_outside_grid_or_count_fails():
    loads = [0.01, 0.05, 0.1, 0.2, 0.5]
    with pytest.raises(CsmError, match="outside the grid"):
        nearest_loads(loads, 0.6)
    with pytest.raises(CsmError, match="3 to 5"):
        nearest_loads(loads, 0.1, count=2)
    with pytest.raises(CsmError, match="3 to 5"):
        nearest_loads(loads + [1.0], 0.1, count=6)


# Held-output data and settling

def test_wrdata_reads_complete_file():
    times, currents = read_wrdata(CASES / "held_complete.txt", ["i(vhold0)", "i(vhold1)"], 3e-12)
    assert times.tolist() == [0.0, 1e-12, 2e-12, 3e-12]
    assert currents.shape == (2, 4) and currents[1, 0] == -2e-4


@pytest.mark.parametrize("name, message", [
    ("held_missing.txt", "does not exist"),
    ("held_short.txt", "is short"),
    ("held_garbled.txt", "held_garbled.txt:3: expected 3 numbers"),
    ("held_header.txt", "header"),
])
def test_wrdata_missing_short_or_garbled_fails(name, message):
    with pytest.raises(CsmError, match=message):
        read_wrdata(CASES / name, ["i(vhold0)", "i(vhold1)"], 3e-12)


def settle_case(moves):
    """Two levels that each move by a share of the 1 mA peak over the last tenth of the run."""
    times = np.linspace(0, 1e-9, 101)
    currents = np.ones((2, 101)) * 0.5e-3
    currents[0, 0] = 1e-3
    for row, share in enumerate(moves):
        currents[row, -5:] += np.linspace(0, share * 1e-3, 5)
    return times, currents


@pytest.mark.parametrize("moves, level", [((0.0011, 0.0005), "0 V"), ((0.0005, 0.0011), "1.8 V")])
def test_settle_names_the_worst_level(moves, level):
    times, currents = settle_case(moves)
    with pytest.raises(CsmError, match=f"current at {level} does not settle"):
        check_settled(times, currents, np.array([0.0, 1.8]), "case")


def test_settle_just_inside_limit_passes():
    times, currents = settle_case((0.0009, 0.0009))
    check_settled(times, currents, np.array([0.0, 1.8]), "case")


def test_run_cut_too_short_does_not_settle(kit, netlists, tmp_path):
    setup = arc_setup(LIBRARY, kit, "buf_8", "A:X", netlists)
    print("csm: held-output run cut at the end of the input ramp")
    with pytest.raises(CsmError, match=r"held-output run .*held_rise.txt: the current at .* does not settle"):
        held_output_run(setup, kit, SLEW, tmp_path, tail_ns=0.0)


def test_side_inputs_and_inverting_arc(kit, tmp_path):
    # Only the netlist's presence is checked before a run
    (tmp_path / "sky130_fd_sc_hd__a22oi_1.spice").write_text("* placeholder\n")
    setup = arc_setup(LIBRARY, kit, "a22oi_1", "A1:Y", tmp_path)
    print(f"csm: a22oi_1 A1:Y state {setup.state.when()}, ports {setup.port_nodes('out0')}")
    wiring = dict(zip(setup.ports, setup.port_nodes("out0").split()))
    assert wiring == {"A1": "in", "A2": "vdd", "B1": "0", "B2": "0", "VGND": "0", "VNB": "0", "VPB": "vdd",
                      "VPWR": "vdd", "Y": "out0"}
    assert setup.input_edge("rise") == "fall" and setup.input_edge("fall") == "rise"


# Errors

@pytest.mark.parametrize("cell, arc, message", [
    ("nosuchcell_1", "A:X", "cell nosuchcell_1 is not in the library"),
    ("buf_8", "B:X", "no combinational arc B:X"),
    ("buf_8", "A:Y", "no output pin Y"),
    ("buf_8", "AX", "not of the form"),
])
def test_unknown_cell_or_arc_fails(kit, netlists, cell, arc, message):
    with pytest.raises(CsmError, match=message):
        arc_setup(LIBRARY, kit, cell, arc, netlists)


def test_garbled_library_fails(kit, netlists):
    with pytest.raises(LibertyError):
        arc_setup(CASES / "garbled.lib", kit, "buf_8", "A:X", netlists)


def test_missing_library_or_netlist_fails(kit, netlists, tmp_path):
    with pytest.raises(CsmError, match="does not exist"):
        arc_setup(tmp_path / "none.lib", kit, "buf_8", "A:X", netlists)
    with pytest.raises(CsmError, match="no extracted netlist"):
        arc_setup(LIBRARY, kit, "buf_8", "A:X", tmp_path)


def test_stored_table_missing_or_garbled_fails(tables, tmp_path):
    with pytest.raises(CsmError, match="does not exist"):
        load_table(tmp_path / "none.npz")
    with pytest.raises(CsmError, match="cannot be read"):
        load_table(CASES / "not_a_table.npz")
    table, _ = tables["rise"]
    np.savez(tmp_path / "partial.npz", times=table.times, levels=table.levels)
    with pytest.raises(CsmError, match="lacks"):
        load_table(tmp_path / "partial.npz")


def test_command_with_unknown_cell_fails(netlists, tmp_path):
    runner = CliRunner()
    result = runner.invoke(main, [
        "driver", str(LIBRARY), "--cell", "nosuchcell_1", "--arc", "A:X", "--csm",
        "--netlists", str(netlists), "--run-dir", str(tmp_path),
    ])
    print(result.output)
    assert result.exit_code == 1
    assert "cell nosuchcell_1 is not in the library" in result.output


def test_non_positive_slew_fails(kit, netlists, tmp_path):
    with pytest.raises(EclinkError, match="not positive"):
        csm.build_driver(LIBRARY, kit, "buf_8", "A:X", 0.0, netlist_dir=netlists, run_root=tmp_path, table_dir=tmp_path)


def test_data_that_ends_a_few_parts_in_a_billion_early_is_read(tmp_path):
    print("csm: ngspice's nine-digit stop time is not a short run")
    from eclink.link.csm import read_wrdata
    stop = 1.2523456789e-09
    for end, passes in ((stop * (1 - 5e-9), True), (stop * (1 - 2e-6), False)):
        path = tmp_path / "held.txt"
        path.write_text(f"time i1\n0 0.0\n{stop / 2:.9e} 1.0\n{end:.9e} 0.5\n")
        if passes:
            read_wrdata(path, ["i1"], stop)
        else:
            with pytest.raises(CsmError, match="short"):
                read_wrdata(path, ["i1"], stop)
