# Liberty scaling tests

from fractions import Fraction
from pathlib import Path

import pytest
from click.testing import CliRunner

from eclink.cli import main
from eclink.liberty import LibertyError, parse_file, write_text
from eclink.liberty.scale import parse_factor, round_trip_restores, scale_file

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "lib" / "cells"
CASES = ROOT / "tests" / "cases" / "scale"
SMALL = CASES / "small.lib"
LIBRARIES = ["sky130_fd_sc_hd__clkinv_4.lib", "sky130_fd_sc_hd__buf_8.lib"]
INVERSES = {"1.05": "1/1.05", "0.5": "2", "1/1.05": "1.05"}


def scale_twice(source, folder, unit, first, second):
    once = folder / "once.lib"
    back = folder / "back.lib"
    scale_file(source, once, **{unit: first})
    scale_file(once, back, **{unit: second})
    return once, back


def find(library, *path):
    """Group reached by (kind, name) steps, a name of None taking the
    first group of that kind."""
    group = library
    for kind, name in path:
        group = group.group(kind, name)
        assert group is not None, f"no {kind} {name}"
    return group


def table_numbers(library, kind, attribute="values"):
    table = find(library, ("cell", "small_inv"), ("pin", "Y"),
                 ("timing", None), (kind, None))
    return [piece.strip() for arg in table.complex(attribute)[0]
            for piece in arg.split(",")]


def pin_text(library, pin, name):
    return find(library, ("cell", "small_inv"), ("pin", pin)).attr(name)


@pytest.mark.parametrize("order", ["forward", "inverse first"])
@pytest.mark.parametrize("unit", ["cap", "time", "leakage"])
@pytest.mark.parametrize("factor", list(INVERSES))
@pytest.mark.parametrize("name", LIBRARIES)
def test_round_trip(tmp_path, name, factor, unit, order):
    first, second = factor, INVERSES[factor]
    if order == "inverse first":
        first, second = second, first
    print(f"scale: {name} {unit} by {first} then {second}")
    source = CELLS / name
    once, back = scale_twice(source, tmp_path, unit, first, second)

    assert round_trip_restores(source, once), "the first step changed nothing"
    assert round_trip_restores(source, back) == []
    assert back.read_text() == source.read_text()


@pytest.mark.parametrize("unit", ["cap", "time"])
def test_value_1_01_by_1_05(tmp_path, unit):
    print(f"scale: 1.01 by 1.05 and back, {unit}, both orders")
    for first, second, scaled in (("1.05", "1/1.05", "1.0605"),
                                  ("1/1.05", "1.05", "0.96190")):
        once, back = scale_twice(SMALL, tmp_path, unit, first, second)
        library = parse_file(once)
        if unit == "cap":
            assert pin_text(library, "A", "rise_capacitance") == scaled
            assert table_numbers(library, "cell_rise", "index_2")[2] == scaled
        else:
            assert table_numbers(library, "cell_rise")[0] == scaled
            assert table_numbers(library, "cell_rise", "index_1")[1] == scaled
        assert round_trip_restores(SMALL, back) == []
        assert back.read_text() == SMALL.read_text()


@pytest.mark.parametrize("unit", ["cap", "time"])
def test_value_0_01_by_one_third(tmp_path, unit):
    print(f"scale: 0.01 by 1/3 and back, {unit}, both orders")
    for first, second, scaled in (("1/3", "3", "0.00333"),
                                  ("3", "1/3", "0.03")):
        once, back = scale_twice(SMALL, tmp_path, unit, first, second)
        library = parse_file(once)
        if unit == "cap":
            assert pin_text(library, "A", "fall_capacitance") == scaled
        else:
            assert pin_text(library, "Y", "max_transition") == scaled
        assert round_trip_restores(SMALL, back) == []
        assert back.read_text() == SMALL.read_text()


def test_three_steps(tmp_path):
    print("scale: time by 1/3, 1.05 and 20/7 restores the source")
    paths = [SMALL, tmp_path / "a.lib", tmp_path / "b.lib", tmp_path / "c.lib"]
    for source, target, factor in zip(paths, paths[1:], ("1/3", "1.05", "20/7")):
        scale_file(source, target, time=factor)
    assert round_trip_restores(SMALL, paths[2])
    assert round_trip_restores(SMALL, paths[3]) == []
    assert paths[3].read_text() == SMALL.read_text()


