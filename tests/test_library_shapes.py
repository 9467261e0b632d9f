# Table shapes of the library that driver, link and ro read

import json
import os
from pathlib import Path

import pytest
from click.testing import CliRunner

from eclink.cli import main
from eclink.liberty import parse_file

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
CASES = Path(__file__).parent / "cases" / "library_shapes"
CELLS = ("clkinv_4", "buf_8", "nand3_2", "a22oi_1", "mux2_4", "ebufn_2")

# Every command reads the whole library, though none of them uses a22oi_1
COMMANDS = {
    "driver": ["driver", "{library}", "--cell", "buf_8", "--arc", "A:X"],
    "driver --csm": ["driver", "{library}", "--cell", "buf_8", "--arc", "A:X", "--csm", "--slew", "0.1",
                     "--netlists", "{netlists}", "--run-dir", "{runs}"],
    "link": ["link", "--driver", "buf_8", "--tx", "met2:400u", "--lump", "50f", "--load", "nand3_2:A",
             "--lib", "{library}", "--netlists", "{netlists}"],
    "ro": ["ro", "--stage", "clkinv_4", "--stages", "21", "--link", "tx=met3:200u,lump=20f",
           "--lib", "{library}", "--netlists", "{netlists}", "--run-dir", "{runs}"],
}
SIMULATES = ("driver --csm", "link", "ro")


def bad_row_copy(folder, fault="short"):
    """Copy of the committed library with one receiver row a value short or long."""
    case = json.loads((CASES / "bad_receiver_row.json").read_text())
    cell = parse_file(LIBRARY).group("cell", case["cell"])
    table = cell.group("pin", case["pin"]).group(case["group"]).group(case["table"])
    row = table.attributes("values")[0].unquoted_args[case["row"] - 1]
    bad = row.rsplit(",", 1)[0] if fault == "short" else f"{row}, {row.rsplit(',', 1)[1].strip()}"

    text = LIBRARY.read_text()
    assert text.count(f'"{row}"') == 1, f"row {row!r} is not once in {LIBRARY}"
    path = folder / f"ecl_tt_{fault}_row.lib"
    path.write_text(text.replace(f'"{row}"', f'"{bad}"'))
    return path


@pytest.fixture
def place(tmp_path, monkeypatch):
    """Run folder with stand-in netlists and an ngspice that logs each call and fails."""
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    for cell in CELLS:
        (netlists / f"sky130_fd_sc_hd__{cell}.spice").write_text("* stand-in: no run may read it\n")

    # Log every ngspice call, so that a run is counted and never waited for
    tools = tmp_path / "bin"
    tools.mkdir()
    calls = tmp_path / "ngspice_calls.txt"
    stub = tools / "ngspice"
    stub.write_text(f'#!/bin/sh\necho "$PWD" >> "{calls}"\nexit 1\n')
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.chdir(tmp_path)
    return {"netlists": netlists, "runs": tmp_path / "runs", "calls": calls, "folder": tmp_path}


def run(command, library, place):
    arguments = [text.format(library=library, **place) for text in COMMANDS[command]]
    result = CliRunner().invoke(main, arguments)
    calls = place["calls"].read_text().splitlines() if place["calls"].exists() else []
    print(f"eclink {command}: status {result.exit_code}, {len(calls)} ngspice calls, "
          f"{result.stderr.strip().splitlines()[-1:] or 'no error line'}")
    return result, calls


def merge_message(library, folder):
    result = CliRunner().invoke(main, ["merge", str(library), "-o", str(folder / "merged.lib")])
    assert result.exit_code == 1, result.output
    return result.stderr.strip()


@pytest.mark.parametrize("fault, count", [("short", 8), ("long", 10)])
def test_merge_names_the_cell_pin_and_table(place, fault, count):
    print(f"merge: the copy with a {fault} receiver row")
    library = bad_row_copy(place["folder"], fault)
    message = merge_message(library, place["folder"])
    assert message.startswith(f"eclink: {library}:")
    assert message.endswith(f"receiver_capacitance1_rise (del_1_11_9): values row 3 has {count} values, "
                            "index_2 has 9, in cell sky130_fd_sc_hd__a22oi_1, pin A1"), message


@pytest.mark.parametrize("fault", ["short", "long"])
@pytest.mark.parametrize("command", list(COMMANDS))
def test_bad_receiver_row_is_refused(place, command, fault):
    print(f"{command}: the copy with a {fault} receiver row")
    library = bad_row_copy(place["folder"], fault)
    expected = merge_message(library, place["folder"])
    result, calls = run(command, library, place)
    assert result.exit_code == 1, result.output
    assert result.stderr.splitlines() == [expected]
    assert calls == [], f"ngspice ran before the library was refused: {calls}"
    assert "Traceback" not in result.output


@pytest.mark.parametrize("command", list(COMMANDS))
def test_committed_library_is_read(place, command):
    print(f"{command}: the committed library")
    result, calls = run(command, LIBRARY, place)
    assert "values row" not in result.output and "Traceback" not in result.output
    if command in SIMULATES:
        # The stand-in ngspice fails the first run, which only a library that was read reaches
        assert result.exit_code == 1 and len(calls) >= 1, result.output
        assert "ngspice" in result.stderr.splitlines()[-1]
    else:
        assert result.exit_code == 0, result.output
        assert "buf_8" in result.stdout or "sky130_fd_sc_hd__buf_8" in result.stdout
