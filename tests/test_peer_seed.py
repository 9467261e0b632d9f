# Peer hash seed and side states

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("peer_bench", ROOT / "scripts" / "peer_bench.py")
launcher = load("charlib_run", ROOT / "peer" / "charlib_run.py")

# A stand-in for the peer venv's Python that writes what CharLib would be started with
STAND_IN = """#!{python}
import os, sys
print("seed", os.environ.get("PYTHONHASHSEED", "missing"))
print("script", sys.argv[1])
print("folder", sys.argv[2])
print("Running delay stand-in")
print("Results written to", sys.argv[2] + "/charlib.lib")
"""


def a22oi(A1, A2, B1, B2):
    return int(not ((A1 and A2) or (B1 and B2)))


def stand_in(tmp_path):
    path = tmp_path / "python"
    path.write_text(STAND_IN.format(python=sys.executable))
    path.chmod(0o755)
    return path


def config_folders(tmp_path, cells):
    config = tmp_path / "config"
    for name, inputs in cells.items():
        folder = config / name
        folder.mkdir(parents=True)
        (folder / "charlib.yml").write_text(
            "# stand-in configuration\n" + json.dumps({"cells": {name.upper(): {"inputs": inputs}}}) + "\n")
    return config


def test_every_charlib_process_gets_the_same_seed(tmp_path, monkeypatch):
    print("peer: three CharLib processes at once, each started with PYTHONHASHSEED 0 over an inherited 'random'")
    monkeypatch.setenv("PYTHONHASHSEED", "random")
    cells = {"clkinv_4": ["A"], "a22oi_1": ["A1", "A2", "B1", "B2"], "mux2_4": ["A0", "A1", "S"]}
    config = config_folders(tmp_path, cells)
    results, _, _ = bench.charlib_phase(str(stand_in(tmp_path)), config, tmp_path / "logs", 3)
    assert sorted(row["cell"] for row in results) == sorted(cells)
    for row in results:
        lines = (tmp_path / "logs" / f"{row['cell']}.log").read_text().splitlines()
        assert row["exit"] == 0 and row["delay_runs"] == 1 and row["library"]
        assert lines[0] == f"seed {bench.HASH_SEED}"
        assert lines[1] == f"script {ROOT / 'peer' / 'charlib_run.py'}"
        assert lines[2] == f"folder {config / row['cell']}"
    assert bench.HASH_SEED == "0"


@pytest.mark.parametrize("seed", ["0", "17", "4294967295"])
def test_seeds_up_to_the_limit_are_taken(seed):
    print(f"peer: hash seed {seed} is taken by the bench and by the launcher")
    assert bench.hash_seed(seed) == seed
    assert launcher.check_seed({"PYTHONHASHSEED": seed}) == int(seed)


@pytest.mark.parametrize("seed", [None, "", "random", "4294967296", "-1", "1.5", "0x10", " 7", "seven"])
def test_missing_or_garbled_seed_fails_in_the_bench(tmp_path, seed):
    print(f"peer: the bench refuses hash seed {seed!r} before CharLib starts")
    config = config_folders(tmp_path, {"clkinv_4": ["A"]})
    log = tmp_path / "clkinv_4.log"
    with pytest.raises(SystemExit, match="is not a whole number from 0 to 4294967295"):
        bench.run_charlib(str(stand_in(tmp_path)), config / "clkinv_4", log, seed)
    assert not log.exists()


@pytest.mark.parametrize("seed", [None, "", "random", "4294967296", "-1", "seven"])
def test_missing_or_garbled_seed_fails_in_the_launcher(seed):
    print(f"peer: the launcher refuses PYTHONHASHSEED {seed!r}")
    environment = {} if seed is None else {"PYTHONHASHSEED": seed}
    with pytest.raises(launcher.StateError, match="needs a fixed seed"):
        launcher.check_seed(environment)


