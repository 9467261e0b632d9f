# Step-response coefficients

import math

import pytest

from eclink.errors import EclinkError
from eclink.link.coefficients import (crossing, distributed_coefficient, distributed_response,
                                      lumped_coefficient)
from eclink.spice import DECK_DIR, fill_template, run_deck

LINK_DECKS = DECK_DIR.parent.parent / "link" / "decks"


def test_lumped_is_ln_2():
    print("coefficients: 1 - exp(-t) crosses 0.5 at ln 2")
    assert lumped_coefficient() == pytest.approx(math.log(2), abs=1e-9)


def test_distributed_series_limits():
    # The far end starts at 0 and ends at 1
    assert distributed_response(0.0) == 0.0
    assert distributed_response(20.0) == pytest.approx(1.0, abs=1e-9)
    assert 0.3786 < distributed_coefficient() < 0.3789


def test_distributed_against_200_segment_ladder(tmp_path):
    print("coefficients: series against a 200-segment ngspice ladder")
    segments = 200
    resistance, capacitance = 1000.0, 1e-12
    # Pi sections: half a segment's capacitance at each end of each resistor
    lines = []
    for k in range(1, segments + 1):
        lines.append(f"r{k} n{k - 1} n{k} {resistance / segments}")
        share = 1.0 if k < segments else 0.5
        lines.append(f"c{k} n{k} 0 {share * capacitance / segments}")
    deck = fill_template(LINK_DECKS / "ladder.sp", {
        "segments": segments,
        "segments_text": "\n".join(lines),
        "rise": "1e-15",
        "step": "0.5p",
        "stop": "2n",
    })
    measures = run_deck(deck, tmp_path, expected=["half"], name="ladder")
    simulated = measures["half"] / (resistance * capacitance)
    print(f"coefficients: ladder {simulated:.5f}, series {distributed_coefficient():.5f}")
    assert distributed_coefficient() == pytest.approx(simulated, rel=0.005)


def test_crossing_that_never_happens_fails():
    with pytest.raises(EclinkError, match="does not cross"):
        crossing(lambda time: 0.1)


def test_crossing_with_too_few_bisections_fails():
    with pytest.raises(EclinkError, match="bisections"):
        crossing(lambda time: 1 - math.exp(-time), steps=5)
