# Receiver tables and unread tables in diff

from pathlib import Path

import pytest
from click.testing import CliRunner

from eclink.cli import main
from eclink.liberty import LibertyError, parse_file
from eclink.liberty.diff import diff_files, diff_libraries

CASES = Path(__file__).parent / "cases" / "diff_receiver"
FIRST = CASES / "receiver_first.lib"
SECOND = CASES / "receiver_second.lib"
UNKNOWN = CASES / "unknown_kind.lib"
SHORT_ROW = CASES / "short_row.lib"

RECEIVER = "rx_inv / A / receiver_capacitance"
CHANGED = f"{RECEIVER} / receiver_capacitance1_rise / slew 0.01 / load 0.01"
RECEIVER_KINDS = ["receiver_capacitance1_fall", "receiver_capacitance1_rise",
                  "receiver_capacitance2_fall", "receiver_capacitance2_rise"]


def section(report, heading):
    """Lines under the heading that starts with ``heading``."""
    for block in report.split("\n\n"):
        lines = block.splitlines()
        if lines and lines[0].startswith(heading):
            return [line.strip() for line in lines[1:]]
    raise AssertionError(f"no section '{heading}' in the report:\n{report}")


def variant(folder, name, *edits, source=FIRST):
    """Copy of a case with each (old, new) replaced exactly once."""
    text = source.read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not once in {source}"
        text = text.replace(old, new)
    path = folder / name
    path.write_text(text)
    return path


def test_receiver_tables_are_compared():
    print("diff: receiver tables of a file against itself")
    result = diff_libraries(parse_file(FIRST), parse_file(FIRST))
    for kind in RECEIVER_KINDS:
        stats = result.stats[kind]
        assert stats.tables == 1 and len(stats.relative) == 6, kind
        assert all(error == 0.0 for error, _ in stats.relative)
    assert result.not_compared == []
    assert diff_files(FIRST, FIRST).splitlines()[-1] == (
        "diff: 1 cell, 31 points, worst 0.000%, 0 near zero, 0 outside, "
        "0 only in one file, 0 not compared")


@pytest.mark.parametrize("first, second, figure, difference", [
    (FIRST, SECOND, "+1873.000%", 1.873e-3),
    (SECOND, FIRST, "-94.932%", -1.873e-3),
])
def test_one_receiver_value(first, second, figure, difference):
    print(f"diff: {first.name} against {second.name}, receiver value 1.973 fF against 0.100 fF")
    report = diff_files(first, second)
    assert report.splitlines()[-1] == (
        f"diff: 1 cell, 31 points, worst {figure} at {CHANGED} "
        "(receiver_capacitance1_rise), 0 near zero, 0 outside, 0 only in one file, 0 not compared")
    assert section(report, "receiver_capacitance1_rise")[:2] == [
        "6 points in 1 table", f"median +0.000%, mean {figure[0]}"
        f"{abs(float(figure[:-1])) / 6:.3f}%, worst {figure} at {CHANGED}"]

    # Both orders give the same place and difference in fF with opposite signs
    result = diff_libraries(parse_file(first), parse_file(second))
    error, place = max(result.stats["receiver_capacitance1_rise"].relative, key=lambda entry: abs(entry[0]))
    assert " / ".join(place) == CHANGED
    values = (0.001973, 0.0001) if first == FIRST else (0.0001, 0.001973)
    assert error * abs(values[1]) == pytest.approx(difference, rel=1e-9)


@pytest.mark.parametrize("order", ["near zero first", "near zero second"])
def test_near_zero_receiver_values_have_one_magnitude(tmp_path, order):
    print(f"diff: receiver values 0.060 fF and 0.090 fF, {order}")
    low = variant(tmp_path, "low.lib", ("0.001931, 0.001973", "0.001931, 0.000060"))
    high = variant(tmp_path, "high.lib", ("0.001931, 0.001973", "0.001931, 0.000090"))
    pair, sign = ((low, high), "-") if order == "near zero first" else ((high, low), "+")
    report = diff_files(*pair)
    assert f"1 near zero (|second| below 0.0001 = 0.1 fF), worst absolute difference {sign}3e-05 at {CHANGED}" \
        in report
    assert report.splitlines()[-1].endswith("1 near zero, 0 outside, 0 only in one file, 0 not compared")


def test_receiver_value_just_below_the_floor(tmp_path):
    print("diff: second receiver value 0.099 fF, just below the 0.1 fF floor")
    below = variant(tmp_path, "below.lib", ("0.001931, 0.001973", "0.001931, 0.000099"))
    report = diff_files(FIRST, below)
    assert f"1 near zero (|second| below 0.0001 = 0.1 fF), worst absolute difference +0.00187 at {CHANGED}" \
        in report
    assert report.splitlines()[-1].startswith("diff: 1 cell, 30 points, worst 0.000%, 1 near zero")


