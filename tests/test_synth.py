# Yosys mapping rules

import itertools
import os
import subprocess
from pathlib import Path

import pytest

from eclink.char.arcs import Function
from eclink.errors import EclinkError
from eclink.liberty import LibertyError, parse_file, write_text
from eclink.liberty.edit import subset_file
from eclink.synth import (GATES, MappingError, map_all, map_design, prove, read_library, realise,
                          techmap_text)
from eclink.synth.mapping import MAX_CELL_INPUTS, abc_can_map

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
CELLS = ROOT / "lib" / "cells"
CASES = ROOT / "tests" / "cases" / "synth"
PREFIX = "sky130_fd_sc_hd__"

# Truth tables written out here so that the check does not lean on GATES
TRUTH = {
    "NOT": lambda a: not a,
    "BUF": lambda a: a,
    "AND": lambda a, b: a and b,
    "NAND": lambda a, b: not (a and b),
    "OR": lambda a, b: a or b,
    "NOR": lambda a, b: not (a or b),
    "XOR": lambda a, b: a != b,
    "XNOR": lambda a, b: a == b,
    "ANDNOT": lambda a, b: a and not b,
    "ORNOT": lambda a, b: a or not b,
    "MUX": lambda a, b, s: b if s else a,
    "NMUX": lambda a, b, s: not (b if s else a),
    "AOI3": lambda a, b, c: not ((a and b) or c),
    "OAI3": lambda a, b, c: not ((a or b) and c),
    "AOI4": lambda a, b, c, d: not ((a and b) or (c and d)),
    "OAI4": lambda a, b, c, d: not ((a or b) and (c or d)),
}

SIX = {
    "clkinv_4": ("(!A)", None, {"NOT"}),
    "buf_8": ("(A)", None, {"BUF"}),
    "nand3_2": ("(!A) | (!B) | (!C)", None, {"NOT", "NAND"}),
    "a22oi_1": ("(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)", None,
                {"NOT", "NAND", "NOR", "AOI3", "OAI3", "AOI4"}),
    "mux2_4": ("(A0&!S) | (A1&S)", None, {"NOT", "BUF", "AND", "OR", "ANDNOT", "ORNOT", "MUX"}),
    "ebufn_2": ("(A)", "(TE_B)", {"BUF"}),
}


def check_truth_table(realisation, function_text, three_state_text):
    function = Function(function_text)
    disabled = Function(three_state_text) if three_state_text else None
    ports = GATES[realisation.gate].ports
    for vector in itertools.product((False, True), repeat=len(ports)):
        levels = dict(zip(ports, vector))
        values = {pin: source == "1" if source in ("0", "1") else levels[source]
                  for pin, source in realisation.connections}
        if disabled is not None:
            assert not disabled.evaluate(values), f"{realisation} leaves the output off"
        assert function.evaluate(values) == TRUTH[realisation.gate](*vector), \
            f"{realisation} differs from {realisation.gate} at {levels}"


@pytest.fixture(scope="module")
def six():
    return realise(read_library(LIBRARY))


@pytest.mark.parametrize("cell", list(SIX))
def test_six_functions(six, cell):
    function_text, three_state_text, expected = SIX[cell]
    name = PREFIX + cell
    output = next(output for output in six.library.outputs if output.cell == name)
    assert output.function.text == function_text
    assert (output.three_state.text if output.three_state else None) == three_state_text

    gates = six.by_output[(name, output.pin)]
    print(f"synth: {cell} {function_text} realises {', '.join(sorted(gates))}")
    assert gates == expected
    count = 0
    for gate in gates:
        for realisation in six.by_gate[gate]:
            if realisation.cell == name:
                check_truth_table(realisation, function_text, three_state_text)
                count += 1
    assert count >= len(gates)


def test_preferred_cells(six):
    picks = {gate: six.best(gate) for gate in ("NOT", "BUF", "NAND", "AOI4", "MUX")}
    for gate, pick in picks.items():
        print(f"synth: {gate} from {pick.cell} {pick.connections}")
    assert picks["NOT"].cell == PREFIX + "clkinv_4"
    assert picks["BUF"].cell == PREFIX + "buf_8"
    assert picks["NAND"].cell == PREFIX + "nand3_2" and picks["NAND"].ties == 1
    assert picks["AOI4"].cell == PREFIX + "a22oi_1" and picks["AOI4"].ties == 0
    assert picks["MUX"].cell == PREFIX + "mux2_4"
    assert six.complete


def test_nand_from_joined_inputs(six):
    joined = [realisation for realisation in six.by_gate["NAND"]
              if realisation.cell == PREFIX + "nand3_2" and realisation.joins == 1]
    assert joined
    for realisation in joined:
        check_truth_table(realisation, SIX["nand3_2"][0], None)


