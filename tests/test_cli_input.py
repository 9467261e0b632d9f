# Command line against bad input

import errno
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from eclink.char.flow import CharResult
from eclink.link.evaluate import LinkDelay
from eclink.ro.predict import RingError
from cli_runs import error_line, run

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "cli_input"
CORNER = "tt_025C_1v80"
LINK = ["--driver", "buf_8", "--tx", "met2:400u", "--lump", "50f", "--load", "nand3_2:A"]
RING = ["--stage", "clkinv_4", "--stages", "21", "--link", "tx=met3:200u,lump=20f"]


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """An empty working folder, without build/ or lib/."""
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def plain_file(folder):
    path = folder / "notes.txt"
    path.write_text("kept as it is\n")
    return path


# Library places

def test_link_without_a_library_names_both_places(folder):
    message = error_line(run(["link", *LINK]))
    assert message == ("no library: build/lib/ecl_tt.lib does not exist and lib/ecl_tt.lib does not exist; "
                       "merge the cells into one of them or give --lib")


@pytest.mark.parametrize("command", [
    ["link", *LINK, "--lib", "{}"],
    ["ro", *RING, "--lib", "{}"],
    ["driver", "{}", "--cell", "buf_8", "--arc", "A:X"],
])
def test_library_that_is_a_folder(folder, command):
    (folder / "lib").mkdir()
    arguments = [item.format("lib") for item in command]
    assert error_line(run(arguments)) == "library lib is a folder, not a Liberty file"


@pytest.mark.parametrize("command", [["link", *LINK, "--lib", "{}"], ["ro", *RING, "--lib", "{}"]])
def test_library_that_does_not_exist(folder, command):
    arguments = [item.format("nolib.lib") for item in command]
    assert error_line(run(arguments)) == "library nolib.lib does not exist"


def test_link_reads_the_merged_sample_and_says_so(folder):
    (folder / "lib").mkdir()
    shutil.copy(LIBRARY, folder / "lib" / "ecl_tt.lib")
    (folder / "no_netlists").mkdir()
    result = run(["link", *LINK, "--netlists", "no_netlists"])
    message = result.stderr.splitlines()[-1]
    print(f"cli: first report line {result.stdout.splitlines()[0]!r}")
    assert result.exit_code == 1
    assert result.stdout.splitlines()[0] == "library: lib/ecl_tt.lib"
    assert any(line.startswith("equation (1) rise:") for line in result.stdout.splitlines())
    assert message.startswith("eclink: cell sky130_fd_sc_hd__buf_8 has no extracted netlist no_netlists/")
    assert sum(line.startswith("eclink: ") for line in result.stderr.splitlines()) == 1


def test_link_prefers_the_build_library(folder):
    for place in ("lib", "build/lib"):
        (folder / place).mkdir(parents=True)
        shutil.copy(LIBRARY, folder / place / "ecl_tt.lib")
    (folder / "no_netlists").mkdir()
    result = run(["link", *LINK, "--netlists", "no_netlists"])
    assert result.stdout.splitlines()[0] == "library: build/lib/ecl_tt.lib"


# Output places of link

@pytest.mark.parametrize("option, shown", [
    ("--spef", "SPEF file {file}/link: {file} is not a folder"),
    ("--deck", "deck folder {file}/link: {file} is not a folder"),
])
def test_link_output_under_a_file(folder, plain_file, option, shown):
    target = f"{plain_file.name}/link"
    message = error_line(run(["link", *LINK, "--lib", LIBRARY, "--netlists", NETLISTS, option, target]))
    assert message == shown.format(file=plain_file.name)
    assert plain_file.read_text() == "kept as it is\n"
    assert not (folder / "build").exists()


def test_link_spef_that_is_a_folder(folder):
    (folder / "out").mkdir()
    message = error_line(run(["link", *LINK, "--lib", LIBRARY, "--spef", "out"]))
    assert message == "SPEF file out is a folder, not a file"


