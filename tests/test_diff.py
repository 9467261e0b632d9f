# Liberty diff tests

import copy
from pathlib import Path

import pytest
from click.testing import CliRunner

from eclink.cli import main
from eclink.liberty import (LibertyError, parse_file, quote, table_from_group,
                            write_file)
from eclink.liberty.diff import (BIN_LABELS, diff_files, diff_libraries,
                                 histogram)

ROOT = Path(__file__).parent.parent
CLKINV = ROOT / "lib" / "cells" / "sky130_fd_sc_hd__clkinv_4.lib"
CASES = Path(__file__).parent / "cases" / "diff"
CELL = "sky130_fd_sc_hd__clkinv_4"
ARC = "A combinational negative_unate"


def timing(library):
    return library.group("cell", CELL).group("pin", "Y").group("timing")


def set_value(library, kind, row, column, value):
    group = timing(library).group(kind)
    table = table_from_group(group, library)
    table.values[row][column] = value
    group.attributes("values")[0].args = table.values
    return table


def scaled_copy(tmp_path, name, changes):
    """Copy of clkinv_4 with (kind, row, column, factor) changes applied;
    returns the path and the place text of each change."""
    library = parse_file(CLKINV)
    places = []
    for kind, row, column, factor in changes:
        table = table_from_group(timing(library).group(kind), library)
        set_value(library, kind, row, column, table.values[row][column] * factor)
        places.append(f"{CELL} / Y / {ARC} / {kind} / slew {table.index_1[row]:g}"
                      f" / load {table.index_2[column]:g}")
    path = tmp_path / name
    write_file(library, path)
    return path, places


def section(report, heading):
    """Lines under the heading that starts with ``heading``."""
    for block in report.split("\n\n"):
        lines = block.splitlines()
        if lines and lines[0].startswith(heading):
            return [line.strip() for line in lines[1:]]
    raise AssertionError(f"no section '{heading}' in the report:\n{report}")


def test_file_against_itself_is_zero():
    print("diff: clkinv_4 against itself")
    result = diff_libraries(parse_file(CLKINV), parse_file(CLKINV))
    kinds = result.ordered_types()
    assert kinds == ["cell_rise", "cell_fall", "rise_transition", "fall_transition",
                     "cell_leakage_power", "leakage_power",
                     "receiver_capacitance1_fall", "receiver_capacitance1_rise", "receiver_capacitance2_fall",
                     "receiver_capacitance2_rise",
                     "capacitance", "rise_capacitance", "fall_capacitance"]
    for kind in kinds:
        stats = result.stats[kind]
        assert stats.relative and all(error == 0.0 for error, _ in stats.relative)
        assert not stats.absolute and stats.outside == 0 and stats.interpolated == 0
    assert len(result.stats["cell_rise"].relative) == 12 * 14

    report = diff_files(CLKINV, CLKINV)
    assert report.splitlines()[-1] == (
        "diff: 1 cell, 1250 points, worst 0.000%, 0 near zero, 0 outside, "
        "0 only in one file, 0 not compared")
    assert "only in" not in report.split("\n\n", 1)[1].rsplit("\n\n", 1)[0]


def test_one_value_three_percent(tmp_path):
    print("diff: one cell_fall value raised by 3%")
    changed, places = scaled_copy(tmp_path, "plus3.lib", [("cell_fall", 4, 9, 1.03)])
    report = diff_files(changed, CLKINV)
    lines = section(report, "cell_fall")
    assert lines[0] == "168 points in 1 table"
    assert lines[1].endswith(f"worst +3.000% at {places[0]}")
    assert lines[1].startswith("median +0.000%, mean +0.018%")
    assert "+2.5% to +5.0%   1 #" in lines
    assert "0.0% to +2.5% 167 " + "#" * 40 in lines
    assert section(report, "cell_rise")[1].endswith("worst 0.000%")
    assert report.splitlines()[-1].startswith(
        f"diff: 1 cell, 1250 points, worst +3.000% at {places[0]} (cell_fall)")

    # The sign follows the first file
    report = diff_files(CLKINV, changed)
    assert section(report, "cell_fall")[1].endswith(f"worst -2.913% at {places[0]}")


@pytest.mark.parametrize("second_kind", ["cell_rise", "fall_transition"])
@pytest.mark.parametrize("early, late", [(1.04, 0.94), (1.06, 0.96)])
def test_worst_is_the_larger_magnitude(tmp_path, second_kind, early, late):
    print(f"diff: worst of {early - 1:+.0%} then {late - 1:+.0%} "
          f"(cell_rise, {second_kind})")
    changes = [("cell_rise", 0, 0, early), (second_kind, 7, 11, late)]
    changed, places = scaled_copy(tmp_path, "pair.lib", changes)
    report = diff_files(changed, CLKINV)

    # The larger change wins with its own sign and place
    larger = 0 if abs(early - 1) > abs(late - 1) else 1
    text = f"{100 * (changes[larger][3] - 1):+.3f}%"
    assert f"worst {text} at {places[larger]} (" in report.splitlines()[-1]
    if second_kind == "cell_rise":
        assert section(report, "cell_rise")[1].endswith(
            f"worst {text} at {places[larger]}")
    else:
        for (kind, _, _, factor), place in zip(changes, places):
            assert section(report, kind)[1].endswith(
                f"worst {100 * (factor - 1):+.3f}% at {place}")


