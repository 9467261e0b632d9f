# Step lines of driver --csm, ro --simulate and extract

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from click.testing import CliRunner

from eclink.cli import main
from eclink.link.csm import CoutFit, CsmError, CurrentTable
from eclink.ro.predict import RingError
from eclink.ro.ring import RingRun

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
RING = ["--stage", "clkinv_4", "--link", "tx=met3:200u,lump=20f"]


def run(arguments):
    print(f"steps: eclink {' '.join(map(str, arguments))}")
    result = CliRunner().invoke(main, [str(item) for item in arguments])
    print(f"steps: status {result.exit_code}")
    print("\n".join(f"steps: stderr {line}" for line in result.stderr.splitlines()))
    return result


# Current-source driver

def fake_tables(setup, kit, slew_ns, run_dir, tail_ns=None, inputs=None):
    return {
        edge: CurrentTable(edge=edge, input_edge=edge, times=[0.0, 1e-12], levels=[0.0, 1.8],
                           currents=numpy.zeros((2, 2)), vdd=1.8, input_crossing=0.0, slew_ns=slew_ns)
        for edge in ("rise", "fall")
    }


def fake_fit(table, references, share, **options):
    loads = tuple(sorted(references))
    delays = tuple(references[load] for load in loads)
    return CoutFit(edge=table.edge, cout=1e-15, loads=loads, model_ns=delays, table_ns=delays)


def test_csm_says_each_step_first(tmp_path, monkeypatch):
    print("steps: driver --csm with the held-output run and the Cout fit replaced by fixed results")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr("eclink.link.csm.settled_run", fake_tables)
    monkeypatch.setattr("eclink.link.csm.fit_cout", fake_fit)
    result = run(["driver", LIBRARY, "--cell", "buf_8", "--arc", "A:X", "--csm", "--netlists", NETLISTS,
                  "--run-dir", tmp_path / "run"])
    assert result.exit_code == 0, result.output
    lines = result.stderr.splitlines()
    assert len(lines) == 3
    assert lines[0] == f"driver: held-output run of buf_8 A:X at 0.1 ns in {tmp_path / 'run' / 'csm_buf_8_A_X_0.1'}"
    loads = r"[0-9.e-]+, [0-9.e-]+, [0-9.e-]+"
    assert re.fullmatch(rf"driver: Cout fit of the rise edge over the table delays at {loads} pF", lines[1])
    assert lines[2].startswith("driver: Cout fit of the fall edge over the table delays at ")
    assert result.stdout.splitlines()[0].startswith("sky130_fd_sc_hd__buf_8 A:X current-source driver at slew 0.1 ns")


def test_csm_failed_run_after_its_step_line(tmp_path, monkeypatch):
    print("steps: driver --csm whose held-output run fails")

    def failed(*arguments, **options):
        raise CsmError("held-output run stopped: ngspice exited with status 1")

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr("eclink.link.csm.settled_run", failed)
    result = run(["driver", LIBRARY, "--cell", "buf_8", "--arc", "A:X", "--csm", "--slew", "0.2", "--netlists",
                  NETLISTS, "--run-dir", tmp_path / "run"])
    assert result.exit_code == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 2 and lines[0].startswith("driver: held-output run of buf_8 A:X at 0.2 ns in ")
    assert lines[1] == "eclink: held-output run stopped: ngspice exited with status 1"


