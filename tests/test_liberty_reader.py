# Liberty reader and writer tests

import os
import re
import time
from pathlib import Path

import pytest

from eclink.liberty import (Attribute, Comment, Group, LibertyError, quote,
                            parse_file, parse_text, table_from_group,
                            write_file, write_text)

CASES = Path(__file__).parent / "cases" / "liberty"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SHIPPED = (Path(PDK_ROOT) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
           / "sky130_fd_sc_hd__tt_025C_1v80.lib")



def read_exact(path):
    with open(path, encoding="utf-8", newline="") as fh:
        return fh.read()


def roundtrip(text, filename="<text>"):
    tree = parse_text(text, filename)
    assert write_text(tree) == text
    return tree


# ---------------------------------------------------------------------------
# Round trips on the shipped library


@pytest.fixture(scope="module")
def shipped_text():
    # A missing kit library fails these tests, it never skips them
    assert SHIPPED.is_file(), f"shipped library not found: {SHIPPED}"
    return read_exact(SHIPPED)


def test_first_400_lines_round_trip(shipped_text):
    head = "".join(shipped_text.splitlines(keepends=True)[:400])
    # The cut leaves library, cell and pin open: reading it as is must fail
    # on the innermost open group (pin "D1", line 397), never be repaired.
    with pytest.raises(LibertyError) as err:
        parse_text(head, "head.lib")
    assert re.match(r"head\.lib:397: unterminated group 'pin \(\"D1\"\)'",
                    str(err.value))
    # Closing the open groups makes it well formed: exact round trip.
    assert '"{' not in head and '}"' not in head
    depth = head.count("{") - head.count("}")
    assert depth == 3
    text = head + "".join("    " * d + "}\n" for d in reversed(range(depth)))
    lib = roundtrip(text, "head.lib")
    assert lib.kind == "library"
    assert lib.args == ["sky130_fd_sc_hd__tt_025C_1v80"]
    assert lib.attr("time_unit") == "1ns"
    assert lib.attr("nom_voltage") == "1.8000000000"
    assert lib.attribute("nom_voltage").value == "1.8000000000"
    assert lib.attr("default_wire_load_mode") == "top"
    assert lib.complex("capacitive_load_unit") == [["1.0000000000", "pf"]]
    assert lib.complex("technology") == [["cmos"]]
    defines = lib.complex("define")
    assert defines[0] == ["def_sim_opt", "library", "string"]
    assert len(defines) == 10
    vmap = dict((a, b) for a, b in lib.complex("voltage_map"))
    assert vmap["VPWR"] == "1.8000000000" and vmap["VGND"] == "0.0000000000"
    assert lib.group("operating_conditions", "tt_025C_1v80").attr(
        "temperature") == "25.000000000"
    assert [g.name for g in lib.groups("wire_load")] == [
        "Small", "Medium", "Large", "Huge"]
    assert lib.comments()[0].text == "/* Wire load tables */"
    cell = lib.group("cell")
    assert cell.name == "sky130_fd_sc_hd__a2111o_1"
    assert cell.line == 163
    assert len(cell.groups("leakage_power")) == 32
    assert cell.groups("leakage_power")[0].args == []
    assert [p.name for p in cell.groups("pin")] == [
        "A1", "A2", "B1", "C1", "D1"]
    assert cell.group("pin", "D1").line == 397


def test_clkinv_4_cell_round_trip(shipped_text):
    lines = shipped_text.splitlines(keepends=True)
    start = next(i for i, ln in enumerate(lines)
                 if ln == '    cell ("sky130_fd_sc_hd__clkinv_4") {\n')
    end = next(i for i in range(start + 1, len(lines))
               if lines[i] == "    }\n")
    text = "".join(lines[start:end + 1])
    cell = roundtrip(text, "clkinv_4.lib")
    assert cell.kind == "cell" and cell.name == "sky130_fd_sc_hd__clkinv_4"
    assert cell.attr("area") == "8.758400000"
    assert cell.attribute("area").value == "8.758400000"
    assert cell.attr("cell_footprint") == "sky130_fd_sc_hd__clkinv"
    assert [p.name for p in cell.groups("pg_pin")] == [
        "VGND", "VNB", "VPB", "VPWR"]
    y = cell.group("pin", "Y")
    assert y.attr("function") == "(!A)"
    timing = y.group("timing")
    assert timing.attr("related_pin") == "A"
    rise = timing.group("cell_rise")
    values = rise.attributes("values")[0]
    assert values.is_complex and len(values.args) == 7
    assert values.args[0].startswith('"0.0170208000, ')
    table = table_from_group(rise)
    assert len(table.index_1) == 7 and len(table.index_2) == 7
    assert table.values[1][0] == 0.0227300000
    assert table.lookup(table.index_1[1], table.index_2[0]) == 0.0227300000