@pytest.mark.parametrize("name", LIBRARIES)
def test_rounded_reciprocal(tmp_path, name):
    print(f"scale: {name} cap by 1.05 then 0.952381 is not restored")
    source = CELLS / name
    for first, second in (("1.05", "0.952381"), ("0.952381", "1.05")):
        _, back = scale_twice(source, tmp_path, "cap", first, second)
        differences = round_trip_restores(source, back)
        assert any("scale history" in line for line in differences)
        assert any("capacitance" in line for line in differences)
        assert back.read_text() != source.read_text()


def test_hand_check(tmp_path):
    print("scale: 0.0017 pF by 1.05 is 0.001785 pF")
    out = tmp_path / "out.lib"
    scale_file(SMALL, out, cap="1.05")
    library = parse_file(out)
    text = pin_text(library, "A", "capacitance")
    assert text == "0.001785"
    assert Fraction(text) == Fraction("0.0017") * Fraction(105, 100)


def test_only_the_named_unit(tmp_path):
    print("scale: cap moves capacitances only, templates and units stay")
    out = tmp_path / "out.lib"
    scale_file(SMALL, out, cap="2")
    source = parse_file(SMALL)
    library = parse_file(out)

    # Check the scaled capacitances
    assert pin_text(library, "A", "capacitance") == "0.0034"
    assert find(library, ("cell", "small_inv"), ("pin", "Y")).attr(
        "max_capacitance") == "2.02"
    for kind in ("cell_rise", "rise_transition"):
        assert table_numbers(library, kind, "index_2") == ["0.0034", "0.02", "2.02"]
        assert table_numbers(library, kind, "index_1") == table_numbers(source, kind, "index_1")
        assert table_numbers(library, kind) == table_numbers(source, kind)

    # Check the power table keeps its energies
    power = find(library, ("cell", "small_inv"), ("pin", "Y"),
                 ("internal_power", None), ("rise_power", None))
    assert power.complex("index_2")[0] == ["0.0034, 0.02, 2.02"]
    assert power.complex("values")[0][0] == "0.001, 0.002, 0.003"

    # Check templates and header units
    for kind, name in (("lu_table_template", "del_1_3_3"),
                       ("power_lut_template", "energy_1_3_3")):
        template = library.group(kind, name)
        assert template.complex("index_2") == [["1, 2, 3"]]
    assert library.complex("capacitive_load_unit") == [["1.0000000000", "pf"]]
    assert library.attr("time_unit") == "1ns"
    assert library.attr("default_max_transition") == "1.5000000000"


def test_time_moves_default_max_transition(tmp_path):
    print("scale: time by 0.5 halves default_max_transition and max_transition")
    out = tmp_path / "out.lib"
    scale_file(SMALL, out, time="0.5")
    library = parse_file(out)
    assert library.attr("default_max_transition") == "0.75000000000"
    assert pin_text(library, "Y", "max_transition") == "0.005"
    assert pin_text(library, "A", "capacitance") == "0.0017"


def test_resistance(tmp_path):
    print("scale: res by 1.05 and back")
    once, back = scale_twice(SMALL, tmp_path, "res", "1.05", "1/1.05")
    assert pin_text(parse_file(once), "Y", "pulling_resistance") == "0.2625"
    assert pin_text(parse_file(once), "A", "capacitance") == "0.0017"
    assert back.read_text() == SMALL.read_text()


def test_rereads(tmp_path):
    print("scale: the written file reads back with the reader")
    out = tmp_path / "out.lib"
    scale_file(CELLS / LIBRARIES[1], out, cap="1/1.05", time="1.05")
    text = out.read_text()
    library = parse_file(out)
    assert write_text(library) == text
    assert "eclink scale cap 20/21" in text
    assert "eclink scale time 21/20" in text


@pytest.mark.parametrize("text", ["0", "0.000", "0/3", "-1", "-0.5/2", "abc",
                                  "1/0", "1/0.0", "", "1.05/", "nan", "1/-0"])
def test_bad_factor(tmp_path, text):
    print(f"scale: factor {text!r} must fail")
    with pytest.raises(LibertyError, match="--cap"):
        parse_factor(text, "cap")
    out = tmp_path / "out.lib"
    with pytest.raises(LibertyError):
        scale_file(SMALL, out, cap=text)
    assert not out.exists()