def test_grids_differ_interpolates():
    print("diff: 2x3 table against a 5x5 grid, one point by hand")
    first, second = CASES / "grid_first.lib", CASES / "grid_second.lib"
    result = diff_libraries(parse_file(first), parse_file(second))
    stats = result.stats["cell_rise"]
    assert stats.interpolated == 1
    by_place = {place[-2:]: error for error, place in stats.relative}
    assert len(by_place) == 9

    # At slew 0.3 and load 0.03 the first table gives
    # 0.5 * (1.5 + 3.0) = 2.25 (midway on both axes), against 2.0.
    assert by_place[("slew 0.3", "load 0.03")] == pytest.approx(0.125, abs=1e-12)
    others = [error for key, error in by_place.items()
              if key != ("slew 0.3", "load 0.03")]
    assert others == pytest.approx([0.0] * 8, abs=1e-12)

    report = diff_files(first, second)
    assert section(report, "cell_rise")[:2] == [
        "9 points in 1 table, 1 interpolated on the second grid, "
        "16 outside the first range",
        "median +0.000%, mean +1.389%, worst +12.500% at grid_cell / Y / "
        f"{ARC} / cell_rise / slew 0.3 / load 0.03",
    ]


def test_points_outside_are_counted_not_extrapolated():
    print("diff: points just past the first range are outside")
    first, second = CASES / "grid_first.lib", CASES / "grid_second.lib"
    result = diff_libraries(parse_file(first), parse_file(second))
    stats = result.stats["cell_rise"]

    # 0.0999 and 0.5001 lie just past index_1, 0.0099 and 0.1001 just past
    # index_2, and the edges 0.1, 0.5, 0.01 and 0.1 are inside.
    assert stats.outside == 25 - 9
    coordinates = {place[-2:] for _, place in stats.relative}
    assert ("slew 0.5", "load 0.1") in coordinates
    assert ("slew 0.1", "load 0.01") in coordinates
    assert not any("0.0999" in text or "0.5001" in text or "0.0099" in text
                   or "0.1001" in text for key in coordinates for text in key)
    assert max(abs(error) for error, _ in stats.relative) == pytest.approx(0.125)

    report = diff_files(first, second)
    assert section(report, "Points outside") == [
        f"grid_cell / Y / {ARC} / cell_rise: 16"]
    assert ", 16 outside," in report.splitlines()[-1]


def test_swapped_axes_are_transposed():
    print("diff: template with swapped variables")
    report = diff_files(CASES / "grid_first.lib", CASES / "grid_transposed.lib")
    lines = section(report, "cell_rise")
    assert lines[0] == "6 points in 1 table"
    assert lines[1] == "median +0.000%, mean +0.000%, worst 0.000%"


def test_unequal_dimensions_are_listed(tmp_path):
    print("diff: scalar table against a two-dimensional one")
    text = (CASES / "grid_first.lib").read_text()
    start = text.index('cell_rise ("grid_2x3")')
    end = text.index("}", start) + 1
    scalar = tmp_path / "scalar.lib"
    scalar.write_text(text[:start] + 'cell_rise ("scalar") { values("2.0"); }'
                      + text[end:])
    report = diff_files(scalar, CASES / "grid_first.lib")
    assert section(report, "Tables not compared (1)") == [
        f"grid_cell / Y / {ARC} / cell_rise: dimension 0 against 2"]
    assert "\n\ncell_rise\n" not in report
    assert report.splitlines()[-1].endswith(", 1 not compared")


