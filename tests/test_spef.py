# Link SPEF

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from eclink.errors import EclinkError
from eclink.kit import Kit
from eclink.link.model import Link, LinkError, parse_lump, parse_wire
from eclink.link.spef import write_spef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "link"
SCRIPT = CASES / "link_path.tcl"

# Receiver pin capacitance of nand3_2 A in the library, in F
PIN_F = 4.714e-15

# Hand calculation from the technology LEF at minimum width, in ohm/um and fF/um
MET2_OHMS = 0.125 / 0.14
MET2_FF = (16.9423e-6 * 0.14 + 2 * 37.759e-6) * 1e3
MET3_OHMS = 0.047 / 0.3
MET3_FF = (12.3729e-6 * 0.3 + 2 * 40.989e-6) * 1e3

LINKS = {
    "mixed": ("met3:1000u", "100f", "met2:500u"),
    "example": ("met2:400u", "50f", "met2:100u"),
    "no_wire": ("met2:0u", "50f", "met2:0u"),
}

UNITS = ("*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY")

# OpenSTA total net capacitance against the link and the pin, in pF
STA_CAP_LIMIT = 5e-6


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


def make_link(kit, tx, lump, rx):
    return Link("buf_8", "A:X", parse_wire(tx, kit.tlef), parse_lump(lump), parse_wire(rx, kit.tlef), "nand3_2", "A")


def read_spef(path):
    """Header lines, name map and nets of a SPEF; a line of no known form fails."""
    spef = {"header": [], "names": {}, "nets": []}
    section = "header"
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or line.startswith("//"):
            continue
        keyword = words[0]
        if keyword in ("*NAME_MAP", "*CONN", "*CAP", "*RES"):
            section = keyword
        elif keyword == "*D_NET" and len(words) == 3:
            spef["nets"].append({"name": words[1], "total": float(words[2]), "*CONN": [], "*CAP": [], "*RES": []})
            section = "net"
        elif keyword == "*END":
            section = "end"
        elif section == "header" and keyword.startswith("*"):
            spef["header"].append(" ".join(words))
        elif section == "*NAME_MAP" and len(words) == 2 and re.fullmatch(r"\*\d+", keyword):
            spef["names"][keyword] = words[1]
        elif section == "*CONN" and len(words) == 3 and keyword in ("*I", "*P"):
            spef["nets"][-1]["*CONN"].append((words[1], words[2]))
        elif section == "*CAP" and len(words) == 3:
            spef["nets"][-1]["*CAP"].append((words[1], float(words[2])))
        elif section == "*RES" and len(words) == 4:
            spef["nets"][-1]["*RES"].append((words[1], words[2], float(words[3])))
        else:
            raise AssertionError(f"{path}:{number}: unparsed line {line!r}")
    if section != "end":
        raise AssertionError(f"{path}: no *END")
    return spef


def unmapped(spef, name):
    head, _, pin = name.partition(":")
    return f"{spef['names'].get(head, head)}:{pin}"


def net_of(kit, tmp_path, key, cap=PIN_F):
    link = make_link(kit, *LINKS[key])
    path = write_spef(link, cap, tmp_path / f"{key}.spef", design="link_path")
    spef = read_spef(path)
    assert len(spef["nets"]) == 1
    net = spef["nets"][0]
    caps = {unmapped(spef, node): value for node, value in net["*CAP"]}
    resistors = [(unmapped(spef, first), unmapped(spef, second), ohms) for first, second, ohms in net["*RES"]]
    return link, spef, net, caps, resistors


# Structure and totals

