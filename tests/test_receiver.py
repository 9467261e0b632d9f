# Two-piece receiver capacitance

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from eclink.char.arcs import Arc, SideState, combinational_arcs, three_state_arcs
from eclink.char.receiver import KINDS, ReceiverError, capacitance_state, charge_capacitances
from eclink.char.thresholds import Thresholds
from eclink.char.writer import receiver_group
from eclink.errors import EclinkError
from eclink.liberty import parse_file, parse_text, table_from_group, write_text
from eclink.link.evaluate import EvaluateError, Receiver

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests" / "cases" / "receiver" / "small.lib"
VDD = 1.8

SLEWS = (0.01, 0.05, 0.2, 0.8)
LOADS = (0.0005, 0.002, 0.008, 0.03, 0.1)

# First part of the rise in pF; the other kinds add an offset of their own
BASE = (
    (0.002100, 0.002200, 0.002400, 0.002700, 0.003100),
    (0.002300, 0.002450, 0.002650, 0.003000, 0.003400),
    (0.002500, 0.002700, 0.002950, 0.003300, 0.003800),
    (0.002800, 0.003000, 0.003300, 0.003700, 0.004250),
)
OFFSETS = {
    "receiver_capacitance1_rise": 0.0,
    "receiver_capacitance1_fall": 0.0002,
    "receiver_capacitance2_rise": 0.0005,
    "receiver_capacitance2_fall": 0.0009,
}


def thresholds(rise=50.0, fall=50.0, lower=(20.0, 20.0), upper=(80.0, 80.0)):
    return Thresholds(rise, fall, 50.0, 50.0, lower[0], lower[1], upper[0], upper[1], 1.0)


def kind_values(kind):
    return {(slew, load): BASE[row][column] + OFFSETS[kind]
            for row, slew in enumerate(SLEWS) for column, load in enumerate(LOADS)}


# Charge over swing

def test_charge_capacitances_by_hand():
    print("receiver: 9e-15 C over 0.9 V is 10 fF; the second part ends at the far slew threshold, 0.54 V on")
    charges = {"q1r": 9e-15, "q2r": 6.48e-15, "q1f": -9.9e-15, "q2f": -7.02e-15, "s1": 1.8, "s2": 0.0}
    values = charge_capacitances(charges, thresholds(), VDD, "hand")
    expected = {
        "receiver_capacitance1_rise": 0.010,
        "receiver_capacitance2_rise": 0.012,
        "receiver_capacitance1_fall": 0.011,
        "receiver_capacitance2_fall": 0.013,
    }
    assert set(values) == set(KINDS)
    for kind, value in expected.items():
        print(f"receiver: {kind} {values[kind]:.6f} pF")
        assert values[kind] == pytest.approx(value, rel=1e-12)


def test_charge_capacitances_unequal_thresholds():
    print("receiver: rise threshold 40% to 90%, fall 60% to 10%: windows of 0.72 V, then 0.90 V")
    charges = {"q1r": 7.2e-15, "q2r": 18e-15, "q1f": -14.4e-15, "q2f": -27e-15}
    levels = thresholds(rise=40.0, fall=60.0, lower=(20.0, 10.0), upper=(90.0, 80.0))
    values = charge_capacitances(charges, levels, VDD, "hand")

    # Check each part over its own window
    assert values["receiver_capacitance1_rise"] == pytest.approx(0.010, rel=1e-12)
    assert values["receiver_capacitance2_rise"] == pytest.approx(0.020, rel=1e-12)
    assert values["receiver_capacitance1_fall"] == pytest.approx(0.020, rel=1e-12)
    assert values["receiver_capacitance2_fall"] == pytest.approx(0.030, rel=1e-12)


