# Kit descriptions

import shutil

import pytest

from eclink.errors import KitError
from eclink.kit import KITS, Corner, Kit, gds_structures, model_values, pdk_root


def test_unknown_kit_fails():
    print("kits: the made-up kit nokit fails and names the known kits")
    with pytest.raises(KitError, match="nokit is not known.*sky130A.*ihp-sg13g2"):
        Kit("nokit")


def test_sg13g2_description():
    print("kits: sg13g2 names its models, section, OSDI file, supplies and Liberty")
    kit = Kit("ihp-sg13g2")
    assert kit.full_name("inv_4") == "sg13g2_inv_4"
    assert kit.ports("inv_4") == ["Y", "A", "VDD", "VSS"]
    assert kit.gds is not None and kit.mag_dir is None
    assert kit.layout("inv_4") == kit.gds
    assert kit.liberty("typ_1p20V_25C").name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert [path.name for path in kit.osdi] == ["psp103.osdi"]
    assert kit.supplies == {"VDD": "vdd", "VSS": "0"}
    values = model_values(kit.corner("typ_1p20V_25C"), kit.spice_models)
    assert values["process"] == "mos_tt"
    assert values["osdi"] == f"pre_osdi {kit.osdi[0]}"


def test_sky130_models_have_no_osdi():
    print("kits: sky130's models take the bare process section and no OSDI line")
    kit = Kit("sky130A")
    values = model_values(kit.corner("tt_025C_1v80"), kit.spice_models)
    assert values["process"] == "tt" and values["osdi"] == ""
    assert model_values(Corner.parse("tt_025C_1v80"), str(kit.models))["osdi"] == ""


def test_missing_osdi_file_fails(tmp_path):
    print("kits: a copy of sg13g2 without its OSDI file fails and names the file")
    source = pdk_root() / "ihp-sg13g2"
    root = tmp_path / "ihp-sg13g2"
    for key in ("models", "magicrc", "spice", "lef", "layout"):
        relative = KITS["ihp-sg13g2"][key].format(library="sg13g2_stdcell", corner="x")
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        (root / relative).symlink_to(source / relative)
    with pytest.raises(KitError, match="psp103.osdi is missing"):
        Kit("ihp-sg13g2", root=root)


def test_cell_missing_from_the_gds_fails():
    print("kits: a cell of the SPICE library with no GDS structure fails")
    kit = Kit("ihp-sg13g2")
    kit.gds_cells = {"sg13g2_buf_8"}
    with pytest.raises(KitError, match="inv_4 has no layout"):
        kit.layout("inv_4")


def test_gds_structure_names(tmp_path):
    print("kits: structure names of a GDS, and a garbled record")

    def record(kind, body=b""):
        return (4 + len(body)).to_bytes(2, "big") + bytes([kind, 0]) + body
    data = record(0x00, b"\x02\x58") + record(0x05, bytes(24)) + record(0x06, b"cell_a") + record(0x07)
    data += record(0x05, bytes(24)) + record(0x06, b"cell_b\x00\x00") + record(0x07) + record(0x04)
    path = tmp_path / "two.gds"
    path.write_bytes(data)
    assert gds_structures(path) == ["cell_a", "cell_b"]
    path.write_bytes(b"\x00\x02\x00\x02")
    with pytest.raises(KitError, match="record of length 2"):
        gds_structures(path)


@pytest.mark.parametrize("name, expected", [
    ("typ_1p20V_25C", ("tt", 25.0, 1.2)),
    ("slow_1p08V_125C", ("ss", 125.0, 1.08)),
    ("fast_1p32V_m40C", ("ff", -40.0, 1.32)),
    ("tt_025C_1v80", ("tt", 25.0, 1.8)),
    ("ss_n40C_1v60", ("ss", -40.0, 1.6)),
])
def test_corner_names(name, expected):
    print(f"kits: corner {name}")
    corner = Corner.parse(name)
    assert (corner.process, corner.temp, corner.vdd) == expected


def test_corner_of_the_other_kit_fails():
    print("kits: a sky130 corner name on sg13g2 fails, and a garbled one everywhere")
    with pytest.raises(KitError, match="not named as the corners of kit ihp-sg13g2"):
        Kit("ihp-sg13g2").corner("tt_025C_1v80")
    with pytest.raises(KitError, match="not of the form"):
        Corner.parse("typ_1p2V")


# Sizes read from each kit's cell LEF: SIZE 3.220 BY 2.720 and SIZE 2.88 BY 3.78
@pytest.mark.parametrize("name, cell, area", [("sky130A", "clkinv_4", 3.22 * 2.72), ("ihp-sg13g2", "inv_4", 2.88 * 3.78)])
def test_area_of_a_real_cell_from_the_lef(name, cell, area):
    kit = Kit(name)
    print(f"kits: {name} {cell} area {kit.area(cell):.4f} um^2 against {area:.4f} from its LEF")
    assert kit.area(cell) == pytest.approx(area, rel=1e-9)
    with pytest.raises(KitError):
        kit.area("nocell_1")