@pytest.mark.parametrize("order", ["library", "reversed"])
def test_pick_is_independent_of_order(order):
    library = read_library(CASES / "two_inverters.lib")
    outputs = library.outputs if order == "library" else list(reversed(library.outputs))
    realisations = realise(library, outputs)
    print(f"synth: {order} order, NOT from {realisations.best('NOT').cell}, "
          f"BUF from {realisations.best('BUF').cell}")
    assert realisations.best("NOT").cell == "inv_small"
    assert realisations.best("BUF").cell == "buf"


def test_techmap_text(six):
    text = techmap_text(six, six.gates)
    for gate in six.gates:
        assert f'(* techmap_celltype = "$_{gate}_" *)' in text
    assert f"{PREFIX}nand3_2 _TECHMAP_REPLACE_ (.A(1'b1), .B(A), .C(B), .Y(Y));" in text
    with pytest.raises(MappingError, match=r"no cell realises XOR"):
        techmap_text(six, {"XOR"})


@pytest.mark.parametrize("name", ["stuck.lib", "never_driven.lib"])
def test_function_without_gate(name):
    library = read_library(CASES / name)
    with pytest.raises(MappingError, match=r"realises no gate type") as error:
        realise(library)
    print(f"synth: {name}: {error.value}")


def test_linear_cell(tmp_path):
    realisations = realise(read_library(CASES / "xor3.lib"))
    assert realisations.gates == {"XOR", "XNOR", "NOT", "BUF"}
    assert not realisations.complete
    for gate in realisations.gates:
        for realisation in realisations.by_gate[gate]:
            check_truth_table(realisation, "(A^B^C)", None)
    with pytest.raises(MappingError, match=r"cannot realise adder4.*not a complete set") as error:
        map_design(CASES / "xor3.lib", CASES / "adder4.v", "adder4", tmp_path)
    print(f"synth: {error.value}")


def test_adder_on_subset(tmp_path):
    subset = tmp_path / "subset.lib"
    subset_file(LIBRARY, ["clkinv_4", "buf_8"], subset)
    with pytest.raises(MappingError, match=r"cannot realise adder4: the design needs") as error:
        map_design(subset, CASES / "adder4.v", "adder4", tmp_path / "adder4")
    print(f"synth: {error.value}")
    assert "not a complete set" in str(error.value)
    assert any(f"{gate} ($_{gate}_)" in str(error.value) for gate in ("XOR", "NAND", "AND", "OR"))

    result = map_design(subset, CASES / "invbuf.v", "invbuf", tmp_path / "invbuf")
    print(f"synth: {result.line()}")
    assert result.cells == {PREFIX + "clkinv_4": 1, PREFIX + "buf_8": 1}


def test_inverter_on_buffer_library(tmp_path):
    with pytest.raises(MappingError, match=r"needs NOT \(\$_NOT_\)"):
        map_design(CELLS / f"{PREFIX}ebufn_2.lib", CASES / "invbuf.v", "invbuf", tmp_path)


@pytest.mark.parametrize("name, error", [
    ("garbled.lib", LibertyError),
    ("bad_function.lib", MappingError),
    ("bad_pin.lib", MappingError),
    ("missing.lib", EclinkError),
])
def test_bad_library(tmp_path, name, error):
    with pytest.raises(error) as raised:
        map_design(CASES / name, CASES / "invbuf.v", "invbuf", tmp_path)
    print(f"synth: {name}: {raised.value}")
    with pytest.raises(MappingError, match=name):
        map_all([CASES / name], tmp_path / "all")


def test_missing_design(tmp_path):
    with pytest.raises(MappingError, match="does not exist"):
        map_design(LIBRARY, CASES / "missing.v", "missing", tmp_path)


def test_input_limit():
    library = read_library(CASES / "wide6.lib")
    assert len(library.outputs[0].inputs) == MAX_CELL_INPUTS
    assert realise(library).complete
    with pytest.raises(MappingError, match=rf"7 inputs, more than the {MAX_CELL_INPUTS}"):
        read_library(CASES / "wide7.lib")


def test_liberty_route(tmp_path):
    result = map_design(CASES / "abc_small.lib", CASES / "adder4.v", "adder4", tmp_path)
    print(f"synth: {result.line()}")
    assert result.route == "liberty"
    assert result.proof == "proven" and len(result.proofs) == 2
    assert set(result.cells) <= {"inv", "buf", "nand2", "tiehi", "tielo"}
    assert "-dont_use ebuf" in (tmp_path / "map.ys").read_text()


def test_two_cell_classes(tmp_path):
    # Exactly one class short of what ABC accepts
    library_path = tmp_path / "two_classes.lib"
    subset_file(CASES / "abc_small.lib", ["inv", "nand2", "tiehi", "tielo"], library_path)
    library = read_library(library_path)
    assert not abc_can_map(library, realise(library))
    full = read_library(CASES / "abc_small.lib")
    assert abc_can_map(full, realise(full))

    result = map_design(library_path, CASES / "adder4.v", "adder4", tmp_path / "auto")
    print(f"synth: {result.line()}")
    assert result.route == "gates" and result.proof == "proven"
    with pytest.raises(MappingError, match=r"yosys exited"):
        map_design(library_path, CASES / "adder4.v", "adder4", tmp_path / "forced", route="liberty")