def test_link_prints_the_report_before_a_late_error(folder, monkeypatch):
    print("cli: the solve and OpenSTA are replaced by fixed delays and the SPEF write fails as on a full disk")

    def solved(link, library, cache, edge):
        return LinkDelay(edge, 200e-12, 0.05, "none", 2e-15, 2.5e-15, 1e-15, 1)

    def anchored(link, kit, library_path, folder, states, netlist_dir):
        assert states == {"rise": "none", "fall": "none"}
        return {"default": {"rise": 201e-12, "fall": 202e-12}, "dmp_ceff_two_pole": None}

    def full_disk(link, crx, path, driver_pin):
        raise OSError(errno.ENOSPC, "No space left on device", str(path))

    monkeypatch.setattr("eclink.sta.link_report.csm_link", solved)
    monkeypatch.setattr("eclink.sta.link_report.sta_link_delays", anchored)
    monkeypatch.setattr("eclink.link.spef.write_spef", full_disk)
    result = run(["link", *LINK, "--lib", LIBRARY, "--spef", "x.spef"])
    lines = result.stdout.splitlines()
    assert result.exit_code == 1
    assert lines[0] == f"library: {LIBRARY}"
    assert lines[-5].startswith("current-source delay fall: 200.00 ps")
    assert lines[-3].startswith("max_transition fall: receiver pin sky130_fd_sc_hd__nand3_2:A limit 1.5000 ns")
    assert lines[-1] == "OpenSTA fall: default 202.00 ps, dmp_ceff_two_pole finds no path, driver state none"
    assert result.stderr.splitlines()[-1] == "eclink: x.spef: No space left on device"


# Job counts

@pytest.mark.parametrize("jobs", ["0", "-3"])
@pytest.mark.parametrize("command", [
    ["extract", "clkinv_4", "-o", "out"],
    ["char", "--corner", CORNER, "-o", "out", "--netlists", str(NETLISTS), "--cells", "clkinv_4"],
    ["ro", *RING, "--lib", str(LIBRARY), "--simulate"],
])
def test_jobs_below_one(folder, command, jobs):
    assert error_line(run([*command, "-j", jobs])) == f"jobs must be at least 1, not {jobs}"
    assert not (folder / "out").exists() and not (folder / "build").exists()


@pytest.mark.parametrize("script", [["bench.py", "--cells", "clkinv_4"], ["link_points.py"], ["kit_liberty.py"]])
def test_script_jobs_below_one(script):
    print(f"cli: scripts/{' '.join(script)} -j 0")
    child = subprocess.run([sys.executable, ROOT / "scripts" / script[0], *script[1:], "-j", "0"], cwd=ROOT,
                           capture_output=True, text=True)
    print(f"cli: status {child.returncode}, stderr {child.stderr.strip().splitlines()[-1:]}")
    assert child.returncode == 2 and child.stdout == ""
    assert child.stderr.strip().splitlines()[-1].endswith("argument -j/--jobs: jobs must be at least 1, not 0")


def test_default_jobs_follow_the_allowed_cores():
    cores = sorted(os.sched_getaffinity(0))
    allowed = {cores[-1]}
    print(f"cli: a child process limited to core {cores[-1]} of {len(cores)}")
    code = (
        "from eclink.char.flow import Runner\n"
        "from eclink.cores import job_count\n"
        "print(job_count(), Runner(None, None, None, None, None, 'run').workers, job_count(None, most=3))\n"
    )
    child = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True,
                           preexec_fn=lambda: os.sched_setaffinity(0, allowed))
    print(f"cli: job counts {child.stdout.strip()}")
    assert child.stdout.split() == ["1", "1", "1"]


def test_no_job_count_from_the_machine_size():
    print("cli: no source takes os.cpu_count() except the fallback in eclink/cores.py")
    sources = [*ROOT.glob("eclink/**/*.py"), *ROOT.glob("scripts/*.py"), *ROOT.glob("tests/test_*.py")]
    found = [path.relative_to(ROOT) for path in sources
             if "cpu_count" in path.read_text() and path.name not in ("cores.py", "test_cli_input.py")]
    assert sources and not found


# Extraction

def test_extract_into_a_file(folder, plain_file):
    assert error_line(run(["extract", "clkinv_4", "-o", plain_file.name])) == "output folder notes.txt is not a folder"
    assert plain_file.read_text() == "kept as it is\n"