def test_whole_shipped_library_round_trip(shipped_text):
    t0 = time.perf_counter()
    lib = parse_file(SHIPPED)
    t1 = time.perf_counter()
    out = write_text(lib)
    t2 = time.perf_counter()
    print(f"\nparse {SHIPPED.name}: {t1 - t0:.2f} s, write {t2 - t1:.2f} s")
    assert t1 - t0 < 30, "reader too slow on the shipped library"
    assert out == shipped_text
    cells = lib.groups("cell")
    assert len(cells) == 428
    inv = lib.group("cell", "sky130_fd_sc_hd__clkinv_4")
    timing = inv.group("pin", "Y").group("timing")
    fall = table_from_group(timing.group("cell_fall"), lib)
    assert fall.values[0][0] == 0.0185589000
    power = table_from_group(
        lib.group("cell", "sky130_fd_sc_hd__a2111o_1").group("pin", "A1")
        .group("internal_power").group("rise_power"), lib)
    assert power.index_2 == [] and len(power.values[0]) == 7


# ---------------------------------------------------------------------------
# Syntax features


def test_features_file_round_trip_and_queries():
    path = CASES / "features.lib"
    lib = parse_file(path)
    assert write_text(lib) == read_exact(path)
    assert lib.filename == str(path)
    assert [c.text for c in lib.prologue] == [
        "/* prologue comment\n   over two lines */"]
    assert [c.text for c in lib.epilogue] == ["/* epilogue */"]
    assert lib.args == ["features"]
    # missing semicolons at the end of a line
    assert lib.attribute("delay_model").value == "table_lookup"
    assert lib.attr("default_max_transition") == ".5"
    # quoted strings with spaces, commas, semicolons and colons
    assert lib.attr("comment") == "a, b; c : d"
    assert lib.attribute("comment").value == '"a, b; c : d"'
    assert lib.attr("nom_voltage") == "1.80"
    assert lib.complex("capacitive_load_unit") == [["1.0", "pf"]]
    assert lib.complex("define") == [["my_attr", "cell", "string"]]
    vm = lib.attributes("voltage_map")[0]
    assert vm.is_complex and vm.value is None and vm.args == ['"VPWR"', "1.8"]
    assert [type(i).__name__ for i in lib.items[:3]] == [
        "Comment", "Attribute", "Attribute"]
    trailing = [c for c in lib.comments() if "trailing" in c.text][0]
    assert lib.items[lib.items.index(trailing) - 1].name == "nom_voltage"
    cell = lib.group("cell", "inv")
    assert cell.attr("my_attr") == "with spaces, and commas"
    assert cell.group("pin", "A").attr("capacitance") == "+1.5e-3"
    timing = cell.group("pin", "Y").group("timing")
    assert timing.args == [] and timing.kind == "timing"
    assert [g.kind for g in timing.groups()] == [
        "cell_rise", "cell_fall", "rise_transition"]
    rise = timing.group("cell_rise")
    assert rise.complex("values") == [["0.1, 0.2, 0.3", "0.4, 0.5, 0.7"]]
    assert timing.group("cell_fall").attributes("values")[0].args == [
        '"0.1, 0.2, 0.3"', '"0.4, 0.5, 0.6"']
    assert timing.group("rise_transition").complex("values") == [["0.05"]]
    assert lib.group("lu_table_template").complex("index_2") == [["1, 2, 3"]]
    assert lib.group("cell", "nope") is None and lib.attr("nope") is None


def test_two_comments_before_library_round_trip(tmp_path):
    print("writer: two comments above the library group, written back exactly")
    path = CASES / "two_comments.lib"
    text = read_exact(path)
    lib = parse_file(path)
    assert [c.text for c in lib.prologue] == [
        "/* Test library with two comments above its library group */",
        "/* second comment */"]
    assert [c.lead for c in lib.prologue] == ["", "\n\n  "]
    assert write_text(lib) == text

    # Write the file back through write_file as well
    out = tmp_path / "two_comments.lib"
    write_file(lib, out)
    assert read_exact(out) == text


