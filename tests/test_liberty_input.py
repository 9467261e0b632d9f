# Liberty commands on bad inputs

from pathlib import Path

import pytest
from click.testing import CliRunner

from eclink.cli import main
from eclink.liberty import parse_text
from eclink.liberty.diff import floors

CASES = Path(__file__).parent / "cases" / "liberty_input"
SMALL = CASES / "small.lib"
GARBLED = Path(__file__).parent / "cases" / "edit" / "garbled.lib"
OLD_OUTPUT = "previous output, must survive a refused command\n"

CROSSING_ROW = '"-0.1994, -0.0410, -0.000385, 0.0377"'
RISE_FIRST_ROW = '"0.1087, 0.1152, 0.1314, 0.1710"'
RISE_INDEX = ('index_1("0.01, 0.1, 1.5");\n'
              '                    index_2("0.003, 0.01, 0.05, 0.13");\n'
              '                    values("0.1087')
POWER_VALUES = 'values("0.0040, 0.0050, 0.0080");'


def run(*args):
    result = CliRunner().invoke(main, [str(arg) for arg in args])
    print(f"eclink {args[0]}: status {result.exit_code}, "
          f"{result.stderr.strip() or 'no error line'}")
    return result


def variant(folder, name, *edits):
    """Copy of the small case with each (old, new) replaced exactly once."""
    text = SMALL.read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not once in {SMALL}"
        text = text.replace(old, new)
    path = folder / name
    path.write_text(text)
    return path


def line_of(path, text):
    """Line of the only place where ``text`` occurs in ``path``."""
    whole = path.read_text()
    assert whole.count(text) == 1, f"{text!r} is not once in {path}"
    return whole[:whole.index(text)].count("\n") + 1


def old_output(folder, name="out.lib"):
    path = folder / name
    path.write_text(OLD_OUTPUT)
    return path


def refused(result, message, *kept):
    """Status 1, one error line that contains ``message``, and each file
    in ``kept`` as it was."""
    assert result.exit_code == 1, result.output
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("eclink: ") and message in lines[0], lines[0]
    assert "Traceback" not in result.output
    for path in kept:
        assert path.read_text() == OLD_OUTPUT, f"{path} was changed"


# ---------------------------------------------------------------------------
# diff: values near zero


def near_zero_pair(folder, first_value, second_value, kind="time"):
    """First and second file that differ in one value: the crossing
    cell_fall value of the second, or the capacitance of pin TE_B."""
    if kind == "time":
        old = CROSSING_ROW
        first = old.replace("-0.000385", first_value)
        second = old.replace("-0.000385", second_value)
    else:
        old = "capacitance : 0.0021;"
        first = f"capacitance : {first_value};"
        second = f"capacitance : {second_value};"
    return (variant(folder, "first.lib", (old, first)),
            variant(folder, "second.lib", (old, second)))


def test_diff_crossing_value_is_absolute(tmp_path):
    print("diff: three_state_disable value of -0.000385 ns in the second file")
    first, _ = near_zero_pair(tmp_path, "0.006828", "-0.000385")
    result = run("diff", first, SMALL)
    assert result.exit_code == 0, result.output
    report = result.stdout

    # Judged by its difference, not by +1873 %
    place = ("small_ebuf / Z / TE_B three_state_disable positive_unate / "
             "cell_fall / slew 1.5 / load 0.05")
    assert (f"1 near zero (|second| below 0.002 = 2 ps), worst absolute "
            f"difference +0.00721 at {place}") in report
    summary = report.splitlines()[-1]
    assert summary.startswith("diff: 1 cell, 28 points, worst 0.000%, 1 near zero")

    # The sign convention is stated once
    assert report.count("(first - second) / |second|") == 1
    assert report.splitlines()[2] == (
        "error:  (first - second) / |second|, or first - second where |second| "
        "is below 0.002 = 2 ps for times, 0.0001 = 0.1 fF for capacitances, "
        "1e-06 for other values")


def section(report, heading):
    """Lines of the report block headed ``heading``."""
    for block in report.split("\n\n"):
        lines = block.splitlines()
        if lines and lines[0] == heading:
            return [line.strip() for line in lines[1:]]
    raise AssertionError(f"no section {heading!r} in the report:\n{report}")


