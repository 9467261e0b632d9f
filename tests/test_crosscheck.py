# Second reading with liberty-parser

from pathlib import Path

import pytest

from eclink.liberty import LibertyError
from eclink.liberty.crosscheck import compare_summaries, cross_check

ROOT = Path(__file__).resolve().parents[1]


def test_committed_cells_read_alike():
    for path in sorted((ROOT / "lib" / "cells").glob("*.lib")):
        counts, differences = cross_check(path)
        print(f"crosscheck: {path.name} {counts}")
        assert counts["tables"] > 0
        assert differences == []


@pytest.mark.parametrize("first, second", [(0.10, 0.11), (0.11, 0.10)])
def test_unequal_values_are_reported(first, second):
    own = {("c", "Y", 0, "cell_rise", "values"): [[0.05, first]]}
    other = {("c", "Y", 0, "cell_rise", "values"): [[0.05, second]]}
    assert len(compare_summaries(own, other)) == 1


def test_keys_in_one_reading_only_are_reported():
    own = {("c", "A", "pin"): "input", ("c", "Y", "pin"): "output"}
    other = {("c", "A", "pin"): "input", ("c", "Z", "pin"): "output"}
    differences = compare_summaries(own, other)
    assert any("only in eclink" in line for line in differences)
    assert any("only in liberty-parser" in line for line in differences)


def test_row_of_another_length_is_reported():
    own = {("c", "Y", 0, "cell_rise", "index_1"): [[0.1, 0.2]]}
    other = {("c", "Y", 0, "cell_rise", "index_1"): [[0.1, 0.2, 0.3]]}
    assert compare_summaries(own, other)


def test_garbled_file_fails():
    with pytest.raises(LibertyError):
        cross_check(ROOT / "tests" / "cases" / "crosscheck" / "garbled.lib")


def test_missing_file_fails(tmp_path):
    with pytest.raises((LibertyError, OSError)):
        cross_check(tmp_path / "none.lib")