def test_extract_under_a_file(folder, plain_file):
    message = error_line(run(["extract", "clkinv_4", "-o", f"{plain_file.name}/nets"]))
    assert message == "output folder notes.txt/nets: notes.txt is not a folder"
    assert plain_file.read_text() == "kept as it is\n"


def test_extract_writes_netlists_with_the_umask(folder):
    print("cli: extract clkinv_4 with Magic under umask 022")
    previous = os.umask(0o022)
    try:
        result = run(["extract", "clkinv_4", "-o", "nets", "-j", "1"])
    finally:
        os.umask(previous)
    assert result.exit_code == 0, result.output
    netlist = folder / "nets" / "sky130_fd_sc_hd__clkinv_4.spice"
    mode = netlist.stat().st_mode & 0o777
    print(f"cli: {netlist.name} mode {mode:o}")
    assert mode == 0o644
    assert not list((folder / "nets").glob(".*"))


# Lengths and capacitances without a unit

@pytest.mark.parametrize("change, shown", [
    (("--tx", "met2:100"), "wire 'met2:100': '100' has no SPICE suffix or unit; write it as met2:100u"),
    (("--tx", "met2:100u:0.3"), "wire 'met2:100u:0.3': '0.3' has no SPICE suffix or unit; write it as met2:100u:0.3u"),
    (("--rx", "met2:100"), "wire 'met2:100': '100' has no SPICE suffix or unit; write it as met2:100u"),
    (("--lump", "50"), "lump '50' has no SPICE suffix or unit; write it as 50f"),
])
def test_link_bare_numbers(folder, change, shown):
    arguments = ["link", *LINK, "--lib", LIBRARY]
    option, value = change
    if option in arguments:
        arguments[arguments.index(option) + 1] = value
    else:
        arguments += [option, value]
    assert error_line(run(arguments)) == shown


@pytest.mark.parametrize("tx, lump", [("met2:100u", "50f"), ("met2:100um", "0.05p"), ("met2:1e-4m", "50fF")])
def test_link_numbers_with_units_pass(folder, plain_file, tx, lump):
    print("cli: the wire and the lump pass, so the command stops at the SPEF place")
    arguments = ["link", "--driver", "buf_8", "--tx", tx, "--lump", lump, "--load", "nand3_2:A", "--lib", LIBRARY,
                 "--spef", f"{plain_file.name}/x.spef"]
    assert error_line(run(arguments)).startswith("SPEF file notes.txt/x.spef")


@pytest.mark.parametrize("link, shown", [
    ("tx=met3:200,lump=20f", "wire 'met3:200': '200' has no SPICE suffix or unit; write it as met3:200u"),
    ("tx=met3:200u,lump=20", "lump '20' has no SPICE suffix or unit; write it as 20f"),
])
def test_ro_bare_numbers(folder, link, shown):
    arguments = ["ro", "--stage", "clkinv_4", "--stages", "21", "--link", link, "--lib", LIBRARY]
    assert error_line(run(arguments)) == f"link {link!r}: {shown}"


def test_driver_load_stays_in_picofarads(folder):
    message = error_line(run(["driver", LIBRARY, "--cell", "buf_8", "--arc", "A:X", "--load", "100"]))
    assert "load 100 pF is outside the grid" in message
    help_text = run(["driver", "--help"]).stdout
    assert "load in pF when bare" in " ".join(help_text.split())


# Netlists of char

@pytest.mark.parametrize("netlists, cells, shown", [
    ("netlists_without_subckt", None,
     "{path}/sky130_fd_sc_hd__buf_8.spice: cell sky130_fd_sc_hd__buf_8: netlist must hold exactly one .subckt "
     "sky130_fd_sc_hd__buf_8 (found: none)"),
    ("netlists_out_of_order", "clkinv_4",
     "{path}/sky130_fd_sc_hd__clkinv_4.spice: the ports of sky130_fd_sc_hd__clkinv_4 are Y A VGND VNB VPB VPWR, "
     "not the kit's A VGND VNB VPB VPWR Y; run eclink extract again"),
])
def test_char_bad_netlists(folder, netlists, cells, shown):
    arguments = ["char", "--corner", CORNER, "-o", "out", "--netlists", CASES / netlists]
    arguments += ["--cells", cells] if cells else []
    result = run(arguments)
    assert error_line(result) == shown.format(path=CASES / netlists)
    assert result.stdout == ""
    assert not (folder / "out").exists() and not (folder / "build").exists()