def test_near_zero_is_absolute(tmp_path):
    print("diff: second values at and just below the 2 ps floor")
    first, second = parse_file(CLKINV), parse_file(CLKINV)
    set_value(first, "cell_rise", 0, 0, 0.004)
    set_value(second, "cell_rise", 0, 0, 0.002)
    set_value(first, "cell_rise", 0, 1, 0.004)
    set_value(second, "cell_rise", 0, 1, 0.00199)
    set_value(first, "cell_fall", 0, 0, -0.55)
    set_value(second, "cell_fall", 0, 0, -0.5)
    write_file(first, tmp_path / "first.lib")
    write_file(second, tmp_path / "second.lib")

    result = diff_libraries(parse_file(tmp_path / "first.lib"),
                            parse_file(tmp_path / "second.lib"))
    rise = result.stats["cell_rise"]
    assert len(rise.relative) == 167
    assert max(error for error, _ in rise.relative) == pytest.approx(1.0)
    [(difference, place)] = rise.absolute
    assert difference == pytest.approx(0.00201)
    assert place[-1] == "load 0.00170379"
    assert min(error for error, _ in result.stats["cell_fall"].relative) == \
        pytest.approx(-0.1)

    report = diff_files(tmp_path / "first.lib", tmp_path / "second.lib")
    assert section(report, "cell_rise")[2].startswith(
        "1 near zero (|second| below 0.002 = 2 ps), worst absolute difference "
        "+0.00201 at ")
    assert ", 1 near zero," in report.splitlines()[-1]


def test_one_file_only_is_listed(tmp_path):
    print("diff: cell, pin, arc and table in one file only")
    library = parse_file(CLKINV)
    cell = library.group("cell", CELL)

    extra_cell = copy.deepcopy(cell)
    extra_cell.args = ["sky130_fd_sc_hd__clkinv_extra"]
    library.add(extra_cell, after=cell)

    extra_pin = copy.deepcopy(cell.group("pin", "A"))
    extra_pin.args = ["B"]
    cell.add(extra_pin)

    pin = cell.group("pin", "Y")
    extra_arc = copy.deepcopy(pin.group("timing"))
    extra_arc.set_attr("when", quote("!A"))
    pin.add(extra_arc)
    pin.group("timing").remove(pin.group("timing").group("fall_transition"))

    changed = tmp_path / "extra.lib"
    write_file(library, changed)
    report = diff_files(changed, CLKINV)
    assert section(report, f"Cells only in {changed}") == ["sky130_fd_sc_hd__clkinv_extra"]
    assert section(report, f"Pins only in {changed}") == [f"{CELL} / B"]
    assert section(report, f"Arcs only in {changed}") == [f"{CELL} / Y / {ARC} when !A"]
    assert section(report, f"Tables only in {CLKINV}") == [
        f"{CELL} / Y / {ARC} / fall_transition"]
    assert "\n\nfall_transition\n" not in report
    assert report.splitlines()[-1].endswith(", 4 only in one file, 0 not compared")

    # The same items from the other side
    report = diff_files(CLKINV, changed)
    assert section(report, f"Cells only in {changed}") == ["sky130_fd_sc_hd__clkinv_extra"]
    assert section(report, f"Tables only in {CLKINV}") == [
        f"{CELL} / Y / {ARC} / fall_transition"]


def test_one_dimensional_power_tables():
    print("diff: input-pin power tables of one dimension, point by point")
    first, second = CASES / "power_first.lib", CASES / "power_second.lib"
    result = diff_libraries(parse_file(first), parse_file(second))
    assert result.ordered_types() == ["cell_rise", "fall_power", "rise_power", "capacitance"]
    fall = {place: error for error, place in result.stats["fall_power"].relative}
    assert len(fall) == 9 and result.stats["fall_power"].tables == 2

    # Pin A has no related pin; its tables run over slew alone.
    # At slew 0.5 the first file gives 0.0049 against 0.0050: -2%.
    arc = ("power_cell", "A", "internal_power -", "fall_power")
    assert [place for place in fall if place[:4] == arc] == [
        arc + ("slew 0.1",), arc + ("slew 0.5",), arc + ("slew 1.5",)]
    assert fall[arc + ("slew 0.5",)] == pytest.approx(-0.02, abs=1e-12)
    assert fall[arc + ("slew 0.1",)] == 0.0 and fall[arc + ("slew 1.5",)] == 0.0
    rise = [place for _, place in result.stats["rise_power"].relative
            if place[1] == "A"]
    assert [place[-1] for place in rise] == ["slew 0.1", "slew 0.5", "slew 1.5"]

    report = diff_files(first, second)
    assert section(report, "fall_power")[0] == "9 points in 2 tables"


def test_power_difference_place_and_figure():
    print("diff: printed place and figure of the worst power difference")
    report = diff_files(CASES / "power_first.lib", CASES / "power_second.lib")

    # Output pin Y at slew 0.5 and load 0.05: (0.013 - 0.0125) / 0.0125 = +4%,
    # and the eight other rise_power points are equal, so the mean is +4% / 9.
    place = ("power_cell / Y / internal_power A / rise_power / slew 0.5 / "
             "load 0.05")
    assert section(report, "rise_power")[:2] == [
        "9 points in 2 tables",
        f"median +0.000%, mean +0.444%, worst +4.000% at {place}"]

    # Input pin A at slew 0.5: (0.0049 - 0.0050) / 0.0050 = -2%
    assert section(report, "fall_power")[1] == (
        "median +0.000%, mean -0.222%, worst -2.000% at power_cell / A / "
        "internal_power - / fall_power / slew 0.5")
    assert report.splitlines()[-1] == (
        f"diff: 1 cell, 25 points, worst +4.000% at {place} (rise_power), "
        "0 near zero, 0 outside, 0 only in one file, 0 not compared")