@pytest.mark.parametrize("seed", [None, "random"])
def test_launcher_started_without_a_fixed_seed_stops(tmp_path, seed):
    print(f"peer: charlib_run.py started with PYTHONHASHSEED {seed!r} exits before it imports CharLib")
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONHASHSEED"}
    if seed is not None:
        environment["PYTHONHASHSEED"] = seed
    result = subprocess.run([sys.executable, str(ROOT / "peer" / "charlib_run.py"), str(tmp_path)],
                            capture_output=True, text=True, env=environment, timeout=120)
    assert result.returncode != 0
    assert "needs a fixed seed" in result.stderr
    assert result.stdout == ""


def test_sensitising_vectors_pass():
    print("peer: every side state of a22oi_1 A1 and B1 rise and fall moves Y")
    inputs = ["A1", "A2", "B1", "B2"]
    vectors = [
        ["01", "1", "0", "0", "10"], ["10", "1", "0", "1", "01"], ["01", "1", "1", "0", "10"],
        ["0", "0", "01", "1", "10"], ["1", "0", "10", "1", "01"], ["0", "1", "01", "1", "10"],
    ]
    assert launcher.unsensitised(a22oi, inputs, "Y", vectors) == []


def test_vector_of_the_review_is_caught():
    print("peer: B1 rising with B2 = 0, A1 = 0 and A2 = 1 does not move Y")
    inputs = ["A1", "A2", "B1", "B2"]
    vectors = [["0", "1", "01", "1", "10"], ["0", "1", "01", "0", "10"]]
    assert launcher.unsensitised(a22oi, inputs, "Y", vectors) == ["A1=0 A2=1 B1=01 B2=0 Y=10"]


@pytest.mark.parametrize("output", ["01", "10"])
def test_output_edge_of_the_wrong_sense_is_caught(output):
    print(f"peer: A1={output} written with Y={output} is caught, because Y is the inverse of A1 there")
    vectors = [[output, "1", "0", "0", output]]
    assert launcher.unsensitised(a22oi, ["A1", "A2", "B1", "B2"], "Y", vectors) == [
        f"A1={output} A2=1 B1=0 B2=0 Y={output}"]


@pytest.mark.parametrize("vector, message", [
    (["01", "1", "0", "10"], "one state for each"),
    (["01", "1", "0", "0", "1", "10"], "one state for each"),
    (["01", "2", "0", "0", "10"], "neither a level nor an edge"),
    (["01", "1", "0", "0", "1"], "neither a level nor an edge"),
    (["01", "10", "0", "0", "10"], "moves 2 inputs"),
    (["1", "1", "0", "0", "10"], "moves 0 inputs"),
])
def test_garbled_vector_fails(vector, message):
    print(f"peer: vector {vector} fails")
    with pytest.raises(launcher.StateError, match=message):
        launcher.unsensitised(a22oi, ["A1", "A2", "B1", "B2"], "Y", [vector])


def test_cell_with_a_blocking_state_stops_before_it_simulates():
    print("peer: the guarded characterize stops a22oi_1 on a blocking state and runs it without one")
    runs = []

    class Manager:
        def __init__(self, vectors):
            function = SimpleNamespace(eval=a22oi, operands=["A1", "A2", "B1", "B2"], test_vectors=vectors)
            self.cell = SimpleNamespace(name="SKY130_FD_SC_HD__A22OI_1")
            self.out_ports = [SimpleNamespace(name="Y", function=function)]

        def characterize(self, settings):
            runs.append(settings)
            return "cell"

    launcher.guard(Manager)
    assert Manager([["01", "1", "0", "0", "10"]]).characterize("good") == "cell"
    assert runs == ["good"]
    with pytest.raises(launcher.StateError, match="A22OI_1: 1 of CharLib's test vectors do not move Y: "
                                                  "A1=0 A2=1 B1=01 B2=0 Y=10"):
        Manager([["01", "1", "0", "0", "10"], ["0", "1", "01", "0", "10"]]).characterize("bad")
    assert runs == ["good"]
