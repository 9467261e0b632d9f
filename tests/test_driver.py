# Driver resistance fit and its playback

import dataclasses
import math
from pathlib import Path

import numpy
import pytest
from click.testing import CliRunner

from eclink.cli import main
from eclink.kit import Corner, Kit
from eclink.liberty import LibertyError, parse_file, table_from_group
from eclink.link.driver import (EDGES, RESIDUAL_LIMIT, DriverError, DriverModel, coefficient, driver_model,
                                fit_loads, library_thresholds, playback_rdr, window)

ROOT = Path(__file__).parent.parent
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
CASES = Path(__file__).parent / "cases" / "driver"
FIT = CASES / "fit.lib"
CORNER = Corner.parse("tt_025C_1v80")

# Playback point on the buf_8 grid, where rise and fall differ by a quarter
PLAYBACK_SLEW = 0.0793701
PLAYBACK_LOAD = 0.232079
PLAYBACK_LIMIT = 0.05

RING_LOAD = 0.047
RING_ITERATIONS = 20


@pytest.fixture(scope="module")
def library():
    return parse_file(LIBRARY)


def transition_table(library, cell, edge):
    group = next(item for item in library.groups("cell") if item.name == cell)
    timing = group.group("pin", "Y").groups("timing")[0]
    return table_from_group(timing.group(f"{edge}_transition"), library)


def ring_slew(table, load):
    """Fixed point of s -> transition(s, load), starting at 0.1 ns."""
    slew = 0.1
    for _ in range(RING_ITERATIONS):
        following = table.lookup(slew, load)
        if abs(following - slew) < 1e-7:
            return following
        slew = following
    raise AssertionError(f"no fixed point of the transition at {load} pF within {RING_ITERATIONS} steps")


# Driver term against the table

def test_example_link_matches_table(library):
    for edge in EDGES:
        model = driver_model(library, "buf_8", "A:X", edge, 0.093, 0.1)
        term = model.delay_ns(0.093)
        print(f"driver: buf_8 A:X {edge} at 0.093 pF, 0.1 ns: Rdr {model.rdr_kohm:.4f} kohm, "
              f"Cdr {model.cdr_pf:.5f} pF, term {term:.5f} ns, table {model.table_ns:.5f} ns")
        assert model.edge == edge
        assert model.slews == (0.0793701, 0.15148855)
        assert model.loads == (0.05, 0.09551975, 0.1410395, 0.232079)
        assert term == pytest.approx(model.table_ns, rel=0.01)


def test_ring_slew_point_matches_table(library):
    for edge in EDGES:
        slew = ring_slew(transition_table(library, "sky130_fd_sc_hd__clkinv_4", edge), RING_LOAD)
        model = driver_model(library, "clkinv_4", "A:Y", edge, RING_LOAD, slew)
        term = model.delay_ns(RING_LOAD)
        print(f"driver: clkinv_4 A:Y {edge} ring slew {slew:.5f} ns at {RING_LOAD} pF: "
              f"term {term:.5f} ns, table {model.table_ns:.5f} ns")
        assert 0.05 < slew < 0.15
        assert term == pytest.approx(model.table_ns, rel=0.01)


def test_coefficient_is_ln2():
    print("driver: a from the lumped step response")
    assert coefficient() == pytest.approx(numpy.log(2), rel=1e-9)


# Window and residual limit

def test_residual_just_inside_is_accepted():
    print("driver: a 4.98% window is accepted")
    model = driver_model(FIT, "bend_1", "A:Y", "rise", 0.02, 0.05)
    assert 0.049 < model.residual <= RESIDUAL_LIMIT
    assert model.loads == (0.01, 0.02, 0.04)


def test_residual_just_past_is_refused():
    print("driver: a 5.02% window is refused")
    with pytest.raises(DriverError, match=r"bend_1 A:Y fall at slew 0\.2 ns: the fit over loads 0\.01, 0\.02, 0\.04 pF .*5\.0%"):
        driver_model(FIT, "bend_1", "A:Y", "fall", 0.02, 0.2)

    # A slew between an accepted and a refused row is refused too
    with pytest.raises(DriverError, match="slew 0.2 ns"):
        driver_model(FIT, "bend_1", "A:Y", "fall", 0.02, 0.1)
    assert driver_model(FIT, "bend_1", "A:Y", "fall", 0.02, 0.05).residual == pytest.approx(0.02, abs=1e-4)


