# Ring stage fixed point

import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from eclink.char.thresholds import Thresholds
from eclink.errors import EclinkError
from eclink.kit import Kit
from eclink.link.waveform import Waveform
from eclink.ro import stage
from eclink.ro.predict import link_folder, parse_ring_link, ring_period
from eclink.ro.stage import STAGE_ITERATIONS, STAGE_TOLERANCE, StageError, settle_stage

THRESHOLDS = Thresholds(50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0, 1.0)
SETUP = SimpleNamespace(cell="sky130_fd_sc_hd__clkinv_4", related="A")
LINK = SimpleNamespace(total_capacitance=40e-15)
START = {"rise": Waveform.ramp("rise", 0.25), "fall": Waveform.ramp("fall", 0.2)}

# Receiver charge over the swing: a fixed part and a part that grows with the input slew
SWING = {"rise": (2e-15, 10e-15), "fall": (3e-15, 10e-15)}


class FakeReceiver:
    def __init__(self, library, cell, pin):
        assert (cell, pin) == (SETUP.cell, SETUP.related)

    def swing(self, edge, slew_ns):
        fixed, per_ns = SWING[edge]
        return fixed + per_ns * slew_ns


class FakePass:
    """Stage passes that give a listed pair of delays each, the last pair from then on."""

    def __init__(self, delays):
        self.delays = delays
        self.calls = []

    def __call__(self, setup, kit, library, link, inputs, loads, folder, load, couts):
        count = len(self.calls) + 1
        rise, fall = self.delays[min(count, len(self.delays)) - 1]
        waveforms = {
            "rise": Waveform.ramp("rise", 0.2 + 0.01 * count),
            "fall": Waveform.ramp("fall", 0.15 + 0.01 * count),
        }
        fitted = couts or {"rise": 6e-15, "fall": 5e-15}
        self.calls.append(SimpleNamespace(inputs=inputs, loads=loads, folder=folder, load=load, couts=couts,
                                          waveforms=waveforms))
        return {"rise": rise, "fall": fall}, waveforms, fitted


@pytest.fixture
def fake(monkeypatch):
    monkeypatch.setattr(stage, "Receiver", FakeReceiver)
    monkeypatch.setattr(stage, "library_thresholds", lambda library: THRESHOLDS)

    def install(delays):
        stage_pass = FakePass(delays)
        monkeypatch.setattr(stage, "stage_pass", stage_pass)
        return stage_pass

    return install


def settle(run_dir, **options):
    return settle_stage(SETUP, "kit", "library", LINK, START, run_dir, **options)


# Settling

@pytest.mark.parametrize("first, second", [(120e-12, 90e-12), (90e-12, 120e-12)])
def test_settles_at_the_third_pass(fake, tmp_path, first, second):
    delays = [(first, second), (1.05 * first, 1.03 * second), (1.05 * first * 1.0008, 1.03 * second * 0.9995)]
    stage_pass = fake(delays)
    print(f"stage: rise {first * 1e12:g} ps and fall {second * 1e12:g} ps that move 0.08% and 0.05% at the third pass")
    result = settle(tmp_path)
    assert result.iterations == 3
    assert result.delays == {"rise": delays[2][0], "fall": delays[2][1]}
    assert result.run_dir == tmp_path
    assert result.couts == {"rise": 6e-15, "fall": 5e-15}
    assert result.slews["rise"] == pytest.approx(0.6 * 0.23)
    assert result.slews["fall"] == pytest.approx(0.6 * 0.18)

    print("stage: each pass runs in its own folder, fed by the waveforms and Cout of the one before")
    assert [call.folder for call in stage_pass.calls] == [tmp_path / f"pass{count}" for count in (1, 2, 3)]
    assert stage_pass.calls[0].inputs == START
    assert stage_pass.calls[0].couts is None
    assert stage_pass.calls[1].inputs == stage_pass.calls[0].waveforms
    assert stage_pass.calls[2].inputs == stage_pass.calls[1].waveforms
    assert result.waveforms == stage_pass.calls[2].waveforms
    assert stage_pass.calls[2].couts == {"rise": 6e-15, "fall": 5e-15}


def test_stage_load_by_hand(fake, tmp_path):
    stage_pass = fake([(100e-12, 80e-12)])
    settle(tmp_path)

    # Rise: 40 fF + 2 fF + 10 fF/ns x 0.15 ns; fall: 40 fF + 3 fF + 10 fF/ns x 0.12 ns
    print("stage: first-pass loads 0.0435 pF (rise) and 0.0442 pF (fall), the receiver load their mean")
    first = stage_pass.calls[0]
    assert first.loads["rise"] == pytest.approx(0.0435, rel=1e-9)
    assert first.loads["fall"] == pytest.approx(0.0442, rel=1e-9)
    assert first.load == pytest.approx(0.04385, rel=1e-9)

    print("stage: without the receiver load the next stage's output is open")
    stage_pass = fake([(100e-12, 80e-12)])
    settle(tmp_path, receiver_load=False)
    assert [call.load for call in stage_pass.calls] == [None, None]


