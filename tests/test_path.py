# Timed path rules

import csv
from pathlib import Path

import pytest

from eclink import bounds
from eclink.kit import Kit
from eclink.link.model import Link, parse_lump, parse_wire
from eclink.link.spef import write_spef
from eclink.sta.path import (MODULE, OUTPUT_LOAD_PF, PathError, compare_paths, format_table, output_edge, parse_report,
                         path_misses, path_verilog, run_sta, worst_row, write_table)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "path"
SAMPLE_LIBRARY = ROOT / "lib" / "ecl_tt.lib"

# Edges at y through buf_8 into nand3_2
INVERTING = {"rise": "fall", "fall": "rise"}

EXAMPLE_DRIVER = {"A": "a", "X": "link"}
EXAMPLE_RECEIVER = {"A": "link", "B": "1'b1", "C": "1'b1", "Y": "y"}


def example_verilog():
    return path_verilog("sky130_fd_sc_hd__buf_8", EXAMPLE_DRIVER, "sky130_fd_sc_hd__nand3_2", EXAMPLE_RECEIVER)


def compare(sta, spice):
    return compare_paths({"one": sta}, {"one": spice}, {"one": INVERTING})


# Comparison and the worst row

def test_worst_edge_in_both_orders():
    print("path: rise and fall errors of 4% and 7%, each way round")
    spice = {"rise": 0.300, "fall": 0.400}
    rows = compare({"rise": 0.312, "fall": 0.372}, spice)
    top = worst_row(rows)
    assert (top.edge, round(100 * top.error, 2)) == ("fall", -7.0)

    rows = compare({"rise": 0.279, "fall": 0.416}, spice)
    top = worst_row(rows)
    assert (top.edge, round(100 * top.error, 2)) == ("rise", -7.0)
    assert not path_misses(rows)


def test_worst_link_in_both_orders():
    print("path: two links with unequal errors, each way round")
    spice = {"first": {"rise": 0.5, "fall": 0.5}, "second": {"rise": 0.5, "fall": 0.5}}
    for sta, expected in (
        ({"first": {"rise": 0.52, "fall": 0.5}, "second": {"rise": 0.5, "fall": 0.535}}, ("second", "fall")),
        ({"first": {"rise": 0.535, "fall": 0.5}, "second": {"rise": 0.5, "fall": 0.52}}, ("first", "rise")),
    ):
        top = worst_row(compare_paths(sta, spice))
        assert (top.link, top.edge) == expected


def test_bound_edges():
    print("path: 10% with no picosecond floor, just inside and just past on each side")
    assert (bounds.PATH.percent, bounds.PATH.picoseconds) == (10.0, 0.0)
    spice = {"rise": 0.4, "fall": 0.4}
    for factor, holds in ((1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)):
        rows = compare({"rise": 0.4 * factor, "fall": 0.4}, spice)
        print(f"path: OpenSTA at {factor:.4f} of ngspice, ratio {rows[0].ratio:.4f}")
        assert rows[0].holds is holds
        assert path_misses(rows) == ([] if holds else [rows[0]])
        assert rows[1].holds


def test_refused_comparisons():
    print("path: missing edges, non-positive delays, unmatched links, no rows")
    spice = {"rise": 0.3, "fall": 0.3}
    with pytest.raises(PathError, match="fall delay"):
        compare({"rise": 0.3}, spice)
    for value in (0.0, -0.1, float("nan"), None):
        with pytest.raises(PathError, match="ngspice rise delay"):
            compare(spice, {"rise": value, "fall": 0.3})
    with pytest.raises(PathError, match="OpenSTA has links"):
        compare_paths({"one": spice}, {"two": spice})
    with pytest.raises(PathError, match="no path"):
        compare_paths({}, {})
    with pytest.raises(PathError, match="no path row"):
        worst_row([])


def test_table(tmp_path):
    rows = compare({"rise": 0.2952, "fall": 0.2909}, {"rise": 0.3055, "fall": 0.3009})
    path = write_table(rows, tmp_path / "paths.csv")
    print(format_table(rows))
    with path.open(newline="") as handle:
        table = list(csv.DictReader(handle))
    edges = [(row["link"], row["edge"], row["y_edge"]) for row in table]
    assert edges == [("one", "rise", "fall"), ("one", "fall", "rise")]
    assert [row["error_pct"] for row in table] == ["-3.37", "-3.32"]


# Edge sense and netlist