def test_charge_capacitances_rise_and_fall_not_swapped():
    print("receiver: unequal rise and fall charges land in their own kinds, both orders")
    for small, large in ((10e-15, 20e-15), (20e-15, 10e-15)):
        charges = {"q1r": small * 0.9, "q2r": small * 0.54, "q1f": -large * 0.9, "q2f": -large * 0.54}
        values = charge_capacitances(charges, thresholds(), VDD, "hand")
        for number in (1, 2):
            assert values[f"receiver_capacitance{number}_rise"] == pytest.approx(small * 1e12, rel=1e-12)
            assert values[f"receiver_capacitance{number}_fall"] == pytest.approx(large * 1e12, rel=1e-12)

    # Check that part 1 and part 2 are not swapped either
    charges = {"q1r": 9e-15, "q2r": 21.6e-15, "q1f": -27e-15, "q2f": -32.4e-15}
    values = charge_capacitances(charges, thresholds(), VDD, "hand")
    assert [round(values[kind], 9) for kind in KINDS] == [0.01, 0.03, 0.04, 0.06]


@pytest.mark.parametrize("key", ["q1r", "q2r", "q1f", "q2f"])
@pytest.mark.parametrize("fault", ["wrong sign", "zero", "not a number", "infinite"])
def test_charge_capacitances_bad_charge_fails(key, fault):
    print(f"receiver: {fault} charge in {key} must fail")
    charges = {"q1r": 9e-15, "q2r": 9e-15, "q1f": -9e-15, "q2f": -9e-15}
    sign = 1.0 if key.endswith("r") else -1.0
    charges[key] = {"wrong sign": -sign * 9e-15, "zero": 0.0, "not a number": math.nan,
                    "infinite": sign * math.inf}[fault]
    kind = f"receiver_capacitance{key[1]}_{'rise' if key.endswith('r') else 'fall'}"
    with pytest.raises(ReceiverError, match=f"where: {kind} is"):
        charge_capacitances(charges, thresholds(), VDD, "where")


def test_charge_capacitances_smallest_charge_passes():
    print("receiver: a charge of 1e-21 C of the right sign is a capacitance")
    charges = {"q1r": 1e-21, "q2r": 1e-21, "q1f": -1e-21, "q2f": -1e-21}
    values = charge_capacitances(charges, thresholds(), VDD, "hand")
    assert all(value > 0 for value in values.values())


# State of the other inputs

def test_capacitance_state_takes_first_combinational_arc():
    print("receiver: a22oi_1 A1 takes the first state of its first arc")
    inputs = ["A1", "A2", "B1", "B2"]
    arcs = combinational_arcs("(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)", "Y", inputs)
    assert capacitance_state(arcs, "A1", inputs) == {"A2": True, "B1": False, "B2": False}
    assert capacitance_state(arcs, "B2", inputs) == {"A1": False, "A2": False, "B1": True}


def test_capacitance_state_skips_other_arcs():
    print("receiver: arcs of other pins and three-state arcs are passed over")
    arcs = [
        Arc("B", "Y", [SideState({"A": True}, positive=True)]),
        Arc("A", "Y", [SideState({"B": True}, positive=True)], timing_type="three_state_enable"),
        Arc("A", "Y", [SideState({"B": True}, positive=False), SideState({"B": False}, positive=True)]),
        Arc("A", "Z", [SideState({"B": False}, positive=True)]),
    ]
    state = capacitance_state(arcs, "A", ["A", "B"])
    assert state == {"B": True}

    # Check that the result is a copy of the arc's state
    state["B"] = False
    assert arcs[2].states[0].values == {"B": True}


def test_capacitance_state_of_a_control_pin():
    print("receiver: ebufn_2 TE_B has no combinational arc, so every other input is low")
    inputs = ["A", "TE_B"]
    arcs = three_state_arcs("(A)", "(TE_B)", "Z", inputs)
    assert capacitance_state(arcs, "TE_B", inputs) == {"A": False}
    assert capacitance_state(arcs, "A", inputs) == {"TE_B": False}

    # Check a control arc whose first state is high is not taken
    arcs = [Arc("EN", "Z", [SideState({"A": True, "B": True}, positive=True)], timing_type="three_state_enable")]
    assert capacitance_state(arcs, "EN", ["A", "EN", "B"]) == {"A": False, "B": False}


# Lookups of the receiver

@pytest.fixture(scope="module")
def receiver():
    return Receiver(SMALL, "small_inv", "A")


def test_receiver_on_grid_points(receiver):
    print("receiver: every grid point of every kind gives its table value")
    for kind in KINDS:
        number, edge = int(kind[len("receiver_capacitance")]), kind.rsplit("_", 1)[1]
        for (slew, load), value in kind_values(kind).items():
            assert receiver.part(number, edge, slew, load) == pytest.approx(value * 1e-12, rel=1e-12)