@pytest.mark.parametrize("rise, fall, rise_factor, fall_factor, shown", [
    (120e-12, 90e-12, 1.01, 1.0, "rise +1.000%, fall +0.000%"),
    (90e-12, 120e-12, 1.01, 1.0, "rise +1.000%, fall +0.000%"),
    (120e-12, 90e-12, 1.0, 0.995, "rise +0.000%, fall -0.500%"),
    (90e-12, 120e-12, 1.0, 0.995, "rise +0.000%, fall -0.500%"),
])
def test_moving_delays_fail(fake, tmp_path, rise, fall, rise_factor, fall_factor, shown):
    delays = [(rise * rise_factor ** count, fall * fall_factor ** count) for count in range(STAGE_ITERATIONS)]
    stage_pass = fake(delays)
    print(f"stage: rise {rise * 1e12:g} ps, fall {fall * 1e12:g} ps, moving by {shown} at every pass")
    with pytest.raises(StageError, match=re.escape(f"within {STAGE_ITERATIONS} passes in {tmp_path}")) as caught:
        settle(tmp_path)
    assert shown in str(caught.value)
    assert len(stage_pass.calls) == STAGE_ITERATIONS


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tolerance_just_inside_and_just_past(fake, tmp_path, edge, sign):
    base = {"rise": 110e-12, "fall": 95e-12}
    for share, settles in ((0.999, True), (1.001, False)):
        moved = dict(base)
        moved[edge] *= 1.0 + sign * share * STAGE_TOLERANCE
        passes = [(base["rise"], base["fall"]), (moved["rise"], moved["fall"])]
        print(f"stage: {edge} moves by {sign * share:+g} of the tolerance at the second pass")
        fake(passes)
        if settles:
            assert settle(tmp_path).iterations == 2
        else:
            with pytest.raises(StageError, match="within 2 passes"):
                settle(tmp_path, limit=2)
            fake(passes)
            assert settle(tmp_path, limit=3).iterations == 3


def test_limits_of_one_and_zero_fail(fake, tmp_path):
    print("stage: a limit of 1 cannot compare two passes, a limit of 0 allows none; neither runs a pass")
    for limit in (1, 0):
        stage_pass = fake([(100e-12, 80e-12)])
        with pytest.raises(StageError, match=f"limit of {limit} allows no second pass"):
            settle(tmp_path, limit=limit)
        assert stage_pass.calls == []


def test_first_pass_must_be_ramps(fake, tmp_path):
    traced = Waveform("rise", (0.0, 0.1, 0.3), (0.0, 0.6, 1.0))
    stage_pass = fake([(100e-12, 80e-12)])
    print("stage: a first pass driven by a three-point rise")
    with pytest.raises(StageError, match="straight ramps"):
        settle_stage(SETUP, "kit", "library", LINK, {"rise": traced, "fall": START["fall"]}, tmp_path)
    assert stage_pass.calls == []


def test_failed_pass_names_its_folder(fake, tmp_path, monkeypatch):
    stage_pass = fake([(100e-12, 80e-12), (101e-12, 81e-12)])

    def failing(*arguments):
        if len(stage_pass.calls) == 1:
            raise EclinkError("ngspice stopped")
        return stage_pass(*arguments)

    monkeypatch.setattr(stage, "stage_pass", failing)
    print("stage: the second pass fails inside the link solve")
    with pytest.raises(StageError, match=re.escape(f"stage pass 2 in {tmp_path / 'pass2'}: ngspice stopped")):
        settle(tmp_path)


@pytest.mark.parametrize("garbled", [0.0, -5e-12, math.nan])
def test_garbled_delay_fails(fake, tmp_path, garbled):
    fake([(garbled, 80e-12)])
    print(f"stage: a pass that gives a rise delay of {garbled!r} s")
    with pytest.raises(StageError, match=re.escape(str(tmp_path / "pass1"))):
        settle(tmp_path)


# Period and folder

def test_period_is_the_same_either_way():
    rise, fall = 131e-12, 97e-12
    print("ring: 21 stages at 131 ps and 97 ps give 21 x 228 ps = 4.788 ns, whichever edge is slower")
    assert ring_period(21, rise, fall) == ring_period(21, fall, rise)
    assert ring_period(21, rise, fall) == pytest.approx(4.788e-9, rel=1e-12)
    assert ring_period(3, fall, rise) == pytest.approx(3 * 228e-12, rel=1e-12)


def test_link_folder():
    tlef = Kit("sky130A").tlef
    print("ring: folder names of links with and without a receiver-side wire")
    assert link_folder(parse_ring_link("tx=met3:200u,lump=20f", tlef)) == "met3_200u_20f"
    assert link_folder(parse_ring_link("tx=met3:300u,lump=30f,rx=met3:200u", tlef)) == "met3_300u_30f_met3_200u"
    assert link_folder(parse_ring_link("tx=met2:12.5u,lump=2.5f,rx=met2:0.5u", tlef)) == "met2_12p5u_2p5f_met2_0p5u"
    both = parse_ring_link("tx=met2:250u,lump=10f,rx=met2:250u", tlef)
    assert Path(link_folder(both)).name == "met2_250u_10f_met2_250u"
