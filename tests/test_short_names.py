# Short cell names of both kits

from pathlib import Path

import pytest

from eclink.kit import KITS, Kit
from eclink.liberty import parse_file
from eclink.liberty.edit import short_name_matches
from eclink.link.driver import DriverError, find_cell
from eclink.ro.predict import RingError, stage_cell
from cli_runs import last_error_line, run

ROOT = Path(__file__).resolve().parents[1]
SKY130 = ROOT / "lib" / "ecl_tt.lib"
SG13G2 = ROOT / "lib" / "ecl_sg13g2_typ.lib"
CASES = ROOT / "tests" / "cases" / "input_checks"
GARBLED = ROOT / "tests" / "cases" / "edit" / "garbled.lib"

# inv_1 of both kits, in both orders, beside one sg13g2_buf_1
BOTH = {
    "sky130 first": (CASES / "two_kits.lib", ["sky130_fd_sc_hd__inv_1", "sg13g2_inv_1"]),
    "sg13g2 first": (CASES / "two_kits_swapped.lib", ["sg13g2_inv_1", "sky130_fd_sc_hd__inv_1"]),
}


def cell_names(text):
    return [line.split('"')[1] for line in text.splitlines() if line.strip().startswith('cell ("')]


# Matching rule

def test_prefixes_come_from_the_kits():
    print("names: the prefixes of eclink/kit.py are those of sky130A and ihp-sg13g2")
    assert sorted(settings["prefix"] for settings in KITS.values()) == ["sg13g2_", "sky130_fd_sc_hd__"]


def test_short_name_matches():
    names = ["sky130_fd_sc_hd__inv_1", "sg13g2_inv_4", "sg13g2_inv_44", "demo__nor2_1", "xsg13g2_buf_1"]
    print(f"names: short names against {names}")
    assert short_name_matches(names, "inv_1") == ["sky130_fd_sc_hd__inv_1"]
    assert short_name_matches(names, "inv_4") == ["sg13g2_inv_4"]
    assert short_name_matches(names, "nor2_1") == ["demo__nor2_1"]

    print("names: a name that is not a whole kit prefix plus the short name matches nothing")
    for short in ("g2_inv_4", "_inv_4", "inv_", "nv_4", "buf_1", "sg13g2_inv_4", ""):
        assert short_name_matches(names, short) == [], short


# sg13g2 through the commands

def test_subset_takes_the_sg13g2_prefix():
    result = run(["subset", SG13G2, "--cells", "inv_4,nand3_1"], "names")
    assert result.exit_code == 0, result.output
    assert cell_names(result.stdout) == ["sg13g2_inv_4", "sg13g2_nand3_1"]


def test_subset_takes_the_sky130_prefix():
    result = run(["subset", SKY130, "--cells", "clkinv_4,sky130_fd_sc_hd__buf_8"], "names")
    assert result.exit_code == 0, result.output
    assert cell_names(result.stdout) == ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__clkinv_4"]


def test_driver_takes_the_sg13g2_prefix():
    result = run(["driver", SG13G2, "--cell", "inv_4", "--arc", "A:Y"], "names")
    assert result.exit_code == 0, result.output
    assert result.stdout.startswith("sg13g2_inv_4 A:Y ")


def test_ro_takes_the_sg13g2_prefix(tmp_path):
    print("names: ro finds sg13g2_inv_4 by its short name and stops at the start slew, before any ngspice run")
    result = run(["ro", "--kit", "ihp-sg13g2", "--stage", "inv_4", "--stages", "21",
                  "--link", "tx=Metal2:200u,lump=20f", "--lib", SG13G2, "--slew-start", "5", "--run-dir", tmp_path / "ro"], "names")
    assert last_error_line(result).startswith("--slew-start 5 ns is outside the slew index of sg13g2_inv_4 A:Y (")
    assert result.stdout == ""


def test_stage_cell_takes_the_sg13g2_prefix():
    stage = stage_cell(parse_file(SG13G2), Kit("ihp-sg13g2"), "inv_4")
    print(f"names: stage inv_4 is {stage.cell} {stage.arc}")
    assert (stage.cell, stage.arc) == ("sg13g2_inv_4", "A:Y")


# Ambiguous names

@pytest.mark.parametrize("order", list(BOTH))
def test_ambiguous_short_name_is_refused(order):
    library, candidates = BOTH[order]
    shown = ", ".join(candidates)
    print(f"names: inv_1 in {library.name}, {order}, must be refused naming {shown}")
    assert last_error_line(run(["subset", library, "--cells", "inv_1"], "names")) == f"{library}: cell inv_1 is ambiguous: {shown}"
    assert last_error_line(run(["driver", library, "--cell", "inv_1", "--arc", "A:Y"], "names")) == (
        f"cell inv_1 is ambiguous: {shown}")
    with pytest.raises(DriverError, match=f"^cell inv_1 is ambiguous: {shown}$"):
        find_cell(parse_file(library), "inv_1")
    with pytest.raises(RingError, match=f"^stage inv_1: cell inv_1 is ambiguous: {shown}$"):
        stage_cell(parse_file(library), Kit("ihp-sg13g2"), "inv_1")

    print("names: the full names and the one short name that is not shared still resolve")
    result = run(["subset", library, "--cells", f"{candidates[1]},buf_1"], "names")
    assert result.exit_code == 0, result.output
    assert sorted(cell_names(result.stdout)) == sorted([candidates[1], "sg13g2_buf_1"])
    assert find_cell(parse_file(library), candidates[0]).name == candidates[0]


# Unknown, missing and garbled

@pytest.mark.parametrize("name", ["nocell_9", "g2_inv_4", "_inv_4", "inv_", "inv_44", "sg13g2_inv_4x"])
def test_unknown_short_name_is_refused(name):
    assert last_error_line(run(["subset", SG13G2, "--cells", name], "names")) == f"{SG13G2}: cell {name} is not in the library"
    assert last_error_line(run(["driver", SG13G2, "--cell", name, "--arc", "A:Y"], "names")) == f"cell {name} is not in the library"
    with pytest.raises(RingError, match=f"^stage {name}: cell {name} is not in the library$"):
        stage_cell(parse_file(SG13G2), Kit("ihp-sg13g2"), name)


def test_empty_name_in_the_list_is_refused():
    assert last_error_line(run(["subset", SG13G2, "--cells", "inv_4,,nand3_1"], "names")) == "empty cell name in the cell list"


@pytest.mark.parametrize("library, shown", [
    (ROOT / "tests" / "cases" / "input_checks" / "absent.lib", "absent.lib"),
    (GARBLED, f"{GARBLED}:"),
])
def test_missing_or_garbled_library_is_refused(library, shown):
    assert shown in last_error_line(run(["subset", library, "--cells", "inv_4"], "names"))
    assert shown in last_error_line(run(["driver", library, "--cell", "inv_4", "--arc", "A:Y"], "names"))
