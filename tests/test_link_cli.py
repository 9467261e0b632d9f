# Link command without a receiver-side wire

from pathlib import Path

import pytest
from click.testing import CliRunner

from eclink.cli import main
from eclink.errors import EclinkError
from eclink.kit import Kit
from eclink.liberty import parse_file
from eclink.link.equation import evaluate
from eclink.link.model import JUNCTION_NODE, LinkError, link_network
from eclink.sta.link_report import build_link

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
LINK = ["--driver", "buf_8", "--tx", "met2:400u", "--lump", "50f", "--load", "nand3_2:A", "--lib", str(LIBRARY)]


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def library():
    return parse_file(LIBRARY)


def link_of(kit, library, rx, tx="met2:400u"):
    return build_link(kit, library, "buf_8", None, tx, "50f", rx, "nand3_2:A", "0.1")


def test_no_rx_is_a_zero_wire(kit, library):
    print("link: no --rx builds a zero-length receiver-side wire on the tx layer")
    link = link_of(kit, library, None)
    assert link.rx.length_um == 0
    assert link.rx.layer == "met2"
    assert link.rx.resistance == 0 and link.rx.capacitance == 0
    assert link.arc == "A:X"
    assert (link.receiver, link.receiver_pin) == ("sky130_fd_sc_hd__nand3_2", "A")
    assert link.total_capacitance == pytest.approx(link.tx.capacitance + 50e-15, rel=1e-12)
    assert link == link_of(kit, library, "met2:0u")

    # Check that the receiver sits at the end of the tx wire
    network, receiver = link_network(link, 1e-15)
    assert receiver == JUNCTION_NODE
    assert not any(node.startswith("rx") for node in network.nodes)
    assert len(network.nodes) == 21


def test_no_rx_follows_the_tx_layer(kit, library):
    print("link: with tx on met3 the zero receiver-side wire is met3 too")
    link = link_of(kit, library, None, tx="met3:200u")
    assert (link.rx.layer, link.rx.length_um) == ("met3", 0)


def test_no_rx_equation_terms(kit, library):
    print("link: equation (1) without --rx has no receiver-side wire terms")
    link = link_of(kit, library, None)
    for edge in ("rise", "fall"):
        result = evaluate(link, LIBRARY, edge)
        explicit = evaluate(link_of(kit, library, "met2:0u"), LIBRARY, edge)
        print(f"link: {edge} total {result.total * 1e12:.3f} ps, cross {result.cross:g} s")
        assert result.cross == 0
        assert result.total > 0
        for term in ("lump", "driver", "cross", "distributed", "receiver_through_wire", "total"):
            assert getattr(result, term) == getattr(explicit, term)


def test_command_parses_without_rx(tmp_path):
    print("link: the command takes no --rx and stops at the garbled --tx, before any run")
    runner = CliRunner()
    arguments = [item if item != "met2:400u" else "met2" for item in LINK]
    result = runner.invoke(main, ["link"] + arguments)
    print(f"link: exit status {result.exit_code}: {result.output.strip()}")
    assert result.exit_code == 1
    assert "Missing option" not in result.output
    assert "eclink: wire 'met2' is not LAYER:LENGTH or LAYER:LENGTH:WIDTH" in result.output


@pytest.mark.parametrize("rx, message", [
    ("met2", "wire 'met2' is not LAYER:LENGTH or LAYER:LENGTH:WIDTH"),
    ("met2:100u:0.2u:1", "wire 'met2:100u:0.2u:1' is not LAYER:LENGTH or LAYER:LENGTH:WIDTH"),
    (":100u", "wire ':100u' is not LAYER:LENGTH or LAYER:LENGTH:WIDTH"),
    ("met2:abc", "wire 'met2:abc'"),
    ("met2:-5u", "wire 'met2:-5u': the length is negative"),
    ("met2:100u:0.1u", "wire 'met2:100u:0.1u': 0.1 um is below the minimum width"),
])
def test_garbled_rx_fails(kit, library, rx, message):
    print(f"link: --rx {rx!r} must fail with the wire message")
    with pytest.raises(LinkError, match=message):
        link_of(kit, library, rx)

    # Check the command line: status 1 and the message, before any run
    result = CliRunner().invoke(main, ["link"] + LINK + ["--rx", rx])
    print(f"link: exit status {result.exit_code}: {result.output.strip()}")
    assert result.exit_code == 1
    assert f"eclink: {message}" in result.output


def test_unknown_rx_layer_fails(kit, library):
    print("link: --rx on an unknown layer must fail and name it")
    with pytest.raises(EclinkError, match="unknown routing layer met9"):
        link_of(kit, library, "met9:100u")


def test_zero_rx_just_inside(kit, library):
    print("link: --rx of 0u and of the minimum width pass")
    assert link_of(kit, library, "met2:0u").rx.length_um == 0
    assert link_of(kit, library, "met2:100u:0.14u").rx.width_um == pytest.approx(0.14)