def test_mixed_link_against_hand_calculation(kit, tmp_path):
    link, spef, net, caps, resistors = net_of(kit, tmp_path, "mixed")
    tx_ff, rx_ff = 1000 * MET3_FF, 500 * MET2_FF
    tx_ohms, rx_ohms = 1000 * MET3_OHMS, 500 * MET2_OHMS
    print(f"spef: met3 {MET3_OHMS:.4f} ohm/um {MET3_FF:.5f} fF/um, met2 {MET2_OHMS:.4f} ohm/um {MET2_FF:.5f} fF/um")
    print(f"spef: mixed link {net['total']:.4f} fF, {sum(ohms for _, _, ohms in resistors):.3f} ohm")
    assert (round(MET2_OHMS, 3), round(MET2_FF, 4), round(MET3_OHMS, 3), round(MET3_FF, 4)) == (0.893, 0.0779, 0.157, 0.0857)

    # Check the header and the name map
    for unit in UNITS:
        assert unit in spef["header"]
    assert spef["header"][0] == '*SPEF "IEEE 1481-1998"'
    assert '*DESIGN "link_path"' in spef["header"]
    assert spef["names"] == {"*1": "link", "*2": "udrv", "*3": "urcv"}
    assert net["name"] == "*1"
    assert [(unmapped(spef, pin), direction) for pin, direction in net["*CONN"]] == [("udrv:X", "O"), ("urcv:A", "I")]

    # Check every segment and node against the hand numbers
    assert len(resistors) == 40 and len(caps) == 41
    for first, second, ohms in resistors[:20]:
        assert ohms == pytest.approx(tx_ohms / 20, rel=1e-7)
    for first, second, ohms in resistors[20:]:
        assert ohms == pytest.approx(rx_ohms / 20, rel=1e-7)
    assert caps["udrv:X"] == pytest.approx(tx_ff / 40, rel=1e-7)
    assert caps["link:1"] == pytest.approx(tx_ff / 20, rel=1e-7)
    assert caps["link:20"] == pytest.approx(100 + tx_ff / 40 + rx_ff / 40, rel=1e-7)
    assert caps["link:21"] == pytest.approx(rx_ff / 20, rel=1e-7)
    assert caps["urcv:A"] == pytest.approx(rx_ff / 40, rel=1e-7)

    # Walk the chain from the driver pin to the receiver pin
    node = "udrv:X"
    for first, second, _ in resistors:
        assert first == node
        node = second
    assert node == "urcv:A"

    # Totals: the wires and the lump, never the pin
    assert sum(caps.values()) == pytest.approx(net["total"], rel=1e-7)
    assert net["total"] == pytest.approx(tx_ff + 100 + rx_ff, rel=1e-7)
    assert net["total"] == pytest.approx(link.total_capacitance * 1e15, rel=1e-9)
    assert sum(ohms for _, _, ohms in resistors) == pytest.approx(tx_ohms + rx_ohms, rel=1e-7)


def test_pin_capacitance_is_never_written(kit, tmp_path):
    print("spef: the same net with receiver pin capacitances of 0 and 50 fF")
    _, _, first, _, _ = net_of(kit, tmp_path / "none", "mixed", cap=0.0)
    _, _, second, _, _ = net_of(kit, tmp_path / "large", "mixed", cap=50e-15)
    assert first["*CAP"] == second["*CAP"] and first["total"] == second["total"]


def test_zero_length_wires(kit, tmp_path):
    print("spef: no wire, only the driver-side wire, only the receiver-side wire")
    link, _, net, caps, resistors = net_of(kit, tmp_path, "no_wire")
    assert caps == {"udrv:X": pytest.approx(50)}
    assert resistors == [("udrv:X", "urcv:A", 0.0)]
    assert net["total"] == pytest.approx(50)

    for tx, rx, pin in (("met2:400u", "met2:0u", "urcv:A"), ("met2:0u", "met2:400u", "udrv:X")):
        link = make_link(kit, tx, "50f", rx)
        spef = read_spef(write_spef(link, PIN_F, tmp_path / "one.spef"))
        net = spef["nets"][0]
        caps = {unmapped(spef, node): value for node, value in net["*CAP"]}
        assert len(net["*RES"]) == 20 and len(caps) == 21
        assert caps[pin] == pytest.approx(50 + 400 * MET2_FF / 40, rel=1e-7)
        assert net["total"] == pytest.approx(50 + 400 * MET2_FF, rel=1e-7)


