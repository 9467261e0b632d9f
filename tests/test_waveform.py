# Edge waveform rules

import math

import pytest

from eclink.char.thresholds import Thresholds
from eclink.errors import EclinkError
from eclink.link.waveform import END_PROGRESS, LEVELS, Waveform, WaveformError, pair_points

VDD = 1.8
TAU_NS = 0.05
STEP_NS = 0.0005
REST_NS = 0.1

FIRST = Thresholds(50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0, 1.0)
HALF = Thresholds(50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0, 0.5)
SECOND = Thresholds(40.0, 40.0, 40.0, 40.0, 40.0, 40.0, 60.0, 60.0, 0.5)


def rc_trace(edge, periods=20.0):
    """Samples in s and V of an RC edge after a rest at its start rail."""
    count = round((REST_NS + periods * TAU_NS) / STEP_NS)
    times = [index * STEP_NS * 1e-9 for index in range(count + 1)]
    volts = []
    for time in times:
        remaining = math.exp(-max(0.0, time * 1e9 - REST_NS) / TAU_NS)
        volts.append(VDD * (1.0 - remaining) if edge == "rise" else VDD * remaining)
    return times, volts


def hand_time(share):
    """Time in ns from the start of an RC edge to a share of its swing."""
    return TAU_NS * math.log(1.0 / (1.0 - share))


def pairs(text):
    numbers = [float(word) for word in text.split()]
    return list(zip(numbers[0::2], numbers[1::2]))


@pytest.fixture(scope="module")
def rise():
    return Waveform.from_trace("rise", *rc_trace("rise"), VDD)


@pytest.fixture(scope="module")
def fall():
    return Waveform.from_trace("fall", *rc_trace("fall"), VDD)


# Traced RC edge

def test_rc_rise_against_hand(rise):
    slew = TAU_NS * math.log(4.0)
    print(f"waveform: RC rise, tau {TAU_NS * 1e3:g} ps, {len(rise.times)} levels, 20-80% by hand {slew * 1e3:.4f} ps")
    assert rise.time_at(0.8) - rise.time_at(0.2) == pytest.approx(slew, rel=1e-3)

    print("waveform: slew at derate 1.0 and 0.5")
    assert rise.slew_ns(FIRST) == pytest.approx(slew, rel=1e-3)
    assert rise.slew_ns(HALF) == pytest.approx(2.0 * slew, rel=1e-3)

    print("waveform: 50% crossing measured from the 0.5% level")
    expected = TAU_NS * (math.log(2.0) - math.log(1.0 / 0.995))
    assert rise.crossing_ns(FIRST) - rise.time_at(0.005) == pytest.approx(expected, rel=1e-3)

    print("waveform: 40%/60% thresholds at derate 0.5")
    assert rise.slew_ns(SECOND) == pytest.approx(2.0 * TAU_NS * math.log(1.5), rel=1e-3)
    assert rise.crossing_ns(SECOND) - rise.time_at(0.005) == pytest.approx(hand_time(0.4) - hand_time(0.005), rel=1e-3)


def test_rest_before_the_edge_is_dropped(rise):
    print(f"waveform: {REST_NS * 1e3:g} ps of rest drop out, 0.5% at {rise.time_at(0.005) * 1e3:.4f} ps after time 0")
    assert rise.times[0] == 0.0
    assert rise.time_at(0.0) == 0.0
    assert rise.time_at(0.005) == pytest.approx(hand_time(0.005), abs=0.002e-3)
    assert rise.time_at(0.005) < 0.003
    assert rise.progress[0] == 0.0 and rise.progress[-1] == 1.0
    assert set(rise.progress) <= set(LEVELS) | {1.0}


def test_rc_fall_mirrors_the_rise(rise, fall):
    print("waveform: RC fall against the rise, level by level")
    assert fall.edge == "fall"
    assert fall.progress == rise.progress
    assert fall.times == pytest.approx(rise.times, rel=1e-9, abs=1e-12)
    assert fall.slew_ns(FIRST) == pytest.approx(rise.slew_ns(FIRST), rel=1e-9)
    assert fall.crossing_ns(FIRST) == pytest.approx(rise.crossing_ns(FIRST), rel=1e-9)

    # At 40% of the supply a fall has covered 60% of its swing
    print("waveform: RC fall at 40%/60% thresholds")
    assert fall.crossing_ns(SECOND) - fall.time_at(0.005) == pytest.approx(hand_time(0.6) - hand_time(0.005), rel=1e-3)
    assert fall.slew_ns(SECOND) == pytest.approx(2.0 * TAU_NS * math.log(1.5), rel=1e-3)