def test_output_edges():
    print("path: edge at y through buffer and inverter stages")
    assert {edge: output_edge(edge, True, False) for edge in ("rise", "fall")} == INVERTING
    assert {edge: output_edge(edge, False, False) for edge in ("rise", "fall")} == {"rise": "rise", "fall": "fall"}
    assert output_edge("rise", True, True) == "rise"
    with pytest.raises(PathError, match="neither rise nor fall"):
        output_edge("high", True, True)


def test_example_netlist_matches_the_link_path():
    print("path: generated netlist of the example against the link path of the SPEF tests")
    text = example_verilog()
    reference = (ROOT / "tests" / "cases" / "link" / "link_path.v").read_text()
    body = [line for line in text.splitlines() if not line.startswith("//")]
    assert body == [line for line in reference.splitlines() if not line.startswith("//")]


def test_netlist_refusals():
    print("path: a driver without the input, a receiver without y, y twice")
    with pytest.raises(PathError, match="does not join a"):
        path_verilog("buf", {"A": "1'b0", "X": "link"}, "nand", EXAMPLE_RECEIVER)
    with pytest.raises(PathError, match="to y"):
        path_verilog("buf", EXAMPLE_DRIVER, "nand", dict(EXAMPLE_RECEIVER, Y="z"))
    with pytest.raises(PathError, match="more than one pin"):
        path_verilog("buf", EXAMPLE_DRIVER, "nand", dict(EXAMPLE_RECEIVER, B="y"))


# Recorded OpenSTA reports

def test_good_report():
    arrivals = parse_report((CASES / "report_good.txt").read_text(), INVERTING)
    print(f"path: recorded report, rise {arrivals['rise']} ns, fall {arrivals['fall']} ns")
    assert arrivals == {"rise": 0.2952, "fall": 0.2909}


def test_report_with_a_warning_fails():
    print("path: recorded report with a Warning line")
    with pytest.raises(PathError, match="Warning"):
        parse_report((CASES / "report_warning.txt").read_text(), INVERTING)


def test_garbled_report_fails():
    print("path: recorded report with a garbled arrival at y")
    with pytest.raises(PathError, match="unparsed line"):
        parse_report((CASES / "report_garbled.txt").read_text(), INVERTING)


def test_incomplete_reports_fail():
    good = (CASES / "report_good.txt").read_text()
    rise, fall = good.split("eclink path fall\n")
    print("path: empty, one report only, repeated report, Error line, wrong edge at y, unequal arrival")
    cases = {
        "": "no path report",
        rise: "no path report for a fall",
        rise + "eclink path rise\n" + fall: "unknown or repeated",
        good.replace("(Path is unconstrained)", "Error: no paths found", 1): "Error",
        good.replace("0.2909   data arrival time", "0.2910   data arrival time"): "arrival time",
        good.replace("^ y (out)", "v y (out)"): "rise report|fall report",
        "read done\n" + good: "before any report",
    }
    for text, message in cases.items():
        with pytest.raises(PathError, match=message):
            parse_report(text, INVERTING)
    with pytest.raises(PathError, match="not a rise"):
        parse_report(good, {"rise": "rise", "fall": "fall"})


# OpenSTA on the committed sample library

def test_script_on_the_sample_library(tmp_path):
    print("path: the OpenSTA script on the committed library and the example link")
    kit = Kit("sky130A")
    link = Link("buf_8", "A:X", parse_wire("met2:400u", kit.tlef), parse_lump("50f"), parse_wire("met2:100u", kit.tlef),
                "nand3_2", "A")
    verilog = tmp_path / "path.v"
    verilog.write_text(example_verilog())
    spef = write_spef(link, 4.714e-15, tmp_path / "link.spef", design=MODULE)
    arrivals = parse_report(run_sta(SAMPLE_LIBRARY, verilog, spef, 0.1, OUTPUT_LOAD_PF), INVERTING)
    print(f"path: OpenSTA rise {arrivals['rise']} ns, fall {arrivals['fall']} ns")
    assert arrivals == {"rise": 0.2952, "fall": 0.2909}


def test_script_failures(tmp_path):
    print("path: OpenSTA on a missing library, and a missing script")
    verilog = tmp_path / "path.v"
    verilog.write_text(example_verilog())
    with pytest.raises(PathError, match="exited with status"):
        run_sta(tmp_path / "missing.lib", verilog, tmp_path / "missing.spef", 0.1)
    with pytest.raises(PathError, match="does not exist"):
        run_sta(SAMPLE_LIBRARY, verilog, tmp_path / "missing.spef", 0.1, script=tmp_path / "missing.tcl")
