# Sample cells that miss, held to their pending rows

import re
from pathlib import Path

import pytest

from eclink.char.misses import MissError, judge, read_report, row_figure, worst_miss
from eclink.pending import read_rows

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "misses"

# Where each kit's sample writes its cells and its miss reports
KITS = {
    "SAMPLE": ("sky130_fd_sc_hd__", ROOT / "build" / "sample" / "cells", ROOT / "build" / "sample" / "misses"),
    "SG_SAMPLE": ("sg13g2_", ROOT / "build" / "sg13g2" / "sample", ROOT / "build" / "sg13g2" / "misses"),
}
CELL = "sg13g2_ebufn_2"


def rows_with(figure):
    return {f"brief:cell:{CELL}": f"left out of the library; in the CI sample the worst miss {figure}% (cell_rise)"}


def makefile_sample(name):
    """A sample list as the Makefile fixes it."""
    text = (ROOT / "Makefile").read_text()
    found = re.findall(rf"^{name} := (.+)$", text, re.MULTILINE)
    assert len(found) == 1, f"the Makefile does not fix {name} once"
    return found[0].split()


def test_report_reads_every_point():
    print("misses: two points of a report")
    rows = read_report(CASES / "report.csv")
    assert [row["error"] for row in rows] == [-6.751, 5.032]


@pytest.mark.parametrize("name, message", [
    ("garbled.csv", "not a number"),
    ("short_header.csv", "header"),
    ("empty.csv", "no point"),
    ("nosuchfile.csv", "does not exist"),
])
def test_bad_report_fails(name, message):
    print(f"misses: {name} must fail")
    with pytest.raises(MissError, match=message):
        read_report(CASES / name)


@pytest.mark.parametrize("errors, expected", [((-6.751, 5.032), -6.751), ((5.032, -6.751), -6.751),
                                              ((6.2, -6.1), 6.2), ((-6.1, 6.2), 6.2)])
def test_worst_miss_in_either_order(errors, expected):
    rows = [{"error": error} for error in errors]
    assert worst_miss(rows)["error"] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MissError):
        worst_miss([])


def test_just_inside_the_row_passes():
    print("misses: 6.751% against a row of 6.76%")
    assert judge(CELL, CASES / "report.csv", rows_with("6.76")) == []


def test_just_past_the_row_fails():
    print("misses: 6.751% against a row of 6.75%")
    problems = judge(CELL, CASES / "report.csv", rows_with("6.75"))
    assert len(problems) == 1 and "past the 6.75%" in problems[0]


def test_cell_that_meets_the_bound_while_its_row_stands_fails():
    problems = judge(CELL, None, rows_with("6.76"))
    assert problems and "still stands" in problems[0]


def test_report_without_a_row_fails():
    problems = judge(CELL, CASES / "report.csv", {})
    assert problems and "no pending row" in problems[0]


@pytest.mark.parametrize("reason", ["worst miss six%", "no figure", "worst miss 6.8% and worst miss 7.1%"])
def test_row_without_one_figure_fails(reason):
    with pytest.raises(MissError, match="one figure"):
        row_figure(f"brief:cell:{CELL}", reason)


@pytest.mark.parametrize("variable", list(KITS))
def test_sample_misses_held_to_their_rows(variable):
    """Every sample cell with a pending row has a miss report within the row's figure, and no other cell has one."""
    prefix, cells, misses = KITS[variable]
    rows = {key: reason for _, key, reason in read_rows((ROOT / "signoff" / "pending").read_text())}
    sample = [prefix + cell for cell in makefile_sample(variable)]
    print(f"misses: {variable} is {', '.join(sample)}")
    problems = []
    for cell in sample:
        report = misses / f"{cell}.misses.csv"
        listed = f"brief:cell:{cell}" in rows
        if not listed:
            assert (cells / f"{cell}.lib").is_file(), f"{cell} wrote neither its Liberty file nor a miss report"
            assert not report.exists(), f"{cell} has a miss report but no pending row"
            continue
        found = report if report.exists() else None
        if found:
            worst = worst_miss(read_report(found))
            print(f"misses: {cell} worst {worst['error']:+.3f}% at {worst['arc']} {worst['table']} "
                  f"slew {worst['slew_ns']} ns load {worst['load_pf']} pF")
        problems += judge(cell, found, rows)
    assert not problems, problems


def test_written_report_reads_back(tmp_path):
    """The flow's own rows, written and read again, keep each point and its signed error."""
    from types import SimpleNamespace

    from eclink.char.flow import miss_rows, write_miss_report

    print("misses: a report written by the flow reads back")
    plan, arc = SimpleNamespace(name=CELL), SimpleNamespace(key="TE_B:Z:three_state_enable")
    misses = [("cell_rise", 2.352, 0.0112, 0.1036, 0.1111, 0.005555), ("cell_fall", 0.5, 0.002, 0.0500, 0.0450, 0.002)]
    path = write_miss_report(tmp_path / "cell.misses.csv", miss_rows(plan, arc, misses))
    rows = read_report(path)
    assert [row["error"] for row in rows] == [pytest.approx(-6.751, abs=1e-3), pytest.approx(11.111, abs=1e-3)]
    assert worst_miss(rows)["table"] == "cell_fall"
    assert [item.name for item in tmp_path.iterdir()] == ["cell.misses.csv"]


def test_misses_do_not_go_with_refine(tmp_path):
    from click.testing import CliRunner

    from eclink.cli import main

    result = CliRunner().invoke(main, ["char", "--corner", "typ_1p20V_25C", "--kit", "ihp-sg13g2", "--misses", "--refine",
                                       "-o", str(tmp_path)])
    print(f"misses: --misses with --refine exits {result.exit_code}")
    assert result.exit_code == 2 and "--refine" in result.output
