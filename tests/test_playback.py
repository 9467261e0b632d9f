# Equation (1) played back in ngspice

from pathlib import Path

import pytest

from eclink.kit import Corner, Kit
from eclink.liberty import parse_file
from eclink.link.model import Link, parse_lump, parse_wire
from eclink.link.playback import playback_equation

ROOT = Path(__file__).resolve().parents[1]

# Closed form against the linear network it stands for
PLAYBACK_SHARE = 0.10


@pytest.fixture(scope="module")
def setting():
    kit = Kit()
    link = Link(
        kit.full_name("buf_8"), "A:X", parse_wire("met3:1000u", kit.tlef), parse_lump("100f"),
        parse_wire("met2:500u", kit.tlef), kit.full_name("nand3_2"), "A", 0.1,
    )
    return link, parse_file(ROOT / "lib" / "ecl_tt.lib"), Corner.parse("tt_025C_1v80")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_equation_against_its_playback(setting, edge, tmp_path):
    link, library, corner = setting
    delay, result = playback_equation(link, library, edge, corner, tmp_path)
    error = result.total / delay - 1
    print(f"playback: {edge} equation (1) {result.total * 1e12:.1f} ps, played back {delay * 1e12:.1f} ps ({100 * error:+.1f}%)")
    assert abs(error) <= PLAYBACK_SHARE


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("wrong", ["doubled", "other_edge"])
def test_wrong_driver_misses(setting, edge, wrong, tmp_path):
    link, library, corner = setting
    options = {"rdr_scale": 2.0} if wrong == "doubled" else {"other_edge": True}
    delay, result = playback_equation(link, library, edge, corner, tmp_path, **options)
    error = result.total / delay - 1
    print(f"playback: {edge} with a {wrong} driver {100 * error:+.1f}%")
    assert abs(error) > PLAYBACK_SHARE