# Values worked by hand from BASE and OFFSETS
HAND = [
    ("off both axes", 0.02, 0.0065, 0.0024125),
    ("off the slew axis", 0.02, 0.008, 0.0024625),
    ("off the load axis", 0.2, 0.0065, 0.0028875),
    ("last interval of both", 0.65, 0.0475, 0.003734375),
    ("corner", 0.8, 0.1, 0.004250),
    ("first corner", 0.01, 0.0005, 0.002100),
]


@pytest.mark.parametrize("name, slew, load, base", HAND, ids=[row[0] for row in HAND])
def test_receiver_off_grid_by_hand(receiver, name, slew, load, base):
    print(f"receiver: {name}, slew {slew} ns, load {load} pF")
    for kind, offset in OFFSETS.items():
        number, edge = int(kind[len("receiver_capacitance")]), kind.rsplit("_", 1)[1]
        value = receiver.part(number, edge, slew, load)
        print(f"receiver: {kind} {value * 1e15:.6f} fF")
        assert value == pytest.approx((base + offset) * 1e-12, rel=1e-9)


def test_receiver_open_load(receiver):
    print("receiver: the open load is the first index load, 0.0005 pF")
    assert receiver.open_load() == 0.0005

    # Check that a missing load takes it: slew 0.02 ns is a quarter of the first interval
    assert receiver.part(1, "rise", 0.02) == pytest.approx(0.00215e-12, rel=1e-9)
    assert receiver.part(2, "fall", 0.02) == pytest.approx(0.00305e-12, rel=1e-9)
    assert receiver.part(1, "rise", 0.02) == receiver.part(1, "rise", 0.02, 0.0005)


def test_receiver_swing_is_the_mean_at_half_swing(receiver):
    print("receiver: at 50% thresholds the swing capacitance is the mean of the parts")
    assert receiver.swing("rise", 0.02, 0.0065) == pytest.approx(0.0026625e-12, rel=1e-9)
    assert receiver.swing("fall", 0.02, 0.0065) == pytest.approx(0.0029625e-12, rel=1e-9)
    for slew, load in ((0.01, 0.0005), (0.65, 0.0475)):
        for edge in ("rise", "fall"):
            mean = (receiver.part(1, edge, slew, load) + receiver.part(2, edge, slew, load)) / 2
            assert receiver.swing(edge, slew, load) == pytest.approx(mean, rel=1e-12)


def test_receiver_swing_weights_each_part_by_its_share():
    print("receiver: rise threshold 40%, fall 40%: rise 0.4 and 0.6, fall 0.6 and 0.4")
    library = parse_file(SMALL)
    library.set_attr("input_threshold_pct_rise", "40.000000000")
    library.set_attr("input_threshold_pct_fall", "40.000000000")
    receiver = Receiver(library, "small_inv", "A")
    assert receiver.swing("rise", 0.02, 0.0065) == pytest.approx(0.0027125e-12, rel=1e-9)
    assert receiver.swing("fall", 0.02, 0.0065) == pytest.approx(0.0028925e-12, rel=1e-9)


@pytest.mark.parametrize("slew, load", [
    (0.8, 0.1), (0.01, 0.0005),
])
def test_receiver_index_limits_pass(receiver, slew, load):
    print(f"receiver: slew {slew} ns and load {load} pF lie on the index ends")
    assert receiver.part(2, "rise", slew, load) > 0


@pytest.mark.parametrize("slew, load, axis", [
    (0.800001, 0.01, "index_1"), (0.009999, 0.01, "index_1"), (1.2, 0.01, "index_1"),
    (0.1, 0.100001, "index_2"), (0.1, 0.000499, "index_2"),
])
def test_receiver_outside_the_index_fails(receiver, slew, load, axis):
    print(f"receiver: slew {slew} ns, load {load} pF lies outside {axis} and must fail")
    for edge in ("rise", "fall"):
        with pytest.raises(EvaluateError, match=rf"receiver pin small_inv:A: .*{axis} = .* outside the index range"):
            receiver.part(1, edge, slew, load)


# Faulty libraries