def test_small_inputs_round_trip():
    texts = [
        'library(x){a:1;}',
        'library(x) {\r\n  a : 1\r\n  b(1, 2)\r\n  c : "q"\r\n}\r\n',
        '\n\n  library ( "x" , y )  {  }  \n\n',
        'library(x) {\n  a : "s; x" ;\n  timing ( ) {\n  }\n  define(a,b,c)\n}',
        'library(x) {\n  values ( /* in */ "1, 2" /* mid */ , \\\n  "3, 4" )'
        ' /* before ; */ ;\n  d : A & B ; /* e */\n  e : x /* tail */\n}\n',
        'library(x) {\n  f : "long \\\n string";\n  g : \\\n  7 ;\n}\n',
        'library(x) {\n  cell(a) { pin(b) { direction : input ; } }\n}\n',
    ]
    for text in texts:
        roundtrip(text)
    lib = parse_text(texts[5])
    assert lib.attr("f") == "long  string"
    assert lib.attr("g") == "7"
    assert parse_text(texts[2]).args == ["x", "y"]


def test_write_group_from_inside_a_tree():
    lib = parse_file(CASES / "features.lib")
    pin = lib.group("cell", "inv").group("pin", "A")
    text = write_text(pin)
    assert text == ("pin (A) {\n            direction : input ;\n"
                    "            capacitance : +1.5e-3;\n        }\n")
    assert parse_text(text).as_tuple() == pin.as_tuple()


def test_values_kept_as_source_text():
    lib = parse_text('library(x) {\n  a : 1.50e-3 ;\n  b(0010, "2.0") ;\n}\n')
    assert lib.attribute("a").value == "1.50e-3"
    assert lib.attributes("b")[0].args == ["0010", '"2.0"']
    assert lib.complex("b") == [["0010", "2.0"]]


def test_line_numbers():
    lib = parse_text("/* c */\n\nlibrary(x) {\n  a : 1 ;\n\n  cell(c) {\n"
                     "    values(\"1\", \\\n  \"2\");\n    b : 2 ;\n  }\n}\n")
    assert lib.line == 3
    assert lib.attribute("a").line == 4
    cell = lib.group("cell")
    assert cell.line == 6
    assert cell.attributes("values")[0].line == 7
    assert cell.attribute("b").line == 9


# ---------------------------------------------------------------------------
# Errors

GARBLED = [
    ("unterminated_group.lib", 3, r"unterminated group 'cell \(\"inv\"\)'"),
    ("truncated.lib", 14, r"truncated file: end of input in 'values'"),
    ("stray_brace.lib", 7, r"stray '\}' with no open group"),
    ("bad_number.lib", 9, r"bad number '0\.12\.3' in 'values'"),
    ("unterminated_string.lib", 5, r"unterminated string"),
    ("unterminated_comment.lib", 4, r"unterminated comment"),
]


@pytest.mark.parametrize("name,line,reason", GARBLED)
def test_garbled_files(name, line, reason):
    path = CASES / name
    with pytest.raises(LibertyError) as err:
        parse_file(path)
    msg = str(err.value)
    assert msg.startswith(f"{path}:{line}: "), msg
    assert re.search(reason, msg), msg
    assert err.value.filename == str(path) and err.value.line == line


@pytest.mark.parametrize("word", ["0.12.3", "1e", "1.0.0"])
def test_digit_led_words_are_kept_as_text(word):
    """An unquoted word led by a digit that is not a number is an ordinary token, as OpenSTA reads it."""
    text = f"library(x) {{\n  a : {word} ;\n}}\n"
    library = parse_text(text, "t.lib")
    assert library.attr("a") == word
    assert write_text(library) == text
    assert Attribute.simple("a", word).value == word


