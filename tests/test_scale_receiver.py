# Scaling of receiver capacitance tables

import re
from fractions import Fraction
from pathlib import Path

import pytest
from click.testing import CliRunner

from eclink.char.receiver import KINDS
from eclink.cli import main
from eclink.liberty import parse_file
from eclink.liberty.scale import round_trip_restores

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "tests" / "cases" / "scale" / "receiver.lib"
FACTOR = Fraction(21, 20)


def scale(source, target, unit, factor):
    result = CliRunner().invoke(main, ["scale", str(source), f"--{unit}", factor, "-o", str(target)])
    assert result.exit_code == 0, result.output
    return result.output


def numbers(library, kind, attribute):
    group = library.group("cell", "small_inv").group("pin", "A").group("receiver_capacitance").group(kind)
    assert group is not None, f"no {kind}"
    return [piece.strip() for arg in group.complex(attribute)[0] for piece in arg.split(",")]


@pytest.mark.parametrize("order", ["forward", "inverse first"])
@pytest.mark.parametrize("unit", ["cap", "time"])
def test_round_trip(tmp_path, unit, order):
    first, second = ("1.05", "1/1.05") if order == "forward" else ("1/1.05", "1.05")
    print(f"scale: receiver library {unit} by {first} then {second}")
    once, back = tmp_path / "once.lib", tmp_path / "back.lib"
    print(scale(SOURCE, once, unit, first).strip())
    print(scale(once, back, unit, second).strip())

    assert round_trip_restores(SOURCE, once), "the first step changed nothing"
    assert round_trip_restores(SOURCE, back) == []
    assert back.read_bytes() == SOURCE.read_bytes()


def test_cap_scales_values_and_loads(tmp_path):
    print("scale: cap by 1.05 moves every receiver value and load index, not the slews")
    out = tmp_path / "cap.lib"
    scale(SOURCE, out, "cap", "1.05")
    source, scaled = parse_file(SOURCE), parse_file(out)
    for kind in KINDS:
        for attribute in ("values", "index_2"):
            before, after = numbers(source, kind, attribute), numbers(scaled, kind, attribute)
            assert len(after) == len(before) > 0
            for old, new in zip(before, after):
                assert Fraction(new) == Fraction(old) * FACTOR, f"{kind} {attribute}: {old} became {new}"
        assert numbers(scaled, kind, "index_1") == numbers(source, kind, "index_1")
        print(f"scale: {kind} values and index_2 by 21/20, index_1 kept")

    # Check the hand value of the first load
    assert numbers(scaled, KINDS[0], "index_2")[0] == "0.000525"


def test_time_scales_slews_only(tmp_path):
    print("scale: time by 1.05 moves the slew index only")
    out = tmp_path / "time.lib"
    scale(SOURCE, out, "time", "1.05")
    source, scaled = parse_file(SOURCE), parse_file(out)
    for kind in KINDS:
        before, after = numbers(source, kind, "index_1"), numbers(scaled, kind, "index_1")
        assert len(after) == len(before) == 3
        for old, new in zip(before, after):
            assert Fraction(new) == Fraction(old) * FACTOR, f"{kind} index_1: {old} became {new}"
        for attribute in ("values", "index_2"):
            assert numbers(scaled, kind, attribute) == numbers(source, kind, attribute)
        print(f"scale: {kind} index_1 by 21/20, values and index_2 kept")

    # Check the hand value of the middle slew
    assert numbers(scaled, KINDS[0], "index_1")[1] == "1.0605"


def test_templates_stay(tmp_path):
    print("scale: the receiver template keeps its indices under both units")
    for unit in ("cap", "time"):
        out = tmp_path / f"{unit}.lib"
        scale(SOURCE, out, unit, "1.05")
        template = parse_file(out).group("lu_table_template", "del_1_3_4")
        assert template.complex("index_1") == [["1, 2, 3"]]
        assert template.complex("index_2") == [["1, 2, 3, 4"]]


@pytest.mark.parametrize("old, new, message", [
    ("receiver_capacitance2_fall (", "receiver_capacitance3_fall (", "receiver_capacitance3_fall of unknown kind"),
    ('receiver_capacitance1_fall ("del_1_3_4") {\n                    index_1("0.01, 1.01, 5") ;\n'
     '                    index_2("0.0005, 0.01, 0.1, 1.01") ;\n',
     'receiver_capacitance1_fall ("del_1_3_4") {\n                    index_1("0.01, 1.01, 5") ;\n',
     "receiver_capacitance1_fall .* takes index_2 from its template"),
])
def test_faulty_receiver_table_fails(tmp_path, old, new, message):
    print(f"scale: a receiver table that cannot be scaled must fail ({message})")
    text = SOURCE.read_text()
    assert text.count(old) == 1
    faulty = tmp_path / "faulty.lib"
    faulty.write_text(text.replace(old, new))
    result = CliRunner().invoke(main, ["scale", str(faulty), "--cap", "1.05", "-o", str(tmp_path / "out.lib")])
    print(f"scale: exit status {result.exit_code}: {result.output.strip()}")
    assert result.exit_code == 1
    assert re.search(message, result.output)
    assert not (tmp_path / "out.lib").exists()
