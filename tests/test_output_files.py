# Output files of merge, subset, scale and link

import shutil
from pathlib import Path

import pytest

from eclink.errors import EclinkError
from eclink.outputs import check_not_input, check_output_file, output_parent
from cli_runs import error_line, run

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "lib" / "cells"
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
GARBLED = ROOT / "tests" / "cases" / "edit" / "garbled.lib"
LINK = ["link", "--driver", "buf_8", "--tx", "met2:400u", "--lump", "50f", "--load", "nand3_2:A"]

# Each command with its inputs, a.lib first; OUT stands for the output
COMMANDS = {
    "merge": ["merge", "a.lib", "b.lib", "-o", "OUT"],
    "subset": ["subset", "a.lib", "--cells", "clkinv_4", "-o", "OUT"],
    "scale": ["scale", "a.lib", "--cap", "1.05", "-o", "OUT"],
}


def command(name, out):
    return [str(out) if item == "OUT" else item for item in COMMANDS[name]]


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """A working folder with two cell libraries, a.lib (clkinv_4) and b.lib (buf_8)."""
    monkeypatch.chdir(tmp_path)
    shutil.copy(CELLS / "sky130_fd_sc_hd__clkinv_4.lib", tmp_path / "a.lib")
    shutil.copy(CELLS / "sky130_fd_sc_hd__buf_8.lib", tmp_path / "b.lib")
    return tmp_path


def contents(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir()) if path.is_file()}


# An output that is an input

@pytest.mark.parametrize("name", list(COMMANDS))
@pytest.mark.parametrize("spelling", ["a.lib", "./a.lib", "ABSOLUTE", "alias.lib"])
def test_output_that_is_an_input_is_refused(folder, name, spelling):
    (folder / "alias.lib").symlink_to(folder / "a.lib")
    out = str(folder / "a.lib") if spelling == "ABSOLUTE" else spelling
    before = contents(folder)
    print(f"outputs: {name} -o {out}, which resolves to the input a.lib")
    assert error_line(run(command(name, out))) == f"output file {Path(out)} is the input a.lib, which it would replace"
    assert contents(folder) == before


def test_merge_output_that_is_the_second_input_is_refused(folder):
    before = contents(folder)
    assert error_line(run(command("merge", "b.lib"))) == "output file b.lib is the input b.lib, which it would replace"
    assert contents(folder) == before


@pytest.mark.parametrize("name", list(COMMANDS))
def test_output_beside_the_inputs_is_written(folder, name):
    source = (folder / "a.lib").read_bytes()
    result = run(command(name, "c.lib"))
    assert result.exit_code == 0, result.output
    assert (folder / "c.lib").is_file() and (folder / "a.lib").read_bytes() == source


# An output that is a folder

@pytest.mark.parametrize("name", list(COMMANDS))
@pytest.mark.parametrize("place", [".", "d", "DEEP"])
def test_output_that_is_a_folder_is_refused(folder, name, place):
    (folder / "d" / "e").mkdir(parents=True)
    out = "d/e" if place == "DEEP" else place
    before = contents(folder)
    assert error_line(run(command(name, out))) == f"output file {out} is a folder, not a file"
    assert contents(folder) == before


@pytest.mark.parametrize("name", list(COMMANDS))
def test_output_under_a_file_is_refused(folder, name):
    assert error_line(run(command(name, "a.lib/x.lib"))) == "output file a.lib/x.lib: a.lib is not a folder"
    assert error_line(run(command(name, "a.lib/sub/x.lib"))) == "output file a.lib/sub/x.lib: a.lib is not a folder"


@pytest.mark.parametrize("name", list(COMMANDS))
def test_output_into_a_new_folder_is_written(folder, name):
    print(f"outputs: {name} into new/deeper/x.lib makes both folders")
    result = run(command(name, "new/deeper/x.lib"))
    assert result.exit_code == 0, result.output
    assert (folder / "new" / "deeper" / "x.lib").is_file()


