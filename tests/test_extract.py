# Extraction tests

from pathlib import Path

import pytest
from click.testing import CliRunner

from eclink.cli import main
from eclink.errors import EclinkError, KitError
from eclink.extract.runner import HEADER, ExtractError, check_ports, extract_cells, run_magic
from eclink.kit import Kit

CASES = Path(__file__).parent / "cases" / "extract"
CLKINV = "sky130_fd_sc_hd__clkinv_4"


def extract_one(kit, cell, tmp_path):
    return extract_cells(kit, [cell], out_dir=tmp_path / "out", jobs=1, run_root=tmp_path / "run")


def subckt_ports(text):
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    return header.split()[2:]


def test_clkinv_4(tmp_path):
    print("extract: clkinv_4 from the kit layout")
    kit = Kit()
    paths = extract_one(kit, "clkinv_4", tmp_path)
    assert paths == [tmp_path / "out" / f"{CLKINV}.spice"]

    # Check header, ports and devices
    text = paths[0].read_text()
    lines = text.splitlines()
    assert lines[0] == HEADER
    assert text.count(".subckt") == 1
    assert subckt_ports(text) == kit.ports(CLKINV)
    capacitors = [line for line in lines if line.startswith("C")]
    transistors = [line for line in lines if line.startswith("X") and "sky130_fd_pr__" in line]
    assert capacitors
    assert len(transistors) >= 10
    assert all(line.split()[-1] == "l=0.15" for line in transistors)
    assert (tmp_path / "run" / CLKINV / "magic.log").exists()
    print(f"extract: {len(transistors)} transistors, {len(capacitors)} capacitors")


def test_unknown_cell(tmp_path):
    print("extract: nosuchcell_1 must fail")
    with pytest.raises(KitError, match="nosuchcell_1"):
        extract_one(Kit(), "nosuchcell_1", tmp_path)
    assert not (tmp_path / "run").exists()


def test_unknown_kit():
    print("extract: kit nokit must fail")
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")

    # Run the command line
    result = CliRunner().invoke(main, ["extract", "--kit", "nokit", "clkinv_4"])
    print(f"extract: eclink exit status {result.exit_code}")
    assert result.exit_code != 0
    assert "nokit" in result.output


def test_missing_port():
    print("extract: netlist without VNB must fail the port check")
    text = (CASES / "clkinv_4_missing_port.spice").read_text()
    kit = Kit()
    with pytest.raises(ExtractError, match="clkinv_4") as error:
        check_ports(text, CLKINV, kit.ports(CLKINV))
    message = str(error.value)
    assert "A VGND VPB VPWR Y" in message
    assert " ".join(kit.ports(CLKINV)) in message
    assert "missing: VNB" in message


def test_swapped_ports():
    print("extract: netlist with swapped ports is rewritten in the kit order")
    text = (CASES / "clkinv_4_swapped_ports.spice").read_text()
    ports = Kit().ports(CLKINV)
    fixed, note = check_ports(text, CLKINV, ports)
    assert subckt_ports(fixed) == ports
    assert note.startswith("* ") and "Y A VGND VNB VPB VPWR" in note
    assert "\n+" not in fixed


def test_missing_magicrc(tmp_path):
    print("extract: Magic with a missing magicrc must fail")
    kit = Kit()
    kit.magicrc = tmp_path / "missing.magicrc"
    with pytest.raises(ExtractError, match=CLKINV) as error:
        extract_one(kit, "clkinv_4", tmp_path)
    message = str(error.value)
    assert "status" in message and str(tmp_path / "run" / CLKINV) in message
    assert "magicrc did not load" in message
    assert not (tmp_path / "out" / f"{CLKINV}.spice").exists()


def test_layout_folder_without_cell(tmp_path):
    print("extract: a layout folder without the cell must fail")
    kit = Kit()
    kit.mag_dir = tmp_path / "mag"
    kit.mag_dir.mkdir()
    with pytest.raises(KitError, match="clkinv_4"):
        extract_one(kit, "clkinv_4", tmp_path)

    # Run Magic past the kit check
    with pytest.raises(ExtractError, match=CLKINV) as error:
        run_magic(kit, CLKINV, tmp_path / "run" / CLKINV)
    assert "does not exist" in str(error.value)


def test_magic_not_on_path(tmp_path, monkeypatch):
    print("extract: a missing magic must fail")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(EclinkError, match="magic is not on PATH"):
        extract_one(Kit(), "clkinv_4", tmp_path)