def model_edit(change):
    def edit(text):
        library = parse_text(text)
        change(library.group("cell", "small_inv").group("pin", "A"))
        return write_text(library)
    return edit


def remove_kind(pin):
    group = pin.group("receiver_capacitance")
    group.remove(group.group("receiver_capacitance2_fall"))


def remove_group(pin):
    pin.remove(pin.group("receiver_capacitance"))


def double_group(pin):
    pin.add(parse_text(write_text(pin.group("receiver_capacitance"))))


def text_edit(old, new):
    def edit(text):
        assert text.count(old) == 1, f"{old!r} is not once in the case"
        return text.replace(old, new)
    return edit


FIRST_ROW = '"0.002100, 0.002200, 0.002400, 0.002700, 0.003100"'
LAST_CORNER = "0.004200, 0.004750"
TEMPLATE_VARIABLES = (
    'variable_1 : "input_net_transition" ;\n'
    '        variable_2 : "total_output_net_capacitance" ;'
)

FAULTS = [
    ("missing kind", model_edit(remove_kind), "has no receiver_capacitance2_fall table"),
    ("missing group", model_edit(remove_group), "has 0 receiver_capacitance groups, not one"),
    ("two groups", model_edit(double_group), "has 2 receiver_capacitance groups, not one"),
    ("short row", text_edit(FIRST_ROW, '"0.002100, 0.002200, 0.002400, 0.002700"'),
     "receiver_capacitance1_rise: .*values must be 4 rows of 5"),
    ("long row", text_edit(FIRST_ROW, '"0.002100, 0.002200, 0.002400, 0.002700, 0.003100, 0.003500"'),
     "receiver_capacitance1_rise: .*values must be 4 rows of 5"),
    ("other variables", text_edit(TEMPLATE_VARIABLES, TEMPLATE_VARIABLES.replace(
        "total_output_net_capacitance", "related_pin_transition")),
     "receiver_capacitance1_rise: template del_1_4_5 is not indexed by input slew, then output load"),
    ("swapped variables", text_edit(TEMPLATE_VARIABLES, (
        'variable_1 : "total_output_net_capacitance" ;\n'
        '        variable_2 : "input_net_transition" ;')),
     "template del_1_4_5 is not indexed by input slew, then output load"),
    ("missing template", text_edit('lu_table_template ("del_1_4_5")', 'lu_table_template ("del_1_4_6")'),
     "the library has no template del_1_4_5"),
    ("negative value", text_edit(LAST_CORNER, "0.004200, -0.004750"),
     "receiver_capacitance2_rise: not a table of positive capacitances"),
    ("zero value", text_edit(LAST_CORNER, "0.004200, 0.000000"),
     "receiver_capacitance2_rise: not a table of positive capacitances"),
    ("index out of order", text_edit(
        'receiver_capacitance1_fall ("del_1_4_5") {\n'
        '                    index_1("0.01, 0.05, 0.2, 0.8")',
        'receiver_capacitance1_fall ("del_1_4_5") {\n'
        '                    index_1("0.01, 0.2, 0.05, 0.8")'),
     "receiver_capacitance1_fall: .*index_1 is not strictly increasing"),
]


@pytest.mark.parametrize("name, edit, message", FAULTS, ids=[row[0] for row in FAULTS])
def test_faulty_receiver_fails(tmp_path, name, edit, message):
    print(f"receiver: {name} must fail")
    path = tmp_path / "faulty.lib"
    path.write_text(edit(SMALL.read_text()))
    with pytest.raises(EvaluateError, match=rf"receiver pin small_inv:A.*{message}"):
        Receiver(path, "small_inv", "A")


def test_smallest_value_passes(tmp_path):
    print("receiver: a value of 0.000001 pF is positive and passes")
    path = tmp_path / "small_value.lib"
    path.write_text(text_edit(LAST_CORNER, "0.004200, 0.000001")(SMALL.read_text()))
    receiver = Receiver(path, "small_inv", "A")
    assert receiver.part(2, "rise", 0.8, 0.1) == pytest.approx(1e-18)


def test_garbled_number_fails(tmp_path):
    print("receiver: a word among the values must fail with the file and line")
    path = tmp_path / "garbled.lib"
    path.write_text(text_edit(LAST_CORNER, "0.004200, O.004750")(SMALL.read_text()))
    with pytest.raises(EclinkError, match="garbled.lib:"):
        Receiver(path, "small_inv", "A")


