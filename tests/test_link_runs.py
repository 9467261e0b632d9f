# One run folder a link run

import pytest

from eclink.sta.link_report import own_run_folder


def test_two_runs_get_two_folders(tmp_path):
    root = tmp_path / "build" / "run"
    first = own_run_folder(root)
    second = own_run_folder(root)
    print(f"link runs: {first.name} and {second.name} under {root}")
    assert first != second
    assert first.parent == root and second.parent == root
    assert first.name.startswith("link_") and second.name.startswith("link_")


def test_run_folder_under_a_file_fails(tmp_path):
    print("link runs: a run root that is a file must fail")
    root = tmp_path / "taken"
    root.write_text("a file\n")
    with pytest.raises(OSError):
        own_run_folder(root)
