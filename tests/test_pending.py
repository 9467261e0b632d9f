# Open items list tests

from pathlib import Path

import pytest

from eclink.pending import PendingError, accuracy_rows, check_file, read_rows

ROOT = Path(__file__).resolve().parents[1]


def test_project_list_holds_no_accuracy_check():
    print("pending: reading signoff/pending")
    rows = check_file(ROOT / "signoff" / "pending")
    assert rows, "signoff/pending has no rows while parts of the statement of work are not built"


@pytest.mark.parametrize("key", [
    "eclink:arcs:sky130_fd_sc_hd__buf_8",
    "eclink:reference",
    "eclink:reference:tt_025C_1v80",
    "brief:gate:kit_median",
    "brief:gate:link_points",
    "brief:gate:ring_period",
    "brief:gate:timed_paths",
])
def test_accuracy_rows_are_found(key):
    print(f"pending: {key} must be refused")
    rows = read_rows(f"{key}  measured 6.1% against 5%\n")
    assert accuracy_rows(rows) == rows


@pytest.mark.parametrize("key", [
    "brief:command:merge",
    "eclink:liberty:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/present",
    "brief:cell:mux2_4",
])
def test_other_rows_pass(key):
    rows = read_rows(f"{key}  not built yet\n")
    assert accuracy_rows(rows) == []


def test_row_without_reason_fails():
    with pytest.raises(PendingError, match="no reason"):
        read_rows("brief:command:merge\n")


def test_garbled_key_fails():
    with pytest.raises(PendingError, match="not a key"):
        read_rows("merge is not built\n")


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        check_file(tmp_path / "pending")


def test_accuracy_row_in_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("brief:command:merge  not built\neclink:arcs:sky130_fd_sc_hd__buf_8  worst 7%\n")
    with pytest.raises(PendingError, match="line 2"):
        check_file(path)


@pytest.mark.parametrize("key, reason, refused", [
    ("eclink:arcs:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/*", "tool: signoff loads Z otherwise; own check", False),
    ("eclink:arcs:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/*", "worst 7% against 5%", True),
    ("eclink:arcs:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/*", "a tool: reason that does not start it", True),
    ("eclink:reference", "tool: the kit median is wrong", True),
    ("brief:gate:kit_median", "tool: anything", True),
])
def test_only_an_arcs_row_of_the_tool_may_stand(key, reason, refused):
    print(f"pending: {key} with reason {reason!r} is refused: {refused}")
    rows = read_rows(f"{key}  {reason}\n")
    assert accuracy_rows(rows) == (rows if refused else [])