@pytest.mark.parametrize("kind, heading, double, floor, below", [
    ("time", "cell_fall", "0.004", "0.002", "0.00199"),
    ("cap", "capacitance", "0.0002", "0.0001", "0.0000999"),
])
def test_diff_floor_edges(tmp_path, kind, heading, double, floor, below):
    print(f"diff: {kind} second value at the floor {floor} and just below it")
    first, second = near_zero_pair(tmp_path, double, floor, kind)
    lines = section(run("diff", first, second).stdout, heading)
    assert "worst +100.000% at " in lines[1]
    assert not any("near zero" in line for line in lines)

    first, second = near_zero_pair(tmp_path, double, below, kind)
    lines = section(run("diff", first, second).stdout, heading)
    label = "0.002 = 2 ps" if kind == "time" else "0.0001 = 0.1 fF"
    assert lines[1].endswith("worst 0.000%")
    difference = float(double) - float(below)
    assert lines[2].startswith(f"1 near zero (|second| below {label}), worst "
                               f"absolute difference {difference:+.3g} at ")


@pytest.mark.parametrize("order", ["larger first", "larger second"])
def test_diff_worst_near_zero_difference(tmp_path, order):
    print(f"diff: worst of two near-zero differences, {order}")
    differences = ["0.0035", "-0.0038"]
    if order == "larger second":
        differences.reverse()
    first = variant(tmp_path, "first.lib",
                    (CROSSING_ROW, f'"-0.1994, -0.0410, {differences[0]}, 0.0377"'),
                    ("0.0435, 0.0448", f"{differences[1]}, 0.0448"))
    second = variant(tmp_path, "second.lib",
                     (CROSSING_ROW, '"-0.1994, -0.0410, 0, 0.0377"'),
                     ("0.0435, 0.0448", "0, 0.0448"))
    report = run("diff", first, second).stdout
    line = next(line for line in report.splitlines() if "near zero (" in line)
    assert line.strip().startswith("2 near zero")
    assert "worst absolute difference -0.0038 at " in line


@pytest.mark.parametrize("time_unit, cap_unit, time_floor, cap_floor", [
    ("1ns", "1.0, \"pf\"", 0.002, 0.0001),
    ("1ps", "1.0, \"ff\"", 2.0, 0.1),
    ("10ps", "10, \"ff\"", 0.2, 0.01),
])
def test_diff_floor_in_the_library_unit(time_unit, cap_unit, time_floor, cap_floor):
    print(f"diff: floors with time_unit {time_unit} and capacitive_load_unit ({cap_unit})")
    text = (SMALL.read_text().replace('time_unit : "1ns"', f'time_unit : "{time_unit}"')
            .replace('capacitive_load_unit(1.0, "pf")', f"capacitive_load_unit({cap_unit})"))
    library = parse_text(text, "units.lib")
    found = floors(library, library)
    assert found["time"].value == pytest.approx(time_floor, rel=1e-12)
    assert found["cap"].value == pytest.approx(cap_floor, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns"', 'time_unit : "1 parsec"', "time_unit '1 parsec' is not a time"),
    ('capacitive_load_unit(1.0, "pf")', 'capacitive_load_unit(1.0, "pV")',
     "capacitive_load_unit (1.0, pV) is not a number and a capacitance unit"),
])
@pytest.mark.parametrize("order", ["first", "second"])
def test_diff_garbled_unit_fails(tmp_path, old, new, message, order):
    print(f"diff: garbled unit in the {order} file")
    garbled = variant(tmp_path, "garbled_unit.lib", (old, new))
    pair = (garbled, SMALL) if order == "first" else (SMALL, garbled)
    result = run("diff", *pair)
    line = line_of(garbled, new)
    refused(result, f"{garbled}:{line}: {message}")


# ---------------------------------------------------------------------------
# Shape of the tables


SECOND_ROW = '"0.1134, 0.1199, 0.1361, 0.1757"'
POWER_TABLE = ('rise_power ("energy_1_3") {\n'
               '                    index_1("0.01, 0.1, 1.5");\n'
               '                    values("0.0040')

# Edits, text on the line that the error names, and the message
SHAPE_FAULTS = {
    "row one short": (
        [(RISE_FIRST_ROW, '"0.1087, 0.1152, 0.1314"')], '"0.1087, 0.1152, 0.1314"',
        "cell_rise (del_1_3_4): values row 1 has 3 values, index_2 has 4"),
    "row one long": (
        [(RISE_FIRST_ROW, '"0.1087, 0.1152, 0.1314, 0.1710, 0.2"')], "0.1710, 0.2",
        "cell_rise (del_1_3_4): values row 1 has 5 values, index_2 has 4"),
    "one row less": (
        [(SECOND_ROW + ", \\\n                        ", "")], 'values("0.1087',
        "cell_rise (del_1_3_4): values has 2 rows, index_1 has 3"),
    "one row more": (
        [(SECOND_ROW, SECOND_ROW + ', "0.15, 0.16, 0.17, 0.18"')], 'values("0.1087',
        "cell_rise (del_1_3_4): values has 4 rows, index_1 has 3"),
    "template index": (
        [(RISE_INDEX, 'values("0.1087'), (SECOND_ROW, '"0.1134, 0.1199, 0.1361, 0.1757, 0.2"')],
        "0.1757, 0.2",
        "cell_rise (del_1_3_4): values row 2 has 5 values, index_2 of template del_1_3_4 has 4"),
    "two rows of one index": (
        [(POWER_VALUES, 'values("0.0040, 0.0050, 0.0080", "0.0040, 0.0050, 0.0080");')],
        'values("0.0040, 0.0050, 0.0080", "0.0040',
        "rise_power (energy_1_3): values has 2 rows, a table of one index has 1"),
    "two values of a scalar": (
        [(POWER_TABLE, 'rise_power ("scalar") {\n                    values("0.0040'),
         ("0.0040, 0.0050, 0.0080", "0.0040, 0.0050")],
        'values("0.0040, 0.0050")',
        "rise_power (scalar): values row 1 has 2 values, a scalar table has 1"),
}