def test_smallest_factor():
    print("scale: 0.001 and 1/1000 are just above zero and pass")
    assert parse_factor("0.001", "time") == Fraction(1, 1000)
    assert parse_factor("1/1000", "time") == Fraction(1, 1000)
    assert parse_factor(" 1 / 1.05 ", "time") == Fraction(20, 21)


def test_no_factor(tmp_path):
    print("scale: no factor must fail")
    with pytest.raises(LibertyError, match="--cap"):
        scale_file(SMALL, tmp_path / "out.lib")


@pytest.mark.parametrize("case, message", [
    ("unknown_variable.lib", "total_output_net_kapacitance"),
    ("unknown_table.lib", "cell_rice"),
    ("garbled_history.lib", "garbled scale history"),
    ("garbled.lib", "garbled.lib"),
    ("missing.lib", "missing.lib"),
])
def test_bad_input(tmp_path, case, message):
    print(f"scale: {case} must fail")
    out = tmp_path / "out.lib"
    for unit in ("cap", "time", "res"):
        with pytest.raises(LibertyError, match=message):
            scale_file(CASES / case, out, **{unit: "1.05"})
    assert not out.exists()


def test_history_limit(tmp_path):
    print("scale: restoring needs the decimals that the history added")
    out = tmp_path / "out.lib"
    summary = scale_file(CASES / "history_one_decimal.lib", out, cap="2")
    assert "history cancelled" in summary
    library = parse_file(out)
    assert find(library, ("cell", "small_buf"), ("pin", "A")).attr("capacitance") == "1"
    assert "eclink scale" not in out.read_text()

    with pytest.raises(LibertyError, match="fewer decimals"):
        scale_file(CASES / "history_no_decimal.lib", out, cap="2")


def test_command_line(tmp_path):
    print("scale: eclink scale through the command line")
    once = tmp_path / "once.lib"
    back = tmp_path / "back.lib"
    source = CELLS / LIBRARIES[0]
    runner = CliRunner()

    result = runner.invoke(main, ["scale", str(source), "--cap", "1.05",
                                  "--time", "1/1.05", "-o", str(once)])
    assert result.exit_code == 0, result.output
    assert "cap x 21/20" in result.output
    assert "time x 20/21" in result.output

    result = runner.invoke(main, ["scale", str(once), "--cap", "1/1.05",
                                  "--time", "1.05", "-o", str(back)])
    assert result.exit_code == 0, result.output
    assert back.read_text() == source.read_text()

    # Check that a bad factor ends with status 1
    result = runner.invoke(main, ["scale", str(source), "--res", "-1",
                                  "-o", str(tmp_path / "bad.lib")])
    print(f"scale: eclink exit status {result.exit_code}")
    assert result.exit_code == 1
    assert "eclink: --res '-1' is below zero" in result.output


@pytest.mark.parametrize("factor, inverse, scaled", [("1.2", "1/1.2", "1.212"), ("0.2", "5", "0.202"),
                                                     ("0.04", "25", "0.0404")])
def test_factor_with_more_fives_than_twos(tmp_path, factor, inverse, scaled):
    print(f"scale: 1.01 by {factor}, whose denominator has more fives than twos, is exact, and {inverse} restores it")
    once, back = scale_twice(SMALL, tmp_path, "cap", factor, inverse)
    assert pin_text(parse_file(once), "A", "rise_capacitance") == scaled
    assert back.read_text() == SMALL.read_text()


def test_guard_decimals_just_within_and_past_the_limit():
    from eclink.liberty.scale import GUARD_DECIMALS, GUARD_POWER_LIMIT, guard_decimals

    print(f"scale: guard decimals of a factor that needs {GUARD_POWER_LIMIT - 1} powers of ten, then one more")
    assert guard_decimals(Fraction(1, 10 ** (GUARD_POWER_LIMIT - 1))) == GUARD_POWER_LIMIT - 1 + GUARD_DECIMALS
    with pytest.raises(LibertyError, match=f"more than {GUARD_POWER_LIMIT - 1} guard decimals"):
        guard_decimals(Fraction(1, 10 ** GUARD_POWER_LIMIT))
    assert guard_decimals(Fraction(3, 2)) == GUARD_DECIMALS
    for garbled in (Fraction(0), Fraction(-1, 3)):
        with pytest.raises(LibertyError, match="not above zero"):
            guard_decimals(garbled)
