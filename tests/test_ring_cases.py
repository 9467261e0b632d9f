# Ring case file

import re
from pathlib import Path

import pytest

from eclink.kit import Kit
from eclink.ro.predict import RingError
from eclink.ro.ring import read_ring_cases

ROOT = Path(__file__).resolve().parents[1]
RINGS = ROOT / "tests" / "cases" / "ro" / "rings.csv"
STATEMENT = "tx=met3:200u,lump=20f"


@pytest.fixture(scope="module")
def tlef():
    return Kit("sky130A").tlef


def garbled(tmp_path, old, new):
    text = RINGS.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "rings.csv"
    path.write_text(text.replace(old, new))
    return path


def test_ring_cases(tlef):
    cases = read_ring_cases(RINGS, tlef)
    print(f"ring cases: {len(cases)} in {RINGS.name}")
    assert [case.name for case in cases] == [
        "statement_21", "statement_41", "met2_long_small_lump", "met3_receiver_wire", "met2_short_large_lump",
        "met2_both_wires", "short_met2_7", "short_met3_9", "short_rx_11",
    ]
    assert [case.stages for case in cases] == [21, 41, 31, 15, 25, 19, 7, 9, 11]
    assert {case.stage for case in cases} == {"clkinv_4"}

    print("ring cases: both statement rings share the statement link and one prediction")
    statement = [case for case in cases if case.name.startswith("statement_")]
    assert [case.link.text for case in statement] == [STATEMENT, STATEMENT]
    assert statement[0].key == statement[1].key == ("clkinv_4", STATEMENT)
    assert len({case.key for case in cases}) == 8
    receiver = cases[3].link
    assert (receiver.rx.layer, receiver.rx.length_um) == ("met3", pytest.approx(200.0))


def test_smallest_ring_passes(tmp_path, tlef):
    path = garbled(tmp_path, "statement_41,clkinv_4,41,", "statement_41,clkinv_4,3,")
    print("ring cases: a ring of 3 stages, the smallest one, is read")
    assert read_ring_cases(path, tlef)[1].stages == 3


@pytest.mark.parametrize("old, new, line, message", [
    ("name,stage,stages,link", "name,cell,stages,link", 2, "header"),
    ("name,stage,stages,link", "name,stage,stages", 2, "header"),
    ('statement_41,clkinv_4,41,"tx=met3:200u,lump=20f"', "statement_41,clkinv_4,41", 4, "4 filled fields"),
    ("statement_41,clkinv_4,41,", "statement_41,,41,", 4, "4 filled fields"),
    ('41,"tx=met3:200u,lump=20f"', '41,"tx=met3:200u,lump=20f",spare', 4, "4 filled fields"),
    ("statement_41,clkinv_4,41,", "statement_41,clkinv_4,40,", 4, "40 is even"),
    ("statement_41,clkinv_4,41,", "statement_41,clkinv_4,1,", 4, "at least 3"),
    ("statement_41,clkinv_4,41,", "statement_41,clkinv_4,4l,", 4, "'4l' is not a whole number"),
    ("statement_41,clkinv_4,41,", "statement_41,clkinv_4,41.0,", 4, "'41.0' is not a whole number"),
    ("met2_long_small_lump,clkinv_4,31,", "# spare\n\nmet2_long_small_lump,clkinv_4,30,", 7, "30 is even"),
    ('"tx=met2:500u,lump=5f"', '"tx=met2:500u"', 5, "no lump"),
    ('"tx=met2:500u,lump=5f"', '"tx=nolayer:500u,lump=5f"', 5, "nolayer"),
    ('"tx=met2:500u,lump=5f"', '"tx=met2:500u,lump=5f,cap=2f"', 5, "unknown key"),
    ("met2_both_wires,", "statement_21,", 8, "statement_21"),
])
def test_garbled_cases_name_the_line(tmp_path, tlef, old, new, line, message):
    path = garbled(tmp_path, old, new)
    print(f"ring cases: {new.splitlines()[-1]!r} in place of {old!r} must fail at line {line}")
    with pytest.raises(RingError, match=f"{re.escape(str(path))}:{line}: .*{re.escape(message)}"):
        read_ring_cases(path, tlef)


def test_missing_and_empty_files_fail(tmp_path, tlef):
    missing = tmp_path / "none.csv"
    print("ring cases: a file that does not exist")
    with pytest.raises(RingError, match=f"{re.escape(str(missing))} do not exist"):
        read_ring_cases(missing, tlef)

    print("ring cases: a file of comments only, an empty file and a header without rows")
    for name, text in (("comments.csv", "# no ring\n\n# none at all\n"), ("empty.csv", ""),
                       ("header.csv", "# header only\nname,stage,stages,link\n")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(RingError, match=f"{re.escape(str(path))} holds no ring case"):
            read_ring_cases(path, tlef)
