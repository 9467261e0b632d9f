# Chain path gate on the committed library

from pathlib import Path

import pytest

from eclink.cores import available_cores
from eclink.kit import Kit
from eclink.link.csm import load_library
from eclink.sta.chain import (chain_sdc, chain_verilog, evaluate_chains, read_chains, stage_cells, output_edge,
                              parse_stage)
from eclink.sta.path import PathError, format_table, path_misses, worst_row, write_table

ROOT = Path(__file__).resolve().parents[1]
CHAINS = ROOT / "tests" / "cases" / "path" / "chains.csv"
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "chain"
HEADER = "name,stages,link_after,tx,lump,rx,slew_ns\n"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def rows(kit):
    assert LIBRARY.exists(), f"{LIBRARY} is missing"
    chains = read_chains(CHAINS, kit)
    print(f"chain gate: {len(chains)} chains, OpenSTA with case analysis on the tied pins against ngspice, "
          f"one deck a thread")
    rows = evaluate_chains(chains, LIBRARY, kit, OUT, netlist_dir=NETLISTS, jobs=available_cores())
    print(f"chain gate: {write_table(rows, OUT / 'chains.csv')}")
    print(format_table(rows))
    return rows


def test_every_chain_edge_within_bound(rows):
    top = worst_row(rows)
    print(f"chain gate: worst {top.link} {top.edge} {100 * top.error:+.2f}%, {top.ratio:.3f} of the bound")
    misses = path_misses(rows)
    assert not misses, [(row.link, row.edge, f"{100 * row.error:+.2f}%") for row in misses]


def test_edges_at_y_follow_the_stage_senses(kit, rows):
    chains = {chain.name: chain for chain in read_chains(CHAINS, kit)}
    library = load_library(LIBRARY)
    for row in rows:
        cells = stage_cells(chains[row.link], kit, library, NETLISTS)
        print(f"chain gate: {row.link} {row.edge} at a gives {row.output} at y")
        assert row.output == output_edge(cells, row.edge)


# Reading the chains

def write_case(tmp_path, rows):
    path = tmp_path / "chains.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in rows))
    return path


def test_stage_text_round_trip(kit):
    stage = parse_stage("mux2_4 S X A0=0 A1=1", kit)
    print(f"chain: parsed {stage.text()}")
    assert stage.cell == "sky130_fd_sc_hd__mux2_4"
    assert stage.ties == {"A0": False, "A1": True}


@pytest.mark.parametrize("row, words", [
    ("bad,clkinv_4 A,0,,,,0.1", "not CELL INPUT OUTPUT"),
    ("bad,ebufn_2 A Z TE_B=2,0,,,,0.1", "TE_B=2"),
    ("bad,ebufn_2 A Z TE_B=0 TE_B=1,0,,,,0.1", "TE_B=1"),
    ("bad,clkinv_4 A Y; clkinv_4 A Y,2,met2:10u,0f,met2:10u,0.1", "link_after 2"),
    ("bad,clkinv_4 A Y; clkinv_4 A Y,1,met2:10u,,met2:10u,0.1", "needs tx, lump and rx"),
    ("bad,clkinv_4 A Y; clkinv_4 A Y,0,met2:10u,0f,met2:10u,0.1", "without a link_after"),
    ("bad,clkinv_4 A Y,0,,,,-0.1", "not positive"),
    ("bad,clkinv_4 A Y,0,,,", "fields"),
    ("bad,nokit_cell A Y,0,,,,0.1", "nokit_cell"),
])
def test_garbled_row_fails(kit, tmp_path, row, words):
    print(f"chain: garbled row {row!r}")
    with pytest.raises(PathError, match=words):
        read_chains(write_case(tmp_path, [row]), kit)


def test_repeated_name_and_missing_file_fail(kit, tmp_path):
    print("chain: a repeated name, a wrong header and a missing file")
    with pytest.raises(PathError, match="repeated"):
        read_chains(write_case(tmp_path, ["one,clkinv_4 A Y,0,,,,0.1", "one,clkinv_4 A Y,0,,,,0.1"]), kit)
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("name,stages\none,clkinv_4 A Y\n")
    with pytest.raises(PathError, match="header"):
        read_chains(wrong, kit)
    with pytest.raises(PathError, match="does not exist"):
        read_chains(tmp_path / "none.csv", kit)