def test_char_netlists_that_are_a_file(folder, plain_file):
    message = error_line(run(["char", "--corner", CORNER, "-o", "out", "--netlists", plain_file.name]))
    assert message == "netlist folder notes.txt is not a folder"


def test_char_output_that_is_a_file(folder, plain_file):
    message = error_line(run(["char", "--corner", CORNER, "-o", plain_file.name, "--netlists", NETLISTS]))
    assert message == "output folder notes.txt is not a folder"
    assert plain_file.read_text() == "kept as it is\n"


def test_char_failures_go_to_standard_error_first(folder, monkeypatch):
    print("cli: a characterisation with one failed cell, its runs replaced by a fixed result")

    def failed(*arguments, **options):
        return CharResult(failed={"sky130_fd_sc_hd__buf_8": "ngspice exited with status 1"}, cores=2)

    monkeypatch.setattr("eclink.char.flow.characterise", failed)
    result = run(["char", "--corner", CORNER, "-o", "out"])
    assert result.exit_code == 1
    assert result.stderr.splitlines() == ["eclink: char: sky130_fd_sc_hd__buf_8: ngspice exited with status 1"]
    assert result.stdout.splitlines() == ["char: 0 cells written, 1 failed, 0 jobs, 0 points, 0 s on 2 cores"]


# Progress of link

def test_link_progress_on_standard_error():
    print("cli: one link run on the committed library, about 40 s of ngspice")
    result = run(["link", *LINK, "--lib", LIBRARY, "--netlists", NETLISTS])
    report = result.stdout.splitlines()
    steps = result.stderr.splitlines()
    print("\n".join(f"cli: step {line}" for line in steps))
    assert result.exit_code == 0, result.output
    assert report[0] == f"library: {LIBRARY}"
    assert report[1].startswith("link: sky130_fd_sc_hd__buf_8 A:X, tx met2:400u:0.14u, lump 50 fF")
    assert [line.split(":")[0] for line in report[-6:]] == [
        "current-source delay rise", "current-source delay fall", "max_transition rise", "max_transition fall",
        "OpenSTA rise", "OpenSTA fall"]
    assert report[-3].endswith("(MET)") and report[3].startswith("runs: ")
    assert not any(line in report for line in steps)
    assert "link: moments, pi model and effective capacitance" in steps
    assert "link: equation (1)" in steps
    assert "link: OpenSTA on the link SPEF" in steps
    assert "link: held-output run of buf_8 A:X at 0.1 ns" in steps
    assert "link: solving the current-source delay, receiver pin rise" in steps
    assert not any(line.startswith("eclink:") for line in steps)


# Ring error after the prediction

def test_ro_prints_the_prediction_before_a_ring_error(tmp_path, monkeypatch):
    print("cli: ro whose ring deck fails after the prediction, with the passes replaced by fixed results")

    def stage_pass(setup, kit, library, link, inputs, loads, folder, load, couts):
        return {"rise": 40e-12, "fall": 35e-12}, dict(inputs), {"rise": 1e-15, "fall": 1e-15}

    def run_ring(setup, link, stages, period, kit, folder):
        raise RingError(f"ring deck {folder} does not oscillate: ngspice exited with status 1")

    monkeypatch.setattr("eclink.ro.stage.stage_pass", stage_pass)
    monkeypatch.setattr("eclink.ro.ring.run_ring", run_ring)
    result = run(["ro", *RING, "--lib", LIBRARY, "--netlists", NETLISTS, "--run-dir", tmp_path, "--simulate"])
    report = result.stdout.splitlines()
    assert result.exit_code == 1
    assert report[0] == f"library: {LIBRARY}"
    assert report[-1].startswith("    21")
    last = result.stderr.splitlines()[-1]
    assert last.startswith("eclink: ring deck ") and last.endswith("does not oscillate: ngspice exited with status 1")
