# Driver report headline and marks

import math
from pathlib import Path

import pytest
from click.testing import CliRunner

from eclink.cli import main
from eclink.link.driver import MARKS, RDR_HIGHEST_KOHM, RDR_LOWEST_KOHM, WindowFit, fit_marks

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
CASES = ROOT / "tests" / "cases" / "driver_report"

# Marks of each slew row of marks.lib in cell_rise order; cell_fall holds the rows reversed
ROW_MARKS = [
    [], ["Cdr>Cmax"], [], ["Cdr<0"], ["Rdr<1ohm"], [], [], ["Rdr>1Mohm"], [], ["Rdr<1ohm", "Cdr<0", "refused"],
]
LOADS = 3


def driver(library, cell, arc):
    print(f"driver report: eclink driver {library.name} --cell {cell} --arc {arc}")
    result = CliRunner().invoke(main, ["driver", str(library), "--cell", cell, "--arc", arc])
    print(f"driver report: status {result.exit_code}, {len(result.stdout.splitlines())} lines")
    return result


def edge_header(line):
    words = line.split()
    return len(words) > 1 and words[0] in ("rise", "fall") and words[1].startswith("(cell_")


def number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def table_rows(lines):
    """(edge, words) of every table row: slew, load, window (four words), Rdr, Cdr, residual and marks."""
    rows, edge = [], None
    for line in lines:
        words = line.split()
        if edge_header(line):
            edge = words[0]
        elif edge and len(words) >= 9 and number(words[0]) and number(words[1]):
            rows.append((edge, words))
    return rows


def row_marks(words):
    return words[9:]


# Limits of the marks

@pytest.mark.parametrize("rdr, cdr, expected", [
    (RDR_LOWEST_KOHM * (1 - 1e-6), 0.01, ["Rdr<1ohm"]),
    (RDR_LOWEST_KOHM, 0.01, []),
    (0.0, 0.01, ["Rdr<1ohm"]),
    (math.nan, 0.01, ["Rdr<1ohm"]),
    (RDR_HIGHEST_KOHM, 0.01, []),
    (RDR_HIGHEST_KOHM * (1 + 1e-6), 0.01, ["Rdr>1Mohm"]),
    (1.0, 0.0, []),
    (1.0, -1e-9, ["Cdr<0"]),
    (1.0, 0.04, []),
    (1.0, 0.04 * (1 + 1e-6), ["Cdr>Cmax"]),
    (-1.0, 0.05, ["Rdr<1ohm", "Cdr>Cmax"]),
])
def test_mark_limits(rdr, cdr, expected):
    marks = fit_marks(WindowFit(rdr, cdr, 0.0, (0.01, 0.02, 0.04)), 0.04)
    print(f"driver report: Rdr {rdr!r} kohm, Cdr {cdr!r} pF against Cmax 0.04 pF: {marks}")
    assert marks == expected


# Report of the marks library

def test_marks_just_past_each_limit():
    result = driver(CASES / "marks.lib", "marks_1", "A:Y")
    assert result.exit_code == 0, result.output
    lines = result.stdout.splitlines()
    rows = table_rows(lines)
    assert len(rows) == 2 * len(ROW_MARKS) * LOADS
    for edge, order in (("rise", ROW_MARKS), ("fall", ROW_MARKS[::-1])):
        edge_rows = [words for row_edge, words in rows if row_edge == edge]
        for number, expected in enumerate(order):
            for words in edge_rows[LOADS * number:LOADS * (number + 1)]:
                marks = row_marks(words)
                print(f"driver report: {edge} slew {words[0]} load {words[1]}: Rdr {words[6]} Cdr {words[7]} {marks}")
                assert marks == expected

    # Count every mark under the table
    counts = {mark: 2 * LOADS * sum(mark in marks for marks in ROW_MARKS) for mark in MARKS}
    marked = 2 * LOADS * sum(bool(marks) for marks in ROW_MARKS)
    shown = ", ".join(f"{count} {mark}" for mark, count in counts.items())
    print(f"driver report: {lines[-2]} / {lines[-1]}")
    assert lines[-2] == f"{2 * LOADS} windows refused"
    assert lines[-1].startswith(f"{marked} fits outside the physical range ({shown}), ")


