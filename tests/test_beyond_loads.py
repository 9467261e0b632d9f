# Table values past the load index

import pytest

from eclink.errors import EclinkError
from eclink.liberty.table import Table
from eclink.link.evaluate import beyond_loads

# Corners that all differ: value = 1 + 2 slew + 3 load + 5 slew load, so the table is exact on every line
SLEWS = [0.1, 0.5, 1.5]
LOADS = [0.01, 0.05, 0.2]


def exact(slew, load):
    return 1.0 + 2.0 * slew + 3.0 * load + 5.0 * slew * load


TABLE = Table(SLEWS, LOADS, [[exact(slew, load) for load in LOADS] for slew in SLEWS], kind="cell_rise")


@pytest.mark.parametrize("slew, load", [(0.3, 0.03), (1.2, 0.15), (0.5, 0.2)])
def test_within_the_index_is_the_lookup(slew, load):
    value, end = beyond_loads(TABLE, slew, load)
    print(f"beyond: slew {slew}, load {load} within the index: {value:.6f}")
    assert end is None and value == TABLE.lookup(slew, load)


@pytest.mark.parametrize("slew", [0.3, 1.2])
def test_past_the_last_load_follows_the_last_interval(slew):
    # Off the grid in slew, past the last load: the line through 0.05 and 0.2 at that slew
    load = 0.26
    value, end = beyond_loads(TABLE, slew, load)
    near, far = TABLE.lookup(slew, 0.2), TABLE.lookup(slew, 0.05)
    hand = near + (near - far) * (load - 0.2) / (0.2 - 0.05)
    print(f"beyond: slew {slew}, load {load}: {value:.6f} against {hand:.6f} by hand, end {end}")
    assert end == 0.2 and value == pytest.approx(hand, rel=1e-12)

    # The table is bilinear within each interval of the slew, so the line is the exact surface there
    lower = max(s for s in SLEWS if s <= slew)
    upper = min(s for s in SLEWS if s > slew)
    share = (slew - lower) / (upper - lower)
    assert value == pytest.approx((1 - share) * exact(lower, load) + share * exact(upper, load), rel=1e-12)


def test_below_the_first_load_follows_the_first_interval():
    value, end = beyond_loads(TABLE, 0.5, 0.004)
    print(f"beyond: below the first load {value:.6f}, end {end}")
    assert end == 0.01 and value == pytest.approx(exact(0.5, 0.004), rel=1e-12)


def test_slew_past_its_index_fails():
    print("beyond: a slew past its index must still fail")
    with pytest.raises(EclinkError, match="outside the index range"):
        beyond_loads(TABLE, 1.6, 0.26)