def test_points_of_a_traced_edge(rise, fall):
    start_ns = 1.0
    for waveform in (rise, fall):
        found = pairs(waveform.points(VDD, start_ns))
        print(f"waveform: {len(found)} PWL points of the RC {waveform.edge} placed at {start_ns:g} ns")
        rail = 0.0 if waveform.edge == "rise" else VDD
        assert found[0] == (0.0, rail)
        assert found[1] == (pytest.approx(start_ns * 1e-9, rel=1e-9), rail)
        assert len(found) == len(waveform.times) + 1

        # Check every point but the end rail against the exponential
        for time, volts in found[1:-1]:
            remaining = math.exp(-(time * 1e9 - start_ns) / TAU_NS)
            expected = VDD * (1.0 - remaining) if waveform.edge == "rise" else VDD * remaining
            assert volts == pytest.approx(expected, abs=1e-4)
        assert found[-1][1] == pytest.approx(VDD - rail, abs=1e-12)
        assert found[-1][0] == pytest.approx((start_ns + waveform.times[-1]) * 1e-9, rel=1e-8)


# Straight ramp

def test_ramp_against_hand():
    duration = 0.3
    print(f"waveform: {duration:g} ns ramps, crossing and slew at 50% and 20-80%, derate 1.0 and 0.5")
    for edge in ("rise", "fall"):
        ramp = Waveform.ramp(edge, duration)
        assert (ramp.times, ramp.progress) == ((0.0, duration), (0.0, 1.0))
        assert ramp.crossing_ns(FIRST) == pytest.approx(0.15)
        assert ramp.slew_ns(FIRST) == pytest.approx(0.18)
        assert ramp.slew_ns(HALF) == pytest.approx(0.36)

    print("waveform: ramps at 40%/60% thresholds, derate 0.5")
    assert Waveform.ramp("rise", duration).crossing_ns(SECOND) == pytest.approx(0.12)
    assert Waveform.ramp("fall", duration).crossing_ns(SECOND) == pytest.approx(0.18)
    assert Waveform.ramp("rise", duration).slew_ns(SECOND) == pytest.approx(0.12)
    assert Waveform.ramp("fall", duration).slew_ns(SECOND) == pytest.approx(0.12)


def test_ramp_points():
    print("waveform: PWL text of a 0.2 ns ramp placed at 1 ns")
    assert Waveform.ramp("rise", 0.2).points(VDD, 1.0) == "0 0 1e-09 0 1.2e-09 1.8"
    assert Waveform.ramp("fall", 0.2).points(VDD, 1.0) == "0 1.8 1e-09 1.8 1.2e-09 0"


# Refused edges

def test_trace_just_short_of_the_end_fails():
    times = [index * 1e-12 for index in range(1001)]
    for edge in ("rise", "fall"):
        print(f"waveform: straight {edge} traces that stop either side of {100 * END_PROGRESS:g}%")
        for top, passes in ((END_PROGRESS + 1e-4, True), (END_PROGRESS - 1e-4, False)):
            shares = [top * index / 1000 for index in range(1001)]
            volts = [VDD * share if edge == "rise" else VDD * (1.0 - share) for share in shares]
            if passes:
                traced = Waveform.from_trace(edge, times, volts, VDD)
                assert traced.crossing_ns(FIRST) == pytest.approx(0.5 / top, rel=1e-6)
            else:
                with pytest.raises(WaveformError, match="not 99.9%"):
                    Waveform.from_trace(edge, times, volts, VDD)

    print("waveform: an RC rise cut off at 6 tau")
    with pytest.raises(WaveformError, match="99.75% of the swing"):
        Waveform.from_trace("rise", *rc_trace("rise", periods=6.0), VDD)


@pytest.mark.parametrize("where", ["rest", "edge", "end"])
def test_trace_with_nan_fails(where):
    times, volts = rc_trace("rise")
    index = {"rest": 50, "edge": 300, "end": len(times) - 1}[where]
    print(f"waveform: a NaN voltage, then a NaN time, in the {where} of an RC rise")
    for garbled in ("volts", "times"):
        copy = {"times": list(times), "volts": list(volts)}
        copy[garbled][index] = math.nan
        with pytest.raises(WaveformError):
            Waveform.from_trace("rise", copy["times"], copy["volts"], VDD)


