# Committed peer library

from pathlib import Path

import pytest

from eclink.liberty.crosscheck import cross_check
from eclink.liberty.edit import read_library
from eclink.liberty.sweep import read_with_opensta
from eclink.liberty.table import table_from_group

ROOT = Path(__file__).resolve().parent.parent
PEER = ROOT / "lib" / "peer" / "charlib_tt.lib"
KIT_LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS = ("clkinv_4", "buf_8", "nand3_2", "a22oi_1", "mux2_4", "ebufn_2")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.fixture(scope="module")
def peer():
    assert PEER.exists(), f"{PEER} is not committed"
    return read_library(PEER)


def test_liberty_parser_reads_the_peer_library():
    print(f"peer: liberty-parser on {PEER.name}")
    counts, differences = cross_check(PEER)
    print(f"peer:   {counts}, {len(differences)} differences from eclink's reading")
    assert counts["tables"] > 0
    assert differences == [], differences[:5]


def test_opensta_reads_the_peer_library():
    print(f"peer: OpenSTA on {PEER.name}")
    verdict = read_with_opensta(PEER)
    print(f"peer:   {verdict.state}, {verdict.warnings} warnings {verdict.message}")
    assert verdict.state == "read", verdict.message


def test_every_cell_and_table_is_there(peer):
    print("peer: the six cells, each arc with its four tables")
    names = [cell.name for cell in peer.groups("cell")]
    assert sorted(names) == sorted(f"sky130_fd_sc_hd__{cell}" for cell in CELLS)
    for cell in peer.groups("cell"):
        timings = [timing for pin in cell.groups("pin") for timing in pin.groups("timing")]
        assert timings, cell.name
        for timing in timings:
            for kind in TABLES:
                table = table_from_group(timing.group(kind), peer)
                assert all(value > 0 for row in table.values for value in row), (cell.name, kind)


def test_slews_are_the_kit_index(peer):
    import os

    from eclink.char.shipped import ShippedLibrary

    print("peer: the mapped slews and loads are the kit's index values of the same arc")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / KIT_LIBRARY
    names = [cell.name for cell in peer.groups("cell")]
    shipped = ShippedLibrary(kit, names)
    for cell in peer.groups("cell"):
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                table = table_from_group(timing.group("cell_rise"), peer)
                index_1, index_2 = shipped.arc_indices(cell.name, pin.name, timing.attr("related_pin"))
                assert all(min(abs(value - kit) for kit in index_1) < 1e-9 for value in table.index_1), cell.name
                assert all(min(abs(value - kit) for kit in index_2) < 1e-9 for value in table.index_2), cell.name