def test_refusals(kit, tmp_path):
    print("spef: wrong driver pin, bad pin capacitance, garbled and unknown wires")
    link = make_link(kit, *LINKS["mixed"])
    with pytest.raises(LinkError, match="driver pin Y"):
        write_spef(link, PIN_F, tmp_path / "pin.spef", driver_pin="Y")
    for value in (-1e-18, math.nan):
        with pytest.raises(LinkError, match="receiver pin capacitance"):
            write_spef(link, value, tmp_path / "cap.spef")
    with pytest.raises(EclinkError):
        parse_wire("met3:1,000u", kit.tlef)
    with pytest.raises(EclinkError, match="unknown routing layer"):
        parse_wire("met9:1000u", kit.tlef)
    assert not list(tmp_path.glob("*.spef"))


def test_read_spef_refuses_garbled_lines(kit, tmp_path):
    print("spef: a garbled line fails the reader of this test")
    path = write_spef(make_link(kit, *LINKS["example"]), PIN_F, tmp_path / "example.spef")
    path.write_text(path.read_text().replace("*RES\n1 ", "*RES\n1 *1:1 "))
    with pytest.raises(AssertionError, match="unparsed line"):
        read_spef(path)


# OpenSTA

def run_sta(spef_path):
    """Output of the link path script, and its lines that warn or fail."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    result = subprocess.run(
        [sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)],
        cwd=ROOT, env=dict(os.environ, LINK_SPEF=str(spef_path)), stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120,
    )
    problems = [line for line in result.stdout.splitlines() if "Warning" in line or "Error" in line]
    if result.returncode != 0:
        problems.insert(0, f"sta exited with status {result.returncode}")
    return result.stdout, problems


def arrivals(text, pin):
    """Arrival times in ns at a pin, by edge, from the two path reports."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s+(?:\S+\s+)?\S+\s+(\S+)\s+(\S+)\s+([\^v])\s+" + re.escape(pin) + r"\s", line)
        if match:
            found["rise" if match.group(3) == "^" else "fall"] = float(match.group(2))
    return found


@pytest.mark.parametrize("key", sorted(LINKS))
def test_opensta_reads_spef(kit, tmp_path, key):
    link = make_link(kit, *LINKS[key])
    path = write_spef(link, PIN_F, tmp_path / f"{key}.spef", design="link_path")
    print(f"spef: OpenSTA on the {key} link {', '.join(LINKS[key])}")
    text, problems = run_sta(path)
    assert not problems, "\n".join(problems)

    # Check the load that OpenSTA took from the SPEF and the Liberty
    match = re.search(r"Total capacitance: (\S+)-(\S+)", text)
    assert match, "report_net gives no total capacitance"
    expected = (link.total_capacitance + PIN_F) * 1e12
    for value in match.groups():
        assert float(value) == pytest.approx(expected, abs=STA_CAP_LIMIT)

    driver = arrivals(text, "udrv/X")
    receiver = arrivals(text, "urcv/A")
    end = [float(value) for value in re.findall(r"^\s+(\S+)\s+data arrival time", text, re.MULTILINE)]
    assert set(driver) == set(receiver) == {"rise", "fall"} and len(end) == 2
    for edge in ("rise", "fall"):
        print(f"spef: OpenSTA {edge} a to udrv/X {driver[edge]:.4f} ns, to urcv/A {receiver[edge]:.4f} ns")
        assert receiver[edge] >= driver[edge] > 0
    print(f"spef: OpenSTA path a to y {end[0]:.4f} ns and {end[1]:.4f} ns")


def test_opensta_check_catches_a_bad_spef(kit, tmp_path):
    print("spef: OpenSTA on a SPEF that names a pin urcv does not have")
    path = write_spef(make_link(kit, *LINKS["example"]), PIN_F, tmp_path / "bad.spef", design="link_path")
    path.write_text(path.read_text().replace("*3:A", "*3:Q"))
    _, problems = run_sta(path)
    print("\n".join(f"spef: {line}" for line in problems[:3]))
    assert problems