def test_csm_garbled_slew_fails_before_any_step(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    result = run(["driver", LIBRARY, "--cell", "buf_8", "--arc", "A:X", "--csm", "--slew", "0.1x", "--netlists",
                  NETLISTS, "--run-dir", tmp_path / "run"])
    assert result.exit_code == 1
    assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("eclink: ")
    assert not (tmp_path / "run").exists()


# Ring decks

def fixed_stage(setup, kit, library, link, inputs, loads, folder, load, couts):
    return {"rise": 40e-12, "fall": 35e-12}, dict(inputs), {"rise": 1e-15, "fall": 1e-15}


def ring_lines(result):
    return [line for line in result.stderr.splitlines() if line.startswith("ro: ring deck")]


def test_ring_decks_say_start_and_end(tmp_path, monkeypatch):
    print("steps: ro --simulate of 21 and 41 stages, with the passes and the ring runs replaced by fixed results")

    def ring_run(setup, link, stages, period, kit, folder):
        return RingRun(stages, period, (period,) * 8, 12.0 + stages, Path(folder))

    monkeypatch.setattr("eclink.ro.stage.stage_pass", fixed_stage)
    monkeypatch.setattr("eclink.ro.ring.run_ring", ring_run)
    result = run(["ro", *RING, "--stages", "21,41", "--lib", LIBRARY, "--netlists", NETLISTS, "--run-dir", tmp_path,
                  "--simulate", "-j", "1"])
    assert result.exit_code == 0, result.output
    stderr = result.stderr.splitlines()
    assert "ro: 2 ring decks, 1 at once" in stderr
    lines = ring_lines(result)
    assert len(lines) == 4
    for count, (start, end) in zip((21, 41), zip(lines[::2], lines[1::2])):
        assert start.startswith(f"ro: ring deck of {count} stages in {tmp_path}/ring_clkinv_4_{count}_")
        assert re.fullmatch(rf"ro: ring deck of {count} stages done after {12 + count} s, period [0-9.]+ ns", end)
    assert stderr.index("ro: 2 ring decks, 1 at once") < stderr.index(lines[0])


def test_failed_ring_deck_says_its_end(tmp_path, monkeypatch):
    print("steps: ro --simulate whose 41-stage ring does not oscillate")

    def ring_run(setup, link, stages, period, kit, folder):
        if stages == 41:
            raise RingError(f"ring deck {folder} does not oscillate")
        return RingRun(stages, period, (period,) * 8, 3.0, Path(folder))

    monkeypatch.setattr("eclink.ro.stage.stage_pass", fixed_stage)
    monkeypatch.setattr("eclink.ro.ring.run_ring", ring_run)
    result = run(["ro", *RING, "--stages", "21,41", "--lib", LIBRARY, "--netlists", NETLISTS, "--run-dir", tmp_path,
                  "--simulate", "-j", "1"])
    assert result.exit_code == 1
    lines = ring_lines(result)
    assert len(lines) == 4
    assert lines[1].startswith("ro: ring deck of 21 stages done after 3 s")
    assert re.fullmatch(r"ro: ring deck of 41 stages failed after \d+ s", lines[3])
    assert result.stderr.splitlines()[-1].endswith("does not oscillate")


def test_garbled_stage_count_fails_before_any_deck(tmp_path):
    result = run(["ro", *RING, "--stages", "21,4x", "--lib", LIBRARY, "--netlists", NETLISTS, "--run-dir", tmp_path,
                  "--simulate"])
    assert result.exit_code == 1
    assert ring_lines(result) == [] and result.stderr.splitlines()[-1].startswith("eclink: ")


# Extraction to a pipe

def extract(arguments, folder):
    print(f"steps: eclink extract {' '.join(arguments)}, standard error to a pipe")
    child = subprocess.run([str(Path(sys.executable).parent / "eclink"), "extract", *arguments], cwd=folder,
                           capture_output=True, text=True, env=dict(os.environ))
    print(f"steps: status {child.returncode}")
    print("\n".join(f"steps: stderr {line}" for line in child.stderr.splitlines()))
    return child


def test_extract_plain_lines(tmp_path):
    child = extract(["clkinv_4", "nand3_2", "-o", "out", "-j", "1"], tmp_path)
    assert child.returncode == 0, child.stderr
    assert "\r" not in child.stderr
    lines = [line for line in child.stderr.splitlines() if line.startswith("extract:")]
    assert lines[0] == "extract: 2 cells, 1 Magic run at once"
    assert len(lines) == 3
    assert re.fullmatch(r"extract: 1 of 2 cells done, sky130_fd_sc_hd__\w+ written", lines[1])
    assert re.fullmatch(r"extract: 2 of 2 cells done, sky130_fd_sc_hd__\w+ written", lines[2])
    assert {line.split()[-2] for line in lines[1:]} == {"sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__nand3_2"}
    assert child.stdout.splitlines() == ["extract: 2 cells written to out"]


@pytest.mark.parametrize("cell", ["clkinv_4;", "nocell_1"])
def test_extract_garbled_cell_fails(tmp_path, cell):
    child = extract([cell, "-o", "out"], tmp_path)
    assert child.returncode == 1
    assert child.stderr.splitlines()[-1].startswith("eclink: ")
    assert not any(line.startswith("extract: ") for line in child.stderr.splitlines())
    assert not (tmp_path / "out").exists()
