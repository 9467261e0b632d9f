# Grid folder and netlist checks of eclink char

from pathlib import Path

import pytest

from eclink.char.flow import CharResult
from eclink.char.grids import GridError, check_grid_folder
from eclink.extract.runner import ExtractError, check_ports, subckt_header
from cli_runs import error_line, run

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "input_checks"
CORNER = "tt_025C_1v80"
CLKINV = "sky130_fd_sc_hd__clkinv_4"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def char(*extra):
    return run(["char", "--corner", CORNER, "-o", "out", "--netlists", NETLISTS, "--cells", "clkinv_4", *extra], "char input")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """An empty working folder, so that the default grids folder is absent."""
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def calls(monkeypatch):
    """Stand-in for the characterisation that records the grid folder it was given."""
    taken = []

    def characterise(kit, corner, out_dir, **options):
        taken.append(options["grid_dir"])
        return CharResult(cores=1)

    monkeypatch.setattr("eclink.char.flow.characterise", characterise)
    return taken


def untouched(folder):
    assert not (folder / "out").exists() and not (folder / "build").exists()


# Grid folder

def test_missing_grid_folder_is_refused(folder, calls):
    assert error_line(char("--grids", "nodir")) == "grid folder nodir does not exist"
    assert calls == []
    untouched(folder)


def test_grid_folder_that_is_a_file_is_refused(folder, calls):
    (folder / "notes.txt").write_text("kept as it is\n")
    assert error_line(char("--grids", "notes.txt")) == "grid folder notes.txt is not a folder"
    assert calls == []


def test_grid_folder_without_the_corner_is_refused(folder, calls):
    print("char input: a grid folder that holds another corner only, as a mistyped one would")
    (folder / "mine" / "typ_1p20V_25C").mkdir(parents=True)
    assert error_line(char("--grids", "mine")) == (
        f"grid folder mine holds no grids of corner {CORNER} (mine/{CORNER} is not a folder)")
    (folder / "mine" / CORNER).write_text("a file, not a folder\n")
    assert error_line(char("--grids", "mine")).startswith("grid folder mine holds no grids")
    assert calls == []
    untouched(folder)


def test_grid_folder_with_the_corner_is_taken(folder, calls):
    (folder / "mine" / CORNER).mkdir(parents=True)
    result = char("--grids", "mine")
    assert result.exit_code == 0, result.output
    result = char("--grids", ROOT / "grids")
    assert result.exit_code == 0, result.output
    assert calls == ["mine", str(ROOT / "grids")]


def test_default_grid_folder_may_be_absent(folder, calls):
    print("char input: without --grids and without ./grids every cell takes the kit's index values")
    result = char()
    assert result.exit_code == 0, result.output
    assert calls == ["grids"]


def test_default_grid_folder_that_is_a_file_is_refused(folder, calls):
    (folder / "grids").write_text("a file, not a folder\n")
    assert error_line(char()) == "grid folder grids is not a folder"
    assert calls == []


def test_refine_may_name_a_new_grid_folder(folder, calls):
    print("char input: --refine writes its grids, so a new folder is taken")
    result = char("--refine", "--grids", "new")
    assert result.exit_code == 0, result.output
    assert calls == ["new"]


def test_check_grid_folder_unit(tmp_path):
    print("char input: check_grid_folder on a missing folder, given and by default")
    assert check_grid_folder(tmp_path / "none", CORNER, given=False) == tmp_path / "none"
    with pytest.raises(GridError, match="does not exist"):
        check_grid_folder(tmp_path / "none", CORNER)
    (tmp_path / "some" / CORNER).mkdir(parents=True)
    assert check_grid_folder(tmp_path / "some", CORNER) == tmp_path / "some"
    with pytest.raises(GridError, match="holds no grids of corner typ_1p20V_25C"):
        check_grid_folder(tmp_path / "some", "typ_1p20V_25C")


# Netlist without .ends

def test_netlist_without_ends_is_refused_before_any_job(folder):
    netlists = CASES / "netlists_without_ends"
    result = run(["char", "--corner", CORNER, "-o", "out", "--netlists", netlists], "char input")
    assert error_line(result) == (
        f"{netlists / (CLKINV + '.spice')}: cell {CLKINV}: netlist has no .ends to close .subckt {CLKINV}")
    assert result.stdout == ""
    untouched(folder)


def netlist(*body):
    return ["* test netlist", *body]


HEADER = f".subckt {CLKINV} {' '.join(PORTS[:3])}"
DEVICES = ["+ VPB VPWR Y", "rout Y VGND 10k"]


@pytest.mark.parametrize("closing", [".ends", f".ends {CLKINV}", ".ENDS", ".ends  "])
def test_closed_netlist_passes(closing):
    lines = netlist(HEADER, *DEVICES, closing, ".end")
    print(f"char input: closed by {closing!r}")
    assert subckt_header(lines, CLKINV) == (1, 3, PORTS)


@pytest.mark.parametrize("lines, shown", [
    (netlist(HEADER, *DEVICES), f"cell {CLKINV}: netlist has no .ends to close .subckt {CLKINV}"),
    (netlist(HEADER, *DEVICES, ".ends", ".ends"),
     f"cell {CLKINV}: netlist must hold exactly one .ends (found on lines 5, 6)"),
    (netlist(".ends", HEADER, *DEVICES), f"cell {CLKINV}: .ends on line 2 comes before .subckt {CLKINV}"),
    (netlist(HEADER, *DEVICES, ".ends sky130_fd_sc_hd__buf_8"),
     f"cell {CLKINV}: .ends on line 5 names sky130_fd_sc_hd__buf_8, not {CLKINV}"),
    (netlist(HEADER, *DEVICES, f".ends {CLKINV} extra"),
     f"cell {CLKINV}: .ends on line 5 names {CLKINV} extra, not {CLKINV}"),
    (netlist(*DEVICES, ".ends"), f"cell {CLKINV}: netlist must hold exactly one .subckt {CLKINV} (found: none)"),
])
def test_unclosed_netlist_is_refused(lines, shown):
    print(f"char input: refused with {shown!r}")
    with pytest.raises(ExtractError) as caught:
        subckt_header(lines, CLKINV)
    assert str(caught.value) == shown


def test_extraction_check_refuses_a_netlist_without_ends():
    text = (CASES / "netlists_without_ends" / f"{CLKINV}.spice").read_text()
    print("char input: the extraction's port check reads the same header")
    with pytest.raises(ExtractError, match="no .ends"):
        check_ports(text, CLKINV, PORTS)