def test_headline_first_at_the_middle():
    result = driver(CASES / "marks.lib", "marks_1", "A:Y")
    assert result.exit_code == 0, result.output
    lines = result.stdout.splitlines()
    print(f"driver report: {lines[0]}")

    # Take the rise middle row, Rdr 0.000999 kohm, and the fall middle row, Rdr 0.001001 kohm
    assert lines[0] == ("marks_1 A:Y at the middle of the table: rise Rdr 0.000999 kohm, Cdr 0.01 pF "
                        "(slew 0.5 ns, load 0.02 pF, Rdr<1ohm); fall Rdr 0.001001 kohm, Cdr 0.01 pF "
                        "(slew 0.5 ns, load 0.02 pF)")
    assert lines[1] == "" and lines[2].startswith("marks_1 A:Y: delay = a Rdr (Cdr + C)")


# Report of the committed library

def test_buf_8_report_in_order():
    result = driver(LIBRARY, "buf_8", "A:X")
    assert result.exit_code == 0, result.output
    lines = result.stdout.splitlines()
    rows = table_rows(lines)
    print(f"driver report: {lines[0]}")
    print(f"driver report: {lines[-1]}")

    # Keep the headline, the formula, both edges and the counts in order, within a fixed count of lines
    assert lines[0].startswith("sky130_fd_sc_hd__buf_8 A:X at the middle of the table: rise Rdr ")
    assert "; fall Rdr " in lines[0]
    assert lines[2].startswith("sky130_fd_sc_hd__buf_8 A:X: delay = a Rdr (Cdr + C)")
    headers = [number for number, line in enumerate(lines) if edge_header(line)]
    assert [lines[number].split()[0] for number in headers] == ["rise", "fall"]
    assert 2 < headers[0] < headers[1] < len(lines) - 2
    assert lines[-2].endswith(" windows refused") and " fits outside the physical range (" in lines[-1]
    assert len(rows) == 2 * 13 * 11 and len(lines) <= len(rows) + 12



@pytest.mark.parametrize("cell, arc, expected", [("buf_8", "A:X", 0), ("mux2_4", "A0:X", 10), ("ebufn_2", "A:Z", 9)])
def test_cdr_above_cmax_marked(cell, arc, expected):
    result = driver(LIBRARY, cell, arc)
    assert result.exit_code == 0, result.output
    lines = result.stdout.splitlines()
    rows = table_rows(lines)
    headers = [number for number, line in enumerate(lines) if edge_header(line)]

    # Mark every row whose Cdr lies above the largest load of its table, and no other row
    largest = {lines[number].split()[0]: float(lines[number].split("Cmax ")[1].split()[0]) for number in headers}
    above = 0
    for edge, words in rows:
        outside = float(words[7]) > largest[edge]
        above += outside
        assert ("Cdr>Cmax" in row_marks(words)) == outside, words
    print(f"driver report: {above} rows of {len(rows)} with Cdr above Cmax {largest}")
    print(f"driver report: {lines[-1]}")
    assert above == expected
    assert f" {above} Cdr>Cmax)" in lines[-1]


def test_scaled_capacitance_marks_every_row(tmp_path):
    scaled = tmp_path / "cap1e12.lib"
    print("driver report: eclink scale --cap 1000000000000 of the committed library")
    made = CliRunner().invoke(main, ["scale", str(LIBRARY), "--cap", "1000000000000", "-o", str(scaled)])
    assert made.exit_code == 0, made.output
    result = driver(scaled, "buf_8", "A:X")
    assert result.exit_code == 0, result.output
    lines = result.stdout.splitlines()
    rows = table_rows(lines)
    print(f"driver report: {lines[0]}")
    assert len(rows) == 2 * 13 * 11
    assert all("Rdr<1ohm" in row_marks(words) and float(words[6]) > 0 for _, words in rows)
    assert lines[0].count("Rdr<1ohm") == 2
    assert lines[-1].startswith(f"{len(rows)} fits outside the physical range ({len(rows)} Rdr<1ohm, ")


# Garbled and missing input

@pytest.mark.parametrize("case", ["garbled.lib", "missing.lib"])
def test_garbled_library_fails(case):
    result = driver(CASES / case, "short_1", "A:Y")
    print(f"driver report: stderr {result.stderr.strip()!r}")
    assert result.exit_code == 1
    assert result.stdout == ""
    assert result.stderr.startswith("eclink: ") and "Traceback" not in result.output