@pytest.mark.parametrize("text,line,reason", [
    ("library(x) {\n : ;\n}\n", 2, "stray token ':'"),
    ("library(x) {\n  a : ;\n}\n", 2, "stray token ';'"),
    ("}\n", 1, r"stray '\}'"),
    ("library(x) {\n  a : 1 b : 2 ;\n}\n", 2, "stray token ':'"),
    ("library(x) {\n  a(1) b(2);\n}\n", 2, "stray token 'b"),
    ("library(x) {\n  a(1,);\n}\n", 2, r"stray token '\)"),
    ("library(x) {\n  a(1 2);\n}\n", 2, "stray token '2"),
    ("library(x) {\n  a : .12.3 ;\n}\n", 2, "bad number '.12.3' in 'a'"),
    ("library(x) {\n  a : -1e ;\n}\n", 2, "bad number '-1e'"),
    ("library(x) {\n  a : -;\n}\n", 2, "bad number '-'"),
    ("library(x) {\n  index_1(\"1, two\");\n}\n", 2, "bad number 'two'"),
    ("library(x) {\n  index_2(\"1,, 2\");\n}\n", 2, "bad number ''"),
    ("library(x) {\n  index_3(\"1, 2\", \\\n \"3 4\");\n}\n", 3,
     "bad number '3 4'"),
    ("library(x) {\n  values(\"1, 2\", \\\n  \"3, 4\", \\\n  \"nan, 6\");\n}\n",
     4, "bad number 'nan'"),
    ("library(x) {\n  a(\"abc);\n}\n", 2, "unterminated string"),
    ("library(x) {\n  a : 1 ; /* x\n}\n", 2, "unterminated comment"),
    ("library(x) {\n  a : 1 ;\n}\nlibrary(y) {\n}\n", 4,
     "second top-level group"),
    ("a : 1 ;\n", 1, "outside of any group"),
    ("\n\n", 3, "no group found"),
    ("library(x) {\n  a : 1 ;\n", 1, r"unterminated group 'library \(x\)'"),
    ("library(x) {\n  cell(c) {\n    a : ", 3, "truncated file"),
    ("library(x) {\n  cell", 2, "truncated file"),
    ("library(x) {\n  cell(c)", 1, r"unterminated group 'library \(x\)'"),
])
def test_errors(text, line, reason):
    with pytest.raises(LibertyError) as err:
        parse_text(text, "t.lib")
    msg = str(err.value)
    assert msg.startswith(f"t.lib:{line}: "), msg
    assert re.search(reason, msg), msg


def test_unbalanced_brace_hint():
    text = ("library(x) {\n  cell(a) {\n    pin(A) {\n      a : 1 ;\n"
            "  }\n}\n")
    with pytest.raises(LibertyError) as err:
        parse_text(text, "t.lib")
    assert str(err.value).startswith("t.lib:1: unterminated group")
    assert "line 5" in str(err.value) and "'pin'" in str(err.value)


# ---------------------------------------------------------------------------
# Building and editing

CANONICAL = '''\
library ("demo") {
    delay_model : "table_lookup" ;
    capacitive_load_unit (1.0, "pf") ;
    lu_table_template ("del_2_2") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1("1, 2") ;
        index_2("1, 2") ;
    }
    /* cells */
    cell ("inv") {
        area : 1.25 ;
        pin ("Y") {
            direction : "output" ;
            timing () {
                related_pin : "A" ;
                cell_rise ("del_2_2") {
                    index_1("0.01, 0.1") ;
                    index_2("0.001, 0.01") ;
                    values("0.1, 0.2", \\
                        "0.3, 0.4") ;
                }
            }
        }
    }
}
'''


def build_demo():
    rise = Group.new("cell_rise", ["del_2_2"], [
        Attribute.complex("index_1", [[0.01, 0.1]]),
        Attribute.complex("index_2", [[0.001, 0.01]]),
        Attribute.complex("values", [[0.1, 0.2], [0.3, 0.4]]),
    ])
    timing = Group.new("timing", [], [
        Attribute.simple("related_pin", quote("A")), rise])
    pin = Group.new("pin", ["Y"], [
        Attribute.simple("direction", '"output"'), timing])
    cell = Group.new("cell", ["inv"], [Attribute.simple("area", 1.25), pin])
    template = Group.new("lu_table_template", ["del_2_2"], [
        Attribute.simple("variable_1", "input_net_transition"),
        Attribute.simple("variable_2", "total_output_net_capacitance"),
        Attribute.complex("index_1", ['"1, 2"']),
        Attribute.complex("index_2", [[1, 2]]),
    ])
    return Group.new("library", ["demo"], [
        Attribute.simple("delay_model", '"table_lookup"'),
        Attribute.complex("capacitive_load_unit", [1.0, quote("pf")]),
        template,
        Comment.new("cells"),
        cell,
    ])