@pytest.mark.parametrize("arguments, shown", [
    (["scale", "a.lib", "--cap", "1", "-o", "new/deeper/x.lib"], "nothing to scale (--cap is 1)"),
    (["scale", "absent.lib", "--cap", "1.05", "-o", "new/deeper/x.lib"], "absent.lib"),
    (["scale", GARBLED, "--cap", "1.05", "-o", "new/deeper/x.lib"], f"{GARBLED}:"),
    (["merge", "a.lib", GARBLED, "-o", "new/deeper/x.lib"], f"{GARBLED}:"),
    (["subset", "a.lib", "--cells", "nocell_9", "-o", "new/deeper/x.lib"], "cell nocell_9 is not in the library"),
])
def test_failed_command_leaves_no_new_folder(folder, arguments, shown):
    print("outputs: a command that fails leaves no folder that it made for its output")
    assert shown in error_line(run(arguments))
    assert not (folder / "new").exists()


def test_output_parent_unit(tmp_path):
    print("outputs: output_parent makes the folders and removes only those it made when the block fails")
    (tmp_path / "kept").mkdir()
    with pytest.raises(RuntimeError):
        with output_parent(tmp_path / "kept" / "a" / "b" / "x.lib"):
            assert (tmp_path / "kept" / "a" / "b").is_dir()
            raise RuntimeError("write failed")
    assert (tmp_path / "kept").is_dir() and not (tmp_path / "kept" / "a").exists()
    with output_parent(tmp_path / "kept" / "a" / "x.lib") as path:
        path.write_text("written\n")
    assert (tmp_path / "kept" / "a" / "x.lib").read_text() == "written\n"


def test_check_output_file_unit(tmp_path):
    first, second = tmp_path / "first.lib", tmp_path / "second.lib"
    first.write_text("first\n")
    second.write_text("second\n")
    print("outputs: check_not_input compares resolved paths, in both orders of the inputs")
    for inputs in ([first, second], [second, first]):
        with pytest.raises(EclinkError, match="is the input .*second.lib"):
            check_not_input(tmp_path / "." / "second.lib", inputs, "output file")
        assert check_not_input(tmp_path / "third.lib", inputs, "output file") == tmp_path / "third.lib"
    with pytest.raises(EclinkError, match="is a folder, not a file"):
        check_output_file(tmp_path, [first])


# The SPEF file of link

@pytest.fixture
def stub_link(monkeypatch):
    """Stand-in for the link report, which records that the checks let the command through."""
    taken = []

    def link_command(kit, library_path, *arguments, spef=None, **options):
        taken.append(spef)
        return "link: stand-in report"

    monkeypatch.setattr("eclink.sta.link_report.link_command", link_command)
    return taken


@pytest.mark.parametrize("name", ["out.lib", "x.spef.lib", "spef", ".spef", "x.spf"])
def test_spef_name_is_refused(folder, stub_link, name):
    (folder / name).write_text("kept as it is\n")
    message = error_line(run([*LINK, "--lib", LIBRARY, "--spef", name], "outputs"))
    assert message == f"--spef {name}: the name does not end in .spef"
    assert (folder / name).read_text() == "kept as it is\n"
    assert stub_link == []


@pytest.mark.parametrize("name", ["x.spef", "x.SPEF", "new/link.spef"])
def test_spef_name_is_taken(folder, stub_link, name):
    result = run([*LINK, "--lib", LIBRARY, "--spef", name], "outputs")
    assert result.exit_code == 0, result.output
    assert stub_link == [name]


def test_spef_that_is_the_library_is_refused(folder, stub_link):
    shutil.copy(LIBRARY, folder / "library.spef")
    before = (folder / "library.spef").read_bytes()
    message = error_line(run([*LINK, "--lib", "library.spef", "--spef", "./library.spef"], "outputs"))
    assert message == "SPEF file library.spef is the input library.spef, which it would replace"
    assert (folder / "library.spef").read_bytes() == before
    assert stub_link == []