@pytest.mark.parametrize("where", ["rest", "edge"])
def test_trace_times_that_do_not_increase_fail(where):
    times, volts = rc_trace("rise")
    index = {"rest": 50, "edge": 230}[where]
    print(f"waveform: two sample times swapped, then one repeated, in the {where} of an RC rise")
    swapped = list(times)
    swapped[index], swapped[index + 1] = swapped[index + 1], swapped[index]
    repeated = list(times)
    repeated[index + 1] = repeated[index]
    for garbled in (swapped, repeated):
        with pytest.raises(WaveformError, match="increase"):
            Waveform.from_trace("rise", garbled, volts, VDD)


def test_garbled_trace_fails():
    times, volts = rc_trace("rise")
    print("waveform: a bad edge name, unequal lengths and a supply of 0 V")
    with pytest.raises(WaveformError, match="neither rise nor fall"):
        Waveform.from_trace("rising", times, volts, VDD)
    with pytest.raises(WaveformError, match="matching"):
        Waveform.from_trace("rise", times[:-1], volts, VDD)
    with pytest.raises(WaveformError, match="positive supply"):
        Waveform.from_trace("rise", times, volts, 0.0)


def test_bad_ramps_and_waveforms_fail():
    print("waveform: ramps of 0, negative and NaN ns fail, a ramp just above 0 passes")
    assert Waveform.ramp("rise", 1e-6).duration_ns == 1e-6
    for duration in (0.0, -0.1, math.nan):
        with pytest.raises(WaveformError, match="not positive"):
            Waveform.ramp("rise", duration)
    with pytest.raises(WaveformError, match="neither rise nor fall"):
        Waveform.ramp("up", 0.1)

    print("waveform: progress that starts above 0, ends below 1 or falls back, times that do not increase")
    for times, progress, message in (
        ((0.0, 0.1), (0.01, 1.0), "start rail"),
        ((0.0, 0.1), (0.0, 0.99), "start rail"),
        ((0.0, 0.1, 0.2), (0.0, 0.6, 0.5), "falls back"),
        ((0.0, 0.2, 0.1), (0.0, 0.5, 1.0), "do not increase"),
        ((0.0, 0.1, 0.1), (0.0, 0.5, 1.0), "do not increase"),
        ((0.0,), (0.0,), "two points"),
        ((0.0, math.nan), (0.0, 1.0), "not finite"),
    ):
        with pytest.raises(WaveformError, match=message):
            Waveform("rise", times, progress)
    with pytest.raises(WaveformError, match="neither rise nor fall"):
        Waveform("up", (0.0, 0.1), (0.0, 1.0))
    assert issubclass(WaveformError, EclinkError)


# Pair of edges

def test_pair_points_by_hand():
    rise, fall = Waveform.ramp("rise", 0.5), Waveform.ramp("fall", 0.4)
    print("waveform: a 0.5 ns rise at 1 ns, then a 0.4 ns fall at 3 ns")
    found = pairs(pair_points(rise, fall, VDD, 1.0, 3.0))
    expected = [(0.0, 0.0), (1e-9, 0.0), (1.5e-9, VDD), (3e-9, VDD), (3.4e-9, 0.0)]
    assert len(found) == len(expected)
    for (time, volts), (hand_time_s, hand_volts) in zip(found, expected):
        assert time == pytest.approx(hand_time_s, rel=1e-9, abs=1e-21)
        assert volts == pytest.approx(hand_volts, abs=1e-12)


def test_pair_points_refused():
    rise, fall = Waveform.ramp("rise", 0.5), Waveform.ramp("fall", 0.4)
    print("waveform: edges given in the wrong order or twice the same")
    for first, second in ((fall, rise), (rise, rise), (fall, fall)):
        with pytest.raises(WaveformError, match="rising waveform, then a falling one"):
            pair_points(first, second, VDD, 1.0, 3.0)

    print("waveform: a fall at the end of the rise fails, just after it passes")
    for second in (1.4, 1.5):
        with pytest.raises(WaveformError, match="lasts past"):
            pair_points(rise, fall, VDD, 1.0, second)
    assert pairs(pair_points(rise, fall, VDD, 1.0, 1.5 + 1e-6))[3][0] == pytest.approx(1.500001e-9, rel=1e-9)