def shape_fault(folder, fault):
    edits, place, message = SHAPE_FAULTS[fault]
    path = variant(folder, "bad_shape.lib", *edits)
    return path, f"{path}:{line_of(path, place)}: {message}"


@pytest.mark.parametrize("fault", list(SHAPE_FAULTS))
@pytest.mark.parametrize("command", ["merge", "scale", "subset", "diff"])
def test_bad_shape_is_refused(tmp_path, command, fault):
    print(f"{command}: table with {fault}")
    path, message = shape_fault(tmp_path, fault)
    out = old_output(tmp_path)
    arguments = {
        "merge": ["merge", path, "-o", out],
        "scale": ["scale", path, "--cap", "2", "-o", out],
        "subset": ["subset", path, "--cells", "small_ebuf", "-o", out],
        "diff": ["diff", path, SMALL],
    }[command]
    refused(run(*arguments), message, out)


@pytest.mark.parametrize("command", ["merge", "subset"])
def test_template_index_of_the_right_size_passes(tmp_path, command):
    print(f"{command}: table that takes its index from the template, right size")
    path = variant(tmp_path, "template.lib", (RISE_INDEX, 'values("0.1087'))
    out = tmp_path / "out.lib"
    arguments = {
        "merge": ["merge", path, "-o", out],
        "subset": ["subset", path, "--cells", "small_ebuf", "-o", out],
    }[command]
    result = run(*arguments)
    assert result.exit_code == 0, result.output
    assert 'cell_rise ("del_1_3_4") {\n                    values("0.1087' in out.read_text()


def test_template_missing_fails(tmp_path):
    print("merge: tables naming a template that the library lacks")
    renamed = ('cell_rise ("del_1_3_4")', 'cell_rise ("del_1_3_5")')
    out = old_output(tmp_path)

    # Without any index of its own
    path = variant(tmp_path, "no_index.lib", (RISE_INDEX, 'values("0.1087'), renamed)
    refused(run("merge", path, "-o", out),
            f"{path}:{line_of(path, 'cell_rise (')}: cell_rise (del_1_3_5) names "
            "template 'del_1_3_5', which the library does not have", out)

    # With index_1 alone, read as a table of one index
    path = variant(tmp_path, "index_1.lib", renamed,
                   ('index_2("0.003, 0.01, 0.05, 0.13");\n'
                    '                    values("0.1087', 'values("0.1087'))
    line = line_of(path, 'values("0.1087')
    refused(run("merge", path, "-o", out),
            f"{path}:{line}: cell_rise (del_1_3_5): "
            "values has 3 rows, a table of one index has 1 (template del_1_3_5 "
            "is not in the library)", out)

    # With both indices of its own it has a shape
    path = variant(tmp_path, "both.lib", renamed)
    result = run("merge", path, "-o", out)
    assert result.exit_code == 0, result.output
    assert 'cell_rise ("del_1_3_5")' in out.read_text()


@pytest.mark.parametrize("command", ["merge", "scale", "subset", "diff"])
@pytest.mark.parametrize("bad", ["missing", "garbled"])
def test_missing_or_garbled_input_fails(tmp_path, command, bad):
    print(f"{command}: {bad} input")
    path = tmp_path / "absent.lib" if bad == "missing" else GARBLED
    out = old_output(tmp_path)
    arguments = {
        "merge": ["merge", path, "-o", out],
        "scale": ["scale", path, "--cap", "2", "-o", out],
        "subset": ["subset", path, "--cells", "inv_1", "-o", out],
        "diff": ["diff", path, SMALL],
    }[command]
    refused(run(*arguments), path.name, out)


# ---------------------------------------------------------------------------
# diff: the PNG path


