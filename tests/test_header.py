# Kit Liberty header reader

from pathlib import Path

import pytest

from eclink.char.shipped import HeaderError, ShippedLibrary
from eclink.errors import EclinkError
from eclink.kit import Kit

CASES = Path(__file__).parent / "cases" / "header"
CELLS = ["sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__buf_8"]


def test_kit_header():
    print("header: reading the kit tt_025C_1v80 header")
    shipped = ShippedLibrary(Kit().liberty("tt_025C_1v80"), CELLS)
    assert shipped.vdd == pytest.approx(1.8)
    assert shipped.operating["temperature"] == pytest.approx(25.0)
    assert shipped.thresholds.slew_lower_threshold_pct_rise == 20
    assert shipped.thresholds.slew_upper_threshold_pct_fall == 80
    assert shipped.thresholds.slew_derate_from_library == 1.0
    names = [getattr(item, "name", None) for item in shipped.copied_header()]
    assert "time_unit" in names and "capacitive_load_unit" in names and names.count("voltage_map") >= 4

    # Index values only: the grid of buf_8 runs to 5 ns and 5 pF
    index_1, index_2 = shipped.arc_indices("sky130_fd_sc_hd__buf_8", "X", "A")
    assert (index_1[-1], index_2[-1]) == (5.0, 5.0)


def test_garbled_header_fails():
    with pytest.raises(HeaderError, match=r"garbled.lib:4"):
        ShippedLibrary(CASES / "garbled.lib")


def test_truncated_header_fails():
    with pytest.raises(HeaderError, match=r"truncated.lib:\d+"):
        ShippedLibrary(CASES / "truncated.lib")


def test_missing_threshold_fails():
    with pytest.raises(EclinkError, match="output_threshold_pct_rise is missing"):
        ShippedLibrary(CASES / "no_thresholds.lib")


def test_missing_file_fails(tmp_path):
    with pytest.raises(HeaderError, match="cannot be read"):
        ShippedLibrary(tmp_path / "none.lib")


def test_unknown_cell_fails():
    with pytest.raises(HeaderError, match="nosuchcell"):
        ShippedLibrary(Kit().liberty("tt_025C_1v80"), ["sky130_fd_sc_hd__nosuchcell_1"])


def test_unknown_corner_fails():
    with pytest.raises(EclinkError, match="ships no Liberty"):
        Kit().liberty("tt_099C_9v99")
