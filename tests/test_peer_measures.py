# Peer measure reader

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "peer"))

from measures import MeasureError, read_measures  # noqa: E402

# Printed by ngspice 44.2 through PySpice 1.5 for a 1 kohm, 1 pF RC driven by a 1 ns ramp, with two cards
TWO_MEASURES = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Initial Transient Solution
--------------------------
Node                                   Voltage
----                                   -------
vin                                          0
vout                                         0
vin#branch                                   0
Reference value :  0.00000e+00
No. of Data Rows : 329
Note: Autostop after 3.155000e-09 s, all measurement conditions are fulfilled.
Measurements for Transient Analysis
prop_in_out         =  7.344776e-10 targ=  2.234478e-09 trig=  1.500000e-09
trans_out           =  1.444012e-09 targ=  3.150770e-09 trig=  1.706759e-09
""".splitlines()

# The same run with a third card whose trigger never comes, as ngspice prints it on standard error
FAILED_STDERR = """\
out of interval
.meas tran trans_bad trig v(vout) val=0.36 fall=1 targ v(vout) val=1.44 rise=1 failed!
""".splitlines()

WANTED = ("prop_in_out", "trans_out")


def test_two_measures_are_read():
    print("peer: reading a printed block of two measures")
    results = read_measures(TWO_MEASURES, [], WANTED)
    assert results == {"prop_in_out": 7.344776e-10, "trans_out": 1.444012e-09}


def ramp_response(time, tau=1.0, ramp=1.0, swing=1.8):
    """Output of an RC driven by a rail-to-rail ramp that starts at time 0, in ns."""
    if time <= ramp:
        return swing / ramp * (time - tau * (1 - math.exp(-time / tau)))
    return swing - swing / ramp * tau * (math.exp(ramp / tau) - 1) * math.exp(-time / tau)


def crossing(level):
    low, high = 0.0, 20.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if ramp_response(middle) < level else (low, middle)
    return low


def test_ramp_delay_against_hand_calculation():
    print("peer: the RC ramp's delay and transition against the closed form of its response")
    results = read_measures(TWO_MEASURES, [], WANTED)
    # The ramp runs from 1 ns to 2 ns, so its 50% crossing is 0.5 ns into it
    delay = (crossing(0.9) - 0.5) * 1e-9
    transition = (crossing(1.44) - crossing(0.36)) * 1e-9
    print(f"peer:   delay {delay:.6e} s, transition {transition:.6e} s by hand")
    assert results["prop_in_out"] == pytest.approx(delay, rel=1e-3)
    assert results["trans_out"] == pytest.approx(transition, rel=1e-3)


def test_failed_measure_fails():
    print("peer: a card that failed")
    with pytest.raises(MeasureError, match="trans_bad failed"):
        read_measures(TWO_MEASURES, FAILED_STDERR, (*WANTED, "trans_bad"))


def test_failed_in_block_fails():
    print("peer: a card printed as failed inside the block")
    lines = TWO_MEASURES[:-1] + ["trans_out           =  failed"]
    with pytest.raises(MeasureError, match="trans_out failed"):
        read_measures(lines, [], WANTED)


def test_garbled_line_fails():
    print("peer: a garbled line inside the block")
    lines = TWO_MEASURES[:-1] + ["trans_out           =  1.444012e-09 targ"]
    with pytest.raises(MeasureError, match="does not parse"):
        read_measures(lines, [], WANTED)


def test_value_that_is_no_number_fails():
    print("peer: a value that is not a number")
    lines = TWO_MEASURES[:-1] + ["trans_out           =  1.44.4e-09"]
    with pytest.raises(MeasureError, match="no number"):
        read_measures(lines, [], WANTED)


def test_missing_measure_fails():
    print("peer: a card that was not printed")
    with pytest.raises(MeasureError, match="trans_out not found"):
        read_measures(TWO_MEASURES[:-1], [], WANTED)


def test_no_block_fails():
    print("peer: a run that printed no block")
    with pytest.raises(MeasureError, match="no measure block"):
        read_measures(TWO_MEASURES[:10], [], WANTED)


def test_empty_output_fails():
    print("peer: an empty output")
    with pytest.raises(MeasureError):
        read_measures([], [], WANTED)


def test_measure_printed_twice_fails():
    print("peer: a card printed twice")
    with pytest.raises(MeasureError, match="twice"):
        read_measures(TWO_MEASURES + [TWO_MEASURES[-1]], [], WANTED)


def test_blank_line_ends_the_block():
    print("peer: text after a blank line is not read as a measure")
    lines = TWO_MEASURES + ["", "Total analysis time (seconds) = 0.01"]
    assert read_measures(lines, [], WANTED)["trans_out"] == 1.444012e-09


def test_names_match_in_any_case():
    print("peer: CharLib asks in lower case, a card may be written in upper case")
    lines = TWO_MEASURES[:-2] + [line.upper() for line in TWO_MEASURES[-2:]]
    assert set(read_measures(lines, [], WANTED)) == set(WANTED)


def test_reader_imports_without_pyspice():
    print("peer: the reader module loads where PySpice is not installed")
    code = f"import sys; sys.path.insert(0, {str(ROOT / 'peer')!r}); import measures; print(measures.read_measures)"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