def test_png_under_a_file_is_refused(tmp_path):
    print("diff: --png FILE/x.png")
    existing = old_output(tmp_path, "out.lib")
    png = existing / "x.png"
    result = run("diff", SMALL, SMALL, "--png", png)
    refused(result, f"--png {png}: {existing} is a file, not a folder", existing)
    assert result.stdout == ""

    deeper = existing / "sub" / "x.png"
    refused(run("diff", SMALL, SMALL, "--png", deeper),
            f"--png {deeper}: {existing} is a file, not a folder", existing)


@pytest.mark.parametrize("name", ["x.lib", "x.png.lib", "xpng", ".png"])
def test_png_name_is_refused(tmp_path, name):
    print(f"diff: --png {name}")
    existing = old_output(tmp_path, name)
    png = tmp_path / name
    result = run("diff", SMALL, SMALL, "--png", png)
    refused(result, f"--png {png}: the name does not end in .png", existing)
    assert result.stdout == ""


def test_png_folder_is_refused(tmp_path):
    print("diff: --png naming a folder")
    folder = tmp_path / "plots.png"
    folder.mkdir()
    refused(run("diff", SMALL, SMALL, "--png", folder), f"--png {folder}: is a folder")


def test_hist_default_under_a_file_is_refused(tmp_path, monkeypatch):
    print("diff: --hist while build is a file")
    monkeypatch.chdir(tmp_path)
    build = old_output(tmp_path, "build")
    refused(run("diff", SMALL, SMALL, "--hist"),
            "--hist build/diff/small_vs_small.png: build is a file, not a folder", build)


def test_png_just_right_is_written(tmp_path):
    print("diff: --png x.PNG and x.png are written, an older PNG replaced")
    for name in ("x.PNG", "x.png"):
        png = tmp_path / name
        png.write_bytes(b"old")
        result = run("diff", SMALL, SMALL, "--png", png)
        assert result.exit_code == 0, result.output
        assert png.read_bytes().startswith(b"\x89PNG\r\n\x1a\n")
        assert f"Histograms written to {png}" in result.stdout
    assert sorted(path.name for path in tmp_path.iterdir()) == ["x.PNG", "x.png"]


def test_png_write_failure_keeps_the_report(tmp_path):
    print("diff: a PNG name too long for the file system")
    png = tmp_path / ("h" * 300 + ".png")
    result = run("diff", SMALL, SMALL, "--png", png)
    refused(result, f"cannot write {png}: File name too long")

    # The report comes first, whole, then the error line
    assert result.stdout.splitlines()[-1].startswith("diff: 1 cell, 28 points")
    assert "Histograms written" not in result.stdout
    assert result.output.index("diff: 1 cell") < result.output.index("eclink: ")
    assert list(tmp_path.iterdir()) == []


# ---------------------------------------------------------------------------
# scale: units with nothing to scale


def test_scale_with_nothing_to_scale_is_refused(tmp_path):
    print("scale: --res 2 on a library without resistance values")
    out = old_output(tmp_path)
    refused(run("scale", SMALL, "--res", "2", "-o", out),
            f"{SMALL}: nothing to scale (no resistance values); nothing written", out)

    refused(run("scale", SMALL, "--time", "1", "-o", out),
            f"{SMALL}: nothing to scale (--time is 1); nothing written", out)


def test_scale_idle_unit_adds_no_history(tmp_path):
    print("scale: --cap 2 --res 2 scales cap and says that res scaled nothing")
    out = tmp_path / "out.lib"
    result = run("scale", SMALL, "--cap", "2", "--res", "2", "-o", out)
    assert result.exit_code == 0, result.output
    assert result.stdout.strip() == (
        f"{SMALL} -> {out}: cap x 2/1 on 10 numbers, res x 2/1 on no numbers "
        "(no resistance values, so no history comment)")
    text = out.read_text()
    assert "eclink scale cap 2/1" in text and "eclink scale res" not in text

    result = run("scale", SMALL, "--cap", "2", "--time", "1", "-o", out)
    assert result.exit_code == 0, result.output
    assert "time x 1/1 leaves every value as it is" in result.stdout
    assert "eclink scale time" not in out.read_text()


def test_scale_one_resistance_value(tmp_path):
    print("scale: --res 2 on a library with one resistance value")
    path = variant(tmp_path, "one_res.lib", (
        'three_state : "TE_B";',
        'three_state : "TE_B";\n            pulling_resistance : 0.25;'))
    out = tmp_path / "out.lib"
    result = run("scale", path, "--res", "2", "-o", out)
    assert result.exit_code == 0, result.output
    assert "res x 2/1 on 1 numbers" in result.stdout
    text = out.read_text()
    assert "eclink scale res 2/1, 0 more decimals" in text
    assert "pulling_resistance : 0.50;" in text
