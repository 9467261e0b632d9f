# Kit Liberty files read back beside OpenSTA

import time
from pathlib import Path

import pytest

from eclink.kit import pdk_root
from eclink.liberty import LibertyError, parse_file, write_text
from eclink.liberty.sweep import agree, family_of, find_liberty_files, read_back, read_with_opensta

CASES = Path(__file__).parent / "cases" / "liberty"


def smallest_of_each_family(root):
    smallest = {}
    walk = find_liberty_files(root)
    assert walk.errors == [], walk.errors
    for path in walk.files:
        family = family_of(path, root)
        size = path.stat().st_size
        if family not in smallest or size < smallest[family][0]:
            smallest[family] = (size, path)
    return {family: path for family, (_, path) in sorted(smallest.items())}


def test_one_file_of_each_family_agrees_with_opensta():
    root = pdk_root()

    # Fail, never skip, when the kit root holds no Liberty file
    picks = smallest_of_each_family(root)
    assert picks, f"no Liberty file under {root}"
    print(f"kit-liberty: {len(picks)} families under {root}")

    disagreements = []
    for family, path in picks.items():
        started = time.perf_counter()
        eclink = read_back(path)
        opensta = read_with_opensta(path)
        print(f"kit-liberty: {family}: eclink {eclink.state}, OpenSTA {opensta.state} "
              f"on {path.name} ({time.perf_counter() - started:.1f} s)")
        if not agree(eclink, opensta):
            disagreements.append(f"{path}: eclink {eclink.state} {eclink.message!r}, "
                                 f"OpenSTA {opensta.state} {opensta.message!r}")
    assert disagreements == []


def test_revision_word_round_trips():
    path = CASES / "revision_word.lib"
    library = parse_file(path)
    assert library.attr("revision") == "1.0.0"
    assert write_text(library).encode() == path.read_bytes()

    # Keep OpenSTA's verdict beside eclink's
    print("kit-liberty: revision_word.lib through OpenSTA")
    assert read_back(path).state == "exact"
    assert read_with_opensta(path).state == "read"


def test_word_in_values_table_fails():
    # Refuse in a table the word that 'revision' keeps as text
    path = CASES / "bad_values_word.lib"
    with pytest.raises(LibertyError) as error:
        parse_file(path)
    assert str(error.value) == f"{path}:31: bad number '1.0.0' in 'values'"
    assert (error.value.filename, error.value.line) == (str(path), 31)