@pytest.mark.parametrize("stage, words", [
    ("ebufn_2 A Z TE_B=1", "does not carry"),
    ("mux2_4 S X A0=1 A1=1", "does not carry"),
    ("mux2_4 S X A0=1", "tied pins"),
    ("clkinv_4 B Y", "not an input"),
    ("clkinv_4 A Q", "not an output"),
])
def test_stage_that_does_not_carry_the_edge_fails(kit, tmp_path, stage, words):
    print(f"chain: stage {stage!r} against the committed library")
    chain = read_chains(write_case(tmp_path, [f"bad,{stage},0,,,,0.1"]), kit)[0]
    with pytest.raises(PathError, match=words):
        stage_cells(chain, kit, load_library(LIBRARY), NETLISTS)


def test_senses_of_the_mux_select(kit, tmp_path):
    chains = read_chains(write_case(tmp_path, ["follow,mux2_4 S X A0=0 A1=1,0,,,,0.1",
                                               "invert,mux2_4 S X A0=1 A1=0,0,,,,0.1"]), kit)
    library = load_library(LIBRARY)
    senses = [stage_cells(chain, kit, library, NETLISTS)[0].positive for chain in chains]
    print(f"chain: mux2_4 S with A0=0 A1=1 and with A0=1 A1=0: positive {senses}")
    assert senses == [True, False]
    cells = stage_cells(chains[1], kit, library, NETLISTS)
    assert [output_edge(cells, edge) for edge in ("rise", "fall")] == ["fall", "rise"]


def test_verilog_and_sdc_tie_the_pins(kit, tmp_path):
    chain = read_chains(write_case(tmp_path, ["tied,clkinv_4 A Y; mux2_4 S X A0=0 A1=1; clkinv_4 A Y,0,,,,0.1"]),
                        kit)[0]
    cells = stage_cells(chain, kit, load_library(LIBRARY), NETLISTS)
    verilog = chain_verilog(chain, cells)
    sdc = chain_sdc(chain, 0.1, 0.01)
    print(verilog)
    print(sdc)
    assert "module chain_path (a, y, tie0, tie1);" in verilog
    assert "sky130_fd_sc_hd__mux2_4 u2 (.A0(tie0), .A1(tie1), .S(n1), .X(n2));" in verilog
    assert "set_case_analysis 0 [get_ports tie0]" in sdc and "set_case_analysis 1 [get_ports tie1]" in sdc
    assert "set_input_transition 0.1 [get_ports a]" in sdc


def test_two_stage_chain_with_a_link_is_the_path_deck(kit, tmp_path):
    from eclink.link.points import read_points
    from eclink.sta.path import path_cells, run_path_deck, sta_delays

    # The statement's example as a chain of two stages against the path gate's own deck of it
    chain = read_chains(write_case(tmp_path, [
        "example,buf_8 A X; nand3_2 A Y B=1 C=1,1,met2:400u,50f,met2:100u,0.1"]), kit)[0]
    rows = evaluate_chains([chain], LIBRARY, kit, tmp_path / "chain", netlist_dir=NETLISTS)
    link = next(point.link for point in read_points(ROOT / "tests" / "cases" / "link_points.csv", kit)
                if point.name == "statement_example")
    cells = path_cells(link, kit, LIBRARY, NETLISTS)
    spice = run_path_deck(link, cells, kit, tmp_path / "path")
    sta = sta_delays(link, cells, LIBRARY, tmp_path / "path")
    for row in rows:
        print(f"chain: example {row.edge}: chain OpenSTA {row.sta_ns:.4f} ns against path {sta[row.edge]:.4f} ns, "
              f"chain ngspice {row.spice_ns:.4f} ns against path {spice[row.edge]:.4f} ns")
        assert row.sta_ns == pytest.approx(sta[row.edge], abs=1e-4)
        assert row.spice_ns == pytest.approx(spice[row.edge], rel=2e-3)