def test_worst_row_in_either_order():
    print("driver: the worse of two slew rows is reported, first row or second")
    first = driver_model(FIT, "bend_1", "A:Y", "rise", 0.02, 0.1)
    second = driver_model(FIT, "bend_1", "A:Y", "rise", 0.02, 0.3)
    assert first.residual == pytest.approx(0.0498, abs=1e-4)
    assert second.residual == pytest.approx(0.045, abs=1e-4)


def test_fit_matches_weighted_least_squares():
    loads = [0.01, 0.02, 0.04, 0.08, 0.16]
    straight = [0.7 * (0.03 + load) for load in loads]
    for outlier in (0, 4):
        print(f"driver: least squares in relative error, outlier at load {loads[outlier]}")
        delays = list(straight)
        delays[outlier] *= 1.1
        rdr, cdr, residual = fit_loads(loads, delays)

        # Solve the same problem with numpy
        matrix = numpy.array([[load / delay, 1.0 / delay] for load, delay in zip(loads, delays)])
        (slope, intercept), *_ = numpy.linalg.lstsq(matrix, numpy.ones(len(loads)), rcond=None)
        errors = numpy.abs(matrix @ numpy.array([slope, intercept]) - 1.0)
        assert rdr == pytest.approx(slope / numpy.log(2), rel=1e-9)
        assert cdr == pytest.approx(intercept / slope, rel=1e-9)
        assert residual == pytest.approx(errors.max(), rel=1e-9)
        assert int(errors.argmax()) == outlier


def test_window_takes_loads_within_a_factor_of_three(library):
    print("driver: windows on the buf_8 grid")
    loads = [0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5]
    assert [loads[index] for index in window(loads, 0.093)] == [0.05, 0.09551975, 0.1410395, 0.232079]
    assert [loads[index] for index in window(loads, 0.0005)] == loads[:3]
    assert [loads[index] for index in window(loads, 5)] == loads[-3:]


def test_window_bounds_are_a_factor_of_three():
    print("driver: loads at C/3 and 3C are kept, one just past 3C is not")
    assert window([0.3, 0.6, 0.9, 1.8, 2.7, 2.8], 0.9) == [0, 1, 2, 3, 4]
    assert window([0.29, 0.6, 0.9, 1.8, 2.71], 0.9) == [1, 2, 3]
    with pytest.raises(DriverError, match="needs 3 values"):
        window([0.1, 0.2], 0.15)


def test_window_widens_to_the_nearer_side():
    print("driver: widening picks the nearer grid load, below or above")
    assert window([0.1, 1.0, 1.2, 30.0], 1.0) == [0, 1, 2]
    assert window([0.01, 0.9, 1.0, 5.0], 1.0) == [1, 2, 3]


# Edges and slew interpolation

def test_rise_and_fall_kept_apart():
    for arc, rise, fall in (("A:Y", (1.0, 0.01), (2.0, 0.005)), ("B:Y", (2.0, 0.005), (1.0, 0.01))):
        print(f"driver: split_2 {arc} rise {rise[0]} kohm, fall {fall[0]} kohm")
        for edge, (rdr, cdr) in (("rise", rise), ("fall", fall)):
            model = driver_model(FIT, "split_2", arc, edge, 0.02, 0.05)
            assert model.rdr_kohm == pytest.approx(rdr, rel=1e-3)
            assert model.cdr_pf == pytest.approx(cdr, rel=1e-2)


def test_interpolation_between_slew_rows():
    print("driver: Rdr and Cdr a third of the way from 0.05 ns to 0.2 ns")
    rise = driver_model(FIT, "split_2", "A:Y", "rise", 0.03, 0.1)
    fall = driver_model(FIT, "split_2", "A:Y", "fall", 0.03, 0.1)
    assert rise.slews == (0.05, 0.2)
    assert rise.rdr_kohm == pytest.approx(1.0 + 0.5 / 3, rel=1e-3)
    assert rise.cdr_pf == pytest.approx(0.01 + 0.01 / 3, rel=1e-2)
    assert fall.rdr_kohm == pytest.approx(2.0 + 1.0 / 3, rel=1e-3)
    assert fall.cdr_pf == pytest.approx(0.005 + 0.005 / 3, rel=1e-2)

    # The table blends delays while the model blends Rdr and Cdr
    assert rise.delay_ns(0.03) == pytest.approx(numpy.log(2) * rise.rdr_kohm * (rise.cdr_pf + 0.03), rel=1e-9)
    first, second = (0.020794 + 0.034657) / 2, (0.041589 + 0.062383) / 2
    assert rise.table_ns == pytest.approx((2 * first + second) / 3, rel=1e-9)