@pytest.mark.parametrize("cell, pin, message", [
    ("nosuch", "A", "receiver cell nosuch is not in the library"),
    ("small_inv", "B", "receiver small_inv has no pin B"),
    ("small_inv", "Y", "receiver pin small_inv:Y is not an input"),
])
def test_wrong_pin_fails(cell, pin, message):
    print(f"receiver: {cell}:{pin} must fail")
    with pytest.raises(EvaluateError, match=message):
        Receiver(SMALL, cell, pin)


# Written group

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The small library with its group rebuilt by receiver_group."""
    library = parse_file(SMALL)
    pin = library.group("cell", "small_inv").group("pin", "A")
    pin.remove(pin.group("receiver_capacitance"))
    pin.add(receiver_group(list(SLEWS), list(LOADS), {kind: kind_values(kind) for kind in KINDS}))
    path = tmp_path_factory.mktemp("receiver") / "written.lib"
    path.write_text(write_text(library))
    return path


def test_written_group_round_trips(written):
    print("receiver: the written group is the case to the byte and reads back unchanged")
    text = written.read_text()
    assert text == SMALL.read_text()
    assert write_text(parse_file(written)) == text

    # Check the order of the kinds and their template
    group = parse_file(written).group("cell", "small_inv").group("pin", "A").group("receiver_capacitance")
    assert [table.kind for table in group.groups()] == list(KINDS)
    assert {table.name for table in group.groups()} == {"del_1_4_5"}


def test_written_group_reads_alike_in_liberty_parser(written):
    from liberty.parser import parse_liberty

    print("receiver: liberty-parser reads the same numbers as eclink")
    own = parse_file(written)
    group = own.group("cell", "small_inv").group("pin", "A").group("receiver_capacitance")
    other = parse_liberty(written.read_text())
    cells = [cell for cell in other.get_groups("cell") if str(cell.args[0]).strip('"') == "small_inv"]
    pins = [pin for pin in cells[0].get_groups("pin") if str(pin.args[0]).strip('"') == "A"]
    groups = pins[0].get_groups("receiver_capacitance")
    assert len(groups) == 1
    for kind in KINDS:
        table = table_from_group(group.group(kind), own)
        tables = groups[0].get_groups(kind)
        assert len(tables) == 1, f"liberty-parser finds {len(tables)} {kind} tables"
        assert [float(value) for value in tables[0].get_array("index_1").flatten()] == table.index_1
        assert [float(value) for value in tables[0].get_array("index_2").flatten()] == table.index_2
        assert [[float(value) for value in row] for row in tables[0].get_array("values")] == table.values
        print(f"receiver: {kind} agrees on {len(table.index_1)} by {len(table.index_2)} values")


def test_written_group_reads_alike_in_receiver(written, receiver):
    print("receiver: the written library gives the case's lookups")
    again = Receiver(written, "small_inv", "A")
    for _, slew, load, _ in HAND:
        for kind in KINDS:
            number, edge = int(kind[len("receiver_capacitance")]), kind.rsplit("_", 1)[1]
            assert again.part(number, edge, slew, load) == receiver.part(number, edge, slew, load)


def test_written_group_needs_every_kind():
    print("receiver: receiver_group without a kind must fail")
    values = {kind: kind_values(kind) for kind in KINDS[:3]}
    with pytest.raises(KeyError):
        receiver_group(list(SLEWS), list(LOADS), values)


def test_opensta_reads_the_small_library(tmp_path):
    print("receiver: OpenSTA reads the small library with no warning and no error")
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    script = tmp_path / "script.tcl"
    script.write_text(
        f"read_liberty {SMALL}\n"
        'puts "receiver read [llength [get_lib_cells */*]] cells"\n'
    )
    result = subprocess.run(
        [sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120,
    )
    print(result.stdout.strip())
    problems = [line for line in result.stdout.splitlines() if "Warning" in line or "Error" in line]
    assert result.returncode == 0, result.stdout
    assert not problems, "\n".join(problems)
    assert "receiver read 1 cells" in result.stdout
