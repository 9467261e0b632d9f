# sg13g2 Liberty products

import tomllib
from pathlib import Path

import pytest

from eclink.char.shipped import ShippedLibrary
from eclink.kit import Kit
from eclink.liberty import parse_file

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "build" / "sg13g2" / "sample"
COMMITTED = ROOT / "lib" / "sg13g2" / "cells"
MERGED = ROOT / "lib" / "ecl_sg13g2_typ.lib"
CORNER = "typ_1p20V_25C"


def configured_cells(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())["library"]["cells"]


def sample_files():
    return [SAMPLE / f"{cell}.lib" for cell in configured_cells("eclink_sg13g2.toml")]


def test_sample_is_built_and_every_cell_committed():
    print("sg13g2: the CI sample is built and all six cells are committed")
    for path in sample_files():
        assert path.exists(), f"{path} was not built by make sample-sg13g2"
    for cell in configured_cells("eclink_sg13g2_committed.toml"):
        assert (COMMITTED / f"{cell}.lib").exists(), f"{cell} is not committed"
    merged = parse_file(MERGED)
    assert sorted(cell.name for cell in merged.groups("cell")) == sorted(configured_cells("eclink_sg13g2_committed.toml"))


def test_header_comes_from_the_kit():
    print("sg13g2: units, thresholds and operating conditions of the kit's typ_1p20V_25C library")
    kit = Kit("ihp-sg13g2")
    shipped = ShippedLibrary(kit.liberty(CORNER))
    library = parse_file(sample_files()[0])
    for name in ("time_unit", "voltage_unit", "leakage_power_unit", "input_threshold_pct_rise",
                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "nom_voltage"):
        assert library.attr(name) == shipped.library.attr(name), name
    assert float(library.group("operating_conditions").attr("voltage")) == 1.2
    assert library.groups("voltage_map") == [] and all(not cell.groups("pg_pin") for cell in library.groups("cell"))


@pytest.mark.parametrize("path", sample_files() + [MERGED], ids=lambda path: path.name)
def test_liberty_parser_and_opensta_read(path):
    from eclink.liberty.crosscheck import cross_check
    from eclink.liberty.sweep import read_with_opensta

    counts, differences = cross_check(path)
    verdict = read_with_opensta(path)
    print(f"sg13g2: {path.name}: liberty-parser {counts}, {len(differences)} differences; "
          f"OpenSTA {verdict.state} with {verdict.warnings} warnings")
    assert counts["tables"] > 0 and differences == [], differences[:5]
    assert verdict.state == "read" and verdict.warnings == 0, verdict.message


def test_leakage_groups_in_the_kit_order():
    from test_products import check_leakage_groups

    kit = Kit("ihp-sg13g2")
    cells = configured_cells("eclink_sg13g2_committed.toml")
    shipped = ShippedLibrary(kit.liberty(CORNER), cells)
    merged = parse_file(MERGED)
    print("sg13g2: leakage groups of the committed cells and of the fresh sample")
    for cell in cells:
        check_leakage_groups(cell, merged.group("cell", cell), shipped.cell(cell))
    for path in sample_files():
        library = parse_file(path)
        cell = library.groups("cell")[0]
        check_leakage_groups(cell.name, cell, shipped.cell(cell.name))

