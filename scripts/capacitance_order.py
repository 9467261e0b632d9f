#!/usr/bin/env python3
# Order of the capacitance edges

import argparse
import re
import subprocess
import sys
from pathlib import Path

from eclink.char.jobs import GMIN, PINCAP_SLEW_NS
from eclink.char.shipped import ShippedLibrary
from eclink.kit import Corner, Kit

CELL = "sky130_fd_sc_hd__ebufn_2"
CORNER = "tt_025C_1v80"
LEAD_NS = 0.1
WINDOW_NS = 3.0


def deck(models, netlist, ports, points, start, stop, windows, vdd=1.8):
    """Z driven by a source with the driver off (A=0, TE_B=1), and the charge of each window over the swing."""
    nodes = {"A": "0", "TE_B": "vdd", "Z": "z", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    measures = "\n".join(f"meas tran q{name} integ i(vz) from={begin}n to={end}n" for name, begin, end in windows)
    return f"""* eclink capacitance order: {CELL} Z with the driver off, source starting at {start} V
.lib "{models.library('tt')}" {models.section('tt')}
.include "{netlist}"
.temp 25
.option reltol=1e-4 gmin={GMIN:g}
vsupply vdd 0 {vdd}
vz z 0 pwl({points})
x0 {' '.join(nodes[port] for port in ports)} {CELL}
.control
set num_threads=1
tran 10p {stop}n 0 5p
{measures}
.endc
.end
"""


def run(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    found = dict(re.findall(r"^(q\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    if result.returncode != 0 or not found:
        sys.exit(f"capacitance order: {path} failed or gave no charge")
    return {name: float(value) for name, value in found.items()}


def main():
    parser = argparse.ArgumentParser(description="Z fall charge of ebufn_2 after a recent rise and from the DC point")
    parser.add_argument("--out", default="build/capacitance_order")
    args = parser.parse_args()
    kit = Kit()
    thresholds = ShippedLibrary(kit.liberty(CORNER)).thresholds
    netlist = Path("build/extracted") / f"{CELL}.spice"
    if not netlist.is_file():
        sys.exit(f"capacitance order: {netlist} is missing; run eclink extract first")
    vdd = Corner.parse(CORNER).vdd
    rise = thresholds.ramp_time(PINCAP_SLEW_NS, "rise")
    fall = thresholds.ramp_time(PINCAP_SLEW_NS, "fall")

    # As the pin capacitance job: a rise, then 3 ns later a fall
    second = LEAD_NS + rise + WINDOW_NS
    stop = second + fall + WINDOW_NS
    points = f"0 0 {LEAD_NS}n 0 {LEAD_NS + rise}n {vdd} {second}n {vdd} {second + fall}n 0"
    print(f"capacitance order: rise at {LEAD_NS} ns, fall at {second:.4g} ns")
    after_rise = run(deck(kit.spice_models, netlist.resolve(), kit.ports(CELL), points, 0.0, stop,
                          [("r", LEAD_NS, second), ("f", second, stop)], vdd), Path(args.out), "rise_then_fall")

    # The fall from the DC point, with Z high there
    stop = LEAD_NS + fall + WINDOW_NS
    points = f"0 {vdd} {LEAD_NS}n {vdd} {LEAD_NS + fall}n 0"
    print("capacitance order: fall from the DC point with Z at the supply")
    from_dc = run(deck(kit.spice_models, netlist.resolve(), kit.ports(CELL), points, vdd, stop,
                       [("f", LEAD_NS, stop)], vdd), Path(args.out), "fall_from_dc")

    recent = abs(after_rise["qf"]) / vdd * 1e12
    held = abs(from_dc["qf"]) / vdd * 1e12
    print(f"capacitance order: Z fall after a recent rise {recent * 1000:.3f} fF, from the DC point {held * 1000:.3f} fF "
          f"({100 * (held / recent - 1):+.1f}%)")


if __name__ == "__main__":
    main()