def test_grid_ends_are_inside():
    print("driver: slew and load at the ends of the split_2 grid")
    model = driver_model(FIT, "split_2", "A:Y", "rise", 0.04, 0.2)
    assert model.slews == (0.2,)
    assert model.rdr_kohm == pytest.approx(1.5, rel=1e-3)
    assert driver_model(FIT, "split_2", "A:Y", "rise", 0.01, 0.05).rdr_kohm == pytest.approx(1.0, rel=1e-3)


def test_slew_and_load_outside_the_grid_fail(library):
    for slew, load in ((0.04, 0.02), (0.25, 0.02), (0.1, 0.005), (0.1, 0.05)):
        print(f"driver: slew {slew} ns, load {load} pF outside the split_2 grid")
        with pytest.raises(DriverError, match="outside the grid"):
            driver_model(FIT, "split_2", "A:Y", "rise", load, slew)
    with pytest.raises(DriverError, match="load 6 pF is outside"):
        driver_model(library, "buf_8", "A:X", "fall", 6, 0.1)
    with pytest.raises(DriverError, match="slew 0.005 ns is outside"):
        driver_model(library, "buf_8", "A:X", "fall", 0.1, 0.005)


# Missing and garbled input

def test_unknown_cell_and_arc_fail(library):
    print("driver: unknown cell, arc and edge, and a three-state arc")
    with pytest.raises(DriverError, match="cell nocell is not in the library"):
        driver_model(library, "nocell", "A:X", "rise", 0.093, 0.1)
    with pytest.raises(DriverError, match="no arc B:X"):
        driver_model(library, "buf_8", "B:X", "rise", 0.093, 0.1)
    with pytest.raises(DriverError, match="no output pin Q"):
        driver_model(library, "buf_8", "A:Q", "rise", 0.093, 0.1)
    with pytest.raises(DriverError, match="RELATED:PIN"):
        driver_model(library, "buf_8", "AX", "rise", 0.093, 0.1)
    with pytest.raises(DriverError, match="TE_B:Z is not a driver arc"):
        driver_model(library, "ebufn_2", "TE_B:Z", "rise", 0.01, 0.1)
    with pytest.raises(DriverError, match="neither rise nor fall"):
        driver_model(library, "buf_8", "A:X", "up", 0.093, 0.1)
    assert driver_model(library, "ebufn_2", "A:Z", "rise", 0.01, 0.1).rdr_kohm > 0


def test_garbled_and_missing_library_fail(tmp_path):
    print("driver: garbled and missing libraries")
    with pytest.raises(LibertyError, match=r"garbled\.lib:13:"):
        driver_model(CASES / "garbled.lib", "buf_8", "A:X", "rise", 0.1, 0.1)
    with pytest.raises(DriverError, match="cannot read"):
        driver_model(tmp_path / "none.lib", "buf_8", "A:X", "rise", 0.1, 0.1)


# Playback

def test_playback_matches_table(library, tmp_path):
    kit = Kit()
    thresholds = library_thresholds(library)
    assert thresholds.slew_span("rise") == pytest.approx(0.6)
    models = {edge: driver_model(library, "buf_8", "A:X", edge, PLAYBACK_LOAD, PLAYBACK_SLEW) for edge in EDGES}
    played = {}
    for edge, model in models.items():
        played[edge] = playback_rdr(model, PLAYBACK_LOAD, PLAYBACK_SLEW, thresholds, kit, CORNER, tmp_path / edge)
        error = played[edge] / model.table_ns - 1
        print(f"driver: playback {edge} {played[edge]:.5f} ns, table {model.table_ns:.5f} ns, {error:+.2%}")
        assert abs(error) <= PLAYBACK_LIMIT

    # Doubled Rdr must fall outside the limit
    for edge, model in models.items():
        doubled = dataclasses.replace(model, rdr_kohm=2 * model.rdr_kohm)
        delay = playback_rdr(doubled, PLAYBACK_LOAD, PLAYBACK_SLEW, thresholds, kit, CORNER, tmp_path / f"{edge}_doubled")
        error = delay / model.table_ns - 1
        print(f"driver: playback {edge} with Rdr doubled {error:+.2%}")
        assert abs(error) > PLAYBACK_LIMIT

    # Each edge's playback against the other edge's table must too
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        error = played[edge] / models[other].table_ns - 1
        print(f"driver: {edge} playback against the {other} table {error:+.2%}")
        assert abs(error) > PLAYBACK_LIMIT