@pytest.mark.parametrize("larger", ["receiver_capacitance1_fall", "receiver_capacitance2_rise"])
@pytest.mark.parametrize("order", ["changed first", "changed second"])
def test_worst_receiver_difference_is_the_larger(tmp_path, larger, order):
    print(f"diff: -9% in {larger} and +4% in the other receiver table, {order}")
    rows = {"receiver_capacitance1_fall": ("0.001863, 0.001872", 0.001872),
            "receiver_capacitance2_rise": ("0.002993, 0.002815", 0.002815)}
    edits = []
    for kind, (text, value) in rows.items():
        factor = 0.91 if kind == larger else 1.04
        edits.append((text, f"{text.split(',')[0]}, {value * factor:.9f}"))
    changed = variant(tmp_path, "changed.lib", *edits)
    pair = (changed, FIRST) if order == "changed first" else (FIRST, changed)
    summary = diff_files(*pair).splitlines()[-1]
    figure = "-9.000%" if order == "changed first" else "+9.890%"
    assert f"worst {figure} at {RECEIVER} / {larger} /" in summary, summary
    assert summary.endswith(f"({larger}), 0 near zero, 0 outside, 0 only in one file, 0 not compared")


def test_unknown_and_unread_tables_are_not_compared():
    print("diff: an LVF table, a CCS noise table and a driver waveform, in both files")
    report = diff_files(UNKNOWN, UNKNOWN)
    assert section(report, "Tables not compared (3)") == [
        "normalized_driver_waveform: normalized_driver_waveform table outside the groups that diff reads",
        "rx_inv / A / ccsn_first_stage / dc_current: dc_current table outside the groups that diff reads",
        "rx_inv / Y / A combinational negative_unate / ocv_sigma_cell_rise: a table kind that diff does not know",
    ]
    assert report.splitlines()[-1].endswith(", 3 not compared")
    assert "ocv_sigma_cell_rise\n" not in report


@pytest.mark.parametrize("order", ["extra tables first", "extra tables second"])
def test_tables_of_one_file_are_named(order):
    print(f"diff: unknown_kind.lib against receiver_first.lib, {order}")
    pair = (UNKNOWN, FIRST) if order == "extra tables first" else (FIRST, UNKNOWN)
    report = diff_files(*pair)
    assert section(report, f"Tables only in {UNKNOWN}") == [
        "rx_inv / Y / A combinational negative_unate / ocv_sigma_cell_rise"]
    assert section(report, "Tables not compared (2)") == [
        f"normalized_driver_waveform: normalized_driver_waveform table outside the groups that diff reads, "
        f"only in {UNKNOWN}",
        f"rx_inv / A / ccsn_first_stage / dc_current: dc_current table outside the groups that diff reads, "
        f"only in {UNKNOWN}",
    ]
    assert report.splitlines()[-1].endswith(", 1 only in one file, 2 not compared")


def test_receiver_group_of_one_file_is_named(tmp_path):
    print("diff: pin A without its receiver_capacitance group in the second file")
    text = FIRST.read_text()
    start = text.index("            receiver_capacitance () {")
    end = text.index("        pin (\"Y\")")
    bare = tmp_path / "bare.lib"
    bare.write_text(text[:start] + "        }\n" + text[end:])
    report = diff_files(FIRST, bare)
    assert section(report, f"Arcs only in {FIRST}") == [RECEIVER]
    assert report.splitlines()[-1].endswith(", 1 only in one file, 0 not compared")


@pytest.mark.parametrize("order", ["first", "second"])
def test_short_receiver_row_fails(order):
    print(f"diff: receiver table with a short row, as the {order} file")
    pair = (SHORT_ROW, FIRST) if order == "first" else (FIRST, SHORT_ROW)
    line = SHORT_ROW.read_text().splitlines().index('                        "0.003448, 0.003102");') + 1
    with pytest.raises(LibertyError) as caught:
        diff_files(*pair)
    assert str(caught.value) == (
        f"{SHORT_ROW}:{line}: receiver_capacitance2_fall (del_1_2_3): values row 2 has 2 values, "
        "index_2 has 3, in cell rx_inv, pin A")


@pytest.mark.parametrize("bad", ["short row", "missing"])
def test_bad_input_is_refused_on_the_command_line(tmp_path, bad):
    print(f"eclink diff: {bad} input")
    path = SHORT_ROW if bad == "short row" else tmp_path / "absent.lib"
    result = CliRunner().invoke(main, ["diff", str(FIRST), str(path)])
    print(f"eclink diff: status {result.exit_code}, {result.stderr.strip()}")
    assert result.exit_code == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"eclink: {path}")
    reason = "index_2 has 3, in cell rx_inv, pin A" if bad == "short row" else "no such Liberty file"
    assert reason in lines[0]
    assert "Traceback" not in result.output