def test_canonical_build_write_reread():
    lib = build_demo()
    text = write_text(lib)
    assert text == CANONICAL
    again = parse_text(text)
    assert again.as_tuple() == lib.as_tuple()
    assert write_text(again) == text
    rise = again.group("cell", "inv").group("pin", "Y").group(
        "timing").group("cell_rise")
    table = table_from_group(rise, again)
    assert table.index_1 == [0.01, 0.1] and table.index_2 == [0.001, 0.01]
    assert table.values == [[0.1, 0.2], [0.3, 0.4]]


def test_canonical_write_file(tmp_path):
    path = tmp_path / "demo.lib"
    write_file(build_demo(), path)
    assert read_exact(path) == CANONICAL
    lib = parse_file(path)
    write_file(lib, path)
    assert read_exact(path) == CANONICAL
    assert os.listdir(tmp_path) == ["demo.lib"]


def test_failed_write_leaves_no_partial_file(tmp_path, monkeypatch):
    path = tmp_path / "out.lib"
    path.write_text("old content\n")

    def broken_fsync(fd):
        raise OSError("disk full")

    monkeypatch.setattr(os, "fsync", broken_fsync)
    with pytest.raises(OSError, match="disk full"):
        write_file(build_demo(), path)
    assert path.read_text() == "old content\n"
    assert os.listdir(tmp_path) == ["out.lib"]
    monkeypatch.undo()

    new_path = tmp_path / "new.lib"
    monkeypatch.setattr(os, "replace", lambda a, b: (_ for _ in ()).throw(
        OSError("rename failed")))
    with pytest.raises(OSError, match="rename failed"):
        write_file(build_demo(), new_path)
    assert sorted(os.listdir(tmp_path)) == ["out.lib"]


def test_edit_parsed_tree():
    text = read_exact(CASES / "features.lib")
    lib = parse_text(text)
    cell = lib.group("cell", "inv")
    # change a value in place: layout kept, only that text changes
    cell.set_attr("area", "2.5")
    out = write_text(lib)
    assert out == text.replace("area : 1.25 ;", "area : 2.5 ;")
    # add a new attribute (after the last simple attribute) and a new pin
    cell.set_attr("cell_footprint", quote("inv"))
    pin = Group.new("pin", ["Z"], [Attribute.simple("direction", "output")])
    cell.add(pin, after=cell.group("pin", "Y"))
    out = write_text(lib)
    assert ('        my_attr : "with spaces, and commas";\n'
            '        cell_footprint : "inv" ;\n'
            '        pin (A) {') in out
    assert ('        }\n        pin ("Z") {\n            direction : output ;\n'
            '        }\n    }\n}\n/* epilogue */\n') in out
    again = parse_text(out)
    assert again.as_tuple() == lib.as_tuple()
    assert again.group("cell", "inv").attr("cell_footprint") == "inv"
    # remove items
    cell.remove(cell.group("pin", "Z"))
    cell.remove(cell.attribute("cell_footprint"))
    cell.set_attr("area", "1.25")
    assert write_text(lib) == text
    with pytest.raises(ValueError):
        cell.remove(pin)
    # change the number of rows of a parsed values attribute: canonical
    rise = cell.group("pin", "Y").group("timing").group("cell_rise")
    rise.attributes("values")[0].args = [[1, 2, 3]]
    assert '                    values("1, 2, 3") ;\n' in write_text(lib)


def test_builder_rejects_text_that_would_not_reread():
    with pytest.raises(ValueError):
        Attribute.simple("a", "x ; y")
    with pytest.raises(ValueError):
        Attribute.simple("a", "-0.12.3")
    with pytest.raises(ValueError):
        Attribute.simple("bad name", "1")
    with pytest.raises(ValueError):
        Attribute.complex("values", ['"1, x"'])
    with pytest.raises(ValueError):
        Attribute.complex("related_pin", ["has space"])
    with pytest.raises(ValueError):
        quote('say "hi"')
    with pytest.raises(ValueError):
        Group.new("pin", ['A"'])
    attr = parse_text("library(x) {\n  a : 1 ;\n}\n").attribute("a")
    with pytest.raises(ValueError):
        attr.value = "1 ; b : 2"
    assert attr.value == "1"
