# Pruned copies of a kit's model library

import shutil
import time
from pathlib import Path

import pytest

from eclink import models
from eclink.char.arcs import SideState
from eclink.char.jobs import DelayJob, run_delay_job
from eclink.char.thresholds import Thresholds
from eclink.errors import KitError
from eclink.kit import Corner, Kit
from eclink.models import pruned_library

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "models" / "kit"
NETLISTS = ROOT / "build" / "extracted"
THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)
CORNER = Corner.parse("tt_025C_1v80")
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.fixture
def kit_copy(tmp_path):
    """A writable copy of the made-up kit and an empty cache."""
    root = tmp_path / "kit"
    shutil.copytree(CASE, root)
    models.known.clear()
    return root, tmp_path / "cache"


def prune(root, cache, section="tt"):
    return pruned_library(root / "models" / "top.lib", root, root / "cells.spice", section, cache=cache)


def subcircuits(path):
    return [line.split()[1] for line in path.read_text().splitlines() if line.lower().startswith(".subckt")]


def test_section_file_and_pruned_files(kit_copy):
    root, cache = kit_copy
    path = prune(root, cache)
    print(f"models: tt section in {path}")
    assert path.name == "tt__top.lib"
    text = path.read_text()
    assert text.splitlines()[0] == ".lib tt" and text.splitlines()[-1] == ".endl tt"
    assert ".lib ss" not in text

    # Keep what the cells reach, through the inner subcircuit, and drop the rest
    folder = path.parent
    assert subcircuits(folder / "fet.spice") == ["nfet", "nfet_core"]
    assert subcircuits(folder.parent / "common" / "other.spice") == ["pfet"]
    assert subcircuits(folder / "fet_ss.spice") == ["nfet"]

    # Keep every line outside the subcircuits, continuations too
    fet = (folder / "fet.spice").read_text()
    for line in (".param sw_vth=0.4", ".model resistor_model r rsh=1", "+ l=0.15", "* Transistors of the typical section"):
        assert line in fet


def test_slow_section(kit_copy):
    root, cache = kit_copy
    path = prune(root, cache, "ss")
    print(f"models: ss section in {path}")
    text = path.read_text()
    assert ".param corner_factor=2" in text and "corner_factor=1" not in text
    assert '.inc "fet_ss.spice"' in text


def test_second_call_reuses_the_copy(kit_copy):
    root, cache = kit_copy
    first = prune(root, cache)
    stamp = first.stat().st_mtime_ns
    models.known.clear()
    second = prune(root, cache)
    print(f"models: {first} found again")
    assert second == first and second.stat().st_mtime_ns == stamp
    assert len(list((cache / "models").iterdir())) == 1


def test_changed_model_text_gives_a_new_copy(kit_copy):
    root, cache = kit_copy
    first = prune(root, cache)
    fet = root / "models" / "fet.spice"
    fet.write_text(fet.read_text().replace("sw_vth=0.4", "sw_vth=0.41"))
    models.known.clear()
    second = prune(root, cache)
    print(f"models: changed text moves the copy from {first.parent} to {second.parent}")
    assert second != first
    assert "sw_vth=0.41" in (second.parent / "fet.spice").read_text()


def test_missing_include_fails(kit_copy):
    root, cache = kit_copy
    (root / "common" / "other.spice").unlink()
    with pytest.raises(KitError, match="other.spice is missing"):
        prune(root, cache)


def test_missing_section_fails(kit_copy):
    root, cache = kit_copy
    with pytest.raises(KitError, match="no section ff"):
        prune(root, cache, "ff")


def test_subcircuit_without_ends_fails(kit_copy):
    root, cache = kit_copy
    other = root / "common" / "other.spice"
    other.write_text(other.read_text().replace(".ends esd_diode\n", ""))
    with pytest.raises(KitError, match="esd_diode has no .ends"):
        prune(root, cache)


def test_netlist_without_model_subcircuits_fails(kit_copy):
    root, cache = kit_copy
    (root / "cells.spice").write_text(".subckt wire a b\nr1 a b 1\n.ends wire\n")
    with pytest.raises(KitError, match="no subcircuit"):
        prune(root, cache)


def test_file_outside_the_kit_root_fails(kit_copy):
    root, cache = kit_copy
    top = root / "models" / "top.lib"
    top.write_text(top.read_text().replace('"../common/other.spice"', '"../../outside.spice"'))
    (root.parent / "outside.spice").write_text("* outside\n")
    with pytest.raises(KitError, match="outside the kit root"):
        prune(root, cache)


def test_unwritable_cache_fails(kit_copy):
    root, cache = kit_copy
    cache.write_text("a file where the cache folder goes\n")
    with pytest.raises(KitError, match="set ECLINK_CACHE"):
        prune(root, cache)


def test_sg13g2_reads_its_library_whole():
    kit = Kit("ihp-sg13g2")
    assert kit.spice_models.library("tt") == kit.models


def test_sky130_deck_alike_with_either_library(tmp_path):
    """Two rows of clkinv_4 through the shipped library and through the pruned copy give the same figures."""
    kit = Kit()
    netlist = NETLISTS / "sky130_fd_sc_hd__clkinv_4.spice"
    assert netlist.is_file(), f"{netlist} was not extracted; run make extract first"
    points = [(0.05, 0.01), (0.05, 0.05)]
    figures = {}
    for name, source in (("shipped", str(kit.models)), ("pruned", kit.spice_models)):
        job = DelayJob("sky130_fd_sc_hd__clkinv_4", netlist, "A", "Y", SideState({}, False), points, PORTS,
                       tmp_path / name)
        start = time.monotonic()
        figures[name] = run_delay_job(job, THRESHOLDS, CORNER, source, 1.8)
        print(f"models: clkinv_4 job with the {name} library, {time.monotonic() - start:.1f} s")
    assert figures["pruned"] == figures["shipped"]