def test_tie_cells(tmp_path):
    result = map_design(CASES / "tie_nand3.lib", CASES / "adder4.v", "adder4", tmp_path)
    print(f"synth: {result.line()}")
    assert result.route == "gates"
    assert result.constants == 0
    assert result.cells.get("tiehi", 0) > 0
    assert result.ties == "hilomap tie cells"


@pytest.mark.parametrize("order", ["library", "reversed"])
def test_tie_pick_is_independent_of_order(tmp_path, order):
    path = CASES / "tie_pair.lib"
    if order == "reversed":
        root = parse_file(path)
        cells = root.groups("cell")
        for cell in cells:
            root.remove(cell)
        for cell in reversed(cells):
            root.add(cell)
        path = tmp_path / "tie_pair_reversed.lib"
        path.write_text(write_text(root))
    library = read_library(path)
    print(f"synth: {order} order, ties {library.ties}")
    assert library.ties == {True: ("tiehi", "HI"), False: ("tielo", "LO")}


@pytest.mark.parametrize("readers", [("models",), ("liberty",)])
@pytest.mark.parametrize("cell, design, old, new", [
    ("nand3_2", "adder4", "1'h1", "1'h0"),
    ("ebufn_2", "buffer", ".TE_B(1'h0)", ".TE_B(1'h1)"),
])
def test_proof_covers_constants(tmp_path, cell, design, old, new, readers):
    library = CELLS / f"{PREFIX}{cell}.lib"
    result = map_design(library, CASES / f"{design}.v", design, tmp_path / "good")
    print(f"synth: {result.line()}")
    assert result.constants > 0 and result.ties == "constants on cell pins"
    text = result.netlist.read_text()
    assert old in text
    wrong = tmp_path / f"{design}_wrong.v"
    wrong.write_text(text.replace(old, new, 1))
    with pytest.raises(MappingError, match=r"proof did fail|model found: FAIL"):
        prove(library, CASES / f"{design}.v", design, wrong, tmp_path / "wrong", readers=readers)


def test_foreign_cell_fails(tmp_path):
    result = map_design(LIBRARY, CASES / "invbuf.v", "invbuf", tmp_path / "good")
    wrong = tmp_path / "invbuf_wrong.v"
    wrong.write_text(result.netlist.read_text().replace(f"{PREFIX}clkinv_4", f"{PREFIX}clkinv_9"))
    with pytest.raises(MappingError, match=r"interface check"):
        prove(LIBRARY, CASES / "invbuf.v", "invbuf", wrong, tmp_path / "wrong")


def test_map_all_picks_a_design(tmp_path):
    results, lines = map_all([CASES / "xor3.lib", CASES / "abc_small.lib"], tmp_path)
    print("\n".join(lines))
    assert [result.top for result in results] == ["invbuf", "adder4"]
    assert (tmp_path / "report.txt").read_text().splitlines() == lines

    with pytest.raises(MappingError, match=r"neither a complete set nor NOT or BUF"):
        map_all([CASES / "ties_only.lib"], tmp_path / "ties")
    with pytest.raises(MappingError, match=r"no library"):
        map_all([], tmp_path / "none")


def test_gate_table_matches_yosys(tmp_path):
    # Compare GATES with the tables above, then prove the tables against the Yosys cells
    lines = []
    for gate, spec in GATES.items():
        ports = spec.ports
        rows = []
        for vector in itertools.product((0, 1), repeat=len(ports)):
            assert spec.evaluate(tuple(map(bool, vector))) == TRUTH[gate](*map(bool, vector)), gate
            if TRUTH[gate](*map(bool, vector)):
                rows.append(" & ".join(f"{'' if level else '~'}{port}" for port, level in zip(ports, vector)))
        table = " | ".join(f"({row})" for row in rows) or "1'b0"
        header = ", ".join(f"input {port}" for port in ports)
        connections = ", ".join(f".{port}({port})" for port in ports)
        lines += [f"module gold_{gate} ({header}, output Y); assign Y = {table}; endmodule",
                  f"module gate_{gate} ({header}, output Y); \\$_{gate}_ g ({connections}, .Y(Y)); endmodule"]
    design = tmp_path / "gates.v"
    design.write_text("\n".join(lines) + "\n")
    script = [f"read_verilog -icells {design}"]
    for gate in GATES:
        script += [f"miter -equiv -flatten gold_{gate} gate_{gate} miter_{gate}",
                   f"sat -verify -prove trigger 0 miter_{gate}"]
    run = subprocess.run(["yosys", "-p", "; ".join(script)], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, TMPDIR="/tmp", TERM="dumb"))
    proofs = run.stdout.count("SAT proof finished - no model found: SUCCESS!")
    print(f"synth: {proofs} of {len(GATES)} gate types match Yosys")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr
    assert proofs == len(GATES)
