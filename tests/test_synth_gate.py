# Yosys mapping of every library that CI writes, and of the committed library

from pathlib import Path

import pytest

from eclink.liberty import parse_file
from eclink.synth import map_all

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
PREFIX = "sky130_fd_sc_hd__"
CELL_DESIGNS = {
    "clkinv_4": "invbuf",
    "buf_8": "buffer",
    "nand3_2": "adder4",
    "a22oi_1": "adder4",
    "mux2_4": "adder4",
    "ebufn_2": "buffer",
}
SAMPLE_CELLS = ("clkinv_4", "mux2_4", "ebufn_2")
LIBRARIES = {
    **{f"build/sample/cells/{PREFIX}{cell}.lib": CELL_DESIGNS[cell] for cell in SAMPLE_CELLS},
    "build/sample/ecl_tt_sample.lib": "adder4",
    "build/sample/ecl_tt_sample_subset.lib": "adder4",
    "build/sample/ecl_tt_sample_cap105.lib": "adder4",
    "lib/ecl_tt.lib": "adder4",
}


def cell_names(path):
    return {cell.name for cell in parse_file(path).groups("cell")}


def test_build_holds_every_library():
    written = {str(path.relative_to(ROOT)) for path in (BUILD / "sample").rglob("*.lib")}
    print(f"synth gate: {len(written)} libraries in build/sample")
    assert {name for name in LIBRARIES if name.startswith("build/")} <= written


@pytest.mark.parametrize("name", list(LIBRARIES))
def test_library_maps_and_proves(tmp_path, name):
    path = ROOT / name
    assert path.is_file(), f"{path} is missing, run make sample-sky130"
    results, lines = map_all([path], tmp_path)
    result = results[0]
    print(f"synth gate: {lines[0]}")
    print(f"synth gate: proof {result.proof} by {', '.join(result.proofs)}, constants by {result.ties}")

    assert result.top == LIBRARIES[name]
    assert result.proof == "proven" and len(result.proofs) == 2
    assert result.cells and set(result.cells) <= cell_names(path)
    assert not any(cell.startswith("$") for cell in result.cells)
    assert result.netlist.is_file()
    assert (tmp_path / "report.txt").read_text().splitlines() == lines


def test_scaled_library_maps_alike(tmp_path):
    paths = [BUILD / "sample" / "ecl_tt_sample.lib", BUILD / "sample" / "ecl_tt_sample_cap105.lib"]
    for path in paths:
        assert path.is_file(), f"{path} is missing, run make sample-sky130"
    results, lines = map_all(paths, tmp_path)
    for line in lines:
        print(f"synth gate: {line}")
    merged, scaled = results
    assert merged.route == scaled.route == "gates"
    assert merged.cells == scaled.cells
    assert {cell.removeprefix(PREFIX) for cell in merged.cells} <= set(CELL_DESIGNS)