def test_playback_deck_title(library, tmp_path):
    print("driver: playback deck text")
    model = driver_model(library, "buf_8", "A:X", "fall", PLAYBACK_LOAD, PLAYBACK_SLEW)
    playback_rdr(model, PLAYBACK_LOAD, PLAYBACK_SLEW, library_thresholds(library), Kit(), CORNER, tmp_path)
    deck = (tmp_path / "rdr_playback.sp").read_text()
    assert deck.startswith("* eclink Rdr playback")
    assert "targ v(out) val=0.9 fall=1" in deck
    assert f"rdr in out {model.rdr_kohm * 1e3:.9g}" in deck


def test_playback_at_large_rc(library, tmp_path):
    print("driver: playback of 2 kohm into 0.25 pF Cdr plus 1.75 pF against ln2 Rdr (Cdr + C)")
    model = DriverModel(rdr_kohm=2.0, cdr_pf=0.25, residual=0.0, loads=(), slews=(), edge="fall",
                        cell="large_rc", arc="A:Y")
    delay = playback_rdr(model, 1.75, 0.1, library_thresholds(library), Kit(), CORNER, tmp_path)

    # ln2 * 2 kohm * 2 pF = 2.7726 ns; the 0.17 ns ramp adds T^2 / (24 R C), under 0.3 ps
    expected = math.log(2) * 2.0 * 2.0
    print(f"driver: played {delay:.5f} ns, hand calculation {expected:.5f} ns")
    assert delay == pytest.approx(expected, rel=2e-3)


# Command line

def test_cli_full_table():
    print("driver: eclink driver buf_8 A:X")
    result = CliRunner().invoke(main, ["driver", str(LIBRARY), "--cell", "buf_8", "--arc", "A:X"])
    assert result.exit_code == 0, result.output
    assert "Rdr (kohm)" in result.output and "Cdr (pF)" in result.output and "residual (%)" in result.output
    assert "rise (cell_rise)" in result.output and "fall (cell_fall)" in result.output
    rows = [line for line in result.output.splitlines() if line[:10].strip().replace(".", "").isdigit()]
    assert len(rows) == 2 * 13 * 11
    assert "0 windows refused" in result.output


def test_cli_marks_refused_windows():
    print("driver: eclink driver clkinv_4 A:Y marks the 1.5 ns windows")
    result = CliRunner().invoke(main, ["driver", str(LIBRARY), "--cell", "clkinv_4", "--arc", "A:Y"])
    assert result.exit_code == 0, result.output
    refused = [line for line in result.output.splitlines() if line.endswith("refused") and "windows" not in line]
    assert refused and all(line.split()[0] == "1.5" for line in refused)
    assert f"{len(refused)} windows refused" in result.output


def test_cli_one_point():
    print("driver: eclink driver buf_8 A:X --load 93f --slew 100p")
    result = CliRunner().invoke(main, ["driver", str(LIBRARY), "--cell", "buf_8", "--arc", "A:X",
                                       "--load", "93f", "--slew", "100p"])
    assert result.exit_code == 0, result.output
    lines = result.output.splitlines()
    assert "load 0.093 pF, slew 0.1 ns" in lines[0]
    for edge, line in zip(EDGES, lines[2:]):
        words = line.split()
        assert words[0] == edge
        assert abs(float(words[-1])) < 1.0


def test_cli_errors():
    for arguments, message in (
        (["--cell", "nocell", "--arc", "A:X"], "cell nocell"),
        (["--cell", "buf_8", "--arc", "A:X", "--slew", "0.1"], "--slew needs --load"),
        (["--cell", "buf_8", "--arc", "A:X", "--load", "6"], "outside the grid"),
    ):
        print(f"driver: eclink driver {' '.join(arguments)} fails")
        result = CliRunner().invoke(main, ["driver", str(LIBRARY), *arguments])
        assert result.exit_code == 1
        assert message in result.output
    result = CliRunner().invoke(main, ["driver", str(CASES / "garbled.lib"), "--cell", "buf_8", "--arc", "A:X"])
    assert result.exit_code == 1 and "garbled.lib:13:" in result.output