def test_histogram_lines_keep_their_columns():
    print("diff: rise_power histogram lines compared character for character")
    report = diff_files(CASES / "power_first.lib", CASES / "power_second.lib")
    block = next(part for part in report.split("\n\n")
                 if part.startswith("rise_power\n")).split("\n")
    lines = block[3:]
    assert len(lines) == len(BIN_LABELS)

    # Labels are right-aligned to the longest, "-20.0% to -17.5%" (16 characters)
    assert lines[0] == "        below -20.0% 0"
    assert lines[1] == "    -20.0% to -17.5% 0"
    assert lines[9] == "       0.0% to +2.5% 8 " + "#" * 40
    assert lines[10] == "      +2.5% to +5.0% 1 #####"
    assert lines[-1] == "        above +20.0% 0"
    assert all(line[20] == " " and line[21].isdigit() for line in lines)


def test_histogram_edges():
    print("diff: histogram bins at and just past each limit")
    assert len(BIN_LABELS) == 18
    cases = [(-0.2000001, "below -20.0%"), (-0.2, "-20.0% to -17.5%"),
             (0.2, "+17.5% to +20.0%"), (0.2000001, "above +20.0%"),
             (0.0, "0.0% to +2.5%"), (-1e-9, "-2.5% to 0.0%"),
             (0.075, "+7.5% to +10.0%"), (0.0749999, "+5.0% to +7.5%")]
    for error, label in cases:
        counts = histogram([error])
        assert counts[BIN_LABELS.index(label)] == 1, (error, label)
        assert sum(counts) == 1


@pytest.mark.parametrize("order", ["first", "second"])
@pytest.mark.parametrize("bad", ["missing", "garbled", "not_library"])
def test_bad_input_fails(tmp_path, order, bad):
    print(f"diff: {bad} file as the {order} input")
    path = {"missing": tmp_path / "absent.lib",
            "garbled": CASES / "garbled.lib",
            "not_library": CASES / "not_library.lib"}[bad]
    pair = (path, CLKINV) if order == "first" else (CLKINV, path)
    with pytest.raises(LibertyError, match=str(path.name)):
        diff_files(*pair)


def test_nothing_in_common_fails():
    print("diff: two libraries without a common cell")
    with pytest.raises(LibertyError, match="no table point in common"):
        diff_files(CLKINV, CASES / "grid_first.lib")


def test_unit_mismatch_fails(tmp_path):
    print("diff: time_unit 1ps against 1ns")
    library = parse_file(CLKINV)
    library.set_attr("time_unit", quote("1ps"))
    write_file(library, tmp_path / "ps.lib")
    with pytest.raises(LibertyError, match="time_unit differs"):
        diff_files(tmp_path / "ps.lib", CLKINV)


def test_hist_writes_png(tmp_path):
    print("diff: --hist writes a PNG")
    png = tmp_path / "out" / "hist.png"
    report = diff_files(CASES / "grid_first.lib", CASES / "grid_second.lib",
                        hist=True, png=str(png))
    data = png.read_bytes()
    assert len(data) > 1000 and data.startswith(b"\x89PNG\r\n\x1a\n")
    assert f"Histograms written to {png}" in report
    assert report.splitlines()[-1].startswith("diff: ")


def test_cli(tmp_path, monkeypatch):
    print("diff: command line, report, default PNG and a failure")
    runner = CliRunner()
    changed, places = scaled_copy(tmp_path, "changed.lib", [("cell_rise", 3, 3, 1.03)])
    result = runner.invoke(main, ["diff", str(changed), str(CLKINV)])
    assert result.exit_code == 0, result.output
    assert result.output.splitlines()[-1].startswith(
        f"diff: 1 cell, 1250 points, worst +3.000% at {places[0]}")

    monkeypatch.chdir(tmp_path)
    result = runner.invoke(main, ["diff", str(changed), str(CLKINV), "--hist"])
    assert result.exit_code == 0, result.output
    png = Path("build") / "diff" / "changed_vs_sky130_fd_sc_hd__clkinv_4.png"
    assert png.stat().st_size > 0
    assert f"Histograms written to {png}" in result.output

    png = tmp_path / "given.png"
    result = runner.invoke(main, ["diff", str(changed), str(CLKINV), "--png", str(png)])
    assert result.exit_code == 0, result.output
    assert png.stat().st_size > 0

    result = runner.invoke(main, ["diff", str(tmp_path / "absent.lib"), str(CLKINV)])
    assert result.exit_code == 1
    assert "absent.lib: no such Liberty file" in result.output
