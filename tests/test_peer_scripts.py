# Peer configuration and mapping

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from eclink.liberty.reader import parse_text

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


config = load("peer_config")
mapping = load("peer_map")


def thresholds(rise=(20, 80), fall=(20, 80), derate=1.0):
    return SimpleNamespace(slew_lower_threshold_pct_rise=rise[0], slew_upper_threshold_pct_rise=rise[1],
                           slew_lower_threshold_pct_fall=fall[0], slew_upper_threshold_pct_fall=fall[1],
                           slew_derate_from_library=derate)


def test_functions_in_charlib_syntax():
    print("peer: kit functions written as CharLib evaluates them")
    assert config.charlib_function("(!A)") == "((~A))"
    assert config.charlib_function("(A0&!S) | (A1&S)") == "(A0&(~S))|(A1&S)"
    assert config.charlib_function("(!A1&!B1) | (!A2&!B2)") == "((~A1)&(~B1))|((~A2)&(~B2))"


def test_negated_group_is_refused():
    print("peer: a negated group fails")
    with pytest.raises(config.ConfigError, match="negates a group"):
        config.charlib_function("!(A&B)")


def test_ramp_factor_of_the_kit_thresholds():
    print("peer: 20% to 80% of a full ramp, and with a derate")
    assert config.ramp_factor(thresholds()) == pytest.approx(0.6)
    assert config.ramp_factor(thresholds(rise=(10, 90), fall=(10, 90), derate=0.8)) == pytest.approx(1.0)


@pytest.mark.parametrize("rise, fall", [((20, 80), (10, 90)), ((10, 90), (20, 80))])
def test_unequal_edges_are_refused(rise, fall):
    print(f"peer: slew thresholds {rise} against {fall}")
    with pytest.raises(config.ConfigError, match="differ"):
        config.ramp_factor(thresholds(rise, fall))


def test_sample_positions():
    print("peer: the alternate sample of a seven-value index, and one that does not fit")
    index = [1, 2, 3, 4, 5, 6, 7]
    assert config.pick(index, config.SAMPLES["alternate"]) == [1, 3, 5, 7]
    assert config.pick(index, None) == index
    with pytest.raises(config.ConfigError, match="do not fit"):
        config.pick(index[:6], config.SAMPLES["alternate"])


def test_wrapper_ties_body_and_enable():
    print("peer: the wrapper ties the body to the rails and holds the enable")
    netlist = ".subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z\nX0 Z A VGND VNB nfet\n.ends\n"
    text = config.wrapper("sky130_fd_sc_hd__ebufn_2", "SKY130_FD_SC_HD__EBUFN_2",
                          ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], {"TE_B": "VGND"}, netlist)
    assert ".subckt SKY130_FD_SC_HD__EBUFN_2 A VGND VPWR Z" in text
    assert "Xcell A VGND VGND VGND VPWR VPWR Z peer_sky130_fd_sc_hd__ebufn_2" in text
    assert ".subckt peer_sky130_fd_sc_hd__ebufn_2 A TE_B" in text


def test_wrapper_without_the_subcircuit_fails():
    print("peer: a netlist of another cell fails")
    with pytest.raises(config.ConfigError, match="no subcircuit"):
        config.wrapper("sky130_fd_sc_hd__ebufn_2", "X", ["A"], {}, ".subckt other A\n.ends\n")


LIBRARY = """library (charlib_x) {
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_lower_threshold_pct_fall : 20;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.5");
    index_2 ("0.001, 0.01");
  }
  cell (%s) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template_2x2) {
          index_1 ("0.05, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
"""


def write(tmp_path, text, name="charlib_x.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_mapping_renames_and_scales_the_slews(tmp_path):
    from eclink.kit import Kit

    print("peer: a CharLib cell in the kit's name, with its slews between the thresholds")
    path = write(tmp_path, LIBRARY % "SKY130_FD_SC_HD__CLKINV_4")
    library, cells = mapping.map_library(path, Kit())
    cell, templates = cells[0]
    assert cell.name == "sky130_fd_sc_hd__clkinv_4"
    table = cell.group("pin", "Y").groups("timing")[0].group("cell_rise")
    assert table.name == "delay_template_2x2_clkinv_4"
    assert table.attributes("index_1")[0].numbers()[0] == pytest.approx([0.03, 0.3])
    assert table.attributes("index_2")[0].numbers()[0] == pytest.approx([0.001, 0.01])
    assert templates[0].attributes("index_1")[0].numbers()[0] == pytest.approx([0.03, 0.3])


def test_mapping_of_a_cell_that_is_not_in_the_kit_fails(tmp_path):
    from eclink.kit import Kit

    print("peer: a cell name that the kit lacks fails")
    path = write(tmp_path, LIBRARY % "NOKIT__INV_1")
    with pytest.raises(mapping.MapError, match="not in kit"):
        mapping.map_library(path, Kit())


def test_mapping_without_thresholds_fails(tmp_path):
    from eclink.kit import Kit

    print("peer: a library without slew thresholds fails")
    text = "\n".join(line for line in (LIBRARY % "SKY130_FD_SC_HD__CLKINV_4").splitlines()
                     if "slew_lower_threshold_pct_fall" not in line)
    with pytest.raises(mapping.MapError, match="missing"):
        mapping.map_library(write(tmp_path, text), Kit())


def test_mapping_of_a_garbled_library_fails(tmp_path):
    from eclink.kit import Kit
    from eclink.liberty.errors import LibertyError

    print("peer: a library cut off in its cell fails")
    text = (LIBRARY % "SKY130_FD_SC_HD__CLKINV_4")[:-40]
    with pytest.raises(LibertyError):
        mapping.map_library(write(tmp_path, text), Kit())
