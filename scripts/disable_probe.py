#!/usr/bin/env python3
# Three-state turn-off probe

import argparse
import itertools
import re
import subprocess
import sys
from pathlib import Path

from eclink.kit import Kit

CELL = "sky130_fd_sc_hd__ebufn_2"
LEAD_NS = 0.5
SETTLE_NS = 5.0


def deck(kit, netlist, ports, slew_ns, load_pf, pull_ohms, vdd=1.8):
    """A rising TE_B with A high: the cell's output current through a sense source, into a load and a pull to ground."""
    ramp = slew_ns / 0.6
    nodes = {"A": "vdd", "TE_B": "te", "Z": "zi", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    return f"""* eclink three-state turn-off probe: {CELL} TE_B rising, A high, slew {slew_ns} ns, load {load_pf} pF, pull {pull_ohms:g} ohm
.lib "{kit.models}" tt
.include "{netlist}"
.temp 25
.option reltol=1e-4
vsupply vdd 0 {vdd}
vte te 0 pwl(0 0 {LEAD_NS}n 0 {LEAD_NS + ramp}n {vdd})
x0 {' '.join(nodes[port] for port in ports)} {CELL}
vsense zi out 0
cload out 0 {load_pf}p
rpull out 0 {pull_ohms}
.control
set num_threads=1
tran 1p {LEAD_NS + ramp + SETTLE_NS}n 0 2p
meas tran driven find i(vsense) at={0.9 * LEAD_NS}n
meas tran control when v(te)={vdd / 2} rise=1
let tenth = driven * 0.1
meas tran off when i(vsense)=$&tenth fall=1
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description="time from TE_B at 50% to the output current of ebufn_2 at 10%")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--run-dir", default="build/run/disable_probe")
    arguments = parser.parse_args()

    kit = Kit()
    netlist = Path(arguments.netlists).resolve() / f"{CELL}.spice"
    if not netlist.is_file():
        sys.exit(f"disable probe: {netlist} does not exist; run eclink extract first")
    ports = kit.ports(CELL)
    folder = Path(arguments.run_dir)
    folder.mkdir(parents=True, exist_ok=True)
    print("slew_ns,load_pf,pull_ohm,driven_ua,turn_off_ns")
    for slew, load, pull in itertools.product((0.01, 0.5, 1.5), (0.0032537, 0.128191), (10e3, 100e3)):
        path = folder / "probe.sp"
        path.write_text(deck(kit, netlist, ports, slew, load, pull))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        values = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+\d.e]+)", result.stdout, re.M)}
        if result.returncode != 0 or not {"driven", "control", "off"} <= set(values):
            sys.exit(f"disable probe: the run in {folder} failed or lacks a measure (status {result.returncode})")
        print(f"{slew},{load},{pull:g},{values['driven'] * 1e6:.1f},{(values['off'] - values['control']) * 1e9:.4f}",
              flush=True)


if __name__ == "__main__":
    main()
